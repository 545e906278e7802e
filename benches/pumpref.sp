* umaring pump reference bench
* ==============================================================================
* pumpref.sp    pump current times filter R, mismatch and PFD pulse
* ==============================================================================

.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* ------------------------------------------------------------------------------
* Supplies, bias and pump code
* ------------------------------------------------------------------------------

Vdd       vdd      0    {vdd}
Vss       vss      0    0

* enable high, preset level 1
Xbias     vdd vdd vss iref_bias vbn vbp vpreset vdd vss  bias
Viref     iref     iref_bias  0

* code 16
Vhigh     high     vss  {vdd}

* ------------------------------------------------------------------------------
* Clocks through kit inverters
* ------------------------------------------------------------------------------

* Edges (ns) shared by ref and fb, in this order:
*   100       both rise together, clearing whatever state the PFD woke in
*   200       ref alone, so up stays high across the three vctrl steps
*   1100      fb clears it, then fb alone at 1200 holds dn high
*   2100      ref clears it, then eight aligned pairs from 2200 at 16 ns spacing
Vref      ref_src  vss  pwl(0 0  100n 0  100.1n {vdd}  108n {vdd}  108.1n 0
+                             200n 0  200.1n {vdd}  1000n {vdd}  1000.1n 0
+                             2100n 0  2100.1n {vdd}  2108n {vdd}  2108.1n 0
+                             2200n 0  2200.1n {vdd}  2208n {vdd}  2208.1n 0  2216n 0  2216.1n {vdd}  2224n {vdd}  2224.1n 0
+                             2232n 0  2232.1n {vdd}  2240n {vdd}  2240.1n 0  2248n 0  2248.1n {vdd}  2256n {vdd}  2256.1n 0
+                             2264n 0  2264.1n {vdd}  2272n {vdd}  2272.1n 0  2280n 0  2280.1n {vdd}  2288n {vdd}  2288.1n 0
+                             2296n 0  2296.1n {vdd}  2304n {vdd}  2304.1n 0  2312n 0  2312.1n {vdd}  2320n {vdd}  2320.1n 0)
Vfb       fb_src   vss  pwl(0 0  100n 0  100.1n {vdd}  108n {vdd}  108.1n 0
+                             1100n 0  1100.1n {vdd}  1150n {vdd}  1150.1n 0
+                             1200n 0  1200.1n {vdd}  2150n {vdd}  2150.1n 0
+                             2200n 0  2200.1n {vdd}  2208n {vdd}  2208.1n 0  2216n 0  2216.1n {vdd}  2224n {vdd}  2224.1n 0
+                             2232n 0  2232.1n {vdd}  2240n {vdd}  2240.1n 0  2248n 0  2248.1n {vdd}  2256n {vdd}  2256.1n 0
+                             2264n 0  2264.1n {vdd}  2272n {vdd}  2272.1n 0  2280n 0  2280.1n {vdd}  2288n {vdd}  2288.1n 0
+                             2296n 0  2296.1n {vdd}  2304n {vdd}  2304.1n 0  2312n 0  2312.1n {vdd}  2320n {vdd}  2320.1n 0)
Rref      ref_src  ref_a  200
Rfb       fb_src   fb_a   200
Xref1     ref_a vss vss vdd vdd ref_b  sky130_fd_sc_hd__inv_2
Xref2     ref_b vss vss vdd vdd ref    sky130_fd_sc_hd__inv_2
Xfb1      fb_a  vss vss vdd vdd fb_b   sky130_fd_sc_hd__inv_2
Xfb2      fb_b  vss vss vdd vdd fb     sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------

Xpfd      ref fb up up_b dn dn_b vdd vss  pfd
Xpump     up up_b dn dn_b vss vss vss vss high high iref pump_out vdd vss  charge_pump
Vsense    pump_out vctrl  0
Xfilter   vctrl vss vpreset vss  loop_filter

* vctrl steps through 0.90, 1.075 and 1.25 V while up and then dn is held
Vctrl     vctrl_src vss pwl(0 1.075  200n 1.075  201n 0.9  500n 0.9  501n 1.075  800n 1.075  801n 1.25
+                               1200n 1.25  1201n 0.9  1500n 0.9  1501n 1.075  1800n 1.075  1801n 1.25
+                               2150n 1.25  2151n 1.075)
Rctrl     vctrl_src vctrl 1

* ------------------------------------------------------------------------------
* Matched resistor
* ------------------------------------------------------------------------------

* Four units like the filter's R, measured at this corner with a 10 uA test current
Itest     vss      rtop  10u
XRm1      rtop     rm1   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRm2      rm1      rm2   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRm3      rm2      rm3   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRm4      rm3      vss   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
option method=trap
tran 50p 2320n

* pump currents, positive into vctrl
meas tran up_090   avg i(vsense) from=420n  to=500n
meas tran up_108   avg i(vsense) from=720n  to=800n
meas tran up_125   avg i(vsense) from=920n  to=1000n
meas tran dn_090   avg i(vsense) from=1420n to=1500n
meas tran dn_108   avg i(vsense) from=1720n to=1800n
meas tran dn_125   avg i(vsense) from=2020n to=2100n
meas tran i_ref    avg i(viref)  from=720n  to=800n
meas tran r_filter avg v(rtop)   from=2020n to=2100n
meas tran supply   avg v(vdd)    from=0     to=100n

* Nominal Icp*R at code 16 is the 0.625 uA unit times the 8 kohm filter that
* the pump-code constant K assumes, scaled with vdd like the reference.
let nominal_mv = 1e3 * 16 * 0.625e-6 * 8e3 * supply / 1.8

* Icp times R, the one further from nominal
let up_r_mv = 1e8 * up_108 * r_filter
let dn_r_mv = -1e8 * dn_108 * r_filter
let up_error = abs(up_r_mv / nominal_mv - 1)
let dn_error = abs(dn_r_mv / nominal_mv - 1)
let icp_r_mv = up_r_mv
if dn_error > up_error
  let icp_r_mv = dn_r_mv
end
let icpr_error_pct = 100 * max(up_error, dn_error)
let icpr_per_vdd = icp_r_mv / supply

* up and dn mismatch over the control window
let mismatch_090 = 200 * abs(up_090 + dn_090) / abs(up_090 - dn_090)
let mismatch_108 = 200 * abs(up_108 + dn_108) / abs(up_108 - dn_108)
let mismatch_125 = 200 * abs(up_125 + dn_125) / abs(up_125 - dn_125)
let mismatch_pct = max(mismatch_090, max(mismatch_108, mismatch_125))

* up and dn widths of two aligned pairs, the narrowest reported
let half = supply / 2
meas tran up_width_a trig v(up) val=$&half td=2210n rise=1 targ v(up) val=$&half td=2210n fall=1
meas tran up_width_b trig v(up) val=$&half td=2258n rise=1 targ v(up) val=$&half td=2258n fall=1
meas tran dn_width_a trig v(dn) val=$&half td=2210n rise=1 targ v(dn) val=$&half td=2210n fall=1
meas tran dn_width_b trig v(dn) val=$&half td=2258n rise=1 targ v(dn) val=$&half td=2258n fall=1
let pulse_ps = 1e12 * min(min(up_width_a, up_width_b), min(dn_width_a, dn_width_b))

let icp_up_ua = 1e6 * up_108
let icp_dn_ua = -1e6 * dn_108
let iref_ua = 1e6 * i_ref
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "iref_ua = $&iref_ua"
echo "icpr_nominal_mv = $&nominal_mv"
echo "icp_r_mv = $&icp_r_mv"
echo "icpr_error_pct = $&icpr_error_pct"
echo "icpr_per_vdd = $&icpr_per_vdd"
echo "mismatch_pct = $&mismatch_pct"
echo "pulse_ps = $&pulse_ps"
.endc

.end

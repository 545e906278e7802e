* umaring pump reference bench
* ==============================================================================
* pumpref.sp    pump current, matching and detector pulse
* ==============================================================================

.include "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* control window, 0.90 V to vdd - 0.37 V
.param vlow  = 0.90
.param vtop  = {vdd - 0.37}
.param vmid  = {(0.90 + vdd - 0.37)/2}

* ------------------------------------------------------------------------------
* Supplies, bias and pump code
* ------------------------------------------------------------------------------

Vdd       vdd      0    {vdd}
Vss       vss      0    0

* enable high, preset level 1
Vlevel0   level0   vss  {vdd}
Vlevel1   level1   vss  0
Xbias     vdd level0 level1 iref_bias vbn vbp vpreset vdd vss  bias
Viref     iref     iref_bias  0

* code 16
Vhigh     high     vss  {vdd}

* ------------------------------------------------------------------------------
* Clocks through kit inverters
* ------------------------------------------------------------------------------

* Edges (ns) shared by ref and fb, in this order:
*   20        both rise together, clearing whatever state the PFD woke in
*   40        eight aligned pairs at 16 ns spacing
*   200       ref alone, so up stays high across the three vctrl steps
*   650       fb clears it, then fb alone at 700 holds dn high
*   1150      ref clears it
Vref      ref_src  vss  pwl(0 0  20n 0  20.1n {vdd}  28n {vdd}  28.1n 0
+                             40n 0  40.1n {vdd}  48n {vdd}  48.1n 0  56n 0  56.1n {vdd}  64n {vdd}  64.1n 0
+                             72n 0  72.1n {vdd}  80n {vdd}  80.1n 0  88n 0  88.1n {vdd}  96n {vdd}  96.1n 0
+                             104n 0  104.1n {vdd}  112n {vdd}  112.1n 0  120n 0  120.1n {vdd}  128n {vdd}  128.1n 0
+                             136n 0  136.1n {vdd}  144n {vdd}  144.1n 0  152n 0  152.1n {vdd}  160n {vdd}  160.1n 0
+                             200n 0  200.1n {vdd}  600n {vdd}  600.1n 0
+                             1150n 0  1150.1n {vdd}  1158n {vdd}  1158.1n 0)
Vfb       fb_src   vss  pwl(0 0  20n 0  20.1n {vdd}  28n {vdd}  28.1n 0
+                             40n 0  40.1n {vdd}  48n {vdd}  48.1n 0  56n 0  56.1n {vdd}  64n {vdd}  64.1n 0
+                             72n 0  72.1n {vdd}  80n {vdd}  80.1n 0  88n 0  88.1n {vdd}  96n {vdd}  96.1n 0
+                             104n 0  104.1n {vdd}  112n {vdd}  112.1n 0  120n 0  120.1n {vdd}  128n {vdd}  128.1n 0
+                             136n 0  136.1n {vdd}  144n {vdd}  144.1n 0  152n 0  152.1n {vdd}  160n {vdd}  160.1n 0
+                             650n 0  650.1n {vdd}  675n {vdd}  675.1n 0
+                             700n 0  700.1n {vdd}  1175n {vdd}  1175.1n 0)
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

* vctrl steps through the bottom, middle and top of the window while up and
* then dn is held. The pump current settles to 0.05 % within 100 ns of a step.
Vctrl     vctrl_src vss pwl(0 {vmid}  200n {vmid}  201n {vlow}  350n {vlow}  351n {vmid}  500n {vmid}  501n {vtop}
+                               700n {vtop}  701n {vlow}  850n {vlow}  851n {vmid}  1000n {vmid}  1001n {vtop}
+                               1175n {vtop}  1176n {vmid})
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

* ------------------------------------------------------------------------------
* Preset levels at the corner's supply
* ------------------------------------------------------------------------------

* (level0, level1) = (0, 0), (1, 0) and (0, 1) give levels 0, 1 and 2
op
let supply_v = v(vdd)
set supply = "$&supply_v"
alter vlevel0 dc = 0
op
let vpreset_l0 = v(vpreset)
set level_0 = "$&vpreset_l0"
alter vlevel0 dc = $supply
op
let vpreset_l1 = v(vpreset)
set level_1 = "$&vpreset_l1"
alter vlevel0 dc = 0
alter vlevel1 dc = $supply
op
let vpreset_l2 = v(vpreset)
set level_2 = "$&vpreset_l2"
let vpreset_span = vpreset_l2 - $level_0
set span = "$&vpreset_span"
echo "vpreset_l0 = $level_0"
echo "vpreset_l1 = $level_1"
echo "vpreset_l2 = $level_2"
echo "vpreset_span = $span"
alter vlevel0 dc = $supply
alter vlevel1 dc = 0

* ------------------------------------------------------------------------------
* Pulses and held currents
* ------------------------------------------------------------------------------

* The aligned pairs are timed with a 50 ps step up to the second pair that
* is measured, and the held currents, which only need their averages, with
* 200 ps.
tran 50p 110n 0 50p
let half = $supply / 2
meas tran up_width_a trig v(up) val=$&half td=50n rise=1 targ v(up) val=$&half td=50n fall=1
meas tran up_width_b trig v(up) val=$&half td=98n rise=1 targ v(up) val=$&half td=98n fall=1
meas tran dn_width_a trig v(dn) val=$&half td=50n rise=1 targ v(dn) val=$&half td=50n fall=1
meas tran dn_width_b trig v(dn) val=$&half td=98n rise=1 targ v(dn) val=$&half td=98n fall=1
let pulse_ps = 1e12 * min(min(up_width_a, up_width_b), min(dn_width_a, dn_width_b))
set pulse_ps = "$&pulse_ps"

tran 200p 1160n 0 200p
meas tran up_low   avg i(vsense) from=300n  to=350n
meas tran up_mid   avg i(vsense) from=450n  to=500n
meas tran up_top   avg i(vsense) from=598n  to=648n
meas tran dn_low   avg i(vsense) from=800n  to=850n
meas tran dn_mid   avg i(vsense) from=950n  to=1000n
meas tran dn_top   avg i(vsense) from=1098n to=1148n
meas tran i_ref    avg i(viref)  from=450n  to=500n
meas tran r_filter avg v(rtop)   from=1098n to=1148n

* Iref is the span across 24 units and Icp at code 16 is 2 Iref, so Icp
* times the filter's four units is 8/24 of the span that the gain count sees.
let nominal_mv = 1e3 * $span * 8 / 24

* Icp times R, the one further from nominal
let up_r_mv = 1e8 * up_mid * r_filter
let dn_r_mv = -1e8 * dn_mid * r_filter
let up_error = abs(up_r_mv / nominal_mv - 1)
let dn_error = abs(dn_r_mv / nominal_mv - 1)
let icp_r_mv = up_r_mv
if dn_error > up_error
  let icp_r_mv = dn_r_mv
end
let icpr_error_pct = 100 * max(up_error, dn_error)
let icpr_per_code_mv = icp_r_mv / 16

* up and dn mismatch over the control window
let mismatch_low = 200 * abs(up_low + dn_low) / abs(up_low - dn_low)
let mismatch_mid = 200 * abs(up_mid + dn_mid) / abs(up_mid - dn_mid)
let mismatch_top = 200 * abs(up_top + dn_top) / abs(up_top - dn_top)
let mismatch_pct = max(mismatch_low, max(mismatch_mid, mismatch_top))

let icp_up_ua = 1e6 * up_mid
let icp_dn_ua = -1e6 * dn_mid
let iref_ua = 1e6 * i_ref
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "iref_ua = $&iref_ua"
echo "icpr_nominal_mv = $&nominal_mv"
echo "icp_r_mv = $&icp_r_mv"
echo "icpr_error_pct = $&icpr_error_pct"
echo "icpr_per_code_mv = $&icpr_per_code_mv"
echo "mismatch_low_pct = $&mismatch_low"
echo "mismatch_mid_pct = $&mismatch_mid"
echo "mismatch_top_pct = $&mismatch_top"
echo "mismatch_pct = $&mismatch_pct"
echo "pulse_ps = $pulse_ps"
.endc

.end

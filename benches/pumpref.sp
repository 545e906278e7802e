* umaring pump reference bench
* ==============================================================================
* pumpref.sp    pump against the level span, preset levels and window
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
* Window copies
* ------------------------------------------------------------------------------

* One pump copy holds up and one holds dn, each from its own bias cell, and
* two regulators loaded by a diode-connected stand-in for the ring follow the
* same vctrl, one with its bias from a supply 10 mV higher. vwin ramps over
* 12 us, because a DC sweep of the held pumps converges only with gmin
* stepping at every point, and the ramp is slow enough that the two
* regulators' lag stays well under the 0.1 mV that 40 dB allows.
Xbias_up  vdd vss vss iref_up vbn_up vbp_up vpreset_up vdd vss  bias
Xpump_up  high vss vss high vss vss vss vss high high iref_up win_up vdd vss  charge_pump
Vsense_up win_up   vwin  0
Xbias_dn  vdd vss vss iref_dn vbn_dn vbp_dn vpreset_dn vdd vss  bias
Xpump_dn  vss high high vss vss vss vss vss high high iref_dn win_dn vdd vss  charge_pump
Vsense_dn win_dn   vwin  0
Vwin      vwin     vss  pwl(0 0.6  0.1u 0.6  12.1u {vdd})

Xreg_win  vwin vreg_win high vbn_up vdd vss  regulator
XMload    vreg_win vreg_win vss vss  sky130_fd_pr__nfet_01v8  W=24  L=0.5  nf=4  ad=3.48  as=4.35  pd=14   ps=17.5

Vdd_step  vdd_step 0    {vdd + 0.01}
Xbias_st  vdd_step vss vss iref_st vbn_st vbp_st vpreset_st vdd_step vss  bias
XMpump_st iref_st  iref_st  vdd_step vdd_step  sky130_fd_pr__pfet_01v8  W=4  L=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xreg_st   vwin vreg_st vdd_step vbn_st vdd_step vss  regulator
XMload_st vreg_st  vreg_st  vss vss  sky130_fd_pr__nfet_01v8  W=24  L=0.5  nf=4  ad=3.48  as=4.35  pd=14   ps=17.5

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

* The aligned pairs are timed with a 50 ps step, and the held currents,
* which only need their averages, with 200 ps.
tran 50p 170n 0 50p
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

* ------------------------------------------------------------------------------
* Preset levels and window at every supply
* ------------------------------------------------------------------------------

* The levels at 1.71 V, the corner's own supply and 1.89 V. The window at
* each supply runs out from 1.1 V while the held up and dn currents match
* within 5 %, and at each end while the device that limits it keeps its
* headroom:
*   below, the tail of the regulator's input pair keeps its drain at or above
*   its saturation voltage, twice the beta multiplier's degeneration drop,
*   above, the regulator's DC rejection, from the 10 mV higher copy, is at
*   least 40 dB, which the pass device loses as it leaves saturation.
* The clocks are held low, so that their edges do not slow the ramps.
alter @vref[pwl] = [ 0 0 1 0 ]
alter @vfb[pwl] = [ 0 0 1 0 ]
set drop_worst = 0
set low_margin = 1
set top_margin = 1
foreach rail 1.71 $supply 1.89
  alter vdd dc = $rail
  alter vhigh dc = $rail
  let rail_step = $rail + 0.01
  alter vdd_step dc = $&rail_step
  alter vlevel1 dc = 0
  alter vlevel0 dc = 0
  op
  let level = v(vpreset)
  set rail_0 = "$&level"
  alter vlevel0 dc = $rail
  op
  let level = v(vpreset)
  set rail_1 = "$&level"
  alter vlevel0 dc = 0
  alter vlevel1 dc = $rail
  op
  let level = v(vpreset)
  set rail_2 = "$&level"

  alter @vwin[pwl] = [ 0 0.6 0.1u 0.6 12.1u $rail ]
  tran 100n 12.1u 0 100n
  linearize
  let sweep = v(vwin)
  let mismatch = 200*abs(i(vsense_up) + i(vsense_dn))/abs(i(vsense_up) - i(vsense_dn))
  let headroom = v(xreg_win.tail) - 2*v(xbias_up.bsrc)
  let rejection = 20*log10(0.01/max(abs(v(vreg_st) - v(vreg_win)), 1e-9))
  let ok_low = (mismatch le 5)*(headroom ge 0)
  let ok_top = (mismatch le 5)*(rejection ge 40)
  let points = length(sweep)
  let place = vector(points)
  let centre = vecmax((sweep le 1.1)*place)
  let below = vecmax((1 - ok_low)*(place le centre)*(place + 1)) - 1
  let above = vecmin(place + 2*points*((ok_top + (place lt centre)) gt 0))
  let index_low = below + 1
  let index_top = min(above, points) - 1
  let window_low = sweep[index_low]
  let window_top = sweep[index_top]
  echo "rail $rail V: levels $rail_0 $rail_1 $rail_2 V, window $&window_low to $&window_top V"

  let drop = $rail - $rail_2
  let low_gap = $rail_0 - window_low
  let top_gap = window_top - $rail_2
  if drop > $drop_worst
    set drop_worst = "$&drop"
  end
  if low_gap < $low_margin
    set low_margin = "$&low_gap"
  end
  if top_gap < $top_margin
    set top_margin = "$&top_gap"
  end
end

let preset_drop_v = $drop_worst
let level0_margin_mv = 1e3 * $low_margin
let level2_margin_mv = 1e3 * $top_margin
echo "preset_drop_v = $&preset_drop_v"
echo "level0_margin_mv = $&level0_margin_mv"
echo "level2_margin_mv = $&level2_margin_mv"
.endc

.end

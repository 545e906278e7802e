* umaring preset level bench
* ==============================================================================
* preset.sp    preset levels and control window at three supplies
* ==============================================================================

.param vmid  = {(0.90 + vdd - 0.37)/2}

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------

Vdd       vdd      0    {vdd}
Vss       vss      0    0
Vhigh     high     vss  {vdd}

* (level0, level1) = (0, 0), (1, 0) and (0, 1) give levels 0, 1 and 2
Vlevel0   level0   vss  0
Vlevel1   level1   vss  0
Xbias     vdd level0 level1 iref vbn vbp vpreset vdd vss  bias
XMiref    iref     iref     vdd   vdd  sky130_fd_pr__pfet_01v8  W=4  L=1  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ pump input device

* The filter's preset switch, off, is the load on vpreset.
Vctrl     vctrl    vss  {vmid}
Xfilter   vctrl vss vpreset vss  loop_filter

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

* The levels at 1.71 V, the corner's own supply and 1.89 V. The window at
* each supply runs out from 1.1 V while the held up and dn currents match
* within 5 %, and at each end while the device that limits it keeps its
* headroom:
*   below, the tail of the regulator's input pair keeps its drain at or above
*   its saturation voltage, twice the beta multiplier's degeneration drop,
*   above, the regulator's DC rejection, from the 10 mV higher copy, is at
*   least 40 dB, which the pass device loses as it leaves saturation.
let supply_v = @vdd[dc]
set supply = "$&supply_v"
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

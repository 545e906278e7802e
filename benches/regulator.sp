* umaring regulator bench
* ==============================================================================
* regulator.sp    regulator and bias, loop and supply figures
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------

Vdd      vdd      0        dc {vdd}  ac 0
Vreg_in  vdd      vdd_reg  0
Venable  enable   0        {vdd}
Vlevel0  level0   0        0
Vlevel1  level1   0        {vdd}
Vctrl    vctrl    0        dc 1.075  ac 1

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xbias    enable level0 level1 iref vbn vbp vpreset vdd 0  bias
Xdut     vctrl vreg enable vbn vdd_reg 0  regulator

* pump input device
XMpump   iref     iref     vdd      vdd  sky130_fd_pr__pfet_01v8  W=4   L=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Ring stand-in
* ------------------------------------------------------------------------------

* The ring cannot be linearised, so a diode-connected NMOS stands in for it
* in the small-signal runs, with an estimate of the ring's supply capacitance.
* It draws about 0.5 mA at 0.90 V and at least 1.6 mA at 1.25 V at every
* corner, so the top of the window checks headroom at the full ring current.
Vload    vreg     vload    0
XMload   vload    vload    0        0    sky130_fd_pr__nfet_01v8  W=24  L=0.5  nf=4  ad=3.48  as=4.35  pd=14   ps=17.5
XCring   vload    0        sky130_fd_pr__cap_mim_m3_1  W=22  L=22

* ------------------------------------------------------------------------------
* Start-up copy
* ------------------------------------------------------------------------------

* A second bias and regulator, loaded by the ring at about 1 GHz, run from a
* supply that ramps up in 1 us with enable tied to it. This checks that the
* beta multiplier starts, and measures vreg under the ring's switching load.
Vramp    vdd_ramp 0        pwl(0 0 1u {vdd})
Xbias_r  vdd_ramp 0 vdd_ramp iref_r vbn_r vbp_r vpreset_r vdd_ramp 0  bias
Xdut_r   vctrl vreg_r vdd_ramp vbn_r vdd_ramp 0  regulator
XMpump_r iref_r   iref_r   vdd_ramp vdd_ramp  sky130_fd_pr__pfet_01v8  W=4   L=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
Xring_r  vreg_r band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 0  ring
Xrestore p1 clk_out vreg_r vdd_ramp 0  level_restore
XCclk    clk_out  0        sky130_fd_pr__cap_mim_m3_1  W=3   L=3     $ divider input estimate

* band 1 runs near 1 GHz at 1.075 V and typical, trim at its reset code
Vband0   band0    0        {vdd}
Vband1   band1    0        0
Vband2   band2    0        0
Vtrim0   trim0    0        0
Vtrim1   trim1    0        0
Vtrim2   trim2    0        0
Vtrim3   trim3    0        {vdd}

.control
set num_threads=1
set bw_worst   = 1e12
set pm_worst   = 360
set psrr_worst = 1e3
set off_worst  = 0

* ------------------------------------------------------------------------------
* Sweep over the control window
* ------------------------------------------------------------------------------

foreach level 0.90 1.075 1.25
  alter vctrl dc = $level

* static offset and load
  op
  let offset = 1e3*(v(vreg) - v(vctrl))
  let iload = 1e3*i(vload)
  echo "offset_mv_at_$level = $&offset"
  echo "iload_ma_at_$level = $&iload"
  if abs(offset) > abs($off_worst)
    set off_worst = "$&offset"
  end
  if $level = 1.075
    let iq = 1e6*(i(vreg_in) - i(vload))
    echo "iq_ua = $&iq"
  end

* The input is applied straight to vctrl and vreg is the fed-back input, so
* the loop gain follows from the closed-loop response as T/(1 - T).
  alter @vctrl[acmag] = 1
  alter @vdd[acmag] = 0
  ac dec 40 1e3 3e9
  let response = v(vreg)/v(vctrl)
  let loop = response/(1 - response)
  let loop_mag = mag(loop)
  let loop_phase = 180 + 180/pi*cph(loop)
  meas ac bw when vdb(vreg) = -3
  meas ac fc when loop_mag = 1
  meas ac pm find loop_phase at = fc
  let bw_mhz = bw/1e6
  echo "bw_mhz_at_$level = $&bw_mhz"
  echo "pm_deg_at_$level = $&pm"
  if bw_mhz < $bw_worst
    set bw_worst = "$&bw_mhz"
  end
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end

* supply rejection at 10 Hz
  alter @vctrl[acmag] = 0
  alter @vdd[acmag] = 1
  ac dec 1 10 100
  let rejection = -vdb(vreg)
  meas ac psrr find rejection at = 10
  echo "psrr_db_at_$level = $&psrr"
  if psrr < $psrr_worst
    set psrr_worst = "$&psrr"
  end
end

* ------------------------------------------------------------------------------
* Start-up and ring load
* ------------------------------------------------------------------------------

* The ring needs 50 steps a cycle, so the run ends 1 us after the ramp.
alter vctrl dc = 1.075
tran 20p 2.2u 0 20p
meas tran start when v(vreg_r) = 1.065 rise = 1
meas tran edge_first when v(p1) = 0.54 rise = 1 from = 2.0u
meas tran edge_last when v(p1) = 0.54 rise = 51 from = 2.0u
meas tran vreg_mean avg v(vreg_r) from = edge_first to = edge_last
meas tran vreg_high max v(vreg_r) from = edge_first to = edge_last
meas tran vreg_low min v(vreg_r) from = edge_first to = edge_last
meas tran ring_current avg i(vramp) from = edge_first to = edge_last
let start_us = start/1e-6
let ring_mhz = 50/(edge_last - edge_first)/1e6
let ring_offset = 1e3*(vreg_mean - 1.075)
let ripple = 1e3*(vreg_high - vreg_low)
let supply_ma = -1e3*ring_current
echo "start_us = $&start_us"
echo "ring_mhz = $&ring_mhz"
echo "ring_offset_mv = $&ring_offset"
echo "ripple_mv = $&ripple"
echo "supply_ma = $&supply_ma"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "bw_mhz = $bw_worst"
echo "pm_deg = $pm_worst"
echo "psrr_db = $psrr_worst"
echo "offset_mv = $off_worst"
.endc

.end

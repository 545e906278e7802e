* umaring regulator bench, stand-in load and start-up
* ==============================================================================
* regulator_standin.sp    regulator loop, rejection and start-up, stand-in load
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------

Vdd      vdd      0        dc {vdd}  ac 0
Vreg_in  vdd      vdd_reg  0
Venable  enable   0        {vdd}
Vlevel0  level0   0        0
Vlevel1  level1   0        {vdd}
Vctrl    vctrl    0        dc 1.1  ac 1

Xbias    enable level0 level1 iref vbn vbp vpreset vdd 0  bias

* pump input device
XMpump   iref     iref     vdd      vdd  sky130_fd_pr__pfet_01v8  W=4   L=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Regulator with a stand-in load
* ------------------------------------------------------------------------------

* The ring cannot be linearised, so a diode-connected NMOS stands in for it in
* the small-signal runs, with an estimate of the ring's supply capacitance. It
* is stiffer than the ring, so its loop figures are printed for comparison
* only, and the rows take the ring-loaded steps.
Xdut     vctrl vreg enable vbn vdd_reg 0  regulator
Vload    vreg     vload    0
XMload   vload    vload    0        0    sky130_fd_pr__nfet_01v8  W=24  L=0.5  nf=4  ad=3.48  as=4.35  pd=14   ps=17.5
XCring   vload    0        sky130_fd_pr__cap_mim_m3_1  W=22  L=22

* ------------------------------------------------------------------------------
* Start-up copy
* ------------------------------------------------------------------------------

* A second bias and regulator with the stand-in load run from a supply that
* ramps up in 1 us with enable tied to it, which checks that the beta
* multiplier starts.
Vramp    vdd_ramp 0        pwl(0 0 1u {vdd})
Xbias_r  vdd_ramp 0 vdd_ramp iref_r vbn_r vbp_r vpreset_r vdd_ramp 0  bias
Xdut_r   vctrl vreg_r vdd_ramp vbn_r vdd_ramp 0  regulator
XMpump_r iref_r   iref_r   vdd_ramp vdd_ramp  sky130_fd_pr__pfet_01v8  W=4   L=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMload_r vreg_r   vreg_r   0        0    sky130_fd_pr__nfet_01v8  W=24  L=0.5  nf=4  ad=3.48  as=4.35  pd=14   ps=17.5
XCring_r vreg_r   0        sky130_fd_pr__cap_mim_m3_1  W=22  L=22

.control
set num_threads=1
set psrr_worst = 1e3
set off_worst  = 0

* ------------------------------------------------------------------------------
* Stand-in sweep over the control window
* ------------------------------------------------------------------------------

let window_low = 0.90
let window_top = @vdd[dc] - 0.37
let window_mid = (window_low + window_top)/2
set level_low = "$&window_low"
set level_mid = "$&window_mid"
set level_top = "$&window_top"
* the control window, 0.90 V to vdd - 0.37 V
foreach case 1 2 3
  if $case = 1
    set point = low
    set level = $level_low
  end
  if $case = 2
    set point = mid
    set level = $level_mid
  end
  if $case = 3
    set point = top
    set level = $level_top
  end
  alter vctrl dc = $level

* static offset and load
  op
  let offset = 1e3*(v(vreg) - v(vctrl))
  let iload = 1e3*i(vload)
  echo "offset_mv_at_$point = $&offset"
  echo "iload_ma_at_$point = $&iload"
  if abs(offset) > abs($off_worst)
    set off_worst = "$&offset"
  end
  if $case = 2
    let iq = 1e6*(i(vreg_in) - i(vload))
    echo "iq_ua = $&iq"
  end

* The input is applied straight to vctrl and vreg is the fed-back input, so
* the loop gain follows from the closed-loop response as T/(1 - T).
  alter @vctrl[acmag] = 1
  alter @vdd[acmag] = 0
  ac dec 20 1e5 3e9
  let response = v(vreg)/v(vctrl)
  let loop = response/(1 - response)
  let loop_mag = mag(loop)
  let loop_phase = 180 + 180/pi*cph(loop)
  meas ac bw when vdb(vreg) = -3
  meas ac fc when loop_mag = 1
  meas ac pm find loop_phase at = fc
  let bw_mhz = bw/1e6
  echo "standin_bw_mhz_at_$point = $&bw_mhz"
  echo "standin_pm_deg_at_$point = $&pm"

* supply rejection at 10 Hz
  alter @vctrl[acmag] = 0
  alter @vdd[acmag] = 1
  ac dec 1 10 100
  let rejection = -vdb(vreg)
  meas ac psrr find rejection at = 10
  echo "psrr_db_at_$point = $&psrr"
  if psrr < $psrr_worst
    set psrr_worst = "$&psrr"
  end
end

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

alter vctrl dc = $level_mid
tran 1n 1.5u 0 1n
let start_level = $level_mid - 0.01
meas tran start when v(vreg_r) = $&start_level rise = 1
let start_us = start/1e-6
echo "start_us = $&start_us"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "psrr_db = $psrr_worst"
echo "offset_mv = $off_worst"
.endc

.end

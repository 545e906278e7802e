* umaring supply bench
* ==============================================================================
* supply.sp    ring frequency shift for a 90 mV supply step
* ==============================================================================

* The supply steps toward the middle of its range: down from above 1.85 V,
* up otherwise. The step is a 10 ns ramp starting at 118 ns.
.param vstep = {vdd > 1.85 ? -0.09 : 0.09}

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd      vdd      0        pwl(0 {vdd} 118n {vdd} 128n {vdd+vstep})
Vctrl    vctrl    0        1.075

* Kit inverters stand for the controller, so each source is the complement.
Venable_b  enable_b  0  0
Vlevel_b   level_b   0  {vdd}
Vband0_b   band0_b   0  {vdd}
Vband1_b   band1_b   0  {vdd}
Vband2_b   band2_b   0  {vdd}
Vtrim_b    trim_b    0  {vdd}
Vtrim3_b   trim3_b   0  0
Vidle_b    idle_b    0  {vdd}

Xenable  enable_b  0 0 vdd vdd  enable  sky130_fd_sc_hd__inv_1
Xlevel   level_b   0 0 vdd vdd  level   sky130_fd_sc_hd__inv_1
Xband0   band0_b   0 0 vdd vdd  band0   sky130_fd_sc_hd__inv_1
Xband1   band1_b   0 0 vdd vdd  band1   sky130_fd_sc_hd__inv_1
Xband2   band2_b   0 0 vdd vdd  band2   sky130_fd_sc_hd__inv_1
Xtrim    trim_b    0 0 vdd vdd  trim    sky130_fd_sc_hd__inv_1
Xtrim3   trim3_b   0 0 vdd vdd  trim3   sky130_fd_sc_hd__inv_1
Xidle    idle_b    0 0 vdd vdd  idle    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Bias and regulator
* ------------------------------------------------------------------------------

Xbias      enable level level iref vbn vbp vpreset vdd 0  bias
Xregulator vctrl vreg enable vbn vdd 0  regulator

* pump input device
XMpump   iref     iref     vdd      vdd  sky130_fd_pr__pfet_01v8  W=4   L=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Ring and its loads
* ------------------------------------------------------------------------------

* trim at its reset code 8
Xring      vreg band0 band1 band2 trim trim trim trim3 p1 p2 p3 0  ring
Xrestore   p1 clk_out vreg vdd 0  level_restore
Xdetector  p1 vreg idle idle idle duty_out vbp vdd 0  duty_detector
Xhalf      clk_out idle half half_b vdd 0  divide_by_two

* A kit inverter stands in for the first buffer of the tile clock tree.
Xtile    clk_out  0 0 vdd vdd  tile  sky130_fd_sc_hd__inv_2
Ctile    tile     0        20f      $ clock tree input stand-in

* top-level wire estimates
Cw_clk   clk_out  0        2f
Cw_half  half     0        1f

* The operating point is solved with p1 held low, so each run starts the ring
* from a full-swing state.
.ic v(p1)=0

.control
set num_threads=1
option method=trap

op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* ------------------------------------------------------------------------------
* Band search
* ------------------------------------------------------------------------------

* Band 4 is tried first at vctrl 1.075 V, and the next try jumps to the band
* that the 12 % band step predicts for 1 GHz. From there the search steps
* one band at a time toward 1 GHz until two adjacent bands bracket it, and
* of those the band nearer 1 GHz is kept, as the controller picks the band
* nearest level 1. Each try counts 5 periods after 8 ns in a 22 ns run with
* a 12 ps step, under 1/50 of a period up to 1.6 GHz, which covers every
* band near 1 GHz and band 4 at every corner.
let band = 4
let fast = -1
let slow = -1
let tries = 0
while tries < 8
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  let drive = (1 - bit0)*$supply
  alter Vband0_b dc = $&drive
  let drive = (1 - bit1)*$supply
  alter Vband1_b dc = $&drive
  let drive = (1 - bit2)*$supply
  alter Vband2_b dc = $&drive
  tran 12p 22n 0 12p
  meas tran edge_first when v(clk_out)=0.9 rise=1 td=8n
  meas tran edge_last when v(clk_out)=0.9 rise=6 td=8n
  let frequency = 5/(edge_last - edge_first)
  set frequency = "$&frequency"
  set band_now = "$&band"
  setplot const
  destroy all
  let band = $band_now
  let frequency = $frequency
  echo "band_try_$band_now = $frequency"
  if frequency > 1e9
    let fast = band
    let fast_frequency = frequency
    let next = band + 1
  else
    let slow = band
    let slow_frequency = frequency
    let next = band - 1
  end
  if tries = 0
    let guess = 4 + floor(ln(frequency/1e9)/ln(1.12) + 0.5)
    if abs(guess - 4) > 0.5
      let next = guess
      if guess < 0
        let next = 0
      end
      if guess > 7
        let next = 7
      end
    end
  end
  if fast >= 0
    if slow - fast = 1
      break
    end
  end
  if next < 0
    break
  end
  if next > 7
    break
  end
  let band = next
  let tries = tries + 1
end

* a lone side means that every band tried lies on one side of 1 GHz
if fast < 0
  let chosen = slow
  let found = slow_frequency
else
  let chosen = fast
  let found = fast_frequency
  if slow >= 0
    if 1e9/slow_frequency < fast_frequency/1e9
      let chosen = slow
      let found = slow_frequency
    end
  end
end
set chosen = "$&chosen"
set found = "$&found"
let bit2 = floor($chosen/4)
let bit1 = floor($chosen/2) - 2*bit2
let bit0 = $chosen - 2*floor($chosen/2)
let drive = (1 - bit0)*$supply
alter Vband0_b dc = $&drive
let drive = (1 - bit1)*$supply
alter Vband1_b dc = $&drive
let drive = (1 - bit2)*$supply
alter Vband2_b dc = $&drive
echo "band = $chosen"

* ------------------------------------------------------------------------------
* Control voltage search
* ------------------------------------------------------------------------------

* Two secant steps from 1.075 V, starting from a gain of 2.5 f per volt, and
* held inside the control window. Each counts 10 periods after 9 ns.
let vlast = 1.075
let flast = $found
let slope = 2.5*flast
foreach try 1 2
  let vnext = vlast + (1e9 - flast)/slope
  if vnext < 0.90
    let vnext = 0.90
  end
  if vnext > 1.25
    let vnext = 1.25
  end
  alter Vctrl dc = $&vnext
  set vnext = "$&vnext"
  tran 18p 23n 0 18p
  meas tran edge_first when v(clk_out)=0.9 rise=1 td=9n
  meas tran edge_last when v(clk_out)=0.9 rise=11 td=9n
  let frequency = 10/(edge_last - edge_first)
  set frequency = "$&frequency"
  setplot const
  if abs($vnext - vlast) > 1e-6
    let slope = ($frequency - flast)/($vnext - vlast)
  end
  let vlast = $vnext
  let flast = $frequency
  destroy all
end
echo "vctrl_v = $&vlast"

* ------------------------------------------------------------------------------
* Supply step
* ------------------------------------------------------------------------------

* Each window holds 100 periods: the first from 10 ns, the second from 143 ns,
* 15 ns after the step ends. The frequency is flat to 0.01 % within 10 ns of
* the ramp's end at tt. The 20 ps step is 1/50 of a period at 1 GHz.
tran 20p 250n 0 20p
meas tran before_first when v(clk_out)=0.9 rise=1 td=10n
meas tran before_last when v(clk_out)=0.9 rise=101 td=10n
meas tran after_first when v(clk_out)=0.9 rise=1 td=143n
meas tran after_last when v(clk_out)=0.9 rise=101 td=143n
meas tran vreg_before avg v(vreg) from=before_first to=before_last
meas tran vreg_after avg v(vreg) from=after_first to=after_last
let f_before = 100/(before_last - before_first)
let f_after = 100/(after_last - after_first)
let f_before_mhz = f_before/1e6
let f_after_mhz = f_after/1e6
let shift_pct = 100*abs(f_after - f_before)/f_before
let vreg_shift_mv = 1e3*(vreg_after - vreg_before)
echo "f_before_mhz = $&f_before_mhz"
echo "f_after_mhz = $&f_after_mhz"
echo "shift_pct = $&shift_pct"
echo "vreg_shift_mv = $&vreg_shift_mv"
.endc

.end

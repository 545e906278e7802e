* umaring oscillator bench
* ==============================================================================
* osc.sp    ring tuning curves over every band
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vctrl    vctrl    0        1.075

* Kit inverters stand for the controller, so each source is the complement.
Venable_b  enable_b  0  0
Vlevel0_b  level0_b  0  {vdd}
Vlevel1_b  level1_b  0  {vdd}
Vband0_b   band0_b   0  {vdd}
Vband1_b   band1_b   0  {vdd}
Vband2_b   band2_b   0  {vdd}
Vtrim_b    trim_b    0  {vdd}
Vtrim3_b   trim3_b   0  0
Vidle_b    idle_b    0  {vdd}

Xenable  enable_b  0 0 vdd vdd  enable  sky130_fd_sc_hd__inv_1
Xlevel0  level0_b  0 0 vdd vdd  level0  sky130_fd_sc_hd__inv_1
Xlevel1  level1_b  0 0 vdd vdd  level1  sky130_fd_sc_hd__inv_1
Xband0   band0_b   0 0 vdd vdd  band0   sky130_fd_sc_hd__inv_1
Xband1   band1_b   0 0 vdd vdd  band1   sky130_fd_sc_hd__inv_1
Xband2   band2_b   0 0 vdd vdd  band2   sky130_fd_sc_hd__inv_1
Xtrim    trim_b    0 0 vdd vdd  trim    sky130_fd_sc_hd__inv_1
Xtrim3   trim3_b   0 0 vdd vdd  trim3   sky130_fd_sc_hd__inv_1
Xidle    idle_b    0 0 vdd vdd  idle    sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Bias and regulator
* ------------------------------------------------------------------------------

Xbias      enable level0 level1 iref vbn vbp vpreset vdd 0  bias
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
* from a full-swing state. A noiseless simulator would otherwise hold the ring
* at its balanced point for hundreds of ns at ss and -40 C.
.ic v(p1)=0

* ------------------------------------------------------------------------------
* Sweep of bands and control levels
* ------------------------------------------------------------------------------

.control
set num_threads=1
option method=trap

* Sources are changed with alter, since a reset reloads the model library.
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* The three preset levels as the bias cell gives them at this corner, each
* read from vpreset with the level inputs set as the controller sets them.
let drive = 0
alter Vlevel1_b dc = $&drive
op
let preset = v(vpreset)
set preset_2 = "$&preset"
destroy all
alter Vlevel1_b dc = $supply
alter Vlevel0_b dc = $&drive
op
let preset = v(vpreset)
set preset_1 = "$&preset"
destroy all
alter Vlevel0_b dc = $supply
op
let preset = v(vpreset)
set preset_0 = "$&preset"
destroy all
set levels = ( $preset_0 $preset_1 $preset_2 )
echo "preset_level0_v = $preset_0"
echo "preset_level1_v = $preset_1"
echo "preset_level2_v = $preset_2"

* Frequency is counted on clk_out over 10 periods after 10 ns of settling, and
* the duty of clk_out is its mean over the same periods. Only levels 0 and 2
* bear on the range and the overlap, so level 1 is not run.
* Band 0 runs with a 7 ps step, under 1/50 of its fastest period at ff and
* -40 C. Each slower band takes the period of the band above it as a lower
* bound, for a step of 1/55 of it.
* Each run stops 12.4 predicted periods after the 10 ns, just past its 11th
* edge. The prediction takes band 0 at level 0 as slow as 480 MHz, band 0 at
* level 2 as 1.6 times faster than at level 0, band 1 at level 0 as 1.3 times
* slower than band 0, and every other band from the band above with the last
* ratio at level 0. A run short of 11 edges is run again twice as long. The
* waveform up to the 11th edge does not depend on the stop time, so the
* figures are those of a longer run.
let duty_worst = 0
let step_0 = 7e-12
let step_2 = 7e-12
let period_0 = 1/480e6
let period_2 = 0
let ratio = 1.3
let reach = 12.4

foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let band = 4*$b2 + 2*$b1 + $b0
      set band = "$&band"
      let drive = (1 - $b0)*$supply
      alter Vband0_b dc = $&drive
      let drive = (1 - $b1)*$supply
      alter Vband1_b dc = $&drive
      let drive = (1 - $b2)*$supply
      alter Vband2_b dc = $&drive
      foreach level 0 2
        let entry = $level + 1
        set entry = "$&entry"
        alter Vctrl dc = $levels[$entry]

        * predicted period
        if $level = 0
          let predicted = period_0*ratio
          if $band = 0
            let predicted = period_0
          end
        else
          let predicted = period_2*ratio
          if $band = 0
            let predicted = period_0/1.6
          end
        end
        let span = reach*predicted
        let step = step_{$level}

        * run until 11 edges, three tries at most
        set rises = 0
        repeat 3
          if $rises < 11
            let stop = 10e-9 + span
            tran $&step $&stop 0 $&step
            let up = v(clk_out) gt 0.9
            let count = length(up)
            let late = time[0,count-2] gt 10e-9
            let rising = up[1,count-1]*(1 - up[0,count-2])*late
            let rising = mean(rising)*length(rising)
            set rises = "$&rising"
            if $rises < 11
              destroy all
              let span = 2*span
            end
          end
        end
        meas tran edge_first when v(clk_out)=0.9 rise=1 td=10n
        meas tran edge_last when v(clk_out)=0.9 rise=11 td=10n
        meas tran high avg v(clk_out) from=edge_first to=edge_last
        let period = (edge_last - edge_first)/10
        set period = "$&period"
        let duty_error = abs(100*high/$supply - 50)
        set duty_error = "$&duty_error"
        setplot const
        if $duty_error > duty_worst
          let duty_worst = $duty_error
        end
        let f_{$band}_{$level} = 1e-6/$period
        let value = f_{$band}_{$level}
        echo "f_b{$band}_l{$level}_mhz = $&value"

        * band ratio, step and period for the next band
        if $level = 0
          if $band > 0
            let ratio = $period/period_0
          end
        end
        let period_{$level} = $period
        let step_{$level} = $period/55
        destroy all
      end
    end
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let fmin = f_0_0
let fmax = f_0_2
let overlap = 1e3
foreach band 0 1 2 3 4 5 6 7
  let low = f_{$band}_0
  let high = f_{$band}_2
  let kvco = (high - low)/($preset_2 - $preset_0)
  echo "kvco_b{$band}_mhz_per_v = $&kvco"
  if low < fmin
    let fmin = low
  end
  if high > fmax
    let fmax = high
  end
end
foreach pair 0 1 2 3 4 5 6
  let slower = $pair + 1
  set slower = "$&slower"
  let low = f_{$pair}_0
  let high = f_{$slower}_2
  let ratio = 100*(high/low - 1)
  if ratio < overlap
    let overlap = ratio
  end
end
let value = f_0_2
echo "band0_level2_mhz = $&value"
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_pct = $&overlap"
echo "restore_duty_error_pct = $&duty_worst"
.endc

.end

* umaring regulator bench, ring-loaded steps
* ==============================================================================
* regulator_ring.sp    regulator steps with the ring at the window ends
* ==============================================================================

.param band_bit0 = 0
.param band_bit1 = 0
.param band_bit2 = 0
.param vstart    = 0.90
.param vstep     = 0.01

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Venable  enable   0        {vdd}
Vlevel0  level0   0        0
Vlevel1  level1   0        {vdd}

Xbias    enable level0 level1 iref vbn vbp vpreset vdd 0  bias

* pump input device
XMpump   iref     iref     vdd      vdd  sky130_fd_pr__pfet_01v8  W=4   L=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Regulator with the ring
* ------------------------------------------------------------------------------

* vctrl steps by vstep at 25 ns. The ring runs at the band set by band_bit0
* to band_bit2 with trim at its reset code 8, and p1 drives the level
* restorer and the divider's first stage, as in the top cell.
Vctrl_ring vctrl_ring 0    pwl(0 {vstart} 25n {vstart} 25.1n {vstart+vstep})
Vband0   band0    0        {vdd*band_bit0}
Vband1   band1    0        {vdd*band_bit1}
Vband2   band2    0        {vdd*band_bit2}
Vtrim    trim     0        0
Vtrim3   trim3    0        {vdd}
Vreset   reset    0        0

Xreg_ring vctrl_ring vreg_ring enable vbn vdd 0  regulator
Xring     vreg_ring band0 band1 band2 trim trim trim trim3 p1_ring p2_ring p3_ring 0  ring
Xrestore  p1_ring clk_ring vreg_ring vdd 0  level_restore
Xhalf     clk_ring reset half half_b vdd 0  divide_by_two

.ic v(p1_ring)=0

.control
set num_threads=1
set bw_worst   = 1e12
set pm_worst   = 360
let window_top = @vdd[dc] - 0.37
set level_top = "$&window_top"

* ------------------------------------------------------------------------------
* Steps with the ring at both window ends and both end bands
* ------------------------------------------------------------------------------

* Band 0 is the fastest and band 7 the slowest. Each step of 10 mV goes
* toward the middle of the window. The time step is under 1/50 of the ring's
* period, 8 ps up to 2.5 GHz in band 0 and 20 ps up to 1 GHz in band 7.
foreach case 1 2 3 4
  if $case = 1
    set label = b0_low
    set bit = 0
    set start = 0.90
    set step = 0.01
    set tmax = 8p
  end
  if $case = 2
    set label = b0_top
    set bit = 0
    set start = $level_top
    set step = -0.01
    set tmax = 8p
  end
  if $case = 3
    set label = b7_low
    set bit = 1
    set start = 0.90
    set step = 0.01
    set tmax = 20p
  end
  if $case = 4
    set label = b7_top
    set bit = 1
    set start = $level_top
    set step = -0.01
    set tmax = 20p
  end
  alterparam band_bit0 = $bit
  alterparam band_bit1 = $bit
  alterparam band_bit2 = $bit
  alterparam vstart = $start
  alterparam vstep = $step
  reset
  tran $tmax 65n 0 $tmax

* ------------------------------------------------------------------------------
* Cycle-averaged step response
* ------------------------------------------------------------------------------

* vreg is averaged over whole ring periods from the charge between like edges,
* so the ripple cancels. A three-stage ring gives six edges a period in the
* fixed order p1 rise, p2 fall, p3 rise, p1 fall, p2 rise, p3 fall, so the
* windows that start at each of them fall in time order and a sample comes
* every sixth of a period. The baseline is the mean of the windows in the
* 6 ns before the step at 25 ns, and the final value that of the last 6 ns.
* A ring slower than 200 MHz (band 7 at 0.90 V, ss and -40 C) fits no whole
* period into 6 ns at some phases, so the baseline then opens to 1.25 periods,
* which always holds one of the windows that start every sixth of a period.
  let charge_total = integ(v(vreg_ring))
  let ring_half = $start/2
  set ring_half = "$&ring_half"
  meas tran edge_a when v(p1_ring)=$ring_half rise=1 from=10n
  meas tran edge_b when v(p1_ring)=$ring_half rise=6 from=10n
  let cycle = (edge_b - edge_a)/5
  let first = edge_a - 1p
  let count = floor((65n - first)/(1.05*cycle)) - 1
  let edges = vector(6*count)
  let charges = vector(6*count)
  let index = 0
  while index < count
    let number = index + 1
    let slot = 6*index
    meas tran edge when v(p1_ring)=$ring_half rise=$&number from=$&first
    meas tran charge find charge_total when v(p1_ring)=$ring_half rise=$&number from=$&first
    let edges[slot] = edge
    let charges[slot] = charge
    meas tran edge when v(p2_ring)=$ring_half fall=$&number from=$&first
    meas tran charge find charge_total when v(p2_ring)=$ring_half fall=$&number from=$&first
    let edges[slot + 1] = edge
    let charges[slot + 1] = charge
    meas tran edge when v(p3_ring)=$ring_half rise=$&number from=$&first
    meas tran charge find charge_total when v(p3_ring)=$ring_half rise=$&number from=$&first
    let edges[slot + 2] = edge
    let charges[slot + 2] = charge
    meas tran edge when v(p1_ring)=$ring_half fall=$&number from=$&first
    meas tran charge find charge_total when v(p1_ring)=$ring_half fall=$&number from=$&first
    let edges[slot + 3] = edge
    let charges[slot + 3] = charge
    meas tran edge when v(p2_ring)=$ring_half rise=$&number from=$&first
    meas tran charge find charge_total when v(p2_ring)=$ring_half rise=$&number from=$&first
    let edges[slot + 4] = edge
    let charges[slot + 4] = charge
    meas tran edge when v(p3_ring)=$ring_half fall=$&number from=$&first
    meas tran charge find charge_total when v(p3_ring)=$ring_half fall=$&number from=$&first
    let edges[slot + 5] = edge
    let charges[slot + 5] = charge
    let index = index + 1
  end
  let top = 6*count - 1
  let last_start = top - 6
  let span = edges[6,$&top] - edges[0,$&last_start]
  let level = (charges[6,$&top] - charges[0,$&last_start])/span
  let middle = (edges[6,$&top] + edges[0,$&last_start])/2
  let windows = length(level)

  let lead = max(6e-9, 1.25*cycle)
  let before = (middle + span/2 lt 25e-9)*(middle - span/2 gt 25e-9 - lead)
  let after = middle - span/2 gt 25.1e-9
  let settled = middle - span/2 gt middle[windows - 1] - 6e-9
  let initial = mean(level*before)/mean(before)
  let final = mean(level*settled)/mean(settled)
  let response = after*(level - initial)/(final - initial)
  let period = mean(span*after)/mean(after)

* Overshoot, with the attenuation sinc(pi fd T) of the period average
* divided out. fd is the ringing frequency, from the time of the peak.
  let peak = vecmax(response)
  let peak_time = 0
  let index = 0
  while index < windows
    if response[index] = peak
      let peak_time = middle[index]
    end
    let index = index + 1
  end
  let smear = pi*0.5/(peak_time - 25.05e-9)*period
  let overshoot = (peak - 1)*smear/sin(smear)
  if overshoot < 1e-3
    let overshoot = 1e-3
  end

* 10 and 90 % crossings, interpolated between window centres
  let rise_10 = 0
  let rise_90 = 0
  let index = 1
  while index < windows
    let low = index - 1
    if after[low] > 0
      if rise_10 = 0
        if response[index] >= 0.1
          let rise_10 = middle[low] + (0.1 - response[low])/(response[index] - response[low])*(middle[index] - middle[low])
        end
      end
      if rise_90 = 0
        if response[index] >= 0.9
          let rise_90 = middle[low] + (0.9 - response[low])/(response[index] - response[low])*(middle[index] - middle[low])
        end
      end
    end
    let index = index + 1
  end

* Second-order closed loop. The damping follows from the overshoot and gives
* the phase margin of the loop. The period average adds about (0.55 T)^2 to
* the square of the 10-90 % rise, which is taken off (at most halving it),
* and wn tr = 1.005 + 1.006 zeta - 0.344 zeta^2 + 1.711 zeta^3, a fit to the
* exact second-order rise within 0.2 % for zeta 0.3 to 0.95. The -3 dB
* bandwidth follows from wn and zeta.
  let lnos = ln(overshoot)
  let zeta = -lnos/sqrt(pi^2 + lnos^2)
  let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  let rise_time = rise_90 - rise_10
  let rise_time = sqrt(max(rise_time^2 - (0.55*period)^2, 0.25*rise_time^2))
  let wn = (1.005 + 1.006*zeta - 0.344*zeta^2 + 1.711*zeta^3)/rise_time
  let bw_mhz = wn*sqrt(1 - 2*zeta^2 + sqrt(4*zeta^4 - 4*zeta^2 + 2))/(2*pi)/1e6
  let overshoot_pct = 100*(peak - 1)
  let ring_mhz = 1e-6/cycle
  echo "ring_mhz_$label = $&ring_mhz"
  echo "overshoot_pct_$label = $&overshoot_pct"
  echo "pm_deg_$label = $&pm"
  echo "bw_mhz_$label = $&bw_mhz"
  if bw_mhz < $bw_worst
    set bw_worst = "$&bw_mhz"
  end
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

echo "bw_mhz = $bw_worst"
echo "pm_deg = $pm_worst"
.endc

.end

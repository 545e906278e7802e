* umaring duty detector comparator bench
* ==============================================================================
* comparator.sp    duty detector decisions at both input common modes
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd       vdd      0    {vdd}
Vss       vss      0    0

* The pump's iref input is a diode-connected PMOS, stood in for by the same device.
Xbias     vdd vss vss iref vbn vbp vpreset vdd vss  bias
XMiref    iref     iref     vdd   vdd  sky130_fd_pr__pfet_01v8  W=8 L=2 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ------------------------------------------------------------------------------
* Ring-like input
* ------------------------------------------------------------------------------

* The detector compares the mean of its input with the mean of its own
* inverted copy, and both sit near vreg/2, so vreg is twice the common mode.
* The input is a 1 GHz square wave on vreg from an inverter of ring devices,
* because the kit's standard cells do not switch from a 0.9 V supply. Its
* pulse width is set from two runs so that the two means differ by 3 mV.
* A wider source pulse lowers the mean of in and raises that of the copy.
Vreg      reg_src  vss  0.9
Rreg      reg_src  vreg 2
Vpulse    pulse_src vss pulse(0 0.9 0 20p 20p 480p 1n)
Rpulse    pulse_src pulse_a 200
XMpn      in  pulse_a  vss   vss   sky130_fd_pr__nfet_01v8_lvt  W=2  L=0.2   ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpp      in  pulse_a  vreg  vreg  sky130_fd_pr__pfet_01v8_lvt  W=8  L=0.35  ad=2.32 as=2.32 pd=16.6 ps=16.6

* ------------------------------------------------------------------------------
* Clock, swap and enable through kit inverters
* ------------------------------------------------------------------------------

* 62.5 MHz, rising edges at 2 ns + 16 ns k
Vclk      clk_src  vss  pulse(0 {vdd} 1.9n 200p 200p 7.8n 16n)
Rclk      clk_src  clk_a 200
Xclk1     clk_a vss vss vdd vdd clk_b  sky130_fd_sc_hd__inv_2
Xclk2     clk_b vss vss vdd vdd clk    sky130_fd_sc_hd__inv_2

* swap rises halfway through clock 13
Vswap     swap_src vss  pwl(0 0 217.8n 0 218n {vdd})
Rswap     swap_src swap_a 200
Xswap1    swap_a vss vss vdd vdd swap_b  sky130_fd_sc_hd__inv_2
Xswap2    swap_b vss vss vdd vdd swap    sky130_fd_sc_hd__inv_2

* enable rises 8 ns after the first clock edge, ending the filter preset
Ven       en_src   vss  pwl(0 0 9.9n 0 10n {vdd})
Ren       en_src   en_a 200
Xen1      en_a vss vss vdd vdd en_b   sky130_fd_sc_hd__inv_2
Xen2      en_b vss vss vdd vdd enable sky130_fd_sc_hd__inv_2

* ------------------------------------------------------------------------------
* Detector and its load
* ------------------------------------------------------------------------------

Xdut      in vreg clk swap enable out vbp vdd vss  duty_detector
Xload     out vss vss vdd vdd out_b  sky130_fd_sc_hd__inv_2

.control
set num_threads=1
option method=trap

* Clocks 0 to 5 settle, 6 to 13 count with swap low, 14 to 17 settle after
* the swap, and 18 to 25 count with swap high. Each counted cycle is read
* 3 ns after its rising edge and again 1 ns before the next one.
let wrong = 0
foreach common 0.45 0.63
  let level = 2 * $common
  alter vreg dc = $&level
  let width = 480e-12
  alter @vpulse[pulse] = [ 0 $&level 0 20e-12 20e-12 $&width 1e-9 ]

  * Two runs find the pulse width at which the filter outputs agree, by a
  * secant step, because the copy's mean is not linear in the width. Each
  * averages from 70 ns, 60 ns after the preset, which moves the widths of
  * the decision runs by under 0.05 ps against averages from 110 ns.
  tran 20p 120n 0 20p
  meas tran upper avg v(xdut.inp) from=70n to=120n
  meas tran lower avg v(xdut.inn) from=70n to=120n
  let first = upper - lower
  set first = "$&first"
  set level = "$&level"
  destroy all
  let guess = 480e-12 + $first / (2 * $level / 1e-9)
  set guess = "$&guess"
  alter @vpulse[pulse] = [ 0 $level 0 20e-12 20e-12 $guess 1e-9 ]
  tran 20p 120n 0 20p
  meas tran upper avg v(xdut.inp) from=70n to=120n
  meas tran lower avg v(xdut.inn) from=70n to=120n
  let second = upper - lower
  let slope = ($first - second) / ($guess - 480e-12)
  set second = "$&second"
  set slope = "$&slope"
  destroy all

  foreach offset -0.003 0.003
    let width = $guess - ($offset - $second) / $slope
    alter @vpulse[pulse] = [ 0 $level 0 20e-12 20e-12 $&width 1e-9 ]
    tran 20p 420n 0 20p
    meas tran upper_run avg v(xdut.inp) from=110n to=210n
    meas tran lower_run avg v(xdut.inn) from=110n to=210n
    let apart_mv = 1e3 * (upper_run - lower_run)
    let width_ps = 1e12 * width
    echo "common mode $common V, offset $offset V: width $&width_ps ps, filters $&apart_mv mV apart"
    linearize v(out)
    let above = $offset gt 0
    let bad = 0
    let cycle = 6
    while cycle < 26
      if cycle = 14
        let cycle = 18
      end
      let want = above
      if cycle >= 18
        let want = 1 - above
      end
      let early = v(out)[floor((2n + 16n * cycle + 3n) / 20p)] gt 0.9
      let late = v(out)[floor((2n + 16n * cycle + 15n) / 20p)] gt 0.9
      if (early ne want) | (late ne want)
        let bad = bad + 1
        echo "wrong decision at common mode $common V, offset $offset V, cycle $&cycle"
      end
      let cycle = cycle + 1
    end
    set bad_cycles = "$&bad"
    setplot const
    let wrong = wrong + $bad_cycles
    destroy all
  end
end
echo "wrong_decisions = $&wrong"
.endc

.end

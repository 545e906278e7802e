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
* Inputs through the detector's own RC
* ------------------------------------------------------------------------------

* The input sits 3 mV off vreg/2, and vreg is twice the common mode.
Vreg      reg_src  vss  0.9
Rreg      reg_src  vreg 2
Vin       in_src   vss  0.453
Rin       in_src   in   50

* ------------------------------------------------------------------------------
* Clock, swap and enable through kit inverters
* ------------------------------------------------------------------------------

* 62.5 MHz, rising edges at 2 ns + 16 ns k
Vclk      clk_src  vss  pulse(0 {vdd} 1.9n 200p 200p 7.8n 16n)
Rclk      clk_src  clk_a 200
Xclk1     clk_a vss vss vdd vdd clk_b  sky130_fd_sc_hd__inv_2
Xclk2     clk_b vss vss vdd vdd clk    sky130_fd_sc_hd__inv_2

* swap rises halfway through clock 23
Vswap     swap_src vss  pwl(0 0 377.8n 0 378n {vdd})
Rswap     swap_src swap_a 200
Xswap1    swap_a vss vss vdd vdd swap_b  sky130_fd_sc_hd__inv_2
Xswap2    swap_b vss vss vdd vdd swap    sky130_fd_sc_hd__inv_2

Ven       en_src   vss  {vdd}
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

* Clocks 0 to 15 settle, 16 to 23 count with swap low, 24 to 27 settle after
* the swap, and 28 to 35 count with swap high. Each counted cycle is read
* 3 ns after its rising edge and again 1 ns before the next one.
let wrong = 0
foreach common 0.45 0.63
  foreach offset -0.003 0.003
    let level = 2 * $common
    let input = $common + $offset
    alter vreg dc = $&level
    alter vin dc = $&input
    tran 50p 580n 0 50p
    linearize v(out)
    let above = $offset gt 0
    let bad = 0
    let cycle = 16
    while cycle < 36
      if cycle = 24
        let cycle = 28
      end
      let want = above
      if cycle >= 28
        let want = 1 - above
      end
      let early = v(out)[floor((2n + 16n * cycle + 3n) / 50p)] gt 0.9
      let late = v(out)[floor((2n + 16n * cycle + 15n) / 50p)] gt 0.9
      if (early ne want) | (late ne want)
        let bad = bad + 1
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

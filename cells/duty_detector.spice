* ==============================================================================
* duty_detector.spice    ring duty detector with clocked comparator
* ==============================================================================

.subckt duty_detector in vreg clk swap enable out vbp vdd vss

* ------------------------------------------------------------------------------
* Averaging filters
* ------------------------------------------------------------------------------

* The input resistor is res_high_po W=0.35 L=100 (about 100 kohm), the only load on p1.
* The ring's dummy loads on p2 and p3 mirror it.

* input RC
XRin    in        average   vss            sky130_fd_pr__res_high_po   W=0.35  L=100.0   $ tau about 100 ns with Cin
XCin    average   vss                      sky130_fd_pr__cap_mim_m3_1  W=22.0  L=22.0  $ about 1 pF, over the resistors

* reference divider, four units of the input resistor
* The enable switches sit either side of the tap, so both carry the same
* bias and cancel, and the divider draws nothing while disabled.
XRtop1  vreg      top1      vss            sky130_fd_pr__res_high_po   W=0.35  L=100.0   $ matched to XRin
XRtop2  top1      top2      vss            sky130_fd_pr__res_high_po   W=0.35  L=100.0   $ matched to XRin
XMtop   top2      enable    reference vss  sky130_fd_pr__nfet_01v8     W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ on resistance under 1% of a unit
XMbot   reference enable    bottom2   vss  sky130_fd_pr__nfet_01v8     W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ matches XMtop
XRbot2  bottom2   bottom1   vss            sky130_fd_pr__res_high_po   W=0.35  L=100.0   $ matched to XRin
XRbot1  bottom1   vss       vss            sky130_fd_pr__res_high_po   W=0.35  L=100.0   $ matched to XRin
XCref   reference vss                      sky130_fd_pr__cap_mim_m3_1  W=22.0  L=22.0  $ same RC as the input side

* RC preset
* While disabled, the two averaging capacitors are tied together, so both
* restart from the same voltage and the first decisions carry the right sign.
XMpn    average   enable_b  reference vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ minimum charge injection
XMpp    average   enable    reference vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ minimum charge injection

* ------------------------------------------------------------------------------
* Input swap
* ------------------------------------------------------------------------------

* swap low
XMs1n   average   swap_b    inp       vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ gate load only
XMs1p   average   swap      inp       vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ gate load only
XMs2n   reference swap_b    inn       vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ gate load only
XMs2p   reference swap      inn       vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ gate load only

* swap high
XMs3n   reference swap      inp       vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ gate load only
XMs3p   reference swap_b    inp       vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ gate load only
XMs4n   average   swap      inn       vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ gate load only
XMs4p   average   swap_b    inn       vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ gate load only

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* PMOS pair, because both inputs sit at 0.45 to 0.63 V
XMen    source    enable_b  vdd       vdd  sky130_fd_pr__pfet_01v8     W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ no static current when disabled
XMtail  tail      vbp       source    vdd  sky130_fd_pr__pfet_01v8     W=8.00  L=2.00  ad=2.320  as=2.320  pd=16.58 ps=16.58  $ copy of the bias block's vbp device, 10 uA
XMinp   pre_p     inp       tail      tail sky130_fd_pr__pfet_01v8_lvt W=32.00 L=1.00  ad=9.280  as=9.280  pd=64.58 ps=64.58  $ lvt for headroom at ss cold, area for offset
XMinn   pre_n     inn       tail      tail sky130_fd_pr__pfet_01v8_lvt W=32.00 L=1.00  ad=9.280  as=9.280  pd=64.58 ps=64.58  $ lvt for headroom at ss cold, area for offset
XMlp    pre_p     pre_p     vss       vss  sky130_fd_pr__nfet_01v8     W=2.00  L=1.00  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ diode load
XMln    pre_n     pre_n     vss       vss  sky130_fd_pr__nfet_01v8     W=2.00  L=1.00  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ diode load
XMcp    pre_p     pre_n     vss       vss  sky130_fd_pr__nfet_01v8     W=1.40  L=1.00  ad=0.406  as=0.406  pd=3.38  ps=3.38   $ 0.7 of the diode, gain about 3 times
XMcn    pre_n     pre_p     vss       vss  sky130_fd_pr__nfet_01v8     W=1.40  L=1.00  ad=0.406  as=0.406  pd=3.38  ps=3.38   $ 0.7 of the diode, gain about 3 times

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* PMOS-input StrongARM, reset low while clock_b is high
XMck    head      clock_b   vdd       vdd  sky130_fd_pr__pfet_01v8     W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ latch switch
XMlatp  drain_p   pre_p     head      vdd  sky130_fd_pr__pfet_01v8_lvt W=8.00  L=0.50  ad=2.320  as=2.320  pd=16.58 ps=16.58  $ lvt, gates near 0.7 V, area for offset
XMlatn  drain_n   pre_n     head      vdd  sky130_fd_pr__pfet_01v8_lvt W=8.00  L=0.50  ad=2.320  as=2.320  pd=16.58 ps=16.58  $ lvt, gates near 0.7 V, area for offset
XMxpp   latch_p   latch_n   drain_p   vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ regeneration
XMxpn   latch_n   latch_p   drain_n   vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ regeneration
XMxnp   latch_p   latch_n   vss       vss  sky130_fd_pr__nfet_01v8     W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ regeneration
XMxnn   latch_n   latch_p   vss       vss  sky130_fd_pr__nfet_01v8     W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ regeneration

* reset
XMr1    drain_p   clock_b   vss       vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ reset in a quarter cycle
XMr2    drain_n   clock_b   vss       vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ reset in a quarter cycle
XMr3    latch_p   clock_b   vss       vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ reset in a quarter cycle
XMr4    latch_n   clock_b   vss       vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ reset in a quarter cycle

* ------------------------------------------------------------------------------
* Hold and output
* ------------------------------------------------------------------------------

* latch buffers
* The buffers keep the load on the StrongARM outputs independent of the state
* that the set-reset latch holds.
XMbp1   set_b     latch_p   vdd       vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ minimum, equal on both sides
XMbp2   set_b     latch_p   vss       vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ minimum, equal on both sides
XMbn1   reset_b   latch_n   vdd       vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ minimum, equal on both sides
XMbn2   reset_b   latch_n   vss       vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ minimum, equal on both sides

* NAND set-reset latch, holds the decision for a whole clock cycle
XMh1a   q         set_b     vdd       vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ minimum
XMh1b   q         q_b       vdd       vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ minimum
XMh1c   q         set_b     hold_a    vss  sky130_fd_pr__nfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ series pull-down
XMh1d   hold_a    q_b       vss       vss  sky130_fd_pr__nfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ series pull-down
XMh2a   q_b       reset_b   vdd       vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ minimum
XMh2b   q_b       q         vdd       vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ minimum
XMh2c   q_b       reset_b   hold_b    vss  sky130_fd_pr__nfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ series pull-down
XMh2d   hold_b    q         vss       vss  sky130_fd_pr__nfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ series pull-down

* output inverter
XMop    out       q_b       vdd       vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ drives the controller input
XMon    out       q_b       vss       vss  sky130_fd_pr__nfet_01v8     W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ drives the controller input

* ------------------------------------------------------------------------------
* Control logic
* ------------------------------------------------------------------------------

* clock gate, clock_b low evaluates
XMg1    clock_b   clk       vdd       vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ minimum
XMg2    clock_b   enable    vdd       vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ minimum
XMg3    clock_b   clk       gate      vss  sky130_fd_pr__nfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ series pair
XMg4    gate      enable    vss       vss  sky130_fd_pr__nfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ series pair

* enable and swap inverters
XMe1    enable_b  enable    vdd       vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ minimum
XMe2    enable_b  enable    vss       vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ minimum
XMw1    swap_b    swap      vdd       vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ minimum
XMw2    swap_b    swap      vss       vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ minimum

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_average   average   vss  2f    $ filter to swap gates
Cw_reference reference vss  2f    $ filter to swap gates
Cw_inp       inp       vss  1f
Cw_inn       inn       vss  1f
Cw_source    source    vss  0.5f
Cw_tail      tail      vss  1f
Cw_pre_p     pre_p     vss  1f
Cw_pre_n     pre_n     vss  1f
Cw_head      head      vss  0.5f
Cw_drain_p   drain_p   vss  0.5f
Cw_drain_n   drain_n   vss  0.5f
Cw_latch_p   latch_p   vss  1f
Cw_latch_n   latch_n   vss  1f
Cw_set_b     set_b     vss  0.5f
Cw_reset_b   reset_b   vss  0.5f
Cw_q         q         vss  0.5f
Cw_q_b       q_b       vss  0.5f
Cw_clock_b   clock_b   vss  1f
Cw_out       out       vss  2f    $ to the controller
Cw_enable_b  enable_b  vss  1f
Cw_swap_b    swap_b    vss  1f

.ends duty_detector

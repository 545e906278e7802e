* ==============================================================================
* duty_detector.spice    ring duty detector with clocked comparator
* ==============================================================================

.subckt duty_detector in vreg clk swap enable out vbp vdd vss

* ------------------------------------------------------------------------------
* Inverted copy
* ------------------------------------------------------------------------------

* The mean of p1 is compared with the mean of its copy inverted by a scaled
* ring stage on vreg. The mean of p1 against a fixed fraction of vreg follows
* the trip points, which the skewed corners move by 3 to 4 % of vreg at c0's
* null. The copy's edges follow the same pull-up to pull-down ratio, so the
* difference of the two means turns sign near c0's null at tt, sf and fs.
* The null moves about one code for each 0.7 um of XMvp and also with the
* load on copy, so both are set by simulation and must not be changed alone.
XMvn    copy      in        vss       vss  sky130_fd_pr__nfet_01v8_lvt W=1.20  L=0.20  ad=0.348  as=0.348  pd=2.98  ps=2.98   $ ring NMOS at 1/10
XMvp    copy      in        vreg      vreg sky130_fd_pr__pfet_01v8_lvt W=8.20  L=0.35  ad=2.378  as=2.378  pd=16.98 ps=16.98  $ 7.5 um moved the searched code at sf two codes below c0's null

* ------------------------------------------------------------------------------
* Input swap
* ------------------------------------------------------------------------------

* The swap sits ahead of the filters, so resistor and capacitor mismatch
* cancels with the comparator's offset. Larger switches were tried and load
* copy enough to move the null by several codes.

* swap low
XMs1n   in        swap_b    front_p   vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor
XMs1p   in        swap_true front_p   vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor
XMs2n   copy      swap_b    front_n   vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor
XMs2p   copy      swap_true front_n   vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor

* swap high
XMs3n   copy      swap_true front_p   vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor
XMs3p   copy      swap_b    front_p   vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor
XMs4n   in        swap_true front_n   vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor
XMs4p   in        swap_b    front_n   vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor

* ------------------------------------------------------------------------------
* Averaging filters
* ------------------------------------------------------------------------------

* The first pole is 5 ns. The comparator's input pair, about 0.3 pF, is the
* second pole's capacitor, so the filter adds no capacitor there and settles a
* swap within three reference cycles. The 1 GHz ripple stays near 1 mV.
XRp1    front_p   middle_p  vss            sky130_fd_pr__res_high_po   W=0.35  L=25.0    $ about 25 kohm
XCp1    middle_p  vss                      sky130_fd_pr__cap_mim_m3_1  W=10.0  L=10.0    $ about 0.2 pF, tau 5 ns
XRp2    middle_p  inp       vss            sky130_fd_pr__res_high_po   W=0.35  L=25.0    $ second pole with the input pair
XRn1    front_n   middle_n  vss            sky130_fd_pr__res_high_po   W=0.35  L=25.0    $ matches XRp1
XCn1    middle_n  vss                      sky130_fd_pr__cap_mim_m3_1  W=10.0  L=10.0    $ matches XCp1
XRn2    middle_n  inn       vss            sky130_fd_pr__res_high_po   W=0.35  L=25.0    $ matches XRp2

* RC preset
* While disabled, both sides are tied together, so they restart from the
* same voltage and the first decisions carry the right sign.
XMpn1   middle_p  enable_b  middle_n  vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ minimum charge injection
XMpp1   middle_p  enable    middle_n  vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ minimum charge injection
XMpn2   inp       enable_b  inn       vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ minimum charge injection
XMpp2   inp       enable    inn       vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ minimum charge injection

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* PMOS pair, because both inputs sit at 0.45 to 0.75 V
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

* enable inverter
XMe1    enable_b  enable    vdd       vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ minimum
XMe2    enable_b  enable    vss       vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ minimum

* swap drivers
* Both gate nets of the switches come from equal inverters inside the block.
* With swap taken straight from the controller and swap_b from a minimum
* inverter, the edges of in and copy kicked the weaker net through the
* switches' gates, and the rectification that followed differed by 3 mV
* between the swap states at ss_hot, which the swap cannot cancel.
XMw1    swap_b    swap      vdd       vdd  sky130_fd_pr__pfet_01v8     W=4.20  L=0.15  ad=1.218  as=1.218  pd=8.98  ps=8.98   $ equal to XMw5, stiff against the switches' kick
XMw2    swap_b    swap      vss       vss  sky130_fd_pr__nfet_01v8     W=2.10  L=0.15  ad=0.609  as=0.609  pd=4.78  ps=4.78   $ equal to XMw6, stiff against the switches' kick
XMw3    swap_lag  swap      vdd       vdd  sky130_fd_pr__pfet_01v8     W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ minimum
XMw4    swap_lag  swap      vss       vss  sky130_fd_pr__nfet_01v8     W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ minimum
XMw5    swap_true swap_lag  vdd       vdd  sky130_fd_pr__pfet_01v8     W=4.20  L=0.15  ad=1.218  as=1.218  pd=8.98  ps=8.98   $ equal to XMw1
XMw6    swap_true swap_lag  vss       vss  sky130_fd_pr__nfet_01v8     W=2.10  L=0.15  ad=0.609  as=0.609  pd=4.78  ps=4.78   $ equal to XMw2

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_copy      copy      vss  1f
Cw_front_p   front_p   vss  1f
Cw_front_n   front_n   vss  1f
Cw_middle_p  middle_p  vss  1f
Cw_middle_n  middle_n  vss  1f
Cw_inp       inp       vss  2f    $ filter to comparator
Cw_inn       inn       vss  2f    $ filter to comparator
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
Cw_swap_true swap_true vss  1f
Cw_swap_lag  swap_lag  vss  0.5f

.ends duty_detector

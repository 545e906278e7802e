* ==============================================================================
* duty_detector.spice    ring duty detector with clocked comparator
* ==============================================================================

.subckt duty_detector in vreg clk swap enable out vbp vdd vss

* ------------------------------------------------------------------------------
* Inverted copy
* ------------------------------------------------------------------------------

* The mean of p1 is compared with the mean of its copy inverted by a stage on
* vreg. The mean of p1 against a fixed fraction of vreg follows the trip
* points, which the skewed corners move by 3 to 4 % of vreg at c0's null. The
* copy's edges follow the same pull-up to pull-down ratio, so the difference
* of the two means turns sign near c0's null. Both devices are set by
* simulation against c0's null at all five corners and must not be changed
* alone. XMvn at L = 0.2 um put the null 1 to 2 codes too high at fs and
* ss_hot for any XMvp that kept sf within reach.
XMvn    copy      in        vss       vss  sky130_fd_pr__nfet_01v8_lvt W=2.80  L=0.50  ad=0.812  as=0.812  pd=6.18  ps=6.18   $ 0.5 um tracks fs and ss_hot with sf
XMvp    copy      in        vreg      vreg sky130_fd_pr__pfet_01v8_lvt W=8.00  L=0.35  ad=2.320  as=2.320  pd=16.58 ps=16.58  $ sets the null, about 0.4 codes a um at tt

* ------------------------------------------------------------------------------
* Averaging filters
* ------------------------------------------------------------------------------

* The first section sits on in and copy themselves, ahead of the swap. Its
* resistors and capacitors carry no DC current, so their mismatch moves no DC
* level. Swap switches on in and copy rectified the whole swing by 55 to 85 mV,
* by 2 to 20 mV more on copy than on in depending on the corner, which the swap
* cannot cancel and which moved the decision off the balance of the means.
XRp1    in        mean_in   vss            sky130_fd_pr__res_high_po   W=0.35  L=25.0    $ about 25 kohm
XCp1    mean_in   vss                      sky130_fd_pr__cap_mim_m3_1  W=10.0  L=10.0    $ about 0.2 pF, tau 5 ns
XRn1    copy      mean_copy vss            sky130_fd_pr__res_high_po   W=0.35  L=25.0    $ matches XRp1
XCn1    mean_copy vss                      sky130_fd_pr__cap_mim_m3_1  W=10.0  L=10.0    $ matches XCp1

* The comparator's input pair, about 0.3 pF, is the second section's
* capacitor, so a swap settles within three reference cycles.
XRp2    front_p   inp       vss            sky130_fd_pr__res_high_po   W=0.35  L=25.0    $ second pole with the input pair
XRn2    front_n   inn       vss            sky130_fd_pr__res_high_po   W=0.35  L=25.0    $ matches XRp2

* RC preset
* While disabled, both sides are tied together, so they restart from the
* same voltage and the first decisions carry the right sign.
XMpn1   mean_in   enable_b  mean_copy vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ minimum charge injection
XMpp1   mean_in   enable    mean_copy vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ minimum charge injection
XMpn2   inp       enable_b  inn       vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ minimum charge injection
XMpp2   inp       enable    inn       vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ minimum charge injection

* ------------------------------------------------------------------------------
* Input swap
* ------------------------------------------------------------------------------

* The swap exchanges the two means, which carry about 60 mV of ripple, so the
* comparator's offset and the second section cancel between the swap states.

* swap low
XMs1n   mean_in   swap_b    front_p   vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor
XMs1p   mean_in   swap_true front_p   vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor
XMs2n   mean_copy swap_b    front_n   vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor
XMs2p   mean_copy swap_true front_n   vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor

* swap high
XMs3n   mean_copy swap_true front_p   vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor
XMs3p   mean_copy swap_b    front_p   vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor
XMs4n   mean_in   swap_true front_n   vss  sky130_fd_pr__nfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor
XMs4p   mean_in   swap_b    front_n   vdd  sky130_fd_pr__pfet_01v8     W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ small beside the filter resistor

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
Cw_mean_in   mean_in   vss  1f
Cw_mean_copy mean_copy vss  1f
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

* ==============================================================================
* divide_by_two.spice    TSPC toggle stage of the feedback divider
* ==============================================================================

.subckt divide_by_two clk reset out out_b vdd vss

* ------------------------------------------------------------------------------
* TSPC toggle flip-flop
* ------------------------------------------------------------------------------

* out3 is fed back as the data input, so it toggles on every rising clk edge.
* Reset pulls out3 low and opens the pull-up, which holds out low with clk stopped.

* input stage
XMp1   xs     out3    vdd    vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ series pair, wide for speed
XMp2   x      clk     xs     vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ series pair, wide for speed
XMn1   x      out3    vss    vss  sky130_fd_pr__nfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ single device, 0.4 of pull-up

* precharged stage
XMp3   y      clk     vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.50  L=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ precharge in half a cycle
XMn2   y      x       ys     vss  sky130_fd_pr__nfet_01v8   W=1.50  L=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ series pair, critical edge
XMn3   ys     clk     vss    vss  sky130_fd_pr__nfet_01v8   W=1.50  L=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ series pair, critical edge

* output stage with reset
XMp4   out3   y       rs     vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ critical rise through reset cut
XMp5   rs     reset   vdd    vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ matches XMp4 to avoid slowing it
XMn4   out3   clk     os     vss  sky130_fd_pr__nfet_01v8   W=1.50  L=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ series pair, critical edge
XMn5   os     y       vss    vss  sky130_fd_pr__nfet_01v8   W=1.50  L=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ series pair, critical edge
XMn6   out3   reset   vss    vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ static hold, not timed

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------

XMp6   mid    out3    vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ light load on out3
XMn7   mid    out3    vss    vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ light load on out3
XMp7   out    mid     vdd    vdd  sky130_fd_pr__pfet_01v8   W=3.00  L=0.15  ad=0.870  as=0.870  pd=6.58  ps=6.58   $ drives the counter clock inverter
XMn8   out    mid     vss    vss  sky130_fd_pr__nfet_01v8   W=1.50  L=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ drives the counter clock inverter
XMp8   out_b  out     vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ dummy output, small
XMn9   out_b  out     vss    vss  sky130_fd_pr__nfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ dummy output, small

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_x     x      vss  0.5f
Cw_y     y      vss  0.5f
Cw_out3  out3   vss  1f
Cw_mid   mid    vss  0.5f
Cw_out   out    vss  1f
Cw_out_b out_b  vss  0.5f

.ends divide_by_two

* ==============================================================================
* level_restore.spice    AC-coupled restorer from ring swing to 1.8 V
* ==============================================================================

.subckt level_restore in out vreg vdd vss

* vreg is not connected inside. The input is AC-coupled, so the stage needs no
* reference from the ring supply, and the port only keeps the block's pin list.

* ------------------------------------------------------------------------------
* Self-biased input stage
* ------------------------------------------------------------------------------

* coupling
XCc      in         input                       sky130_fd_pr__cap_mim_m3_1  W=6.0   L=6.0   $ 72 fF, eight times the stage input

* inverter
XMn1     first      input      vss        vss   sky130_fd_pr__nfet_01v8     W=0.84  L=0.15 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ small, sets the 9.4 fF load on p1
XMp1     first      input      vdd        vdd   sky130_fd_pr__pfet_01v8     W=1.68  L=0.15 nf=1  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ twice XMn1, trip near vdd/2

* The bias resistor is a linear poly unit, because a MOS pseudo-resistor
* rectifies the 1 V swing across it and shifts the duty by several percent.
XRb      input      first      vss              sky130_fd_pr__res_high_po   W=0.35  L=50.0  $ about 50 kohm, 4 ns with XCc

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------

XMn2     second     first      vss        vss   sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1  ad=0.290  as=0.290  pd=2.58   ps=2.58   $ fanout near 2
XMp2     second     first      vdd        vdd   sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1  ad=0.580  as=0.580  pd=4.58   ps=4.58   $ twice XMn2
XMn3     out        second     vss        vss   sky130_fd_pr__nfet_01v8     W=2     L=0.15 nf=1  ad=0.580  as=0.580  pd=4.58   ps=4.58   $ drives 5 fF divider and 10 fF outside
XMp3     out        second     vdd        vdd   sky130_fd_pr__pfet_01v8     W=4     L=0.15 nf=1  ad=1.160  as=1.160  pd=8.58   ps=8.58   $ twice XMn3

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_input   input    vss  1f
Cw_first   first    vss  0.5f
Cw_second  second   vss  0.5f

.ends level_restore

* ==============================================================================
* pfd.spice    NAND-based tri-state phase-frequency detector
* ==============================================================================

.subckt pfd ref fb up up_b dn dn_b vdd vss

* ------------------------------------------------------------------------------
* Reference flip-flop
* ------------------------------------------------------------------------------

* Edge-triggered NAND flip-flop with D tied high and an active-low clear (clr_b).

Xref_n1  ref_n1  ref_n4  ref_n2  vdd     vss      pfd_nand2
Xref_n2  ref_n2  ref_n1  clr_b   ref     vdd     vss      pfd_nand3
Xref_n3  ref_n3  ref_n2  ref     ref_n4  vdd     vss      pfd_nand3
Xref_n4  ref_n4  ref_n3  clr_b   vdd     vss      pfd_nand2
Xref_q   up_q    ref_n2  up_qb   vdd     vss      pfd_nand2
Xref_qb  up_qb   up_q    ref_n3  clr_b   vdd     vss      pfd_nand3

* ------------------------------------------------------------------------------
* Feedback flip-flop
* ------------------------------------------------------------------------------

Xfb_n1   fb_n1   fb_n4   fb_n2   vdd     vss      pfd_nand2
Xfb_n2   fb_n2   fb_n1   clr_b   fb      vdd     vss      pfd_nand3
Xfb_n3   fb_n3   fb_n2   fb      fb_n4   vdd     vss      pfd_nand3
Xfb_n4   fb_n4   fb_n3   clr_b   vdd     vss      pfd_nand2
Xfb_q    dn_q    fb_n2   dn_qb   vdd     vss      pfd_nand2
Xfb_qb   dn_qb   dn_q    fb_n3   clr_b   vdd     vss      pfd_nand3

* ------------------------------------------------------------------------------
* Reset path
* ------------------------------------------------------------------------------

* Three weak inverters with gate-oxide loads and one driver for the eight clear
* inputs. With the flip-flops' own clear delay the up and dn pulses last about
* 470 ps at the fast cold corner, well above the 250 ps needed there.

Xreset   both_b  up_q    dn_q    vdd     vss      pfd_nand2
Xdelay1  d1      both_b  vdd     vss      pfd_slow_inv
Xdelay2  d2      d1      vdd     vss      pfd_slow_inv
Xdelay3  d3      d2      vdd     vss      pfd_slow_inv
Xdelay4  clr_b   d3      vdd     vss      pfd_out_inv

* delay loads
XMc1   vss    d1     vss    vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.50  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ about 2 fF delay load
XMc2   vdd    d2     vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.50  L=0.50  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ about 2 fF delay load
XMc3   vss    d3     vss    vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.50  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ about 2 fF delay load

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* The true outputs pass two inverters and the complements pass an always-on
* transmission gate and one inverter, so the pairs switch together. The last
* stages are skewed so that up and up_b cross near vss and dn and dn_b near vdd.
* Both steering switches of a pair are then on at the crossing, and the pump's
* common nodes do not swing. A centred crossing left about 1 fC a cycle on vctrl.

Xup_i1   up_m    up_q    vdd     vss      pfd_inv
Xup_i2   up      up_m    vdd     vss      pfd_up_drive
Xup_tg   up_q    up_t    vdd     vss      pfd_pass
Xup_i3   up_b    up_t    vdd     vss      pfd_up_drive

Xdn_i1   dn_m    dn_q    vdd     vss      pfd_inv
Xdn_i2   dn      dn_m    vdd     vss      pfd_dn_drive
Xdn_tg   dn_q    dn_t    vdd     vss      pfd_pass
Xdn_i3   dn_b    dn_t    vdd     vss      pfd_dn_drive

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_up_q   up_q    vss  1f
Cw_dn_q   dn_q    vss  1f
Cw_both   both_b  vss  0.5f
Cw_clr    clr_b   vss  1.5f    $ fans out to eight gates
Cw_d1     d1      vss  0.5f
Cw_d2     d2      vss  0.5f
Cw_d3     d3      vss  0.5f
Cw_up_m   up_m    vss  0.5f
Cw_up_t   up_t    vss  0.5f
Cw_dn_m   dn_m    vss  0.5f
Cw_dn_t   dn_t    vss  0.5f

.ends pfd

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt pfd_nand2 y a b vdd vss
XMp1   y      a      vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ twice NMOS mobility
XMp2   y      b      vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ twice NMOS mobility
XMn1   y      a      mid    vss  sky130_fd_pr__nfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ stack of two, twice single width
XMn2   mid    b      vss    vss  sky130_fd_pr__nfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ stack of two, twice single width
Cw_y   y      vss  0.5f
.ends pfd_nand2

.subckt pfd_nand3 y a b c vdd vss
XMp1   y      a      vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ twice NMOS mobility
XMp2   y      b      vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ twice NMOS mobility
XMp3   y      c      vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ twice NMOS mobility
XMn1   y      a      mid1   vss  sky130_fd_pr__nfet_01v8   W=1.26  L=0.15  ad=0.365  as=0.365  pd=3.10  ps=3.10   $ stack of three, three times single width
XMn2   mid1   b      mid2   vss  sky130_fd_pr__nfet_01v8   W=1.26  L=0.15  ad=0.365  as=0.365  pd=3.10  ps=3.10   $ stack of three, three times single width
XMn3   mid2   c      vss    vss  sky130_fd_pr__nfet_01v8   W=1.26  L=0.15  ad=0.365  as=0.365  pd=3.10  ps=3.10   $ stack of three, three times single width
Cw_y   y      vss  0.5f
.ends pfd_nand3

.subckt pfd_inv y a vdd vss
XMp1   y      a      vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ light load on the flip-flop output
XMn1   y      a      vss    vss  sky130_fd_pr__nfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ light load on the flip-flop output
.ends pfd_inv

.subckt pfd_out_inv y a vdd vss
XMp1   y      a      vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.68  L=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94   $ drives eight clear inputs
XMn1   y      a      vss    vss  sky130_fd_pr__nfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ drives eight clear inputs
.ends pfd_out_inv

* Fast fall, slow rise for the PMOS steering gates
.subckt pfd_up_drive y a vdd vss
XMp1   y      a      vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ weak, sets the low crossing
XMn1   y      a      vss    vss  sky130_fd_pr__nfet_01v8   W=1.68  L=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94   $ strong, drives the steering gate
.ends pfd_up_drive

* Fast rise, slow fall for the NMOS steering gates
.subckt pfd_dn_drive y a vdd vss
XMp1   y      a      vdd    vdd  sky130_fd_pr__pfet_01v8   W=3.36  L=0.15  ad=0.974  as=0.974  pd=7.30  ps=7.30   $ strong, drives the steering gate
XMn1   y      a      vss    vss  sky130_fd_pr__nfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ weak, sets the high crossing
.ends pfd_dn_drive

.subckt pfd_slow_inv y a vdd vss
XMp1   y      a      vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ weak pull-up for delay
XMn1   y      a      vss    vss  sky130_fd_pr__nfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ minimum for delay
.ends pfd_slow_inv

* Always-on transmission gate, matched to one inverter delay
.subckt pfd_pass a y vdd vss
XMp1   y      vss    a      vdd  sky130_fd_pr__pfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ same size as pfd_inv
XMn1   y      vdd    a      vss  sky130_fd_pr__nfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ same size as pfd_inv
.ends pfd_pass

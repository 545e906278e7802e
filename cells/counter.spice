* ==============================================================================
* counter.spice    programmable modulus 4 to 8 feedback counter
* ==============================================================================

.subckt counter clk reset ndiv0 ndiv1 ndiv2 ndiv3 fb vdd vss

* ------------------------------------------------------------------------------
* Clock and reset buffers
* ------------------------------------------------------------------------------

XMp1   ck_b     clk      vdd    vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ drives four flops
XMn1   ck_b     clk      vss    vss  sky130_fd_pr__nfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ drives four flops
XMp2   ck       ck_b     vdd    vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ drives four flops
XMn2   ck       ck_b     vss    vss  sky130_fd_pr__nfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ drives four flops

XMp3   reset_b  reset    vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ untimed, four gate loads
XMn3   reset_b  reset    vss    vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ untimed, four gate loads

* ------------------------------------------------------------------------------
* Load value
* ------------------------------------------------------------------------------

* The state counts up from 8-M to 7 and reloads 8-M at 7. Only ndiv2..ndiv0 are
* decoded, because M = 8 is the one legal code with ndiv3 set and its low bits are 0.

* input buffers
Xbuf0n   ndiv0    m0_b     vdd      vss      counter_inv
Xbuf0    m0_b     m0       vdd      vss      counter_inv
Xbuf1n   ndiv1    m1_b     vdd      vss      counter_inv
Xbuf1    m1_b     m1       vdd      vss      counter_inv
Xbuf2n   ndiv2    m2_b     vdd      vss      counter_inv
Xbuf2    m2_b     m2       vdd      vss      counter_inv

* load1 = m1 xor m0, load2 = m2 xor (m1 or m0)
Xany     m1       m0       any_b    vdd      vss      counter_nor2
Xanyi    any_b    any      vdd      vss      counter_inv
Xload1   m1       m0       m1_b     m0_b     load1    vdd      vss      counter_aoi22
Xload2   m2       any      m2_b     any_b    load2    vdd      vss      counter_aoi22

* ------------------------------------------------------------------------------
* Next state
* ------------------------------------------------------------------------------

* terminal count
Xtc      q0       q1       q2       tc_b     vdd      vss      counter_nand3
Xtci     tc_b     tc       vdd      vss      counter_inv

* increment is 000 at terminal count, so the load value is ORed in
Xk0      tc       m0       k0       vdd      vss      counter_nand2
Xd0      q0       k0       d0       vdd      vss      counter_nand2

Xcarry   q1       q0       carry_b  vdd      vss      counter_nand2
Xcarryi  carry_b  carry    vdd      vss      counter_inv
Xe1      q1       q0_b     q1_b     q0       e1       vdd      vss      counter_aoi22
Xk1      tc       load1    k1       vdd      vss      counter_nand2
Xd1      e1       k1       d1       vdd      vss      counter_nand2

Xe2      q2       carry_b  q2_b     carry    e2       vdd      vss      counter_aoi22
Xk2      tc       load2    k2       vdd      vss      counter_nand2
Xd2      e2       k2       d2       vdd      vss      counter_nand2

* fb is high after states 6, 7, 0 and 1, and rises as the state reaches 7
Xdfb     q2       q1_b     q2_b     q1       dfb      vdd      vss      counter_aoi22

* ------------------------------------------------------------------------------
* State and output flip-flops
* ------------------------------------------------------------------------------

* Reset sets every flop, so the state sits at terminal count with fb high. fb
* stays high through the first reload, and its first rising edge comes M clocks
* after reset falls.

Xbit0    d0       ck       ck_b     reset    reset_b  q0       q0_b     vdd      vss      counter_flop
Xbit1    d1       ck       ck_b     reset    reset_b  q1       q1_b     vdd      vss      counter_flop
Xbit2    d2       ck       ck_b     reset    reset_b  q2       q2_b     vdd      vss      counter_flop
Xfbflop  dfb      ck       ck_b     reset    reset_b  fb_q     fb_q_b   vdd      vss      counter_flop

* output driver
XMp4   fb       fb_q_b   vdd    vdd  sky130_fd_pr__pfet_01v8   W=3.00  L=0.15  ad=0.870  as=0.870  pd=6.58  ps=6.58   $ drives the PFD and its wire
XMn4   fb       fb_q_b   vss    vss  sky130_fd_pr__nfet_01v8   W=1.50  L=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ drives the PFD and its wire

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_ck      ck       vss  2f     $ spans four flops
Cw_ck_b    ck_b     vss  2f     $ spans four flops
Cw_reset_b reset_b  vss  1f
Cw_q0      q0       vss  1f
Cw_q1      q1       vss  1f
Cw_q2      q2       vss  1f
Cw_tc      tc       vss  0.5f
Cw_tc_b    tc_b     vss  0.5f
Cw_fb_q_b  fb_q_b   vss  0.5f

.ends counter

* ------------------------------------------------------------------------------
* Gates and flip-flop of the counter
* ------------------------------------------------------------------------------

* The master feeds back through a NOR and the slave through a NAND, so reset
* sets q at the gate outputs and never fights a transmission gate.

.subckt counter_inv a y vdd vss
XMp    y        a        vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ 2:1 for equal edges
XMn    y        a        vss    vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ minimum drive for local logic
.ends counter_inv

.subckt counter_nand2 a b y vdd vss
XMp1   y        a        vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ parallel pull-up
XMp2   y        b        vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ parallel pull-up
XMn1   y        a        nx     vss  sky130_fd_pr__nfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ series pair, twice the inverter
XMn2   nx       b        vss    vss  sky130_fd_pr__nfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ series pair, twice the inverter
.ends counter_nand2

.subckt counter_nand3 a b c y vdd vss
XMp1   y        a        vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ parallel pull-up
XMp2   y        b        vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ parallel pull-up
XMp3   y        c        vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ parallel pull-up
XMn1   y        a        n1     vss  sky130_fd_pr__nfet_01v8   W=1.50  L=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ stack of three, three times the inverter
XMn2   n1       b        n2     vss  sky130_fd_pr__nfet_01v8   W=1.50  L=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ stack of three, three times the inverter
XMn3   n2       c        vss    vss  sky130_fd_pr__nfet_01v8   W=1.50  L=0.15  ad=0.435  as=0.435  pd=3.58  ps=3.58   $ stack of three, three times the inverter
.ends counter_nand3

.subckt counter_nor2 a b y vdd vss
XMp1   px       a        vdd    vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ series pair, twice the inverter
XMp2   y        b        px     vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ series pair, twice the inverter
XMn1   y        a        vss    vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ parallel pull-down
XMn2   y        b        vss    vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ parallel pull-down
.ends counter_nor2

.subckt counter_aoi22 a1 a2 b1 b2 y vdd vss
XMp1   px       a1       vdd    vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ series pair, twice the inverter
XMp2   px       a2       vdd    vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ series pair, twice the inverter
XMp3   y        b1       px     vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ series pair, twice the inverter
XMp4   y        b2       px     vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ series pair, twice the inverter
XMn1   y        a1       na     vss  sky130_fd_pr__nfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ series pair, twice the inverter
XMn2   na       a2       vss    vss  sky130_fd_pr__nfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ series pair, twice the inverter
XMn3   y        b1       nb     vss  sky130_fd_pr__nfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ series pair, twice the inverter
XMn4   nb       b2       vss    vss  sky130_fd_pr__nfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ series pair, twice the inverter
.ends counter_aoi22

.subckt counter_flop d ck ck_b reset reset_b q q_b vdd vss

* master, open while ck is low
XMn1   m1       ck_b     d      vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ master input gate
XMp1   m1       ck       d      vdd  sky130_fd_pr__pfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ master input gate
XMp2   mx       m1       vdd    vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ NOR series pair
XMp3   m2       reset    mx     vdd  sky130_fd_pr__pfet_01v8   W=2.00  L=0.15  ad=0.580  as=0.580  pd=4.58  ps=4.58   $ NOR series pair
XMn2   m2       m1       vss    vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ NOR pull-down
XMn3   m2       reset    vss    vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ NOR pull-down, reset
XMp4   mf       m2       vdd    vdd  sky130_fd_pr__pfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ feedback, small
XMn4   mf       m2       vss    vss  sky130_fd_pr__nfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ feedback, small
XMn5   m1       ck       mf     vss  sky130_fd_pr__nfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ feedback gate
XMp5   m1       ck_b     mf     vdd  sky130_fd_pr__pfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ feedback gate

* slave, open while ck is high
XMn6   s1       ck       m2     vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ slave input gate
XMp6   s1       ck_b     m2     vdd  sky130_fd_pr__pfet_01v8   W=0.84  L=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26   $ slave input gate
XMp7   q        s1       vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ NAND pull-up
XMp8   q        reset_b  vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ NAND pull-up, reset
XMn7   q        s1       qx     vss  sky130_fd_pr__nfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ NAND series pair
XMn8   qx       reset_b  vss    vss  sky130_fd_pr__nfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ NAND series pair
XMp9   q_b      q        vdd    vdd  sky130_fd_pr__pfet_01v8   W=1.00  L=0.15  ad=0.290  as=0.290  pd=2.58  ps=2.58   $ also drives logic
XMn9   q_b      q        vss    vss  sky130_fd_pr__nfet_01v8   W=0.50  L=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   $ also drives logic
XMn10  s1       ck_b     q_b    vss  sky130_fd_pr__nfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ feedback gate
XMp10  s1       ck       q_b    vdd  sky130_fd_pr__pfet_01v8   W=0.42  L=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42   $ feedback gate
.ends counter_flop

* ==============================================================================
* regulator.spice    ring supply regulator with PMOS pass device
* ==============================================================================

.subckt regulator vctrl vreg enable vbn vdd vss

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------

* input pair
XMa1   mirror   vreg     tail     vss  sky130_fd_pr__nfet_01v8      W=40    L=0.5  nf=8   ad=5.8     as=7.25    pd=42.32  ps=52.9   $ gm near 1.1 mS keeps its noise small
XMa2   gate     vctrl    tail     vss  sky130_fd_pr__nfet_01v8      W=40    L=0.5  nf=8   ad=5.8     as=7.25    pd=42.32  ps=52.9   $ matches XMa1

* mirror load
XMa3   mirror   mirror   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=14    L=0.5  nf=2   ad=2.03    as=4.06    pd=14.58  ps=29.16  $ pass device type and L, sets its gate bias
XMa4   gate     mirror   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=14    L=0.5  nf=2   ad=2.03    as=4.06    pd=14.58  ps=29.16  $ matches XMa3

* tail
XMa5   tail     vbn      vss      vss  sky130_fd_pr__nfet_01v8      W=80    L=2    nf=20  ad=11.6    as=12.76   pd=85.8   ps=94.38  $ 20 bias units, about 145 uA, 50 MHz in band 7 at ss_hot

* ------------------------------------------------------------------------------
* Pass device
* ------------------------------------------------------------------------------

* The mirror load sets the pass gate at the diode voltage of XMa3, so the two
* share L to hold the systematic offset to a few mV over the window. At
* L = 0.35 um the lvt threshold falls to about 0.03 V at ff and 125 C, which
* leaves XMa4 only 0.1 V and the OTA a gain near 2, so both are at 0.5 um.
XMp1   vreg     gate     vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=820   L=0.5  nf=164 ad=118.9   as=121.28  pd=867.56 ps=884.9  $ lvt for the gate above the tail at sf -40 C, L = 0.5 for its threshold at ff 125 C

* power-down
XMp2   gate     enable   vdd      vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ only holds the gate high

* ------------------------------------------------------------------------------
* Compensation and decoupling
* ------------------------------------------------------------------------------

* The pass gate carries the dominant pole. The vreg pole has to stay above the
* 50 MHz crossover, which caps the decoupling on vreg at a few pF. The gate
* capacitor is a MIM capacitor, because a PMOS with only the lvt pass gate's
* 0.6 V across it is not inverted.
XCc1   gate     vdd           sky130_fd_pr__cap_mim_m3_1  W=42    L=42     $ about 3.5 pF, margin with the low passives at 125 C
XMc2   vss      vreg     vss      vss  sky130_fd_pr__nfet_01v8      W=60    L=4    nf=12  ad=8.7     as=10.15   pd=63.48  ps=74.06  $ about 2 pF beside the ring

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_tail    tail     vss  1f
Cw_mirror  mirror   vss  1f
Cw_gate    gate     vss  3f
Cw_vreg    vreg     vss  5f

.ends regulator

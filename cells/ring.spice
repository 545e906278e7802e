* ==============================================================================
* ring.spice    three-stage regulated ring with bands and trim
* ==============================================================================

.subckt ring vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 vss

* ------------------------------------------------------------------------------
* Trim decode
* ------------------------------------------------------------------------------

* The trim bits arrive at 1.8 V, so a high bit keeps the vreg-sourced PMOS off
* and pulls the switch gate to 0 V.
XMtn0    trim0_b    trim0      vss        vss   sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMtp0    trim0_b    trim0      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMtn1    trim1_b    trim1      vss        vss   sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMtp1    trim1_b    trim1      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMtn2    trim2_b    trim2      vss        vss   sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMtp2    trim2_b    trim2      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMtn3    trim3_b    trim3      vss        vss   sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMtp3    trim3_b    trim3      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V

* ------------------------------------------------------------------------------
* Band decode
* ------------------------------------------------------------------------------

* Each band switch is a transmission gate. Its NMOS gate takes the band bit
* at 1.8 V, and its PMOS gate the complement on vreg, because the PMOS carries
* the upper part of the swing without any dependence on vdd.
XMcn0    band0_b    band0      vss        vss   sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMcp0    band0_b    band0      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMcn1    band1_b    band1      vss        vss   sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMcp1    band1_b    band1      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMcn2    band2_b    band2      vss        vss   sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMcp2    band2_b    band2      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V

* ------------------------------------------------------------------------------
* Stage 1, p3 to p1
* ------------------------------------------------------------------------------

* inverter
XMn1     p1         p3         vss        vss   sky130_fd_pr__nfet_01v8_lvt W=12    L=0.2  nf=4  ad=3.480  as=3.480  pd=26.32  ps=26.32  $ lvt and 0.2 um for ss at 1.14 V
XMp1     p1         p3         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=20    L=0.35 nf=4  ad=5.800  as=5.800  pd=42.32  ps=42.32  $ least lvt length, base pull-up

* trim fingers, 1 2 4 8 units
XMf1_0   p1         p3         finger1_0  vreg  sky130_fd_pr__pfet_01v8_lvt W=0.84  L=0.35 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ unit, about 3% of the pull-up
XMs1_0   finger1_0  trim0_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ twice its finger, small drop
XMf1_1   p1         p3         finger1_1  vreg  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ 2 units
XMs1_1   finger1_1  trim1_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=3.36  L=0.35 nf=1  ad=0.974  as=0.974  pd=7.30   ps=7.30   $ twice its finger
XMf1_2   p1         p3         finger1_2  vreg  sky130_fd_pr__pfet_01v8_lvt W=3.36  L=0.35 nf=2  ad=0.974  as=0.974  pd=7.88   ps=7.88   $ 4 units
XMs1_2   finger1_2  trim2_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=6.72  L=0.35 nf=2  ad=1.949  as=1.949  pd=14.60  ps=14.60  $ twice its finger
XMf1_3   p1         p3         finger1_3  vreg  sky130_fd_pr__pfet_01v8_lvt W=6.72  L=0.35 nf=4  ad=1.949  as=1.949  pd=15.76  ps=15.76  $ 8 units
XMs1_3   finger1_3  trim3_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=13.44 L=0.35 nf=4  ad=3.898  as=3.898  pd=29.20  ps=29.20  $ twice its finger

* band capacitors, 1 2 4 units
XMb1_0   p1         band0      cap1_0     vss   sky130_fd_pr__nfet_01v8_lvt W=4     L=0.15 nf=1  ad=1.160  as=1.160  pd=8.58   ps=8.58   $ lvt, carries the cap's lower half
XMg1_0   p1         band0_b    cap1_0     vreg  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1  ad=1.160  as=1.160  pd=8.58   ps=8.58   $ lvt, carries the upper half free of vdd
XMq1_0   vreg       cap1_0     vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=4     L=2.2  nf=1  ad=1.160  as=1.160  pd=8.58   ps=8.58   $ lvt inverts below vreg - 0.4 V, 8.8 um2 of gate
XMb1_1   p1         band1      cap1_1     vss   sky130_fd_pr__nfet_01v8_lvt W=8     L=0.15 nf=2  ad=2.320  as=2.320  pd=17.16  ps=17.16  $ 2 units
XMg1_1   p1         band1_b    cap1_1     vreg  sky130_fd_pr__pfet_01v8_lvt W=8     L=0.35 nf=2  ad=2.320  as=2.320  pd=17.16  ps=17.16  $ 2 units
XMq1_1   vreg       cap1_1     vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=8     L=2.2  nf=2  ad=2.320  as=2.320  pd=17.16  ps=17.16  $ 2 units
XMb1_2   p1         band2      cap1_2     vss   sky130_fd_pr__nfet_01v8_lvt W=16    L=0.15 nf=4  ad=4.640  as=4.640  pd=34.32  ps=34.32  $ 4 units
XMg1_2   p1         band2_b    cap1_2     vreg  sky130_fd_pr__pfet_01v8_lvt W=16    L=0.35 nf=4  ad=4.640  as=4.640  pd=34.32  ps=34.32  $ 4 units
XMq1_2   vreg       cap1_2     vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=16    L=2.2  nf=4  ad=4.640  as=4.640  pd=34.32  ps=34.32  $ 4 units

* ------------------------------------------------------------------------------
* Stage 2, p1 to p2
* ------------------------------------------------------------------------------

* inverter
XMn2     p2         p1         vss        vss   sky130_fd_pr__nfet_01v8_lvt W=12    L=0.2  nf=4  ad=3.480  as=3.480  pd=26.32  ps=26.32  $ same as XMn1
XMp2     p2         p1         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=20    L=0.35 nf=4  ad=5.800  as=5.800  pd=42.32  ps=42.32  $ same as XMp1

* trim fingers, 1 2 4 8 units
XMf2_0   p2         p1         finger2_0  vreg  sky130_fd_pr__pfet_01v8_lvt W=0.84  L=0.35 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ as stage 1
XMs2_0   finger2_0  trim0_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ as stage 1
XMf2_1   p2         p1         finger2_1  vreg  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ as stage 1
XMs2_1   finger2_1  trim1_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=3.36  L=0.35 nf=1  ad=0.974  as=0.974  pd=7.30   ps=7.30   $ as stage 1
XMf2_2   p2         p1         finger2_2  vreg  sky130_fd_pr__pfet_01v8_lvt W=3.36  L=0.35 nf=2  ad=0.974  as=0.974  pd=7.88   ps=7.88   $ as stage 1
XMs2_2   finger2_2  trim2_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=6.72  L=0.35 nf=2  ad=1.949  as=1.949  pd=14.60  ps=14.60  $ as stage 1
XMf2_3   p2         p1         finger2_3  vreg  sky130_fd_pr__pfet_01v8_lvt W=6.72  L=0.35 nf=4  ad=1.949  as=1.949  pd=15.76  ps=15.76  $ as stage 1
XMs2_3   finger2_3  trim3_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=13.44 L=0.35 nf=4  ad=3.898  as=3.898  pd=29.20  ps=29.20  $ as stage 1

* band capacitors, 1 2 4 units
XMb2_0   p2         band0      cap2_0     vss   sky130_fd_pr__nfet_01v8_lvt W=4     L=0.15 nf=1  ad=1.160  as=1.160  pd=8.58   ps=8.58   $ as stage 1
XMg2_0   p2         band0_b    cap2_0     vreg  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1  ad=1.160  as=1.160  pd=8.58   ps=8.58   $ as stage 1
XMq2_0   vreg       cap2_0     vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=4     L=2.2  nf=1  ad=1.160  as=1.160  pd=8.58   ps=8.58   $ as stage 1
XMb2_1   p2         band1      cap2_1     vss   sky130_fd_pr__nfet_01v8_lvt W=8     L=0.15 nf=2  ad=2.320  as=2.320  pd=17.16  ps=17.16  $ as stage 1
XMg2_1   p2         band1_b    cap2_1     vreg  sky130_fd_pr__pfet_01v8_lvt W=8     L=0.35 nf=2  ad=2.320  as=2.320  pd=17.16  ps=17.16  $ as stage 1
XMq2_1   vreg       cap2_1     vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=8     L=2.2  nf=2  ad=2.320  as=2.320  pd=17.16  ps=17.16  $ as stage 1
XMb2_2   p2         band2      cap2_2     vss   sky130_fd_pr__nfet_01v8_lvt W=16    L=0.15 nf=4  ad=4.640  as=4.640  pd=34.32  ps=34.32  $ as stage 1
XMg2_2   p2         band2_b    cap2_2     vreg  sky130_fd_pr__pfet_01v8_lvt W=16    L=0.35 nf=4  ad=4.640  as=4.640  pd=34.32  ps=34.32  $ as stage 1
XMq2_2   vreg       cap2_2     vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=16    L=2.2  nf=4  ad=4.640  as=4.640  pd=34.32  ps=34.32  $ as stage 1

* ------------------------------------------------------------------------------
* Stage 3, p2 to p3
* ------------------------------------------------------------------------------

* inverter
XMn3     p3         p2         vss        vss   sky130_fd_pr__nfet_01v8_lvt W=12    L=0.2  nf=4  ad=3.480  as=3.480  pd=26.32  ps=26.32  $ same as XMn1
XMp3     p3         p2         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=20    L=0.35 nf=4  ad=5.800  as=5.800  pd=42.32  ps=42.32  $ same as XMp1

* trim fingers, 1 2 4 8 units
XMf3_0   p3         p2         finger3_0  vreg  sky130_fd_pr__pfet_01v8_lvt W=0.84  L=0.35 nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ as stage 1
XMs3_0   finger3_0  trim0_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ as stage 1
XMf3_1   p3         p2         finger3_1  vreg  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1  ad=0.487  as=0.487  pd=3.94   ps=3.94   $ as stage 1
XMs3_1   finger3_1  trim1_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=3.36  L=0.35 nf=1  ad=0.974  as=0.974  pd=7.30   ps=7.30   $ as stage 1
XMf3_2   p3         p2         finger3_2  vreg  sky130_fd_pr__pfet_01v8_lvt W=3.36  L=0.35 nf=2  ad=0.974  as=0.974  pd=7.88   ps=7.88   $ as stage 1
XMs3_2   finger3_2  trim2_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=6.72  L=0.35 nf=2  ad=1.949  as=1.949  pd=14.60  ps=14.60  $ as stage 1
XMf3_3   p3         p2         finger3_3  vreg  sky130_fd_pr__pfet_01v8_lvt W=6.72  L=0.35 nf=4  ad=1.949  as=1.949  pd=15.76  ps=15.76  $ as stage 1
XMs3_3   finger3_3  trim3_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=13.44 L=0.35 nf=4  ad=3.898  as=3.898  pd=29.20  ps=29.20  $ as stage 1

* band capacitors, 1 2 4 units
XMb3_0   p3         band0      cap3_0     vss   sky130_fd_pr__nfet_01v8_lvt W=4     L=0.15 nf=1  ad=1.160  as=1.160  pd=8.58   ps=8.58   $ as stage 1
XMg3_0   p3         band0_b    cap3_0     vreg  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1  ad=1.160  as=1.160  pd=8.58   ps=8.58   $ as stage 1
XMq3_0   vreg       cap3_0     vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=4     L=2.2  nf=1  ad=1.160  as=1.160  pd=8.58   ps=8.58   $ as stage 1
XMb3_1   p3         band1      cap3_1     vss   sky130_fd_pr__nfet_01v8_lvt W=8     L=0.15 nf=2  ad=2.320  as=2.320  pd=17.16  ps=17.16  $ as stage 1
XMg3_1   p3         band1_b    cap3_1     vreg  sky130_fd_pr__pfet_01v8_lvt W=8     L=0.35 nf=2  ad=2.320  as=2.320  pd=17.16  ps=17.16  $ as stage 1
XMq3_1   vreg       cap3_1     vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=8     L=2.2  nf=2  ad=2.320  as=2.320  pd=17.16  ps=17.16  $ as stage 1
XMb3_2   p3         band2      cap3_2     vss   sky130_fd_pr__nfet_01v8_lvt W=16    L=0.15 nf=4  ad=4.640  as=4.640  pd=34.32  ps=34.32  $ as stage 1
XMg3_2   p3         band2_b    cap3_2     vreg  sky130_fd_pr__pfet_01v8_lvt W=16    L=0.35 nf=4  ad=4.640  as=4.640  pd=34.32  ps=34.32  $ as stage 1
XMq3_2   vreg       cap3_2     vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=16    L=2.2  nf=4  ad=4.640  as=4.640  pd=34.32  ps=34.32  $ as stage 1

* ------------------------------------------------------------------------------
* Dummy loads on p2 and p3
* ------------------------------------------------------------------------------

* p1 drives level_restore and the duty detector, so p2 and p3 carry copies of
* both inputs. This cell has no vdd, so the restore copy replaces the inverter
* gate with a MOS capacitor biased from vreg, sized to the same 9.4 fF load.

* p2, level_restore input
XCr2     p2         restore2                    sky130_fd_pr__cap_mim_m3_1  W=6.0   L=6.0   $ as the coupling capacitor
XMr2     vss        restore2   vss        vss   sky130_fd_pr__nfet_01v8     W=0.84  L=1    nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ gate load of the restoring inverter
XRr2     restore2   vreg       vss              sky130_fd_pr__res_high_po   W=0.35  L=50.0  $ as the bias resistor

* p2, duty detector input
XRd2     p2         average2   vss              sky130_fd_pr__res_high_po   W=0.35  L=100.0 $ as the detector's XRin
XCd2     average2   vss                         sky130_fd_pr__cap_mim_m3_1  W=22.0  L=22.0  $ as its XCin, over the band capacitors

* p3, level_restore input
XCr3     p3         restore3                    sky130_fd_pr__cap_mim_m3_1  W=6.0   L=6.0   $ as the coupling capacitor
XMr3     vss        restore3   vss        vss   sky130_fd_pr__nfet_01v8     W=0.84  L=1    nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ gate load of the restoring inverter
XRr3     restore3   vreg       vss              sky130_fd_pr__res_high_po   W=0.35  L=50.0  $ as the bias resistor

* p3, duty detector input
XRd3     p3         average3   vss              sky130_fd_pr__res_high_po   W=0.35  L=100.0 $ as the detector's XRin
XCd3     average3   vss                         sky130_fd_pr__cap_mim_m3_1  W=22.0  L=22.0  $ as its XCin, over the band capacitors

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_p1         p1          vss  2f     $ ring node, about 25 um
Cw_p2         p2          vss  2f
Cw_p3         p3          vss  2f
Cw_trim0_b    trim0_b     vss  1f     $ runs past all three stages
Cw_trim1_b    trim1_b     vss  1f
Cw_trim2_b    trim2_b     vss  1f
Cw_trim3_b    trim3_b     vss  1f
Cw_band0_b    band0_b     vss  1f
Cw_band1_b    band1_b     vss  1f
Cw_band2_b    band2_b     vss  1f
Cw_finger1_0  finger1_0   vss  0.5f
Cw_finger1_1  finger1_1   vss  0.5f
Cw_finger1_2  finger1_2   vss  0.5f
Cw_finger1_3  finger1_3   vss  0.5f
Cw_finger2_0  finger2_0   vss  0.5f
Cw_finger2_1  finger2_1   vss  0.5f
Cw_finger2_2  finger2_2   vss  0.5f
Cw_finger2_3  finger2_3   vss  0.5f
Cw_finger3_0  finger3_0   vss  0.5f
Cw_finger3_1  finger3_1   vss  0.5f
Cw_finger3_2  finger3_2   vss  0.5f
Cw_finger3_3  finger3_3   vss  0.5f
Cw_cap1_0     cap1_0      vss  0.5f
Cw_cap1_1     cap1_1      vss  0.5f
Cw_cap1_2     cap1_2      vss  0.5f
Cw_cap2_0     cap2_0      vss  0.5f
Cw_cap2_1     cap2_1      vss  0.5f
Cw_cap2_2     cap2_2      vss  0.5f
Cw_cap3_0     cap3_0      vss  0.5f
Cw_cap3_1     cap3_1      vss  0.5f
Cw_cap3_2     cap3_2      vss  0.5f
Cw_restore2   restore2    vss  1f
Cw_average2   average2    vss  1f
Cw_restore3   restore3    vss  1f
Cw_average3   average3    vss  1f

.ends ring

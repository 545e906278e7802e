* ==============================================================================
* ring.spice    three-stage regulated ring with bands and trim
* ==============================================================================

.subckt ring vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 vss

* ------------------------------------------------------------------------------
* Trim decode
* ------------------------------------------------------------------------------

* The trim bits arrive at 1.8 V, so a high bit keeps the vreg-sourced PMOS off
* and pulls the switch gate to 0 V.
XMtn0    trim0_b    trim0      vss        vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMtp0    trim0_b    trim0      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMtn1    trim1_b    trim1      vss        vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMtp1    trim1_b    trim1      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMtn2    trim2_b    trim2      vss        vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMtp2    trim2_b    trim2      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMtn3    trim3_b    trim3      vss        vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMtp3    trim3_b    trim3      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V

* ------------------------------------------------------------------------------
* Band decode
* ------------------------------------------------------------------------------

* Each band unit is a MIM capacitor switched to ground by one NMOS whose gate
* is driven from vreg, so no gate in the ring follows vdd. A node-side
* transmission gate on vreg levels would leave a dead zone at 0.95 V and
* -40 C, where Vtn + |Vtp| reaches vreg.
XMcn0    band0_b    band0      vss        vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMcp0    band0_b    band0      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMkn0    band0_on   band0_b    vss        vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMkp0    band0_on   band0_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMcn1    band1_b    band1      vss        vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMcp1    band1_b    band1      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMkn1    band1_on   band1_b    vss        vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMkp1    band1_on   band1_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMcn2    band2_b    band2      vss        vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMcp2    band2_b    band2      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V
XMkn2    band2_on   band2_b    vss        vss   sky130_fd_pr__nfet_01v8      W=0.42  L=0.15 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ minimum, static load
XMkp2    band2_on   band2_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=0.35 nf=1  ad=0.122  as=0.122  pd=1.42   ps=1.42   $ lvt to reach vreg at 0.9 V

* ------------------------------------------------------------------------------
* Stage 1, p3 to p1
* ------------------------------------------------------------------------------

* inverter
XMn1     p1         p3         vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=12    L=0.2  nf=4  ad=3.480  as=3.480  pd=26.32  ps=26.32  $ lvt and 0.2 um for ss at vdd - 0.45 V
XMp1     p1         p3         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=22    L=0.35 nf=4  ad=6.380  as=6.380  pd=46.32  ps=46.32  $ weak base, code 0 too weak at every corner

* trim fingers, 1 2 4 8 units
* Each switch is eight times its finger. Its series drop sets the speed at
* the reset code, and its off-state leakage keeps an idle finger's source
* near vreg at 125 C.
XMf1_0   p1         p3         finger1_0  vreg  sky130_fd_pr__pfet_01v8_lvt  W=5     L=0.35 nf=1  ad=1.450  as=1.450  pd=10.58  ps=10.58  $ unit, null within codes 2 to 13 from sf to fs
XMs1_0   finger1_0  trim0_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=40    L=0.35 nf=8  ad=11.600 as=11.600 pd=84.64  ps=84.64  $ 8 times its finger, small drop
XMf1_1   p1         p3         finger1_1  vreg  sky130_fd_pr__pfet_01v8_lvt  W=10    L=0.35 nf=2  ad=2.900  as=2.900  pd=21.16  ps=21.16  $ 2 units
XMs1_1   finger1_1  trim1_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=80    L=0.35 nf=16 ad=23.200 as=23.200 pd=169.28 ps=169.28 $ 8 times its finger
XMf1_2   p1         p3         finger1_2  vreg  sky130_fd_pr__pfet_01v8_lvt  W=20    L=0.35 nf=4  ad=5.800  as=5.800  pd=42.32  ps=42.32  $ 4 units
XMs1_2   finger1_2  trim2_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=160   L=0.35 nf=32 ad=46.400 as=46.400 pd=338.56 ps=338.56 $ 8 times its finger
XMf1_3   p1         p3         finger1_3  vreg  sky130_fd_pr__pfet_01v8_lvt  W=40    L=0.35 nf=8  ad=11.600 as=11.600 pd=84.64  ps=84.64  $ 8 units
XMs1_3   finger1_3  trim3_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=320   L=0.35 nf=64 ad=92.800 as=92.800 pd=677.12 ps=677.12 $ 8 times its finger

* band capacitors, 1 2 4 units
XCb1_0_0 p1         cap1_0                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ about 50 fF, band 7 below 490 MHz at ff and -40 C
XMb1_0   cap1_0     band0_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15 nf=1  ad=0.580  as=0.580  pd=4.58   ps=4.58   $ lvt, on at 0.95 V with the source grounded
XCb1_1_0 p1         cap1_1                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ one unit
XCb1_1_1 p1         cap1_1                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ one unit
XMb1_1   cap1_1     band1_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15 nf=2  ad=1.160  as=1.160  pd=9.16   ps=9.16   $ 2 units
XCb1_2_0 p1         cap1_2                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ one unit
XCb1_2_1 p1         cap1_2                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ one unit
XCb1_2_2 p1         cap1_2                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ one unit
XCb1_2_3 p1         cap1_2                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ one unit
XMb1_2   cap1_2     band2_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.15 nf=4  ad=2.320  as=2.320  pd=18.32  ps=18.32  $ 4 units

* ------------------------------------------------------------------------------
* Stage 2, p1 to p2
* ------------------------------------------------------------------------------

* inverter
XMn2     p2         p1         vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=12    L=0.2  nf=4  ad=3.480  as=3.480  pd=26.32  ps=26.32  $ same as XMn1
XMp2     p2         p1         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=22    L=0.35 nf=4  ad=6.380  as=6.380  pd=46.32  ps=46.32  $ same as XMp1

* trim fingers, 1 2 4 8 units
XMf2_0   p2         p1         finger2_0  vreg  sky130_fd_pr__pfet_01v8_lvt  W=5     L=0.35 nf=1  ad=1.450  as=1.450  pd=10.58  ps=10.58  $ as stage 1
XMs2_0   finger2_0  trim0_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=40    L=0.35 nf=8  ad=11.600 as=11.600 pd=84.64  ps=84.64  $ as stage 1
XMf2_1   p2         p1         finger2_1  vreg  sky130_fd_pr__pfet_01v8_lvt  W=10    L=0.35 nf=2  ad=2.900  as=2.900  pd=21.16  ps=21.16  $ as stage 1
XMs2_1   finger2_1  trim1_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=80    L=0.35 nf=16 ad=23.200 as=23.200 pd=169.28 ps=169.28 $ as stage 1
XMf2_2   p2         p1         finger2_2  vreg  sky130_fd_pr__pfet_01v8_lvt  W=20    L=0.35 nf=4  ad=5.800  as=5.800  pd=42.32  ps=42.32  $ as stage 1
XMs2_2   finger2_2  trim2_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=160   L=0.35 nf=32 ad=46.400 as=46.400 pd=338.56 ps=338.56 $ as stage 1
XMf2_3   p2         p1         finger2_3  vreg  sky130_fd_pr__pfet_01v8_lvt  W=40    L=0.35 nf=8  ad=11.600 as=11.600 pd=84.64  ps=84.64  $ as stage 1
XMs2_3   finger2_3  trim3_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=320   L=0.35 nf=64 ad=92.800 as=92.800 pd=677.12 ps=677.12 $ as stage 1

* band capacitors, 1 2 4 units
XCb2_0_0 p2         cap2_0                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XMb2_0   cap2_0     band0_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15 nf=1  ad=0.580  as=0.580  pd=4.58   ps=4.58   $ as stage 1
XCb2_1_0 p2         cap2_1                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XCb2_1_1 p2         cap2_1                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XMb2_1   cap2_1     band1_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15 nf=2  ad=1.160  as=1.160  pd=9.16   ps=9.16   $ as stage 1
XCb2_2_0 p2         cap2_2                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XCb2_2_1 p2         cap2_2                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XCb2_2_2 p2         cap2_2                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XCb2_2_3 p2         cap2_2                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XMb2_2   cap2_2     band2_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.15 nf=4  ad=2.320  as=2.320  pd=18.32  ps=18.32  $ as stage 1

* ------------------------------------------------------------------------------
* Stage 3, p2 to p3
* ------------------------------------------------------------------------------

* inverter
XMn3     p3         p2         vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=12    L=0.2  nf=4  ad=3.480  as=3.480  pd=26.32  ps=26.32  $ same as XMn1
XMp3     p3         p2         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=22    L=0.35 nf=4  ad=6.380  as=6.380  pd=46.32  ps=46.32  $ same as XMp1

* trim fingers, 1 2 4 8 units
XMf3_0   p3         p2         finger3_0  vreg  sky130_fd_pr__pfet_01v8_lvt  W=5     L=0.35 nf=1  ad=1.450  as=1.450  pd=10.58  ps=10.58  $ as stage 1
XMs3_0   finger3_0  trim0_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=40    L=0.35 nf=8  ad=11.600 as=11.600 pd=84.64  ps=84.64  $ as stage 1
XMf3_1   p3         p2         finger3_1  vreg  sky130_fd_pr__pfet_01v8_lvt  W=10    L=0.35 nf=2  ad=2.900  as=2.900  pd=21.16  ps=21.16  $ as stage 1
XMs3_1   finger3_1  trim1_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=80    L=0.35 nf=16 ad=23.200 as=23.200 pd=169.28 ps=169.28 $ as stage 1
XMf3_2   p3         p2         finger3_2  vreg  sky130_fd_pr__pfet_01v8_lvt  W=20    L=0.35 nf=4  ad=5.800  as=5.800  pd=42.32  ps=42.32  $ as stage 1
XMs3_2   finger3_2  trim2_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=160   L=0.35 nf=32 ad=46.400 as=46.400 pd=338.56 ps=338.56 $ as stage 1
XMf3_3   p3         p2         finger3_3  vreg  sky130_fd_pr__pfet_01v8_lvt  W=40    L=0.35 nf=8  ad=11.600 as=11.600 pd=84.64  ps=84.64  $ as stage 1
XMs3_3   finger3_3  trim3_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=320   L=0.35 nf=64 ad=92.800 as=92.800 pd=677.12 ps=677.12 $ as stage 1

* band capacitors, 1 2 4 units
XCb3_0_0 p3         cap3_0                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XMb3_0   cap3_0     band0_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15 nf=1  ad=0.580  as=0.580  pd=4.58   ps=4.58   $ as stage 1
XCb3_1_0 p3         cap3_1                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XCb3_1_1 p3         cap3_1                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XMb3_1   cap3_1     band1_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=4     L=0.15 nf=2  ad=1.160  as=1.160  pd=9.16   ps=9.16   $ as stage 1
XCb3_2_0 p3         cap3_2                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XCb3_2_1 p3         cap3_2                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XCb3_2_2 p3         cap3_2                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XCb3_2_3 p3         cap3_2                      sky130_fd_pr__cap_mim_m3_1   W=5.0   L=5.0   $ as stage 1
XMb3_2   cap3_2     band2_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=8     L=0.15 nf=4  ad=2.320  as=2.320  pd=18.32  ps=18.32  $ as stage 1

* ------------------------------------------------------------------------------
* Dummy loads on p2 and p3
* ------------------------------------------------------------------------------

* p1 drives level_restore and the duty detector, so p2 and p3 carry copies of
* both inputs. This cell has no vdd, so the restore copy replaces the inverter
* gate with a MOS capacitor biased from vreg, sized to the same 9.4 fF load.
* The detector loads p1 with its inverting copy stage, which drives one filter
* section, and with one filter section on the node itself.

* p2, level_restore input
XCr2     p2         restore2                    sky130_fd_pr__cap_mim_m3_1  W=6.0   L=6.0   $ as the coupling capacitor
XMr2     vss        restore2   vss        vss   sky130_fd_pr__nfet_01v8     W=0.84  L=1    nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ gate load of the restoring inverter
XRr2     restore2   vreg       vss              sky130_fd_pr__res_high_po   W=0.35  L=50.0  $ as the bias resistor

* p2, duty detector input
XMdn2    copy2      p2         vss        vss   sky130_fd_pr__nfet_01v8_lvt W=2.8   L=0.5  nf=1  ad=0.812  as=0.812  pd=6.18   ps=6.18   $ as the detector's XMvn
XMdp2    copy2      p2         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=8.0   L=0.35 nf=1  ad=2.320  as=2.320  pd=16.58  ps=16.58  $ as the detector's XMvp
XRc2     copy2      filter_c2  vss              sky130_fd_pr__res_high_po   W=0.35  L=25.0  $ as its filter resistor
XCc2     filter_c2  vss                         sky130_fd_pr__cap_mim_m3_1  W=10.0  L=10.0  $ as its filter capacitor
XRd2     p2         filter_d2  vss              sky130_fd_pr__res_high_po   W=0.35  L=25.0  $ as its filter resistor
XCd2     filter_d2  vss                         sky130_fd_pr__cap_mim_m3_1  W=10.0  L=10.0  $ as its filter capacitor

* p3, level_restore input
XCr3     p3         restore3                    sky130_fd_pr__cap_mim_m3_1  W=6.0   L=6.0   $ as the coupling capacitor
XMr3     vss        restore3   vss        vss   sky130_fd_pr__nfet_01v8     W=0.84  L=1    nf=1  ad=0.244  as=0.244  pd=2.26   ps=2.26   $ gate load of the restoring inverter
XRr3     restore3   vreg       vss              sky130_fd_pr__res_high_po   W=0.35  L=50.0  $ as the bias resistor

* p3, duty detector input
XMdn3    copy3      p3         vss        vss   sky130_fd_pr__nfet_01v8_lvt W=2.8   L=0.5  nf=1  ad=0.812  as=0.812  pd=6.18   ps=6.18   $ as the detector's XMvn
XMdp3    copy3      p3         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=8.0   L=0.35 nf=1  ad=2.320  as=2.320  pd=16.58  ps=16.58  $ as the detector's XMvp
XRc3     copy3      filter_c3  vss              sky130_fd_pr__res_high_po   W=0.35  L=25.0  $ as its filter resistor
XCc3     filter_c3  vss                         sky130_fd_pr__cap_mim_m3_1  W=10.0  L=10.0  $ as its filter capacitor
XRd3     p3         filter_d3  vss              sky130_fd_pr__res_high_po   W=0.35  L=25.0  $ as its filter resistor
XCd3     filter_d3  vss                         sky130_fd_pr__cap_mim_m3_1  W=10.0  L=10.0  $ as its filter capacitor

.ends ring

* ==============================================================================
* charge_pump.spice    current-steering charge pump with dump buffer
* ==============================================================================

.subckt charge_pump up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 enable iref vctrl vdd vss

* ------------------------------------------------------------------------------
* Reference and cascode bias
* ------------------------------------------------------------------------------

* Each cascode gate sits one resistor drop beyond its mirror gate, Iref through
* about 24 kOhm on the PMOS side and 48 kOhm on the NMOS side. Iref is the level
* span across res_high_po units, so the drops follow the span. The PMOS drop is
* kept small because it lowers the iref pin (0.63 V at tt), where the bias
* block sinks Iref.

* PMOS reference, eight units
XMpsr  psr    vss     vdd     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=0.15          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ always on, copies the bit switches
XMpr1  par    vgp     psr     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpr2  par    vgp     psr     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpr3  par    vgp     psr     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpr4  par    vgp     psr     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpr5  par    vgp     psr     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpr6  par    vgp     psr     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpr7  par    vgp     psr     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpr8  par    vgp     psr     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpcr  vgp    vcp     par     vdd  sky130_fd_pr__pfet_01v8     W=32.00  L=0.50  nf=8    ad=4.640   as=5.800   pd=34.32  ps=42.90  $ eight units, low Vdsat cascode
XRp    vgp    vcp             vss  sky130_fd_pr__res_high_po   W=0.35   L=25.00

* iref released while disabled
XMten  vcp    enable  iref    vss  sky130_fd_pr__nfet_01v8     W=2.00   L=0.50          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ long for low leakage when off
XMtep  vcp    en_b    iref    vdd  sky130_fd_pr__pfet_01v8     W=2.00   L=0.50          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ long for low leakage when off

* PMOS leg into the NMOS reference, eight units
XMpsn  psn    vss     vdd     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=0.15          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ always on, copies the bit switches
XMpn1  pan    vgp     psn     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpn2  pan    vgp     psn     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpn3  pan    vgp     psn     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpn4  pan    vgp     psn     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpn5  pan    vgp     psn     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpn6  pan    vgp     psn     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpn7  pan    vgp     psn     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpn8  pan    vgp     psn     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMpcn  vcn    vcp     pan     vdd  sky130_fd_pr__pfet_01v8     W=32.00  L=0.50  nf=8    ad=4.640   as=5.800   pd=34.32  ps=42.90  $ eight units, low Vdsat cascode

* NMOS reference, eight units
XRn1   vcn    rnm             vss  sky130_fd_pr__res_high_po   W=0.35   L=25.00
XRn2   rnm    vgn             vss  sky130_fd_pr__res_high_po   W=0.35   L=25.00
XMncr  vgn    vcn     nar     vss  sky130_fd_pr__nfet_01v8     W=16.00  L=0.50  nf=8    ad=2.320   as=2.900   pd=18.32  ps=22.90  $ eight units, low Vdsat cascode
XMnr1  nar    vgn     nsr     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMnr2  nar    vgn     nsr     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMnr3  nar    vgn     nsr     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMnr4  nar    vgn     nsr     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMnr5  nar    vgn     nsr     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMnr6  nar    vgn     nsr     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMnr7  nar    vgn     nsr     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMnr8  nar    vgn     nsr     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMnsr  nsr    vdd     vss     vss  sky130_fd_pr__nfet_01v8     W=3.36   L=0.15          ad=0.974   as=0.974   pd=7.30   ps=7.30  $ always on, copies the bit switches

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

XMeip  en_b   enable  vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.84   L=0.15          ad=0.244   as=0.244   pd=2.26   ps=2.26  $ minimum, static control
XMein  en_b   enable  vss     vss  sky130_fd_pr__nfet_01v8     W=0.42   L=0.15          ad=0.122   as=0.122   pd=1.42   ps=1.42  $ minimum, static control
XMoffp vgp    enable  vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.84   L=0.15          ad=0.244   as=0.244   pd=2.26   ps=2.26  $ minimum, holds vgp at vdd when off
XMoffn vgn    en_b    vss     vss  sky130_fd_pr__nfet_01v8     W=0.42   L=0.15          ad=0.122   as=0.122   pd=1.42   ps=1.42  $ minimum, holds vgn at vss when off
XMoffc vcn    en_b    vss     vss  sky130_fd_pr__nfet_01v8     W=0.42   L=0.15          ad=0.122   as=0.122   pd=1.42   ps=1.42  $ minimum, holds vcn at vss when off

* ------------------------------------------------------------------------------
* Binary-weighted current branches
* ------------------------------------------------------------------------------

* Every mirror device is a separate unit instance, because the kit's corner
* threshold shift scales with the instance's total width, so units merged into
* fingers would not track the reference away from tt. The bit switches sit at
* the sources, where they drop a few millivolts, and match the always-on
* switches of the references.

* bit 0, 1 unit
XMbi0p b0_b   icp0    vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.84   L=0.15          ad=0.244   as=0.244   pd=2.26   ps=2.26  $ minimum, static control
XMbi0n b0_b   icp0    vss     vss  sky130_fd_pr__nfet_01v8     W=0.42   L=0.15          ad=0.122   as=0.122   pd=1.42   ps=1.42  $ minimum, static control
XMup0s ps0    b0_b    vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.50   L=0.15          ad=0.145   as=0.145   pd=1.58   ps=1.58  $ width scaled with the bit's units
XMup0_1 pa0    vgp     ps0     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup0c pu     vcp     pa0     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=0.50          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ cascode, one finger a unit
XMdn0c nd     vcn     na0     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=0.50          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ cascode, one finger a unit
XMdn0_1 na0    vgn     ns0     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn0s ns0    icp0    vss     vss  sky130_fd_pr__nfet_01v8     W=0.42   L=0.15          ad=0.122   as=0.122   pd=1.42   ps=1.42  $ width scaled with the bit's units

* bit 1, 2 units
XMbi1p b1_b   icp1    vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.84   L=0.15          ad=0.244   as=0.244   pd=2.26   ps=2.26  $ minimum, static control
XMbi1n b1_b   icp1    vss     vss  sky130_fd_pr__nfet_01v8     W=0.42   L=0.15          ad=0.122   as=0.122   pd=1.42   ps=1.42  $ minimum, static control
XMup1s ps1    b1_b    vdd     vdd  sky130_fd_pr__pfet_01v8     W=1.00   L=0.15          ad=0.290   as=0.290   pd=2.58   ps=2.58  $ width scaled with the bit's units
XMup1_1 pa1    vgp     ps1     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup1_2 pa1    vgp     ps1     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup1c pu     vcp     pa1     vdd  sky130_fd_pr__pfet_01v8     W=8.00   L=0.50  nf=2    ad=1.160   as=2.320   pd=8.58   ps=17.16  $ cascode, one finger a unit
XMdn1c nd     vcn     na1     vss  sky130_fd_pr__nfet_01v8     W=4.00   L=0.50  nf=2    ad=0.580   as=1.160   pd=4.58   ps=9.16  $ cascode, one finger a unit
XMdn1_1 na1    vgn     ns1     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn1_2 na1    vgn     ns1     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn1s ns1    icp1    vss     vss  sky130_fd_pr__nfet_01v8     W=0.84   L=0.15          ad=0.244   as=0.244   pd=2.26   ps=2.26  $ width scaled with the bit's units

* bit 2, 4 units
XMbi2p b2_b   icp2    vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.84   L=0.15          ad=0.244   as=0.244   pd=2.26   ps=2.26  $ minimum, static control
XMbi2n b2_b   icp2    vss     vss  sky130_fd_pr__nfet_01v8     W=0.42   L=0.15          ad=0.122   as=0.122   pd=1.42   ps=1.42  $ minimum, static control
XMup2s ps2    b2_b    vdd     vdd  sky130_fd_pr__pfet_01v8     W=2.00   L=0.15          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ width scaled with the bit's units
XMup2_1 pa2    vgp     ps2     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup2_2 pa2    vgp     ps2     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup2_3 pa2    vgp     ps2     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup2_4 pa2    vgp     ps2     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup2c pu     vcp     pa2     vdd  sky130_fd_pr__pfet_01v8     W=16.00  L=0.50  nf=4    ad=2.320   as=3.480   pd=17.16  ps=25.74  $ cascode, one finger a unit
XMdn2c nd     vcn     na2     vss  sky130_fd_pr__nfet_01v8     W=8.00   L=0.50  nf=4    ad=1.160   as=1.740   pd=9.16   ps=13.74  $ cascode, one finger a unit
XMdn2_1 na2    vgn     ns2     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn2_2 na2    vgn     ns2     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn2_3 na2    vgn     ns2     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn2_4 na2    vgn     ns2     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn2s ns2    icp2    vss     vss  sky130_fd_pr__nfet_01v8     W=1.68   L=0.15          ad=0.487   as=0.487   pd=3.94   ps=3.94  $ width scaled with the bit's units

* bit 3, 8 units
XMbi3p b3_b   icp3    vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.84   L=0.15          ad=0.244   as=0.244   pd=2.26   ps=2.26  $ minimum, static control
XMbi3n b3_b   icp3    vss     vss  sky130_fd_pr__nfet_01v8     W=0.42   L=0.15          ad=0.122   as=0.122   pd=1.42   ps=1.42  $ minimum, static control
XMup3s ps3    b3_b    vdd     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=0.15          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ width scaled with the bit's units
XMup3_1 pa3    vgp     ps3     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup3_2 pa3    vgp     ps3     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup3_3 pa3    vgp     ps3     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup3_4 pa3    vgp     ps3     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup3_5 pa3    vgp     ps3     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup3_6 pa3    vgp     ps3     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup3_7 pa3    vgp     ps3     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup3_8 pa3    vgp     ps3     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup3c pu     vcp     pa3     vdd  sky130_fd_pr__pfet_01v8     W=32.00  L=0.50  nf=8    ad=4.640   as=5.800   pd=34.32  ps=42.90  $ cascode, one finger a unit
XMdn3c nd     vcn     na3     vss  sky130_fd_pr__nfet_01v8     W=16.00  L=0.50  nf=8    ad=2.320   as=2.900   pd=18.32  ps=22.90  $ cascode, one finger a unit
XMdn3_1 na3    vgn     ns3     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn3_2 na3    vgn     ns3     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn3_3 na3    vgn     ns3     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn3_4 na3    vgn     ns3     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn3_5 na3    vgn     ns3     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn3_6 na3    vgn     ns3     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn3_7 na3    vgn     ns3     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn3_8 na3    vgn     ns3     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn3s ns3    icp3    vss     vss  sky130_fd_pr__nfet_01v8     W=3.36   L=0.15          ad=0.974   as=0.974   pd=7.30   ps=7.30  $ width scaled with the bit's units

* bit 4, 16 units
XMbi4p b4_b   icp4    vdd     vdd  sky130_fd_pr__pfet_01v8     W=0.84   L=0.15          ad=0.244   as=0.244   pd=2.26   ps=2.26  $ minimum, static control
XMbi4n b4_b   icp4    vss     vss  sky130_fd_pr__nfet_01v8     W=0.42   L=0.15          ad=0.122   as=0.122   pd=1.42   ps=1.42  $ minimum, static control
XMup4s ps4    b4_b    vdd     vdd  sky130_fd_pr__pfet_01v8     W=8.00   L=0.15          ad=2.320   as=2.320   pd=16.58  ps=16.58  $ width scaled with the bit's units
XMup4_1 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_2 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_3 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_4 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_5 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_6 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_7 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_8 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_9 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_10 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_11 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_12 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_13 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_14 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_15 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4_16 pa4    vgp     ps4     vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=2.00          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ unit, long for matching and flicker
XMup4c pu     vcp     pa4     vdd  sky130_fd_pr__pfet_01v8     W=64.00  L=0.50  nf=16   ad=9.280   as=10.440  pd=68.64  ps=77.22  $ cascode, one finger a unit
XMdn4c nd     vcn     na4     vss  sky130_fd_pr__nfet_01v8     W=32.00  L=0.50  nf=16   ad=4.640   as=5.220   pd=36.64  ps=41.22  $ cascode, one finger a unit
XMdn4_1 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_2 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_3 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_4 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_5 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_6 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_7 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_8 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_9 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_10 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_11 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_12 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_13 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_14 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_15 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4_16 na4    vgn     ns4     vss  sky130_fd_pr__nfet_01v8     W=2.00   L=2.00          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ unit, long for matching and flicker
XMdn4s ns4    icp4    vss     vss  sky130_fd_pr__nfet_01v8     W=6.72   L=0.15          ad=1.949   as=1.949   pd=14.02  ps=14.02  $ width scaled with the bit's units

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------

XMsu   vctrl  up_b    pu      vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=0.15          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ short for low charge injection
XMsud  dump   up      pu      vdd  sky130_fd_pr__pfet_01v8     W=4.00   L=0.15          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ matches XMsu
XMsd   vctrl  dn      nd      vss  sky130_fd_pr__nfet_01v8     W=2.00   L=0.15          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ short for low charge injection
XMsdd  dump   dn_b    nd      vss  sky130_fd_pr__nfet_01v8     W=2.00   L=0.15          ad=0.580   as=0.580   pd=4.58   ps=4.58  $ matches XMsd

* ------------------------------------------------------------------------------
* Dump buffer
* ------------------------------------------------------------------------------

* Five-transistor OTA in unity gain holds the dump node at vctrl, so the current
* sources see the same drain voltage whichever way they steer. Its offset moves
* charge between the steering nodes and vctrl on every pulse (about 40 fF a
* millivolt), so the stages are long and the loads wide enough to keep the
* input pair out of triode.

XMot   tail   vgn     vss     vss  sky130_fd_pr__nfet_01v8     W=64.00  L=2.00  nf=32   ad=9.280   as=9.860   pd=73.28  ps=77.86  $ 32 units, covers the largest code
XMo1   om     vctrl   tail    vss  sky130_fd_pr__nfet_01v8     W=8.00   L=2.00          ad=2.320   as=2.320   pd=16.58  ps=16.58  $ long for low offset
XMo2   dump   dump    tail    vss  sky130_fd_pr__nfet_01v8     W=8.00   L=2.00          ad=2.320   as=2.320   pd=16.58  ps=16.58  $ long for low offset
XMo3   om     om      vdd     vdd  sky130_fd_pr__pfet_01v8     W=32.00  L=2.00  nf=4    ad=4.640   as=6.960   pd=33.16  ps=49.74  $ wide to keep om above the input pair's tail
XMo4   dump   om      vdd     vdd  sky130_fd_pr__pfet_01v8     W=32.00  L=2.00  nf=4    ad=4.640   as=6.960   pd=33.16  ps=49.74  $ wide to keep om above the input pair's tail
XMcd   vss    dump    vss     vss  sky130_fd_pr__nfet_01v8     W=10.00  L=10.00         ad=2.900   as=2.900   pd=20.58  ps=20.58  $ about 0.9 pF, absorbs steering steps

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_vgp   vgp    vss  3f       $ gates of every PMOS unit
Cw_vcp   vcp    vss  3f
Cw_vgn   vgn    vss  3f       $ gates of every NMOS unit
Cw_vcn   vcn    vss  3f
Cw_pu    pu     vss  2f
Cw_nd    nd     vss  2f
Cw_dump  dump   vss  1f
Cw_om    om     vss  0.5f
Cw_tail  tail   vss  0.5f
Cw_en_b  en_b   vss  0.5f

.ends charge_pump

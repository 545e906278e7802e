* ==============================================================================
* bias.spice    beta-multiplier bias, preset levels and pump reference
* ==============================================================================

.subckt bias enable level0 level1 iref vbn vbp vpreset vdd vss

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------

XMi1   enable_b enable   vss      vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum inverter
XMi2   enable_b enable   vdd      vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum inverter
XMi3   level0_b level0   vss      vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum inverter
XMi4   level0_b level0   vdd      vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum inverter
XMi5   level1_b level1   vss      vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum inverter
XMi6   level1_b level1   vdd      vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum inverter

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* The reference units are XMb1 (W=4 L=2 at vbn) and XMb4 (W=8 L=2 at vbp).
* Each carries the core current, 7 uA at tt and 5 to 12 uA over corners.
XMb1   vbn      vbn      vss      vss  sky130_fd_pr__nfet_01v8      W=4     L=2    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ long for matching and output resistance
XMb2   vbp      vbn      bsrc     vss  sky130_fd_pr__nfet_01v8      W=16    L=2    nf=4   ad=2.32    as=3.48    pd=17.16  ps=25.74  $ K = 4 against XMb1
XMb3   vbn      vbp      vdd      vdd  sky130_fd_pr__pfet_01v8      W=8     L=2    nf=2   ad=1.16    as=2.32    pd=8.58   ps=17.16  $ mirrors XMb4
XMb4   vbp      vbp      vdd      vdd  sky130_fd_pr__pfet_01v8      W=8     L=2    nf=2   ad=1.16    as=2.32    pd=8.58   ps=17.16  $ long for matching and output resistance

* degeneration, about 10.7 kOhm
XRb1   bsrc     deg1     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRb2   deg1     deg2     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRb3   deg2     deg3     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRb4   deg3     deg4     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRb5   deg4     vss      vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0

* start-up
XMs1   vbp      start    vss      vss  sky130_fd_pr__nfet_01v8      W=1     L=0.5  nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ pulls vbp low while vbn is dead
XMs2   start    enable_b vdd      vdd  sky130_fd_pr__pfet_01v8      W=0.42  L=8    nf=1   ad=0.122   as=0.122   pd=1.42   ps=1.42   $ weak pull-up, under 1 uA
XMs3   start    vbn      vss      vss  sky130_fd_pr__nfet_01v8      W=2     L=0.5  nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ overrides XMs2 once vbn is up
XMs4   start    enable_b vss      vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ switch

* power-down
XMd1   vbn      enable_b vss      vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ switch
XMd2   vbp      enable   vdd      vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ switch

* ------------------------------------------------------------------------------
* Level-0 reference
* ------------------------------------------------------------------------------

* vref0 is 1.2 times the VGS of a replica of the regulator's input pair at
* the pair's current density, plus one core current through 10 resistor
* units. The resistor term grows with temperature as the VGS falls, so vref0
* stays near 0.93 V from -40 to 125 C, low enough for band 7 at ff and 125 C.
XMv1   vref0    vbp      vdd      vdd  sky130_fd_pr__pfet_01v8      W=8     L=2    nf=2   ad=1.16    as=2.32    pd=8.58   ps=17.16  $ one core current
XRv1   vref0    vtop1    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRv2   vtop1    vtop2    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRv3   vtop2    vtop3    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRv4   vtop3    vtop4    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRv5   vtop4    vtop5    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRv6   vtop5    vtop6    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRv7   vtop6    vtop7    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRv8   vtop7    vtop8    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRv9   vtop8    vtop9    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRv10  vtop9    vmult    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XMv2   vmult    vgate    vss      vss  sky130_fd_pr__nfet_01v8      W=5     L=0.5  nf=1   ad=1.45    as=1.45    pd=10.58  ps=10.58  $ regulator input pair at 1/8

* VGS multiplier
XRx1   vmult    vmx1     vss  sky130_fd_pr__res_high_po  W=0.35  L=25
XRx2   vmx1     vgate    vss  sky130_fd_pr__res_high_po  W=0.35  L=25
XRy1   vgate    vmy1     vss  sky130_fd_pr__res_high_po  W=0.35  L=25
XRy2   vmy1     vmy2     vss  sky130_fd_pr__res_high_po  W=0.35  L=25
XRy3   vmy2     vmy3     vss  sky130_fd_pr__res_high_po  W=0.35  L=25
XRy4   vmy3     vmy4     vss  sky130_fd_pr__res_high_po  W=0.35  L=25
XRy5   vmy4     vmy5     vss  sky130_fd_pr__res_high_po  W=0.35  L=25
XRy6   vmy5     vmy6     vss  sky130_fd_pr__res_high_po  W=0.35  L=25
XRy7   vmy6     vmy7     vss  sky130_fd_pr__res_high_po  W=0.35  L=25
XRy8   vmy7     vmy8     vss  sky130_fd_pr__res_high_po  W=0.35  L=25
XRy9   vmy8     vmy9     vss  sky130_fd_pr__res_high_po  W=0.35  L=25
XRy10  vmy9     vss      vss  sky130_fd_pr__res_high_po  W=0.35  L=25

* ------------------------------------------------------------------------------
* Level-2 reference
* ------------------------------------------------------------------------------

* vref0 across 27 units sets a current that drops vref0 times 12/27
* across 12 units from vdd, so vref2 sits a fixed drop below vdd. With 26
* units the drop reached 0.455 V at ss, 125 C and low resistors.
XRd1   vdd      vdrop1   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRd2   vdrop1   vdrop2   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRd3   vdrop2   vdrop3   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRd4   vdrop3   vdrop4   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRd5   vdrop4   vdrop5   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRd6   vdrop5   vdrop6   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRd7   vdrop6   vdrop7   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRd8   vdrop7   vdrop8   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRd9   vdrop8   vdrop9   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRd10  vdrop9   vdrop10  vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRd11  vdrop10  vdrop11  vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRd12  vdrop11  vref2    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XMd3   vsense   dgate    vref2    vdd  sky130_fd_pr__pfet_01v8_lvt  W=8     L=1    nf=2   ad=1.16    as=2.32    pd=8.58   ps=17.16  $ lvt for headroom below vref2, L=1 for output resistance
XRa1   vsense   vset1    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa2   vset1    vset2    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa3   vset2    vset3    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa4   vset3    vset4    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa5   vset4    vset5    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa6   vset5    vset6    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa7   vset6    vset7    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa8   vset7    vset8    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa9   vset8    vset9    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa10  vset9    vset10   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa11  vset10   vset11   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa12  vset11   vset12   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa13  vset12   vset13   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa14  vset13   vset14   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa15  vset14   vset15   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa16  vset15   vset16   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa17  vset16   vset17   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa18  vset17   vset18   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa19  vset18   vset19   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa20  vset19   vset20   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa21  vset20   vset21   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa22  vset21   vset22   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa23  vset22   vset23   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa24  vset23   vset24   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa25  vset24   vset25   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa26  vset25   vset26   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRa27  vset26   vss      vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0

* amplifier
XMa1   dmirror  vsense   dtail    vss  sky130_fd_pr__nfet_01v8      W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ L=1 for offset
XMa2   dgate    vref0    dtail    vss  sky130_fd_pr__nfet_01v8      W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matches XMa1
XMa3   dmirror  dmirror  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ L=1 for offset
XMa4   dgate    dmirror  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matches XMa3
XMa5   dtail    vbn      vss      vss  sky130_fd_pr__nfet_01v8      W=4     L=2    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ one bias unit
XCa    dgate    vdd           sky130_fd_pr__cap_mim_m3_1  W=20    L=20     $ 0.8 pF, dominant pole
XMa6   dgate    enable   vdd      vdd  sky130_fd_pr__pfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ switch

* ------------------------------------------------------------------------------
* Level buffers and span resistor
* ------------------------------------------------------------------------------

* The span resistor runs from tap2, held at vref2, to tap0, held at vref0, and
* its midpoint is level 1. It is 24 units of the loop filter's resistor,
* so Iref times the filter's R is the span times 4/24, which keeps the
* span over R times Iu near the 50 that K of the icp rule assumes.
XRr1   tap2     ref1     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr2   ref1     ref2     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr3   ref2     ref3     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr4   ref3     ref4     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr5   ref4     ref5     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr6   ref5     ref6     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr7   ref6     ref7     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr8   ref7     ref8     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr9   ref8     ref9     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr10  ref9     ref10    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr11  ref10    ref11    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr12  ref11    tap1     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr13  tap1     ref13    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr14  ref13    ref14    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr15  ref14    ref15    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr16  ref15    ref16    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr17  ref16    ref17    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr18  ref17    ref18    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr19  ref18    ref19    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr20  ref19    ref20    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr21  ref20    ref21    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr22  ref21    ref22    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr23  ref22    ref23    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr24  ref23    tap0     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0

* tap2 follower
* A PMOS source follower holds tap2, because a current source at each end of
* the span resistor leaves their common level to the two loops alone, and
* that pair of integrators rings. XMh8 carries what XMh6 gives less the span
* current.
XMh1   hmirror  vref2    htail    vss  sky130_fd_pr__nfet_01v8      W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ L=1 for offset
XMh2   hgate    tap2     htail    vss  sky130_fd_pr__nfet_01v8      W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matches XMh1
XMh3   hmirror  hmirror  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ lvt keeps the pair saturated at a 1.5 V input
XMh4   hgate    hmirror  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matches XMh3
XMh5   htail    vbn      vss      vss  sky130_fd_pr__nfet_01v8      W=4     L=2    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ one bias unit
XMh6   tap2     vbp      vdd      vdd  sky130_fd_pr__pfet_01v8      W=24    L=2    nf=6   ad=3.48    as=4.64    pd=25.74  ps=34.32  $ three core currents, above the largest span current
XMh8   vss      hgate    tap2     vdd  sky130_fd_pr__pfet_01v8_lvt  W=64    L=0.5  nf=16  ad=9.28    as=10.44   pd=68.64  ps=77.22  $ lvt and wide, so its gate sits above the amplifier's tail at sf -40 C
XCh    hgate    vss           sky130_fd_pr__cap_mim_m3_1  W=20    L=20     $ 0.8 pF, dominant pole
XMh7   hgate    enable   vdd      vdd  sky130_fd_pr__pfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ switch

* tap0 sink
XMz1   zmirror  tap0     ztail    vss  sky130_fd_pr__nfet_01v8      W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ L=1 for offset
XMz2   zgate    vref0    ztail    vss  sky130_fd_pr__nfet_01v8      W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matches XMz1
XMz3   zmirror  zmirror  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ L=1 for offset
XMz4   zgate    zmirror  vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matches XMz3
XMz5   ztail    vbn      vss      vss  sky130_fd_pr__nfet_01v8      W=4     L=2    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ one bias unit
XMz6   tap0     zgate    vss      vss  sky130_fd_pr__nfet_01v8      W=8     L=4    nf=2   ad=1.16    as=2.32    pd=8.58   ps=17.16  $ sinks the span current, long to match XMz8
XCz    zgate    vss           sky130_fd_pr__cap_mim_m3_1  W=20    L=20     $ 0.8 pF, dominant pole
XMz7   zgate    enable_b vss      vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ switch

* pump reference, a copy of the span current
XMz8   iref     zgate    vss      vss  sky130_fd_pr__nfet_01v8      W=8     L=4    nf=2   ad=1.16    as=2.32    pd=8.58   ps=17.16  $ matches XMz6

* ------------------------------------------------------------------------------
* Level select
* ------------------------------------------------------------------------------

* level0 picks tap0 or tap1
XMt0n  tap0     level0_b tap01    vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum, no static current
XMt0p  tap0     level0   tap01    vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum, no static current
XMt1n  tap1     level0   tap01    vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum, no static current
XMt1p  tap1     level0_b tap01    vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum, no static current

* level1 overrides with tap2
XMt2n  tap01    level1_b vsel     vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum, no static current
XMt2p  tap01    level1   vsel     vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum, no static current
XMt3n  tap2     level1   vsel     vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum, no static current
XMt3p  tap2     level1_b vsel     vdd  sky130_fd_pr__pfet_01v8      W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum, no static current

* ------------------------------------------------------------------------------
* Preset buffer
* ------------------------------------------------------------------------------

* C1 charges from vpreset, so a two-stage buffer drives the pin (about 40 Ohm
* at 100 kHz).

* input stage
XMp1   pdiode   vpreset  ptail    vss  sky130_fd_pr__nfet_01v8      W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ L=1 for offset
XMp2   pgate    vsel     ptail    vss  sky130_fd_pr__nfet_01v8      W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matches XMp1
XMp3   pdiode   pdiode   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ L=1 for offset
XMp4   pgate    pdiode   vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matches XMp3
XMp5   ptail    vbn      vss      vss  sky130_fd_pr__nfet_01v8      W=4     L=2    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ one bias unit

* output stage
XMp6   vpreset  pgate    vdd      vdd  sky130_fd_pr__pfet_01v8_lvt  W=16    L=0.5  nf=4   ad=2.32    as=3.48    pd=17.16  ps=25.74  $ sources the C1 charging current
XMp7   vpreset  vbn      vss      vss  sky130_fd_pr__nfet_01v8      W=16    L=2    nf=4   ad=2.32    as=3.48    pd=17.16  ps=25.74  $ four bias units, about 28 uA

* compensation
XRpz   pgate    pzero    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0  $ moves the zero into the left half-plane
XCpc   pzero    vpreset       sky130_fd_pr__cap_mim_m3_1  W=20    L=20     $ 0.8 pF

* power-down
XMp8   pgate    enable   vdd      vdd  sky130_fd_pr__pfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ switch
XMp9   vpreset  enable_b vss      vss  sky130_fd_pr__nfet_01v8      W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ switch

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_bsrc    bsrc     vss  1f
Cw_start   start    vss  0.5f
Cw_vref0   vref0    vss  2f
Cw_vmult   vmult    vss  1f
Cw_vgate   vgate    vss  0.5f
Cw_vref2   vref2    vss  2f
Cw_vsense  vsense   vss  2f
Cw_dgate   dgate    vss  1f
Cw_dmirror dmirror  vss  0.5f
Cw_dtail   dtail    vss  0.5f
Cw_tap2    tap2     vss  2f
Cw_tap1    tap1     vss  2f
Cw_tap0    tap0     vss  2f
Cw_hgate   hgate    vss  1f
Cw_hmirror hmirror  vss  0.5f
Cw_htail   htail    vss  0.5f
Cw_zgate   zgate    vss  1f
Cw_zmirror zmirror  vss  0.5f
Cw_ztail   ztail    vss  0.5f
Cw_tap01   tap01    vss  1f
Cw_vsel    vsel     vss  1f
Cw_pdiode  pdiode   vss  0.5f
Cw_pgate   pgate    vss  1f
Cw_ptail   ptail    vss  0.5f

.ends bias

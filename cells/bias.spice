* ==============================================================================
* bias.spice    beta-multiplier bias, preset levels and pump reference
* ==============================================================================

.subckt bias enable level0 level1 iref vbn vbp vpreset vdd vss

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------

XMi1   enable_b enable   vss      vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum inverter
XMi2   enable_b enable   vdd      vdd  sky130_fd_pr__pfet_01v8  W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum inverter
XMi3   level0_b level0   vss      vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum inverter
XMi4   level0_b level0   vdd      vdd  sky130_fd_pr__pfet_01v8  W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum inverter
XMi5   level1_b level1   vss      vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum inverter
XMi6   level1_b level1   vdd      vdd  sky130_fd_pr__pfet_01v8  W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum inverter

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------

* The reference units are XMb1 (W=4 L=2 at vbn) and XMb4 (W=8 L=2 at vbp).
* Each carries the core current, 7 uA at tt and 5 to 12 uA over corners.
XMb1   vbn      vbn      vss      vss  sky130_fd_pr__nfet_01v8  W=4     L=2    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ long for matching and output resistance
XMb2   vbp      vbn      bsrc     vss  sky130_fd_pr__nfet_01v8  W=16    L=2    nf=4   ad=2.32    as=3.48    pd=17.16  ps=25.74  $ K = 4 against XMb1
XMb3   vbn      vbp      vdd      vdd  sky130_fd_pr__pfet_01v8  W=8     L=2    nf=2   ad=1.16    as=2.32    pd=8.58   ps=17.16  $ mirrors XMb4
XMb4   vbp      vbp      vdd      vdd  sky130_fd_pr__pfet_01v8  W=8     L=2    nf=2   ad=1.16    as=2.32    pd=8.58   ps=17.16  $ long for matching and output resistance

* degeneration, about 10.7 kOhm
XRb1   bsrc     deg1     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRb2   deg1     deg2     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRb3   deg2     deg3     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRb4   deg3     deg4     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRb5   deg4     vss      vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0

* start-up
XMs1   vbp      start    vss      vss  sky130_fd_pr__nfet_01v8  W=1     L=0.5  nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ pulls vbp low while vbn is dead
XMs2   start    enable_b vdd      vdd  sky130_fd_pr__pfet_01v8  W=0.42  L=8    nf=1   ad=0.122   as=0.122   pd=1.42   ps=1.42   $ weak pull-up, under 1 uA
XMs3   start    vbn      vss      vss  sky130_fd_pr__nfet_01v8  W=2     L=0.5  nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ overrides XMs2 once vbn is up
XMs4   start    enable_b vss      vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ switch

* power-down
XMd1   vbn      enable_b vss      vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ switch
XMd2   vbp      enable   vdd      vdd  sky130_fd_pr__pfet_01v8  W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ switch

* ------------------------------------------------------------------------------
* Reference ladder
* ------------------------------------------------------------------------------

* 72 equal units from vdd, tapped at 8, 38, 43 and 48 units from the bottom
* for 0.2 V and the three preset levels at 1.8 V
XMl1   ladder   enable_b vdd      vdd  sky130_fd_pr__pfet_01v8  W=20    L=0.15 nf=4   ad=2.9     as=4.35    pd=21.16  ps=31.74  $ drop under 0.2 % of the ladder
XRl1   lad1     vss      vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl2   lad2     lad1     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl3   lad3     lad2     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl4   lad4     lad3     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl5   lad5     lad4     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl6   lad6     lad5     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl7   lad7     lad6     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl8   vladder  lad7     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl9   lad9     vladder  vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl10  lad10    lad9     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl11  lad11    lad10    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl12  lad12    lad11    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl13  lad13    lad12    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl14  lad14    lad13    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl15  lad15    lad14    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl16  lad16    lad15    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl17  lad17    lad16    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl18  lad18    lad17    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl19  lad19    lad18    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl20  lad20    lad19    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl21  lad21    lad20    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl22  lad22    lad21    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl23  lad23    lad22    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl24  lad24    lad23    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl25  lad25    lad24    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl26  lad26    lad25    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl27  lad27    lad26    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl28  lad28    lad27    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl29  lad29    lad28    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl30  lad30    lad29    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl31  lad31    lad30    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl32  lad32    lad31    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl33  lad33    lad32    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl34  lad34    lad33    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl35  lad35    lad34    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl36  lad36    lad35    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl37  lad37    lad36    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl38  tap0     lad37    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl39  lad39    tap0     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl40  lad40    lad39    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl41  lad41    lad40    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl42  lad42    lad41    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl43  tap1     lad42    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl44  lad44    tap1     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl45  lad45    lad44    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl46  lad46    lad45    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl47  lad47    lad46    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl48  tap2     lad47    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl49  lad49    tap2     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl50  lad50    lad49    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl51  lad51    lad50    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl52  lad52    lad51    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl53  lad53    lad52    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl54  lad54    lad53    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl55  lad55    lad54    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl56  lad56    lad55    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl57  lad57    lad56    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl58  lad58    lad57    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl59  lad59    lad58    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl60  lad60    lad59    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl61  lad61    lad60    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl62  lad62    lad61    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl63  lad63    lad62    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl64  lad64    lad63    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl65  lad65    lad64    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl66  lad66    lad65    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl67  lad67    lad66    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl68  lad68    lad67    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl69  lad69    lad68    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl70  lad70    lad69    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl71  lad71    lad70    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRl72  ladder   lad71    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0

* ------------------------------------------------------------------------------
* Level select
* ------------------------------------------------------------------------------

* level0 picks tap0 or tap1
XMt0n  tap0     level0_b tap01    vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum, no static current
XMt0p  tap0     level0   tap01    vdd  sky130_fd_pr__pfet_01v8  W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum, no static current
XMt1n  tap1     level0   tap01    vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum, no static current
XMt1p  tap1     level0_b tap01    vdd  sky130_fd_pr__pfet_01v8  W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum, no static current

* level1 overrides with tap2
XMt2n  tap01    level1_b vsel     vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum, no static current
XMt2p  tap01    level1   vsel     vdd  sky130_fd_pr__pfet_01v8  W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum, no static current
XMt3n  tap2     level1   vsel     vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ minimum, no static current
XMt3p  tap2     level1_b vsel     vdd  sky130_fd_pr__pfet_01v8  W=2     L=0.15 nf=1   ad=0.58    as=0.58    pd=4.58   ps=4.58   $ minimum, no static current

* ------------------------------------------------------------------------------
* Preset buffer
* ------------------------------------------------------------------------------

* The ladder alone would leave about 36 kOhm behind vpreset, and C1 charges
* through it, so a two-stage buffer drives the pin (about 40 Ohm at 100 kHz).

* input stage
XMp1   pdiode   vpreset  ptail    vss  sky130_fd_pr__nfet_01v8  W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ L=1 for offset
XMp2   pgate    vsel     ptail    vss  sky130_fd_pr__nfet_01v8  W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matches XMp1
XMp3   pdiode   pdiode   vdd      vdd  sky130_fd_pr__pfet_01v8  W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ L=1 for offset
XMp4   pgate    pdiode   vdd      vdd  sky130_fd_pr__pfet_01v8  W=4     L=1    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ matches XMp3
XMp5   ptail    vbn      vss      vss  sky130_fd_pr__nfet_01v8  W=4     L=2    nf=1   ad=1.16    as=1.16    pd=8.58   ps=8.58   $ one bias unit

* output stage
XMp6   vpreset  pgate    vdd      vdd  sky130_fd_pr__pfet_01v8  W=16    L=0.5  nf=4   ad=2.32    as=3.48    pd=17.16  ps=25.74  $ sources the C1 charging current
XMp7   vpreset  vbn      vss      vss  sky130_fd_pr__nfet_01v8  W=16    L=2    nf=4   ad=2.32    as=3.48    pd=17.16  ps=25.74  $ four bias units, about 28 uA

* compensation
XRpz   pgate    pzero    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0  $ moves the zero into the left half-plane
XCpc   pzero    vpreset       sky130_fd_pr__cap_mim_m3_1  W=20    L=20     $ 0.8 pF

* power-down
XMp8   pgate    enable   vdd      vdd  sky130_fd_pr__pfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ switch
XMp9   vpreset  enable_b vss      vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ switch

* ------------------------------------------------------------------------------
* Pump reference
* ------------------------------------------------------------------------------

* Iref is vladder over Rref, and Rref is built of the loop filter's resistor
* unit, so Iref times the filter's R is a fixed fraction of vdd (0.022).

* input stage
XMr1   rdiode   vladder  rtail    vdd  sky130_fd_pr__pfet_01v8  W=16    L=4    nf=4   ad=2.32    as=3.48    pd=17.16  ps=25.74  $ large for offset, PMOS for a 0.2 V input
XMr2   rgate    vr       rtail    vdd  sky130_fd_pr__pfet_01v8  W=16    L=4    nf=4   ad=2.32    as=3.48    pd=17.16  ps=25.74  $ matches XMr1
XMr3   rdiode   rdiode   vss      vss  sky130_fd_pr__nfet_01v8  W=8     L=4    nf=2   ad=1.16    as=2.32    pd=8.58   ps=17.16  $ large for offset
XMr4   rgate    rdiode   vss      vss  sky130_fd_pr__nfet_01v8  W=8     L=4    nf=2   ad=1.16    as=2.32    pd=8.58   ps=17.16  $ matches XMr3
XMr5   rtail    vbp      vdd      vdd  sky130_fd_pr__pfet_01v8  W=8     L=2    nf=2   ad=1.16    as=2.32    pd=8.58   ps=17.16  $ one bias unit

* follower
XMr6   iref     rgate    vr       vss  sky130_fd_pr__nfet_01v8  W=10    L=1    nf=2   ad=1.45    as=2.9     pd=10.58  ps=21.16  $ weak inversion at 5 uA, saves headroom
XCrc   rgate    vss           sky130_fd_pr__cap_mim_m3_1  W=20    L=20     $ 0.8 pF, dominant pole

* power-down
XMr7   rgate    enable_b vss      vss  sky130_fd_pr__nfet_01v8  W=1     L=0.15 nf=1   ad=0.29    as=0.29    pd=2.58   ps=2.58   $ switch

* Rref, 20 units
XRr1   vr       ref1     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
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
XRr12  ref11    ref12    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr13  ref12    ref13    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr14  ref13    ref14    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr15  ref14    ref15    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr16  ref15    ref16    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr17  ref16    ref17    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr18  ref17    ref18    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr19  ref18    ref19    vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XRr20  ref19    vss      vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_bsrc    bsrc     vss  1f
Cw_start   start    vss  0.5f
Cw_ladder  ladder   vss  2f
Cw_vladder vladder  vss  2f
Cw_tap01   tap01    vss  1f
Cw_vsel    vsel     vss  1f
Cw_pdiode  pdiode   vss  0.5f
Cw_pgate   pgate    vss  1f
Cw_ptail   ptail    vss  0.5f
Cw_rdiode  rdiode   vss  0.5f
Cw_rgate   rgate    vss  1f
Cw_rtail   rtail    vss  0.5f
Cw_vr      vr       vss  2f

.ends bias

* ==============================================================================
* isf_ring_extracted.spice    the small ring as an extractor names it
* ==============================================================================

.subckt ring vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 vss
X0 a_10_1# trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
X1 vreg trim0 a_10_1# vreg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
X2 a_20_1# band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
X3 a_30_1# a_20_1# vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1
X4 p3 a_400_20# sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X5 a_410_20# p3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=2
X6 p1 p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 nf=4
X7 vreg p3 p1 vreg sky130_fd_pr__pfet_01v8_lvt w=22 l=0.35 nf=4
X8 a_101_5# p3 p1 vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2
X9 a_101_5# a_10_1# vreg vreg sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
X10 p1 a_111_5# sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X11 a_111_5# a_30_1# vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
X12 vss p1 p2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 nf=4
X13 p2 p1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=22 l=0.35 nf=4
X14 a_201_5# p1 p2 vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2
X15 a_201_5# a_10_1# vreg vreg sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
X16 p2 a_211_5# sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X17 a_211_5# a_30_1# vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
X18 p3 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 nf=4
X19 p3 p2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=22 l=0.35 nf=4
X20 a_301_5# p2 p3 vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2
X21 a_301_5# a_10_1# vreg vreg sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8
X22 p3 a_311_5# sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X23 a_311_5# a_30_1# vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1
X24 a_320_20# a_310_20# vss sky130_fd_pr__res_high_po_0p35 l=25
X25 vreg p2 a_310_20# vreg sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=2
X26 p2 a_300_20# sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X27 vss a_300_20# vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1
X28 vreg a_300_20# vss sky130_fd_pr__res_high_po_0p35 l=50
X29 a_310_20# p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.2 nf=1
X30 a_320_20# vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X31 a_330_20# p2 vss sky130_fd_pr__res_high_po_0p35 l=25
X32 a_330_20# vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X33 vss a_400_20# vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1
X34 vreg a_400_20# vss sky130_fd_pr__res_high_po_0p35 l=50
X35 a_410_20# p3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.2 nf=1
X36 a_420_20# a_410_20# vss sky130_fd_pr__res_high_po_0p35 l=25
X37 a_420_20# vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X38 a_430_20# p3 vss sky130_fd_pr__res_high_po_0p35 l=25
X39 a_430_20# vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 p2 vss 11.5f
C1 a_310_20# p1 0.37f
C2 p3 a_310_20# 0.56f
C3 a_310_20# p2 1.34f
C4 a_300_20# vss 2.13f
C5 a_310_20# a_201_5# 0.02f
C6 a_310_20# vreg 1.41f
C7 a_410_20# p2 0.8f
C8 p1 vss 9.0f
.ends ring

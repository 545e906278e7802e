* ==============================================================================
* isf_ring_schematic.spice    small ring with stages, controls and dummies
* ==============================================================================

.subckt ring vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 vss

* controls
XMtn0    trim0_b    trim0      vss        vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1
XMtp0    trim0_b    trim0      vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=0.35 nf=1
XMcn0    band0_b    band0      vss        vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1
XMkn0    band0_on   band0_b    vss        vss   sky130_fd_pr__nfet_01v8      W=0.42 L=0.15 nf=1

* stage 1
XMn1     p1         p3         vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=12   L=0.2  nf=4
XMp1     p1         p3         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=22   L=0.35 nf=4
XMf1_0   p1         p3         finger1_0  vreg  sky130_fd_pr__pfet_01v8_lvt  W=5    L=0.35 nf=1
XMs1_0   finger1_0  trim0_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=40   L=0.35 nf=8
XCb1_0_0 p1         cap1_0                      sky130_fd_pr__cap_mim_m3_1   W=5.0  L=5.0
XMb1_0   cap1_0     band0_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.15 nf=1

* stage 2
XMn2     p2         p1         vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=12   L=0.2  nf=4
XMp2     p2         p1         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=22   L=0.35 nf=4
XMf2_0   p2         p1         finger2_0  vreg  sky130_fd_pr__pfet_01v8_lvt  W=5    L=0.35 nf=1
XMs2_0   finger2_0  trim0_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=40   L=0.35 nf=8
XCb2_0_0 p2         cap2_0                      sky130_fd_pr__cap_mim_m3_1   W=5.0  L=5.0
XMb2_0   cap2_0     band0_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.15 nf=1

* stage 3
XMn3     p3         p2         vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=12   L=0.2  nf=4
XMp3     p3         p2         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=22   L=0.35 nf=4
XMf3_0   p3         p2         finger3_0  vreg  sky130_fd_pr__pfet_01v8_lvt  W=5    L=0.35 nf=1
XMs3_0   finger3_0  trim0_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=40   L=0.35 nf=8
XCb3_0_0 p3         cap3_0                      sky130_fd_pr__cap_mim_m3_1   W=5.0  L=5.0
XMb3_0   cap3_0     band0_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.15 nf=1

* p2 dummies
XCr2     p2         restore2                    sky130_fd_pr__cap_mim_m3_1   W=6.0  L=6.0
XMr2     vss        restore2   vss        vss   sky130_fd_pr__nfet_01v8      W=0.84 L=1    nf=1
XRr2     restore2   vreg       vss              sky130_fd_pr__res_high_po    W=0.35 L=50.0
XMdn2    copy2      p2         vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=1.2  L=0.2  nf=1
XMdp2    copy2      p2         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=0.35 nf=1
XRc2     copy2      filter_c2  vss              sky130_fd_pr__res_high_po    W=0.35 L=25.0
XCc2     filter_c2  vss                         sky130_fd_pr__cap_mim_m3_1   W=10.0 L=10.0
XRd2     p2         filter_d2  vss              sky130_fd_pr__res_high_po    W=0.35 L=25.0
XCd2     filter_d2  vss                         sky130_fd_pr__cap_mim_m3_1   W=10.0 L=10.0

* p3 dummies
XCr3     p3         restore3                    sky130_fd_pr__cap_mim_m3_1   W=6.0  L=6.0
XMr3     vss        restore3   vss        vss   sky130_fd_pr__nfet_01v8      W=0.84 L=1    nf=1
XRr3     restore3   vreg       vss              sky130_fd_pr__res_high_po    W=0.35 L=50.0
XMdn3    copy3      p3         vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=1.2  L=0.2  nf=1
XMdp3    copy3      p3         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=7.5  L=0.35 nf=1
XRc3     copy3      filter_c3  vss              sky130_fd_pr__res_high_po    W=0.35 L=25.0
XCc3     filter_c3  vss                         sky130_fd_pr__cap_mim_m3_1   W=10.0 L=10.0
XRd3     p3         filter_d3  vss              sky130_fd_pr__res_high_po    W=0.35 L=25.0
XCd3     filter_d3  vss                         sky130_fd_pr__cap_mim_m3_1   W=10.0 L=10.0

.ends ring

* ==============================================================================
* noise_gain_ring.spice    three-stage ring for the NMOS length copy
* ==============================================================================

.subckt ring vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 vss

* stages
XMn1     p1         p3         vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=12    L=0.2  nf=4  ad=3.480  as=3.480  pd=26.32  ps=26.32  $ stage
XMp1     p1         p3         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=22    L=0.35 nf=4  ad=6.380  as=6.380  pd=46.32  ps=46.32  $ stage
XMf1_0   p1         p3         finger1_0  vreg  sky130_fd_pr__pfet_01v8_lvt  W=5     L=0.35 nf=1  ad=1.450  as=1.450  pd=10.58  ps=10.58  $ trim finger
XMs1_0   finger1_0  trim0_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=40    L=0.35 nf=8  ad=11.600 as=11.600 pd=84.64  ps=84.64  $ switch
XMn2     p2         p1         vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=12    L=0.2  nf=4  ad=3.480  as=3.480  pd=26.32  ps=26.32  $ stage
XMp2     p2         p1         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=22    L=0.35 nf=4  ad=6.380  as=6.380  pd=46.32  ps=46.32  $ stage
XMn3     p3         p2         vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=12    L=0.2  nf=4  ad=3.480  as=3.480  pd=26.32  ps=26.32  $ stage
XMp3     p3         p2         vreg       vreg  sky130_fd_pr__pfet_01v8_lvt  W=22    L=0.35 nf=4  ad=6.380  as=6.380  pd=46.32  ps=46.32  $ stage

* band switch and dummy load
XMb1_0   cap1_0     band0_on   vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=2     L=0.15 nf=1  ad=0.580  as=0.580  pd=4.58   ps=4.58   $ band switch
XMdn2    copy2      p2         vss        vss   sky130_fd_pr__nfet_01v8_lvt  W=1.2   L=0.2  nf=1  ad=0.348  as=0.348  pd=2.98   ps=2.98   $ copy stage

.ends ring

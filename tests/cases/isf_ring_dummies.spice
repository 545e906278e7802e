* ==============================================================================
* isf_ring_dummies.spice    ring with stage devices and p2 dummies
* ==============================================================================

.subckt ring vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 vss
XMn2     p2         p1         vss        vss   sky130_fd_pr__nfet_01v8_lvt W=12 L=0.2  nf=4  $ stage
XMf2_0   p2         p1         finger2_0  vreg  sky130_fd_pr__pfet_01v8_lvt W=5  L=0.35 nf=1  $ trim finger
XMs2_0   finger2_0  trim0_b    vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4  $ switch
XMb2_0   p2         band0      cap2_0     vss   sky130_fd_pr__nfet_01v8_lvt W=2  L=0.15 nf=1  $ band switch
XMq2_0   vreg       cap2_0     vreg       vreg  sky130_fd_pr__pfet_01v8_lvt W=4  L=2.2  nf=1  $ band capacitor
XMn3     p3         p2         vss        vss   sky130_fd_pr__nfet_01v8_lvt W=12 L=0.2  nf=4  $ next stage
XCr2     p2         restore2                    sky130_fd_pr__cap_mim_m3_1  W=6.0  L=6.0    $ coupling
XRr2     restore2   vreg       vss              sky130_fd_pr__res_high_po   W=0.35 L=50.0   $ bias
XMdn2    copy2      p2         vss        vss   sky130_fd_pr__nfet_01v8_lvt W=1.2  L=0.2  nf=1  $ copy stage
XRc2     copy2      filter_c2  vss              sky130_fd_pr__res_high_po   W=0.35 L=25.0   $ filter
XCc2     filter_c2  vss                         sky130_fd_pr__cap_mim_m3_1  W=10.0 L=10.0   $ filter
Cw_p2    p2         vss  2f
Cw_copy2 copy2      vss  1f
Cw_cap2_0 cap2_0    vss  0.5f
.ends ring

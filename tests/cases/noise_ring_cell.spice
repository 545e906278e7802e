* ==============================================================================
* noise_ring_cell.spice    two-device ring for the device list parser
* ==============================================================================

.subckt other a b
XMx      a    b    0    0    sky130_fd_pr__nfet_01v8      W=1  L=0.15
.ends other

.subckt ring vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 vss
* inverter
XMn1     p1   p3   vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=12 L=0.2  nf=4  $ sized for speed
XMp1     p1   p3   vreg vreg sky130_fd_pr__pfet_01v8_lvt  W=20 L=0.35 nf=4  $ base pull-up
XCr2     p2   restore2       sky130_fd_pr__cap_mim_m3_1   W=6.0 L=6.0
XRr2     restore2 vreg vss   sky130_fd_pr__res_high_po    W=0.35 L=50.0
Cw_p1    p1   vss  2f
.ends ring

* ==============================================================================
* filter.sp    loop filter of kit resistors and capacitors
* ==============================================================================

.subckt model_filter vctrl vss

* R, four resistor units in series
XR1  vctrl  r1    vss  sky130_fd_pr__res_high_po    W=1.41   L=8.0
XR2  r1     r2    vss  sky130_fd_pr__res_high_po    W=1.41   L=8.0
XR3  r2     r3    vss  sky130_fd_pr__res_high_po    W=1.41   L=8.0
XR4  r3     c1    vss  sky130_fd_pr__res_high_po    W=1.41   L=8.0

* C1, 85 pF
XC1a c1     vss        sky130_fd_pr__cap_mim_m3_1   W=103    L=103
XC1b c1     vss        sky130_fd_pr__cap_mim_m3_1   W=103    L=103
XC1c c1     vss        sky130_fd_pr__cap_mim_m3_1   W=103    L=103
XC1d c1     vss        sky130_fd_pr__cap_mim_m3_1   W=103    L=103

* C2, 2.1 pF
XC2  vctrl  vss        sky130_fd_pr__cap_mim_m3_1   W=32.25  L=32.25

.ends model_filter

* ==============================================================================
* loop_filter.spice    second-order passive loop filter with preset switch
* ==============================================================================

.subckt loop_filter vctrl preset vpreset vss

* ------------------------------------------------------------------------------
* Zero resistor
* ------------------------------------------------------------------------------

* Four units of the pump reference's resistor, so that Icp times R tracks vdd
XR1    vctrl  r1     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XR2    r1     r2     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XR3    r2     r3     vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0
XR4    r3     zero   vss  sky130_fd_pr__res_high_po  W=1.41  L=8.0

* ------------------------------------------------------------------------------
* Integrating and ripple capacitors
* ------------------------------------------------------------------------------

* C1 is four equal plates of 21.2 pF
XC1a   zero   vss    sky130_fd_pr__cap_mim_m3_1  W=102.9  L=102.9
XC1b   zero   vss    sky130_fd_pr__cap_mim_m3_1  W=102.9  L=102.9
XC1c   zero   vss    sky130_fd_pr__cap_mim_m3_1  W=102.9  L=102.9
XC1d   zero   vss    sky130_fd_pr__cap_mim_m3_1  W=102.9  L=102.9

XC2    vctrl  vss    sky130_fd_pr__cap_mim_m3_1  W=32.25  L=32.25   $ 2.1 pF

* ------------------------------------------------------------------------------
* Preset switch
* ------------------------------------------------------------------------------

* A native thick-oxide device conducts with only 0.45 V of gate drive, which
* is all that a 1.71 V preset leaves above a 1.26 V vpreset. With preset low
* its gate sits 0.9 V below both terminals, so it is firmly off.

XMpre  vctrl  preset  vpreset vss  sky130_fd_pr__nfet_03v3_nvt W=4.00   L=0.50          ad=1.160   as=1.160   pd=8.58   ps=8.58  $ about 1 kOhm on at 1.71 V

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

Cw_r1    r1     vss  0.5f
Cw_r2    r2     vss  0.5f
Cw_r3    r3     vss  0.5f
Cw_zero  zero   vss  2f      $ spans the C1 plates
Cw_pre   preset vss  1f

.ends loop_filter

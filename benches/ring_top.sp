* umaring drawn ring at the top band
* ==============================================================================
* ring_top.sp    extracted ring alone, band 0, reset trim
* ==============================================================================

.include cells/level_restore.spice
.include cells/duty_detector.spice
.include cells/divide_by_two.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

* The ring runs from vdd - 0.45 V, the lowest level-2 preset that the bias
* cell may give.
Vdd      vdd      0        {vdd}
Vreg     vreg     0        {vdd-0.45}
Vmid     mid      0        {(vdd-0.45)/2}

* band 0, trim at its reset code 8
Vband    band     0        0
Vtrim    trim     0        0
Vtrim3   trim3    0        {vdd}

* detector and divider held idle, detector tail off
Vidle    idle     0        0
Vbp      vbp      0        {vdd}

* ------------------------------------------------------------------------------
* Ring and the loads of p1 in the top cell
* ------------------------------------------------------------------------------

Xring      vreg band band band trim trim trim trim3 p1 p2 p3 0  ring
Xrestore   p1 clk_out vreg vdd 0  level_restore
Xdetector  p1 vreg idle idle idle duty_out vbp vdd 0  duty_detector
Xhalf      clk_out idle half half_b vdd 0  divide_by_two

* A kit inverter stands in for the first buffer of the tile clock tree.
Xtile    clk_out  0 0 vdd vdd  tile  sky130_fd_sc_hd__inv_2
Ctile    tile     0        20f
Cw_clk   clk_out  0        2f
Cw_half  half     0        1f

.ic v(p1)=0

* ------------------------------------------------------------------------------
* Frequency over 10 periods after 10 ns
* ------------------------------------------------------------------------------

.control
set num_threads=1
option method=trap
tran 5e-12 35e-9 0 5e-12
meas tran edge_first when v(p1)=v(mid) rise=1 td=10n
meas tran edge_last when v(p1)=v(mid) rise=11 td=10n
let frequency = 10e-6/(edge_last - edge_first)
echo "fmax_mhz = $&frequency"
.endc

.end

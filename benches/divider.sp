* umaring divider bench
* ==============================================================================
* divider.sp    level restore and divider counting at top band
* ==============================================================================

.param period = 666.667p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vreg     vreg_in  0        1.25
Rreg     vreg_in  vreg     20       $ regulator output resistance

* ------------------------------------------------------------------------------
* Ring stand-in
* ------------------------------------------------------------------------------

* A 0 to vreg trapezoid with edges of 0.15 period drives p1 through 1 kOhm,
* about the output resistance of a ring stage.
Vring    ring     0        pulse(0 1.25 0 {0.15*period} {0.15*period} {0.35*period} {period})
Rring    ring     p1       1k
Cp1      p1       0        20f      $ ring node with its dummy loads

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* Kit inverters stand for the controller, so each source is the complement.
* Reset falls at 12.3 periods, and M steps 8 to 4 at 1124 and back at 1672,
* each halfway between fb edges.
Vreset_b reset_b  0        pwl(0 0  {12.3*period} 0  {12.3*period+100p} {vdd})
Vndiv0_b ndiv0_b  0        {vdd}
Vndiv1_b ndiv1_b  0        {vdd}
Vndiv2_b ndiv2_b  0        pwl(0 {vdd}  {1124*period} {vdd}  {1124*period+100p} 0  {1672*period} 0  {1672*period+100p} {vdd})
Vndiv3_b ndiv3_b  0        pwl(0 0  {1124*period} 0  {1124*period+100p} {vdd}  {1672*period} {vdd}  {1672*period+100p} 0)

Xreset   reset_b  0 0 vdd vdd  reset  sky130_fd_sc_hd__inv_1
Xndiv0   ndiv0_b  0 0 vdd vdd  ndiv0  sky130_fd_sc_hd__inv_1
Xndiv1   ndiv1_b  0 0 vdd vdd  ndiv1  sky130_fd_sc_hd__inv_1
Xndiv2   ndiv2_b  0 0 vdd vdd  ndiv2  sky130_fd_sc_hd__inv_1
Xndiv3   ndiv3_b  0 0 vdd vdd  ndiv3  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Divider chain
* ------------------------------------------------------------------------------

Xrestore p1       clk_out  vreg  vdd  0  level_restore
Xhalf    clk_out  reset    half  half_b  vdd  0  divide_by_two
Xcounter half     reset    ndiv0 ndiv1 ndiv2 ndiv3 fb vdd 0  counter

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* fb drives two NAND3 inputs in the PFD (4.2 um of gate), so two kit inverters
* with 5 um of gate stand in for them. A kit inverter stands in for the first
* buffer of the tile clock tree on clk_out.
Xfb1     fb       0 0 vdd vdd  fb1   sky130_fd_sc_hd__inv_2
Xfb2     fb       0 0 vdd vdd  fb2   sky130_fd_sc_hd__inv_1
Xtile    clk_out  0 0 vdd vdd  tile  sky130_fd_sc_hd__inv_2
Cfb1     fb1      0        1f       $ gate output wire
Cfb2     fb2      0        1f       $ gate output wire
Ctile    tile     0        20f      $ clock tree input stand-in

* top-level wire estimates
Cw_clk   clk_out  0        2f
Cw_half  half     0        1f
Cw_fb    fb       0        2f

* ------------------------------------------------------------------------------
* Runs at 1.5 GHz and 450 MHz
* ------------------------------------------------------------------------------

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames

* Each run of 1740 periods holds an M = 8 and an M = 4 count window and both
* modulus changes. divider.py reads the two files and prints the figures.
tran 13.33p 1.16e-6 0 13.33p
wrdata divider_1500mhz.txt v(p1) v(clk_out) v(half) v(fb) v(reset) v(ndiv0) v(ndiv1) v(ndiv2) v(ndiv3)

alterparam period = 2.2222n
reset
tran 44.44p 3.867e-6 0 44.44p
wrdata divider_450mhz.txt v(p1) v(clk_out) v(half) v(fb) v(reset) v(ndiv0) v(ndiv1) v(ndiv2) v(ndiv3)
.endc

.end

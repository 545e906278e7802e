* umaring divider bench, bottom run
* ==============================================================================
* divider_bottom.sp    divider chain counting from a 450 MHz ring stand-in
* ==============================================================================

.param period = 2.2222n

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}

* ------------------------------------------------------------------------------
* Ring stand-in at 450 MHz
* ------------------------------------------------------------------------------

* A 0 to 1.25 V trapezoid with edges of 0.15 period drives p1 through 1 kOhm,
* about the output resistance of a ring stage.
Vslow_reg slow_reg 0       1.25
Rslow_reg slow_reg slow_vreg 20     $ regulator output resistance
Vslow    slow_src 0        pulse(0 1.25 0 {0.15*period} {0.15*period} {0.35*period} {period})
Rslow    slow_src bottom_p1 1k
Cslow    bottom_p1 0       20f      $ ring node with its dummy loads

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* Kit inverters stand for the controller, so each source is the complement.
* Reset falls at 12.3 periods, so fb rises 16 periods later and every 16 after.
* M steps 8 to 4 at 52.3 periods and back at 72.3, each halfway between fb
* rises. A run of 96 periods holds two counts at M = 8, two at 4 and one at
* 8 again, and both modulus changes.
Vreset_b reset_b  0        pwl(0 0  {12.3*period} 0  {12.3*period+50p} {vdd})
Vndiv0_b ndiv0_b  0        {vdd}
Vndiv1_b ndiv1_b  0        {vdd}
Vndiv2_b ndiv2_b  0        pwl(0 {vdd}  {52.3*period} {vdd}  {52.3*period+50p} 0  {72.3*period} 0  {72.3*period+50p} {vdd})
Vndiv3_b ndiv3_b  0        pwl(0 0  {52.3*period} 0  {52.3*period+50p} {vdd}  {72.3*period} {vdd}  {72.3*period+50p} 0)

Xreset   reset_b  0 0 vdd vdd  reset  sky130_fd_sc_hd__inv_1
Xndiv0   ndiv0_b  0 0 vdd vdd  ndiv0  sky130_fd_sc_hd__inv_1
Xndiv1   ndiv1_b  0 0 vdd vdd  ndiv1  sky130_fd_sc_hd__inv_1
Xndiv2   ndiv2_b  0 0 vdd vdd  ndiv2  sky130_fd_sc_hd__inv_1
Xndiv3   ndiv3_b  0 0 vdd vdd  ndiv3  sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Divider chain
* ------------------------------------------------------------------------------

Xbottom_restore bottom_p1  bottom_clk slow_vreg  vdd  0  level_restore
Xbottom_half    bottom_clk reset      bottom_half bottom_half_b vdd  0  divide_by_two
Xbottom_counter bottom_half reset     ndiv0 ndiv1 ndiv2 ndiv3 bottom_fb vdd 0  counter

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* fb drives two NAND3 inputs in the PFD (4.2 um of gate), so two kit inverters
* with 5 um of gate stand in for them. A kit inverter stands in for the first
* buffer of the tile clock tree on clk_out.
Xbottom_fb1  bottom_fb  0 0 vdd vdd  bottom_fb1  sky130_fd_sc_hd__inv_2
Xbottom_fb2  bottom_fb  0 0 vdd vdd  bottom_fb2  sky130_fd_sc_hd__inv_1
Xbottom_tile bottom_clk 0 0 vdd vdd  bottom_tile sky130_fd_sc_hd__inv_2
Cbottom_fb1  bottom_fb1 0  1f       $ gate output wire
Cbottom_fb2  bottom_fb2 0  1f       $ gate output wire
Cbottom_tile bottom_tile 0 20f      $ clock tree input stand-in

* top-level wire estimates
Cw_bottom_clk   bottom_clk  0  2f
Cw_bottom_half  bottom_half 0  1f
Cw_bottom_fb    bottom_fb   0  2f

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
tran 44.44p 213.3n 0 44.44p
wrdata divider_bottom.txt v(bottom_p1) v(bottom_clk) v(bottom_half) v(bottom_fb) v(reset) v(ndiv0) v(ndiv1) v(ndiv2) v(ndiv3)
.endc

.end

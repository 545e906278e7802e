* umaring divider bench, top run
* ==============================================================================
* divider_top.sp    divider chain counting from the ring at its top
* ==============================================================================

* The control edges are written for 450 MHz and re-timed to the ring's own
* period, measured in a short run first.
.param period = 2.2222n

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Venable  enable   0        {vdd}
Vlevel   level    0        0

* With up held, the pump drives vctrl to within a few mV of vdd, which is
* the highest vreg that a lost reference or a miscount can give the ring.
Vctrl    vctrl    0        {vdd}

* ------------------------------------------------------------------------------
* Ring at its top frequency
* ------------------------------------------------------------------------------

* band 0 and trim code 15, every finger on: the fastest the ring can run
Vband    band     0        0
Vtrim    trim     0        {vdd}
Vtrim3   trim3    0        {vdd}

Xbias     enable level level iref vbn vbp vpreset vdd 0  bias
Xregulator vctrl vreg enable vbn vdd 0  regulator
Xring     vreg band band band trim trim trim trim3 top_p1 top_p2 top_p3 0  ring

* pump input device
XMpump   iref     iref     vdd      vdd  sky130_fd_pr__pfet_01v8  W=4   L=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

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

Xtop_restore    top_p1     top_clk    vreg       vdd  0  level_restore
Xtop_half       top_clk    reset      top_half   top_half_b  vdd  0  divide_by_two
Xtop_counter    top_half   reset      ndiv0 ndiv1 ndiv2 ndiv3 top_fb vdd 0  counter

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* fb drives two NAND3 inputs in the PFD (4.2 um of gate), so two kit inverters
* with 5 um of gate stand in for them. A kit inverter stands in for the first
* buffer of the tile clock tree on clk_out.
Xtop_fb1     top_fb     0 0 vdd vdd  top_fb1     sky130_fd_sc_hd__inv_2
Xtop_fb2     top_fb     0 0 vdd vdd  top_fb2     sky130_fd_sc_hd__inv_1
Xtop_tile    top_clk    0 0 vdd vdd  top_tile    sky130_fd_sc_hd__inv_2
Ctop_fb1     top_fb1    0  1f       $ gate output wire
Ctop_fb2     top_fb2    0  1f       $ gate output wire
Ctop_tile    top_tile   0  20f      $ clock tree input stand-in

* top-level wire estimates
Cw_top_clk      top_clk     0  2f
Cw_top_half     top_half    0  1f
Cw_top_fb       top_fb      0  2f

.ic v(top_p1)=0

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set supply = "$&supply"
let half_vdd = supply/2
set half_vdd = "$&half_vdd"

* ------------------------------------------------------------------------------
* Ring period
* ------------------------------------------------------------------------------

* Six periods after 4 ns, with 5 ps steps, which is under 1/50 of a 4 GHz
* period. The run is long enough down to 1.4 GHz.
tran 5p 9n 0 5p
meas tran ring_first when v(top_clk)=$half_vdd rise=1 from=4n
meas tran ring_last when v(top_clk)=$half_vdd rise=7 from=4n
let ring_period = (ring_last - ring_first)/6
let top_mhz = 1e-6/ring_period
echo "top_mhz = $&top_mhz"

* ------------------------------------------------------------------------------
* Top run
* ------------------------------------------------------------------------------

* The control edges move to the same count of ring periods as in the bottom run.
let top_step = ring_period/50
let top_stop = 96*ring_period
let release = 12.3*ring_period
let release_end = release + 50p
let down = 52.3*ring_period
let down_end = down + 50p
let up = 72.3*ring_period
let up_end = up + 50p
alter @vreset_b[pwl] = [ 0 0 $&release 0 $&release_end $supply ]
alter @vndiv2_b[pwl] = [ 0 $supply $&down $supply $&down_end 0 $&up 0 $&up_end $supply ]
alter @vndiv3_b[pwl] = [ 0 0 $&down 0 $&down_end $supply $&up $supply $&up_end 0 ]
tran $&top_step $&top_stop 0 $&top_step
wrdata divider_top.txt v(top_p1) v(top_clk) v(top_half) v(top_fb) v(reset) v(ndiv0) v(ndiv1) v(ndiv2) v(ndiv3)
.endc

.end

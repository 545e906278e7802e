* ==============================================================================
* umaring.spice    top cell of the umaring PLL
* ==============================================================================

.subckt umaring ref reset enable preset pump_on level0 level1
+ icp0 icp1 icp2 icp3 icp4 band0 band1 band2 trim0 trim1 trim2 trim3
+ ndiv0 ndiv1 ndiv2 ndiv3 duty_clk swap duty_enable
+ clk_out fb duty_out vctrl vreg vdd vss

* ------------------------------------------------------------------------------
* Bias and references
* ------------------------------------------------------------------------------

Xbias      enable level0 level1 iref vbn vbp vpreset vdd vss  bias

* ------------------------------------------------------------------------------
* Detector, pump and filter
* ------------------------------------------------------------------------------

Xpfd       ref fb up up_b dn dn_b vdd vss  pfd
Xpump      up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 pump_on iref vctrl vdd vss  charge_pump
Xfilter    vctrl preset vpreset vss  loop_filter

* ------------------------------------------------------------------------------
* Regulated ring
* ------------------------------------------------------------------------------

Xregulator vctrl vreg enable vbn vdd vss  regulator
Xring      vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 vss  ring
Xrestore   p1 clk_out vreg vdd vss  level_restore

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------

Xhalf      clk_out reset half half_b vdd vss  divide_by_two
Xcounter   half reset ndiv0 ndiv1 ndiv2 ndiv3 fb vdd vss  counter

* ------------------------------------------------------------------------------
* Symmetry detector
* ------------------------------------------------------------------------------

Xdetector  p1 vreg duty_clk swap duty_enable duty_out vbp vdd vss  duty_detector

* ------------------------------------------------------------------------------
* Top-level wire estimates
* ------------------------------------------------------------------------------

Cw_vctrl   vctrl    vss  5f     $ pump to filter and regulator, about 60 um
Cw_iref    iref     vss  3f     $ bias to pump
Cw_vbn     vbn      vss  3f
Cw_vbp     vbp      vss  3f
Cw_vpreset vpreset  vss  3f
Cw_up      up       vss  1f
Cw_up_b    up_b     vss  1f
Cw_dn      dn       vss  1f
Cw_dn_b    dn_b     vss  1f
Cw_clk     clk_out  vss  2f
Cw_half    half     vss  1f
Cw_fb      fb       vss  2f

.ends umaring

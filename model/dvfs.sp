* ==============================================================================
* dvfs.sp    behavioural loop driven by the controller's codes
* ==============================================================================

* dvfs.py writes the deck that sets the parameters, includes filter.sp and
* the controller bridge, adds the oscillator's edge generator, loads vco.osdi
* and writes ref.txt, reset.txt and counter.txt. The bridge drives the codes on the analog nodes band0..2,
* icp0..4, level0..1, preset and enable, and cosim_pump_enable and
* cosim_ndiv0..3 are its digital outputs.

* ------------------------------------------------------------------------------
* Reference, reset and logic levels
* ------------------------------------------------------------------------------

Aref      [d_ref]      reference
Areset_n  [d_reset_n]  reset_release
Ahigh     one          logic_high
Alow      zero         logic_low

.model reference      d_source(input_file = "ref.txt")
.model reset_release  d_source(input_file = "reset.txt")
.model logic_high     d_pullup(load = 1e-15)
.model logic_low      d_pulldown(load = 1e-15)

* ------------------------------------------------------------------------------
* Phase-frequency detector
* ------------------------------------------------------------------------------

Aup       one d_ref null pfd_reset up up_b  pfd_flop
Adown     one d_fb  null pfd_reset dn dn_b  pfd_flop
Aclear    [up dn] pfd_reset                 pfd_and

* The AND gate's 200 ps and the flops' 50 ps give the 250 ps minimum pulse.
.model pfd_flop   d_dff(clk_delay = 50p  set_delay = 50p  reset_delay = 50p
+                       rise_delay = 50p fall_delay = 50p ic = 0)
.model pfd_and    d_and(rise_delay = 200p fall_delay = 50p)

* ------------------------------------------------------------------------------
* Charge pump, icp units of the measured unit current
* ------------------------------------------------------------------------------

Aup_on    [up cosim_pump_enable]  up_on  pump_gate
Adn_on    [dn cosim_pump_enable]  dn_on  pump_gate
Apump     [up_on dn_on] [up_level dn_level]  pump_switch
Bpump     0  vctrl  I = {i_unit} * (v(icp0) + 2 * v(icp1) + 4 * v(icp2) + 8 * v(icp3)
+                       + 16 * v(icp4)) / {supply} * (v(up_level) - v(dn_level))

* Equal gate delays on both edges keep every pump pulse at its PFD width.
.model pump_gate   d_and(rise_delay = 10p fall_delay = 10p)
.model pump_switch dac_bridge(out_low = 0 out_high = 1 out_undef = 0
+                             t_rise = 20p t_fall = 20p)

* ------------------------------------------------------------------------------
* Preset: vctrl held at the measured level while preset is high
* ------------------------------------------------------------------------------

* vpreset is zero with the bias off, so vctrl falls in OFF as on the die
Bpreset   vpreset  0  V = v(enable) / {supply} * ({level_0} + ({level_1} - {level_0}) * v(level0) / {supply}
+                       + ({level_2} - {level_0}) * v(level1) / {supply})
Spreset   vctrl  vpreset  preset  0  preset_switch

* About 1 kohm on, as the preset device of the loop filter
.model preset_switch sw(vt = {supply / 2} vh = 0 ron = 1k roff = 1e12)

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------

Xfilter   vctrl 0  model_filter

* ------------------------------------------------------------------------------
* Oscillator, band from the controller
* ------------------------------------------------------------------------------

* dvfs.py adds the instance that makes d_clk from clk or rate
Nvco      vctrl band0 band1 band2 clk rate  ring_model

* Keep the space before the parenthesis, as for the single-band model.
.model ring_model vco_banded (v0 = {v0} v_low = {v_low} v_high = {v_high} f_reg = {f_reg}
+  f0_0 = {f0_0} kappa_0 = {kappa_0} curve_0 = {curve_0}
+  f0_1 = {f0_1} kappa_1 = {kappa_1} curve_1 = {curve_1}
+  f0_2 = {f0_2} kappa_2 = {kappa_2} curve_2 = {curve_2}
+  f0_3 = {f0_3} kappa_3 = {kappa_3} curve_3 = {curve_3}
+  f0_4 = {f0_4} kappa_4 = {kappa_4} curve_4 = {curve_4}
+  f0_5 = {f0_5} kappa_5 = {kappa_5} curve_5 = {curve_5}
+  f0_6 = {f0_6} kappa_6 = {kappa_6} curve_6 = {curve_6}
+  f0_7 = {f0_7} kappa_7 = {kappa_7} curve_7 = {curve_7})

* ------------------------------------------------------------------------------
* Feedback divider, modulus from ndiv
* ------------------------------------------------------------------------------

* The counter takes ndiv at every count and wraps at ndiv - 1, which for a
* modulus step differs from the transistor counter's load at terminal count
* by at most one count of the old modulus.
Ahalf     one d_clk null null half half_b  toggle
Acounter  [cosim_ndiv3 cosim_ndiv2 cosim_ndiv1 cosim_ndiv0] half zero [d_fb]  counter

.model toggle     d_tff(clk_delay = 50p set_delay = 50p reset_delay = 50p
+                       rise_delay = 50p fall_delay = 50p ic = 0)
.model counter    d_state(clk_delay = 50p reset_delay = 50p state_file = "counter.txt"
+                         reset_state = 0)

* ==============================================================================
* behavioural.sp    behavioural umaring loop with XSPICE logic
* ==============================================================================

* run_behavioural.py writes the deck that sets the parameters, includes
* filter.sp, loads vco.osdi and puts the ref edges in ref.txt.

* ------------------------------------------------------------------------------
* Reference and logic high
* ------------------------------------------------------------------------------

Aref      [d_ref]  reference
Ahigh     one      logic_high

.model reference   d_source(input_file = "ref.txt")
.model logic_high  d_pullup(load = 1e-15)

* ------------------------------------------------------------------------------
* Phase-frequency detector
* ------------------------------------------------------------------------------

Aup       one d_ref null reset up up_b  pfd_flop
Adown     one d_fb  null reset dn dn_b  pfd_flop
Areset    [up dn] reset                 pfd_reset

* The AND gate's 200 ps and the flops' 50 ps give the 250 ps minimum pulse.
.model pfd_flop   d_dff(clk_delay = 50p  set_delay = 50p  reset_delay = 50p
+                       rise_delay = 50p fall_delay = 50p ic = 0)
.model pfd_reset  d_and(rise_delay = 200p fall_delay = 50p)

* ------------------------------------------------------------------------------
* Charge pump
* ------------------------------------------------------------------------------

Apump     [up dn] [up_level dn_level]  pump_switch
Gup       0      vctrl  up_level  0  {icp}
Gdown     vctrl  0      dn_level  0  {icp}

* Equal rise and fall keep the charge of a pulse at icp times its width.
.model pump_switch dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5
+                             t_rise = 20p t_fall = 20p)

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------

Xfilter   vctrl 0  model_filter

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

Nvco      vctrl clk  ring_model
Aslice    [clk] [d_clk]  slicer

.model ring_model vco (f0 = {f0} v0 = {v0} kappa = {kappa} step = {band_step}
+                     band = {band} f_reg = {f_reg})
.model slicer     adc_bridge(in_low = 0.9 in_high = 0.9 rise_delay = 10p fall_delay = 10p)

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------

* The count starts at high_cycles, so fb starts high and its first rising
* edge comes a whole modulus after start-up, as after the counter's reset.
Ahalf     one d_clk null null half half_b  toggle
Acounter  half d_fb  counter

.model toggle     d_tff(clk_delay = 50p set_delay = 50p reset_delay = 50p
+                       rise_delay = 50p fall_delay = 50p ic = 0)
.model counter    d_fdiv(div_factor = {modulus} high_cycles = {high_cycles} i_count = {high_cycles}
+                        rise_delay = 50p fall_delay = 50p)

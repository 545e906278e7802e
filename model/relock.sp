* ==============================================================================
* relock.sp    behavioural loop for a band-held ratio step
* ==============================================================================

* relock.py writes the deck that sets the parameters, includes filter.sp,
* loads vco.osdi and writes ref.txt, write.txt and counter.txt.

* ------------------------------------------------------------------------------
* Reference, ratio write and logic levels
* ------------------------------------------------------------------------------

Aref      [d_ref]    reference
Awrite    [d_write]  ratio_write
Ahigh     one        logic_high
Alow      zero       logic_low

.model reference    d_source(input_file = "ref.txt")
.model ratio_write  d_source(input_file = "write.txt")
.model logic_high   d_pullup(load = 1e-15)
.model logic_low    d_pulldown(load = 1e-15)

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
* Charge pump, icp_old before the write and icp_new after it
* ------------------------------------------------------------------------------

Awrite_b  d_write  d_write_b  write_inverter
Aup_old   [up d_write_b]  up_old  pump_gate
Adn_old   [dn d_write_b]  dn_old  pump_gate
Aup_new   [up d_write]    up_new  pump_gate
Adn_new   [dn d_write]    dn_new  pump_gate

Apump     [up_old dn_old up_new dn_new] [up_old_level dn_old_level up_new_level dn_new_level]
+         pump_switch
Gup_old   0      vctrl  up_old_level  0  {icp_old}
Gdn_old   vctrl  0      dn_old_level  0  {icp_old}
Gup_new   0      vctrl  up_new_level  0  {icp_new}
Gdn_new   vctrl  0      dn_new_level  0  {icp_new}

* Equal gate delays on both edges keep every pump pulse at its PFD width.
.model write_inverter d_inverter(rise_delay = 10p fall_delay = 10p)
.model pump_gate      d_and(rise_delay = 10p fall_delay = 10p)
.model pump_switch    dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5
+                                t_rise = 20p t_fall = 20p)

* ------------------------------------------------------------------------------
* Loop filter
* ------------------------------------------------------------------------------

Xfilter   vctrl 0  model_filter

* ------------------------------------------------------------------------------
* Oscillator
* ------------------------------------------------------------------------------

* A d_osc places every ring edge from the model's rate output, so the solver
* resolves nothing faster than ref. Slicing the model's clk waveform needed
* 200 steps a ring cycle and still moved each edge by up to a step.
Nvco      vctrl 0 0 0 clk rate  ring_model
Aedges    rate  d_clk  ring_edges

* Keep the space before the parenthesis. Written as vco_banded(v0 = ...,
* ngspice drops the first parameter of an OSDI model.
.model ring_model vco_banded (v0 = {v0} v_low = 0 v_high = 3 f_reg = {f_reg}
+                             f0_0 = {f0} kappa_0 = {kappa} curve_0 = 0)
.model ring_edges d_osc(cntl_array = [0 10] freq_array = [1e3 1e10] duty_cycle = 0.5
+                       init_phase = 0 rise_delay = 10p fall_delay = 10p)

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------

* The counter takes its modulus from the write at its own wrap, as the
* transistor counter loads M only at terminal count.
Ahalf     one d_clk null null half half_b  toggle
Acounter  [d_write] half zero [d_fb]  counter

.model toggle     d_tff(clk_delay = 50p set_delay = 50p reset_delay = 50p
+                       rise_delay = 50p fall_delay = 50p ic = 0)
.model counter    d_state(clk_delay = 50p reset_delay = 50p state_file = "counter.txt"
+                         reset_state = 0)

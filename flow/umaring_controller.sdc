# ==============================================================================
# umaring_controller.sdc    clocks, crossings and port budgets of the controller
# ==============================================================================

current_design umaring_controller

set ref_period 16.0

# fb at N = 8 with clk_out at 1.3 GHz is 162.5 MHz (6.15 ns), the fastest
# that the loop can give the counter. A 6.0 ns period leaves a few percent
# above that.
set fb_period  6.0

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb      -period $fb_period  [get_ports fb]
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set data_inputs [get_ports {reset_n duty reg_write reg_address[*] reg_write_data[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {ref_clk fb}]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# The Gray count must reach the ref flip-flops within one fb period, so that
# its bits never skew by a whole count. OpenSTA has no -datapath_only, and
# -ignore_clock_latency times the same data path. Hold between the two clocks
# has no meaning.
set_max_delay -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk] $fb_period
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set register_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set async_inputs    [get_ports {reset_n duty}]

# The host's flip-flops run on ref and take a quarter period to reach the port
set_input_delay -clock ref_clk -max 4.0 $register_inputs
set_input_delay -clock ref_clk -min 0.5 $register_inputs

# The comparator's latch runs on a copy of ref of unknown phase and can
# regenerate slowly, and reset is released by the host without regard to
# either clock, so both enter through two flip-flops. Their routes are held to
# a quarter period and have no hold check.
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 4.0
set_false_path -hold -from $async_inputs

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

set register_outputs [get_ports {reg_read_data[*] locked cal_fail trim_fail}]
set analog_controls  [get_ports {bias_enable preset level[*] pump_enable band[*] trim[*] detector_enable swap}]
set falling_controls [get_ports {ndiv[*] icp[*]}]

# The host samples the read data and status on the next ref edge
set_output_delay -clock ref_clk -max 4.0 $register_outputs
set_output_delay -clock ref_clk -min 0.0 $register_outputs

# The level shifters and switches take 8 ns to settle before the loop counts
set_output_delay -clock ref_clk -max 8.0 $analog_controls
set_output_delay -clock ref_clk -min 0.0 $analog_controls

# ndiv and icp leave on ref's falling edge, and the counter, behind its level
# shifter, reloads on the next rising edge with 3 ns of shift and set-up
set_output_delay -clock ref_clk -max 3.0 $falling_controls
set_output_delay -clock ref_clk -min 0.5 $falling_controls

# ============================================================================
# sequencer.sdc : sequencer constraints at 100 MHz
# ============================================================================

current_design sequencer

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 10.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# The macro's benches change inputs 0.3 ns after the rising edge.
set inputs [get_ports {RST_N CEN WEN RANGE}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock clk -max 3.0 $inputs
set_input_delay -clock clk -min 0.3 $inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The outputs feed the control block's mode latches, which close one gate
# after CLK, so they must hold 0.1 ns past the edge.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max  2.0 [all_outputs]
set_output_delay -clock clk -min -0.1 [all_outputs]

# ----------------------------------------------------------------------------
# Derate and limits
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
set_max_transition 1.0 [current_design]

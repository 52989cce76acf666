current_design sequencer_block

set period 200.0
set io_budget [expr {0.2 * $period}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVERS AND LOADS
# The inputs come from the analog blocks' logic-level outputs, and every output drives the first
# inverter of its buffer with about 10 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
set asynchronous [get_ports {en pg_raw}]
set_input_delay -clock clk -max $io_budget $asynchronous
set_input_delay -clock clk -min 0 $asynchronous
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# en and pg_raw have no relation to clk. Each clears its registers at once and is synchronised
# before a state moves on its release, so their paths keep a bound of one period and no hold check.
set_max_delay -ignore_clock_latency $period -from $asynchronous
set_false_path -hold -from $asynchronous

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

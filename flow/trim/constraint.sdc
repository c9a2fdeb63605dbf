current_design trim_search

# CLOCK
create_clock -name clk -period 244.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# bs leaves the comparator's bit flop on clk. start and rst_n must come from registers on clk too
# (rst_n from the chip's reset synchroniser), so the release of reset is timed like any input.
# dith also feeds the comparator's previous-bit flop, which is taken to hold for 0.3 ns after the
# mean clock arrival here. Every output must reach the analog core within 20 ns of the edge.
source /opt/signoff/sdc.tcl
set inputs [get_ports {rst_n start bs}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max [expr {244.0 - 20.0}] [all_outputs]
set_output_delay {*}$outside -min -0.3 [all_outputs]

current_design trim_solver

# The solver runs once a die, so a 10 MHz clock costs nothing and lets the 64-bit adder ripple.
set period 100.0
set port_share 0.2

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# PORTS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the registers' mean clock arrival once the tree is built, so the tester's
# registers on the same clock see the same latency as ours.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$period * $port_share}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$period * $port_share}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

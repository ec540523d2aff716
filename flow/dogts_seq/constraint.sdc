# dogts_seq constraints, clk at 40 MHz

source /opt/signoff/sdc.tcl

create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Mark the clock propagated once the tree exists, because create_clock makes it ideal again
# when these constraints are read after the tree.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Outputs to 1.2 V logic
# The receiving block runs on clk and its input logic and setup take a fifth of the period.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 5.0 [get_ports {en ready}]
set_output_delay {*}$outside -min 0.0 [get_ports {en ready}]

# Asynchronous inputs
# req and rst_n clear every register directly and are released through the req synchroniser,
# and ack enters its own synchroniser, so none of them is timed against clk. They keep a 5 ns
# bound to the first registers and lose their hold and removal checks.
set asynchronous [get_ports {req rst_n ack}]
set_input_delay 0.0 -clock clk $asynchronous
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

current_design lock_detector

# CLOCKS
create_clock -name ref_clk -period 1.0 [get_ports ref_clk]
create_clock -name rx_clk -period 1.0 [get_ports rx_clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# The only crossing is the divided clock into the first synchroniser flop, which may go metastable
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks rx_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# rst_n only clears the two reset synchronisers, whose release is timed in each clock domain
set_input_delay 0.0 -clock ref_clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# lock leaves a flop. Its 0.1 ns outside the block counts from ref_clk at the port, with no credit for the tree.
set_output_delay -clock ref_clk -max 0.1 [get_ports lock]
set_output_delay -clock ref_clk -min 0.0 [get_ports lock]

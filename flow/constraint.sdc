# karcv_seq, 1 MHz carrier clock
current_design karcv_seq

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# after the tree is built, latencies are real
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ports
set inputs [get_ports {rst_n range_lo}]
set outputs [get_ports {amp_rst blank range_q valid}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

set_input_delay -clock clk -max 200 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 200 $outputs
set_output_delay -clock clk -min 0 $outputs

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

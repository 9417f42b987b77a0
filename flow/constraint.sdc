current_design kotrx_seq

# CLOCK
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_ref]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_output_delay -clock clk_ref -max 6.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# en only enters the two-flop synchroniser. While rst_n is low every register
# but the synchroniser's first stage has its reset value as its next state, so a
# release near a clock edge changes nothing. Both keep a bound and no hold check.
set_input_delay -clock clk_ref 0.0 [get_ports {en rst_n}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {en rst_n}]
set_false_path -hold -from [get_ports {en rst_n}]

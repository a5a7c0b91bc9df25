###############################################################################
# Created by write_sdc
###############################################################################
current_design colmox_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -clock_fall -min -add_delay [get_ports {bit_in}]
set_input_delay 100.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {bit_in}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {boost}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {boost}]
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {boost}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {mode[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

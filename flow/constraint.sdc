# Sequencer constraints, in ns and pF

# Clock
create_clock -name clk -period 1000 [get_ports clk]

# Derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Host inputs
# PD and START pass two-flop synchronisers, and the host sets MODE, LEN and ICODE before it raises
# START, which reaches the registers that sample them two cycles later at the earliest. None of
# them needs a tight budget. We time them as if the host launched them on CLK, late by up to a
# fifth of the period and early from zero, so that every one keeps its hold check. RST_N is
# asserted asynchronously, and the same budget times its release for recovery and removal.
set host_inputs [get_ports {pd start mode[*] len icode[*] rst_n}]
set_input_delay -clock clk -max 200 $host_inputs
set_input_delay -clock clk -min 0 $host_inputs

# Comparator decision
# BIT_IN leaves the analog retiming flop after CLK falls and is sampled on the next rising edge, so
# it has half a period. 100 ns covers that flop and the wire with a wide margin.
set_input_delay -clock clk -clock_fall -max 100 [get_ports bit_in]
set_input_delay -clock clk -clock_fall -min 0 [get_ports bit_in]

# Outputs
# RST_INT, FB_EN and FB_SRC leave on the falling edge for the analog switches, BOOST and IDAC drive
# the bias and the IDAC decoder, and the host reads DONE, COUNT and CAL on CLK. A fifth of the
# period is left outside for every one of them.
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

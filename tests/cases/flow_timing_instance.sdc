current_design colmox_seq
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -cell_delay -late 1.0200 [get_cells {pd_sync$_DFF_PN1_}]

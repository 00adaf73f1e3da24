current_design lulring_control
create_clock -name ref_clk -period 20.0000 [get_ports {ref_clk}]
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -late -cell_delay 1.0500

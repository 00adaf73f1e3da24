current_design lulring_control
create_clock -name ref_clk -period 20.0000 [get_ports {ref_clk}]
set_timing_derate -early -cell_delay 0.9200
set_timing_derate -late -cell_delay 1.0700
set_timing_derate -early -net_delay 0.9600
set_timing_derate -late -net_delay 1.0300

###############################################################################
# Created by write_sdc
###############################################################################
current_design lulring_control
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref_clk -period 20.0000 [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref_clk}]
create_clock -name fb_clk -period 5.0848 [get_ports {fb_clk}]
set_propagated_clock [get_clocks {fb_clk}]
set_false_path\
    -from [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################

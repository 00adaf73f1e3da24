current_design lulring_control

set ref_period 20.0

# the drawn ring's top band at ff, 1430.8 MHz, through the divider at 8 with 20% margin
set fb_period [expr {8.0e3 / (1.2 * 1430.8)}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]

# fb_clk reaches the ref_clk domain only through the Gray code's synchroniser
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks fb_clk]

# rst_n only reaches the reset synchronisers
set_false_path -from [get_ports rst_n]

set bus_inputs [get_ports {address[*] write_data[*] write_enable}]
set_input_delay [expr {0.2 * $ref_period}] -clock ref_clk $bus_inputs
set_output_delay [expr {0.2 * $ref_period}] -clock ref_clk [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $bus_inputs

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

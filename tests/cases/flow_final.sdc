current_design tank_code_register
create_clock -name sclk -period 20.0000 [get_ports {sclk}]
set_propagated_clock [get_clocks {sclk}]
create_clock -name le -period 20.0000 [get_ports {le}]
set_input_delay 4.0000 -clock [get_clocks {sclk}] -max -add_delay [get_ports {sdata}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

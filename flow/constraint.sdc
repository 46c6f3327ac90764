# Tank-code register, serial host at 50 MHz
current_design tank_code_register

set clk_period 20.0
set input_max_share 0.2
set input_min_share 0.05
set output_share 0.2

# clocks
create_clock -name sclk -period $clk_period [get_ports sclk]

# The host raises le at least half an sclk period (10 ns) after the last rising sclk, and sclk
# rises again at least 10 ns after le. We time le as a second clock of the same period that
# rises half a period after sclk, so the shift-to-code transfer gets 10 ns for setup and hold.
create_clock -name le -period $clk_period -waveform [list [expr {$clk_period / 2}] $clk_period] [get_ports le]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# serial inputs
set_input_delay -clock sclk -max [expr {$clk_period * $input_max_share}] [get_ports {sdata rst_n}]
set_input_delay -clock sclk -min [expr {$clk_period * $input_min_share}] [get_ports {sdata rst_n}]

# tank code
set_output_delay -clock le -max [expr {$clk_period * $output_share}] [get_ports {code[*]}]
set_output_delay -clock le -min 0.0 [get_ports {code[*]}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

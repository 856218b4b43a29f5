# trim_sar constraints

current_design trim_sar

# clock at ten times the trim rate
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derate every corner by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester pins and the analog pins
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# tester inputs against the rising edge
set tester_inputs [get_ports {rst_n start fuse[*]}]
set_input_delay -clock clk -max [expr 0.2 * $clk_period] $tester_inputs
set_input_delay -clock clk -min 0 $tester_inputs

# The comparator decides while cmp_clk is high, so cmp_low moves after the falling edge of clk.
set_input_delay -clock clk -clock_fall -max [expr 0.2 * $clk_period] [get_ports cmp_low]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp_low]

# code, busy and done to the shifters
set register_outputs [get_ports {code[*] busy done}]
set_output_delay -clock clk -max [expr 0.2 * $clk_period] $register_outputs
set_output_delay -clock clk -min 0 $register_outputs

# forwarded comparator clock
set_output_delay -clock clk -clock_fall -max [expr 0.2 * $clk_period] [get_ports cmp_clk]
set_output_delay -clock clk -clock_fall -min 0 [get_ports cmp_clk]

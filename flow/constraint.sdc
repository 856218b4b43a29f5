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

# The fuses are static once blown, so their mux path to code is never timed against clk.
set_false_path -from [get_ports {fuse[*]}] -to [get_ports {code[*]}]

# find the gate that makes cmp_clk from clk and the enable latch
# Hold repair puts delay cells after the latch, so follow buffers for a few stages.
set cmp_clk_driver [get_pins {clock_enable$_DLATCH_P_/Q}]
for {set stage 0} {1} {incr stage} {
  set cmp_clk_enable [get_pins -of_objects [get_nets -of_objects $cmp_clk_driver] -filter "direction == input"]
  if {[llength $cmp_clk_enable] != 1} {
    error "[get_full_name $cmp_clk_driver] drives [llength $cmp_clk_enable] inputs, expected one on the way to the cmp_clk gate"
  }
  set cmp_clk_stage [get_cells -of_objects $cmp_clk_enable]
  if {![regexp {^sg13g2_(buf|dlygate)} [get_property $cmp_clk_stage ref_name]]} {
    break
  }
  if {$stage >= 8} {
    error "more than 8 buffers follow the enable latch of cmp_clk"
  }
  set cmp_clk_driver [get_pins -of_objects $cmp_clk_stage -filter "direction == output"]
}
set cmp_clk_gate [get_cells -of_objects $cmp_clk_enable]
if {![regexp {^sg13g2_nor2b_[0-9]+$} [get_property $cmp_clk_gate ref_name]]
    || [get_property $cmp_clk_enable lib_pin_name] ne "B_N"} {
  error "cmp_clk is gated by [get_property $cmp_clk_gate ref_name] through [get_full_name $cmp_clk_enable],\
         not by an sg13g2_nor2b through B_N, so the gating check below no longer fits"
}
set cmp_clk_gate_clock [get_pins -of_objects $cmp_clk_gate -filter "lib_pin_name == A"]

# clock gating check on the cmp_clk gate
# OpenSTA infers a gating check only where the gated clock reaches a register, and cmp_clk leaves
# through a port, so the check is stated as data checks. The gate passes the clock while clk is low,
# so the enable must settle before clk falls and hold until clk has risen at the gate.
set_data_check -fall_from $cmp_clk_gate_clock -to $cmp_clk_enable -setup 0
set_data_check -rise_from $cmp_clk_gate_clock -to $cmp_clk_enable -hold 0

# OpenSTA times a data check in zero cycles, so move setup to the next fall and hold back to the launch edge.
# It warns that the enable pin is not a valid endpoint, and still applies both.
set_multicycle_path -setup 1 -to $cmp_clk_enable
set_multicycle_path -hold -1 -to $cmp_clk_enable

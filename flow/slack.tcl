# slack of the routed trim_sar at one corner

foreach lib $::env(CORNER_LIBS) {
  read_liberty $lib
}
read_db $::env(FINAL_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# list what the constraints leave open
puts "begin check_setup"
check_setup -verbose
puts "end check_setup"

proc path_start {path_end} {
  return [get_full_name [[[$path_end path] start_path] pin]]
}

# The constraints state the cmp_clk gating check as data checks, so those ends are the gate's.
proc print_gating {kind path_end} {
  set clock_pin [get_full_name [[$path_end target_clk_path] pin]]
  puts "gating_${kind}_end [get_full_name [$path_end pin]] [sta::format_time [$path_end slack] 4] [path_start $path_end] $clock_pin"
}

# one line for each setup end, with its start
set latch_pins {}
foreach path_end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint] {
  set pin [$path_end pin]
  if { [$path_end is_data_check] } {
    print_gating setup $path_end
    continue
  }
  puts "setup_end [get_full_name $pin] [$path_end is_latch_check] [sta::format_time [$path_end slack] 4] [path_start $path_end]"
  if { [$path_end is_latch_check] } {
    lappend latch_pins $pin
  }
}

# A latch that borrows always shows zero slack, so print its full path to give the borrow.
# Take the pins first, because a report frees the path ends that find_timing_paths returned.
foreach pin $latch_pins {
  puts "begin latch [get_full_name $pin]"
  report_checks -path_delay max -to $pin -format full -digits 4
  puts "end latch"
}

# one line for each hold end, with its start
foreach path_end [find_timing_paths -path_delay min -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint] {
  if { [$path_end is_data_check] } {
    print_gating hold $path_end
    continue
  }
  puts "hold_end [get_full_name [$path_end pin]] [sta::format_time [$path_end slack] 4] [path_start $path_end]"
}

# worst paths for the log
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
puts "end of report"

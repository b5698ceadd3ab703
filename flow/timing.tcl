# one corner of the routed design, named by ODISYN_LIB, ODISYN_ODB, ODISYN_SPEF and ODISYN_SDC
read_liberty $::env(ODISYN_LIB)
read_db $::env(ODISYN_ODB)
read_spef $::env(ODISYN_SPEF)

set ::clock_tree_built 1
source $::env(ODISYN_SDC)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_parasitic_annotation
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# setup and hold of CODE and DEM at the block's pins, from their worst paths and their input delays
proc worst_code_slack {delay} {
  set worst ""
  foreach path_end [find_timing_paths -from [get_ports {CODE[*] DEM}] -path_delay $delay \
                      -group_path_count 100 -endpoint_path_count 1] {
    set slack [get_property $path_end slack]
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  return $worst
}
puts "code_setup_ns = [format %.4f [expr {$clk_period - $input_max - [worst_code_slack max]}]]"
puts "code_hold_ns = [format %.4f [expr {$input_min - [worst_code_slack min]}]]"

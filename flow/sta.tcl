# one corner a session, as sign-off times it. the derate is in the sdc
set corner $::env(STA_CORNER)
set results $::env(STA_RESULTS)

read_liberty $::env(STA_LIBERTY)
read_verilog $results/6_final.v
link_design insband_ctrl
read_sdc $::env(STA_SDC)
read_spef $results/6_final.spef

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -from [get_ports band] -to [get_ports lb_on] -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -from [get_ports band] -to [get_ports lb_on] -format full_clock_expanded -fields {slew cap}

proc path_slack {delay} {
  set paths [find_timing_paths -path_delay $delay -from [get_ports band] -to [get_ports lb_on]]
  if {[llength $paths] != 1} {
    return "none"
  }
  return [format %.4f [get_property [lindex $paths 0] slack]]
}

puts "sta $corner setup_slack_ns = [path_slack max]"
puts "sta $corner hold_slack_ns = [path_slack min]"
puts "sta $corner slew_violations = [sta::max_slew_violation_count]"
puts "sta $corner capacitance_violations = [sta::max_capacitance_violation_count]"

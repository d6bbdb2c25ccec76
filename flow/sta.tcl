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

set inputs {band ft}
set outputs {msw_on bk_on lft_on hft_on}

foreach delay {max min} {
  report_checks -path_delay $delay -from [get_ports $inputs] -to [get_ports $outputs] \
    -group_path_count 8 -format full_clock_expanded -fields {slew cap}
}

# every input and output pair, "none" where the netlist has no path
proc path_slack {delay from to} {
  set paths [find_timing_paths -path_delay $delay -from [get_ports $from] -to [get_ports $to]]
  if {[llength $paths] != 1} {
    return "none"
  }
  return [format %.4f [get_property [lindex $paths 0] slack]]
}

foreach from $inputs {
  foreach to $outputs {
    puts "sta $corner $from $to setup_slack_ns = [path_slack max $from $to]"
    puts "sta $corner $from $to hold_slack_ns = [path_slack min $from $to]"
  }
}
puts "sta $corner slew_violations = [sta::max_slew_violation_count]"
puts "sta $corner capacitance_violations = [sta::max_capacitance_violation_count]"

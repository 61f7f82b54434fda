# OpenSTA of the half-period path: prints the paths launched on fref falling and
# half_period_slack_ns = worst slack of those paths (setup, ss_100C_1v60, 5 % derate).
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design sta_top
read_sdc half_period.sdc
report_checks -path_delay max -fall_from [get_clocks fref] -format full_clock_expanded -digits 3
set ends [find_timing_paths -path_delay max -fall_from [get_clocks fref] -group_path_count 1]
if {[llength $ends] == 0} {
  puts "error: no path launched on the falling edge of fref"
  exit 1
}
set worst 1e9
foreach e $ends {
  set s [$e slack]
  if {$s < $worst} { set worst $s }
}
set fends [find_timing_paths -path_delay max -rise_from [get_clocks fref] -group_path_count 1]
set fworst 1e9
foreach e $fends {
  set s [$e slack]
  if {$s < $fworst} { set fworst $s }
}
report_checks -path_delay max -rise_from [get_clocks fref] -digits 3
puts [format "full_cycle_slack_ns = %.3f" [expr {1e9 * $fworst}]]
puts [format "half_period_slack_ns = %.3f" [expr {1e9 * $worst}]]
exit 0

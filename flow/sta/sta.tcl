# OpenSTA of the half-period path: prints the paths launched on fref falling and
#   half_period_slack_ns  worst slack of the paths launched on fref falling (capture to codes),
#   capture_slack_ns      worst slack of the analog inputs (cnt, pl, tcheck) into the capture flops,
#   full_cycle_slack_ns   worst slack of the paths launched by the rising-edge flops,
# setup, ss_100C_1v60, 5 % derate.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design sta_top
read_sdc half_period.sdc

proc worst {paths} {
  set w 1e9
  foreach p $paths {
    set s [$p slack]
    if {$s < $w} { set w $s }
  }
  return $w
}

report_checks -path_delay max -fall_from [get_clocks fref] -format full_clock_expanded -digits 3
# each search's paths are read before the next search (a search frees the last one's)
set ends [find_timing_paths -path_delay max -fall_from [get_clocks fref] -group_path_count 1]
if {[llength $ends] == 0} {
  puts "error: no path launched on the falling edge of fref"
  exit 1
}
set half [worst $ends]
set analog [get_ports {cnt[*] pl[*] tcheck}]
report_checks -path_delay max -from $analog -format full_clock_expanded -digits 3
set capture [worst [find_timing_paths -path_delay max -from $analog -group_path_count 1]]
set rising [all_registers -rise_clock fref -clock_pins]
report_checks -path_delay max -from $rising -digits 3
set full [worst [find_timing_paths -path_delay max -from $rising -group_path_count 1]]
puts [format "full_cycle_slack_ns = %.3f" [expr {1e9 * $full}]]
puts [format "capture_slack_ns = %.3f" [expr {1e9 * $capture}]]
puts [format "half_period_slack_ns = %.3f" [expr {1e9 * $half}]]
exit 0

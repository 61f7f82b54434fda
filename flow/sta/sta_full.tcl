# ==== sta_full.tcl: OpenSTA of the whole logic ================================================
# Prints full_cycle_slack_ns (rising launch to rising capture, and from the inputs other than
# rst_n), half_period_slack_ns (falling launch), capture_slack_ns (the inputs into the falling-edge
# capture flops, cnt at its arrival in the constraints) and reset_slack_ns. The reset net is one
# unbuffered net here (its buffer tree is the flow's), so its figure is printed but not taken.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design bamtune_logic
read_sdc half_period.sdc
proc worst {paths} {
  set w 1e9
  foreach p $paths { set s [$p slack]; if {$s < $w} { set w $s } }
  return $w
}
set data_in [delete_from_list [all_inputs] [get_ports {fref rst_n}]]
set rise_ck [all_registers -rise_clock fref -clock_pins]
set fall_ck [all_registers -fall_clock fref -clock_pins]
set rise_d  [all_registers -rise_clock fref -data_pins]
set fall_d  [all_registers -fall_clock fref -data_pins]
# slacks read at once: a path object does not outlive the next timing query
proc worst_of {args} { return [worst [eval find_timing_paths -path_delay max $args -group_path_count 1]] }
set wf   [worst_of -from $rise_ck -to $rise_d]
set wi   [worst_of -from $data_in -to $rise_d]
set wh   [worst_of -from $fall_ck]
set wc   [worst_of -from $data_in -to $fall_d]
set wr   [worst_of -from [get_ports rst_n]]
if {$wf >= 1e9 || $wh >= 1e9 || $wc >= 1e9} {
  puts "error: a path group is empty"
  exit 1
}
report_checks -path_delay max -from $rise_ck -to $rise_d -digits 3
report_checks -path_delay max -from $rise_ck -to $rise_d -format end -group_path_count 20 -digits 3
report_checks -path_delay max -from $data_in -to $rise_d -digits 3
report_checks -path_delay max -from $fall_ck -digits 3
report_checks -path_delay max -from $data_in -to $fall_d -digits 3
if {$wi < $wf} { set wf $wi }
puts [format "full_cycle_slack_ns = %.3f" [expr {1e9 * $wf}]]
puts [format "half_period_slack_ns = %.3f" [expr {1e9 * $wh}]]
puts [format "capture_slack_ns = %.3f" [expr {1e9 * $wc}]]
puts [format "reset_slack_ns = %.3f (unbuffered, not taken)" [expr {1e9 * $wr}]]
exit 0

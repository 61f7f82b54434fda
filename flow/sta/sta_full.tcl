# OpenSTA of the whole logic (an early look, not the flow): worst setup slack of the fref path
# group, ss_100C_1v60, 5 % derate. The reset net is unbuffered in this netlist (buffering is the
# flow's), so its recovery checks are reported but not taken as the figure.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design bamtune_logic
read_sdc half_period.sdc
report_checks -path_delay max -path_group fref -format end -group_path_count 5 -digits 3
report_checks -path_delay max -path_group fref -digits 3
report_worst_slack -max -digits 3
exit 0

# OpenSTA of cal_fit alone (an early look, not the flow): worst setup slack between its flip-flops,
# fref 20 ns, ss_100C_1v60, 5 % derate. The reset net is unbuffered in this netlist (buffering is the
# flow's), so paths from rst_n are left out of the figure.
read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design cal_fit
read_sdc half_period.sdc
report_checks -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins] -digits 3
exit 0

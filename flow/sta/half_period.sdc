# Half-period path of bamtune (O5, S2): fref 50 MHz, 5 % derate. The capture flops are negedge and
# the code flops posedge, so the falling-to-rising paths get half a period (10 ns) by themselves.
# Liberty: sky130_fd_sc_hd__ss_100C_1v60, the slowest view at or below the 1.71 V supply; the kit
# has no 125 C Liberty, so 100 C stands for the hot end here.
create_clock -name fref -period 20.0 [get_ports fref]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_input_delay 0.0 -clock fref [delete_from_list [all_inputs] [get_ports fref]]

# The analog boundary, timed from the fref rising edge at which it samples the ring. The count is
# latched by refref, 2.5 output periods and a latch delay after fref rises, and settles about
# 9.7 ns after it at 295 MHz (the calibration's points reach about 277 MHz, where it comes later;
# this arrival is the 295 MHz one). The capture flops take it on
# fref falling, 10 ns after the rise, so the count's arrival leaves those flops 0.3 ns less their
# setup time. The latches (pl) and the tcheck sampler resolve within 5 ns of fref rising at ss.
set analog_cnt [get_ports -quiet {cnt[*]}]
set analog_pl  [get_ports -quiet {pl[*] tcheck}]
if {[llength $analog_cnt] > 0} { set_input_delay 9.7 -clock fref $analog_cnt }
if {[llength $analog_pl] > 0}  { set_input_delay 5.0 -clock fref $analog_pl }

set_output_delay 0.0 -clock fref [all_outputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports fref]]

# Synthesis of the half-period path (sta_top) onto sky130_fd_sc_hd at ss_100C_1v60 (yosys -c).
# flow/sta/Makefile sets LIB (Liberty), RTL (the rtl directory), OUT (netlist), FAST_PS (abc's target for
# the kept half-period modules, *_fast) and TARGET_PS (for the rest).
yosys -import
set lib $::env(LIB)
set rtl $::env(RTL)
read_slang --keep-hierarchy -I $rtl $rtl/phase_detect.sv $rtl/loop_filter.sv $rtl/code_map.sv sta_top.sv --top sta_top
hierarchy -check -top sta_top
synth -top sta_top -flatten -noalumacc -noabc
dfflibmap -liberty $lib
foreach {sel ps} [list *_fast* $::env(FAST_PS) sta_top $::env(TARGET_PS)] {
  abc -liberty $lib -constr abc.constr -D $ps -dont_use *lpflow* -dont_use *probe* -script "+strash;dch;map,-D,$ps;buffer,-p;upsize,-D,$ps;dnsize,-D,$ps" $sel
}
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $lib
write_verilog -noattr -noexpr $::env(OUT)

# Synthesis of the half-period path (sta_top) onto sky130_fd_sc_hd at ss_100C_1v60 (yosys -c).
# flow/sta/Makefile sets LIB (Liberty), RTL (the rtl directory), OUT (netlist) and TARGET_PS.
yosys -import
set lib $::env(LIB)
set rtl $::env(RTL)
read_slang --keep-hierarchy -I $rtl $rtl/phase_detect.sv $rtl/loop_filter.sv $rtl/code_map.sv sta_top.sv --top sta_top
hierarchy -check -top sta_top
synth -top sta_top -flatten -noalumacc -noabc
dfflibmap -liberty $lib
abc -liberty $lib -constr abc.constr -D $::env(TARGET_PS) -dont_use *lpflow* -dont_use *probe* -script "+strash;dch;map,-D,$::env(TARGET_PS);buffer,-p;upsize,-D,$::env(TARGET_PS);dnsize,-D,$::env(TARGET_PS)"
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $lib
write_verilog -noattr -noexpr $::env(OUT)

# Synthesis of the whole logic (bamtune_logic) onto sky130_fd_sc_hd at ss_100C_1v60 (yosys -c),
# the same recipe as synth.tcl but with abc mapping alone ("buffer -p" and "upsize" stop on a dangling
# node in this netlist): an early look at the whole logic before the flow.
yosys -import
set lib $::env(LIB)
set rtl $::env(RTL)
read_slang --keep-hierarchy -I $rtl $rtl/bamtune_logic.sv $rtl/regs.sv $rtl/sequencer.sv $rtl/calib.sv \
  $rtl/cal_fit.sv $rtl/tcpc.sv \
  $rtl/phase_detect.sv $rtl/loop_filter.sv $rtl/code_map.sv $rtl/lock_detect.sv --top bamtune_logic
hierarchy -check -top bamtune_logic
synth -top bamtune_logic -flatten -noalumacc -noabc
dfflibmap -liberty $lib
abc -liberty $lib -constr abc.constr -D $::env(TARGET_PS) -dont_use *lpflow* -dont_use *probe* -script "+strash;dch;map,-D,$::env(TARGET_PS)"
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $lib
write_verilog -noattr -noexpr $::env(OUT)

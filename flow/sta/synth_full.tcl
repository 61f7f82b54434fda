# ==== synth_full.tcl: the whole logic onto sky130_fd_sc_hd (yosys -c) ===========================
# flow/sta/Makefile sets LIB, RTL, OUT and TARGET_PS.
yosys -import
set lib $::env(LIB)
set rtl $::env(RTL)
read_slang --keep-hierarchy -I $rtl $rtl/bamtune_logic.sv $rtl/regs.sv $rtl/sequencer.sv $rtl/calib.sv \
  $rtl/cal_fit.sv $rtl/tcpc.sv \
  $rtl/phase_detect.sv $rtl/loop_filter.sv $rtl/code_map.sv $rtl/lock_detect.sv --top bamtune_logic
hierarchy -check -top bamtune_logic
# blocks kept apart (area by block); wide adders as Han-Carlson prefix adders
synth -top bamtune_logic -run begin:fine
techmap -map +/choices/han-carlson.v
synth -top bamtune_logic -run fine: -noabc
dfflibmap -liberty $lib
# abc's "buffer" stops on a node without fanout in tcpc unless "topo" orders the network first
abc -liberty $lib -constr abc.constr -D $::env(TARGET_PS) -dont_use *lpflow* -dont_use *probe* -script "+strash;dch;map,-D,$::env(TARGET_PS);topo;buffer;upsize,-D,$::env(TARGET_PS);dnsize,-D,$::env(TARGET_PS)"
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $lib
write_verilog -noattr -noexpr $::env(OUT)

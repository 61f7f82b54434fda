# ==== synth_full.tcl: the whole logic onto sky130_fd_sc_hd (yosys -c) ===========================
# flow/sta/Makefile sets LIB, RTL, OUT and abc's targets FAST_PS, TARGET_PS, MID_PS and SLOW_PS.
yosys -import
set lib $::env(LIB)
set rtl $::env(RTL)
read_slang --keep-hierarchy -I $rtl $rtl/bamtune_logic.sv $rtl/regs.sv $rtl/sequencer.sv $rtl/calib.sv \
  $rtl/cal_fit.sv $rtl/tcpc.sv \
  $rtl/phase_detect.sv $rtl/loop_filter.sv $rtl/code_map.sv $rtl/lock_detect.sv --top bamtune_logic
hierarchy -check -top bamtune_logic
# blocks kept apart (area by block); wide adders as Han-Carlson prefix adders
synth -top bamtune_logic -run begin:fine
techmap -map +/techmap.v -map +/choices/han-carlson.v
synth -top bamtune_logic -run fine: -noabc
dfflibmap -liberty $lib
# abc by block: the half period's kept modules for depth alone (FAST_PS), the filter's blocks and
# the sequencer and registers that drive them at the half period's target (TARGET_PS), tcpc (its
# divide's four digits a cycle) at MID_PS, the rest at the full cycle's (SLOW_PS). abc's "buffer"
# stops on a node without fanout in tcpc unless "topo" orders the network first.
foreach {sel ps} [list *_fast* $::env(FAST_PS) \
                  {phase_detect* loop_filter* code_map* sequencer* regs* lock_detect*} $::env(TARGET_PS) \
                  {tcpc*} $::env(MID_PS) {cal_fit* calib* bamtune_logic} $::env(SLOW_PS)] {
  abc -liberty $lib -constr abc.constr -D $ps -dont_use *lpflow* -dont_use *probe* -script "+strash;dch;map,-D,$ps;topo;buffer;upsize,-D,$ps;dnsize,-D,$ps" {*}$sel
}
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $lib
write_verilog -noattr -noexpr $::env(OUT)

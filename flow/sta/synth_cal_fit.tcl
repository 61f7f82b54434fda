# Synthesis of the calibration's fit unit (cal_fit) alone onto sky130_fd_sc_hd at ss_100C_1v60
# (yosys -c): its one wide adder (106 bits) mapped as a Han-Carlson prefix adder (yosys's
# choices/han-carlson.v for the $lcu carry cells) instead of the default ripple chain, then abc for
# delay with buffering and sizing. An early look at its full-cycle paths and its size; not the flow.
yosys -import
set lib $::env(LIB)
set rtl $::env(RTL)
read_slang $rtl/cal_fit.sv --top cal_fit
hierarchy -check -top cal_fit
synth -top cal_fit -flatten -run begin:fine
techmap -map +/techmap.v -map +/choices/han-carlson.v
synth -top cal_fit -flatten -run fine: -noabc
dfflibmap -liberty $lib
abc -liberty $lib -constr abc.constr -D $::env(TARGET_PS) -dont_use *lpflow* -dont_use *probe* -script "+strash;dch;map,-D,$::env(TARGET_PS);buffer,-p;upsize,-D,$::env(TARGET_PS);dnsize,-D,$::env(TARGET_PS)"
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $lib
write_verilog -noattr -noexpr $::env(OUT)

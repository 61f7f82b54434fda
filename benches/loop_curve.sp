* bamtune loop curve body: the loop's analog level at one held code, for the model's curve.
* Written by benches/gen_loop.py; edit that, not this. model/agreement.py puts the corner's header,
* the cells' netlist, the analog level and the kit driver cells above it, and below it one source
* q_<line> a code line at the code's level, the simulator options and .tran. The same level,
* reference, drivers, loads and time step as the loop bench, without the logic: the code is held
* from its own DC operating point, as the loop starts (design review S6).

* ---- supplies: vdd feeds the IP, vdig the logic's output drivers and the reference buffer ----
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}
Vss vss 0 0

* ---- reference: 50 MHz from a real source through a kit buffer ----
Vref fref_src 0 PULSE(0 {vdd} 2n 150p 150p 9.85n 20n)
Xfrefbuf fref_src vss vss vdig vdig fref sky130_fd_sc_hd__buf_4
Cw_fref fref vss 20f $ wire estimate: the reference line across the phase converter

* ---- enable from a kit tie cell ----
Xtie vss vss vdig vdig en en_lo sky130_fd_sc_hd__conb_1

* ---- the IP ----
Xdut vdd vss en fref u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 tcheck clk_adc bamtune_analog
Cadc clk_adc vss 300f $ the ADC clock pin and its wire, the load the outbuf is specified into

* ---- the logic's code drivers: each code bit leaves a logic register through its output
* resistance (about 2 kohm, that of a sky130_fd_sc_hd__buf_1 pull-up), with the register's
* 60 ps edges. The 18 lines switch a few times a microsecond, so a resistor stands for each
* driver cell here and keeps some 70 transistors out of the loop's matrix. ----
Rd_u0 q_u0 u0 2k
Rd_u1 q_u1 u1 2k
Rd_u2 q_u2 u2 2k
Rd_u3 q_u3 u3 2k
Rd_u4 q_u4 u4 2k
Rd_u5 q_u5 u5 2k
Rd_u6 q_u6 u6 2k
Rd_cb0 q_cb0 cb0 2k
Rd_cb1 q_cb1 cb1 2k
Rd_cb2 q_cb2 cb2 2k
Rd_fine0 q_fine0 fine0 2k
Rd_fine1 q_fine1 fine1 2k
Rd_fine2 q_fine2 fine2 2k
Rd_fine3 q_fine3 fine3 2k
Rd_fine4 q_fine4 fine4 2k
Rd_fine5 q_fine5 fine5 2k
Rd_fine6 q_fine6 fine6 2k
Rd_fine7 q_fine7 fine7 2k

* ---- start: a kick on ring node p0, named as the dco level calls it (an .ic on a node inside the
* ring's own subcircuit is ignored by ngspice: design review R9) ----
.ic v(xdut.xdco.p0)=0

* ---- the record: the samplers' driven clock (pc's ck) is their instant, where the loop reads the phase ----
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(fref) v(xdut.xpc.ck) v(xdut.ls0) v(xdut.ls6) v(xdut.xdco.vbp) v(xdut.xdco.xdac.vcas)
run
rusage all
wrdata curve.dat v(fref) v(xdut.xpc.ck) v(xdut.ls0) v(xdut.ls6) v(xdut.xdco.vbp) v(xdut.xdco.xdac.vcas)
.endc

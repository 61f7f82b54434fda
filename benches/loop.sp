* bamtune loop bench body: the whole loop on transistors, the logic co-simulated in Icarus.
* Written by benches/gen_loop.py; edit that, not this. model/run.py puts the corner's header (kit
* models, .temp, .param vdd), the cells' netlist, the analog level and the kit driver cells above
* it, and below it an .ic on each code line at the start word's codes (the DC operating point with
* the preset codes, design review R3), the simulator options and .tran, and compiles
* bamtune_cosim.vvp into the run folder.
*
* Time step (model/run.py): trap with ngspice's local-error control and at most 33 ps, 50 steps an
* output period at 600 MHz; a 60 ps step pulled the ring's period onto whole numbers of steps
* ("Design failures"). The fit run uses the same settings at 25 ps (50 a period at 800 MHz).
* The logic's outputs leave d_cosim in one port of 21 bits (rtl/bamtune_cosim.sv): the Icarus shim
* passes no more than 32 bits a port, and a wider one stalls the run or leaves the outputs 0.
* Every analog block is transistors. The reference and the codes reach the IP through kit standard
* cells (real edges and source impedance): the bridges stand for the logic's own output registers
* and input pins, and no ideal element sits in or between the IP's blocks.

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

* ---- the logic's clock: the reference as the SoC's clock tree brings it to the logic, an edge at
* fixed times, 280 ps after the reference source's edge starts (where the IP's buffered fref
* crosses vdd/2 at tt). Fixed times, not a crossing of an analog node, because d_cosim cannot
* abandon a time step: taken from fref, the logic clocked on a step that ngspice then rejected at
* five of 30 rising edges in 600 ns (a time reversal of the Icarus shim, design review R2). The
* logic captures the phase data on its falling edge, 10 ns after the samplers, and its codes act
* through the DAC over nanoseconds, so tens of ps between this edge and fref's crossing at other
* corners move nothing it computes. ----
Vlclk lclk 0 PULSE(0 {vdd} 2.28n 10p 10p 9.99n 20n)
Rlclk lclk 0 1meg
Aclk [lclk] [d_fref] logic_in

* ---- the logic's data inputs: the IP's outputs sampled at vdd/2; outputs from its registers ----
Ain [tcheck pl11 pl10 pl9 pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0] [d_tcheck d_pl11 d_pl10 d_pl9 d_pl8 d_pl7 d_pl6 d_pl5 d_pl4 d_pl3 d_pl2 d_pl1 d_pl0 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
Alogic [d_fref d_tcheck d_pl11 d_pl10 d_pl9 d_pl8 d_pl7 d_pl6 d_pl5 d_pl4 d_pl3 d_pl2 d_pl1 d_pl0 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0] [d_pre d_lol d_lock d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_u0 d_cb2 d_cb1 d_cb0] logic
.model logic d_cosim simulation="ivlng" sim_args=["bamtune_cosim.vvp"] delay=20e-12
Aout [d_pre d_lol d_lock d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1 d_u0 d_cb2 d_cb1 d_cb0] [q_pre q_lol q_lock q_fine7 q_fine6 q_fine5 q_fine4 q_fine3 q_fine2 q_fine1 q_fine0 q_u6 q_u5 q_u4 q_u3 q_u2 q_u1 q_u0 q_cb2 q_cb1 q_cb0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=60p t_fall=60p)
Clock_mon q_lock vss 1f
Clol_mon q_lol vss 1f
Cpre_mon q_pre vss 1f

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
save v(fref) v(lclk) v(xdut.xpc.ck) v(xdut.ls0) v(clk_adc) i(vdd) i(vdig) v(q_lock) v(q_pre) v(xdut.ls1) v(xdut.ls2) v(xdut.ls3) v(xdut.ls4) v(xdut.ls5) v(xdut.ls6) v(xdut.ls7) v(xdut.ls8) v(xdut.ls9) v(xdut.ls10) v(xdut.ls11) v(pl0) v(pl1) v(pl2) v(pl3) v(pl4) v(pl5) v(pl6) v(pl7) v(pl8) v(pl9) v(pl10) v(pl11) v(q_u0) v(q_u1) v(q_u2) v(q_u3) v(q_u4) v(q_u5) v(q_u6) v(q_cb0) v(q_cb1) v(q_cb2) v(q_fine0) v(q_fine1) v(q_fine2) v(q_fine3) v(q_fine4) v(q_fine5) v(q_fine6) v(q_fine7) v(xdut.xdco.vbp) v(xdut.xdco.xdac.vcas) v(tcheck) v(xdut.xpc.bl0) v(xdut.xpc.bl1) v(xdut.xpc.bl2) v(xdut.xpc.bl3) v(xdut.xpc.bl4) v(xdut.xpc.bl5) v(xdut.xpc.bl6) v(xdut.xpc.bl7) v(xdut.xpc.bl8) v(xdut.xpc.bl9) v(xdut.xpc.bl10) v(xdut.xpc.bl11)
run
rusage all
wrdata loop.dat v(fref) v(lclk) v(xdut.xpc.ck) v(xdut.ls0) v(clk_adc) i(vdd) i(vdig) v(q_lock) v(q_pre) v(xdut.ls1) v(xdut.ls2) v(xdut.ls3) v(xdut.ls4) v(xdut.ls5) v(xdut.ls6) v(xdut.ls7) v(xdut.ls8) v(xdut.ls9) v(xdut.ls10) v(xdut.ls11) v(pl0) v(pl1) v(pl2) v(pl3) v(pl4) v(pl5) v(pl6) v(pl7) v(pl8) v(pl9) v(pl10) v(pl11) v(q_u0) v(q_u1) v(q_u2) v(q_u3) v(q_u4) v(q_u5) v(q_u6) v(q_cb0) v(q_cb1) v(q_cb2) v(q_fine0) v(q_fine1) v(q_fine2) v(q_fine3) v(q_fine4) v(q_fine5) v(q_fine6) v(q_fine7) v(xdut.xdco.vbp) v(xdut.xdco.xdac.vcas) v(tcheck) v(xdut.xpc.bl0) v(xdut.xpc.bl1) v(xdut.xpc.bl2) v(xdut.xpc.bl3) v(xdut.xpc.bl4) v(xdut.xpc.bl5) v(xdut.xpc.bl6) v(xdut.xpc.bl7) v(xdut.xpc.bl8) v(xdut.xpc.bl9) v(xdut.xpc.bl10) v(xdut.xpc.bl11)
.endc

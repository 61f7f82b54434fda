* bamtune loop bench body: the whole loop on transistors, the logic co-simulated in Icarus.
* Written by benches/gen_loop.py; edit that, not this. model/run.py puts the corner's header (kit
* models, .temp, .param vdd), the cells' netlist, the levels, the kit driver cells and
* .param tstop above it, and compiles bamtune_cosim.vvp into the run folder.
*
* Time step: trap with ngspice's local-error control (trtol 7, not the 1 it sets for XSPICE
* devices unless xtrtol says otherwise) and at most 60 ps, about 28 steps an output period at
* 600 MHz: the loop's figures are a phase within one step (139 ps), a spur and a mean power, and
* 25 ps steps took the run past its time budget (docs/failures.md). The fit run uses the same.
* The logic's outputs leave d_cosim in ports of at most 32 bits (rtl/bamtune_cosim.sv): the Icarus
* shim passes no more than 32 bits a port, and a wider one stalls the run or leaves the outputs 0.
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
Xdut vdd vss en fref therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 tcheck clk_adc bamtune_analog
Cadc clk_adc vss 300f $ the ADC clock pin and its wire, the load the outbuf is specified into

* ---- the logic: inputs sampled at vdd/2, outputs from the logic's registers ----
Ain [fref tcheck pl11 pl10 pl9 pl8 pl7 pl6 pl5 pl4 pl3 pl2 pl1 pl0 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0] [d_fref d_tcheck d_pl11 d_pl10 d_pl9 d_pl8 d_pl7 d_pl6 d_pl5 d_pl4 d_pl3 d_pl2 d_pl1 d_pl0 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
Alogic [d_fref d_tcheck d_pl11 d_pl10 d_pl9 d_pl8 d_pl7 d_pl6 d_pl5 d_pl4 d_pl3 d_pl2 d_pl1 d_pl0 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0] [d_pre d_lol d_lock d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_therm62 d_therm61 d_therm60 d_therm59 d_therm58 d_therm57 d_therm56 d_therm55 d_therm54 d_therm53 d_therm52 d_therm51 d_therm50 d_therm49 d_therm48 d_therm47 d_therm46 d_therm45 d_therm44 d_therm43 d_therm42 d_therm41 d_therm40 d_therm39 d_therm38 d_therm37 d_therm36 d_therm35 d_therm34 d_therm33 d_therm32 d_therm31 d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23 d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0] logic
.model logic d_cosim simulation="ivlng" sim_args=["bamtune_cosim.vvp"] delay=20e-12
Aout [d_pre d_lol d_lock d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_therm62 d_therm61 d_therm60 d_therm59 d_therm58 d_therm57 d_therm56 d_therm55 d_therm54 d_therm53 d_therm52 d_therm51 d_therm50 d_therm49 d_therm48 d_therm47 d_therm46 d_therm45 d_therm44 d_therm43 d_therm42 d_therm41 d_therm40 d_therm39 d_therm38 d_therm37 d_therm36 d_therm35 d_therm34 d_therm33 d_therm32 d_therm31 d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23 d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13 d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0] [q_pre q_lol q_lock q_fine7 q_fine6 q_fine5 q_fine4 q_fine3 q_fine2 q_fine1 q_fine0 q_therm62 q_therm61 q_therm60 q_therm59 q_therm58 q_therm57 q_therm56 q_therm55 q_therm54 q_therm53 q_therm52 q_therm51 q_therm50 q_therm49 q_therm48 q_therm47 q_therm46 q_therm45 q_therm44 q_therm43 q_therm42 q_therm41 q_therm40 q_therm39 q_therm38 q_therm37 q_therm36 q_therm35 q_therm34 q_therm33 q_therm32 q_therm31 q_therm30 q_therm29 q_therm28 q_therm27 q_therm26 q_therm25 q_therm24 q_therm23 q_therm22 q_therm21 q_therm20 q_therm19 q_therm18 q_therm17 q_therm16 q_therm15 q_therm14 q_therm13 q_therm12 q_therm11 q_therm10 q_therm9 q_therm8 q_therm7 q_therm6 q_therm5 q_therm4 q_therm3 q_therm2 q_therm1 q_therm0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=60p t_fall=60p)
Clock_mon q_lock vss 1f
Clol_mon q_lol vss 1f
Cpre_mon q_pre vss 1f

* ---- the logic's code drivers: each code bit leaves a logic register through its output
* resistance (about 2 kohm, that of a sky130_fd_sc_hd__buf_1 pull-up), with the register's
* 60 ps edges. The 71 lines switch a few times a microsecond, so a resistor stands for each
* driver cell here and keeps some 280 transistors out of the loop's matrix. ----
Rd_therm0 q_therm0 therm0 2k
Rd_therm1 q_therm1 therm1 2k
Rd_therm2 q_therm2 therm2 2k
Rd_therm3 q_therm3 therm3 2k
Rd_therm4 q_therm4 therm4 2k
Rd_therm5 q_therm5 therm5 2k
Rd_therm6 q_therm6 therm6 2k
Rd_therm7 q_therm7 therm7 2k
Rd_therm8 q_therm8 therm8 2k
Rd_therm9 q_therm9 therm9 2k
Rd_therm10 q_therm10 therm10 2k
Rd_therm11 q_therm11 therm11 2k
Rd_therm12 q_therm12 therm12 2k
Rd_therm13 q_therm13 therm13 2k
Rd_therm14 q_therm14 therm14 2k
Rd_therm15 q_therm15 therm15 2k
Rd_therm16 q_therm16 therm16 2k
Rd_therm17 q_therm17 therm17 2k
Rd_therm18 q_therm18 therm18 2k
Rd_therm19 q_therm19 therm19 2k
Rd_therm20 q_therm20 therm20 2k
Rd_therm21 q_therm21 therm21 2k
Rd_therm22 q_therm22 therm22 2k
Rd_therm23 q_therm23 therm23 2k
Rd_therm24 q_therm24 therm24 2k
Rd_therm25 q_therm25 therm25 2k
Rd_therm26 q_therm26 therm26 2k
Rd_therm27 q_therm27 therm27 2k
Rd_therm28 q_therm28 therm28 2k
Rd_therm29 q_therm29 therm29 2k
Rd_therm30 q_therm30 therm30 2k
Rd_therm31 q_therm31 therm31 2k
Rd_therm32 q_therm32 therm32 2k
Rd_therm33 q_therm33 therm33 2k
Rd_therm34 q_therm34 therm34 2k
Rd_therm35 q_therm35 therm35 2k
Rd_therm36 q_therm36 therm36 2k
Rd_therm37 q_therm37 therm37 2k
Rd_therm38 q_therm38 therm38 2k
Rd_therm39 q_therm39 therm39 2k
Rd_therm40 q_therm40 therm40 2k
Rd_therm41 q_therm41 therm41 2k
Rd_therm42 q_therm42 therm42 2k
Rd_therm43 q_therm43 therm43 2k
Rd_therm44 q_therm44 therm44 2k
Rd_therm45 q_therm45 therm45 2k
Rd_therm46 q_therm46 therm46 2k
Rd_therm47 q_therm47 therm47 2k
Rd_therm48 q_therm48 therm48 2k
Rd_therm49 q_therm49 therm49 2k
Rd_therm50 q_therm50 therm50 2k
Rd_therm51 q_therm51 therm51 2k
Rd_therm52 q_therm52 therm52 2k
Rd_therm53 q_therm53 therm53 2k
Rd_therm54 q_therm54 therm54 2k
Rd_therm55 q_therm55 therm55 2k
Rd_therm56 q_therm56 therm56 2k
Rd_therm57 q_therm57 therm57 2k
Rd_therm58 q_therm58 therm58 2k
Rd_therm59 q_therm59 therm59 2k
Rd_therm60 q_therm60 therm60 2k
Rd_therm61 q_therm61 therm61 2k
Rd_therm62 q_therm62 therm62 2k
Rd_fine0 q_fine0 fine0 2k
Rd_fine1 q_fine1 fine1 2k
Rd_fine2 q_fine2 fine2 2k
Rd_fine3 q_fine3 fine3 2k
Rd_fine4 q_fine4 fine4 2k
Rd_fine5 q_fine5 fine5 2k
Rd_fine6 q_fine6 fine6 2k
Rd_fine7 q_fine7 fine7 2k

.ic v(xdut.xdco.xring.p0)=0
.options method=trap klu xtrtol=7
.tran 20p {tstop} 0 60p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(fref) v(xdut.ls0) v(clk_adc) i(vdd) i(vdig) v(q_lock) v(q_pre)
run
wrdata loop.dat v(fref) v(xdut.ls0) v(clk_adc) i(vdd) i(vdig) v(q_lock) v(q_pre)
.endc


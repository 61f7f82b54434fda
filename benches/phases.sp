* ---------------------------------------------------------------------------------------------
* phases: the dco level with the loop's line loads
* ---------------------------------------------------------------------------------------------
* The fixed part of the phases bench; model/phases.py puts the corner's header, the cells'
* netlist, the levels, the kit driver cells above it, and below it the code lines' sources, the
* simulator options and the analyses.
* Each sampled line ls[k] carries what bamtune_analog gives it: its isolating stage in the real
* phase converter (pc, clocked at 50 MHz through pc_clkdrv; the stage's output xpc.bl[k] drives two
* latch inputs and is recorded), 3 fF in pc and a 9 fF route. The second
* outputs carry their real gates: lt0, lt3 and lt9 the edge detector (its tcheck sampler, its ls0
* inverters and the chain clocks), lt0 also the counter's first two stages, lsadc the ADC clock
* buffer into its 300 fF pin; the other eight their ocload inside the dco level.

* ---- supplies ----
Vdd vdd 0 {vdd}
Vss vss 0 0
Ren vdd en 2k

* ---- reference: 50 MHz from a real source through a kit buffer, as in the loop bench ----
Vref fref_src 0 PULSE(0 {vdd} 2n 150p 150p 9.85n 20n)
Xfrefbuf fref_src vss vss vdd vdd fref sky130_fd_sc_hd__buf_4
Cw_fref fref vss 20f

* ---- the oscillator ----
Xdut vdd vss en u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 lt0 lt3 lt9 lsadc dco

* ---- the sampled lines' loads: the phase converter and the phase bus routes ----
Xpc vdd vss fref ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11
+ pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 pc
Cw_ls0 ls0 vss 9f
Cw_ls1 ls1 vss 9f
Cw_ls2 ls2 vss 9f
Cw_ls3 ls3 vss 9f
Cw_ls4 ls4 vss 9f
Cw_ls5 ls5 vss 9f
Cw_ls6 ls6 vss 9f
Cw_ls7 ls7 vss 9f
Cw_ls8 ls8 vss 9f
Cw_ls9 ls9 vss 9f
Cw_ls10 ls10 vss 9f
Cw_ls11 ls11 vss 9f
Cw_pl0 pl0 vss 10f
Cw_pl1 pl1 vss 10f
Cw_pl2 pl2 vss 10f
Cw_pl3 pl3 vss 10f
Cw_pl4 pl4 vss 10f
Cw_pl5 pl5 vss 10f
Cw_pl6 pl6 vss 10f
Cw_pl7 pl7 vss 10f
Cw_pl8 pl8 vss 10f
Cw_pl9 pl9 vss 10f
Cw_pl10 pl10 vss 10f
Cw_pl11 pl11 vss 10f

* ---- the taps' loads: the edge detector whole, the counter's first two stages, the ADC clock ----
Xed vdd vss fref lt0 lt3 lt9 refref tcheck edge_det
Xt0 vdd vss lt0 w0 w0 counter_tspc
Xt1 vdd vss w0 w1 w1 counter_tspc
Cw_w0 w0 vss 2f
Cw_w1 w1 vss 2f
Xob vdd vss lsadc clk_adc outbuf
Cadc clk_adc vss 300f
Cw_lt0 lt0 vss 9f
Cw_lt3 lt3 vss 9f
Cw_lt9 lt9 vss 9f
Cw_lsadc lsadc vss 9f
Cw_refref refref vss 5f
Cw_tcheck tcheck vss 10f

* ---- start: a kick on ring node p0, named as the dco level calls it (R9) ----
.ic v(xdut.p0)=0

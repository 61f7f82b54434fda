* ---------------------------------------------------------------------------------------------
* aperture: the phase converter's decision instant on the loop's lines
* ---------------------------------------------------------------------------------------------
* The fixed part of the aperture deck; model/aperture.py puts the corner's header, the cells'
* netlist, the pc level and the kit driver cells above it, and below it .param tref, each line
* driver's input source (the pair crossings it places), the simulator options and the record.
* The reference is the loop bench's, at its period tref. The drivers' edges are sharper than the
* shifters': the deck's instant holds where the latches' own inputs cross, not where the lines do.

* ---- supplies ----
Vdd vdd 0 {vdd}
Vss vss 0 0

* ---- reference: a real source through a kit buffer, as in the loop bench ----
Vref fref_src 0 PULSE(0 {vdd} 2n 150p 150p {tref/2-150p} {tref})
Xfrefbuf fref_src vss vss vdd vdd fref sky130_fd_sc_hd__buf_4
Cw_fref fref vss 20f $ the loop bench's wire estimate

* ---- the phase converter (its isolating stages' outputs bl[k] are read as xpc.bl[k]) ----
Xpc vdd vss fref ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11
+ pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 pc

* ---- line drivers: a copy of the level shifter's output inverter, its input xa[k] a source ----
.subckt aperture_lsout vdd vss xa out
XMO1 out xa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ lvlshift's XMO1
XMO2 out xa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.15 nf=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 m=1  $ lvlshift's XMO2
Cw_out out vss 1f  $ lvlshift's Cw_out
.ends aperture_lsout
Xd0 vdd vss xa0 ls0 aperture_lsout
Xd1 vdd vss xa1 ls1 aperture_lsout
Xd2 vdd vss xa2 ls2 aperture_lsout
Xd3 vdd vss xa3 ls3 aperture_lsout
Xd4 vdd vss xa4 ls4 aperture_lsout
Xd5 vdd vss xa5 ls5 aperture_lsout
Xd6 vdd vss xa6 ls6 aperture_lsout
Xd7 vdd vss xa7 ls7 aperture_lsout
Xd8 vdd vss xa8 ls8 aperture_lsout
Xd9 vdd vss xa9 ls9 aperture_lsout
Xd10 vdd vss xa10 ls10 aperture_lsout
Xd11 vdd vss xa11 ls11 aperture_lsout

* ---- line loads as in the loop: bamtune_analog's route (9 fF) and dco's (2 fF) ----
Cr_ls0 ls0 vss 9f
Cr_ls1 ls1 vss 9f
Cr_ls2 ls2 vss 9f
Cr_ls3 ls3 vss 9f
Cr_ls4 ls4 vss 9f
Cr_ls5 ls5 vss 9f
Cr_ls6 ls6 vss 9f
Cr_ls7 ls7 vss 9f
Cr_ls8 ls8 vss 9f
Cr_ls9 ls9 vss 9f
Cr_ls10 ls10 vss 9f
Cr_ls11 ls11 vss 9f
Cd_ls0 ls0 vss 2f
Cd_ls1 ls1 vss 2f
Cd_ls2 ls2 vss 2f
Cd_ls3 ls3 vss 2f
Cd_ls4 ls4 vss 2f
Cd_ls5 ls5 vss 2f
Cd_ls6 ls6 vss 2f
Cd_ls7 ls7 vss 2f
Cd_ls8 ls8 vss 2f
Cd_ls9 ls9 vss 2f
Cd_ls10 ls10 vss 2f
Cd_ls11 ls11 vss 2f

* ---- the code lines' routes, as bamtune_analog's ----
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

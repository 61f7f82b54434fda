* ---------------------------------------------------------------------------------------------
* ring_lines.sp: ring, twelve shifters and their loop loads, shared by benches
* ---------------------------------------------------------------------------------------------
* Included by benches/lvlshift.sp and benches/outbuf.sp after their cells and levels (ring,
* lvlshift, ocload, pc and the kit's sky130_fd_sc_hd); includes nothing itself, so that a bench
* runner's cell swap sees every include in the deck. The deck supplies: vdd (mirror, second-output
* loads, phase converter), vls (the twelve shifters alone), vdig (the reference buffer), vss, and
* the mirror's feed (Iref into dg) and vring's route (Cw_vring).
* Second outputs: lsadc is shifter 6's (the dco level's ADC clock tap), loaded by each deck;
* the other eleven carry a copy of the ADC clock buffer's input (ocload).

* ring current: 1600 mirror units like the DAC's from a diode of 160 carrying iref
XMD dg dg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=160 m=160
XMS vring dg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1600 m=1600
Cw_dg dg vss 5f
Xring vring vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 ring

* twelve shifters, inputs as in the dco level, so that every ring node drives its two shifter gates
Xls0 vls vss vring p0 n0 ls0 lc0 lvlshift
Xls1 vls vss vring n1 p1 ls1 lc1 lvlshift
Xls2 vls vss vring p2 n2 ls2 lc2 lvlshift
Xls3 vls vss vring n3 p3 ls3 lc3 lvlshift
Xls4 vls vss vring p4 n4 ls4 lc4 lvlshift
Xls5 vls vss vring n5 p5 ls5 lc5 lvlshift
Xls6 vls vss vring n0 p0 ls6 lsadc lvlshift
Xls7 vls vss vring p1 n1 ls7 lc7 lvlshift
Xls8 vls vss vring n2 p2 ls8 lc8 lvlshift
Xls9 vls vss vring p3 n3 ls9 lc9 lvlshift
Xls10 vls vss vring n4 p4 ls10 lc10 lvlshift
Xls11 vls vss vring p5 n5 ls11 lc11 lvlshift

* second outputs: a copy of the ADC clock buffer's input and route
Xol0 vdd vss lc0 ocload
Xol1 vdd vss lc1 ocload
Xol2 vdd vss lc2 ocload
Xol3 vdd vss lc3 ocload
Xol4 vdd vss lc4 ocload
Xol5 vdd vss lc5 ocload
Xol7 vdd vss lc7 ocload
Xol8 vdd vss lc8 ocload
Xol9 vdd vss lc9 ocload
Xol10 vdd vss lc10 ocload
Xol11 vdd vss lc11 ocload

* sampled lines: the dco level's stub (2 fF) and the phase bus route (9 fF, bamtune_analog);
* pc adds its own stub and its isolating stage's gate
Cw_ls0 ls0 vss 11f
Cw_ls1 ls1 vss 11f
Cw_ls2 ls2 vss 11f
Cw_ls3 ls3 vss 11f
Cw_ls4 ls4 vss 11f
Cw_ls5 ls5 vss 11f
Cw_ls6 ls6 vss 11f
Cw_ls7 ls7 vss 11f
Cw_ls8 ls8 vss 11f
Cw_ls9 ls9 vss 11f
Cw_ls10 ls10 vss 11f
Cw_ls11 ls11 vss 11f

* reference: 50 MHz through a kit buffer, as in the loop bench
* Hazard: with the loop's 9.85 ns width the low case at tt 125 C stopped at the start of a falling
* edge (172 ns, "timestep too small", 2.5e-23 s, on vref's branch; minbreak 1e-15 or 1e-13, rshunt
* and 50 ohm in series did not help): the width is 0.1 ps longer.
Vref fref_src 0 PULSE(0 {vdd} 2n 150p 150p 9.8501n 20n)
Xfrefbuf fref_src vss vss vdig vdig fref sky130_fd_sc_hd__buf_4
Cw_fref fref vss 20f

* the phase converter, clocked, with its code routes as in bamtune_analog
Xpc vdd vss fref ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 pc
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
.ic v(p0)=0

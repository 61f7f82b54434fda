* ocload: a copy of the load that shifter 0's second output (lsc0) carries in bamtune_analog, hung
* on the second outputs oc1..oc11 of the other eleven level shifters (the dco level), so that each
* shifter's copy inverter, and through that inverter's gate each shifter's xa node, carries the same
* load on all twelve phases: the reason the copy is on every shifter (the architecture, analog
* blocks: every phase line carries the same load; design review R4). Ports: vdd vss in.
* lsc0 carries the ADC clock buffer's first gates (outbuf stage 1: nfet W 0.5, pfet W 1.1, L 0.15)
* and its route to the buffer (9 fF, bamtune_analog's estimate). The gates are copied as MOS
* capacitors (drain, source and bulk on the device's own rail): the buffer's stage 1 also couples
* its own output back through its gate-drain overlap (well under 1 fF), which the copy leaves out.
* Before this copy the eleven outputs carried 1 fF and swung rail to rail within one time step of
* the loop bench (33 ps), which cost Newton iterations at every phase edge (ff -40 C: 7.0 a time
* point against 6.2 with this load; the loop's cost, design review R3).
* Device count: 2 MOSFETs.
.subckt ocload vdd vss in
XMn vss in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ outbuf XM1n's gate
XMp vdd in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 m=1  $ outbuf XM1p's gate
Cw_route in vss 9f  $ the route from the shifter to the buffer, as bamtune_analog's Cw_lsc0
.ends ocload

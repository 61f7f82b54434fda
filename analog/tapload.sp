* tapload: a copy of the first gates that phase 0 drives (counter clock, edge_det's ls0 inverter),
* hung on each other phase line so that all twelve carry about the same load (the architecture,
* analog blocks). Ports: vdd vss in. (The ADC clock buffer hangs on shifter 0's second output,
* lsc0, not on ls0.)
* Gate widths are the sums of those taps: nmos 0.84 + 1.0 (counter stage 0) + 0.65 (edge_det)
* = 2.49 um; pmos 1.0 + 0.84 (counter) + 1.5 (edge_det) = 3.34 um.
* As an inverter it also draws the taps' switching current, like the real ones.
.subckt tapload vdd vss in
* nmos gates of the taps, summed
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.49 nf=1 ad=0.7221 as=0.7221 pd=5.56 ps=5.56 m=1
* pmos gates of the taps, summed
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.34 nf=1 ad=0.9686 as=0.9686 pd=7.26 ps=7.26 m=1
Cw_out out vss 3f
.ends tapload

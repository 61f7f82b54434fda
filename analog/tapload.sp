* tapload: a copy of the first gates that phase 0 drives (counter clock, edge_det's ls0 inverter,
* outbuf input), hung on each other phase line so that all twelve carry about the same load
* (the architecture, analog blocks). Ports: vdd vss in.
* Gate widths are the sums of those taps: nmos 0.84 + 1.0 (counter stage 0) + 0.65 (edge_det) +
* 0.5 (outbuf) = 3.0 um; pmos 1.0 + 0.84 (counter) + 1.5 (edge_det) + 1.1 (outbuf) = 4.44 um.
* As an inverter it also draws the taps' switching current, like the real ones.
.subckt tapload vdd vss in
* nmos gates of the taps, summed
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
* pmos gates of the taps, summed
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.44 nf=1 ad=1.2876 as=1.2876 pd=9.46 ps=9.46 m=1
Cw_out out vss 3f
.ends tapload

* ---------------------------------------------------------------------------------------------
* pc_iso: the isolating stage between a phase line and its latches
* ---------------------------------------------------------------------------------------------
* Ports: vdd vss in out. in is a sampled line ls[k], out drives latch k's inn and latch k+6's inp.
* Device count: 2 MOSFETs.
.subckt pc_iso vdd vss in out
XMn out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ the shifter's output inverter's size: a line sees 3 um of gate in place of two 5.5 um latch inputs
XMp out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ 2x for equal edges; it holds out through the latches' tail and precharge edges (kick on the line under 0.4 ps at tt)
.ends pc_iso

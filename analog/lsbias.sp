* ---------------------------------------------------------------------------------------------
* lsbias: the shifters' trip-point replica
* ---------------------------------------------------------------------------------------------
* Ports: vdd vss vb. One for the twelve level shifters (lvlshift's XN1/XP1). Device count: 2 MOSFETs, 1 capacitor.
.subckt lsbias vdd vss vb
XNB vb vb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 m=1  $ lvlshift's XN1's size, so vb is XN1/XP1's trip point at every corner and temperature
XPB vb vb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 m=1  $ lvlshift's XP1's size
XCB vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF: holds vb against the 24 bias resistors' ripple
Cw_vb vb vss 5f
.ends lsbias

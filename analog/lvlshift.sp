* ---------------------------------------------------------------------------------------------
* lvlshift: one phase from the vring domain to vdd
* ---------------------------------------------------------------------------------------------
* Ports: vdd vss vring in inb out oc vb. in and inb are a ring node and its complementary node
* (R6); out follows in, oc follows inb. vb comes from lsbias, one for all twelve. vring carries no
* device and stays in the port list. Device count: 14 MOSFETs, 2 capacitors, 2 resistors.
* Hazard: x and y are biased through 30 um of xhigh poly (about 220 kohm, 7 ns with XCA): after
* power-up the lines are right from about 30 ns on.
.subckt lvlshift vdd vss vring in inb out oc vb
* coupling and bias
XCA in x sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ 24.5 fF: x follows in at about 0.7 of its swing; with XN1 at 1.68 and 4.25 um the ring ran 8 % slower for about 30 % less spread
XCB inb y sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  $ the same for inb
XRA x vb vss sky130_fd_pr__res_xhigh_po_0p35 l=30  $ about 220 kohm: corner below 30 MHz, far under the lowest code; poly, so x's mean stays at vb (a MOSFET here rectified 140 mV)
XRB y vb vss sky130_fd_pr__res_xhigh_po_0p35 l=30  $ the same for y
* inverters at their own trip point: each decides where its input crosses its mean
XN1 a x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 m=1  $ W 1.26: Pelgrom of the deciding pair against its gate load on the ring
XP1 a x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 m=1  $ 2 x the nfet, as lsbias's replica
XN1B b y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1 m=1  $ the other side, equal
XP1B b y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.52 nf=1 ad=0.731 as=0.731 pd=5.62 ps=5.62 m=1  $ the other side, equal
* cross-coupled keepers: a and b flip together where x and y cross, the ring's p/n crossing
XNK1 b a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1  $ a third of XN1: enough to pull the two sides to one crossing; stronger keepers fight the inverters and add their own mismatch
XPK1 b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1  $ a third of XP1
XNK2 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1  $ the other keeper, equal
XPK2 a b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1  $ the other keeper, equal
* outputs: one on each side, so that a and b carry equal loads
XN2 out a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ drives a latch input, the phase bus and its route
XP2 out a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=1  $ 2.5 x the nfet: rising and falling delays within 10 ps of each other from -40 to 125 C (at 2 x they were 20 ps apart at 27 C, at 3 x 17 ps at 125 C)
XN3 oc b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ second output, inb's phase: the taps and the ADC clock
XP3 oc b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=1  $ as XP2
* estimated wire loads
Cw_x x vss 0.5f
Cw_y y vss 0.5f
Cw_a a vss 1f
Cw_b b vss 1f
Cw_out out vss 1f
Cw_oc oc vss 1f
.ends lvlshift

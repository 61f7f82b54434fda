* ---------------------------------------------------------------------------------------------
* lvlshift: one phase from the vring domain to vdd
* ---------------------------------------------------------------------------------------------
* Ports: vdd vss vring in inb out oc. inb is the ring's own complementary node (R6); vring carries
* no device and stays in the port list. out drives a sampled phase line, oc a tap, the ADC clock
* or a copy of its load: two equal inverters on xa. Device count: 8 MOSFETs.
.subckt lvlshift vdd vss vring in inb out oc
* input pair: in pulls xa down, inb pulls the mirror's diode down
XMA xa in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.9 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 m=1  $ lvt so the lowest vring still switches it; 0.48 of the mirrored current, which balances xa's fall against its rise at every corner (lvlshift bench)
XMB d inb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ the diode's current while inb is high (the cell's static power); W for Pelgrom: XMA and XMB set the delay spread
* mirror, 1 : 3
XPD d d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ diode at XMB's width: d swings about 0.6 V, so the mirror turns on and off within the ring's edge
XPM xa d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1  $ 3 x the diode; at 1 : 4 the slow pfet delays xa's rise at ss 125 C, at 1 : 2 the static current grows
* outputs
XMO1 out xa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ output inverter: drives two latch inputs and the phase bus
XMO2 out xa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.15 nf=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 m=1  $ output pull-up: 2.15 x XMO1 balances the line's rise against its fall on one pc_iso gate (at 2 the pair window read 20.9 ps at ff 125 C, at 2.3 20.6 ps at ss 125 C)
XMC1 oc xa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ second output: same as XMO1, so xa sees two equal inverters
XMC2 oc xa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.15 nf=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 m=1  $ second output pull-up, same as XMO2
* estimated wire loads
Cw_xa xa vss 1f
Cw_d d vss 1f
Cw_out out vss 1f
Cw_oc oc vss 1f
.ends lvlshift

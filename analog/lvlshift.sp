* ---------------------------------------------------------------------------------------------
* lvlshift: one phase from the vring domain to vdd
* ---------------------------------------------------------------------------------------------
* Ports: vdd vss vring in inb out oc. inb is the ring's own complementary node (R6); vring carries
* no device since R6 and stays in the port list. out drives a sampled phase line, oc a tap, the
* ADC clock or a copy of its load: two equal inverters on xa. Device count: 10 MOSFETs.
.subckt lvlshift vdd vss vring in inb out oc
XMA xa in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ input pull-down: lvt so vring ~ 0.7 V still wins; W L for Pelgrom
XMB xb inb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ complement pull-down, same as XMA
XPLA ya in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ limiter: Vsg = vdd - in, weak while XMA pulls xa down
XPLB yb inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ limiter of the other side
XPA xa xb ya vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ cross-coupled pull-up, sized with the limiter to restore xa fast
XPB xb xa yb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ cross-coupled pull-up
XMO1 out xa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ output inverter: drives two latch inputs and the phase bus
XMO2 out xa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ output pull-up, 2x for equal edges
XMC1 oc xa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ second output: same as XMO1, so xa sees two equal inverters
XMC2 oc xa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ second output pull-up, same as XMO2
* estimated wire loads
Cw_xa xa vss 1f
Cw_xb xb vss 1f
Cw_ya ya vss 1f
Cw_yb yb vss 1f
Cw_out out vss 1f
Cw_oc oc vss 1f
.ends lvlshift

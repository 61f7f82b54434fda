* lvlshift: one phase from the vring domain (0..vring) to the vdd domain (0..vdd),
* non-inverting. A vring-powered inverter makes the complement inb; a differential cascode
* voltage switch (lvt input pair xa/xb, cross-coupled pfets) with a pfet current limiter in each
* pull-up (gate in / inb: weak while its side is pulled down, strong while it pulls up) resolves
* to full swing; a vdd inverter drives out = not xa = in.
* The limiters let the pull-downs win at the lowest vring a used code gives (0.80 V at 40 uA, tt,
* benches/lvlshift.sp) without starving the pull-ups at the top code.
* Pelgrom (AVt 5 mV um): the input pair nfet_01v8_lvt W 1.5 L 0.15 (0.225 um^2) has sigma Vt
* 10.5 mV; on the ring's edge (about 10 mV/ps at 600 MHz) that is about 1 ps on the rising path.
* The falling path also goes through the inb inverter (W L 0.15-0.3 um^2, sigma Vt 9-13 mV at
* about 0.4 V overdrive): an estimated 3-5 ps sigma, above the 2 ps of B3 (docs/dco.md).
.subckt lvlshift vdd vss vring in out
XMI1 inb in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ inb inverter pull-down, vring domain
XMI2 inb in vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ inb inverter pull-up: 2x for the weaker pfet at low vring
XMA xa in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ input pull-down: lvt so vring ~ 0.7 V still wins; W L for Pelgrom
XMB xb inb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ complement pull-down, same as XMA
XPLA ya in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ limiter: Vsg = vdd - in, weak while XMA pulls xa down
XPLB yb inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ limiter of the other side
XPA xa xb ya vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ cross-coupled pull-up, sized with the limiter to restore xa fast
XPB xb xa yb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ cross-coupled pull-up
XMO1 out xa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ output inverter: drives a latch (6 fF) and 10 fF of wire and taps
XMO2 out xa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ output pull-up, 2x for equal edges
* estimated wire loads
Cw_inb inb vss 1f
Cw_xa xa vss 1f
Cw_xb xb vss 1f
Cw_ya ya vss 1f
Cw_yb yb vss 1f
Cw_out out vss 1f
.ends lvlshift

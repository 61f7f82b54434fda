* lvlshift: one phase from the vring domain (0..vring) to the vdd domain (0..vdd),
* non-inverting. The complement inb is the ring's own complementary node (p[i] with n[i], the
* phase 180 degrees away: design review R6), not an inverter of in; a differential cascode
* voltage switch (lvt input pair xa/xb, cross-coupled pfets) with a pfet current limiter in each
* pull-up (gate in / inb: weak while its side is pulled down, strong while it pulls up) resolves
* to full swing; a vdd inverter drives out = not xa = in.
* The limiters let the pull-downs win at the lowest vring a used code gives (0.80 V at 40 uA, tt,
* benches/lvlshift.sp) without starving the pull-ups at the top code.
* Pelgrom (AVt 5 mV um): the input pair nfet_01v8_lvt W 1.5 L 0.15 (0.225 um^2) has sigma Vt
* 10.5 mV; on the ring's edge (about 10 mV/ps at 600 MHz) that is about 1 ps on either path, now
* that neither goes through an inverter of its own (the inb inverter of the first cut put the
* falling path at an estimated 3-5 ps sigma, over the 2 ps of B3). Each ring node drives the in
* side of its own shifter and the inb side of the shifter 180 degrees away: the same two gates
* on every node.
* Two output inverters on xa: out drives the phase line (samplers, counter, edge_det, taps); oc, a
* copy, drives nothing but the ADC clock buffer (shifter 0) or a copy of that buffer's load (ocload,
* on the other eleven, at the dco level). The samplers' input
* capacitance changes with their state (evaluated while fref is high, precharged while low), which
* moved ls0's edges by +-10 ps at the reference rate and the ADC clock by about 30 ps pp: the
* reference spur ("Design failures"). Behind its own inverter the ADC clock moves under 7 ps pp.
* Every shifter carries the copy, so that xa carries the same load on all twelve phases.
* vring: no device of this cell is on it since R6 (it stays in the port list of the architecture).
.subckt lvlshift vdd vss vring in inb out oc
XMA xa in vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ input pull-down: lvt so vring ~ 0.7 V still wins; W L for Pelgrom
XMB xb inb vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ complement pull-down, same as XMA
XPLA ya in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ limiter: Vsg = vdd - in, weak while XMA pulls xa down
XPLB yb inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ limiter of the other side
XPA xa xb ya vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ cross-coupled pull-up, sized with the limiter to restore xa fast
XPB xb xa yb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ cross-coupled pull-up
XMO1 out xa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ output inverter: drives a latch (6 fF) and 10 fF of wire and taps
XMO2 out xa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ output pull-up, 2x for equal edges
XMC1 oc xa vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ clean copy for the ADC clock: same as XMO1, so xa sees two equal inverters
XMC2 oc xa vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ clean copy pull-up, same as XMO2
* estimated wire loads
Cw_xa xa vss 1f
Cw_xb xb vss 1f
Cw_ya ya vss 1f
Cw_yb yb vss 1f
Cw_out out vss 1f
Cw_oc oc vss 1f
.ends lvlshift

* ring: pseudo-differential six-stage current-starved ring of bamtune.
* Two six-inverter rings (p0..p5, n0..n5) with the twist p0 = not n5, n0 = not p5, and at every
* stage a phase coupler (two back-to-back inverters) between p[i] and n[i]. Period = 12 stage
* delays; p[i] sits at i x 210 degrees, n[i] 180 degrees after p[i] ("bamtune design notes").
* Every inverter is powered from vring, which the DAC feeds with a current: the ring is starved
* from the top, its frequency set by that current. PMOS bodies sit in an n-well tied to vring.
*
* Sizing ("The oscillator: design notes" has the runs):
* - L = 0.15 um (Lmin), not 2 Lmin: with L = 0.3 um (regular nfet 2 / pfet 4 um) the loaded ring
*   reached 740 MHz only at vring = 2.1 V at tt, and the top code must give >= 800 MHz at ss,
*   1.71 V, where the DAC leaves vring about 1.45 V at most.
* - main inverter nfet_01v8_lvt W = 4 um: lvt for overdrive at vring ~ 1 V (regular nfet Vt ~
*   0.5-0.7 V); pfet_01v8 W = 8 um (the kit's lvt pfet needs L >= 0.35 um and was slower).
*   W large against the fixed loads on each node (level shifter input about 5 fF, wire 3 fF).
* - coupler inverters 0.35 of the main (nfet_01v8_lvt 1.4 um, pfet 2.8 um): at 1/4 the common-mode
*   latched state (p[i] = n[i], alternating) held at 1.2 mA at tt (ring bench); at 0.35 the ring
*   leaves it at every current up to 1.6 mA at tt, ss -40 C and ff -40 C, for 7 % of top speed.
* - Pelgrom, AVt = 5 mV um: main nfet W L = 0.6 um^2 gives sigma Vt 6.5 mV, pfet 1.2 um^2 gives
*   4.6 mV. An edge's stage delay moves by about 1.3 dVt / (vring - Vt): at 600 MHz, tt, vring
*   about 1.07 V, overdrive 0.6 V (n) and 0.4 V (p): 1.4 % and 1.5 % sigma an edge, and the
*   couplers average p[i] with n[i] (about 1/sqrt 2): within the 1.5 % budget (B3).
.subckt ring vring vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5
* ring p: p[i+1] = not p[i], p0 = not n5
XMNp0 p0 n5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ main pull-down: lvt for overdrive at low vring, W 4 for Pelgrom and against fixed loads
XMPp0 p0 n5 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed
XMNp1 p1 p0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ main pull-down: lvt for overdrive at low vring, W 4 for Pelgrom and against fixed loads
XMPp1 p1 p0 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed
XMNp2 p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ main pull-down: lvt for overdrive at low vring, W 4 for Pelgrom and against fixed loads
XMPp2 p2 p1 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed
XMNp3 p3 p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ main pull-down: lvt for overdrive at low vring, W 4 for Pelgrom and against fixed loads
XMPp3 p3 p2 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed
XMNp4 p4 p3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ main pull-down: lvt for overdrive at low vring, W 4 for Pelgrom and against fixed loads
XMPp4 p4 p3 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed
XMNp5 p5 p4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ main pull-down: lvt for overdrive at low vring, W 4 for Pelgrom and against fixed loads
XMPp5 p5 p4 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed
* ring n: n[i+1] = not n[i], n0 = not p5
XMNn0 n0 p5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ main pull-down: lvt for overdrive at low vring, W 4 for Pelgrom and against fixed loads
XMPn0 n0 p5 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed
XMNn1 n1 n0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ main pull-down: lvt for overdrive at low vring, W 4 for Pelgrom and against fixed loads
XMPn1 n1 n0 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed
XMNn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ main pull-down: lvt for overdrive at low vring, W 4 for Pelgrom and against fixed loads
XMPn2 n2 n1 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed
XMNn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ main pull-down: lvt for overdrive at low vring, W 4 for Pelgrom and against fixed loads
XMPn3 n3 n2 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed
XMNn4 n4 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ main pull-down: lvt for overdrive at low vring, W 4 for Pelgrom and against fixed loads
XMPn4 n4 n3 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed
XMNn5 n5 n4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ main pull-down: lvt for overdrive at low vring, W 4 for Pelgrom and against fixed loads
XMPn5 n5 n4 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed
* phase couplers: back-to-back inverters between p[i] and n[i], 0.35 of the main stage
XCNp0 n0 p0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPp0 n0 p0 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-up, 0.35 of main
XCNn0 p0 n0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPn0 p0 n0 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-up, 0.35 of main
XCNp1 n1 p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPp1 n1 p1 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-up, 0.35 of main
XCNn1 p1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPn1 p1 n1 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-up, 0.35 of main
XCNp2 n2 p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPp2 n2 p2 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-up, 0.35 of main
XCNn2 p2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPn2 p2 n2 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-up, 0.35 of main
XCNp3 n3 p3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPp3 n3 p3 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-up, 0.35 of main
XCNn3 p3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPn3 p3 n3 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-up, 0.35 of main
XCNp4 n4 p4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPp4 n4 p4 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-up, 0.35 of main
XCNn4 p4 n4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPn4 p4 n4 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-up, 0.35 of main
XCNp5 n5 p5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPp5 n5 p5 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-up, 0.35 of main
XCNn5 p5 n5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPn5 p5 n5 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-up, 0.35 of main
* estimated wire loads: stage-to-stage, coupler and level-shifter tap
Cw_p0 p0 vss 3f
Cw_p1 p1 vss 3f
Cw_p2 p2 vss 3f
Cw_p3 p3 vss 3f
Cw_p4 p4 vss 3f
Cw_p5 p5 vss 3f
Cw_n0 n0 vss 3f
Cw_n1 n1 vss 3f
Cw_n2 n2 vss 3f
Cw_n3 n3 vss 3f
Cw_n4 n4 vss 3f
Cw_n5 n5 vss 3f
.ends ring

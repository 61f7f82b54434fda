* ---------------------------------------------------------------------------------------------
* ring: two coupled six-stage rings, starved from vring
* ---------------------------------------------------------------------------------------------
* Ports: vring vss p0..p5 n0..n5. Twist p0 = not n5, n0 = not p5; a coupler between p[i] and n[i].
* PMOS bodies on vring. Device count: 48 MOSFETs.
.subckt ring vring vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5
* ring p: p[i+1] = not p[i], p0 = not n5
XMNp0 p0 n5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-down: lvt for overdrive at low vring; W 8 (drawn as two fingers of 4) for Pelgrom, twice the area of W 4 against 1.5 % stage mismatch (design review T2)
XMPp0 p0 n5 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed; drawn as two fingers of 8
XMNp1 p1 p0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-down: lvt for overdrive at low vring; W 8 (drawn as two fingers of 4) for Pelgrom, twice the area of W 4 against 1.5 % stage mismatch (design review T2)
XMPp1 p1 p0 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed; drawn as two fingers of 8
XMNp2 p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-down: lvt for overdrive at low vring; W 8 (drawn as two fingers of 4) for Pelgrom, twice the area of W 4 against 1.5 % stage mismatch (design review T2)
XMPp2 p2 p1 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed; drawn as two fingers of 8
XMNp3 p3 p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-down: lvt for overdrive at low vring; W 8 (drawn as two fingers of 4) for Pelgrom, twice the area of W 4 against 1.5 % stage mismatch (design review T2)
XMPp3 p3 p2 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed; drawn as two fingers of 8
XMNp4 p4 p3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-down: lvt for overdrive at low vring; W 8 (drawn as two fingers of 4) for Pelgrom, twice the area of W 4 against 1.5 % stage mismatch (design review T2)
XMPp4 p4 p3 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed; drawn as two fingers of 8
XMNp5 p5 p4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-down: lvt for overdrive at low vring; W 8 (drawn as two fingers of 4) for Pelgrom, twice the area of W 4 against 1.5 % stage mismatch (design review T2)
XMPp5 p5 p4 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed; drawn as two fingers of 8
* ring n: n[i+1] = not n[i], n0 = not p5
XMNn0 n0 p5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-down: lvt for overdrive at low vring; W 8 (drawn as two fingers of 4) for Pelgrom, twice the area of W 4 against 1.5 % stage mismatch (design review T2)
XMPn0 n0 p5 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed; drawn as two fingers of 8
XMNn1 n1 n0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-down: lvt for overdrive at low vring; W 8 (drawn as two fingers of 4) for Pelgrom, twice the area of W 4 against 1.5 % stage mismatch (design review T2)
XMPn1 n1 n0 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed; drawn as two fingers of 8
XMNn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-down: lvt for overdrive at low vring; W 8 (drawn as two fingers of 4) for Pelgrom, twice the area of W 4 against 1.5 % stage mismatch (design review T2)
XMPn2 n2 n1 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed; drawn as two fingers of 8
XMNn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-down: lvt for overdrive at low vring; W 8 (drawn as two fingers of 4) for Pelgrom, twice the area of W 4 against 1.5 % stage mismatch (design review T2)
XMPn3 n3 n2 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed; drawn as two fingers of 8
XMNn4 n4 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-down: lvt for overdrive at low vring; W 8 (drawn as two fingers of 4) for Pelgrom, twice the area of W 4 against 1.5 % stage mismatch (design review T2)
XMPn4 n4 n3 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed; drawn as two fingers of 8
XMNn5 n5 n4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ main pull-down: lvt for overdrive at low vring; W 8 (drawn as two fingers of 4) for Pelgrom, twice the area of W 4 against 1.5 % stage mismatch (design review T2)
XMPn5 n5 n4 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ main pull-up: 2x nfet width for the weaker pfet, Lmin for speed; drawn as two fingers of 8
* phase couplers: back-to-back inverters between p[i] and n[i], 0.35 of the main stage
XCNp0 n0 p0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPp0 n0 p0 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1  $ coupler pull-up, 0.35 of main
XCNn0 p0 n0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPn0 p0 n0 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1  $ coupler pull-up, 0.35 of main
XCNp1 n1 p1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPp1 n1 p1 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1  $ coupler pull-up, 0.35 of main
XCNn1 p1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPn1 p1 n1 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1  $ coupler pull-up, 0.35 of main
XCNp2 n2 p2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPp2 n2 p2 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1  $ coupler pull-up, 0.35 of main
XCNn2 p2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPn2 p2 n2 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1  $ coupler pull-up, 0.35 of main
XCNp3 n3 p3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPp3 n3 p3 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1  $ coupler pull-up, 0.35 of main
XCNn3 p3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPn3 p3 n3 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1  $ coupler pull-up, 0.35 of main
XCNp4 n4 p4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPp4 n4 p4 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1  $ coupler pull-up, 0.35 of main
XCNn4 p4 n4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPn4 p4 n4 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1  $ coupler pull-up, 0.35 of main
XCNp5 n5 p5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPp5 n5 p5 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1  $ coupler pull-up, 0.35 of main
XCNn5 p5 n5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 m=1  $ coupler pull-down, 0.35 of main: least that breaks the latched state
XCPn5 p5 n5 vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=5.6 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 m=1  $ coupler pull-up, 0.35 of main
.ends ring

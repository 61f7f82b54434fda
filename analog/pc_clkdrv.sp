* pc_clkdrv: the phase converter's sampling-clock driver, fref to the sharp clock ck of its twelve
* sa_latch (bamtune). Ports: vdd vss fref ck.
* Twelve slices in parallel (m=12 on every element): a slice is the taper one latch needs, a
* minimum first inverter (fref sees ~2 fF a slice) and a taper of 3 with a ~25 ps edge into a
* latch's tail and precharge gates (~9 fF a slice). The same fan-out a slice as a driver a latch,
* so the same delay; one driver instead of twelve keeps 44 devices out of the loop's matrix
* (simulation cost, design review R3). edge_det's tcheck sampler carries one such slice of its own.
* The twelve-fold width is written into each device (m=12), not given as an m on the instance:
* ngspice rejected an m on a subcircuit instance nested in pc when the cells were also defined
* ahead of the level ("Design failures").
* Device count: 4 MOSFETs.
.subckt pc_clkdrv vdd vss fref ck
* first inverter, twelve slices: minimum each
XMc1n ckb fref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=12 m=12
XMc1p ckb fref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=12 m=12
* second inverter, twelve slices: taper 3 into the latches' tails and precharge gates
XMc2n ck ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 mult=12 m=12
XMc2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=12 m=12
* wire loads (estimates): the ckb node (0.5 fF a slice) and the ck stubs into the latches
* (1.5 fF a latch); pc adds the ck trunk past the row
Cw_ckb ckb vss 6f
Cw_ck ck vss 18f
.ends pc_clkdrv

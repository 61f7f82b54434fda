* sa_latch: StrongARM latch with a NAND SR latch after it (bamtune phase converter, one of 12).
* Ports: vdd vss clk inp inn q. Evaluates on clk rising, precharges while clk is low; the SR latch
* holds q from one clk rising edge to the next. q = 1 when inp > inn at the clk rising edge.
* Inputs are full-swing phases (ls[k] against ls[k+6]) at 380-630 MHz; clk is fref (50 MHz) through
* the clock driver pc_clkdrv.
* Speed: the latch's sampling instant (aperture) sits a fixed delay after fref; the phase code is
* only consistent with tcheck (L1) if every sampler of a phase has the same delay, so the delay is
* made short and independent of fref's edge: a two-inverter clock driver (pc_clkdrv) gives the
* tails a sharp edge whatever fref's slope, and a wide, short input pair and tail integrate in
* ~30 ps. The phase converter (pc) drives its twelve latches from one driver, twelve slices wide
* (the same fan-out a slice, so the same delay as a driver a latch, and 44 fewer devices in the
* loop's matrix: simulation cost, design review R3); a block bench gives each latch one slice.
* Offset (Pelgrom, AVt about 5 mV um): input pair W*L = 5.5*0.15 = 0.82 um^2 gives
* sigma(dVt pair) = sqrt(2)*5/sqrt(0.82) = 7.8 mV; the latch pair behind it, referred through the
* pair's gain, adds about 2 mV in quadrature. With 60-100 ps input edges (about 20 mV/ps at the
* crossing) that offset is under 0.5 ps of sampling skew.
* The pair drains dn, dp have no precharge devices of their own: while clk is low they charge to
* vdd - Vt through the latch nmos (their gates xp, xn are precharged high); that is enough with
* full-swing inputs, shortens the integration and saves two devices.
* Device count: 17 MOSFETs.
* Ports: clk is the driven sampling clock (pc_clkdrv's ck), not fref itself.
.subckt sa_latch vdd vss clk inp inn q

* tail switch: 4.0 um pulls the pair sources down in ~15 ps at tt
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
* input pair (inp): lvt, minimum length for speed; 5.5 um wide so W*L meets the offset
XMip dn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
* input pair (inn): matched to Mip
XMin dp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
* latch nmos (inp side): 1.5 um for a fast regeneration; its offset is divided by the pair gain
XMnn xn xp dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
* latch nmos (inn side): matched to Mnn
XMnp xp xn dp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
* latch pmos (inp side): restores the losing node to vdd; 1 um keeps xn light
XMpn xn xp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* latch pmos (inn side): matched to Mpn
XMpp xp xn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* precharge xn: 0.84 um resets ~8 fF in well under the 10 ns clk-low time
XMrn xn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* precharge xp: matched to Mrn
XMrp xp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* SR latch: q = nand(xn, qb), qb = nand(xp, q); xn low (inp won) sets q, xp low resets it,
* both high (precharge) holds. Each of xn, xp sees one NAND input: equal loads keep the core symmetric.
* set pull-up: 0.84 um drives q (a logic flip-flop input and wire, ~5 fF) in ~40 ps
XMa1 q xn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* hold pull-up: same as Ma1
XMa2 q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* stacked pull-down: 0.84 um a device, two in series match the pull-ups
XMa3 q xn sq vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* stacked pull-down, same as Ma3
XMa4 sq qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* reset pull-up: mirror of Ma1
XMb1 qb xp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* hold pull-up: mirror of Ma2
XMb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* stacked pull-down: mirror of Ma3
XMb3 qb xp sqb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* stacked pull-down: mirror of Ma4
XMb4 sqb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* wire loads (estimates, not designed capacitors)
Cw_tail tail vss 1f
Cw_dn dn vss 1f
Cw_dp dp vss 1f
Cw_xn xn vss 1.5f
Cw_xp xp vss 1.5f
Cw_sq sq vss 0.5f
Cw_sqb sqb vss 0.5f
Cw_qb qb vss 1f
Cw_q q vss 2f
.ends sa_latch

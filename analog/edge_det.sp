* edge_det: reference-edge detector of bamtune (L1 of the design review).
* Ports: vdd vss fref ls0 ls3 ls9 refref tcheck.
*  tcheck: ls0 sampled at fref rising by edge_det_sa, a copy of the phase converter's latch
*          (StrongARM and SR latch: regenerative, and at the same sampling instant after fref as
*          the pl latches), comparing ls0 with its local complement l0n.
*  frefd:  fref through a copy of the latch's local clock buffer: the instant the samplers start.
*  chain A: two flip-flops sampling frefd on ls3 rising edges; chain B: the same on ls9 rising.
*          With frefd the chains decide a quarter period away from where tcheck decides, not
*          from fref's own edge (the samplers decide ~190-320 ps after fref at tt).
*  mux:    chain B's second stage when tcheck = 1, chain A's when tcheck = 0 (transmission gates;
*          tcheck is settled before either chain's second stage can rise).
*  X, Y:   the selected signal sampled on ls0 falling edges by X, and X again by Y;
*          refref = X and not Y (a nor and two inverters): one pulse an output period wide
*          each reference cycle, rising a flip-flop delay after the ls0 fall at (2.5 - f) T after
*          the samplers' instant (f: ls0's phase there, as tcheck reads it).
* Polarities: the TSPC flip-flops invert, so chain stage 1 gives not(frefd), stage 2 frefd; X gives
* xn = not X, Y gives y = X delayed; refref = nor(xn, y), buffered.
* Device count: 4 TSPC x 9 + X, Y 2 x 9 + sampler 21 + inverters (ls0b, l0n, tcb, fref delay 2) 10 + mux 4
* + nor 4 + refref driver 4 = 97.

.subckt edge_det_tspc vdd vss clk d qn
* Positive-edge true-single-phase-clock flip-flop (9 MOSFETs), inverting: qn = not d sampled at
* clk rising. Stage 1 follows d while clk is low, stage 2 precharges b while clk is low and
* evaluates at clk rising, stage 3 drives qn while clk is high and holds it (dynamic) while clk
* is low. Used where the clock runs continuously (ls0, ls3, ls9), so the dynamic hold is
* at most half an output period.
* stage 1 pull-up, series with M2: 1 um each so a sets up in ~30 ps at tt
XM1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* stage 1 clock gate: same width as M1
XM2 a clk a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* stage 1 pull-down: half the pmos, single device
XM3 a d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* stage 2 precharge: 0.84 um restores b in the clock-low half at 1.5 GHz
XM4 b clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* stage 2 evaluate (data): 0.84 um, with M6 discharges b in ~25 ps at tt
XM5 b a b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* stage 2 evaluate (clock): same as M5
XM6 b1 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* stage 3 pull-up: 1.2 um drives the next flip-flop and a wire
XM7 qn b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1
* stage 3 pull-down (clock), series with M9: 1 um each
XM8 qn clk q1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* stage 3 pull-down (data): same as M8
XM9 q1 b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
Cw_a a vss 1f
Cw_a1 a1 vss 0.5f
Cw_b b vss 1f
Cw_b1 b1 vss 0.5f
Cw_q1 q1 vss 0.5f
Cw_qn qn vss 1.5f
.ends edge_det_tspc

.subckt edge_det_sa vdd vss clk inp inn q
* tcheck sampler: a device-for-device copy of analog/sa_latch.sp with one slice of the phase
* converter's clock driver pc_clkdrv (clock buffer, StrongARM, NAND SR latch), so that tcheck
* samples ls0 at the same instant after fref as the phase converter's latches sample their phases
* (pc drives them from one twelve-slice pc_clkdrv: the same fan-out a slice). L1: tcheck alone names the half
* cycle of the phase code; the two must not disagree by a phase step. Keep it equal to them.

* local clock buffer, first inverter: minimum, so fref sees ~2 fF a latch
XMc1n ckb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMc1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* local clock buffer, second inverter: taper 3, ~25 ps edge into the tail and precharge gates (~9 fF)
XMc2n ck ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
XMc2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
* tail switch: 4.0 um pulls the pair sources down in ~15 ps at tt
XMt tail ck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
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
XMrn xn ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* precharge xp: matched to Mrn
XMrp xp ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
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
Cw_ckb ckb vss 0.5f
Cw_ck ck vss 1.5f
Cw_tail tail vss 1f
Cw_dn dn vss 1f
Cw_dp dp vss 1f
Cw_xn xn vss 1.5f
Cw_xp xp vss 1.5f
Cw_sq sq vss 0.5f
Cw_sqb sqb vss 0.5f
Cw_qb qb vss 1f
Cw_q q vss 2f
.ends edge_det_sa

.subckt edge_det vdd vss fref ls0 ls3 ls9 refref tcheck
* tcheck: ls0 against its complement l0n at fref rising, sampled like the phase converter does
Xtc vdd vss fref ls0 l0n tcheck edge_det_sa
* chain A on ls3 rising: a1n = not frefd, a2 = frefd (two samples)
Xa1 vdd vss ls3 frefd a1n edge_det_tspc
Xa2 vdd vss ls3 a1n a2 edge_det_tspc
* chain B on ls9 rising
Xb1 vdd vss ls9 frefd b1n edge_det_tspc
Xb2 vdd vss ls9 b1n b2 edge_det_tspc
* ls0 complement for the tcheck sampler: 1.3/3 um so that l0n is as sharp as a phase line and
* holds against the sampler's kickback (a minimum inverter here put tcheck's rising and falling
* decisions over 90 ps apart, L1 sweep); the ls0/l0n crossing sits ~10 ps after ls0's own
XMi1n l0n ls0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
XMi1p l0n ls0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
* tcheck complement for the mux: minimum
XMi2n tcb tcheck vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMi2p tcb tcheck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* fref delay for the chains, first inverter: the same as the sampler's local clock buffer
XMf1n frb fref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMf1p frb fref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* fref delay, second inverter: the same as the sampler's; frefd rises when the samplers' tails
* switch on, so the chains decide a quarter period from where tcheck decides
XMf2n frefd frb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
XMf2p frefd frb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
* mux, chain A gate (nmos): on when tcheck = 0; minimum, it drives one flip-flop input
XMxa_n a2 tcb mx vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* mux, chain A gate (pmos)
XMxa_p a2 tcheck mx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* mux, chain B gate (nmos): on when tcheck = 1
XMxb_n b2 tcheck mx vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* mux, chain B gate (pmos)
XMxb_p b2 tcb mx vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* ls0 inverter: X and Y sample on ls0 falling; 0.65/1.5 um drives their four clock gates each in ~25 ps
XMi0n ls0b ls0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMi0p ls0b ls0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
* X samples the selected chain on ls0 falling: xn = not X
Xx vdd vss ls0b mx xn edge_det_tspc
* Y samples xn on the next ls0 falling: y = X one output period later
Xy vdd vss ls0b xn y edge_det_tspc
* nor(xn, y), pmos (xn): 1.5 um in series with Mr2 drives only the next inverter
XMr1 r1 xn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
* nor, pmos (y): same as Mr1
XMr2 rr y r1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
* nor, nmos (xn): single device, small
XMr3 rr xn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* nor, nmos (y)
XMr4 rr y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* refref buffer, first inverter: taper 3 from the nor
XMr5n rrb rr vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMr5p rrb rr vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
* refref driver: 1.3/3 um gives ~50 ps edges into the six capture clocks and wire (~20 fF):
* a TSPC capture wants a sharp clock
XMr6n refref rrb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
XMr6p refref rrb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
* wire loads (estimates)
Cw_tcb tcb vss 1f
Cw_l0n l0n vss 1f
Cw_frb frb vss 0.5f
Cw_frefd frefd vss 3f
Cw_tcheck tcheck vss 3f
Cw_a1n a1n vss 1f
Cw_a2 a2 vss 1.5f
Cw_b1n b1n vss 1f
Cw_b2 b2 vss 1.5f
Cw_mx mx vss 1.5f
Cw_ls0b ls0b vss 2f
Cw_xn xn vss 1f
Cw_y y vss 1f
Cw_r1 r1 vss 0.5f
Cw_rr rr vss 1f
Cw_rrb rrb vss 1f
Cw_refref refref vss 4f
.ends edge_det

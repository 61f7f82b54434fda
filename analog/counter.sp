* counter: 6-bit ripple counter of clk (= ls0) rising edges, captured on refref rising (bamtune).
* Ports: vdd vss clk refref cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 (cnt0 the LSB). No reset: the logic uses
* differences modulo 64.
* Each toggle stage is a TSPC flip-flop with its output fed back to its input. Its node w[k] is
* read as the complement of bit k: stage k+1 is clocked directly by w[k], so it toggles when w[k]
* rises, i.e. when bit k falls (an up counter with no inverter in the ripple path). Ripple: one
* TSPC clock-to-output delay a stage.
* Capture: a light TSPC flip-flop (counter_cap) on refref with d = w[k] gives bit k (inverting), and
* two inverters make
* cnt[k] static (the capture node is dynamic while refref is low).
* Device count: 6 x (9 + 9 + 4) = 132.

.subckt counter_tspc vdd vss clk d qn
* Positive-edge true-single-phase-clock flip-flop (9 MOSFETs), inverting: qn = not d sampled at
* clk rising. Stage 1 follows d while clk is low, stage 2 precharges b while clk is low and
* evaluates at clk rising, stage 3 drives qn while clk is high and holds it (dynamic) while clk
* is low. Toggle stages, clocked at up to 1.5 GHz (stage 0); a dynamic hold lasts at most
* 32 clk periods (stage 5), well inside the leakage budget at 125 C.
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
.ends counter_tspc

.subckt counter_cap vdd vss clk d qn
* Capture flip-flop: the same TSPC with minimum devices. Its d is settled half an output period
* before clk (refref) rises, so it needs no speed, and six of them load refref: small clock gates
* (1.7 um of gate each) keep refref's edge sharp. qn is dynamic while refref is low (about 19 ns).
* stage 1 pull-up (series with M2)
XM1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1
* stage 1 clock gate
XM2 a clk a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1
* stage 1 pull-down: minimum
XM3 a d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* stage 2 precharge: minimum
XM4 b clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* stage 2 evaluate (data): minimum
XM5 b a b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* stage 2 evaluate (clock): minimum
XM6 b1 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* stage 3 pull-up: drives one minimum inverter
XM7 qn b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1
* stage 3 pull-down (clock): minimum
XM8 qn clk q1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* stage 3 pull-down (data): minimum
XM9 q1 b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
Cw_a a vss 1f
Cw_a1 a1 vss 0.5f
Cw_b b vss 1f
Cw_b1 b1 vss 0.5f
Cw_q1 q1 vss 0.5f
Cw_qn qn vss 1f
.ends counter_cap

.subckt counter vdd vss clk refref cnt0 cnt1 cnt2 cnt3 cnt4 cnt5
* toggle stages: w[k] = not bit k
Xt0 vdd vss clk w0 w0 counter_tspc
Xt1 vdd vss w0 w1 w1 counter_tspc
Xt2 vdd vss w1 w2 w2 counter_tspc
Xt3 vdd vss w2 w3 w3 counter_tspc
Xt4 vdd vss w3 w4 w4 counter_tspc
Xt5 vdd vss w4 w5 w5 counter_tspc
* capture on refref rising: c[k] = bit k (dynamic between refref edges)
Xc0 vdd vss refref w0 c0 counter_cap
Xc1 vdd vss refref w1 c1 counter_cap
Xc2 vdd vss refref w2 c2 counter_cap
Xc3 vdd vss refref w3 c3 counter_cap
Xc4 vdd vss refref w4 c4 counter_cap
Xc5 vdd vss refref w5 c5 counter_cap
* output buffers: two inverters a bit make cnt[k] static and non-inverted
* bit 0 first inverter: minimum, it only isolates the dynamic capture node
XMu0n cb0 c0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMu0p cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* bit 0 output inverter: 0.65/1.3 um drives a logic input and wire (~10 fF)
XMv0n cnt0 cb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMv0p cnt0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
* bit 1 first inverter: minimum, it only isolates the dynamic capture node
XMu1n cb1 c1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMu1p cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* bit 1 output inverter: 0.65/1.3 um drives a logic input and wire (~10 fF)
XMv1n cnt1 cb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMv1p cnt1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
* bit 2 first inverter: minimum, it only isolates the dynamic capture node
XMu2n cb2 c2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMu2p cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* bit 2 output inverter: 0.65/1.3 um drives a logic input and wire (~10 fF)
XMv2n cnt2 cb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMv2p cnt2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
* bit 3 first inverter: minimum, it only isolates the dynamic capture node
XMu3n cb3 c3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMu3p cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* bit 3 output inverter: 0.65/1.3 um drives a logic input and wire (~10 fF)
XMv3n cnt3 cb3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMv3p cnt3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
* bit 4 first inverter: minimum, it only isolates the dynamic capture node
XMu4n cb4 c4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMu4p cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* bit 4 output inverter: 0.65/1.3 um drives a logic input and wire (~10 fF)
XMv4n cnt4 cb4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMv4p cnt4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
* bit 5 first inverter: minimum, it only isolates the dynamic capture node
XMu5n cb5 c5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMu5p cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* bit 5 output inverter: 0.65/1.3 um drives a logic input and wire (~10 fF)
XMv5n cnt5 cb5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMv5p cnt5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
* wire loads (estimates)
Cw_w0 w0 vss 2f
Cw_c0 c0 vss 1f
Cw_cb0 cb0 vss 1f
Cw_cnt0 cnt0 vss 3f
Cw_w1 w1 vss 2f
Cw_c1 c1 vss 1f
Cw_cb1 cb1 vss 1f
Cw_cnt1 cnt1 vss 3f
Cw_w2 w2 vss 2f
Cw_c2 c2 vss 1f
Cw_cb2 cb2 vss 1f
Cw_cnt2 cnt2 vss 3f
Cw_w3 w3 vss 2f
Cw_c3 c3 vss 1f
Cw_cb3 cb3 vss 1f
Cw_cnt3 cnt3 vss 3f
Cw_w4 w4 vss 2f
Cw_c4 c4 vss 1f
Cw_cb4 cb4 vss 1f
Cw_cnt4 cnt4 vss 3f
Cw_w5 w5 vss 2f
Cw_c5 c5 vss 1f
Cw_cb5 cb5 vss 1f
Cw_cnt5 cnt5 vss 3f
.ends counter

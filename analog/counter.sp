* ---------------------------------------------------------------------------------------------
* counter.sp: 6-bit count of ls0 rises, captured on refref
* ---------------------------------------------------------------------------------------------
* Ports: vdd vss clk refref cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 (clk = ls0, cnt0 the LSB).

.subckt counter_tspc vdd vss clk d qn
* Positive-edge TSPC flip-flop, inverting (qn = not d at clk rising): stages 0 and 1, clocked by
* ls0 and w0 at up to 1.6 GHz and 800 MHz.
* stage 1 pull-up, series with M2: 1 um each so a sets up in ~30 ps at tt
XM1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* stage 1 clock gate: same width as M1
XM2 a clk a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* stage 1 pull-down: half the pmos, single device
XM3 a d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* stage 2 precharge: 0.84 um restores b in the clock-low half at 1.6 GHz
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

.subckt counter_tsph vdd vss clk d qn
* The same flip-flop for stages 2-5, all clocked by w1 (a quarter of ls0's rate): small clock
* gates keep w1's load down; the evaluate and output paths set the ripple's last step.
* stage 1 pull-up, series with M2: 0.6 um, a has two ls0 periods to set up
XM1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1
* stage 1 clock gate: same as M1
XM2 a clk a1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.6 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=1
* stage 1 pull-down: minimum
XM3 a d vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* stage 2 precharge: minimum, two ls0 periods to restore b
XM4 b clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* stage 2 evaluate (data): 0.84 um, in the ripple path
XM5 b a b1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* stage 2 evaluate (clock): same as M5
XM6 b1 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* stage 3 pull-up: 1 um drives the bit's inverter, its mux and the enable gates
XM7 qn b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
* stage 3 pull-down (clock), series with M9: 0.84 um each
XM8 qn clk q1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* stage 3 pull-down (data): same as M8
XM9 q1 b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
Cw_a a vss 1f
Cw_a1 a1 vss 0.5f
Cw_b b vss 1f
Cw_b1 b1 vss 0.5f
Cw_q1 q1 vss 0.5f
Cw_qn qn vss 1.5f
.ends counter_tsph

.subckt counter_cap vdd vss clk d qn
* Capture flip-flop on refref: the same TSPC with minimum devices. Its d is settled before refref
* rises, so it needs no speed, and six of them load refref: small clock gates (1.7 um of gate
* each) keep refref's edge sharp. qn needs a keeper outside (refref is low about 19 ns), and
* that keeper must be off while refref is high: stage 3's minimum pull-up can't overpower it.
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
* stage 3 pull-up: drives one inverter and the keeper's drain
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
* ripple part: w[k] = not bit k; stage 1 toggles on w0 rising (bit 0 falling)
Xt0 vdd vss clk w0 w0 counter_tspc
Xt1 vdd vss w0 w1 w1 counter_tspc
* synchronous part on w1 rising (bit 1 falling): bit k toggles when bits 2..k-1 are all 1
Xt2 vdd vss w1 w2 w2 counter_tsph
Xt3 vdd vss w1 d3 w3 counter_tsph
Xt4 vdd vss w1 d4 w4 counter_tsph
Xt5 vdd vss w1 d5 w5 counter_tsph
* bits 2-5 (bit k = not w[k]): minimum inverters, they drive a mux, an enable and wire
XMi2n bit2 w2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMi2p bit2 w2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMi3n bit3 w3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMi3p bit3 w3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMi4n bit4 w4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMi4p bit4 w4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMi5n bit5 w5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMi5p bit5 w5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* enables: e4 = bit2 and bit3 = nor(w2, w3), e5 = e4 and bit4 = nor(e4b, w4); minimum nor
* pull-downs, series pmos twice as wide, minimum inverters: they have four ls0 periods to settle
XMe4a e4 w2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMe4b e4 w3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMe4c e4x w2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMe4d e4 w3 e4x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMe4n e4b e4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMe4p e4b e4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMe5a e5 e4b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMe5b e5 w4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMe5c e5x e4b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMe5d e5 w4 e5x vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMe5n e5b e5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMe5p e5b e5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* toggle muxes: d[k] = w[k] (toggle) when enabled, bit k (hold) when not; minimum gates, static
XMm3a d3 bit2 w3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMm3b d3 w2 w3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMm3c d3 w2 bit3 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMm3d d3 bit2 bit3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMm4a d4 e4 w4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMm4b d4 e4b w4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMm4c d4 e4b bit4 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMm4d d4 e4 bit4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMm5a d5 e5 w5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMm5b d5 e5b w5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMm5c d5 e5b bit5 vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMm5d d5 e5 bit5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* capture on refref rising: ck = bit k, captured from w[k] (not from bit k: one inverter less
* in the ripple that the capture waits for)
Xc0 vdd vss refref w0 c0 counter_cap
Xc1 vdd vss refref w1 c1 counter_cap
Xc2 vdd vss refref w2 c2 counter_cap
Xc3 vdd vss refref w3 c3 counter_cap
Xc4 vdd vss refref w4 c4 counter_cap
Xc5 vdd vss refref w5 c5 counter_cap
* capture inverters: minimum, each drives its output inverter and its keeper's gates
XMu0n cb0 c0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMu0p cb0 c0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMu1n cb1 c1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMu1p cb1 c1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMu2n cb2 c2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMu2p cb2 c2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMu3n cb3 c3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMu3p cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMu4n cb4 c4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMu4p cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMu5n cb5 c5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMu5p cb5 c5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* output inverters: 0.65/1.3 um drive a logic input and wire (~10 fF)
XMv0n cnt0 cb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMv0p cnt0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
XMv1n cnt1 cb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMv1p cnt1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
XMv2n cnt2 cb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMv2p cnt2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
XMv3n cnt3 cb3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMv3p cnt3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
XMv4n cnt4 cb4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMv4p cnt4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
XMv5n cnt5 cb5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XMv5p cnt5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
* keeper switch clocks: rfb = not refref for the nmos switches, rfd = refref again for the pmos
* switches, so that refref itself carries one more small gate and no keeper switch
* rfb: minimum nmos turns the nmos switches off at refref's rise; a minimum pmos is enough for
* the fall, when stage 3 still holds c
XMrfn rfb refref vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMrfp rfb refref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* rfd: minimum inverter, its pmos sized for the rise that turns the pmos switches off
XMrdn rfd rfb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMrdp rfd rfb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* clocked keepers on the capture nodes, fed from cb: 0.42/1 um hold c against leakage while
* refref is low; minimum switches (nmos on rfb, pmos on rfd) take them off while refref is
* high, where a fixed keeper held a rising c below vdd/2 for a whole refref pulse at ss -40 C
XMk0n c0 cb0 kn0 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk0s kn0 rfb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk0p c0 cb0 kp0 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk0t kp0 rfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk1n c1 cb1 kn1 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk1s kn1 rfb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk1p c1 cb1 kp1 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk1t kp1 rfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk2n c2 cb2 kn2 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk2s kn2 rfb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk2p c2 cb2 kp2 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk2t kp2 rfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk3n c3 cb3 kn3 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk3s kn3 rfb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk3p c3 cb3 kp3 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk3t kp3 rfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk4n c4 cb4 kn4 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk4s kn4 rfb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk4p c4 cb4 kp4 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk4t kp4 rfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk5n c5 cb5 kn5 vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk5s kn5 rfb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk5p c5 cb5 kp5 vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk5t kp5 rfd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
* wire loads (estimates)
Cw_w0 w0 vss 2f
Cw_w1 w1 vss 3f
Cw_w2 w2 vss 1f
Cw_w3 w3 vss 1f
Cw_w4 w4 vss 1f
Cw_w5 w5 vss 1f
Cw_bit2 bit2 vss 1f
Cw_bit3 bit3 vss 1f
Cw_bit4 bit4 vss 1f
Cw_bit5 bit5 vss 1f
Cw_e4 e4 vss 0.5f
Cw_e4b e4b vss 0.5f
Cw_e5 e5 vss 0.5f
Cw_e5b e5b vss 0.5f
Cw_d3 d3 vss 0.5f
Cw_d4 d4 vss 0.5f
Cw_d5 d5 vss 0.5f
Cw_c0 c0 vss 1f
Cw_cb0 cb0 vss 1f
Cw_cnt0 cnt0 vss 3f
Cw_c1 c1 vss 1f
Cw_cb1 cb1 vss 1f
Cw_cnt1 cnt1 vss 3f
Cw_c2 c2 vss 1f
Cw_cb2 cb2 vss 1f
Cw_cnt2 cnt2 vss 3f
Cw_c3 c3 vss 1f
Cw_cb3 cb3 vss 1f
Cw_cnt3 cnt3 vss 3f
Cw_c4 c4 vss 1f
Cw_cb4 cb4 vss 1f
Cw_cnt4 cnt4 vss 3f
Cw_c5 c5 vss 1f
Cw_cb5 cb5 vss 1f
Cw_cnt5 cnt5 vss 3f
Cw_rfb rfb vss 1f
Cw_rfd rfd vss 1f
Cw_kn0 kn0 vss 0.3f
Cw_kp0 kp0 vss 0.3f
Cw_kn1 kn1 vss 0.3f
Cw_kp1 kp1 vss 0.3f
Cw_kn2 kn2 vss 0.3f
Cw_kp2 kp2 vss 0.3f
Cw_kn3 kn3 vss 0.3f
Cw_kp3 kp3 vss 0.3f
Cw_kn4 kn4 vss 0.3f
Cw_kp4 kp4 vss 0.3f
Cw_kn5 kn5 vss 0.3f
Cw_kp5 kp5 vss 0.3f
.ends counter

* ---------------------------------------------------------------------------------------------
* sa_latch: StrongARM latch and NOR SR latch, one phase sampler
* ---------------------------------------------------------------------------------------------
* Ports: vdd vss clk inp inn q. clk is the sharp sampling clock (pc_clkdrv's ck); q = 1 when
* inp > inn at clk rising, held to the next rising edge. Device count: 22 MOSFETs.
.subckt sa_latch vdd vss clk inp inn q
* StrongARM core
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ tail switch: pulls the pair's sources down in about 15 ps at tt
XMip dn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1  $ lvt, minimum L for speed; W*L = 0.82 um^2 for the offset: the pair gives about 7.5 of the latch's 9.8 mV sigma (tt_mm, 32 draws)
XMin dp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1  $ matched to XMip
XMnn xn xp dn vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ latch nmos: fast regeneration; the devices behind the pair add about 6 mV of offset sigma in quadrature
XMnp xp xn dp vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1  $ matched to XMnn
XMpn xn xp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ latch pmos: restores the losing node; 1 um keeps xn light
XMpp xp xn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ matched to XMpn
* precharge and equalisation (clk low)
XMrn xn clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ resets xn (about 8 fF) in well under the clock's low half
XMrp xp clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ matched to XMrn
XMe dn clk dp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum: dn, dp charge only to vdd - Vt through the latch nmos; shorting them takes the last decision's residue (dn - dp 0.6 mV) to 0.04 mV without raising them, so the pair is not slowed
* buffers: xn and xp each see one inverter whose output is low at every decision, whatever q holds
XIn1 sn xn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ minimum: lighter than a NAND input, xn, xp split 30 ps sooner; the SR latch's own gates on xn, xp loaded them by its state (14 mV of hysteresis at tt)
XIp1 sn xn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ 2x for equal edges
XIn2 sp xp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ matched to XIn1
XIp2 sp xp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ matched to XIp1
* SR latch: q = nor(sp, qb), qb = nor(sn, q); sn high sets q, sp high resets it, both low hold
XMa1 q sp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ reset pull-down: q (a flip-flop input and wire, about 5 fF) falls one gate after sp, 240 ps after ck at 10 mV, tt
XMa2 q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ hold pull-down: minimum, it only holds
XMa3 sq sp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1  $ stacked pull-up, 2x the pull-down: q rises two gates after sn, 300 ps after ck at 10 mV, tt (pl is read at fref's fall)
XMa4 q qb sq vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1  $ stacked pull-up, same as XMa3
XMb1 qb sn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ set pull-down: mirror of XMa1
XMb2 qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ hold pull-down: mirror of XMa2
XMb3 sqb sn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1  $ mirror of XMa3
XMb4 qb q sqb vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1  $ mirror of XMa4
* estimated wire loads
Cw_tail tail vss 1f
Cw_dn dn vss 1f
Cw_dp dp vss 1f
Cw_xn xn vss 1.5f
Cw_xp xp vss 1.5f
Cw_sn sn vss 0.5f
Cw_sp sp vss 0.5f
Cw_sq sq vss 0.5f
Cw_sqb sqb vss 0.5f
Cw_qb qb vss 1f
Cw_q q vss 2f
.ends sa_latch

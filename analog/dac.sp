* dac: segmented PMOS current DAC into vring (the ring's supply), all units mirrored from vbp.
* One unit transistor U = pfet_01v8 W 0.42 L 2 (L >= 1 um) carries the fine LSB, about 0.08 uA at
* tt, 27 C; every unit below is U with m (ratioed units, one mirror). A band is 160 U (L3).
* Base: 3 bands (480 U) always on. Coarse: 63 bands as band b = 8 u + cb, u = b >> 3 in 0..7,
* cb = b & 7, segmented (design review R3) into seven unary units of 8 bands (1280 U), unit k on
* while u[k] is high, u[k] = (k < b >> 3), thermometer; and binary units of 1, 2 and 4 bands
* (160, 320, 640 U) on cb[0], cb[1], cb[2]. Fine: bit K = 2^K U on fine[K]; fine full scale 255 U =
* 1.59 bands. So I(b, fine) is the same sum of U as the earlier 63-unit thermometer DAC: base
* 480 U + 160 b U + fine U.
* Switch: current steering. Each unit's drain goes to vring through XS (gate = the unit's inverter
* output, low while its code bit is high) or to vss through XD (gate = the code bit itself, low
* while it is low), so every unit stays in saturation whatever the code. Chosen over a single
* series switch: a switched-off unit sits at Vds = 0 in the linear region, and switching it on
* releases about a third of its gate charge onto the filtered vbp (the series-switch DAC bench moved
* vbp by about 0.4 mV a band, 1.2 % of every unit's current, recovering over the filter's
* 7 us, and the top code drew 1.5 mA instead of 0.87 mA). Chosen over switching the unit's gate
* between vbp and vdd, which moves its whole gate charge (about 15 mV on vbp a band). Cost:
* the units that are off still draw their current, into vss (at most 0.86 mA at tt).
* Steering and inverter sizes: the one-band unit (binary unit 0) keeps the switch pair of the
* earlier band unit (XS W 1 L 0.15, about 40 mV at 12.8 uA; XD W 0.42); a unit of n bands has n of
* each in parallel (m = n), so every unit's drain sits at the same voltage on and off, its Vsd and
* so its current per U are the same as a band's, and the ratios hold (channel-length modulation
* cancels). The inverter grows with the switch gate it drives: minimum for 1 and 2 bands, 2 x for
* 4 bands, 4 x for 8 bands, so the switch gate's edge stays within about twice a band's (estimate
* from the gate loads).
* Pelgrom (AVt 5 mV um): U has W L = 0.84 um^2, sigma Vt 5.5 mV; at about 0.14 V overdrive
* gm/I is about 14 /V, so one U's current is 7.6 % sigma, and a unit of N U (its N devices spread
* in a common centroid) sigma 7.6 % sqrt N in U, i.e. in fine LSB. Band steps at fine 0:
*   inside a binary group (b & 7 = 0->1, 2->3, ...): one 160 U unit, 0.96 LSB sigma;
*   b & 7 = 1->2 (cb1 against cb0): sqrt(320 + 160) U, 1.7 LSB sigma;
*   b & 7 = 3->4 (cb2 against cb1 + cb0): sqrt(640 + 480) U, 2.5 LSB sigma;
*   unary-binary boundary b = 8k-1 -> 8k (u[k] on, cb 7 -> 0: 1280 U against 1120 U):
*   sqrt(1280 + 1120) U = 3.7 LSB sigma, within the plan's 5 LSB sigma bound (architecture,
*   analog blocks: dac). L3's 160 +- 8 LSB is 2.1 sigma there; the code map's window [16, 240)
*   keeps the loop in band for steps up to about 220 LSB. The fine MSB step (128 U against
*   127 U): 1.2 LSB sigma DNL. Estimates from the sizes, not a mismatch run.
* At a boundary 1280 U turn on while 1120 U turn off: their code lines come from one register
* (fref rising), so the current glitch lasts the lines' skew plus an inverter delay; the unit's
* drain (about 0.3 pF of junction and strap) then charges from its off level (0.8 V) to vring out
* of vring. At 39 -> 40, tt 27 C, the ring's period ran 1.5 % long for one cycle and was within
* 0.05 % of its final value about 5 ns later (scratch step deck built from the tuning bench body,
* max step 20 ps, schematic).
* Headroom: U needs about 0.15 V, the switch about 0.05 V at the top code, so vring can reach
* vdd - 0.25 V before the units leave saturation. Off, a unit's drain sits one pfet Vsg above vss
* (about 0.8 V): 1 V across it, still saturated.
* Devices: 91 MOSFETs (base 1, 7 unary and 3 binary units of 5, 8 fine bits of 5) and 18 code
* lines, against 356 and 71 in the 63-unit thermometer DAC (R3: simulation cost).
.subckt dac vdd vss vbp u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vring
XMB vring vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=480  $ base: 3 bands (480 U) always on, sets the lowest code (<= 300 MHz at ff 125 C)
* unary unit 0: 8 bands, on while u0 is high (bands 8 and up)
XMU0 du0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1280  $ 1280 U: 8 bands, about 102 uA at tt
XSU0 vring gu0 du0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ steering to vring: 8 x the band's W 1 switch for 8 x its current, same 40 mV drop, same Vsd on the unit
XDU0 vss u0 du0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ steering to vss while off: 8 x the band's, so the off drain sits where a band's does (about 0.8 V)
XNU0 gu0 u0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum for 8 x the switch gate (about 18 fF), edge within 2 x a band's
XPU0 gu0 u0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum, as its pull-down
* unary unit 1: 8 bands, on while u1 is high (bands 16 and up)
XMU1 du1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1280  $ 1280 U: 8 bands, about 102 uA at tt
XSU1 vring gu1 du1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ steering to vring: 8 x the band's W 1 switch for 8 x its current, same 40 mV drop, same Vsd on the unit
XDU1 vss u1 du1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ steering to vss while off: 8 x the band's, so the off drain sits where a band's does (about 0.8 V)
XNU1 gu1 u1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum for 8 x the switch gate (about 18 fF), edge within 2 x a band's
XPU1 gu1 u1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum, as its pull-down
* unary unit 2: 8 bands, on while u2 is high (bands 24 and up)
XMU2 du2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1280  $ 1280 U: 8 bands, about 102 uA at tt
XSU2 vring gu2 du2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ steering to vring: 8 x the band's W 1 switch for 8 x its current, same 40 mV drop, same Vsd on the unit
XDU2 vss u2 du2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ steering to vss while off: 8 x the band's, so the off drain sits where a band's does (about 0.8 V)
XNU2 gu2 u2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum for 8 x the switch gate (about 18 fF), edge within 2 x a band's
XPU2 gu2 u2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum, as its pull-down
* unary unit 3: 8 bands, on while u3 is high (bands 32 and up)
XMU3 du3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1280  $ 1280 U: 8 bands, about 102 uA at tt
XSU3 vring gu3 du3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ steering to vring: 8 x the band's W 1 switch for 8 x its current, same 40 mV drop, same Vsd on the unit
XDU3 vss u3 du3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ steering to vss while off: 8 x the band's, so the off drain sits where a band's does (about 0.8 V)
XNU3 gu3 u3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum for 8 x the switch gate (about 18 fF), edge within 2 x a band's
XPU3 gu3 u3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum, as its pull-down
* unary unit 4: 8 bands, on while u4 is high (bands 40 and up)
XMU4 du4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1280  $ 1280 U: 8 bands, about 102 uA at tt
XSU4 vring gu4 du4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ steering to vring: 8 x the band's W 1 switch for 8 x its current, same 40 mV drop, same Vsd on the unit
XDU4 vss u4 du4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ steering to vss while off: 8 x the band's, so the off drain sits where a band's does (about 0.8 V)
XNU4 gu4 u4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum for 8 x the switch gate (about 18 fF), edge within 2 x a band's
XPU4 gu4 u4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum, as its pull-down
* unary unit 5: 8 bands, on while u5 is high (bands 48 and up)
XMU5 du5 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1280  $ 1280 U: 8 bands, about 102 uA at tt
XSU5 vring gu5 du5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ steering to vring: 8 x the band's W 1 switch for 8 x its current, same 40 mV drop, same Vsd on the unit
XDU5 vss u5 du5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ steering to vss while off: 8 x the band's, so the off drain sits where a band's does (about 0.8 V)
XNU5 gu5 u5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum for 8 x the switch gate (about 18 fF), edge within 2 x a band's
XPU5 gu5 u5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum, as its pull-down
* unary unit 6: 8 bands, on while u6 is high (bands 56 and up)
XMU6 du6 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1280  $ 1280 U: 8 bands, about 102 uA at tt
XSU6 vring gu6 du6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8  $ steering to vring: 8 x the band's W 1 switch for 8 x its current, same 40 mV drop, same Vsd on the unit
XDU6 vss u6 du6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ steering to vss while off: 8 x the band's, so the off drain sits where a band's does (about 0.8 V)
XNU6 gu6 u6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum for 8 x the switch gate (about 18 fF), edge within 2 x a band's
XPU6 gu6 u6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ code inverter: 4 x minimum, as its pull-down
* binary unit 0: 1 band, on while cb0 is high
XMCB0 dcb0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: 1 band, about 12.8 uA at tt
XSCB0 vring gcb0 dcb0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ steering to vring: the band's switch, about 40 mV at 12.8 uA and vring 1.4 V
XDCB0 vss cb0 dcb0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off: holds the unit in saturation, its drain at about 0.8 V
XNCB0 gcb0 cb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size, as for one band
XPCB0 gcb0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size, as for one band
* binary unit 1: 2 bands, on while cb1 is high
XMCB1 dcb1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=320  $ 320 U: 2 bands, about 25.6 uA at tt
XSCB1 vring gcb1 dcb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2  $ steering to vring: 2 x the band's W 1 switch for 2 x its current, same drop and unit Vsd
XDCB1 vss cb1 dcb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2  $ steering to vss while off: 2 x the band's, same off drain voltage
XNCB1 gcb1 cb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size: 2 switch gates, about 5 fF
XPCB1 gcb1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size: 2 switch gates, about 5 fF
* binary unit 2: 4 bands, on while cb2 is high
XMCB2 dcb2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=640  $ 640 U: 4 bands, about 51.2 uA at tt
XSCB2 vring gcb2 dcb2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4  $ steering to vring: 4 x the band's W 1 switch for 4 x its current, same drop and unit Vsd
XDCB2 vss cb2 dcb2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ steering to vss while off: 4 x the band's, same off drain voltage
XNCB2 gcb2 cb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2  $ code inverter, 2 x minimum for 4 x the switch gate
XPCB2 gcb2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2  $ code inverter, 2 x minimum for 4 x the switch gate
* fine bit 0
XMF0 df0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ 2^0 U
XSF0 vring gf0 df0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ steering to vring, at most 10 uA
XDF0 vss fine0 df0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off
XNF0 gf0 fine0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF0 gf0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 1
XMF1 df1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2  $ 2^1 U
XSF1 vring gf1 df1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ steering to vring, at most 10 uA
XDF1 vss fine1 df1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off
XNF1 gf1 fine1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF1 gf1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 2
XMF2 df2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ 2^2 U
XSF2 vring gf2 df2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ steering to vring, at most 10 uA
XDF2 vss fine2 df2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off
XNF2 gf2 fine2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF2 gf2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 3
XMF3 df3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ 2^3 U
XSF3 vring gf3 df3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ steering to vring, at most 10 uA
XDF3 vss fine3 df3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off
XNF3 gf3 fine3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF3 gf3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 4
XMF4 df4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  $ 2^4 U
XSF4 vring gf4 df4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ steering to vring, at most 10 uA
XDF4 vss fine4 df4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off
XNF4 gf4 fine4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF4 gf4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 5
XMF5 df5 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32  $ 2^5 U
XSF5 vring gf5 df5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ steering to vring, at most 10 uA
XDF5 vss fine5 df5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off
XNF5 gf5 fine5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF5 gf5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 6
XMF6 df6 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64  $ 2^6 U
XSF6 vring gf6 df6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ steering to vring, at most 10 uA
XDF6 vss fine6 df6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off
XNF6 gf6 fine6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF6 gf6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 7
XMF7 df7 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128  $ 2^7 U
XSF7 vring gf7 df7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ steering to vring, at most 10 uA
XDF7 vss fine7 df7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off
XNF7 gf7 fine7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF7 gf7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* estimated wire loads. Coarse unit drains: each unit's devices are spread over the whole mirror
* array (about 10 800 U, some 170 um square) for a common centroid, so each drain is a strap across
* it, about 200 um of metal 2 at 0.1 fF/um: 20 fF. Fine drains: bits 0-3 (1-8 U) sit at the
* array's centre, 1 fF; bits 4-7 (16-128 U) around it, 5 fF. Switch gates: local, 1 fF, 2 fF
* where the inverter feeds 4 or 8 switches. vring: the bus along the array.
Cw_du0 du0 vss 20f
Cw_gu0 gu0 vss 2f
Cw_du1 du1 vss 20f
Cw_gu1 gu1 vss 2f
Cw_du2 du2 vss 20f
Cw_gu2 gu2 vss 2f
Cw_du3 du3 vss 20f
Cw_gu3 gu3 vss 2f
Cw_du4 du4 vss 20f
Cw_gu4 gu4 vss 2f
Cw_du5 du5 vss 20f
Cw_gu5 gu5 vss 2f
Cw_du6 du6 vss 20f
Cw_gu6 gu6 vss 2f
Cw_dcb0 dcb0 vss 20f
Cw_gcb0 gcb0 vss 1f
Cw_dcb1 dcb1 vss 20f
Cw_gcb1 gcb1 vss 1f
Cw_dcb2 dcb2 vss 20f
Cw_gcb2 gcb2 vss 2f
Cw_df0 df0 vss 1f
Cw_gf0 gf0 vss 1f
Cw_df1 df1 vss 1f
Cw_gf1 gf1 vss 1f
Cw_df2 df2 vss 1f
Cw_gf2 gf2 vss 1f
Cw_df3 df3 vss 1f
Cw_gf3 gf3 vss 1f
Cw_df4 df4 vss 5f
Cw_gf4 gf4 vss 1f
Cw_df5 df5 vss 5f
Cw_gf5 gf5 vss 1f
Cw_df6 df6 vss 5f
Cw_gf6 gf6 vss 1f
Cw_df7 df7 vss 5f
Cw_gf7 gf7 vss 1f
Cw_vring vring vss 20f
.ends dac

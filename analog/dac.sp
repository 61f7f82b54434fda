* dac: segmented PMOS current DAC into vring (the ring's supply), all units mirrored from vbp.
* One unit transistor U = pfet_01v8 W 0.42 L 2 (L >= 1 um) carries the fine LSB, about 0.08 uA at
* tt, 27 C. Base = 3 coarse units always on; coarse unit k = 160 U (m=160), on while thermK is
* high; fine bit K = 2^K U, on while fineK is high. Coarse unit = 160 fine LSB by construction
* (same mirror, ratioed units, L3); fine full scale 255 U = 1.59 coarse units.
* Switch: a pfet in series with each unit's drain, driven by a small inverter from the
* active-high code. Chosen over switching the unit's gate between vbp and vdd: that moves a coarse
* unit's 0.8 pF of gate charge on and off the filtered vbp (about 15 mV, 20 % of every unit's
* current, recovering with the 100 kohm filter over microseconds); the series switch only moves
* its small drain node. Chosen over current steering, which needs the complement code as well
* and a dump path biased above vring over its whole 0.4-1.5 V range.
* Pelgrom (AVt 5 mV um): U has W L = 0.84 um^2, sigma Vt 5.5 mV; at about 0.14 V overdrive
* gm/I is about 14 /V, so a unit's current is 7 % sigma: a coarse step is 160 +- 0.9 LSB sigma
* (L3 allows +-8), the fine MSB step DNL about 1.1 LSB sigma.
* Headroom: U needs about 0.15 V, the switch about 0.05 V at the top code, so vring can reach
* vdd - 0.25 V before the units leave saturation.
.subckt dac vdd vss vbp therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49 therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59 therm60 therm61 therm62 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vring
XMB vring vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=480  $ base: 3 coarse units always on, sets the lowest code (<= 300 MHz at ff 125 C)
* coarse unit 0
XMC0 dc0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC0 vring gc0 dc0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC0 gc0 therm0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC0 gc0 therm0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 1
XMC1 dc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC1 vring gc1 dc1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC1 gc1 therm1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC1 gc1 therm1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 2
XMC2 dc2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC2 vring gc2 dc2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC2 gc2 therm2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC2 gc2 therm2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 3
XMC3 dc3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC3 vring gc3 dc3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC3 gc3 therm3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC3 gc3 therm3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 4
XMC4 dc4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC4 vring gc4 dc4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC4 gc4 therm4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC4 gc4 therm4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 5
XMC5 dc5 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC5 vring gc5 dc5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC5 gc5 therm5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC5 gc5 therm5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 6
XMC6 dc6 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC6 vring gc6 dc6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC6 gc6 therm6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC6 gc6 therm6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 7
XMC7 dc7 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC7 vring gc7 dc7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC7 gc7 therm7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC7 gc7 therm7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 8
XMC8 dc8 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC8 vring gc8 dc8 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC8 gc8 therm8 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC8 gc8 therm8 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 9
XMC9 dc9 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC9 vring gc9 dc9 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC9 gc9 therm9 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC9 gc9 therm9 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 10
XMC10 dc10 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC10 vring gc10 dc10 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC10 gc10 therm10 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC10 gc10 therm10 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 11
XMC11 dc11 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC11 vring gc11 dc11 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC11 gc11 therm11 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC11 gc11 therm11 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 12
XMC12 dc12 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC12 vring gc12 dc12 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC12 gc12 therm12 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC12 gc12 therm12 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 13
XMC13 dc13 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC13 vring gc13 dc13 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC13 gc13 therm13 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC13 gc13 therm13 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 14
XMC14 dc14 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC14 vring gc14 dc14 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC14 gc14 therm14 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC14 gc14 therm14 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 15
XMC15 dc15 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC15 vring gc15 dc15 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC15 gc15 therm15 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC15 gc15 therm15 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 16
XMC16 dc16 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC16 vring gc16 dc16 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC16 gc16 therm16 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC16 gc16 therm16 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 17
XMC17 dc17 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC17 vring gc17 dc17 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC17 gc17 therm17 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC17 gc17 therm17 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 18
XMC18 dc18 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC18 vring gc18 dc18 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC18 gc18 therm18 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC18 gc18 therm18 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 19
XMC19 dc19 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC19 vring gc19 dc19 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC19 gc19 therm19 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC19 gc19 therm19 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 20
XMC20 dc20 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC20 vring gc20 dc20 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC20 gc20 therm20 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC20 gc20 therm20 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 21
XMC21 dc21 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC21 vring gc21 dc21 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC21 gc21 therm21 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC21 gc21 therm21 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 22
XMC22 dc22 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC22 vring gc22 dc22 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC22 gc22 therm22 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC22 gc22 therm22 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 23
XMC23 dc23 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC23 vring gc23 dc23 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC23 gc23 therm23 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC23 gc23 therm23 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 24
XMC24 dc24 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC24 vring gc24 dc24 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC24 gc24 therm24 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC24 gc24 therm24 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 25
XMC25 dc25 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC25 vring gc25 dc25 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC25 gc25 therm25 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC25 gc25 therm25 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 26
XMC26 dc26 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC26 vring gc26 dc26 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC26 gc26 therm26 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC26 gc26 therm26 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 27
XMC27 dc27 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC27 vring gc27 dc27 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC27 gc27 therm27 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC27 gc27 therm27 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 28
XMC28 dc28 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC28 vring gc28 dc28 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC28 gc28 therm28 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC28 gc28 therm28 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 29
XMC29 dc29 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC29 vring gc29 dc29 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC29 gc29 therm29 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC29 gc29 therm29 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 30
XMC30 dc30 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC30 vring gc30 dc30 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC30 gc30 therm30 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC30 gc30 therm30 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 31
XMC31 dc31 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC31 vring gc31 dc31 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC31 gc31 therm31 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC31 gc31 therm31 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 32
XMC32 dc32 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC32 vring gc32 dc32 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC32 gc32 therm32 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC32 gc32 therm32 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 33
XMC33 dc33 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC33 vring gc33 dc33 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC33 gc33 therm33 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC33 gc33 therm33 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 34
XMC34 dc34 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC34 vring gc34 dc34 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC34 gc34 therm34 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC34 gc34 therm34 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 35
XMC35 dc35 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC35 vring gc35 dc35 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC35 gc35 therm35 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC35 gc35 therm35 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 36
XMC36 dc36 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC36 vring gc36 dc36 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC36 gc36 therm36 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC36 gc36 therm36 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 37
XMC37 dc37 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC37 vring gc37 dc37 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC37 gc37 therm37 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC37 gc37 therm37 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 38
XMC38 dc38 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC38 vring gc38 dc38 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC38 gc38 therm38 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC38 gc38 therm38 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 39
XMC39 dc39 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC39 vring gc39 dc39 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC39 gc39 therm39 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC39 gc39 therm39 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 40
XMC40 dc40 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC40 vring gc40 dc40 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC40 gc40 therm40 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC40 gc40 therm40 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 41
XMC41 dc41 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC41 vring gc41 dc41 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC41 gc41 therm41 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC41 gc41 therm41 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 42
XMC42 dc42 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC42 vring gc42 dc42 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC42 gc42 therm42 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC42 gc42 therm42 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 43
XMC43 dc43 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC43 vring gc43 dc43 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC43 gc43 therm43 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC43 gc43 therm43 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 44
XMC44 dc44 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC44 vring gc44 dc44 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC44 gc44 therm44 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC44 gc44 therm44 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 45
XMC45 dc45 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC45 vring gc45 dc45 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC45 gc45 therm45 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC45 gc45 therm45 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 46
XMC46 dc46 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC46 vring gc46 dc46 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC46 gc46 therm46 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC46 gc46 therm46 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 47
XMC47 dc47 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC47 vring gc47 dc47 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC47 gc47 therm47 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC47 gc47 therm47 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 48
XMC48 dc48 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC48 vring gc48 dc48 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC48 gc48 therm48 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC48 gc48 therm48 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 49
XMC49 dc49 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC49 vring gc49 dc49 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC49 gc49 therm49 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC49 gc49 therm49 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 50
XMC50 dc50 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC50 vring gc50 dc50 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC50 gc50 therm50 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC50 gc50 therm50 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 51
XMC51 dc51 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC51 vring gc51 dc51 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC51 gc51 therm51 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC51 gc51 therm51 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 52
XMC52 dc52 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC52 vring gc52 dc52 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC52 gc52 therm52 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC52 gc52 therm52 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 53
XMC53 dc53 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC53 vring gc53 dc53 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC53 gc53 therm53 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC53 gc53 therm53 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 54
XMC54 dc54 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC54 vring gc54 dc54 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC54 gc54 therm54 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC54 gc54 therm54 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 55
XMC55 dc55 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC55 vring gc55 dc55 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC55 gc55 therm55 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC55 gc55 therm55 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 56
XMC56 dc56 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC56 vring gc56 dc56 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC56 gc56 therm56 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC56 gc56 therm56 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 57
XMC57 dc57 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC57 vring gc57 dc57 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC57 gc57 therm57 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC57 gc57 therm57 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 58
XMC58 dc58 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC58 vring gc58 dc58 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC58 gc58 therm58 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC58 gc58 therm58 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 59
XMC59 dc59 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC59 vring gc59 dc59 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC59 gc59 therm59 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC59 gc59 therm59 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 60
XMC60 dc60 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC60 vring gc60 dc60 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC60 gc60 therm60 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC60 gc60 therm60 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 61
XMC61 dc61 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC61 vring gc61 dc61 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC61 gc61 therm61 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC61 gc61 therm61 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* coarse unit 62
XMC62 dc62 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160  $ 160 U: one band, about 12.8 uA at tt
XSC62 vring gc62 dc62 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ series switch: about 40 mV drop at 12.8 uA and vring 1.4 V
XNC62 gc62 therm62 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPC62 gc62 therm62 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 0
XMF0 df0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ 2^0 U
XSF0 vring gf0 df0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ series switch, at most 10 uA
XNF0 gf0 fine0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF0 gf0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 1
XMF1 df1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2  $ 2^1 U
XSF1 vring gf1 df1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ series switch, at most 10 uA
XNF1 gf1 fine1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF1 gf1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 2
XMF2 df2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4  $ 2^2 U
XSF2 vring gf2 df2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ series switch, at most 10 uA
XNF2 gf2 fine2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF2 gf2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 3
XMF3 df3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8  $ 2^3 U
XSF3 vring gf3 df3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ series switch, at most 10 uA
XNF3 gf3 fine3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF3 gf3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 4
XMF4 df4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16  $ 2^4 U
XSF4 vring gf4 df4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ series switch, at most 10 uA
XNF4 gf4 fine4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF4 gf4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 5
XMF5 df5 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32  $ 2^5 U
XSF5 vring gf5 df5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ series switch, at most 10 uA
XNF5 gf5 fine5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF5 gf5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 6
XMF6 df6 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64  $ 2^6 U
XSF6 vring gf6 df6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ series switch, at most 10 uA
XNF6 gf6 fine6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF6 gf6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 7
XMF7 df7 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128  $ 2^7 U
XSF7 vring gf7 df7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ series switch, at most 10 uA
XNF7 gf7 fine7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF7 gf7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* estimated wire loads: unit drains, switch gates, and the vring bus along the array
Cw_dc0 dc0 vss 1f
Cw_gc0 gc0 vss 1f
Cw_dc1 dc1 vss 1f
Cw_gc1 gc1 vss 1f
Cw_dc2 dc2 vss 1f
Cw_gc2 gc2 vss 1f
Cw_dc3 dc3 vss 1f
Cw_gc3 gc3 vss 1f
Cw_dc4 dc4 vss 1f
Cw_gc4 gc4 vss 1f
Cw_dc5 dc5 vss 1f
Cw_gc5 gc5 vss 1f
Cw_dc6 dc6 vss 1f
Cw_gc6 gc6 vss 1f
Cw_dc7 dc7 vss 1f
Cw_gc7 gc7 vss 1f
Cw_dc8 dc8 vss 1f
Cw_gc8 gc8 vss 1f
Cw_dc9 dc9 vss 1f
Cw_gc9 gc9 vss 1f
Cw_dc10 dc10 vss 1f
Cw_gc10 gc10 vss 1f
Cw_dc11 dc11 vss 1f
Cw_gc11 gc11 vss 1f
Cw_dc12 dc12 vss 1f
Cw_gc12 gc12 vss 1f
Cw_dc13 dc13 vss 1f
Cw_gc13 gc13 vss 1f
Cw_dc14 dc14 vss 1f
Cw_gc14 gc14 vss 1f
Cw_dc15 dc15 vss 1f
Cw_gc15 gc15 vss 1f
Cw_dc16 dc16 vss 1f
Cw_gc16 gc16 vss 1f
Cw_dc17 dc17 vss 1f
Cw_gc17 gc17 vss 1f
Cw_dc18 dc18 vss 1f
Cw_gc18 gc18 vss 1f
Cw_dc19 dc19 vss 1f
Cw_gc19 gc19 vss 1f
Cw_dc20 dc20 vss 1f
Cw_gc20 gc20 vss 1f
Cw_dc21 dc21 vss 1f
Cw_gc21 gc21 vss 1f
Cw_dc22 dc22 vss 1f
Cw_gc22 gc22 vss 1f
Cw_dc23 dc23 vss 1f
Cw_gc23 gc23 vss 1f
Cw_dc24 dc24 vss 1f
Cw_gc24 gc24 vss 1f
Cw_dc25 dc25 vss 1f
Cw_gc25 gc25 vss 1f
Cw_dc26 dc26 vss 1f
Cw_gc26 gc26 vss 1f
Cw_dc27 dc27 vss 1f
Cw_gc27 gc27 vss 1f
Cw_dc28 dc28 vss 1f
Cw_gc28 gc28 vss 1f
Cw_dc29 dc29 vss 1f
Cw_gc29 gc29 vss 1f
Cw_dc30 dc30 vss 1f
Cw_gc30 gc30 vss 1f
Cw_dc31 dc31 vss 1f
Cw_gc31 gc31 vss 1f
Cw_dc32 dc32 vss 1f
Cw_gc32 gc32 vss 1f
Cw_dc33 dc33 vss 1f
Cw_gc33 gc33 vss 1f
Cw_dc34 dc34 vss 1f
Cw_gc34 gc34 vss 1f
Cw_dc35 dc35 vss 1f
Cw_gc35 gc35 vss 1f
Cw_dc36 dc36 vss 1f
Cw_gc36 gc36 vss 1f
Cw_dc37 dc37 vss 1f
Cw_gc37 gc37 vss 1f
Cw_dc38 dc38 vss 1f
Cw_gc38 gc38 vss 1f
Cw_dc39 dc39 vss 1f
Cw_gc39 gc39 vss 1f
Cw_dc40 dc40 vss 1f
Cw_gc40 gc40 vss 1f
Cw_dc41 dc41 vss 1f
Cw_gc41 gc41 vss 1f
Cw_dc42 dc42 vss 1f
Cw_gc42 gc42 vss 1f
Cw_dc43 dc43 vss 1f
Cw_gc43 gc43 vss 1f
Cw_dc44 dc44 vss 1f
Cw_gc44 gc44 vss 1f
Cw_dc45 dc45 vss 1f
Cw_gc45 gc45 vss 1f
Cw_dc46 dc46 vss 1f
Cw_gc46 gc46 vss 1f
Cw_dc47 dc47 vss 1f
Cw_gc47 gc47 vss 1f
Cw_dc48 dc48 vss 1f
Cw_gc48 gc48 vss 1f
Cw_dc49 dc49 vss 1f
Cw_gc49 gc49 vss 1f
Cw_dc50 dc50 vss 1f
Cw_gc50 gc50 vss 1f
Cw_dc51 dc51 vss 1f
Cw_gc51 gc51 vss 1f
Cw_dc52 dc52 vss 1f
Cw_gc52 gc52 vss 1f
Cw_dc53 dc53 vss 1f
Cw_gc53 gc53 vss 1f
Cw_dc54 dc54 vss 1f
Cw_gc54 gc54 vss 1f
Cw_dc55 dc55 vss 1f
Cw_gc55 gc55 vss 1f
Cw_dc56 dc56 vss 1f
Cw_gc56 gc56 vss 1f
Cw_dc57 dc57 vss 1f
Cw_gc57 gc57 vss 1f
Cw_dc58 dc58 vss 1f
Cw_gc58 gc58 vss 1f
Cw_dc59 dc59 vss 1f
Cw_gc59 gc59 vss 1f
Cw_dc60 dc60 vss 1f
Cw_gc60 gc60 vss 1f
Cw_dc61 dc61 vss 1f
Cw_gc61 gc61 vss 1f
Cw_dc62 dc62 vss 1f
Cw_gc62 gc62 vss 1f
Cw_df0 df0 vss 1f
Cw_gf0 gf0 vss 1f
Cw_df1 df1 vss 1f
Cw_gf1 gf1 vss 1f
Cw_df2 df2 vss 1f
Cw_gf2 gf2 vss 1f
Cw_df3 df3 vss 1f
Cw_gf3 gf3 vss 1f
Cw_df4 df4 vss 1f
Cw_gf4 gf4 vss 1f
Cw_df5 df5 vss 1f
Cw_gf5 gf5 vss 1f
Cw_df6 df6 vss 1f
Cw_gf6 gf6 vss 1f
Cw_df7 df7 vss 1f
Cw_gf7 gf7 vss 1f
Cw_vring vring vss 20f
.ends dac

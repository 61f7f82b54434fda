* bias: beta multiplier on res_high_po, start-up, reference branch and filtered vbp.
* Beta multiplier: XM1 (diode) and XM2 (4 x XM1, source resistor XR1) with the pfet mirror
* XM3/XM4; I = 2 (1 - 1/sqrt 4)^2 / (un Cox (W/L) R^2), about 7.5 uA at tt 27 C, rising with
* temperature (mobility falls faster than the poly resistor).
* Reference branch: XM5 = 10 x XM1 pulls 75 uA through the diode XM6 = 940 U (U = the DAC's unit
* pfet W 0.42 L 2), so U carries 0.08 uA and a coarse unit (160 U) 12.8 uA at tt: 85 kHz a fine
* LSB near 600 MHz in the tuning bench at tt (130 aimed at; "The oscillator: design notes" has the next step). A strong branch, so that the DAC's gate capacitance charges quickly.
* vbp = vbpr through the low-pass XRF (res_high_po, about 100 kohm) and the DAC gates plus XCF
* (MIM, 5 pF, to vdd so that vbp follows supply noise like the pfet sources): corner about
* 25 kHz by the sizes (<= 50 kHz, B2). Start-up bypass (B2): XBY shorts XRF while vt is low; vt is a 1 pF MIM
* charged by 15 U (about 1.2 uA) from the moment the bias runs. Until vt reaches about 0.35 V (the
* skewed inverter XBIN/XBIP, sharpened by two inverters) a boost triples the reference branch: XBO1 adds 150 uA and XM6B adds
* twice XM6's units, so the current density and vbpr stay where they settle, while the DAC's gate
* capacitance (about 70 pF, 1 V of swing) charges three times faster (about 0.3 us). vbp follows
* vbpr through the bypass until it opens (vtb falls at vt about 1.1 V), 1.1 us after en at tt; the
* DAC current is within 1 % 0.99 us after en (benches/bias.sp, tt).
* en low: vx and vbpr pulled to vdd, vn and vt to vss: every current off, vbp at vdd.
* Power: 0.165 mW at tt 27 C (benches/bias.sp), within 0.3 mW; the current rises with
* temperature (reference 1.6 x from -40 to 125 C in an operating-point check at tt).
.subckt bias vdd vss en vbp
XINN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ en inverter, minimum size
XINP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ en inverter, minimum size
XM1 vn vn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ beta multiplier diode: L 2 for low CLM, W/L 1 sets I with R
XM2 vx vn vr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4  $ K = 4: (1 - 1/sqrt K)^2 = 1/4
XR1 vr vss vss sky130_fd_pr__res_high_po_0p35 l=13  $ about 13 kohm: 7.5 uA with K = 4, W/L = 1
XM3 vx vx vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ pfet mirror diode, L 1 for low CLM
XM4 vn vx vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ pfet mirror output, equal to XM3
XM5 vbpr vn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10  $ reference branch, 10 x XM1 = 75 uA
XM6 vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=800  $ diode of 800 DAC units: U = 0.094 uA, a band 15 uA at tt (the top code's range at ss, design review S4)
XOFF1 vx en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ off: beta multiplier mirror to vdd
XOFF2 vbpr en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ off: DAC gates to vdd
XOFF3 vn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ off: nfet gates to vss
XSU1 sdet enb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ start-up sense load: long, about 1 uA
XSU2 sdet vn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ start-up sense: pulls sdet low once vn is up
XSU3 sdet enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ start-up off while en is low
XSU4 vx sdet vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ start-up kick: pulls vx low while the multiplier is off
XT1 vt vbpr vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=13  $ timer current: 13 U, about 1.2 uA (as 15 U of 940)
XT2 vt enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ timer reset while en is low
XCT vt vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  $ timer capacitor, 1 pF
XBO1 d6b vn xbo vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20  $ start-up boost: 20 x XM1, 150 uA more while the DAC gates charge; on the boost diode side of XBO3, so XBO3 opening first leaves vbpr undisturbed
XBO2 xbo vbo vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1  $ boost switch, wide: about 20 mV at 150 uA, so XBO1 keeps its share
XM6B d6b vbpr vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1600  $ boost diode: 2 x XM6 for 2 x its current, so vbpr keeps its value while boosted
XBO3 d6b vbo vbpr vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ boost diode switch
XBIN vb1 vt vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ boost-end inverter, skewed low (strong nfet): boost ends at vt about 0.35 V
XBIP vb1 vt vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ weak pull-up of the skewed inverter
XBI2N vb2 vb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ two inverters sharpen vbo, so XBO2 and XBO3 open together
XBI2P vb2 vb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ (a slow vbo let XBO1 pull vbpr down through a half-open XBO3)
XBI3N vbo vb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ second sharpening inverter
XBI3P vbo vb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ second sharpening inverter
XTIN vtb vt vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ bypass-end inverter, skewed high (weak nfet): bypass opens at vt about 1.1 V
XTIP vtb vt vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ strong pull-up of the skewed inverter
XBY vbp vtb vbpr vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ bypass: nfet, passes vbpr ~ 0.8 V with 1 V of overdrive; about 1 kohm, so vbp follows vbpr with 60 ns
XRF vbpr vbp vss sky130_fd_pr__res_high_po_0p35 l=100  $ filter resistor, about 100 kohm
XCF vbp vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ filter capacitor, 5 pF, beside the DAC gates
* estimated wire loads
Cw_enb enb vss 2f
Cw_vn vn vss 2f
Cw_vx vx vss 2f
Cw_vr vr vss 2f
Cw_vbpr vbpr vss 2f
Cw_sdet sdet vss 2f
Cw_vt vt vss 2f
Cw_vtb vtb vss 2f
Cw_vb1 vb1 vss 2f
Cw_vb2 vb2 vss 2f
Cw_vbo vbo vss 2f
Cw_xbo xbo vss 2f
Cw_d6b d6b vss 2f
Cw_vbp vbp vss 2f
.ends bias

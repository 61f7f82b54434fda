* ---------------------------------------------------------------------------------------------
* bias: beta multiplier, start-up and the filtered DAC gate line vbp
* ---------------------------------------------------------------------------------------------
* Reasoning and figures: "The oscillator: design notes", bias. 31 MOSFETs, 2 kit resistors, 2 MIM.
.subckt bias vdd vss en vbp
* en inverter
XINN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ en inverter, minimum size
XINP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ en inverter, minimum size
* beta multiplier, K = 4, two of each device: 15 uA a branch
XM1 vn vn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ beta multiplier diode: L 2 for low CLM, W/L 1 sets I with R; m 2 and half R for twice the current, so vn keeps its time constant under XM5's and XBO1's larger gates
XM2 vx vn vr vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=8 m=8  $ K = 4: (1 - 1/sqrt K)^2 = 1/4
XR1 vr vss vss sky130_fd_pr__res_high_po_0p35 l=6  $ about 6.5 kohm (l 6, not 6.5: the strip's ends): 15 uA with K = 4, m 2
XM3 vx vx vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ pfet mirror diode, L 1 for low CLM
XM4 vn vx vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2  $ pfet mirror output, equal to XM3
* reference branch: 127.5 uA into the DAC unit's diode
XM5 vbpr vn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=17 m=17  $ reference branch, 8.5 x XM1 = 127.5 uA: 1.7 x the unit current of the first cut (W 0.42 units), so the ring at twice the width keeps its frequency at a code (its fixed loads do not double)
XM6 vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1600 m=1600  $ diode of 800 DAC units (U: two W 0.42 L 2): 0.080 uA a device, U 0.16 uA, a band 25.5 uA at tt (the ring at twice the width, design review T2)
XOFF1 vx en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ off: beta multiplier mirror to vdd
XOFF2 vbpr en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ off: DAC gates to vdd
XOFF3 vn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ off: nfet gates to vss
* start-up sense and kick; timer XT1, XT2, XCT (ends the boost at vt about 0.5 V, the bypass at vt about 1 V)
XSU1 sdet enb vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ start-up sense load: long, about 1 uA
XSU2 sdet vn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ start-up sense: pulls sdet low once vn is up
XSU3 sdet enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ start-up off while en is low
XSU4 vx sdet vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1  $ start-up kick: pulls vx low while the multiplier is off
XT1 vt vbpr vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=15 m=15  $ timer current: 15 unit devices at the diode's density, about 1.2 uA
XT2 vt enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ timer reset while en is low
XCT vt vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ timer capacitor, 0.8 pF: about 1.5 V/us at tt, so the boost ends early enough at ff -40 C
* start-up boost: more reference current while the DAC gates charge
XBO1 d6b vn xbo vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=50 m=50  $ start-up boost through XM6B while the DAC gates charge; L 1, a quarter of L 2's gate area a unit, so that its gate's charge at the boost's end kicks vn less (m 50: about 300 uA, 2.35 x XM5's, for the DAC's doubled gates; W/L 1 at L 1 carries less than at L 2)
XBO2 xbo vbo vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=1  $ boost switch, wide: about 20 mV at 300 uA, so XBO1 keeps its share
XM6B d6b vbpr vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=3760 m=3760  $ boost diode: 2.35 x XM6 for XBO1's 2.35 x its current, so vbpr keeps its value while boosted
XBO3 d6b vbo vbpr vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ boost diode switch, W 8 for 300 uA
XBO4 xbo vbo vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ holds xbo at vdd once the boost ends: a floating xbo crept up for microseconds and dragged vn through XBO1's gate
* boost-end and bypass-end inverters
XBIN vb1 vt vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1  $ boost-end inverter, skewed low (strong nfet): boost ends at vt about 0.35 V
XBIP vb1 vt vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ weak pull-up of the skewed inverter
XBI2N vb2 vb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ two inverters sharpen vbo, so XBO2 and XBO3 open together
XBI2P vb2 vb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ (a slow vbo let XBO1 pull vbpr down through a half-open XBO3)
XBI3N vbo vb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ second sharpening inverter
XBI3P vbo vb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ second sharpening inverter
XTIN vtb vt vss vss sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ bypass-end inverter, skewed high (weak nfet): bypass opens at vt about 1.1 V
XTIP vtb vt vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1  $ strong pull-up of the skewed inverter
* vbp filter and its start-up bypass
XBY vbp vtb vbpr vss sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4  $ bypass: nfet, passes vbpr ~ 0.8 V; m 4 for the doubled DAC gates (m 2 a gate area: at ss 1.71 V, 125 C one W 8 left vbp 3.6 mV high when it opened); its drain junction is vbp's only leak (about 0.35 nA at 125 C, twice m 2's)
XRF vbpr vbp vss sky130_fd_pr__res_high_po_0p35 l=2000  $ filter resistor, 2.0 Mohm: its own noise and the multiplier's fall as 1/(sqrt(R) C) and 1/(R C) above the corner (about 0.9 kHz with the doubled DAC gates); a serpentine, about 3000 um2
XCF vbp vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ filter capacitor, 5 pF, to vdd (vbp follows the pfet sources), beside about 140 pF of DAC gates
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

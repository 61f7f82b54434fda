* ---------------------------------------------------------------------------------------------
* dac: cascoded PMOS current-steering DAC into vring, the ring's supply
* ---------------------------------------------------------------------------------------------
* U, the fine LSB, is two pfet_01v8 W 0.42 L 2 (m 2 a unit); a band is 160 U. Band b: u[k] = (k < b >> 3),
* cb = b & 7.
* A unit: mirror XM from vbp, cascode XC from vcas, then XS to vring (code high) or XD to vss.
.subckt dac vdd vss vbp u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vring
* cascode bias: a five-band replica of the mirror into an nfet mirror; XB sets vcas below vdd
XMR nr vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1600 m=1600  $ replica of five bands (800 U) from vbp: the cascode bias follows the unit current; five bands so that XCC slews to vcas before the bias opens its bypass
XNR1 nr nr vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10  $ nfet mirror diode, L 1 for low CLM, 10 x for five bands of 30 uA
XNR2 vcas nr vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10  $ nfet mirror output: five bands' current out of vcas
XB vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=10 m=10  $ vcas diode: L near XC's, W/L 1/22 of a band's XC for each half band of the replica, so its Vsg exceeds XC's by the mirror's Vsd (0.23-0.35 V)
XCC vcas vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70  $ 9.8 pF to vdd (vcas is referred to vdd): holds vcas against the cascodes' gate-drain coupling, over the mirror array; twice 5 pF for the cascodes at twice the width (5 pF let vbp drift 4 LSB over the DAC bench at ff 1.71 V 125 C)
* base: 3 bands always on
XMB db vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=960 m=960  $ 480 U: 3 bands, sets the lowest code (<= 300 MHz at ff 125 C)
XCB vring vcas db vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=3 m=3  $ cascode, 3 x the band's: holds the base's drain still while vring moves
* unary unit 0: 8 bands, on while u0 is high (bands 8 and up)
XMU0 du0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2560 m=2560  $ 1280 U: 8 bands
XCU0 xu0 vcas du0 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8 m=8  $ cascode: 8 x the band's W 16 L 0.3 for 8 x its current
XSU0 vring gu0 xu0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  $ steering to vring: 8 x the band's W 8
XDU0 vss u0 xu0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8  $ steering to vss while off: 8 x the band's
XNU0 gu0 u0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum for 8 x the switch gate
XPU0 gu0 u0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum, as its pull-down
* unary unit 1: 8 bands, on while u1 is high (bands 16 and up)
XMU1 du1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2560 m=2560  $ 1280 U: 8 bands
XCU1 xu1 vcas du1 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8 m=8  $ cascode: 8 x the band's W 16 L 0.3 for 8 x its current
XSU1 vring gu1 xu1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  $ steering to vring: 8 x the band's W 8
XDU1 vss u1 xu1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8  $ steering to vss while off: 8 x the band's
XNU1 gu1 u1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum for 8 x the switch gate
XPU1 gu1 u1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum, as its pull-down
* unary unit 2: 8 bands, on while u2 is high (bands 24 and up)
XMU2 du2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2560 m=2560  $ 1280 U: 8 bands
XCU2 xu2 vcas du2 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8 m=8  $ cascode: 8 x the band's W 16 L 0.3 for 8 x its current
XSU2 vring gu2 xu2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  $ steering to vring: 8 x the band's W 8
XDU2 vss u2 xu2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8  $ steering to vss while off: 8 x the band's
XNU2 gu2 u2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum for 8 x the switch gate
XPU2 gu2 u2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum, as its pull-down
* unary unit 3: 8 bands, on while u3 is high (bands 32 and up)
XMU3 du3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2560 m=2560  $ 1280 U: 8 bands
XCU3 xu3 vcas du3 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8 m=8  $ cascode: 8 x the band's W 16 L 0.3 for 8 x its current
XSU3 vring gu3 xu3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  $ steering to vring: 8 x the band's W 8
XDU3 vss u3 xu3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8  $ steering to vss while off: 8 x the band's
XNU3 gu3 u3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum for 8 x the switch gate
XPU3 gu3 u3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum, as its pull-down
* unary unit 4: 8 bands, on while u4 is high (bands 40 and up)
XMU4 du4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2560 m=2560  $ 1280 U: 8 bands
XCU4 xu4 vcas du4 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8 m=8  $ cascode: 8 x the band's W 16 L 0.3 for 8 x its current
XSU4 vring gu4 xu4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  $ steering to vring: 8 x the band's W 8
XDU4 vss u4 xu4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8  $ steering to vss while off: 8 x the band's
XNU4 gu4 u4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum for 8 x the switch gate
XPU4 gu4 u4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum, as its pull-down
* unary unit 5: 8 bands, on while u5 is high (bands 48 and up)
XMU5 du5 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2560 m=2560  $ 1280 U: 8 bands
XCU5 xu5 vcas du5 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8 m=8  $ cascode: 8 x the band's W 16 L 0.3 for 8 x its current
XSU5 vring gu5 xu5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  $ steering to vring: 8 x the band's W 8
XDU5 vss u5 xu5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8  $ steering to vss while off: 8 x the band's
XNU5 gu5 u5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum for 8 x the switch gate
XPU5 gu5 u5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum, as its pull-down
* unary unit 6: 8 bands, on while u6 is high (bands 56 and up)
XMU6 du6 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2560 m=2560  $ 1280 U: 8 bands
XCU6 xu6 vcas du6 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=8 m=8  $ cascode: 8 x the band's W 16 L 0.3 for 8 x its current
XSU6 vring gu6 xu6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=8 m=8  $ steering to vring: 8 x the band's W 8
XDU6 vss u6 xu6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=8 m=8  $ steering to vss while off: 8 x the band's
XNU6 gu6 u6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum for 8 x the switch gate
XPU6 gu6 u6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ code inverter: 8 x minimum, as its pull-down
* binary unit 0: 1 band, on while cb0 is high
XMCB0 dcb0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=320 m=320  $ 160 U: 1 band
XCCB0 xcb0 vcas dcb0 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1  $ cascode, the band's: W 16 L 0.3, about 0.1 V saturation at 30 uA; L 0.3 for low DIBL
XSCB0 vring gcb0 xcb0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1  $ steering to vring, the band's: W 8, about 15 mV at 30 uA
XDCB0 vss cb0 xcb0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1  $ steering to vss while off, the band's
XNCB0 gcb0 cb0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPCB0 gcb0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* binary unit 1: 2 bands, on while cb1 is high
XMCB1 dcb1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=640 m=640  $ 320 U: 2 bands
XCCB1 xcb1 vcas dcb1 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=2 m=2  $ cascode: 2 x the band's
XSCB1 vring gcb1 xcb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2  $ steering to vring: 2 x the band's
XDCB1 vss cb1 xcb1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=2 m=2  $ steering to vss while off: 2 x the band's
XNCB1 gcb1 cb1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2  $ code inverter, 2 x minimum for 2 x the switch gate
XPCB1 gcb1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2  $ code inverter, 2 x minimum
* binary unit 2: 4 bands, on while cb2 is high
XMCB2 dcb2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1280 m=1280  $ 640 U: 4 bands
XCCB2 xcb2 vcas dcb2 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=4 m=4  $ cascode: 4 x the band's
XSCB2 vring gcb2 xcb2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4  $ steering to vring: 4 x the band's
XDCB2 vss cb2 xcb2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=4 m=4  $ steering to vss while off: 4 x the band's
XNCB2 gcb2 cb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4  $ code inverter, 4 x minimum for 4 x the switch gate
XPCB2 gcb2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4  $ code inverter, 4 x minimum
* fine bit 0
XMF0 df0 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2  $ 2^0 U
XCF0 xf0 vcas df0 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ cascode, minimum W, below the band's density: its drain sits lower, at most 0.3 % more current
XSF0 vring gf0 xf0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vring, minimum W
XDF0 vss fine0 xf0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off, minimum
XNF0 gf0 fine0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF0 gf0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 1
XMF1 df1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4  $ 2^1 U
XCF1 xf1 vcas df1 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ cascode, minimum W, below the band's density: its drain sits lower, at most 0.3 % more current
XSF1 vring gf1 xf1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vring, minimum W
XDF1 vss fine1 xf1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off, minimum
XNF1 gf1 fine1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF1 gf1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 2
XMF2 df2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8  $ 2^2 U
XCF2 xf2 vcas df2 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ cascode, minimum W, below the band's density: its drain sits lower, at most 0.3 % more current
XSF2 vring gf2 xf2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vring, minimum W
XDF2 vss fine2 xf2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off, minimum
XNF2 gf2 fine2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF2 gf2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 3
XMF3 df3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16  $ 2^3 U
XCF3 xf3 vcas df3 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1  $ cascode: the band's W 16 times 2^3/160, the band's density
XSF3 vring gf3 xf3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vring, minimum W
XDF3 vss fine3 xf3 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off, minimum
XNF3 gf3 fine3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF3 gf3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 4
XMF4 df4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32  $ 2^4 U
XCF4 xf4 vcas df4 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1  $ cascode: the band's W 16 times 2^4/160, the band's density
XSF4 vring gf4 xf4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 m=1  $ steering to vring: the band's W 8 times 2^4/160
XDF4 vss fine4 xf4 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off, minimum
XNF4 gf4 fine4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF4 gf4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 5
XMF5 df5 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=64 m=64  $ 2^5 U
XCF5 xf5 vcas df5 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1  $ cascode: the band's W 16 times 2^5/160, the band's density
XSF5 vring gf5 xf5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=1  $ steering to vring: the band's W 8 times 2^5/160
XDF5 vss fine5 xf5 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off, minimum
XNF5 gf5 fine5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF5 gf5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 6
XMF6 df6 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=128 m=128  $ 2^6 U
XCF6 xf6 vcas df6 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=6.4 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=1  $ cascode: the band's W 16 times 2^6/160, the band's density
XSF6 vring gf6 xf6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.2 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=1  $ steering to vring: the band's W 8 times 2^6/160
XDF6 vss fine6 xf6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ steering to vss while off, minimum
XNF6 gf6 fine6 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF6 gf6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* fine bit 7
XMF7 df7 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=256 m=256  $ 2^7 U
XCF7 xf7 vcas df7 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=12.8 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18 m=1  $ cascode: the band's W 16 times 2^7/160, the band's density
XSF7 vring gf7 xf7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=6.4 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 m=1  $ steering to vring: the band's W 8 times 2^7/160
XDF7 vss fine7 xf7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.67 nf=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92 m=1  $ steering to vss while off: the band's W 0.84 times 2^7/160
XNF7 gf7 fine7 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
XPF7 gf7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1  $ code inverter, minimum size
* estimated wire loads. Mirror drains: each coarse unit's devices spread over the whole array (about
* 240 um square at two devices a unit) for a common centroid, so each drain is a strap across it,
* about 280 um of metal 2: 28 fF; fine drains 1-5 fF (bits 0-3 at the centre, 4-7 around it).
* Cascode and switch nodes, local.
Cw_du0 du0 vss 28f
Cw_xu0 xu0 vss 2f
Cw_gu0 gu0 vss 2f
Cw_du1 du1 vss 28f
Cw_xu1 xu1 vss 2f
Cw_gu1 gu1 vss 2f
Cw_du2 du2 vss 28f
Cw_xu2 xu2 vss 2f
Cw_gu2 gu2 vss 2f
Cw_du3 du3 vss 28f
Cw_xu3 xu3 vss 2f
Cw_gu3 gu3 vss 2f
Cw_du4 du4 vss 28f
Cw_xu4 xu4 vss 2f
Cw_gu4 gu4 vss 2f
Cw_du5 du5 vss 28f
Cw_xu5 xu5 vss 2f
Cw_gu5 gu5 vss 2f
Cw_du6 du6 vss 28f
Cw_xu6 xu6 vss 2f
Cw_gu6 gu6 vss 2f
Cw_dcb0 dcb0 vss 28f
Cw_xcb0 xcb0 vss 2f
Cw_gcb0 gcb0 vss 2f
Cw_dcb1 dcb1 vss 28f
Cw_xcb1 xcb1 vss 2f
Cw_gcb1 gcb1 vss 2f
Cw_dcb2 dcb2 vss 28f
Cw_xcb2 xcb2 vss 2f
Cw_gcb2 gcb2 vss 2f
Cw_df0 df0 vss 1f
Cw_xf0 xf0 vss 1f
Cw_gf0 gf0 vss 1f
Cw_df1 df1 vss 1f
Cw_xf1 xf1 vss 1f
Cw_gf1 gf1 vss 1f
Cw_df2 df2 vss 1f
Cw_xf2 xf2 vss 1f
Cw_gf2 gf2 vss 1f
Cw_df3 df3 vss 1f
Cw_xf3 xf3 vss 1f
Cw_gf3 gf3 vss 1f
Cw_df4 df4 vss 5f
Cw_xf4 xf4 vss 1f
Cw_gf4 gf4 vss 1f
Cw_df5 df5 vss 5f
Cw_xf5 xf5 vss 1f
Cw_gf5 gf5 vss 1f
Cw_df6 df6 vss 5f
Cw_xf6 xf6 vss 1f
Cw_gf6 gf6 vss 1f
Cw_df7 df7 vss 5f
Cw_xf7 xf7 vss 1f
Cw_gf7 gf7 vss 1f
Cw_db db vss 2f
Cw_nr nr vss 2f
Cw_vcas vcas vss 28f
Cw_vring vring vss 20f
.ends dac

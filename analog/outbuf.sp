* outbuf: tapered CMOS buffer, non-inverting, ls0 to the ADC clock pin (300 fF), bamtune.
* Ports: vdd vss in out. Four inverters, taper about 3 a stage from a small input (about 3 fF on
* ls0) to the last stage; pmos/nmos width 2.2 for equal rise and fall (measured on-currents at tt:
* nfet 475 uA/um, pfet 183 uA/um; 2.2 rather than 2.6 because the pmos edge gains from velocity
* saturation less). Last stage: 300 fF x 1.08 V (20-80 %) / 150 ps = 2.2 mA average; 10 um of
* nmos gives about 4 mA peak at tt, margin for ss.
* Device count: 8.
.subckt outbuf vdd vss in out
* stage 1: small, about 3 fF on the phase line
XM1n o1 in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XM1p o1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 m=1
* stage 2: taper 2.8
XM2n o2 o1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 m=1
XM2p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 m=1
* stage 3: taper 2.7
XM3n o3 o2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3.8 nf=1 ad=1.102 as=1.102 pd=8.18 ps=8.18 m=1
XM3p o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8.4 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 m=1
* stage 4: taper 2.6, sized for 150 ps edges into 300 fF
XM4n out o3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
XM4p out o3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 m=1
* wire loads (estimates)
Cw_o1 o1 vss 1f
Cw_o2 o2 vss 2f
Cw_o3 o3 vss 3f
Cw_out out vss 5f
.ends outbuf

* ---------------------------------------------------------------------------------------------
* ocload: copy of the ADC clock buffer's input, for untapped second outputs
* ---------------------------------------------------------------------------------------------
* Ports: vdd vss in. Device count: 2 MOSFETs.
.subckt ocload vdd vss in
XMn vss in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1  $ outbuf XM1n's gate, as a MOS capacitor
XMp vdd in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.1 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 m=1  $ outbuf XM1p's gate, as a MOS capacitor
Cw_route in vss 9f  $ the route from the shifter to the buffer, as bamtune_analog's Cw_lsadc
.ends ocload

* ring bench (bamtune): frequency and vring against the supply current, and start-up from an
* all-zero state and from a latched state.
* Two copies of the ring (z: starts with every node and vring at 0 V; c: starts in the common-mode
* latched state p[i] = n[i] = alternating 0/vdd with vring at vdd, the state that an even loop
* could hold). Each is fed at vring by a pfet mirror like the DAC's (unit pfet_01v8 W 0.42 L 2,
* 1600 units) from one diode of 160 units carrying the bench reference iref, so vring sees a real
* current source's output impedance, as from the DAC. Each phase drives its lvlshift (the next
* stage), and each lvlshift output a StrongARM latch input (nfet_01v8_lvt W 2 L 0.15 gate) plus
* 10 fF of wire and taps.
* For each iref (ring current 10 x iref, 50 uA .. 1.2 mA) one transient from those two states,
* 60 ns: prints f_<copy>_<uA>_mhz (ls output of p0, rising edges 1 to 3 after 40 ns) and
* vr_<copy>_<uA> (vring mean over 40-60 ns). A copy that does not start fails its measure.
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.options method=trap
.include ../analog/ring.sp
.include ../analog/lvlshift.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
* bench reference: iref into a diode of 160 units; each ring gets 1600 units (x10)
Iref dg 0 5u
XMD dg dg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160
Cw_dg dg vss 5f
* copy z
XMSz zvr dg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1600
Cw_zvr zvr vss 30f
Xringz zvr vss zp0 zp1 zp2 zp3 zp4 zp5 zn0 zn1 zn2 zn3 zn4 zn5 ring
Xlsz0 vdd vss zvr zp0 zn0 zls0 zls0c lvlshift
XLz0 vss zls0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clz0 zls0 vss 10f
Xlsz1 vdd vss zvr zn1 zp1 zls1 zls1c lvlshift
XLz1 vss zls1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clz1 zls1 vss 10f
Xlsz2 vdd vss zvr zp2 zn2 zls2 zls2c lvlshift
XLz2 vss zls2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clz2 zls2 vss 10f
Xlsz3 vdd vss zvr zn3 zp3 zls3 zls3c lvlshift
XLz3 vss zls3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clz3 zls3 vss 10f
Xlsz4 vdd vss zvr zp4 zn4 zls4 zls4c lvlshift
XLz4 vss zls4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clz4 zls4 vss 10f
Xlsz5 vdd vss zvr zn5 zp5 zls5 zls5c lvlshift
XLz5 vss zls5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clz5 zls5 vss 10f
Xlsz6 vdd vss zvr zn0 zp0 zls6 zls6c lvlshift
XLz6 vss zls6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clz6 zls6 vss 10f
Xlsz7 vdd vss zvr zp1 zn1 zls7 zls7c lvlshift
XLz7 vss zls7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clz7 zls7 vss 10f
Xlsz8 vdd vss zvr zn2 zp2 zls8 zls8c lvlshift
XLz8 vss zls8 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clz8 zls8 vss 10f
Xlsz9 vdd vss zvr zp3 zn3 zls9 zls9c lvlshift
XLz9 vss zls9 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clz9 zls9 vss 10f
Xlsz10 vdd vss zvr zn4 zp4 zls10 zls10c lvlshift
XLz10 vss zls10 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clz10 zls10 vss 10f
Xlsz11 vdd vss zvr zp5 zn5 zls11 zls11c lvlshift
XLz11 vss zls11 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clz11 zls11 vss 10f
* copy c
XMSc cvr dg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1600
Cw_cvr cvr vss 30f
Xringc cvr vss cp0 cp1 cp2 cp3 cp4 cp5 cn0 cn1 cn2 cn3 cn4 cn5 ring
Xlsc0 vdd vss cvr cp0 cn0 cls0 cls0c lvlshift
XLc0 vss cls0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clc0 cls0 vss 10f
Xlsc1 vdd vss cvr cn1 cp1 cls1 cls1c lvlshift
XLc1 vss cls1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clc1 cls1 vss 10f
Xlsc2 vdd vss cvr cp2 cn2 cls2 cls2c lvlshift
XLc2 vss cls2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clc2 cls2 vss 10f
Xlsc3 vdd vss cvr cn3 cp3 cls3 cls3c lvlshift
XLc3 vss cls3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clc3 cls3 vss 10f
Xlsc4 vdd vss cvr cp4 cn4 cls4 cls4c lvlshift
XLc4 vss cls4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clc4 cls4 vss 10f
Xlsc5 vdd vss cvr cn5 cp5 cls5 cls5c lvlshift
XLc5 vss cls5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clc5 cls5 vss 10f
Xlsc6 vdd vss cvr cn0 cp0 cls6 cls6c lvlshift
XLc6 vss cls6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clc6 cls6 vss 10f
Xlsc7 vdd vss cvr cp1 cn1 cls7 cls7c lvlshift
XLc7 vss cls7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clc7 cls7 vss 10f
Xlsc8 vdd vss cvr cn2 cp2 cls8 cls8c lvlshift
XLc8 vss cls8 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clc8 cls8 vss 10f
Xlsc9 vdd vss cvr cp3 cn3 cls9 cls9c lvlshift
XLc9 vss cls9 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clc9 cls9 vss 10f
Xlsc10 vdd vss cvr cn4 cp4 cls10 cls10c lvlshift
XLc10 vss cls10 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clc10 cls10 vss 10f
Xlsc11 vdd vss cvr cp5 cn5 cls11 cls11c lvlshift
XLc11 vss cls11 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Clc11 cls11 vss 10f
* start states, forced during the operating point and released at t = 0 (the bias mirror
* starts settled): copy z all-zero, copy c latched
.ic v(zvr)=0 v(zp0)=0 v(zn0)=0 v(zp1)=0 v(zn1)=0 v(zp2)=0 v(zn2)=0 v(zp3)=0 v(zn3)=0 v(zp4)=0 v(zn4)=0 v(zp5)=0 v(zn5)=0
.ic v(cvr)={vdd} v(cp0)={vdd*1} v(cn0)={vdd*1} v(cp1)={vdd*0} v(cn1)={vdd*0} v(cp2)={vdd*1} v(cn2)={vdd*1} v(cp3)={vdd*0} v(cn3)={vdd*0} v(cp4)={vdd*1} v(cn4)={vdd*1} v(cp5)={vdd*0} v(cn5)={vdd*0}

.control
alter iref dc = 5e-6
tran 10p 60n
meas tran ta when v(zls0)=0.9 rise=1 td=40n
meas tran tb when v(zls0)=0.9 rise=3 td=40n
let f_z_50u_mhz = 2/(tb-ta)/1e6
meas tran vr_z_50u avg v(zvr) from=40n to=60n

print f_z_50u_mhz
meas tran ta when v(cls0)=0.9 rise=1 td=40n
meas tran tb when v(cls0)=0.9 rise=3 td=40n
let f_c_50u_mhz = 2/(tb-ta)/1e6
meas tran vr_c_50u avg v(cvr) from=40n to=60n

print f_c_50u_mhz
destroy all
alter iref dc = 10e-6
tran 10p 60n
meas tran ta when v(zls0)=0.9 rise=1 td=40n
meas tran tb when v(zls0)=0.9 rise=3 td=40n
let f_z_100u_mhz = 2/(tb-ta)/1e6
meas tran vr_z_100u avg v(zvr) from=40n to=60n

print f_z_100u_mhz
meas tran ta when v(cls0)=0.9 rise=1 td=40n
meas tran tb when v(cls0)=0.9 rise=3 td=40n
let f_c_100u_mhz = 2/(tb-ta)/1e6
meas tran vr_c_100u avg v(cvr) from=40n to=60n

print f_c_100u_mhz
destroy all
alter iref dc = 20e-6
tran 10p 60n
meas tran ta when v(zls0)=0.9 rise=1 td=40n
meas tran tb when v(zls0)=0.9 rise=3 td=40n
let f_z_200u_mhz = 2/(tb-ta)/1e6
meas tran vr_z_200u avg v(zvr) from=40n to=60n

print f_z_200u_mhz
meas tran ta when v(cls0)=0.9 rise=1 td=40n
meas tran tb when v(cls0)=0.9 rise=3 td=40n
let f_c_200u_mhz = 2/(tb-ta)/1e6
meas tran vr_c_200u avg v(cvr) from=40n to=60n

print f_c_200u_mhz
destroy all
alter iref dc = 40e-6
tran 10p 60n
meas tran ta when v(zls0)=0.9 rise=1 td=40n
meas tran tb when v(zls0)=0.9 rise=3 td=40n
let f_z_400u_mhz = 2/(tb-ta)/1e6
meas tran vr_z_400u avg v(zvr) from=40n to=60n

print f_z_400u_mhz
meas tran ta when v(cls0)=0.9 rise=1 td=40n
meas tran tb when v(cls0)=0.9 rise=3 td=40n
let f_c_400u_mhz = 2/(tb-ta)/1e6
meas tran vr_c_400u avg v(cvr) from=40n to=60n

print f_c_400u_mhz
destroy all
alter iref dc = 80e-6
tran 10p 60n
meas tran ta when v(zls0)=0.9 rise=1 td=40n
meas tran tb when v(zls0)=0.9 rise=3 td=40n
let f_z_800u_mhz = 2/(tb-ta)/1e6
meas tran vr_z_800u avg v(zvr) from=40n to=60n

print f_z_800u_mhz
meas tran ta when v(cls0)=0.9 rise=1 td=40n
meas tran tb when v(cls0)=0.9 rise=3 td=40n
let f_c_800u_mhz = 2/(tb-ta)/1e6
meas tran vr_c_800u avg v(cvr) from=40n to=60n

print f_c_800u_mhz
destroy all
alter iref dc = 120e-6
tran 10p 60n
meas tran ta when v(zls0)=0.9 rise=1 td=40n
meas tran tb when v(zls0)=0.9 rise=3 td=40n
let f_z_1200u_mhz = 2/(tb-ta)/1e6
meas tran vr_z_1200u avg v(zvr) from=40n to=60n

print f_z_1200u_mhz
meas tran ta when v(cls0)=0.9 rise=1 td=40n
meas tran tb when v(cls0)=0.9 rise=3 td=40n
let f_c_1200u_mhz = 2/(tb-ta)/1e6
meas tran vr_c_1200u avg v(cvr) from=40n to=60n

print f_c_1200u_mhz
destroy all
.endc
.end

* ---------------------------------------------------------------------------------------------
* lvlshift.sp: the level shifters' delays, pair window and power on the ring
* ---------------------------------------------------------------------------------------------
* The ring is fed at vring by a pfet mirror like the DAC's (unit pfet_01v8 W 0.42 L 2, 1600 units
* from a diode of 160 carrying iref), so each shifter sees the ring's own edges. The twelve
* shifters and their bias run from their own source vls (= vdd), so their power is read alone.
* Each first output carries two latch inputs (nfet_01v8_lvt W 2 gates) and 10 fF of route, each
* second output a copy of the ADC clock buffer's input (ocload).
* Three cases: low (iref 4 uA, 160 ns: below the lowest code's current, the lowest vring), f600 (iref
* scaled from a first run at 40 uA to put the ring at 600 MHz) and top (100 uA: above the top code).
* Prints for each case: f_<case>_mhz, vr_<case>, ls_hi_<case> / ls_lo_<case> (ls0's max and min,
* rail to rail is > 0.95 vdd and < 0.05 vdd), tdr_<case> / tdf_<case> (p0 - n0 crossing to ls0 at
* vdd/2, rising and falling), win_<case>_ps (the largest time that ls0 and ls6, or ls3 and ls9,
* stand on the same side of vdd/2 at one edge) and p_ls_<case>_mw (twelve shifters and lsbias);
* window_ps is win_f600_ps, the architecture's 20 ps.
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.csparam vsup={vdd}
.options method=trap
.include ../analog/ring.sp
.include ../analog/lvlshift.sp
.include ../analog/lsbias.sp
.include ../analog/ocload.sp
Vdd vdd 0 {vdd}
Vls vls 0 {vdd}
Vss vss 0 0
Iref dg 0 40u
XMD dg dg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=160 m=160
XMS vring dg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1600 m=1600
Cw_dg dg vss 5f
Cw_vring vring vss 30f
Xring vring vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 ring
Xlsb vls vss vb lsbias
Xls0 vls vss vring p0 n0 ls0 lc0 vb lvlshift
XLa0 vss ls0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XLb0 vss ls0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl0 ls0 vss 10f
Xol0 vdd vss lc0 ocload
Xls1 vls vss vring n1 p1 ls1 lc1 vb lvlshift
XLa1 vss ls1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XLb1 vss ls1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl1 ls1 vss 10f
Xol1 vdd vss lc1 ocload
Xls2 vls vss vring p2 n2 ls2 lc2 vb lvlshift
XLa2 vss ls2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XLb2 vss ls2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl2 ls2 vss 10f
Xol2 vdd vss lc2 ocload
Xls3 vls vss vring n3 p3 ls3 lc3 vb lvlshift
XLa3 vss ls3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XLb3 vss ls3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl3 ls3 vss 10f
Xol3 vdd vss lc3 ocload
Xls4 vls vss vring p4 n4 ls4 lc4 vb lvlshift
XLa4 vss ls4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XLb4 vss ls4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl4 ls4 vss 10f
Xol4 vdd vss lc4 ocload
Xls5 vls vss vring n5 p5 ls5 lc5 vb lvlshift
XLa5 vss ls5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XLb5 vss ls5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl5 ls5 vss 10f
Xol5 vdd vss lc5 ocload
Xls6 vls vss vring n0 p0 ls6 lc6 vb lvlshift
XLa6 vss ls6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XLb6 vss ls6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl6 ls6 vss 10f
Xol6 vdd vss lc6 ocload
Xls7 vls vss vring p1 n1 ls7 lc7 vb lvlshift
XLa7 vss ls7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XLb7 vss ls7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl7 ls7 vss 10f
Xol7 vdd vss lc7 ocload
Xls8 vls vss vring n2 p2 ls8 lc8 vb lvlshift
XLa8 vss ls8 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XLb8 vss ls8 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl8 ls8 vss 10f
Xol8 vdd vss lc8 ocload
Xls9 vls vss vring p3 n3 ls9 lc9 vb lvlshift
XLa9 vss ls9 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XLb9 vss ls9 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl9 ls9 vss 10f
Xol9 vdd vss lc9 ocload
Xls10 vls vss vring n4 p4 ls10 lc10 vb lvlshift
XLa10 vss ls10 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XLb10 vss ls10 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl10 ls10 vss 10f
Xol10 vdd vss lc10 ocload
Xls11 vls vss vring p5 n5 ls11 lc11 vb lvlshift
XLa11 vss ls11 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XLb11 vss ls11 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl11 ls11 vss 10f
Xol11 vdd vss lc11 ocload
.ic v(p0)=0

.control
set num_threads=1
let vh = vsup/2
alter iref dc = 4e-6
tran 5p 160n 0 20p
let pn = v(p0) - v(n0)
meas tran ta when v(ls0)=$&vh rise=1 td=100n
meas tran tb when v(ls0)=$&vh rise=3 td=100n
let tp = (tb - ta) / 2
let f_low_mhz = 1 / tp / 1e6
meas tran vr_low avg v(vring) from=100n to=160n
meas tran ls_hi_low max v(ls0) from=120n to=160n
meas tran ls_lo_low min v(ls0) from=120n to=160n
meas tran tpr when pn=0 rise=1 td=120n
meas tran tlr when v(ls0)=$&vh rise=1 td=$&tpr
meas tran tpf when pn=0 fall=1 td=120n
meas tran tlf when v(ls0)=$&vh fall=1 td=$&tpf
let tdr_low = tlr - tpr
let tdf_low = tlf - tpf
let tq = tp / 4
let t0 = tlr - tq
meas tran u0 when v(ls6)=$&vh fall=1 td=$&t0
let t0 = tlf - tq
meas tran u1 when v(ls6)=$&vh rise=1 td=$&t0
meas tran q3 when v(ls3)=$&vh rise=1 td=120n
let t0 = q3 - tq
meas tran u3 when v(ls9)=$&vh fall=1 td=$&t0
meas tran r3 when v(ls3)=$&vh fall=1 td=120n
let t0 = r3 - tq
meas tran u4 when v(ls9)=$&vh rise=1 td=$&t0
let w1 = abs(u0 - tlr)
let w2 = abs(u1 - tlf)
let w3 = abs(u3 - q3)
let w4 = abs(u4 - r3)
let w12 = (w1 gt w2) * w1 + (w1 le w2) * w2
let w34 = (w3 gt w4) * w3 + (w3 le w4) * w4
let win_low_ps = 1e12 * ((w12 gt w34) * w12 + (w12 le w34) * w34)
meas tran ils avg i(vls) from=100n to=160n
let p_ls_low_mw = -ils * vsup * 1e3
print f_low_mhz vr_low ls_hi_low ls_lo_low tdr_low tdf_low win_low_ps p_ls_low_mw
destroy all
alter iref dc = 40e-6
tran 5p 30n 0 10p
meas tran ta when v(ls0)=$&vh rise=1 td=20n
meas tran tb when v(ls0)=$&vh rise=3 td=20n
let ir = 40e-6 * 600e6 * (tb - ta) / 2
set irv = "$&ir"
destroy all
alter iref dc = $irv
tran 5p 70n 0 10p
let pn = v(p0) - v(n0)
meas tran ta when v(ls0)=$&vh rise=1 td=40n
meas tran tb when v(ls0)=$&vh rise=3 td=40n
let tp = (tb - ta) / 2
let f_f600_mhz = 1 / tp / 1e6
meas tran vr_f600 avg v(vring) from=40n to=70n
meas tran ls_hi_f600 max v(ls0) from=50n to=70n
meas tran ls_lo_f600 min v(ls0) from=50n to=70n
meas tran tpr when pn=0 rise=1 td=50n
meas tran tlr when v(ls0)=$&vh rise=1 td=$&tpr
meas tran tpf when pn=0 fall=1 td=50n
meas tran tlf when v(ls0)=$&vh fall=1 td=$&tpf
let tdr_f600 = tlr - tpr
let tdf_f600 = tlf - tpf
let tq = tp / 4
let t0 = tlr - tq
meas tran u0 when v(ls6)=$&vh fall=1 td=$&t0
let t0 = tlf - tq
meas tran u1 when v(ls6)=$&vh rise=1 td=$&t0
meas tran q3 when v(ls3)=$&vh rise=1 td=50n
let t0 = q3 - tq
meas tran u3 when v(ls9)=$&vh fall=1 td=$&t0
meas tran r3 when v(ls3)=$&vh fall=1 td=50n
let t0 = r3 - tq
meas tran u4 when v(ls9)=$&vh rise=1 td=$&t0
let w1 = abs(u0 - tlr)
let w2 = abs(u1 - tlf)
let w3 = abs(u3 - q3)
let w4 = abs(u4 - r3)
let w12 = (w1 gt w2) * w1 + (w1 le w2) * w2
let w34 = (w3 gt w4) * w3 + (w3 le w4) * w4
let win_f600_ps = 1e12 * ((w12 gt w34) * w12 + (w12 le w34) * w34)
meas tran ils avg i(vls) from=40n to=70n
let p_ls_f600_mw = -ils * vsup * 1e3
print f_f600_mhz vr_f600 ls_hi_f600 ls_lo_f600 tdr_f600 tdf_f600 win_f600_ps p_ls_f600_mw
let window_ps = win_f600_ps
print window_ps
destroy all
alter iref dc = 100e-6
tran 5p 70n 0 10p
let pn = v(p0) - v(n0)
meas tran ta when v(ls0)=$&vh rise=1 td=40n
meas tran tb when v(ls0)=$&vh rise=3 td=40n
let tp = (tb - ta) / 2
let f_top_mhz = 1 / tp / 1e6
meas tran vr_top avg v(vring) from=40n to=70n
meas tran ls_hi_top max v(ls0) from=50n to=70n
meas tran ls_lo_top min v(ls0) from=50n to=70n
meas tran tpr when pn=0 rise=1 td=50n
meas tran tlr when v(ls0)=$&vh rise=1 td=$&tpr
meas tran tpf when pn=0 fall=1 td=50n
meas tran tlf when v(ls0)=$&vh fall=1 td=$&tpf
let tdr_top = tlr - tpr
let tdf_top = tlf - tpf
let tq = tp / 4
let t0 = tlr - tq
meas tran u0 when v(ls6)=$&vh fall=1 td=$&t0
let t0 = tlf - tq
meas tran u1 when v(ls6)=$&vh rise=1 td=$&t0
meas tran q3 when v(ls3)=$&vh rise=1 td=50n
let t0 = q3 - tq
meas tran u3 when v(ls9)=$&vh fall=1 td=$&t0
meas tran r3 when v(ls3)=$&vh fall=1 td=50n
let t0 = r3 - tq
meas tran u4 when v(ls9)=$&vh rise=1 td=$&t0
let w1 = abs(u0 - tlr)
let w2 = abs(u1 - tlf)
let w3 = abs(u3 - q3)
let w4 = abs(u4 - r3)
let w12 = (w1 gt w2) * w1 + (w1 le w2) * w2
let w34 = (w3 gt w4) * w3 + (w3 le w4) * w4
let win_top_ps = 1e12 * ((w12 gt w34) * w12 + (w12 le w34) * w34)
meas tran ils avg i(vls) from=40n to=70n
let p_ls_top_mw = -ils * vsup * 1e3
print f_top_mhz vr_top ls_hi_top ls_lo_top tdr_top tdf_top win_top_ps p_ls_top_mw
destroy all
.endc
.end

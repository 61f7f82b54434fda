* ---------------------------------------------------------------------------------------------
* lvlshift.sp: the level shifters' delays, pair window and power on the ring
* ---------------------------------------------------------------------------------------------
* The ring is fed at vring by a pfet mirror like the DAC's (unit pfet_01v8 W 0.42 L 2, 1600 units
* from a diode of 160 carrying iref), so each shifter sees the ring's own edges. The twelve
* shifters run from their own source vls (= vdd), so their power is read alone. Each first
* output carries two latch inputs (sa_latch's input pair, nfet_01v8_lvt W 5.5) and 11 fF of route, each
* second output a copy of the ADC clock buffer's input (ocload).
* Three cases: low (iref 4 uA, 320 ns: below the lowest code's current, the lowest vring), f600 (iref
* scaled twice from a first run at 40 uA to put the ring at 600 MHz) and top (100 uA: above the top code).
* Prints for each case: f_<case>_mhz, vr_<case>, ls_hi_<case> / ls_lo_<case> (ls0's max and min,
* rail to rail is > 0.95 vdd and < 0.05 vdd; sw_low = 1 where ls0 switches so at the low current, and
* only then its timing), tdr_<case> / tdf_<case> (p0 - n0 crossing to ls0 at
* vdd/2, rising and falling), win_<case>_ps (the largest time that ls0 and ls6, or ls3 and ls9,
* stand on the same side of vdd/2 at one edge) and p_ls_<case>_mw (the twelve shifters);
* window_ps is win_f600_ps, the architecture's 20 ps.
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.csparam vsup={vdd}
.options method=trap
.include ../analog/ring.sp
.include ../analog/lvlshift.sp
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
Xls0 vls vss vring p0 n0 ls0 lc0 lvlshift
XLa0 vss ls0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb0 vss ls0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cl0 ls0 vss 11f
Xol0 vdd vss lc0 ocload
Xls1 vls vss vring n1 p1 ls1 lc1 lvlshift
XLa1 vss ls1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb1 vss ls1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cl1 ls1 vss 11f
Xol1 vdd vss lc1 ocload
Xls2 vls vss vring p2 n2 ls2 lc2 lvlshift
XLa2 vss ls2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb2 vss ls2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cl2 ls2 vss 11f
Xol2 vdd vss lc2 ocload
Xls3 vls vss vring n3 p3 ls3 lc3 lvlshift
XLa3 vss ls3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb3 vss ls3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cl3 ls3 vss 11f
Xol3 vdd vss lc3 ocload
Xls4 vls vss vring p4 n4 ls4 lc4 lvlshift
XLa4 vss ls4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb4 vss ls4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cl4 ls4 vss 11f
Xol4 vdd vss lc4 ocload
Xls5 vls vss vring n5 p5 ls5 lc5 lvlshift
XLa5 vss ls5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb5 vss ls5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cl5 ls5 vss 11f
Xol5 vdd vss lc5 ocload
Xls6 vls vss vring n0 p0 ls6 lc6 lvlshift
XLa6 vss ls6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb6 vss ls6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cl6 ls6 vss 11f
Xol6 vdd vss lc6 ocload
Xls7 vls vss vring p1 n1 ls7 lc7 lvlshift
XLa7 vss ls7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb7 vss ls7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cl7 ls7 vss 11f
Xol7 vdd vss lc7 ocload
Xls8 vls vss vring n2 p2 ls8 lc8 lvlshift
XLa8 vss ls8 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb8 vss ls8 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cl8 ls8 vss 11f
Xol8 vdd vss lc8 ocload
Xls9 vls vss vring p3 n3 ls9 lc9 lvlshift
XLa9 vss ls9 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb9 vss ls9 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cl9 ls9 vss 11f
Xol9 vdd vss lc9 ocload
Xls10 vls vss vring n4 p4 ls10 lc10 lvlshift
XLa10 vss ls10 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb10 vss ls10 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cl10 ls10 vss 11f
Xol10 vdd vss lc10 ocload
Xls11 vls vss vring p5 n5 ls11 lc11 lvlshift
XLa11 vss ls11 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb11 vss ls11 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cl11 ls11 vss 11f
Xol11 vdd vss lc11 ocload
.ic v(p0)=0

.control
set num_threads=1
let vh = vsup/2
alter iref dc = 4e-6
tran 5p 320n 0 20p
let pn_l = v(p0) - v(n0)
meas tran vr_low avg v(vring) from=160n to=320n
meas tran ls_hi_low max v(ls0) from=240n to=320n
meas tran ls_lo_low min v(ls0) from=240n to=320n
meas tran ils_l avg i(vls) from=160n to=320n
let p_ls_low_mw = -ils_l * vsup * 1e3
let sw_low = (ls_hi_low gt 0.95 * vsup) * (ls_lo_low lt 0.05 * vsup)
print vr_low ls_hi_low ls_lo_low p_ls_low_mw sw_low
* below every used code's vring a shifter may hold: its timing is read only where ls0 switches
if sw_low
  meas tran ta_l when v(ls0)=$&vh rise=1 td=160n
  meas tran tb_l when v(ls0)=$&vh rise=2 td=160n
  let tp_l = tb_l - ta_l
  let f_low_mhz = 1 / tp_l / 1e6
  meas tran tpr_l when pn_l=0 rise=1 td=240n
  meas tran tlr_l when v(ls0)=$&vh rise=1 td=$&tpr_l
  meas tran tpf_l when pn_l=0 fall=1 td=240n
  meas tran tlf_l when v(ls0)=$&vh fall=1 td=$&tpf_l
  let tdr_low = tlr_l - tpr_l
  let tdf_low = tlf_l - tpf_l
  let tq_l = tp_l / 4
  let t0_l = tlr_l - tq_l
  meas tran u0_l when v(ls6)=$&vh fall=1 td=$&t0_l
  let t0_l = tlf_l - tq_l
  meas tran u1_l when v(ls6)=$&vh rise=1 td=$&t0_l
  meas tran q3_l when v(ls3)=$&vh rise=1 td=240n
  let t0_l = q3_l - tq_l
  meas tran u3_l when v(ls9)=$&vh fall=1 td=$&t0_l
  meas tran r3_l when v(ls3)=$&vh fall=1 td=240n
  let t0_l = r3_l - tq_l
  meas tran u4_l when v(ls9)=$&vh rise=1 td=$&t0_l
  let w1_l = abs(u0_l - tlr_l)
  let w2_l = abs(u1_l - tlf_l)
  let w3_l = abs(u3_l - q3_l)
  let w4_l = abs(u4_l - r3_l)
  let w12_l = (w1_l gt w2_l) * w1_l + (w1_l le w2_l) * w2_l
  let w34_l = (w3_l gt w4_l) * w3_l + (w3_l le w4_l) * w4_l
  let win_low_ps = 1e12 * ((w12_l gt w34_l) * w12_l + (w12_l le w34_l) * w34_l)
  print f_low_mhz tdr_low tdf_low win_low_ps
end
destroy all
alter iref dc = 40e-6
tran 5p 30n 0 10p
meas tran ta_m when v(ls0)=$&vh rise=1 td=20n
meas tran tb_m when v(ls0)=$&vh rise=3 td=20n
let ir_m = 40e-6 * 600e6 * (tb_m - ta_m) / 2
set irv = "$&ir_m"
destroy all
* a second step from the first's current: the frequency is not proportional to the current
alter iref dc = $irv
tran 5p 30n 0 10p
meas tran ta_m when v(ls0)=$&vh rise=1 td=20n
meas tran tb_m when v(ls0)=$&vh rise=3 td=20n
let ir_m = $irv * 600e6 * (tb_m - ta_m) / 2
set irv = "$&ir_m"
destroy all
alter iref dc = $irv
tran 5p 70n 0 10p
let pn_m = v(p0) - v(n0)
meas tran ta_m when v(ls0)=$&vh rise=1 td=40n
meas tran tb_m when v(ls0)=$&vh rise=3 td=40n
let tp_m = (tb_m - ta_m) / 2
let f_f600_mhz = 1 / tp_m / 1e6
meas tran vr_f600 avg v(vring) from=40n to=70n
meas tran ls_hi_f600 max v(ls0) from=50n to=70n
meas tran ls_lo_f600 min v(ls0) from=50n to=70n
meas tran tpr_m when pn_m=0 rise=1 td=50n
meas tran tlr_m when v(ls0)=$&vh rise=1 td=$&tpr_m
meas tran tpf_m when pn_m=0 fall=1 td=50n
meas tran tlf_m when v(ls0)=$&vh fall=1 td=$&tpf_m
let tdr_f600 = tlr_m - tpr_m
let tdf_f600 = tlf_m - tpf_m
let tq_m = tp_m / 4
let t0_m = tlr_m - tq_m
meas tran u0_m when v(ls6)=$&vh fall=1 td=$&t0_m
let t0_m = tlf_m - tq_m
meas tran u1_m when v(ls6)=$&vh rise=1 td=$&t0_m
meas tran q3_m when v(ls3)=$&vh rise=1 td=50n
let t0_m = q3_m - tq_m
meas tran u3_m when v(ls9)=$&vh fall=1 td=$&t0_m
meas tran r3_m when v(ls3)=$&vh fall=1 td=50n
let t0_m = r3_m - tq_m
meas tran u4_m when v(ls9)=$&vh rise=1 td=$&t0_m
let w1_m = abs(u0_m - tlr_m)
let w2_m = abs(u1_m - tlf_m)
let w3_m = abs(u3_m - q3_m)
let w4_m = abs(u4_m - r3_m)
let w12_m = (w1_m gt w2_m) * w1_m + (w1_m le w2_m) * w2_m
let w34_m = (w3_m gt w4_m) * w3_m + (w3_m le w4_m) * w4_m
let win_f600_ps = 1e12 * ((w12_m gt w34_m) * w12_m + (w12_m le w34_m) * w34_m)
meas tran ils_m avg i(vls) from=40n to=70n
let p_ls_f600_mw = -ils_m * vsup * 1e3
print f_f600_mhz vr_f600 ls_hi_f600 ls_lo_f600 tdr_f600 tdf_f600 win_f600_ps p_ls_f600_mw
let window_ps = win_f600_ps
print window_ps
destroy all
alter iref dc = 100e-6
tran 5p 70n 0 10p
let pn_t = v(p0) - v(n0)
meas tran ta_t when v(ls0)=$&vh rise=1 td=40n
meas tran tb_t when v(ls0)=$&vh rise=3 td=40n
let tp_t = (tb_t - ta_t) / 2
let f_top_mhz = 1 / tp_t / 1e6
meas tran vr_top avg v(vring) from=40n to=70n
meas tran ls_hi_top max v(ls0) from=50n to=70n
meas tran ls_lo_top min v(ls0) from=50n to=70n
meas tran tpr_t when pn_t=0 rise=1 td=50n
meas tran tlr_t when v(ls0)=$&vh rise=1 td=$&tpr_t
meas tran tpf_t when pn_t=0 fall=1 td=50n
meas tran tlf_t when v(ls0)=$&vh fall=1 td=$&tpf_t
let tdr_top = tlr_t - tpr_t
let tdf_top = tlf_t - tpf_t
let tq_t = tp_t / 4
let t0_t = tlr_t - tq_t
meas tran u0_t when v(ls6)=$&vh fall=1 td=$&t0_t
let t0_t = tlf_t - tq_t
meas tran u1_t when v(ls6)=$&vh rise=1 td=$&t0_t
meas tran q3_t when v(ls3)=$&vh rise=1 td=50n
let t0_t = q3_t - tq_t
meas tran u3_t when v(ls9)=$&vh fall=1 td=$&t0_t
meas tran r3_t when v(ls3)=$&vh fall=1 td=50n
let t0_t = r3_t - tq_t
meas tran u4_t when v(ls9)=$&vh rise=1 td=$&t0_t
let w1_t = abs(u0_t - tlr_t)
let w2_t = abs(u1_t - tlf_t)
let w3_t = abs(u3_t - q3_t)
let w4_t = abs(u4_t - r3_t)
let w12_t = (w1_t gt w2_t) * w1_t + (w1_t le w2_t) * w2_t
let w34_t = (w3_t gt w4_t) * w3_t + (w3_t le w4_t) * w4_t
let win_top_ps = 1e12 * ((w12_t gt w34_t) * w12_t + (w12_t le w34_t) * w34_t)
meas tran ils_t avg i(vls) from=40n to=70n
let p_ls_top_mw = -ils_t * vsup * 1e3
print f_top_mhz vr_top ls_hi_top ls_lo_top tdr_top tdf_top win_top_ps p_ls_top_mw
destroy all
.endc
.end

* lvlshift bench (bamtune): delay and swing of the level shifters on the real ring.
* The ring (previous stage) is fed at vring by a pfet mirror like the DAC's (unit pfet_01v8 W 0.42
* L 2, 1600 units from a diode of 160 units carrying the bench reference iref), so each shifter
* sees the ring's real edges at the vring that a code gives. The twelve shifters run from their
* own supply source vls (= vdd) so their power is read alone. Each output carries a StrongARM
* latch input (nfet_01v8_lvt W 2 L 0.15 gate) and 10 fF of wire and taps.
* Three ring currents: 40 uA (below the lowest code's 3 units at tt, the lowest vring a used code
* gives), 430 uA (about 600 MHz) and 1.0 mA (above the top code's current: the highest vring).
* Prints, for each: f_<case>_mhz, vr_<case> (vring), ls_hi_<case> / ls_lo_<case> (max and min of
* ls0 over the last 20 ns: rail to rail is > 0.95 vdd and < 0.05 vdd), tdr_<case> / tdf_<case>
* (p0 at vring/2 to ls0 at vdd/2, rising and falling) and p_ls_<case>_mw (the 12 shifters).
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.options method=trap
.include ../analog/ring.sp
.include ../analog/lvlshift.sp
Vdd vdd 0 {vdd}
Vls vls 0 {vdd}
Vss vss 0 0
Iref dg 0 43u
XMD dg dg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160
XMS vring dg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1600
Cw_dg dg vss 5f
Cw_vring vring vss 30f
Xring vring vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 ring
Xls0 vls vss vring p0 n0 ls0 ls0c lvlshift
XL0 vss ls0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl0 ls0 vss 10f
Xls1 vls vss vring n1 p1 ls1 ls1c lvlshift
XL1 vss ls1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl1 ls1 vss 10f
Xls2 vls vss vring p2 n2 ls2 ls2c lvlshift
XL2 vss ls2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl2 ls2 vss 10f
Xls3 vls vss vring n3 p3 ls3 ls3c lvlshift
XL3 vss ls3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl3 ls3 vss 10f
Xls4 vls vss vring p4 n4 ls4 ls4c lvlshift
XL4 vss ls4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl4 ls4 vss 10f
Xls5 vls vss vring n5 p5 ls5 ls5c lvlshift
XL5 vss ls5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl5 ls5 vss 10f
Xls6 vls vss vring n0 p0 ls6 ls6c lvlshift
XL6 vss ls6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl6 ls6 vss 10f
Xls7 vls vss vring p1 n1 ls7 ls7c lvlshift
XL7 vss ls7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl7 ls7 vss 10f
Xls8 vls vss vring n2 p2 ls8 ls8c lvlshift
XL8 vss ls8 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl8 ls8 vss 10f
Xls9 vls vss vring p3 n3 ls9 ls9c lvlshift
XL9 vss ls9 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl9 ls9 vss 10f
Xls10 vls vss vring n4 p4 ls10 ls10c lvlshift
XL10 vss ls10 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl10 ls10 vss 10f
Xls11 vls vss vring p5 n5 ls11 ls11c lvlshift
XL11 vss ls11 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl11 ls11 vss 10f
.ic v(p0)=0

.control
alter iref dc = 4e-6
tran 10p 120n
meas tran ta when v(ls0)=0.9 rise=1 td=60n
meas tran tb when v(ls0)=0.9 rise=2 td=60n
let f_low_mhz = 1/(tb-ta)/1e6
meas tran vr_low avg v(vring) from=60n to=120n
let hr = vr_low/2
meas tran ls_hi_low max v(ls0) from=100n to=120n
meas tran ls_lo_low min v(ls0) from=100n to=120n
meas tran tpr when v(p0)=$&hr rise=1 td=90n
meas tran tlr when v(ls0)=0.9 rise=1 td=$&tpr
meas tran tpf when v(p0)=$&hr fall=1 td=90n
meas tran tlf when v(ls0)=0.9 fall=1 td=$&tpf
let tdr_low = tlr - tpr
let tdf_low = tlf - tpf
meas tran ils avg i(vls) from=60n to=120n
let p_ls_low_mw = -ils*1.8*1e3
print f_low_mhz tdr_low tdf_low p_ls_low_mw
destroy all
alter iref dc = 43e-6
tran 10p 120n
meas tran ta when v(ls0)=0.9 rise=1 td=60n
meas tran tb when v(ls0)=0.9 rise=2 td=60n
let f_f600_mhz = 1/(tb-ta)/1e6
meas tran vr_f600 avg v(vring) from=60n to=120n
let hr = vr_f600/2
meas tran ls_hi_f600 max v(ls0) from=100n to=120n
meas tran ls_lo_f600 min v(ls0) from=100n to=120n
meas tran tpr when v(p0)=$&hr rise=1 td=90n
meas tran tlr when v(ls0)=0.9 rise=1 td=$&tpr
meas tran tpf when v(p0)=$&hr fall=1 td=90n
meas tran tlf when v(ls0)=0.9 fall=1 td=$&tpf
let tdr_f600 = tlr - tpr
let tdf_f600 = tlf - tpf
meas tran ils avg i(vls) from=60n to=120n
let p_ls_f600_mw = -ils*1.8*1e3
print f_f600_mhz tdr_f600 tdf_f600 p_ls_f600_mw
destroy all
alter iref dc = 100e-6
tran 10p 120n
meas tran ta when v(ls0)=0.9 rise=1 td=60n
meas tran tb when v(ls0)=0.9 rise=2 td=60n
let f_top_mhz = 1/(tb-ta)/1e6
meas tran vr_top avg v(vring) from=60n to=120n
let hr = vr_top/2
meas tran ls_hi_top max v(ls0) from=100n to=120n
meas tran ls_lo_top min v(ls0) from=100n to=120n
meas tran tpr when v(p0)=$&hr rise=1 td=90n
meas tran tlr when v(ls0)=0.9 rise=1 td=$&tpr
meas tran tpf when v(p0)=$&hr fall=1 td=90n
meas tran tlf when v(ls0)=0.9 fall=1 td=$&tpf
let tdr_top = tlr - tpr
let tdf_top = tlf - tpf
meas tran ils avg i(vls) from=60n to=120n
let p_ls_top_mw = -ils*1.8*1e3
print f_top_mhz tdr_top tdf_top p_ls_top_mw
destroy all
.endc
.end

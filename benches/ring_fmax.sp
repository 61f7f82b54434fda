* ---------------------------------------------------------------------------------------------
* ring_fmax.sp: the ring's top frequency at the DAC's top code
* ---------------------------------------------------------------------------------------------
.include "../analog/dco.sp"

Vdd vdd 0 {vdd}
Vss vss 0 0
Xdut vdd vss en u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 lt0 lt3 lt9 lsadc dco

* top code and en: every line high through 2 kohm, as the loop's drivers
Vtop ptop 0 {vdd}
Ren ptop en 2k
Ru0 ptop u0 2k
Ru1 ptop u1 2k
Ru2 ptop u2 2k
Ru3 ptop u3 2k
Ru4 ptop u4 2k
Ru5 ptop u5 2k
Ru6 ptop u6 2k
Rcb0 ptop cb0 2k
Rcb1 ptop cb1 2k
Rcb2 ptop cb2 2k
Rfine0 ptop fine0 2k
Rfine1 ptop fine1 2k
Rfine2 ptop fine2 2k
Rfine3 ptop fine3 2k
Rfine4 ptop fine4 2k
Rfine5 ptop fine5 2k
Rfine6 ptop fine6 2k
Rfine7 ptop fine7 2k

* phase lines: latch input gate and 10 fF of wire and taps each
XLl0 vss ls0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl0 ls0 vss 10f
XLl1 vss ls1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl1 ls1 vss 10f
XLl2 vss ls2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl2 ls2 vss 10f
XLl3 vss ls3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl3 ls3 vss 10f
XLl4 vss ls4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl4 ls4 vss 10f
XLl5 vss ls5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl5 ls5 vss 10f
XLl6 vss ls6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl6 ls6 vss 10f
XLl7 vss ls7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl7 ls7 vss 10f
XLl8 vss ls8 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl8 ls8 vss 10f
XLl9 vss ls9 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl9 ls9 vss 10f
XLl10 vss ls10 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl10 ls10 vss 10f
XLl11 vss ls11 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
Cl11 ls11 vss 10f

* second outputs: the taps' and the ADC clock buffer's gates and routes
Clt0 lt0 vss 12f
Clt3 lt3 vss 12f
Clt9 lt9 vss 12f
Clsadc lsadc vss 12f

* start: DC point at the top code, the ring kicked on the dco's net p0
.ic v(xdut.p0)=0
.options method=trap klu reltol=3e-3 rshunt=1e10
.save v(ls0)
.csparam vhalf={vdd/2}

* 10 ps steps: 50 a cycle up to 2 GHz. Two windows of 20 ls0 periods after 8 ns of start; the
* ring is settled when they agree within 0.2 %, and only then is fmax printed.
.tran 10p 70n
.control
run
meas tran early trig v(ls0) val=vhalf rise=5 td=8n targ v(ls0) val=vhalf rise=25 td=8n
meas tran late trig v(ls0) val=vhalf rise=25 td=8n targ v(ls0) val=vhalf rise=45 td=8n
let drift = abs(early / late - 1)
if drift > 2e-3
  echo "ring_fmax: not settled, the two windows differ by $&drift"
else
  let fmax_mhz = 20 / late / 1e6
  print fmax_mhz
end
* core-minutes (design review T5): this ngspice's own user and system time
shell python3 $ROOT/benches/ngspice_cpu.py
.endc
.end

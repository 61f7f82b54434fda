* ---------------------------------------------------------------------------------------------
* sa_latch bench: resolution, offset, hysteresis and aperture of the phase sampler
* ---------------------------------------------------------------------------------------------
* Each latch with one slice of pc_clkdrv; each q loaded by 5 fF (a flip-flop input and wire).
* Resolution: r1 sees -50 mV at fref's first edge and +dv at its second (q must rise), r2 the
*   mirror (q must fall), r3 and r4 the same with dv/10; tres = q at vdd/2 after clk at vdd/2.
* Offset: o0..o15 share a ramp of inp - inn from -32.5 to +31.5 mV and back, 1 mV a cycle of a
*   5 ns clock (clkf); trip up, trip down, their mean (offset) and difference (hysteresis: one or
*   two steps for a memory under 1 mV, one step with no offset). Under the kit's tt_mm section
*   (and a seed) each of the sixteen draws its own mismatch; their spread estimates the offset
*   sigma (r1-r4 then decide by their own offsets).
* Aperture: one latch whose input crossing moves 12 ps a cycle against its clock (a vernier): the
*   decision instant after fref (aperture_ps) and after the latch's own ck (aperture_ck_ps).
* Resolution and offset inputs: PWL sources through kit res_high_po_0p35 (about 2.4 kohm) and
*   10 fF at vdd/2, so the kickback acts on a real impedance (a pc_iso inverter cannot hold a
*   tenth of a millivolt at mid-rail); the aperture's inputs come through copies of pc_iso, the
*   latch's source in pc, on edges from ideal lines.
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.param dv=1m tdr=2n tref=20n tfast=5n
.csparam vsup={vdd}
.csparam tdr={tdr}
.csparam tref={tref}
.csparam tfast={tfast}
.csparam dv={dv}
* gear: under trap at the default reltol the 36 latches' deck rang (ck overshot to 1.89 V) and
* decided wrongly up to 5 mV from the trip point; gear and trap at reltol 1e-4 agree to 0.02 mV
.options method=gear
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/sa_latch.sp
.include ../analog/pc_iso.sp
* each latch of this bench with one slice of the phase converter's clock driver (analog/pc_clkdrv.sp,
* whose twelve slices have the same fan-out a slice): the clock edge a latch sees in pc
.subckt sa_latch_slice vdd vss clk inp inn q
XMc1n ckb clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMc1p ckb clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMc2n ck ckb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.3 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 m=1
XMc2p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
Cw_ckb ckb vss 0.5f
Cw_ck ck vss 1.5f
Xl vdd vss ck inp inn q sa_latch
.ends sa_latch_slice

Vdd vdd 0 {vdd}
* clock: fref through a kit buffer
Vck ck0 0 PULSE(0 {vdd} {tdr} 40p 40p {tref/2-40p} {tref})
Xck ck0 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
Cw_clk clk 0 20f
* a faster clock for the offset ramp (5 ns: the decision does not depend on the clock rate, and
* the ramp then takes 650 ns instead of 2.6 us)
Vckf ckf0 0 PULSE(0 {vdd} {tdr} 40p 40p {tfast/2-40p} {tfast})
Xckf ckf0 0 0 vdd vdd clkf sky130_fd_sc_hd__buf_4
Cw_clkf clkf 0 20f
* common-mode source shared by all inn inputs, through its own kit resistor per latch
Vcm cm 0 {vdd/2}

Vp_r1 sp_r1 0 PWL(0 {vdd/2-0.05} {tdr+tref/2} {vdd/2-0.05} {tdr+tref/2+1n} {vdd/2+dv})
Xrp_r1 sp_r1 ip_r1 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_r1 cm in_r1 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_r1 ip_r1 0 10f
Cw_in_r1 in_r1 0 10f
Xr1 vdd 0 clk ip_r1 in_r1 q_r1 sa_latch_slice
Cl_q_r1 q_r1 0 5f
Vp_r2 sp_r2 0 PWL(0 {vdd/2+0.05} {tdr+tref/2} {vdd/2+0.05} {tdr+tref/2+1n} {vdd/2-dv})
Xrp_r2 sp_r2 ip_r2 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_r2 cm in_r2 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_r2 ip_r2 0 10f
Cw_in_r2 in_r2 0 10f
Xr2 vdd 0 clk ip_r2 in_r2 q_r2 sa_latch_slice
Cl_q_r2 q_r2 0 5f
Vp_r3 sp_r3 0 PWL(0 {vdd/2-0.05} {tdr+tref/2} {vdd/2-0.05} {tdr+tref/2+1n} {vdd/2+dv/10})
Xrp_r3 sp_r3 ip_r3 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_r3 cm in_r3 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_r3 ip_r3 0 10f
Cw_in_r3 in_r3 0 10f
Xr3 vdd 0 clk ip_r3 in_r3 q_r3 sa_latch_slice
Cl_q_r3 q_r3 0 5f
Vp_r4 sp_r4 0 PWL(0 {vdd/2+0.05} {tdr+tref/2} {vdd/2+0.05} {tdr+tref/2+1n} {vdd/2-dv/10})
Xrp_r4 sp_r4 ip_r4 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_r4 cm in_r4 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_r4 ip_r4 0 10f
Cw_in_r4 in_r4 0 10f
Xr4 vdd 0 clk ip_r4 in_r4 q_r4 sa_latch_slice
Cl_q_r4 q_r4 0 5f
* offset ramp: -32.5 mV at tdr + 2 tfast, +31.5 mV 64 cycles later, -32.5 mV 64 cycles after that
* (half a step off zero, so that a latch with no offset does not sit on a sample)
Vramp sr 0 PWL(0 {vdd/2-0.0325} {tdr+2*tfast} {vdd/2-0.0325} {tdr+66*tfast} {vdd/2+0.0315} {tdr+130*tfast} {vdd/2-0.0325})
Xrp_o0 sr ip_o0 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o0 cm in_o0 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o0 ip_o0 0 10f
Cw_in_o0 in_o0 0 10f
Xo0 vdd 0 clkf ip_o0 in_o0 q_o0 sa_latch_slice
Cl_q_o0 q_o0 0 5f
Xrp_o1 sr ip_o1 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o1 cm in_o1 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o1 ip_o1 0 10f
Cw_in_o1 in_o1 0 10f
Xo1 vdd 0 clkf ip_o1 in_o1 q_o1 sa_latch_slice
Cl_q_o1 q_o1 0 5f
Xrp_o2 sr ip_o2 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o2 cm in_o2 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o2 ip_o2 0 10f
Cw_in_o2 in_o2 0 10f
Xo2 vdd 0 clkf ip_o2 in_o2 q_o2 sa_latch_slice
Cl_q_o2 q_o2 0 5f
Xrp_o3 sr ip_o3 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o3 cm in_o3 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o3 ip_o3 0 10f
Cw_in_o3 in_o3 0 10f
Xo3 vdd 0 clkf ip_o3 in_o3 q_o3 sa_latch_slice
Cl_q_o3 q_o3 0 5f
Xrp_o4 sr ip_o4 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o4 cm in_o4 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o4 ip_o4 0 10f
Cw_in_o4 in_o4 0 10f
Xo4 vdd 0 clkf ip_o4 in_o4 q_o4 sa_latch_slice
Cl_q_o4 q_o4 0 5f
Xrp_o5 sr ip_o5 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o5 cm in_o5 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o5 ip_o5 0 10f
Cw_in_o5 in_o5 0 10f
Xo5 vdd 0 clkf ip_o5 in_o5 q_o5 sa_latch_slice
Cl_q_o5 q_o5 0 5f
Xrp_o6 sr ip_o6 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o6 cm in_o6 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o6 ip_o6 0 10f
Cw_in_o6 in_o6 0 10f
Xo6 vdd 0 clkf ip_o6 in_o6 q_o6 sa_latch_slice
Cl_q_o6 q_o6 0 5f
Xrp_o7 sr ip_o7 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o7 cm in_o7 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o7 ip_o7 0 10f
Cw_in_o7 in_o7 0 10f
Xo7 vdd 0 clkf ip_o7 in_o7 q_o7 sa_latch_slice
Cl_q_o7 q_o7 0 5f
Xrp_o8 sr ip_o8 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o8 cm in_o8 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o8 ip_o8 0 10f
Cw_in_o8 in_o8 0 10f
Xo8 vdd 0 clkf ip_o8 in_o8 q_o8 sa_latch_slice
Cl_q_o8 q_o8 0 5f
Xrp_o9 sr ip_o9 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o9 cm in_o9 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o9 ip_o9 0 10f
Cw_in_o9 in_o9 0 10f
Xo9 vdd 0 clkf ip_o9 in_o9 q_o9 sa_latch_slice
Cl_q_o9 q_o9 0 5f
Xrp_o10 sr ip_o10 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o10 cm in_o10 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o10 ip_o10 0 10f
Cw_in_o10 in_o10 0 10f
Xo10 vdd 0 clkf ip_o10 in_o10 q_o10 sa_latch_slice
Cl_q_o10 q_o10 0 5f
Xrp_o11 sr ip_o11 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o11 cm in_o11 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o11 ip_o11 0 10f
Cw_in_o11 in_o11 0 10f
Xo11 vdd 0 clkf ip_o11 in_o11 q_o11 sa_latch_slice
Cl_q_o11 q_o11 0 5f
Xrp_o12 sr ip_o12 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o12 cm in_o12 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o12 ip_o12 0 10f
Cw_in_o12 in_o12 0 10f
Xo12 vdd 0 clkf ip_o12 in_o12 q_o12 sa_latch_slice
Cl_q_o12 q_o12 0 5f
Xrp_o13 sr ip_o13 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o13 cm in_o13 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o13 ip_o13 0 10f
Cw_in_o13 in_o13 0 10f
Xo13 vdd 0 clkf ip_o13 in_o13 q_o13 sa_latch_slice
Cl_q_o13 q_o13 0 5f
Xrp_o14 sr ip_o14 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o14 cm in_o14 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o14 ip_o14 0 10f
Cw_in_o14 in_o14 0 10f
Xo14 vdd 0 clkf ip_o14 in_o14 q_o14 sa_latch_slice
Cl_q_o14 q_o14 0 5f
Xrp_o15 sr ip_o15 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Xrn_o15 cm in_o15 0 sky130_fd_pr__res_high_po_0p35 l=0.35
Cw_ip_o15 ip_o15 0 10f
Cw_in_o15 in_o15 0 10f
Xo15 vdd 0 clkf ip_o15 in_o15 q_o15 sa_latch_slice
Cl_q_o15 q_o15 0 5f

* aperture: one latch (a) on its own fref copy (kit buf_4 into 55 fF, the pc level's fref load),
* clocked every third clkf edge: periodic like pc's clock, with fref's 10 ns low half (a latch's
* first decision after a long rest comes about 20 ps later: dn, dp have charged higher); its phase
* pair (pc_iso copies on ideal 40 ps lines, inp rising and inn falling, back 0.79 ns later) comes
* tva later a cycle (a vernier), so the crossing sweeps from fref's edge to about 500 ps after it
* in 43 cycles; the last cycle that still decided inp > inn and the first that did not bracket
* the aperture delay: the input crossing minus fref's vdd/2 crossing.
.param tva=12p
Vca sca 0 PULSE(0 {vdd} {tdr} 40p 40p {tfast-40p} {3*tfast})
Xcab sca 0 0 vdd vdd cka sky130_fd_sc_hd__buf_4
Cw_cka cka 0 55f
Vap sap 0 PULSE({vdd} 0 {tdr} 40p 40p 0.79n {3*tfast+tva})
Van san 0 PULSE(0 {vdd} {tdr} 40p 40p 0.79n {3*tfast+tva})
Xapd vdd 0 sap ipa pc_iso
Xand vdd 0 san ina pc_iso
Cw_ipa ipa 0 10f
Cw_ina ina 0 10f
Xa vdd 0 cka ipa ina qa sa_latch_slice
Cl_qa qa 0 5f

.control
set num_threads=1
let fails = 0
let vth = vsup/2
let tstop = tdr + 131*tfast
tran 10p $&tstop 0 100p
* resolution times at the second clk edge
let te = tdr + tref - 1n
let tz = te + 10n
let tck = -1
meas tran tck when v(clk)=$&vth rise=1 from=$&te to=$&tz
foreach r r1 r2 r3 r4
  let tq = -1
  meas tran tq when v(q_$r)=$&vth cross=1 from=$&tck to=$&tz
  let tres = (tq - tck)*1e12
  if tq < 0
    echo "sa_latch_bench: FAIL $r did not resolve within 10 ns"
    let fails = fails + 1
  end
  if tq - tck > 5e-9
    echo "sa_latch_bench: FAIL $r resolution $&tres ps, over 5 ns"
    let fails = fails + 1
  end
  echo "tres_$r""_ps = $&tres"
end
* direction of the r decisions: r1, r3 must end high, r2, r4 low
let t2 = tdr + 1.5*tref
foreach r r1 r3
  meas tran vq find v(q_$r) at=$&t2
  if vq < vth
    echo "sa_latch_bench: FAIL $r (+dv) decided low"
    let fails = fails + 1
  end
end
foreach r r2 r4
  meas tran vq find v(q_$r) at=$&t2
  if vq > vth
    echo "sa_latch_bench: FAIL $r (-dv) decided high"
    let fails = fails + 1
  end
end
* offset: trip points of the ramp up (q rises) and down (q falls)
let ta = tdr + 2*tfast
let tb = tdr + 66*tfast
let tc = tdr + 130*tfast
let s1 = 0
let s2 = 0
let su = 0
let sd = 0
let sh = 0
let hmax = -1e3
let n = 0
let offs = vector(16)
while n < 16
  let tu = -1
  let td = -1
  meas tran tu when v(q_o$&n)=$&vth rise=1 from=$&ta to=$&tb
  meas tran td when v(q_o$&n)=$&vth fall=1 from=$&tb to=$&tc
  if tu < 0
    echo "sa_latch_bench: FAIL o$&n never tripped on the up ramp"
    let fails = fails + 1
  end
  if td < 0
    echo "sa_latch_bench: FAIL o$&n never tripped on the down ramp"
    let fails = fails + 1
  end
  * the deciding clk edge is the last one before the trip; the ramp value there
  let ku = floor((tu - tdr)/tfast)
  let kd = floor((td - tdr)/tfast)
  let tku = tdr + ku*tfast + 0.1n
  let tkd = tdr + kd*tfast + 0.1n
  meas tran vu find v(sr) at=$&tku
  meas tran vd find v(sr) at=$&tkd
  let vu = (vu - vsup/2)*1000
  let vd = (vd - vsup/2)*1000
  let off = (vu + vd)/2
  let hys = vu - vd
  let offs[n] = off
  echo "latch o$&n trip_up_mv = $&vu trip_down_mv = $&vd offset_mv = $&off hysteresis_mv = $&hys"
  let s1 = s1 + off
  let s2 = s2 + off*off
  let su = su + vu
  let sd = sd + vd
  let sh = sh + hys
  if hys > hmax
    let hmax = hys
  end
  let n = n + 1
end
let mean = s1/16
let sig = sqrt(abs(s2/16 - mean*mean)*16/15)
let su = su/16
let sd = sd/16
let sh = sh/16
echo "trip_up_mean_mv = $&su"
echo "trip_down_mean_mv = $&sd"
echo "offset_mean_mv = $&mean"
echo "offset_sigma_mv = $&sig"
echo "hysteresis_mean_mv = $&sh"
echo "hysteresis_max_mv = $&hmax"
* a latch with a memory under one ramp step trips one or two steps apart (plus the ramp's 0.04 mV
* between the clock edge and the reading); three or more is a memory over 1 mV
if hmax > 2.1
  echo "sa_latch_bench: FAIL hysteresis $&hmax mV, over two of the ramp's 1 mV steps"
  let fails = fails + 1
end
* aperture: the cycle where the decision turns from inp > inn to inp < inn
let ap = -1
let prev = 1
let rprev = 0
let k = 0
let nflip = 0
let hi0 = 0
while k < 43
  let tw0 = tdr + 3*k*tfast - 0.5n
  let tw1 = tdr + 3*k*tfast + 1.5n
  let tqa = tdr + 3*k*tfast + 4.5n
  let tck = -1
  let tx = -1
  meas tran tck when v(cka)=$&vth rise=1 from=$&tw0 to=$&tw1
  meas tran tx when v(ipa)=v(ina) cross=1 from=$&tw0 to=$&tw1
  meas tran vq find v(qa) at=$&tqa
  let hi = vq gt vth
  let rel = (tx - tck)*1e12
  if k eq 0
    let hi0 = hi
  end
  if k gt 0
    if hi ne prev
      let nflip = nflip + 1
      if ap lt 0
        let ap = (rel + rprev)/2
      end
    end
  end
  let prev = hi
  let rprev = rel
  let k = k + 1
end
if hi0 eq 0
  echo "sa_latch_bench: FAIL aperture: the first cycle (crossing at fref's edge) did not decide inp > inn"
  let fails = fails + 1
end
if nflip ne 1
  echo "sa_latch_bench: FAIL aperture: $&nflip decision changes over the sweep, expected one"
  let fails = fails + 1
end
* the same instant after the latch's own ck (the slice's delay, cycle 0)
let tw0 = tdr - 0.5n
let tw1 = tdr + 1.5n
let tc0 = -1
let tk0 = -1
meas tran tc0 when v(cka)=$&vth rise=1 from=$&tw0 to=$&tw1
meas tran tk0 when v(xa.ck)=$&vth rise=1 from=$&tw0 to=$&tw1
let apk = ap - (tk0 - tc0)*1e12
echo "aperture_ps = $&ap"
echo "aperture_ck_ps = $&apk"
if fails > 0
  echo "sa_latch_bench: $&fails failures"
  quit 1
end
echo "sa_latch_bench: pass"
quit 0
.endc
.end

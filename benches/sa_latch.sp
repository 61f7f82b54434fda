* sa_latch bench (bamtune): resolution time with a small differential input, and input offset
* by a slow ramp.
* Clock: fref, 50 MHz, from a PULSE source through a kit sky130_fd_sc_hd__buf_4.
* Inputs: PWL sources through kit res_high_po_0p35 resistors (about 2.4 kohm) and 10 fF of phase
* line each, at a common mode of vdd/2 (where ls[k] crosses ls[k+6]); the latch's kickback acts on
* that real impedance. Each q is loaded with 5 fF (a logic flip-flop's D input and wire).
* Resolution: latch r1 sees -50 mV at the first clk edge and +dv at the second (q rises), r2 the
* mirror (q falls); r3, r4 the same with dv/10. t_res = q at vdd/2 after clk at vdd/2.
* Offset: latches o0..o15 share a ramp of inp - inn from -32 mV to +32 mV in 1 mV a cycle of a 5 ns
* clock (clkf, its own kit buf_4) and
* back down; the trip point going up and going down, their mean (offset) and difference (hysteresis).
* Aperture: see the a0..a15 latches below.
* Under the kit's tt_mm section each of the sixteen draws its own mismatch: their spread estimates
* the offset sigma.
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
.csparam tax={tax}
.options method=trap
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/sa_latch.sp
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
* offset ramp: -32 mV at tdr + 2 tfast, +32 mV 64 cycles later, -32 mV 64 cycles after that
Vramp sr 0 PWL(0 {vdd/2-0.032} {tdr+2*tfast} {vdd/2-0.032} {tdr+66*tfast} {vdd/2+0.032} {tdr+130*tfast} {vdd/2-0.032})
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

* aperture: latches a0..a15 each get their own phase pair (kit inv_2 drivers, inp rising and inn
* falling, crossing at about tax + 40 ps) and their own fref copy (kit buf_4 into 55 fF, the pc
* level's fref load) rising 20 ps later from one latch to the next; the first latch that sees
* inp > inn gives the aperture delay: the input crossing minus fref's vdd/2 crossing.
.param tax=30n
Vap sap 0 PULSE({vdd} 0 {tax} 40p 40p 0.79n 10u)
Van san 0 PULSE(0 {vdd} {tax} 40p 40p 0.79n 10u)
Vac0 sac0 0 PULSE(0 {vdd} {tax-450p+0p} 40p 40p 5n 10u)
Xacb0 sac0 0 0 vdd vdd cka0 sky130_fd_sc_hd__buf_4
Cw_cka0 cka0 0 55f
Xapd0 sap 0 0 vdd vdd ipa0 sky130_fd_sc_hd__inv_2
Xand0 san 0 0 vdd vdd ina0 sky130_fd_sc_hd__inv_2
Cw_ipa0 ipa0 0 10f
Cw_ina0 ina0 0 10f
Xa0 vdd 0 cka0 ipa0 ina0 qa0 sa_latch_slice
Cl_qa0 qa0 0 5f
Vac1 sac1 0 PULSE(0 {vdd} {tax-450p+20p} 40p 40p 5n 10u)
Xacb1 sac1 0 0 vdd vdd cka1 sky130_fd_sc_hd__buf_4
Cw_cka1 cka1 0 55f
Xapd1 sap 0 0 vdd vdd ipa1 sky130_fd_sc_hd__inv_2
Xand1 san 0 0 vdd vdd ina1 sky130_fd_sc_hd__inv_2
Cw_ipa1 ipa1 0 10f
Cw_ina1 ina1 0 10f
Xa1 vdd 0 cka1 ipa1 ina1 qa1 sa_latch_slice
Cl_qa1 qa1 0 5f
Vac2 sac2 0 PULSE(0 {vdd} {tax-450p+40p} 40p 40p 5n 10u)
Xacb2 sac2 0 0 vdd vdd cka2 sky130_fd_sc_hd__buf_4
Cw_cka2 cka2 0 55f
Xapd2 sap 0 0 vdd vdd ipa2 sky130_fd_sc_hd__inv_2
Xand2 san 0 0 vdd vdd ina2 sky130_fd_sc_hd__inv_2
Cw_ipa2 ipa2 0 10f
Cw_ina2 ina2 0 10f
Xa2 vdd 0 cka2 ipa2 ina2 qa2 sa_latch_slice
Cl_qa2 qa2 0 5f
Vac3 sac3 0 PULSE(0 {vdd} {tax-450p+60p} 40p 40p 5n 10u)
Xacb3 sac3 0 0 vdd vdd cka3 sky130_fd_sc_hd__buf_4
Cw_cka3 cka3 0 55f
Xapd3 sap 0 0 vdd vdd ipa3 sky130_fd_sc_hd__inv_2
Xand3 san 0 0 vdd vdd ina3 sky130_fd_sc_hd__inv_2
Cw_ipa3 ipa3 0 10f
Cw_ina3 ina3 0 10f
Xa3 vdd 0 cka3 ipa3 ina3 qa3 sa_latch_slice
Cl_qa3 qa3 0 5f
Vac4 sac4 0 PULSE(0 {vdd} {tax-450p+80p} 40p 40p 5n 10u)
Xacb4 sac4 0 0 vdd vdd cka4 sky130_fd_sc_hd__buf_4
Cw_cka4 cka4 0 55f
Xapd4 sap 0 0 vdd vdd ipa4 sky130_fd_sc_hd__inv_2
Xand4 san 0 0 vdd vdd ina4 sky130_fd_sc_hd__inv_2
Cw_ipa4 ipa4 0 10f
Cw_ina4 ina4 0 10f
Xa4 vdd 0 cka4 ipa4 ina4 qa4 sa_latch_slice
Cl_qa4 qa4 0 5f
Vac5 sac5 0 PULSE(0 {vdd} {tax-450p+100p} 40p 40p 5n 10u)
Xacb5 sac5 0 0 vdd vdd cka5 sky130_fd_sc_hd__buf_4
Cw_cka5 cka5 0 55f
Xapd5 sap 0 0 vdd vdd ipa5 sky130_fd_sc_hd__inv_2
Xand5 san 0 0 vdd vdd ina5 sky130_fd_sc_hd__inv_2
Cw_ipa5 ipa5 0 10f
Cw_ina5 ina5 0 10f
Xa5 vdd 0 cka5 ipa5 ina5 qa5 sa_latch_slice
Cl_qa5 qa5 0 5f
Vac6 sac6 0 PULSE(0 {vdd} {tax-450p+120p} 40p 40p 5n 10u)
Xacb6 sac6 0 0 vdd vdd cka6 sky130_fd_sc_hd__buf_4
Cw_cka6 cka6 0 55f
Xapd6 sap 0 0 vdd vdd ipa6 sky130_fd_sc_hd__inv_2
Xand6 san 0 0 vdd vdd ina6 sky130_fd_sc_hd__inv_2
Cw_ipa6 ipa6 0 10f
Cw_ina6 ina6 0 10f
Xa6 vdd 0 cka6 ipa6 ina6 qa6 sa_latch_slice
Cl_qa6 qa6 0 5f
Vac7 sac7 0 PULSE(0 {vdd} {tax-450p+140p} 40p 40p 5n 10u)
Xacb7 sac7 0 0 vdd vdd cka7 sky130_fd_sc_hd__buf_4
Cw_cka7 cka7 0 55f
Xapd7 sap 0 0 vdd vdd ipa7 sky130_fd_sc_hd__inv_2
Xand7 san 0 0 vdd vdd ina7 sky130_fd_sc_hd__inv_2
Cw_ipa7 ipa7 0 10f
Cw_ina7 ina7 0 10f
Xa7 vdd 0 cka7 ipa7 ina7 qa7 sa_latch_slice
Cl_qa7 qa7 0 5f
Vac8 sac8 0 PULSE(0 {vdd} {tax-450p+160p} 40p 40p 5n 10u)
Xacb8 sac8 0 0 vdd vdd cka8 sky130_fd_sc_hd__buf_4
Cw_cka8 cka8 0 55f
Xapd8 sap 0 0 vdd vdd ipa8 sky130_fd_sc_hd__inv_2
Xand8 san 0 0 vdd vdd ina8 sky130_fd_sc_hd__inv_2
Cw_ipa8 ipa8 0 10f
Cw_ina8 ina8 0 10f
Xa8 vdd 0 cka8 ipa8 ina8 qa8 sa_latch_slice
Cl_qa8 qa8 0 5f
Vac9 sac9 0 PULSE(0 {vdd} {tax-450p+180p} 40p 40p 5n 10u)
Xacb9 sac9 0 0 vdd vdd cka9 sky130_fd_sc_hd__buf_4
Cw_cka9 cka9 0 55f
Xapd9 sap 0 0 vdd vdd ipa9 sky130_fd_sc_hd__inv_2
Xand9 san 0 0 vdd vdd ina9 sky130_fd_sc_hd__inv_2
Cw_ipa9 ipa9 0 10f
Cw_ina9 ina9 0 10f
Xa9 vdd 0 cka9 ipa9 ina9 qa9 sa_latch_slice
Cl_qa9 qa9 0 5f
Vac10 sac10 0 PULSE(0 {vdd} {tax-450p+200p} 40p 40p 5n 10u)
Xacb10 sac10 0 0 vdd vdd cka10 sky130_fd_sc_hd__buf_4
Cw_cka10 cka10 0 55f
Xapd10 sap 0 0 vdd vdd ipa10 sky130_fd_sc_hd__inv_2
Xand10 san 0 0 vdd vdd ina10 sky130_fd_sc_hd__inv_2
Cw_ipa10 ipa10 0 10f
Cw_ina10 ina10 0 10f
Xa10 vdd 0 cka10 ipa10 ina10 qa10 sa_latch_slice
Cl_qa10 qa10 0 5f
Vac11 sac11 0 PULSE(0 {vdd} {tax-450p+220p} 40p 40p 5n 10u)
Xacb11 sac11 0 0 vdd vdd cka11 sky130_fd_sc_hd__buf_4
Cw_cka11 cka11 0 55f
Xapd11 sap 0 0 vdd vdd ipa11 sky130_fd_sc_hd__inv_2
Xand11 san 0 0 vdd vdd ina11 sky130_fd_sc_hd__inv_2
Cw_ipa11 ipa11 0 10f
Cw_ina11 ina11 0 10f
Xa11 vdd 0 cka11 ipa11 ina11 qa11 sa_latch_slice
Cl_qa11 qa11 0 5f
Vac12 sac12 0 PULSE(0 {vdd} {tax-450p+240p} 40p 40p 5n 10u)
Xacb12 sac12 0 0 vdd vdd cka12 sky130_fd_sc_hd__buf_4
Cw_cka12 cka12 0 55f
Xapd12 sap 0 0 vdd vdd ipa12 sky130_fd_sc_hd__inv_2
Xand12 san 0 0 vdd vdd ina12 sky130_fd_sc_hd__inv_2
Cw_ipa12 ipa12 0 10f
Cw_ina12 ina12 0 10f
Xa12 vdd 0 cka12 ipa12 ina12 qa12 sa_latch_slice
Cl_qa12 qa12 0 5f
Vac13 sac13 0 PULSE(0 {vdd} {tax-450p+260p} 40p 40p 5n 10u)
Xacb13 sac13 0 0 vdd vdd cka13 sky130_fd_sc_hd__buf_4
Cw_cka13 cka13 0 55f
Xapd13 sap 0 0 vdd vdd ipa13 sky130_fd_sc_hd__inv_2
Xand13 san 0 0 vdd vdd ina13 sky130_fd_sc_hd__inv_2
Cw_ipa13 ipa13 0 10f
Cw_ina13 ina13 0 10f
Xa13 vdd 0 cka13 ipa13 ina13 qa13 sa_latch_slice
Cl_qa13 qa13 0 5f
Vac14 sac14 0 PULSE(0 {vdd} {tax-450p+280p} 40p 40p 5n 10u)
Xacb14 sac14 0 0 vdd vdd cka14 sky130_fd_sc_hd__buf_4
Cw_cka14 cka14 0 55f
Xapd14 sap 0 0 vdd vdd ipa14 sky130_fd_sc_hd__inv_2
Xand14 san 0 0 vdd vdd ina14 sky130_fd_sc_hd__inv_2
Cw_ipa14 ipa14 0 10f
Cw_ina14 ina14 0 10f
Xa14 vdd 0 cka14 ipa14 ina14 qa14 sa_latch_slice
Cl_qa14 qa14 0 5f
Vac15 sac15 0 PULSE(0 {vdd} {tax-450p+300p} 40p 40p 5n 10u)
Xacb15 sac15 0 0 vdd vdd cka15 sky130_fd_sc_hd__buf_4
Cw_cka15 cka15 0 55f
Xapd15 sap 0 0 vdd vdd ipa15 sky130_fd_sc_hd__inv_2
Xand15 san 0 0 vdd vdd ina15 sky130_fd_sc_hd__inv_2
Cw_ipa15 ipa15 0 10f
Cw_ina15 ina15 0 10f
Xa15 vdd 0 cka15 ipa15 ina15 qa15 sa_latch_slice
Cl_qa15 qa15 0 5f

.control
set num_threads=1
let fails = 0
let vth = vsup/2
let tstop = tdr + 131*tfast
if tstop lt tax + 4n
  let tstop = tax + 4n
end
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
meas tran v1 find v(q_r1) at=$&t2
meas tran v2 find v(q_r2) at=$&t2
if v1 < vth
  echo "sa_latch_bench: FAIL r1 (+dv) decided low"
  let fails = fails + 1
end
if v2 > vth
  echo "sa_latch_bench: FAIL r2 (-dv) decided high"
  let fails = fails + 1
end
* offset: trip points of the ramp up (q rises) and down (q falls)
let ta = tdr + 2*tfast
let tb = tdr + 66*tfast
let tc = tdr + 130*tfast
let s1 = 0
let s2 = 0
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
  let n = n + 1
end
let mean = s1/16
let sig = sqrt(abs(s2/16 - mean*mean)*16/15)
echo "offset_mean_mv = $&mean"
echo "offset_sigma_mv = $&sig"
* aperture: the earliest fref copy whose latch decided inp > inn
let tx = -1
let tx0 = tax - 1n
let tx1 = tax + 2n
meas tran tx when v(ipa0)=v(ina0) cross=1 from=$&tx0 to=$&tx1
let ap = -1
let prev = 0
let k = 0
let nflip = 0
while k < 16
  let tck = -1
  meas tran tck when v(cka$&k)=$&vth rise=1 from=$&tx0 to=$&tx1
  let tqa = tax + 3n
  meas tran vq find v(qa$&k) at=$&tqa
  let hi = vq gt vth
  if hi ne prev
    let nflip = nflip + 1
    if ap lt 0
      let ap = (tx - tck)*1e12
    end
  end
  let prev = hi
  let k = k + 1
end
if nflip ne 1
  echo "sa_latch_bench: FAIL aperture: $&nflip decision changes across the fref copies, expected one"
  let fails = fails + 1
end
echo "aperture_ps = $&ap"
if fails > 0
  echo "sa_latch_bench: $&fails failures"
  quit 1
end
echo "sa_latch_bench: pass"
quit 0
.endc
.end

* ---------------------------------------------------------------------------------------------
* bias bench: start-up after en, power, vbp and the filter's bypass
* ---------------------------------------------------------------------------------------------
* en comes from a kit buffer (sky130_fd_sc_hd__buf_2) fed by a PWL step at 100 ns. vbp loads the
* real next stage, the dac, at band 20, fine 0 (codes from two kit buffers, one high, one low);
* the dac's vring is held by a ring-like load, a diode-connected nfet_01v8 (W 10 L 0.15: W 5 held it
* there at half the unit current), which holds it near 1.05 V at the dac's 600 MHz current as the
* ring does. The bias runs from its own
* supply source vdb (= vdd) so its power is read alone.
* Prints: i_dc_ua (dac current at the DC operating point with en high: the settled value),
* i_off_ua (dac current with en low), vbp_end, i_dac_ua (at 4 us), i_end_err_pct (4 us against
* the DC value: the filter's 0.1 ms time constant holds any error left when the bypass opens),
* t_start_ns (en at vdd/2 to the dac current within 1 % of its DC value for good: 'starts within
* 1 us'), t_bypass_ns (en to the end of the bypass, vtb falling through vdd/2), p_bias_mw (bias
* alone, at 4 us).
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.options method=trap
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/bias.sp
.include ../analog/dac.sp
* the supply's value for the control block (there, vdd is the node)
.csparam vsup={vdd}
Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Vss vss 0 0
Ven pen 0 dc {vdd} pwl(0 0 100n 0 100.05n {vdd})  $ dc: the operating point with en high; the transient starts from the PWL's 0 V
Xben pen vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Vhi phi 0 {vdd}
Xbhi phi vss vss vdd vdd hi sky130_fd_sc_hd__buf_2
Vlo plo 0 0
Xblo plo vss vss vdd vdd lo sky130_fd_sc_hd__buf_2
Xb vdb vss en vbp bias
Xd vdd vss vbp hi hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo lo vring dac  $ band 20 (u0, u1 and cb2 high), fine 0
* ring-like load: diode-connected nfet; its current read through Vld
XML vring vring ld vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vld ld vss 0
Cw_vring vring vss 100f
.control
op
let i_dc = i(vld)
tran 1n 4u
* i_dc lives in the op's plot
let i_dc = op1.i_dc
let i_dc_ua = i_dc*1e6
meas tran i_off avg i(vld) from=50n to=90n
let i_off_ua = i_off*1e6
meas tran i_end avg i(vld) from=3.8u to=4u
let i_dac_ua = i_end*1e6
meas tran vbp_end avg v(vbp) from=3.8u to=4u
meas tran ten when v(en)=0.9 rise=1
let i_end_err_pct = (i_end/i_dc - 1)*100
let err = abs(i(vld) - i_dc)
let late = (err gt (0.01*i_dc))*time
let t_start_ns = (vecmax(late) - ten)*1e9
meas tran tby when v(xb.vtb)=0.9 fall=1
let t_bypass_ns = (tby-ten)*1e9
meas tran ib avg i(vdb) from=3.8u to=4u
let p_bias_mw = -ib*vsup*1e3
print i_dc_ua vbp_end i_off_ua i_dac_ua i_end_err_pct t_start_ns t_bypass_ns p_bias_mw
wrdata bias_bench_wave.txt v(vbp) v(xb.vbpr) v(xb.vt) i(vld)
.endc
.end

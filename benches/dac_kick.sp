* ---------------------------------------------------------------------------------------------
* dac_kick: vbp's kick from 30-band steps of the DAC code
* ---------------------------------------------------------------------------------------------
* bias, dac and the DAC bench's load (diode-connected nfet_01v8 W 10 L 0.15 on vring); code lines
* through kit buffers from PWL sources with 50 ps edges. Fine 255 throughout; bands
* 33 -> 63 at 1 us, 63 -> 33 at 4 us, 33 -> 30 at 7 us (not measured), 30 -> 60 at 8 us,
* 60 -> 30 at 11 us. Each step: vbp's pre-step value (mean over the 100 ns before it), its
* largest and least value over the 2 us after it, and its value 2 us after it.
* Prints k<from>_<to>_peak_mv and k<from>_<to>_2us_mv (deviation from the pre-step value, mV)
* and vbp_kick_mv, the largest magnitude of all of them.
* Start: DC operating point at band 33 fine 255 with en high (bias and filter settled).
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
* tolerances: vbp's 0.1 mV is 1.2e-4 of its value, so reltol is 1e-5 here
.options method=trap reltol=1e-5 vntol=1e-8 abstol=1e-14
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/bias.sp
.include ../analog/dac.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
Ven pen 0 {vdd}
Xben pen vss vss vdd vdd en sky130_fd_sc_hd__buf_2
Xb vdd vss en vbp bias
Xd vdd vss vbp u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 vring dac
XML vring vring ld vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
Vld ld vss 0
Cw_vring vring vss 100f
Xbu0 pu0 vss vss vdd vdd u0 sky130_fd_sc_hd__buf_2
Vpu0 pu0 0 pwl(0 {1*vdd})
Xbu1 pu1 vss vss vdd vdd u1 sky130_fd_sc_hd__buf_2
Vpu1 pu1 0 pwl(0 {1*vdd})
Xbu2 pu2 vss vss vdd vdd u2 sky130_fd_sc_hd__buf_2
Vpu2 pu2 0 pwl(0 {1*vdd})
Xbu3 pu3 vss vss vdd vdd u3 sky130_fd_sc_hd__buf_2
Vpu3 pu3 0 pwl(0 {1*vdd} 6999950p {1*vdd} 7000000p {0*vdd} 7999950p {0*vdd} 8000000p {1*vdd} 10999950p {1*vdd} 11000000p {0*vdd})
Xbu4 pu4 vss vss vdd vdd u4 sky130_fd_sc_hd__buf_2
Vpu4 pu4 0 pwl(0 {0*vdd} 999950p {0*vdd} 1000000p {1*vdd} 3999950p {1*vdd} 4000000p {0*vdd} 7999950p {0*vdd} 8000000p {1*vdd} 10999950p {1*vdd} 11000000p {0*vdd})
Xbu5 pu5 vss vss vdd vdd u5 sky130_fd_sc_hd__buf_2
Vpu5 pu5 0 pwl(0 {0*vdd} 999950p {0*vdd} 1000000p {1*vdd} 3999950p {1*vdd} 4000000p {0*vdd} 7999950p {0*vdd} 8000000p {1*vdd} 10999950p {1*vdd} 11000000p {0*vdd})
Xbu6 pu6 vss vss vdd vdd u6 sky130_fd_sc_hd__buf_2
Vpu6 pu6 0 pwl(0 {0*vdd} 999950p {0*vdd} 1000000p {1*vdd} 3999950p {1*vdd} 4000000p {0*vdd} 7999950p {0*vdd} 8000000p {1*vdd} 10999950p {1*vdd} 11000000p {0*vdd})
Xbcb0 pcb0 vss vss vdd vdd cb0 sky130_fd_sc_hd__buf_2
Vpcb0 pcb0 0 pwl(0 {1*vdd} 6999950p {1*vdd} 7000000p {0*vdd})
Xbcb1 pcb1 vss vss vdd vdd cb1 sky130_fd_sc_hd__buf_2
Vpcb1 pcb1 0 pwl(0 {0*vdd} 999950p {0*vdd} 1000000p {1*vdd} 3999950p {1*vdd} 4000000p {0*vdd} 6999950p {0*vdd} 7000000p {1*vdd} 7999950p {1*vdd} 8000000p {0*vdd} 10999950p {0*vdd} 11000000p {1*vdd})
Xbcb2 pcb2 vss vss vdd vdd cb2 sky130_fd_sc_hd__buf_2
Vpcb2 pcb2 0 pwl(0 {0*vdd} 999950p {0*vdd} 1000000p {1*vdd} 3999950p {1*vdd} 4000000p {0*vdd} 6999950p {0*vdd} 7000000p {1*vdd})
Xbfine0 pfine0 vss vss vdd vdd fine0 sky130_fd_sc_hd__buf_2
Vpfine0 pfine0 0 pwl(0 {1*vdd})
Xbfine1 pfine1 vss vss vdd vdd fine1 sky130_fd_sc_hd__buf_2
Vpfine1 pfine1 0 pwl(0 {1*vdd})
Xbfine2 pfine2 vss vss vdd vdd fine2 sky130_fd_sc_hd__buf_2
Vpfine2 pfine2 0 pwl(0 {1*vdd})
Xbfine3 pfine3 vss vss vdd vdd fine3 sky130_fd_sc_hd__buf_2
Vpfine3 pfine3 0 pwl(0 {1*vdd})
Xbfine4 pfine4 vss vss vdd vdd fine4 sky130_fd_sc_hd__buf_2
Vpfine4 pfine4 0 pwl(0 {1*vdd})
Xbfine5 pfine5 vss vss vdd vdd fine5 sky130_fd_sc_hd__buf_2
Vpfine5 pfine5 0 pwl(0 {1*vdd})
Xbfine6 pfine6 vss vss vdd vdd fine6 sky130_fd_sc_hd__buf_2
Vpfine6 pfine6 0 pwl(0 {1*vdd})
Xbfine7 pfine7 vss vss vdd vdd fine7 sky130_fd_sc_hd__buf_2
Vpfine7 pfine7 0 pwl(0 {1*vdd})
.tran 1n 14000n 0 2n
.meas tran k33_63_v0 avg v(vbp) from=900n to=1000n
.meas tran k33_63_hi max v(vbp) from=1000n to=3000n
.meas tran k33_63_lo min v(vbp) from=1000n to=3000n
.meas tran k33_63_v2 find v(vbp) at=3000n
.meas tran k33_63_peak_mv param='1000*(abs(k33_63_hi-k33_63_v0) > abs(k33_63_lo-k33_63_v0) ? k33_63_hi-k33_63_v0 : k33_63_lo-k33_63_v0)'
.meas tran k33_63_2us_mv param='1000*(k33_63_v2-k33_63_v0)'
.meas tran k33_63_i avg i(vld) from=2900n to=3000n
.meas tran k63_33_v0 avg v(vbp) from=3900n to=4000n
.meas tran k63_33_hi max v(vbp) from=4000n to=6000n
.meas tran k63_33_lo min v(vbp) from=4000n to=6000n
.meas tran k63_33_v2 find v(vbp) at=6000n
.meas tran k63_33_peak_mv param='1000*(abs(k63_33_hi-k63_33_v0) > abs(k63_33_lo-k63_33_v0) ? k63_33_hi-k63_33_v0 : k63_33_lo-k63_33_v0)'
.meas tran k63_33_2us_mv param='1000*(k63_33_v2-k63_33_v0)'
.meas tran k63_33_i avg i(vld) from=5900n to=6000n
.meas tran k30_60_v0 avg v(vbp) from=7900n to=8000n
.meas tran k30_60_hi max v(vbp) from=8000n to=10000n
.meas tran k30_60_lo min v(vbp) from=8000n to=10000n
.meas tran k30_60_v2 find v(vbp) at=10000n
.meas tran k30_60_peak_mv param='1000*(abs(k30_60_hi-k30_60_v0) > abs(k30_60_lo-k30_60_v0) ? k30_60_hi-k30_60_v0 : k30_60_lo-k30_60_v0)'
.meas tran k30_60_2us_mv param='1000*(k30_60_v2-k30_60_v0)'
.meas tran k30_60_i avg i(vld) from=9900n to=10000n
.meas tran k60_30_v0 avg v(vbp) from=10900n to=11000n
.meas tran k60_30_hi max v(vbp) from=11000n to=13000n
.meas tran k60_30_lo min v(vbp) from=11000n to=13000n
.meas tran k60_30_v2 find v(vbp) at=13000n
.meas tran k60_30_peak_mv param='1000*(abs(k60_30_hi-k60_30_v0) > abs(k60_30_lo-k60_30_v0) ? k60_30_hi-k60_30_v0 : k60_30_lo-k60_30_v0)'
.meas tran k60_30_2us_mv param='1000*(k60_30_v2-k60_30_v0)'
.meas tran k60_30_i avg i(vld) from=12900n to=13000n
.meas tran vbp_kick_mv param='max(max(max(max(max(max(max(abs(k33_63_peak_mv), abs(k63_33_peak_mv)), abs(k30_60_peak_mv)), abs(k60_30_peak_mv)), abs(k33_63_2us_mv)), abs(k63_33_2us_mv)), abs(k30_60_2us_mv)), abs(k60_30_2us_mv))'
.end

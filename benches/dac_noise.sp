* ---------------------------------------------------------------------------------------------
* dac_noise: .noise of the DAC's output current at the 600 MHz code
* ---------------------------------------------------------------------------------------------
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
* KLU breaks .noise (the tool facts, ngspice): ngspice's own sparse solver.
.options sparse
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/bias.sp
.include ../analog/dac.sp
Vdd vdd 0 {vdd}
Vss vss 0 0
* en and the code lines from kit buffers, as in the bias bench
Vhi phi 0 {vdd}
Xbhi phi vss vss vdd vdd hi sky130_fd_sc_hd__buf_2
Vlo plo 0 0
Xblo plo vss vss vdd vdd lo sky130_fd_sc_hd__buf_2
Xb vdd vss hi vbp bias
* band 30 (u0, u1, u2, cb1, cb2 high), fine 128 (fine7 high): about 600 MHz at tt 27 C
Xd vdd vss vbp hi hi hi lo lo lo lo lo hi hi lo lo lo lo lo lo lo hi vring dac
* vring held at the ring's level at 600 MHz (1.08 V, level shifter bench, tt) by Vring, the
* ammeter; Hout reads its current as 1 V/A (a reader, not part of any block)
Vring vring 0 dc 1.08 ac 1
Hout iout 0 Vring 1
.control
op
let i_dac_ua = i(vring)*1e6
let vbp_v = v(vbp)
let drop_uv = (v(xb.vbpr) - v(vbp))*1e6
print i_dac_ua vbp_v drop_uv
noise v(iout) Vring dec 20 1k 100meg 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata dac_noise_spectra.txt all
.endc
.end

* ---------------------------------------------------------------------------------------------
* lvlshift.sp: the level shifters' delays, pair window and power on the ring
* ---------------------------------------------------------------------------------------------
* The ring is fed at vring by a pfet mirror like the DAC's (unit pfet_01v8 W 0.42 L 2, 1600 units
* from a diode of 160 carrying iref), so each shifter sees the ring's own edges. The twelve
* shifters run from their own source vls (= vdd), so their power is read alone; the phase
* converter is on vdd and its reference buffer on vdig. Each first output carries the loop's
* load: its routes and the real phase converter (pc) clocked at 50 MHz as in the loop bench, each
* second output a copy of the ADC clock buffer's input (ocload); set-up in benches/ring_lines.sp.
* Three cases: low (iref 4 uA, 320 ns: below the lowest code's current, the lowest vring), f600 (iref
* scaled twice from a first run at 40 uA to put the ring at 600 MHz) and top (100 uA: above the top code).
* Prints for each case: f_<case>_mhz, vr_<case>, ls_hi_<case> / ls_lo_<case> (ls0's max and min,
* rail to rail is > 0.95 vdd and < 0.05 vdd; sw_low = 1 where ls0 switches so at the low current, and
* only then its timing), tdr_<case> / tdf_<case> (p0 - n0 crossing to ls0 at
* vdd/2, rising and falling), win_<case>_ps (the largest time that ls[k] and ls[k+6] stand on the
* same side of vdd/2 at one edge, over every edge of the six pairs in the case's span: 50-64 ns, or
* 240 ns to the run's end at the low case), n_ck_<case> (pc's ck edges in that span: its fall near
* 52 ns and its rise near 62 ns at f600 and top) and dck_<case>_ps (the largest, over those ck
* edges, of the time from the edge to the nearest line crossing: a ck edge within it of a line edge
* is in the span), and p_ls_<case>_mw (the twelve shifters); window_ps is win_f600_ps, the
* architecture's 20 ps.
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.csparam vsup={vdd}
.options method=trap
.include ../analog/ring.sp
.include ../analog/lvlshift.sp
.include ../analog/ocload.sp
.include ../analog/pc.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vdd vdd 0 {vdd}
Vls vls 0 {vdd}
Vdig vdig 0 {vdd}
Vss vss 0 0
Iref dg 0 40u
Cw_vring vring vss 30f
.include ring_lines.sp
Xol6 vdd vss lsadc ocload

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
  * pair windows: every edge of the six pairs from 240n to te_low; ls[k+6]'s opposite edge from a quarter period before ls[k]'s
  let ts_low = 240n
  let ne_low = floor(((320n - 1n - tp_l / 2) - ts_low) / tp_l)
  let ne_low = (ne_low lt 1) + (ne_low ge 1) * ne_low
  let te_low = ts_low + ne_low * tp_l
  let tq = tp_l / 4
  let wm = 0
  foreach k 0 1 2 3 4 5
    let jj = $k + 6
    set j = "$&jj"
    let m = 1
    while m le ne_low
      meas tran tr when v(ls$k)=$&vh rise=$&m td=$&ts_low
      let t0 = tr - tq
      meas tran tu when v(ls$j)=$&vh fall=1 td=$&t0
      let w = abs(tu - tr)
      let wm = (w gt wm) * w + (w le wm) * wm
      meas tran tr when v(ls$k)=$&vh fall=$&m td=$&ts_low
      let t0 = tr - tq
      meas tran tu when v(ls$j)=$&vh rise=1 td=$&t0
      let w = abs(tu - tr)
      let wm = (w gt wm) * w + (w le wm) * wm
      let m = m + 1
    end
  end
  let win_low_ps = 1e12 * wm
  * ck edges in the span (one after each reference edge, every 10 ns from 2 ns) and the nearest line crossing to each,
  * the one of each line within a quarter period after tck - T/4
  let n_ck_low = 0
  let dm = 0
  let tg = 2n + 10n * ceil((ts_low - 2n) / 10n)
  while tg le te_low
    let t0 = tg - 1n
    meas tran tck when v(xpc.ck)=$&vh cross=1 td=$&t0
    let n_ck_low = n_ck_low + 1
    let dn = 1
    let t0 = tck - tq
    foreach k 0 1 2 3 4 5 6 7 8 9 10 11
      meas tran tl when v(ls$k)=$&vh cross=1 td=$&t0
      let d = abs(tl - tck)
      let dn = (d lt dn) * d + (d ge dn) * dn
    end
    let dm = (dn gt dm) * dn + (dn le dm) * dm
    let tg = tg + 10n
  end
  let dck_low_ps = 1e12 * dm
  print f_low_mhz tdr_low tdf_low win_low_ps n_ck_low dck_low_ps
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
* pair windows: every edge of the six pairs from 50n to te_f600; ls[k+6]'s opposite edge from a quarter period before ls[k]'s
let ts_f600 = 50n
let ne_f600 = floor((64n - ts_f600) / tp_m)
let ne_f600 = (ne_f600 lt 1) + (ne_f600 ge 1) * ne_f600
let te_f600 = ts_f600 + ne_f600 * tp_m
let tq = tp_m / 4
let wm = 0
foreach k 0 1 2 3 4 5
  let jj = $k + 6
  set j = "$&jj"
  let m = 1
  while m le ne_f600
    meas tran tr when v(ls$k)=$&vh rise=$&m td=$&ts_f600
    let t0 = tr - tq
    meas tran tu when v(ls$j)=$&vh fall=1 td=$&t0
    let w = abs(tu - tr)
    let wm = (w gt wm) * w + (w le wm) * wm
    meas tran tr when v(ls$k)=$&vh fall=$&m td=$&ts_f600
    let t0 = tr - tq
    meas tran tu when v(ls$j)=$&vh rise=1 td=$&t0
    let w = abs(tu - tr)
    let wm = (w gt wm) * w + (w le wm) * wm
    let m = m + 1
  end
end
let win_f600_ps = 1e12 * wm
* ck edges in the span (one after each reference edge, every 10 ns from 2 ns) and the nearest line crossing to each,
* the one of each line within a quarter period after tck - T/4
let n_ck_f600 = 0
let dm = 0
let tg = 2n + 10n * ceil((ts_f600 - 2n) / 10n)
while tg le te_f600
  let t0 = tg - 1n
  meas tran tck when v(xpc.ck)=$&vh cross=1 td=$&t0
  let n_ck_f600 = n_ck_f600 + 1
  let dn = 1
  let t0 = tck - tq
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11
    meas tran tl when v(ls$k)=$&vh cross=1 td=$&t0
    let d = abs(tl - tck)
    let dn = (d lt dn) * d + (d ge dn) * dn
  end
  let dm = (dn gt dm) * dn + (dn le dm) * dm
  let tg = tg + 10n
end
let dck_f600_ps = 1e12 * dm
meas tran ils_m avg i(vls) from=40n to=70n
let p_ls_f600_mw = -ils_m * vsup * 1e3
print f_f600_mhz vr_f600 ls_hi_f600 ls_lo_f600 tdr_f600 tdf_f600 win_f600_ps n_ck_f600 dck_f600_ps p_ls_f600_mw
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
* pair windows: every edge of the six pairs from 50n to te_top; ls[k+6]'s opposite edge from a quarter period before ls[k]'s
let ts_top = 50n
let ne_top = floor((64n - ts_top) / tp_t)
let ne_top = (ne_top lt 1) + (ne_top ge 1) * ne_top
let te_top = ts_top + ne_top * tp_t
let tq = tp_t / 4
let wm = 0
foreach k 0 1 2 3 4 5
  let jj = $k + 6
  set j = "$&jj"
  let m = 1
  while m le ne_top
    meas tran tr when v(ls$k)=$&vh rise=$&m td=$&ts_top
    let t0 = tr - tq
    meas tran tu when v(ls$j)=$&vh fall=1 td=$&t0
    let w = abs(tu - tr)
    let wm = (w gt wm) * w + (w le wm) * wm
    meas tran tr when v(ls$k)=$&vh fall=$&m td=$&ts_top
    let t0 = tr - tq
    meas tran tu when v(ls$j)=$&vh rise=1 td=$&t0
    let w = abs(tu - tr)
    let wm = (w gt wm) * w + (w le wm) * wm
    let m = m + 1
  end
end
let win_top_ps = 1e12 * wm
* ck edges in the span (one after each reference edge, every 10 ns from 2 ns) and the nearest line crossing to each,
* the one of each line within a quarter period after tck - T/4
let n_ck_top = 0
let dm = 0
let tg = 2n + 10n * ceil((ts_top - 2n) / 10n)
while tg le te_top
  let t0 = tg - 1n
  meas tran tck when v(xpc.ck)=$&vh cross=1 td=$&t0
  let n_ck_top = n_ck_top + 1
  let dn = 1
  let t0 = tck - tq
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11
    meas tran tl when v(ls$k)=$&vh cross=1 td=$&t0
    let d = abs(tl - tck)
    let dn = (d lt dn) * d + (d ge dn) * dn
  end
  let dm = (dn gt dm) * dn + (dn le dm) * dm
  let tg = tg + 10n
end
let dck_top_ps = 1e12 * dm
meas tran ils_t avg i(vls) from=40n to=70n
let p_ls_top_mw = -ils_t * vsup * 1e3
print f_top_mhz vr_top ls_hi_top ls_lo_top tdr_top tdf_top win_top_ps n_ck_top dck_top_ps p_ls_top_mw
destroy all
.endc
.end

* ---------------------------------------------------------------------------------------------
* counter_check.sp: count steps, levels and capture edges at three frequencies
* ---------------------------------------------------------------------------------------------
* edge_det and counter on ls0, ls3, ls9 and fref; at 400 MHz, 600 MHz and ftop (the drawn ring's
* top code at the case) it reads cnt at each fref fall and counts as failures every step that is
* not the number of ls0 rises in that reference cycle (modulo 64) and every bit not at a clean
* level. In each reference cycle it prints the capture's edges: the ls0 rise that made the count,
* the ls0 fall that launched refref, refref's rise and the next ls0 rise; at each frequency the
* ripple (ls0 rise to the last capture's input stage settled, at the 31 -> 32 carry).
* model/counter_bench.py takes the setup and hold margins from these lines.
* Each frequency runs until the count has passed 72 (every bit toggled, bit 5 held 32 counts).
* Prints failures, ftop_mhz and, at ftop, ripple_top_ps and window_top_ps.
* Corner header (model/counter_bench.py swaps it for signoff's, and sets ftop from its table).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.param ftop=1.5e9
.param fph=600e6 ffr=50e6 tdr=1n
.csparam ffr={ffr}
.csparam tdr={tdr}
.csparam vsup={vdd}
.csparam ftop={ftop}
.options method=trap
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/edge_det.sp
.include ../analog/counter.sp

* phases: the three lines edge_det and the counter use, ls[k] k x 30 degrees after ls0, each from
* an inverted 40 ps pulse through a kit inv_4 (the level shifter's drive); fref through a buf_4
Vdd vdd 0 {vdd}
Vs0 s0 0 PULSE({vdd} 0 0 40p 40p {0.5/fph-40p} {1/fph})
Xb0 s0 0 0 vdd vdd ls0 sky130_fd_sc_hd__inv_4
Vs3 s3 0 PULSE({vdd} 0 {3/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb3 s3 0 0 vdd vdd ls3 sky130_fd_sc_hd__inv_4
Vs9 s9 0 PULSE({vdd} 0 {9/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xb9 s9 0 0 vdd vdd ls9 sky130_fd_sc_hd__inv_4
Vsr sr 0 PULSE(0 {vdd} {tdr} 40p 40p {0.5/ffr-40p} {1/ffr})
Xbr sr 0 0 vdd vdd fref sky130_fd_sc_hd__buf_4

Xed vdd 0 fref ls0 ls3 ls9 refref tcheck edge_det
Xcn vdd 0 ls0 refref cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 counter
* next stage: a logic flip-flop's D input (about 2 fF of gate) and its wire, 5 fF in all
Cl_cnt0 cnt0 0 5f
Cl_cnt1 cnt1 0 5f
Cl_cnt2 cnt2 0 5f
Cl_cnt3 cnt3 0 5f
Cl_cnt4 cnt4 0 5f
Cl_cnt5 cnt5 0 5f
Cl_tcheck tcheck 0 5f

.control
set num_threads=1
let fails = 0
let vth = vsup/2
let flist = vector(3)
let flist[0] = 400e6
let flist[1] = 600e6
let flist[2] = ftop
let k = 0
while k < 3
  let fr = flist[k]
  let k = k + 1
  alterparam fph = $&fr
  reset
  * steps to read: the count passes 72 (every bit has toggled and bit 5 has held 32 counts)
  let nexp = fr/ffr
  let ncyc = ceil(72/nexp) + 1
  let tm = 1/(40*fr)
  let tstop = tdr + (ncyc - 0.5)/ffr + 1e-9
  tran 10p $&tstop 0 $&tm
  let nlo = floor(nexp)
  let nhi = ceil(nexp)
  let n = 0
  let cprev = -1
  while n < ncyc
    * fref falling at the source plus about 0.1 ns of buffer: read 0.2 ns later
    let tf = tdr + (n + 0.5)/ffr + 0.2e-9
    let c = 0
    let w = 1
    foreach b 0 1 2 3 4 5
      meas tran vb find v(cnt$b) at=$&tf
      if abs(vb - vth) < 0.3*vsup
        echo "counter_check: FAIL f=$&fr cycle $&n cnt$b at $&vb V is not a clean level"
        let fails = fails + 1
      end
      if vb > vth
        let c = c + w
      end
      let w = 2*w
    end
    if n > 0
      let d = c - cprev
      if d < 0
        let d = d + 64
      end
      if d < nlo
        echo "counter_check: FAIL f=$&fr cycle $&n count step $&d, expected $&nlo to $&nhi"
        let fails = fails + 1
      end
      if d > nhi
        echo "counter_check: FAIL f=$&fr cycle $&n count step $&d, expected $&nlo to $&nhi"
        let fails = fails + 1
      end
      echo "counter_check: f_hz $&fr cycle $&n cnt $&c step $&d"
      * capture edges, in ps from this cycle's fref rise at the source: refref's rise, the ls0
      * fall that launched it, and the ls0 rises (the counter's clock) either side of that fall
      let t0 = tdr + n/ffr
      meas tran trr when v(refref)=$&vth rise=1 from=$&t0
      meas tran tlf when v(ls0)=$&vth fall=last from=$&t0 to=$&trr
      meas tran tcr when v(ls0)=$&vth rise=last from=$&t0 to=$&tlf
      meas tran tnr when v(ls0)=$&vth rise=1 from=$&tlf
      let e_rise = (tcr - t0)*1e12
      let e_fall = (tlf - t0)*1e12
      let e_ref = (trr - t0)*1e12
      let e_next = (tnr - t0)*1e12
      echo "counter_check: f_hz $&fr cycle $&n rise_ps $&e_rise fall_ps $&e_fall refref_ps $&e_ref next_ps $&e_next"
    end
    let cprev = c
    let n = n + 1
  end
  * refref's delay after its ls0 fall and the capture window (the count's ls0 rise to refref),
  * in the last cycle read
  let dref = (trr - tlf)*1e12
  let win = (trr - tcr)*1e12
  * ripple: at a carry into bit 5 (31 -> 32 or 63 -> 0) every w[k] changes: those that rise
  * take both of the flip-flop's evaluating stages, and a capture's input node a rises through
  * two series pmos (its slow edge). From the ls0 rise that started the carry (found back along
  * w1 rise, w0 rise, ls0 rise, so a ripple over one ls0 period is read whole) to the last of
  * the captures' a crossings. A capture's a follows d only while refref is low: the first carry
  * clear of refref's pulse is read. Where both carries fall inside it (a whole ratio to fref puts
  * every carry at one phase) the ripple is read to the lines w1-w5 instead, and says so.
  let tw0 = tdr + 0.5/ffr
  let rip = -1
  let ripw = -1
  let j = 1
  while j < 3
    meas tran tw5 when v(xcn.w5)=$&vth cross=$&j from=$&tw0
    meas tran tr1 when v(xcn.w1)=$&vth rise=last from=$&tdr to=$&tw5
    meas tran tr0 when v(xcn.w0)=$&vth rise=last from=$&tdr to=$&tr1
    meas tran tlr when v(ls0)=$&vth rise=last from=$&tdr to=$&tr0
    let tbl = tr1
    * a0 follows w0, which changes before w1's rise
    meas tran tb1 when v(xcn.xc1.a)=$&vth cross=1 from=$&tr1
    if tb1 gt tbl
      let tbl = tb1
    end
    meas tran tb2 when v(xcn.xc2.a)=$&vth cross=1 from=$&tr1
    if tb2 gt tbl
      let tbl = tb2
    end
    meas tran tb3 when v(xcn.xc3.a)=$&vth cross=1 from=$&tr1
    if tb3 gt tbl
      let tbl = tb3
    end
    meas tran tb4 when v(xcn.xc4.a)=$&vth cross=1 from=$&tr1
    if tb4 gt tbl
      let tbl = tb4
    end
    meas tran tb5 when v(xcn.xc5.a)=$&vth cross=1 from=$&tr1
    if tb5 gt tbl
      let tbl = tb5
    end
    if ripw lt 0
      let tbw = tr1
      meas tran tl2 when v(xcn.w2)=$&vth cross=1 from=$&tr1
      meas tran tl3 when v(xcn.w3)=$&vth cross=1 from=$&tr1
      meas tran tl4 when v(xcn.w4)=$&vth cross=1 from=$&tr1
      if tl2 gt tbw
        let tbw = tl2
      end
      if tl3 gt tbw
        let tbw = tl3
      end
      if tl4 gt tbw
        let tbw = tl4
      end
      if tw5 gt tbw
        let tbw = tw5
      end
      let ripw = (tbw - tlr)*1e12
    end
    meas tran rmax max v(refref) from=$&tlr to=$&tbl
    if rmax lt vth
      if rip lt 0
        let rip = (tbl - tlr)*1e12
      end
    end
    let j = j + 1
  end
  if rip lt 0
    let rip = ripw
    echo "counter ripple at f_hz $&fr read to the lines w1-w5: no carry into bit 5 clear of refref"
  end
  echo "counter_check: f_hz $&fr refref_delay_ps $&dref ripple_ps $&rip window_ps $&win"
end
let ftop_mhz = ftop/1e6
let ripple_top_ps = rip
let window_top_ps = win
echo "ftop_mhz = $&ftop_mhz"
echo "ripple_top_ps = $&ripple_top_ps"
echo "window_top_ps = $&window_top_ps"
echo "failures = $&fails"
quit 0
.endc
.end

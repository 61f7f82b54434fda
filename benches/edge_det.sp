* edge_det bench (bamtune, L1): refref and tcheck against the phase f of ls0 at fref rising.
* The phases run at fph; fref runs a little slow, its period 1/50 MHz + T/ndiv, so that f walks
* once through [0, 1) in steps of 1/ndiv over ndiv reference cycles. At each fref rising edge t_r
* the bench measures f from the ls0 rise before it (both at their nodes, vdd/2), tcheck, and
* refref's rise; it checks
*  - tcheck (ls0 at the samplers' instant, about 0.1-0.15 T after fref at tt) changes exactly twice
*    over the turn of f and is high for half of it (ndiv/2 +- 1 cycles); where it turns on gives
*    the sampling instant to within T/ndiv;
*  - refref rises exactly once a reference cycle (one crossing of 10 % and of 90 % of vdd) and
*    stays high about one output period;
*  - the rise comes d after the ls0 fall at (2.5 - f') T after t_r, with 0 < d < T/2, where f' is f
*    as tcheck reads it (f - 1 when tcheck = 1 and f > 0.75; f + 1 when tcheck = 0 and f < 0.25).
* Loads: refref drives the counter (its capture clocks); tcheck 5 fF (logic input and wire);
* ls0 also clocks the counter.
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.param fph=600e6 ndiv=24 tdr=1n
.param ffr={1/(20n + 1/(fph*ndiv))}
.csparam fph={fph}
.csparam ffr={ffr}
.csparam ndiv={ndiv}
.csparam tdr={tdr}
.csparam vsup={vdd}
.options method=trap
.include phase_src.sp
.include ../analog/edge_det.sp
.include ../analog/counter.sp

Vdd vdd 0 {vdd}
Xsrc vdd 0 fref ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 phase_src fph={fph} ffr={ffr} tdr={tdr} t0=0
Xed vdd 0 fref ls0 ls3 ls9 refref tcheck edge_det
Xcn vdd 0 ls0 refref cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 counter
Cl_tcheck tcheck 0 5f
Cl_cnt0 cnt0 0 5f
Cl_cnt1 cnt1 0 5f
Cl_cnt2 cnt2 0 5f
Cl_cnt3 cnt3 0 5f
Cl_cnt4 cnt4 0 5f
Cl_cnt5 cnt5 0 5f

.control
set num_threads=1
let T = 1/fph
let vth = vsup/2
let tstop = tdr + (ndiv + 1.2)/ffr
let tm = T/50
tran 10p $&tstop 0 $&tm
let fails = 0
let dmin = 1
let dmax = -1
let n = 1
let tcs = vector(ndiv)
let fon = -1
* the first cycle only settles the flip-flops
while n <= ndiv
  let ta = tdr + (n - 0.25)/ffr
  let tb = ta + 1/ffr
  let tr = -1
  meas tran tr when v(fref)=$&vth rise=1 from=$&ta to=$&tb
  let tl = -1
  meas tran tl when v(ls0)=$&vth rise=last from=$&ta to=$&tr
  let tc = -1
  let tq = tr + 5e-9
  meas tran tc find v(tcheck) at=$&tq
  if tr < 0
    echo "edge_det_bench: FAIL cycle $&n: no fref edge"
    let fails = fails + 1
  end
  let f = (tr - tl)/T
  let f = f - floor(f)
  let tcv = tc gt vth
  let tcs[n-1] = tcv
  if tcv eq 1
    if n gt 1
      if tcs[n-2] eq 0
        let fon = f
      end
    end
  end
  let fp = f
  if tcv eq 1
    if f > 0.75
      let fp = f - 1
    end
  else
    if f < 0.25
      let fp = f + 1
    end
  end
  let tw = tr + 0.5/ffr
  let r1 = -1
  let r2 = -1
  let h1 = -1
  let h2 = -1
  let v10 = 0.1*vsup
  let v90 = 0.9*vsup
  meas tran r1 when v(refref)=$&v10 rise=1 from=$&tr to=$&tw
  meas tran r2 when v(refref)=$&v10 rise=2 from=$&tr to=$&tw
  meas tran h1 when v(refref)=$&v90 rise=1 from=$&tr to=$&tw
  meas tran h2 when v(refref)=$&v90 rise=2 from=$&tr to=$&tw
  if r1 < 0
    echo "edge_det_bench: FAIL cycle $&n no refref pulse"
    let fails = fails + 1
  end
  if h1 < 0
    echo "edge_det_bench: FAIL cycle $&n refref runt (no 90 % crossing)"
    let fails = fails + 1
  end
  if r2 > 0
    echo "edge_det_bench: FAIL cycle $&n a second refref pulse"
    let fails = fails + 1
  end
  let rr = -1
  meas tran rr when v(refref)=$&vth rise=1 from=$&tr to=$&tw
  let rf = -1
  meas tran rf when v(refref)=$&vth fall=1 from=$&rr to=$&tw
  let d = rr - tr - (2.5 - fp)*T
  let wid = (rf - rr)/T
  let dps = d*1e12
  echo "cycle = $&n f = $&f tcheck = $&tcv refref_after_fall_ps = $&dps width_T = $&wid"
  if d < 0
    echo "edge_det_bench: FAIL cycle $&n refref before its ls0 fall"
    let fails = fails + 1
  end
  if d > T/2
    echo "edge_det_bench: FAIL cycle $&n refref later than half a period after its ls0 fall"
    let fails = fails + 1
  end
  if abs(wid - 1) > 0.1
    echo "edge_det_bench: FAIL cycle $&n refref width $&wid T"
    let fails = fails + 1
  end
  if d < dmin
    let dmin = d
  end
  if d > dmax
    let dmax = d
  end
  let n = n + 1
end
* tcheck over one turn of f: exactly one rise and one fall (circularly), high for half the turn
let nch = 0
let nhi = 0
let k = 0
while k < ndiv
  let kn = k + 1
  if kn eq ndiv
    let kn = 0
  end
  if tcs[k] ne tcs[kn]
    let nch = nch + 1
  end
  let nhi = nhi + tcs[k]
  let k = k + 1
end
if nch ne 2
  echo "edge_det_bench: FAIL tcheck changed $&nch times over one turn of f, expected 2"
  let fails = fails + 1
end
if abs(nhi - ndiv/2) gt 1
  echo "edge_det_bench: FAIL tcheck high in $&nhi of $&ndiv cycles, expected half"
  let fails = fails + 1
end
* where tcheck turns on: ls0 is high at t_r + aperture; f_on is the first f (1/ndiv grid) past that
let tap = (1 - fon)*T*1e12
if fon lt 0.5
  let tap = -fon*T*1e12
end
echo "tcheck_high_cycles = $&nhi of $&ndiv"
echo "tcheck_turn_on_f = $&fon  (sampling instant about $&tap ps after fref, within T/ndiv)"
let dminps = dmin*1e12
let dmaxps = dmax*1e12
echo "refref_delay_min_ps = $&dminps"
echo "refref_delay_max_ps = $&dmaxps"
if fails > 0
  echo "edge_det_bench: $&fails failures"
  quit 1
end
echo "edge_det_bench: pass"
quit 0
.endc
.end

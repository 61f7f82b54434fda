* counter bench (bamtune): edge_det and counter together, driven by benches/phase_src.sp.
* Counts ls0 rising edges a reference cycle and checks, at each fref falling edge (where the logic
* captures cnt), that cnt has advanced by the number of ls0 rises in that reference cycle
* (fph/ffr, or its floor and ceiling when not whole), modulo 64, with every bit at a clean level.
* Also prints refref's delay after the ls0 fall that launches it, and the counter's full ripple
* (ls0 rise to stage 5) against the window before refref.
* Frequencies: 400, 600, 630 MHz and the top frequency ftop (1.5 GHz at tt; set 0.8 GHz at ss).
* Loads: each cnt[k] and tcheck 5 fF (a logic flip-flop's D input and its wire);
* refref loads the counter's capture clocks (inside the counter).
* Corner header (swap for another corner): kit section, vdd, temperature.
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
.include phase_src.sp
.include ../analog/edge_det.sp
.include ../analog/counter.sp

Vdd vdd 0 {vdd}
Xsrc vdd 0 fref ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 phase_src fph={fph} ffr={ffr} tdr={tdr} t0=0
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
let ncyc = 8
let vth = vsup/2
let flist = vector(4)
let flist[0] = 400e6
let flist[1] = 600e6
let flist[2] = 630e6
let flist[3] = ftop
let k = 0
while k < 4
  let fr = flist[k]
  let k = k + 1
  alterparam fph = $&fr
  reset
  let tm = 1/(50*fr)
  let tstop = tdr + (ncyc + 0.75)/ffr
  tran 10p $&tstop 0 $&tm
  let nexp = fr/ffr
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
        echo "counter_bench: FAIL f=$&fr cycle $&n cnt$b at $&vb V is not a clean level"
        let fails = fails + 1
      end
      if vb > vth
        let c = c + w
      end
      let w = 2*w
    end
    meas tran vtc find v(tcheck) at=$&tf
    if n > 0
      let d = c - cprev
      if d < 0
        let d = d + 64
      end
      if d < nlo
        echo "counter_bench: FAIL f=$&fr cycle $&n count step $&d, expected $&nlo..$&nhi"
        let fails = fails + 1
      end
      if d > nhi
        echo "counter_bench: FAIL f=$&fr cycle $&n count step $&d, expected $&nlo..$&nhi"
        let fails = fails + 1
      end
      echo "f_mhz = $&fr cycle = $&n cnt = $&c step = $&d tcheck_v = $&vtc"
    end
    let cprev = c
    let n = n + 1
  end
  * refref: its rise in the last reference cycle, after the ls0 fall before it
  let tw = tdr + (ncyc - 1)/ffr
  meas tran trr when v(refref)=$&vth rise=1 from=$&tw
  meas tran tlf when v(ls0)=$&vth fall=last from=$&tw to=$&trr
  let dref = (trr - tlf)*1e12
  meas tran wrr trig v(refref) val=$&vth rise=1 from=$&tw targ v(refref) val=$&vth fall=1 from=$&tw
  let wps = wrr*1e12
  echo "refref_delay_ps = $&dref  refref_width_ps = $&wps  at f = $&fr"
  * ripple: stage 5 toggles only after bits 0-4 all roll over, so its toggle time after the ls0
  * rise that started it is the full ripple; it must settle before refref (half a period after
  * the last rise plus refref's delay) less 50 ps for the capture flip-flop
  let tw0 = tdr + 0.5/ffr
  let tw5 = -1
  meas tran tw5 when v(xcn.w5)=$&vth cross=1 from=$&tw0
  let tlr = -1
  meas tran tlr when v(ls0)=$&vth rise=last from=$&tw0 to=$&tw5
  let rip = (tw5 - tlr)*1e12
  let win = (0.5/fr)*1e12 + dref
  echo "ripple_ps = $&rip  window_ps = $&win  at f = $&fr"
  if tw5 lt 0
    echo "counter_bench: FAIL no stage-5 toggle to time the ripple"
    let fails = fails + 1
  end
  if rip gt win - 50
    echo "counter_bench: FAIL ripple $&rip ps leaves under 50 ps before refref"
    let fails = fails + 1
  end
end
if fails > 0
  echo "counter_bench: $&fails failures"
  quit 1
end
echo "counter_bench: pass"
quit 0
.endc
.end

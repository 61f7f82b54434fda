* outbuf bench (bamtune): edges and duty of the ADC clock buffer at 600 MHz into 300 fF.
* Input: ls0-like, a PULSE source through a kit sky130_fd_sc_hd__inv_2 (real edges, real source
* impedance), 50 % duty at the source. Load: 300 fF (the ADC clock pin).
* Measures over cycles 6..10: 20-80 % rise and fall of out, duty of out at vdd/2 (against the
* input's own duty, printed too), the delay in -> out, the polarity (non-inverting), and the power
* drawn from vdd by the buffer alone (its own supply source).
* Limits (architecture, outbuf row): edges <= 150 ps, duty 50 +- 5 %.
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.param fph=600e6
.csparam vsup={vdd}
.csparam fph={fph}
.options method=trap
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../analog/outbuf.sp

Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Vs s 0 PULSE({vdd} 0 0.5n 40p 40p {0.5/fph-40p} {1/fph})
Xdrv s 0 0 vdd vdd in sky130_fd_sc_hd__inv_2
Cw_in in 0 5f
Xob vdb 0 in out outbuf
Cload out 0 300f

.control
set num_threads=1
let T = 1/fph
let tstop = 0.5n + 11*T
let tm = T/200
tran 1p $&tstop 0 $&tm
let fails = 0
let v20 = 0.2*vsup
let v50 = 0.5*vsup
let v80 = 0.8*vsup
let ta = 0.5n + 6*T
let tb = 0.5n + 10*T
let sr = 0
let sf = 0
let sd = 0
let sdi = 0
let n = 0
while n < 4
  let t1 = ta + n*T
  let t2 = t1 + T
  let tr = -1
  let tf = -1
  meas tran tr trig v(out) val=$&v20 rise=1 from=$&t1 to=$&t2 targ v(out) val=$&v80 rise=1 from=$&t1 to=$&t2
  meas tran tf trig v(out) val=$&v80 fall=1 from=$&t1 to=$&t2 targ v(out) val=$&v20 fall=1 from=$&t1 to=$&t2
  let u1 = -1
  let u2 = -1
  let u3 = -1
  meas tran u1 when v(out)=$&v50 rise=1 from=$&t1
  meas tran u2 when v(out)=$&v50 fall=1 from=$&u1
  meas tran u3 when v(out)=$&v50 rise=1 from=$&u2
  let i1 = -1
  let i2 = -1
  let i3 = -1
  meas tran i1 when v(in)=$&v50 rise=1 from=$&t1
  meas tran i2 when v(in)=$&v50 fall=1 from=$&i1
  meas tran i3 when v(in)=$&v50 rise=1 from=$&i2
  if tr < 0
    echo "outbuf_bench: FAIL no rising edge in cycle $&n"
    let fails = fails + 1
  end
  if tf < 0
    echo "outbuf_bench: FAIL no falling edge in cycle $&n"
    let fails = fails + 1
  end
  if u3 < 0
    echo "outbuf_bench: FAIL no full output cycle in cycle $&n"
    let fails = fails + 1
  end
  let sr = sr + tr
  let sf = sf + tf
  let sd = sd + (u2 - u1)/(u3 - u1)
  let sdi = sdi + (i2 - i1)/(i3 - i1)
  let n = n + 1
end
let rise_ps = sr/4*1e12
let fall_ps = sf/4*1e12
let duty_pct = sd/4*100
let duty_in_pct = sdi/4*100
* polarity: a quarter period after an input rise the output must be high
let tp = -1
meas tran tp when v(in)=$&v50 rise=1 from=$&ta
let tq = tp + T/4
meas tran vq find v(out) at=$&tq
let td = -1
meas tran td trig v(in) val=$&v50 rise=1 from=$&ta targ v(out) val=$&v50 rise=1 from=$&ta
let delay_ps = td*1e12
meas tran iavg avg i(vdb) from=$&ta to=$&tb
let p_mw = -iavg*vsup*1000
echo "outbuf_rise_ps = $&rise_ps"
echo "outbuf_fall_ps = $&fall_ps"
echo "outbuf_duty_pct = $&duty_pct"
echo "outbuf_in_duty_pct = $&duty_in_pct"
echo "outbuf_delay_ps = $&delay_ps"
echo "outbuf_power_mw = $&p_mw"
if vq < v50
  echo "outbuf_bench: FAIL output inverted (low a quarter period after an input rise)"
  let fails = fails + 1
end
if rise_ps > 150
  echo "outbuf_bench: FAIL rise $&rise_ps ps, over 150"
  let fails = fails + 1
end
if fall_ps > 150
  echo "outbuf_bench: FAIL fall $&fall_ps ps, over 150"
  let fails = fails + 1
end
if abs(duty_pct - 50) > 5
  echo "outbuf_bench: FAIL duty $&duty_pct %"
  let fails = fails + 1
end
if fails > 0
  echo "outbuf_bench: $&fails failures"
  quit 1
end
echo "outbuf_bench: pass"
quit 0
.endc
.end

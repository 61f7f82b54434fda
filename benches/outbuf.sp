* ---------------------------------------------------------------------------------------------
* outbuf bench: the ADC clock buffer on its real shifter line
* ---------------------------------------------------------------------------------------------
* The ring runs from a pfet mirror like the DAC's, as the level-shifter bench drives it; twelve
* level shifters on it as in the dco level, each first output loaded as in the loop (its routes
* and the real phase converter clocked at 50 MHz), each second output like a buffer's input;
* shifter 6's second output (lsadc, as the dco level names it) drives the outbuf into 300 fF (the
* ADC clock pin). Set-up shared with the level-shifter bench: benches/ring_lines.sp.
* Prints, over four whole periods of out from 60 ns: outbuf_f_mhz (the line's frequency),
* outbuf_rise_ps / outbuf_fall_ps (20-80 %), outbuf_duty_pct (out at vdd/2), outbuf_in_duty_pct
* (the input line's own), outbuf_delay_ps (in to out at vdd/2, rising), outbuf_power_mw (the
* buffer alone, its own supply source). Judges polarity, edges <= 150 ps, duty 50 +- 5 %.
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
.include ../analog/outbuf.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supplies: the buffer alone on vdb
Vdd vdd 0 {vdd}
Vls vls 0 {vdd}
Vdig vdig 0 {vdd}
Vdb vdb 0 {vdd}
Vss vss 0 0

* ring current into the shared mirror
* 56 uA puts the ring at twice the width at 591 MHz at tt; the other corners run at their own frequency (printed).
Iref dg 0 56u
Cw_vring vring vss 10f
.include ring_lines.sp

* the buffer on shifter 6's second output, its route as in bamtune_analog
Cw_lsadc lsadc vss 9f
Xob vdb vss lsadc out outbuf
Cload out vss 300f

.control
set num_threads=1
tran 1p 84n 0 5p
let fails = 0
let v20 = 0.2*vsup
let v50 = 0.5*vsup
let v80 = 0.8*vsup
let ta = 60n
* the line's period from four of its own periods
let p1 = -1
let p5 = -1
meas tran p1 when v(lsadc)=$&v50 rise=1 from=$&ta
meas tran p5 when v(lsadc)=$&v50 rise=5 from=$&ta
if p5 < 0
  echo "outbuf_bench: FAIL the line does not run (fewer than five rises after 60 ns)"
  quit 1
end
let T = (p5 - p1)/4
let f_mhz = 1/T/1e6
let sr = 0
let sf = 0
let sd = 0
let sdi = 0
let tc = ta
let tci = ta
let u0 = -1
let n = 0
while n < 4
  let u1 = -1
  let u2 = -1
  let u3 = -1
  meas tran u1 when v(out)=$&v50 rise=1 from=$&tc
  meas tran u2 when v(out)=$&v50 fall=1 from=$&u1
  meas tran u3 when v(out)=$&v50 rise=1 from=$&u2
  if u3 < 0
    echo "outbuf_bench: FAIL no full output period in period $&n"
    quit 1
  end
  if n = 0
    let u0 = u1
  end
  let w1 = u1 - T/4
  let w2 = u2 - T/4
  let tr = -1
  let tf = -1
  meas tran tr trig v(out) val=$&v20 rise=1 from=$&w1 targ v(out) val=$&v80 rise=1 from=$&w1
  meas tran tf trig v(out) val=$&v80 fall=1 from=$&w2 targ v(out) val=$&v20 fall=1 from=$&w2
  let i1 = -1
  let i2 = -1
  let i3 = -1
  meas tran i1 when v(lsadc)=$&v50 rise=1 from=$&tci
  meas tran i2 when v(lsadc)=$&v50 fall=1 from=$&i1
  meas tran i3 when v(lsadc)=$&v50 rise=1 from=$&i2
  if tr < 0
    echo "outbuf_bench: FAIL no rising edge in period $&n"
    let fails = fails + 1
  end
  if tf < 0
    echo "outbuf_bench: FAIL no falling edge in period $&n"
    let fails = fails + 1
  end
  if i3 < 0
    echo "outbuf_bench: FAIL no full input period in period $&n"
    quit 1
  end
  let sr = sr + tr
  let sf = sf + tf
  let sd = sd + (u2 - u1)/(u3 - u1)
  let sdi = sdi + (i2 - i1)/(i3 - i1)
  let tc = u3 - T/4
  let tci = i3 - T/4
  let n = n + 1
end
let rise_ps = sr/4*1e12
let fall_ps = sf/4*1e12
let duty_pct = sd/4*100
let duty_in_pct = sdi/4*100
* polarity: a quarter period after an input rise the output must be high
let tp = -1
meas tran tp when v(lsadc)=$&v50 rise=1 from=$&ta
let tq = tp + T/4
meas tran vq find v(out) at=$&tq
let to = -1
meas tran to when v(out)=$&v50 rise=1 from=$&tp
let delay_ps = (to - tp)*1e12
meas tran iavg avg i(vdb) from=$&u0 to=$&u3
let p_mw = -iavg*vsup*1000
echo "outbuf_f_mhz = $&f_mhz"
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
if to < 0
  echo "outbuf_bench: FAIL no output rise after the input's"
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

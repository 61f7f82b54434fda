* ---------------------------------------------------------------------------------------------
* outbuf bench: the ADC clock buffer on its real shifter line
* ---------------------------------------------------------------------------------------------
* The ring runs from a pfet mirror like the DAC's, as the level-shifter bench drives it; twelve
* level shifters on it as in the dco level, each first output loaded like a sampled line, each
* second output like a buffer's input; shifter 6's second output (in, the dco level's lsadc)
* drives the outbuf into 300 fF (the ADC clock pin).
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
.include ../analog/outbuf.sp

* supplies: the buffer alone on vdb
Vdd vdd 0 {vdd}
Vdb vdb 0 {vdd}
Vss vss 0 0

* ring current: 1600 mirror units from a diode of 160 carrying iref
* 56 uA puts the ring at twice the width at 591 MHz at tt; the other corners run at their own frequency (printed).
Iref dg 0 56u
XMD dg dg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=160
XMS vring dg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1600
Cw_dg dg vss 5f
Cw_vring vring vss 10f
Xring vring vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5 ring

* twelve shifters, inputs as in the dco level, so that every ring node drives its two shifter gates
Xls0 vdd vss vring p0 n0 ls0 oc0 lvlshift
Xls1 vdd vss vring n1 p1 ls1 oc1 lvlshift
Xls2 vdd vss vring p2 n2 ls2 oc2 lvlshift
Xls3 vdd vss vring n3 p3 ls3 oc3 lvlshift
Xls4 vdd vss vring p4 n4 ls4 oc4 lvlshift
Xls5 vdd vss vring n5 p5 ls5 oc5 lvlshift
Xls6 vdd vss vring n0 p0 ls6 in lvlshift
Xls7 vdd vss vring p1 n1 ls7 oc7 lvlshift
Xls8 vdd vss vring n2 p2 ls8 oc8 lvlshift
Xls9 vdd vss vring p3 n3 ls9 oc9 lvlshift
Xls10 vdd vss vring n4 p4 ls10 oc10 lvlshift
Xls11 vdd vss vring p5 n5 ls11 oc11 lvlshift

* sampled lines: two latch input gates (sa_latch's input pair, W 5.5) and the phase bus route (11 fF)
* Hazard: static gates, not the latches' state-dependent load; the loop bench sees their kick.
XLa0 vss ls0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb0 vss ls0 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cw_ls0 ls0 vss 11f
XLa1 vss ls1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb1 vss ls1 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cw_ls1 ls1 vss 11f
XLa2 vss ls2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb2 vss ls2 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cw_ls2 ls2 vss 11f
XLa3 vss ls3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb3 vss ls3 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cw_ls3 ls3 vss 11f
XLa4 vss ls4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb4 vss ls4 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cw_ls4 ls4 vss 11f
XLa5 vss ls5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb5 vss ls5 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cw_ls5 ls5 vss 11f
XLa6 vss ls6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb6 vss ls6 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cw_ls6 ls6 vss 11f
XLa7 vss ls7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb7 vss ls7 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cw_ls7 ls7 vss 11f
XLa8 vss ls8 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb8 vss ls8 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cw_ls8 ls8 vss 11f
XLa9 vss ls9 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb9 vss ls9 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cw_ls9 ls9 vss 11f
XLa10 vss ls10 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb10 vss ls10 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cw_ls10 ls10 vss 11f
XLa11 vss ls11 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
XLb11 vss ls11 vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.5 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=1
Cw_ls11 ls11 vss 11f

* second outputs: a copy of the buffer's input and route; shifter 6's the buffer itself
Xo0 vdd vss oc0 ocload
Xo1 vdd vss oc1 ocload
Xo2 vdd vss oc2 ocload
Xo3 vdd vss oc3 ocload
Xo4 vdd vss oc4 ocload
Xo5 vdd vss oc5 ocload
Xo7 vdd vss oc7 ocload
Xo8 vdd vss oc8 ocload
Xo9 vdd vss oc9 ocload
Xo10 vdd vss oc10 ocload
Xo11 vdd vss oc11 ocload
Cw_in in vss 9f
Xob vdb vss in out outbuf
Cload out vss 300f
.ic v(p0)=0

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
meas tran p1 when v(in)=$&v50 rise=1 from=$&ta
meas tran p5 when v(in)=$&v50 rise=5 from=$&ta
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
  meas tran i1 when v(in)=$&v50 rise=1 from=$&tci
  meas tran i2 when v(in)=$&v50 fall=1 from=$&i1
  meas tran i3 when v(in)=$&v50 rise=1 from=$&i2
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
meas tran tp when v(in)=$&v50 rise=1 from=$&ta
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

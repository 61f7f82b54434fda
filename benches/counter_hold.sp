* ---------------------------------------------------------------------------------------------
* counter_hold.sp: a toggle stage's hold with its clock stopped
* ---------------------------------------------------------------------------------------------
* Both toggle flip-flops of the counter (counter_tspc, stages 0-1; counter_tsph, stages 2-5), each
* wired as a toggle stage (qn to d), in all four held states: clock stopped low or high, qn low or
* high. Each clock comes from a 40 ps source through 1 kohm, toggles a few times and stops. Prints
* hold_<node>, the time from the last clock edge to qn's first crossing of vdd/2 (2000 when it
* holds for the whole 2 us; ngspice then reports the measure out of interval). Leakage is worst
* at ff, 1.89 V, 125 C: the header below.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd=1.89
.temp 125
.csparam vsup={vdd}
.options method=trap
.include ../analog/counter.sp

Vdd vdd 0 {vdd}
* clocks: stopped low after the edge at 4 ns (ck1), 6 ns (ck3); high after 5 ns (ck2), 7 ns (ck4)
Vc1 s1 0 PWL(0 0 1n 0 1.04n {vdd} 2n {vdd} 2.04n 0 3n 0 3.04n {vdd} 4n {vdd} 4.04n 0)
Vc2 s2 0 PWL(0 0 1n 0 1.04n {vdd} 2n {vdd} 2.04n 0 3n 0 3.04n {vdd} 4n {vdd} 4.04n 0 5n 0 5.04n {vdd})
Vc3 s3 0 PWL(0 0 1n 0 1.04n {vdd} 2n {vdd} 2.04n 0 3n 0 3.04n {vdd} 4n {vdd} 4.04n 0 5n 0 5.04n {vdd}
+ 6n {vdd} 6.04n 0)
Vc4 s4 0 PWL(0 0 1n 0 1.04n {vdd} 2n {vdd} 2.04n 0 3n 0 3.04n {vdd} 4n {vdd} 4.04n 0 5n 0 5.04n {vdd}
+ 6n {vdd} 6.04n 0 7n 0 7.04n {vdd})
R1 s1 ck1 1k
R2 s2 ck2 1k
R3 s3 ck3 1k
R4 s4 ck4 1k
* stages 0-1 flip-flop
X1 vdd 0 ck1 p1 p1 counter_tspc
X2 vdd 0 ck2 p2 p2 counter_tspc
X3 vdd 0 ck3 p3 p3 counter_tspc
X4 vdd 0 ck4 p4 p4 counter_tspc
* stages 2-5 flip-flop
X5 vdd 0 ck1 h1 h1 counter_tsph
X6 vdd 0 ck2 h2 h2 counter_tsph
X7 vdd 0 ck3 h3 h3 counter_tsph
X8 vdd 0 ck4 h4 h4 counter_tsph
* next stage and wire: 5 fF on each output
C1 p1 0 5f
C2 p2 0 5f
C3 p3 0 5f
C4 p4 0 5f
C5 h1 0 5f
C6 h2 0 5f
C7 h3 0 5f
C8 h4 0 5f

.control
set num_threads=1
tran 0.1n 2u 0 1n
let vth = vsup/2
* the stop instant of each clock, and its level after it
let tstop = vector(4)
let tstop[0] = 4.04e-9
let tstop[1] = 5.04e-9
let tstop[2] = 6.04e-9
let tstop[3] = 7.04e-9
let k = 0
foreach n p1 p2 p3 p4 h1 h2 h3 h4
  let ts = tstop[k % 4]
  let ck = (k % 2)
  let k = k + 1
  let t8 = ts + 1.5e-9
  meas tran v8 find v($n) at=$&t8
  let tx = 0
  meas tran tx when v($n)=$&vth cross=1 td=$&t8
  let qhi = v8 gt vth
  let hold = 2000
  if tx gt t8
    let hold = (tx - ts)*1e9
  end
  echo "hold_$n = $&hold ns (clock stopped high $&ck, qn high $&qhi)"
end
quit 0
.endc
.end

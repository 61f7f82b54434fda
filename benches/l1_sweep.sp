* l1_sweep bench (bamtune, design review finding L1): edge_det, counter and pc together, with
* fref swept across an ls0 edge in 2 ps steps.
* The phases run at exactly fph (600 MHz: FCW = 12); fref's period is 1/50 MHz + dstep, so fref's
* rising edge moves dstep (2 ps) later against the ls0 grid every reference cycle. At the nodes its
* first rise is tofs before an ls0 rise (edge = 0) or an ls0 fall (edge = 1); skew is the measured
* difference of the two drivers' delays (fref's buffer against a phase inverter, tt).
* The samplers (pc latches and tcheck) decide about 190 ps after fref crosses vdd/2 (tt, 600 MHz,
* benches/sa_latch.sp aperture), so the decisions cross the ls0 edge when fref is ~190 ps before
* it: tofs = 245 ps and 50 cycles of 2 ps sweep fref from 55 ps before to 45 ps after that point.
* For every reference cycle the deck prints one record, read by model/l1_sweep.py:
*   l1rec n t_r t_l0 v(tcheck) v(cnt0..cnt5) v(pl0..pl11)
* t_r: fref rising at vdd/2; t_l0: the last ls0 rise before it (both at the nodes); the voltages
* at fref falling + 0.3 ns, where the logic captures them.
* spc: largest time step T/spc (200 for timing work; 50 takes a quarter of the time).
* Loads: each phase line its two latch inputs and route; lt0 the counter and edge_det, lt3 and lt9
* edge_det's chain clocks; pl[k] and cnt[k] 5 fF each, tcheck 5 fF (a logic flip-flop's D input and
* wire); refref the counter's capture clocks.
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.param fph=600e6 ncyc=50 dstep=2p tofs=245p edge=0 skew=43p spc=200
.param ffr={1/(20n + dstep)}
.param tdr={4/fph + edge*0.5/fph - tofs - skew}
.csparam vsup={vdd}
.csparam fph={fph}
.csparam ffr={ffr}
.csparam tdr={tdr}
.csparam ncyc={ncyc}
.csparam spc={spc}
.options method=trap
.include phase_src.sp
.include ../analog/edge_det.sp
.include ../analog/counter.sp
.include ../analog/pc.sp

Vdd vdd 0 {vdd}
Xsrc vdd 0 fref ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 phase_src fph={fph} ffr={ffr} tdr={tdr} t0=0
* the taps: as in bamtune_analog, the edge detector and the counter take shifters 0, 3 and 9's
* second outputs lt0, lt3, lt9 (design review S3), which follow ls0, ls3 and ls9 from the same
* shifter node; here each comes from its own source, timed as that line's, through its own kit
* inv_4, and the sampled lines carry the phase converter alone
Vt0 st0 0 PULSE({vdd} 0 {0/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xbt0 st0 0 0 vdd vdd lt0 sky130_fd_sc_hd__inv_4
Vt3 st3 0 PULSE({vdd} 0 {3/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xbt3 st3 0 0 vdd vdd lt3 sky130_fd_sc_hd__inv_4
Vt9 st9 0 PULSE({vdd} 0 {9/(12*fph)} 40p 40p {0.5/fph-40p} {1/fph})
Xbt9 st9 0 0 vdd vdd lt9 sky130_fd_sc_hd__inv_4
Xed vdd 0 fref lt0 lt3 lt9 refref tcheck edge_det
Xcn vdd 0 lt0 refref cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 counter
Xpc vdd 0 fref ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11 pc
* routes, as bamtune_analog's: the phase bus and the taps, about 60 um a line
Cw_ls0 ls0 0 9f
Cw_ls1 ls1 0 9f
Cw_ls2 ls2 0 9f
Cw_ls3 ls3 0 9f
Cw_ls4 ls4 0 9f
Cw_ls5 ls5 0 9f
Cw_ls6 ls6 0 9f
Cw_ls7 ls7 0 9f
Cw_ls8 ls8 0 9f
Cw_ls9 ls9 0 9f
Cw_ls10 ls10 0 9f
Cw_ls11 ls11 0 9f
Cw_lt0 lt0 0 9f
Cw_lt3 lt3 0 9f
Cw_lt9 lt9 0 9f
* next stage: logic flip-flop D inputs and their wires
Cl_tcheck tcheck 0 5f
Cl_cnt0 cnt0 0 5f
Cl_cnt1 cnt1 0 5f
Cl_cnt2 cnt2 0 5f
Cl_cnt3 cnt3 0 5f
Cl_cnt4 cnt4 0 5f
Cl_cnt5 cnt5 0 5f
Cl_pl0 pl0 0 5f
Cl_pl1 pl1 0 5f
Cl_pl2 pl2 0 5f
Cl_pl3 pl3 0 5f
Cl_pl4 pl4 0 5f
Cl_pl5 pl5 0 5f
Cl_pl6 pl6 0 5f
Cl_pl7 pl7 0 5f
Cl_pl8 pl8 0 5f
Cl_pl9 pl9 0 5f
Cl_pl10 pl10 0 5f
Cl_pl11 pl11 0 5f

.control
set num_threads=1
let T = 1/fph
let vth = vsup/2
let tstop = tdr + (ncyc + 0.6)/ffr
let tm = T/spc
save fref ls0 tcheck cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11
tran 10p $&tstop 0 $&tm
let n = 0
while n < ncyc
  let ta = tdr + (n - 0.25)/ffr
  let tb = ta + 1/ffr
  let tr = -1
  meas tran tr when v(fref)=$&vth rise=1 from=$&ta to=$&tb
  let tl = -1
  let tl0 = tr - 2*T
  meas tran tl when v(ls0)=$&vth rise=last from=$&tl0 to=$&tr
  let tq = tr + 0.5/ffr + 0.3n
  let vv = -1
  meas tran vv find v(tcheck) at=$&tq
  set rec = "$&vv"
  foreach sig cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 pl0 pl1 pl2 pl3 pl4 pl5 pl6 pl7 pl8 pl9 pl10 pl11
    let vv = -1
    meas tran vv find v($sig) at=$&tq
    set rec = "$rec $&vv"
  end
  echo "l1rec $&n $&tr $&tl $rec"
  let n = n + 1
end
echo "l1_vdd = $&vsup"
echo "l1_fph = $&fph"
echo "l1_ffr = $&ffr"
echo "l1done"
quit 0
.endc
.end

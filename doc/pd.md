# Phase detection: sa_latch, edge_det, counter, outbuf, pc

Design notes for the cells that turn the twelve phases into the numbers the logic reads
(`cnt[5:0]`, `pl[11:0]`, `tcheck`) and for the ADC clock buffer. Ports, levels and the timing
contract are those of "bamtune design notes" ("Analog cells and their ports", "Timing at the analog-logic
boundary"); the design review's finding L1 is the reason for most of what follows.

Every figure below names its deck and corner. All are **schematic** (hand-written netlists with
estimated wire loads, kit models from `libs.tech/combined/sky130.lib.spice`), ngspice 45, one
thread, `method=trap`. Corners: tt = tt, 1.8 V, 27 C; ss = ss, 1.71 V, 125 C; ff = ff, 1.89 V,
-40 C (the corner header of each bench deck is swapped; nothing else changes). Nothing here is
extracted but the loop's ADC clock duty, whose row says so.

## Cells

| cell | file | MOSFETs | what it is |
|---|---|---|---|
| sa_latch | analog/sa_latch.sp | 21 | local clock buffer (2 inverters), StrongARM (tail, lvt pair, cross-coupled pair, 2 precharge), NAND SR latch |
| pc | analog/pc.sp | 252 | 12 sa_latch, latch k: inp = ls[k], inn = ls[(k+6) mod 12], q = pl[k]; fref trunk 20 fF, 3 fF a phase line |
| edge_det | analog/edge_det.sp | 97 | tcheck sampler (a copy of sa_latch), fref delay (copy of the latch's clock buffer), chains A (ls3) and B (ls9) of two TSPC flip-flops, transmission-gate mux, X and Y (TSPC on ls0 falling), nor and a two-inverter refref driver |
| counter | analog/counter.sp | 190 | stages 0-1 TSPC toggles in ripple, stages 2-5 TSPC flip-flops all clocked by w1 with toggle muxes and two enable gates, 6 light TSPC capture flip-flops on refref taking w[k], clocked keepers, output inverters (section Counter) |
| outbuf | analog/outbuf.sp | 8 | four inverters, taper about 2.7, last stage 10/28 um |

Together 547 MOSFETs. Subcircuits defined inside the cell files carry the cell's prefix
(`edge_det_tspc`, `edge_det_sa`, `counter_tspc`, `counter_tsph`, `counter_cap`).

## Sizing arithmetic

**sa_latch offset.** Pelgrom with AVt about 5 mV um: the input pair is nfet_01v8_lvt W = 5.5 um,
L = 0.15 um, W L = 0.83 um^2, so sigma(dVt of the pair) = sqrt(2) 5 / sqrt(0.83) = 7.8 mV; the
latch nmos (1.5/0.15) referred through the pair's gain adds about 2 mV in quadrature: about 8 mV,
under the 10 mV limit. The phases cross at about 20 mV/ps (0-1.8 V in 60-100 ps), so 8 mV is
0.4 ps of sampling skew against a 139 ps phase step at 600 MHz.

**sa_latch speed.** The pair is short (0.15 um) and wide rather than long (a first cut had
2/0.4 um): the same W L with about five times the current, so the integration that decides
between two crossing phases is short. The tail (4 um) and the precharge pmos are driven by a
local two-inverter buffer (0.42/1 then 1.3/3 um): fref sees about 2 fF a latch (about 30 fF for
twelve, plus the trunk), and the tail gets a ~25 ps edge whatever fref's slope. The buffer adds
delay but makes the sampling instant the same in every latch that has it, which is what L1 needs
(below). The pair drains have no precharge devices (they charge to vdd - Vt through the latch
nmos): two devices fewer a latch and a shorter integration.

**Why the tcheck sampler is a copy of sa_latch (L1).** A latch decides some time after fref
crosses vdd/2 (its aperture delay: about 190 ps at tt with a kit buf_4 and 55 fF on fref, from
the aperture harness that is now part of benches/sa_latch.sp). The decode takes the half cycle
from tcheck and the position inside it from the pl latches, so tcheck and the latches must sample
at the same instant: with a static flip-flop for tcheck (first cut, about 40 ps aperture) the two
disagreed by about 150 ps, more than a phase step. edge_det therefore samples ls0 against a local
complement (one minimum inverter, so the ls0/l0n crossing is ~8 ps after ls0's own) with
`edge_det_sa`, a device-for-device copy of sa_latch. The count needs no such care: refref is
launched by chains that decide a quarter period from tcheck's instant, so the count always
includes exactly the ls0 rises that tcheck's view implies (cnt = N + 2 for either value of
tcheck).

**tcheck's ls0 complement.** The sampler compares ls0 with `l0n`, an inverter of ls0. A minimum
inverter there (first cut) was slow and pushed about by the sampler's kickback (a 5.5 um input),
which moved tcheck's decisions on the two ls0 edges apart; it is 1.3/3 um, as sharp as a phase
line.

**Chains sample a delayed fref.** Chain A (ls3) and chain B (ls9) must decide a quarter period
away from where tcheck decides, not from fref's own edge: they sample `frefd`, fref through a copy
of the latch's clock buffer, so their reference instant moves with the samplers'. What is left
(the latch's integration, ~50 ps at tt) comes off the T/4 margin: 417 ps at 600 MHz, 167 ps at
1.5 GHz.

**TSPC flip-flops.** 9 devices, inverting (qn = not d). Stage 1 pmos 1/1 um in series, nmos 0.5;
stage 2 0.84 um; stage 3 pmos 1.2, nmos 1/1 in series. Used only where the clock runs
continuously (ls0, ls3, ls9) or, in the counter, where no clock phase lasts over two ls0 periods;
the counter's capture stages, whose clock refref is low about 19 ns, have keepers (section
Counter).

**Counter ripple.** Stages 0 and 1 ripple (stage 1 clocked by w0, the complement of bit 0);
stages 2-5 all switch on w1's rise, so the ripple is three flip-flop delays and an inverter
whatever the count (section Counter). The capture comes half an output period after the last
count plus refref's delay (ls0 fall, inverter, X, nor, two inverters: 275-290 ps at tt, about
355 ps at ss), so the ripple must take less than T/2 + refref's delay - 50 ps (capture set-up),
and refref must rise before the next ls0 rise: its delay under T/2 (hold; design review U5,
section Counter).

**refref driver.** A first cut drove the six capture clocks straight from the nor (series pmos
2.5 um): 218 ps 20-80 % rise at tt, too slow for TSPC clocks. Now a small nor, then inverters
0.65/1.5 and 1.3/3 um into six light capture flip-flops (1.7 um of clock gate each): 54 ps rise
at tt.

**outbuf.** 300 fF x 1.08 V (20-80 %) / 150 ps = 2.2 mA average; 10 um of nmos gives about
4 mA at tt. Taper from 0.5/1.1 um (about 3 fF on ls0) by about 2.7 a stage. pmos/nmos = 2.8 in
the last stage (measured on-currents at tt: nfet 475 uA/um, pfet 183 uA/um): a first cut with
2.2 had 114 ps rise against 83 ps fall and 47.6 % duty.

**outbuf on its real line (design review T1).** The bench's input is now shifter 6's second output
(lsadc) on the ring, driven from a mirror as the level-shifter bench drives it (603 MHz at tt),
with every shifter's outputs loaded as in the loop. The line itself is not 50 %: the shifter's
output rises after one fight and falls after two (the complement side's, then the cross-coupled
pull-up's), so the line stands high longer (54.1 % at tt), and the buffer adds about a point
(55.2 %), over the 50 +- 5 % budget. The loop reads about the same on the extracted ring (55.4 %
at tt, 56.9 at ss, 54.1 at ff). The cure is the shifter's, not the buffer's: edges timed by the ring's p/n
crossing with matched delays (design failures, entry 79).

## Figures

| figure | value | run |
|---|---|---|
| outbuf 20-80 % rise / fall | 91.5 / 84.1 ps | benches/outbuf.sp of commit cb5438a, tt, shifter 6's second output at 602.8 MHz (schematic ring, no wire load), 300 fF |
| outbuf duty (its input line 54.1 %) | 55.2 % (miss: 50 +- 5 %) | the same run |
| outbuf delay, power | 252 ps, 0.84 mW | the same run |
| ADC clock duty in the loop | 55.4 % tt, 56.9 % ss, 54.1 % ff | loop bench's adc_duty_pct read from the loop waveforms of the clean-clone CI run of ecc8797 (extracted ring) |
| outbuf 20-80 % rise / fall | 105.5 / 109.0 ps | benches/outbuf.sp before cb5438a (ideal 50 % source through an inverter), ss |
| outbuf duty (input 48.8 %), power | 49.4 %, 0.76 mW | the same bench, ss |
| sa_latch aperture delay (fref at vdd/2 to the deciding input crossing) | about 190 ps | aperture harness (the a0..a15 part of benches/sa_latch.sp, run alone), tt, buf_4 + 55 fF on fref, 10 fF phase lines |
| pc latch sampling instant after fref (from pl against f) | 0.117 T (195 ps) | benches/l1_sweep.sp, tt, 600 MHz, coarse sweep 2 (equal line loads) |
| tcheck sampling instant after fref, ls0 rise / fall | 0.08 T / 0.127 T (135 / 212 ps) | the same run |
| L1: largest departure of dPhi from 12 fph/ffr | 0.856 steps over 56 cycles (pass) | the same run, both edges, 20 ps a cycle, T/50 |
| refref after its ls0 fall | 274-282 ps | benches/edge_det.sp, tt, 600 MHz, 24 phases of f |
| refref width | 1.008-1.013 T | benches/edge_det.sp, tt |
| count step a reference cycle | 8 / 12 / 12-13 / 16, every cycle right | the former counter block bench (retired), ss, 400 / 600 / 630 / 800 MHz (earlier edge_det and counter, see below) |
| refref after its ls0 fall | 351-358 ps | the former counter block bench (retired), ss (earlier cells) |

The L1 sweep's figures (`l1_max_jump_steps`, `l1_cycles`) are in the next section when run.

## L1 sweep

`benches/l1_sweep.sp` puts edge_det, counter and pc together on benches/phase_src.sp (twelve
phases from kit inv_2 drivers, fref from a kit buf_4) at exactly 600 MHz, fref a little slow so
that it drifts `dstep` (2 ps) a cycle against ls0, `ncyc` cycles across the ls0 rise (edge = 0)
and the ls0 fall (edge = 1), starting `tofs` before the edge at the nodes. `model/l1_sweep.py`
runs both, reads tcheck, cnt and pl at each fref falling edge, decodes as "bamtune design notes" says and
prints `l1_max_jump_steps` and `l1_cycles`; it fails on a jump over one step, a garbled or missing
record, a failed run, or a sweep in which tcheck never changes. `tests/test_l1.py` checks the
decode and the jump check on made-up records (23 tests, pass).

First fine sweep (tt, 50 cycles of 2 ps a edge, largest step T/50, tofs = 245 ps, 18 min for the
pair on two cores): **failed as a check** - tcheck stayed 0 through both sweeps, so the script
stopped with "the sweep missed the edge" and printed no jump figure. What the records show:

- The samplers decide later than the aperture harness said: the pc latches read ls0's phase
  0.15-0.21 T later than fref's vdd/2 crossing (about 290-350 ps at 600 MHz; the harness gave
  190 ps with lighter phase lines). The sweep window (fref 245 to 145 ps before the edge) was
  therefore wholly on one side of the pl decisions.
- tcheck and the pc latches did not agree at the ls0 rise (pl0 = 1, tcheck = 0 in every cycle),
  and tcheck's rising and falling decisions sat over 90 ps apart in time. The cause is the ls0
  complement inside edge_det: a minimum inverter driving the sampler's 5.5 um input, slow and
  pushed about by the sampler's kickback. It is now 1.3/3 um (as sharp as a phase line). This
  change has not been swept yet.
- Count and phase code were otherwise clean: every level at a logic rail, the count advancing 12 a
  cycle, the phase code steady.

Coarse sweep 1 (tt, 20 ps a cycle, 30 cycles from fref 500 ps before each edge to 100 ps after
it, T/50, l0n inverter 1.3/3 um, phase drivers kit inv_2, 10.5 min for the pair on two cores):
**l1_max_jump_steps = 1.856, l1_cycles = 56: fails.**

- ls0 fall: clean. tcheck turns 0 when ls0's phase at fref is 0.356; the phase code reads 5 then
  6 there, and every advance is 144.144 - 0.144 or + 0.856 steps (one step at a time). tcheck
  samples about 0.144 T (240 ps) after fref, the pc latches about 0.157 T (260 ps): 22 ps apart.
- ls0 rise: a 2-step jump. The code stays at 11 for 0.16 T (more than a step) and comes back at 1
  when tcheck turns 1 at f = 0.93: code 0 never appears. tcheck decided about 130 ps before the
  latches there. Cause: the bench's ls0 carried about 25 fF more than the other phases (the
  counter's clock, edge_det's inverters, the tcheck sampler) behind a kit inv_2, so its rising
  edge came about 110 ps late against the phases the latches compare (falling about 50 ps):
  tcheck follows ls0's own edge, the phase code the others. In the loop every phase line carries
  a copy of ls0's taps ("bamtune design notes"); the L1 bench now lumps that copy on ls1..ls11 (25 fF,
  13 fF on ls3 and ls9, which already carry the chain clocks), and the phases come through kit
  inv_4 drivers (60-100 ps edges into the loaded lines).

Coarse sweep 2 (the same, with equal phase-line loads and inv_4 phase drivers; 13.7 min for
the pair on two cores): **l1_max_jump_steps = 0.856, l1_cycles = 56: passes.** Every advance is
144.144 - 0.144 or + 0.856 steps; both edges step through every code once (11, 0, 1 at the rise;
5, 6, 7 at the fall), all levels at the rails.

- Where the samplers decide (from the code against f, 0.012 T a cycle): the pc latches about
  0.117 T after fref (195 ps), tcheck about 0.08 T (135 ps) at the ls0 rise and 0.127 T (212 ps)
  at the ls0 fall. tcheck is 60 ps early at the rise: code 11 lasts 0.12 T instead of 0.083 T,
  which the saturating popcount absorbs. At 600 MHz the step is 139 ps; at 1.5 GHz it would be
  56 ps, so the ff top-code sweep is the one to watch.
- This sweep drifts 20 ps a cycle, not 2 ps: the 2 ps fine sweep (50 cycles a edge) has not run
  on the final cells.
Coarse sweep 3, after the taps' move (design review S3; `python3 model/l1_sweep.py --corner tt
--dstep 20p --ncyc 30 --tofs 500p --spc 50 --jobs 2`, working tree of branch phases, schematic,
15.8 min for the pair on two cores beside other work): the edge detector and the counter now take
lt0, lt3 and lt9 (each from its own kit inv_4, timed as ls0, ls3 and ls9: in the IP they are the
same shifters' second outputs), the sampled lines carry the phase converter alone, and every line
and tap its 9 fF route; the lumped copies of ls0's taps on the other lines are gone.
**l1_max_jump_steps = 0.856, l1_cycles = 56: passes.** Every advance is 144.144 - 0.144 or + 0.856
steps, every level at a rail, both edges step through every code once (10, 11, 0, 1, 2 at the
rise; 4, 5, 6, 7, 8 at the fall).

- ls0 fall: the codes change at f = 0.308, 0.403 (tcheck), 0.475, 0.560: steps of 0.095, 0.073
  and 0.085 T, so tcheck decides within 0.01-0.02 T of the latches' grid.
- ls0 rise: the codes change at f = 0.808, 0.939 (tcheck), 0.975, 0.060: code 11 lasts 0.131 T
  and code 0 0.036 T, so tcheck turns about 0.048 T (80 ps) after the latches' grid puts the
  11 -> 0 step; the popcount absorbs it (no jump beyond one step). The samplers' instants are not
  otherwise moved by the taps' move at this resolution (20 ps a cycle).

## Counter

Design review T3: the counter of d11986a, six TSPC toggle stages in ripple, kept each count bit
on a dynamic node through a whole phase of its stage's clock, 2^(k-1) ls0 periods at stage k
(16 at stage 5, 40 ns at 400 MHz), and at ff 125 C that node holds 18.9 ns (Hold, below): bit 5
was lost at 400 and 600 MHz. Its six-stage ripple also missed its window at the ring's top code.

**Design** (analog/counter.sp; schematic):
- Stages 0 and 1: the TSPC toggle flip-flop `counter_tspc`, clocked by ls0 and w0 (w[k] = not
  bit k) as before; their clock phases last half and one ls0 period.
- Stages 2-5: `counter_tsph`, the same flip-flop with smaller clock gates, all clocked by w1 (bit
  1 falling, one rise every four ls0 rises). Stage 2 toggles at every w1 rise; stage k at a w1
  rise when bits 2 to k-1 are all 1: a two-transmission-gate mux before d takes w[k] (toggle) or
  bit k (hold), enabled by bit 2, e4 = nor(w2, w3) and e5 = nor(not e4, w4). w1's phases last two
  ls0 periods, so no count bit sits on a dynamic node longer than that; the muxes and enables are
  static and have four ls0 periods to settle.
- Capture: `counter_cap` on refref as before (same clock gates on refref; cnt[k] is bit k from
  refref's rise, read by the logic at fref's fall). Every bit is captured from w[k], then two
  inverters (cb[k], cnt[k]). The capture's output node, dynamic while refref is low (about 19
  ns), has a clocked keeper: a 0.42/1 um inverter fed back from cb[k] through a minimum nmos
  switch on rfb (refref inverted) and a pmos switch on rfd (rfb inverted), so that it holds only
  while refref is low (design review U5: a fixed keeper held a rising node below vdd/2 for a whole
  refref pulse at ss -40 C; design failures, entry 94).
- Ripple: ls0, w0, w1, w[k], bit k: three flip-flop delays and an inverter for every count, where
  the old one took six flip-flop delays at a roll-over of bit 5.
- MOSFETs: 190 (168 before U5, 132 before T3): toggle flip-flops 54, bit inverters, enables and
  muxes 32, capture flip-flops 54, capture and output inverters 24, keepers and their switches
  24, the switches' two clock inverters 4.

**Hold.** Each toggle flip-flop wired as a toggle stage with its clock stopped, 5 fF on qn, at ff
1.89 V 125 C (schematic; `cd benches && ngspice -b counter_hold.sp` on commit 8cc71cc): the time
from the last clock edge to qn's first crossing of vdd/2.

| flip-flop | clock low, qn high | clock high, qn low | clock low, qn low | clock high, qn high |
|---|---|---|---|---|
| counter_tspc (stages 0-1) | over 2 us | 18.9 ns | 125.9 ns | 91.6 ns |
| counter_tsph (stages 2-5) | over 2 us | 44.4 ns | 132.8 ns | 442.7 ns |

The longest phase each stage sees is T/2 (stage 0), T (stage 1) and 2T (stages 2-5), T the ls0
period: at the ring's lowest code at ff 125 C, 188.6 MHz ("The oscillator (dco): design notes";
the tuning bench), that is 5.3 ns against 18.9 and 10.6 ns against 44.4. The counter holds its
count at ff 125 C down to ls0 at 53 MHz (stage 1's T under 18.9 ns). The real-number model
(rnm_counter) carries both limits, T_HOLD = 18.9 ns and T_HOLD_W1 = 44.4 ns, and loses a bit whose
clock phase outlasts them.

**Counts and ripple.** signoff's bench `counter` (benches/counter_check.sp run by
model/counter_bench.py; row counter_failures): edge_det and the counter on ls0, ls3, ls9 and fref
through kit inv_4 and buf_4 drivers, 5 fF on each cnt; at 400 MHz, 600 MHz and ftop it reads cnt
at every fref fall until the count has passed 72 (every bit toggled, bit 5 held 32 counts), and
counts as failures every wrong step, every bit not at a clean level and every ripple (ls0 rise
to bit 5 crossing vdd/2, its ls0 rise found back along w1 and w0) over T/2 + refref's delay -
50 ps (the check of commit 118d213; it is now the capture's margins, below). ftop is the drawn ring's top code at the case, from a table in model/counter_bench.py (a
deck is given the temperature and supply but not the process corner, and the dco level in the
deck would run its several hundred MOSFETs through all three transients); a case missing from
the table fails the run. Schematic of edge_det and counter, commit 118d213,
`signoff sim signoff/bamtune.toml counter --corner C -j 2` for C = tt, ss, ff: twelve runs, 12.4
CPU minutes with signoff's own work (268, 224 and 253 s for the three corners).

| corner | temp (C) | vdd (V) | ftop (MHz) | failures | ripple / limit (ps) 400 MHz | 600 MHz | ftop | refref delay (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | 962.5 | 0 | 524 / 1545 | 522 / 1117 | 515 / 802 | 332-345 |
| tt | -40 | 1.89 | 990.7 | 0 | 440 / 1491 | 427 / 1059 | 475 / 726 | 272-291 |
| tt | 125 | 1.71 | 1308.1 | 0 | 517 / 1547 | 507 / 1116 | 499 / 660 | 327-347 |
| tt | 125 | 1.89 | 1357.2 | 0 | 443 / 1496 | 432 / 1073 | 429 / 601 | 282-296 |
| ss | -40 | 1.71 | 817.7 | 0 | 633 / 1617 | 622 / 1176 | 614 / 957 | 393-417 |
| ss | -40 | 1.89 | 843.3 | 0 | 575 / 1523 | 575 / 1106 | 561 / 859 | 316-323 |
| ss | 125 | 1.71 | 1140.6 | 0 | 594 / 1592 | 597 / 1167 | 591 / 774 | 384-392 |
| ss | 125 | 1.89 | 1183.9 | 0 | 522 / 1548 | 513 / 1119 | 504 / 700 | 327-348 |
| ff | -40 | 1.71 | 1178.8 | 0 | 465 / 1503 | 455 / 1068 | 452 / 658 | 284-303 |
| ff | -40 | 1.89 | 1211.9 | 0 | 381 / 1454 | 375 / 1033 | 375 / 599 | 237-254 |
| ff | 125 | 1.71 | 1519.0 | 0 | 450 / 1495 | 437 / 1075 | 433 / 564 | 285-295 |
| ff | 125 | 1.89 | 1583.4 | 0 | 386 / 1463 | 379 / 1036 | 375 / 512 | 246-263 |

The least margin is 131 ps (ff 125 C 1.71 V at its top code); the ripple stays under one ls0
period at every case. ss runs with res and cap high, ff with both low, as the limits' corners.

**The ring's top code by supply.** The drawn ring, extracted (capacitance only), at the DAC's top
code on the dco level: `signoff sim signoff/ring.toml ring --corner C --at vdd=1.71,1.89` on
commit d11986a. From 1.71 to 1.89 V it rises 2.9 % (tt -40 C, 962.5 to 990.7 MHz), 3.8 % (tt
125 C, 1308.1 to 1357.2), 3.1 % (ss -40 C, 817.7 to 843.3), 3.8 % (ss 125 C, 1140.6 to 1183.9),
2.8 % (ff -40 C, 1178.8 to 1211.9) and 4.2 % (ff 125 C, 1519.0 to 1583.4); the bench takes each
case's own figure, not a bound.

**The old counter on the same deck.** d11986a's counter (its ripple traced along w3 and w4) at
ff, res and cap low, 1.89 V, 125 C, ftop 1583.4 MHz (the deck with that header run by hand,
schematic): failures = 8, steps of 24-56 for 8 at 400 MHz in six of nine cycles, 44 for 12 at
600 MHz, and a ripple of 641 ps against 512 at the top code: the bench catches both faults.

**Capture margins (design review U5).** The deck prints, in every reference cycle read, the ls0
rise that made the count, the ls0 fall that launched refref, refref's rise and the next ls0 rise,
and at each frequency the ripple: from the ls0 rise that starts a carry into bit 5 to the last of
the captures' input nodes (a, the TSPC's first stage) crossing vdd/2, read at the first carry
clear of refref's pulse (a follows d only while refref is low; at a whole ratio to fref, where
every carry can fall inside the pulse, to the lines w1-w5 instead). model/counter_bench.py takes
setup = refref - count's rise - ripple and hold = next rise - refref at the worst cycle of each
frequency (model/measure.py, capture_margins) and counts a setup under 50 ps or a hold under 0 as
a failure. Hold so read leaves out the next count's own delay (w0 changes 60-150 ps after the
ls0 rise), so it is the conservative side; setup read at a, not at the lines, includes the
capture's slow edge (a rises through two series pmos, 70-150 ps after d falls at ss -40 C).
Schematic, `signoff sim signoff/bamtune.toml counter --corner C -j 3`: before, the cells of
f6d02a4 on the deck of commit 0f17a23 (scratch runs of that deck, its captures reading bit k);
after, the cells of commit 2cc7cb8 (clocked keepers, captures from w[k]) on the deck of commit
8377d63 at ss and tt and 0f17a23 at ff (the two differ only where no carry is clear of refref,
which at ss and tt did not occur). Setup and hold at ftop, ps; failures with the margins counted.

| corner | temp (C) | vdd (V) | ftop (MHz) | failures before / after | ripple before / after (ps) | setup / hold before | setup / hold after | refref after its ls0 fall (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 1.71 | 1008.9 | 0 / 0 | 693 / 599 | 100 / 192 | 196 / 189 | 331-337 |
| tt | -40 | 1.89 | 1048.5 | 0 / 0 | 568 / 493 | 147 / 236 | 225 / 233 | 269-272 |
| tt | 125 | 1.71 | 1434.3 | 1 / 0 | 656 / 579 | -6 / 39 | 76 / 36 | 325-329 |
| tt | 125 | 1.89 | 1485.4 | 1 / 0 | 560 / 495 | 38 / 66 | 107 / 65 | 281-286 |
| ss | -40 | 1.71 | 846.14 | 0 / 0 | 842 / 716 | 104 / 230 | 233 / 230 | 400-402 |
| ss | -40 | 1.89 | 881.09 | 0 / 0 | 687 / 584 | 166 / 276 | 270 / 276 | 318-320 |
| ss | 125 | 1.71 | 1245.5 | 1 / 0 | 788 / 690 | -32 / 44 | 69 / 42 | 380-382 |
| ss | 125 | 1.89 | 1291 | 1 / 0 | 671 / 587 | 20 / 74 | 108 / 72 | 327-333 |
| ff | -40 | 1.71 | 1254.4 | 0 / 0 | 595 / 523 | 57 / 142 | 132 / 140 | 287-288 |
| ff | -40 | 1.89 | 1300.5 | 0 / 0 | 496 / 435 | 98 / 172 | 160 / 171 | 237-239 |
| ff | 125 | 1.71 | 1679.3 | 1 / 0 | 556 / 494 | 0 / 34 | 61 / 32 | 281-288 |
| ff | 125 | 1.89 | 1744.7 | 1 / 0 | 483 / 430 | 31 / 57 | 85 / 55 | 249-252 |

Before, six cases read a setup under 50 ps at ftop (-32 to 38 ps, their counts right: the
failure counted is the margin's). After, the least hold is 32 ps and the least setup 61 ps (both
ff 125 C 1.71 V); at 400 and 600 MHz both exceed 400 ps at every case. Crossing d on the same
deck, ftop 1270 MHz: before, setup -104 ps, hold 40 ps and the step of 23; after, see At the
crossings.

**At the crossings.** "Block benches at the crossings" (the counter and level-shifter rerun;
schematic, the cells of commit 8185151, runs of commits 0eba98d and feae86b) runs this deck at the
four crossing cases, ftop the schematic ring's frequency at the DAC's top-code current there. No
failure at a (ss, res and cap high, 1.71 V, -40 C: 950 MHz, ripple 617 of 919 ps) or c (ff, res
and cap high, 1.71 V, 125 C: 1320 MHz, 435 of 661 ps). At d (ss, res and cap low, 1.71 V, -40 C)
one count step of 23 for 25-26 at 1270 MHz. At b (ff, res and cap low, 1.71 V, 125 C) the DAC's
top-code current, 1453 uA, is beyond the ring bench's reach, so the case is not run; its circuit
at 400 and 600 MHz is c's.

The step of 23 at d was a capture node losing a rising bit to its fixed keeper (design failures,
entry 94), not the hold race: on these cells refref comes 392-396 ps after its ls0 fall there,
37-40 ps before the next ls0 rise. "Block benches at the crossings" for the counter at d (the
cells of commit 2cc7cb8, deck of commit 0f17a23, `python3 model/crossings.py --cases d --blocks
counter --ftop 1270`; the DAC's top-code current at d is now 1791 uA, beyond the ring bench, so
ftop is the former record's 1270 MHz) reads no miscount: steps 8, 12 and 25/26; setup 890, 464 and
23 ps, hold 875, 477 and 37 ps at 400, 600 and 1270 MHz (ripple 721 ps, refref 392-399 ps after
its ls0 fall). The setup at 1270 MHz, under its 50 ps, is the run's one failure.
Scratch runs of the same deck at d: at 1300 MHz bit 4 is lost (setup 18 ps, hold 26 ps), so d's
top code stands within 30 MHz of the counter's limit on these cells. Both margins together are
T - ripple, about 60 ps there, against 50 ps of set-up: refref cannot be placed to meet both at
1270 MHz without a shorter ripple.

## Not run yet, and open points

- The counter's capture setup at the crossings' case d (1270 MHz, ss, 1.71 V, -40 C) is 23 ps
  against 50 (the count right, hold 37 ps): a shorter ripple (the carry's rising lines, the
  capture's slow edge) is open; case b's top code is not run, and a and c are not rerun on the
  clocked keepers (section Counter, At the crossings).
- benches/sa_latch.sp (resolution at tt and ss, offset ramp, aperture) has not completed a run
  in its present form; the aperture figure above is from the same latches run alone.
- benches/edge_det.sp in its present form (the tcheck check over one turn of f) has not run; the
  refref figures above are from the same cells with the older tcheck check.
- The offset sigma under tt_mm has not run.
- The fine L1 sweep (2 ps a cycle) on the final cells has not run (use
  `model/l1_sweep.py --corner tt --spc 50 --tofs 245p --jobs 2`, about 18 min; tofs about
  0.12-0.13 T plus 50 ps puts the window across the decisions); nor the L1 sweep at ss 630 MHz
  or at ff at the top frequency; nor any L1 run at T/200 (about four times as long).
- The bench edge_det.sp now gets its phases through kit inv_4 (phase_src.sp changed after its
  last run).
- Simulation speed: the edge_det and counter bench (about 460 devices with kit loads) took
  12.8k time points for 170 ns at 600 MHz and 148 s of analysis (11 ms a point). The loop's
  3 us target with these cells, the ring and the kit buffers will be well over 20 minutes at that
  rate; the cells are already lean (489 MOSFETs) and the cost is dominated by the kit's BSIM4
  evaluation.

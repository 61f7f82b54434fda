# bamtune

bamtune is a 400-600 MHz divider-less all-digital ring PLL on SKY130 (1.8 V devices) that clocks the
bit cycling of a 10-bit SAR ADC on a 50 MHz reference with integer control words 8 to 12. It is
retuned at every wake-up and mode change, and relocks fast because, on each control-word change, its
logic presets the tuning word from a rational fit of the oscillator, NF = (a OTW + b)/(OTW + d),
taken once at 27 C, and scales the loop filter's gains by the fit's slope (gain trim), so that lock
time and bandwidth hold still over process, voltage and temperature. The oscillator is a six-stage
pseudo-differential current-starved ring with phase couplers (twelve phases), fed by a segmented
PMOS current DAC (63 coarse bands as seven unary units of eight bands and binary units of one, two
and four, 8-bit fine) from a beta-multiplier bias; twelve StrongARM latches, an edge detector and a
counter measure its phase against the reference; the SystemVerilog logic runs the PI filter, the
estimate and lock detection.

```
 fref 50 MHz ─┬────────────────────► edge_det ── refref ──► counter (6 b on lt0) ── cnt[5:0] ─┐
              │                         └────── tcheck ───────────────────────────────────────┤
              └──► pc: 12 x sa_latch ◄── ls[11:0] ─────────────────── pl[11:0] ───────────────┤
                                          ▲                                                    ▼
                                          │             logic (SystemVerilog, fref domain)
  bias ─vbp─RC─► dac ── vring ──► ring ───┴─► 12 x lvlshift   phase_detect → loop_filter → code_map
  (beta mult.,   (63 bands: 7 x 8     (6 pseudo-diff stages,    tcpc (estimate, gain trim)
   res_high_po)   unary + 1,2,4;      phase couplers)          sequencer · lock_detect · regs
                  8 b fine)      lsadc (ls[6]'s copy) ─► outbuf ──► clk_adc       │
                    └──── u[6:0], cb[2:0], fine[7:0] (registered on fref rising) ◄───┘
```

## Results

Every row of the locked limits (signoff/bamtune.limits.toml and, for the drawn ring,
signoff/ring.limits.toml) and the project's own rows (counter_failures, lvlshift_window), with
its figure from the clean-clone run of `.ci/run` on commit afd7f8b, 2026-12-24 (this machine, 8
cores, CI=true, empty HOME, nothing else running; the ring's `signoff run` ended SIGNOFF PASS and
the loop's SIGNOFF OPEN; the whole CI run in 88.2 minutes, 368.7 core-minutes by the benches' own
account, the loop's three runs 161.1 of them; unit tests 670 passed, 6 listed misses). Every figure
of the table equals that of the clean-clone run of d13c289, 2026-12-23 (four busy single-thread
processes beside it; 97.6 minutes, 326.4 core-minutes), which the paragraphs below name where
they say "the clean-clone CI run of d13c289". The paragraphs below that name an earlier commit give that run's
figures. The ring core is drawn (layout/ring.py) and every
transistor bench simulates it extracted (capacitance only) beside the other cells' schematics:
"extracted ring" in the table. "schematic" means transistors with estimated wire loads and
junction areas, no layout; "model" means the real logic around real-number blocks fitted to the
bench's own transistor runs, which simulate the extracted ring too. signoff's own table calls every
mixed run "schematic", since the bias, DAC and shifters have no layout. A row that is not met or
not built yet stands in signoff/pending with its reason, and says so here.

The drawn ring passes DRC in the kit's KLayout deck and Magic's full rules and matches its schematic
in LVS; every diffusion and tap lies 0.125 um or more inside its implant, read from the drawing by
the layout tests, since neither DRC checks a tap's implant ending on its edge. Since design review
T2 its stages are twice as wide, drawn on the same floorplan, and the DAC's unit current is 1.7
times the first ("The oscillator (dco): design notes", Ring at twice the width): its twelve phase
nodes extract to 6.88-7.24 fF, and at the DAC's top code it runs at 846.1-1744.7 MHz over the six
cases (ring_fmax). The level shifters are current mirrors since design review T1 ("The oscillator
(dco): design notes", Level shifter as a current mirror): in pulls xa down, inb pulls a pfet diode
whose 1 : 3 mirror pulls xa up, so both edges are one race of the same two currents. Their inputs
put less gate on a ring node than the former cell's, so the ring runs 2-7 % faster at a code: the
tuning bench reads the top code 846.2 MHz at ss -40 C, the lowest code 196.2 MHz at ff 125 C, the
least overlap 34.3 % (ss 125 C) and the fine gain at the band of 600 MHz 75.7-212.3 kHz/LSB (823.7,
189.3, 33.8 % and 73.0-199.5 with the former shifters). The lvlshift bench reads their same-side
window 2.5-19.8 ps at the six cases against 20 (rising and falling delays 189-269 ps; the former
cell 31.1-122.2 ps); the twelve take 3.24-3.91 mW at tt, over the architecture's 1.5 mW
(signoff/pending, lvlshift_power; the former cell 1.51-1.71).

The loop on transistors (bench loop: every analog block as transistors with the drawn ring
extracted, the logic co-simulated in Icarus with the fine dither, from its reset codes 10 MHz below
its own 600 MHz word with half a period of phase error) reads its phase at its own latches'
instant: every decision of the twelve latches against the crossing of their inputs behind the
isolating stages, 62.1 ps (tt), 83.1 ps (ss) and 39.7 ps (ff) after their clock, with no decision
disagreeing (loop.code_mismatch 0); the aperture deck puts the instant 8-15 ps earlier (design
failures, entry 92). In the clean-clone CI run of d13c289 it locks at 1.16 us at tt and 1.34 us at
ff from the preset, and at 2.26 us at ss, where the phase rests a step below the bench's aim for a
microsecond while the logic's own lock flag stands from 1.30 us (signoff/pending:
lock_transistors). No time reversal at any corner. Power 8.94 mW at tt. Reference spur -48.8 dBc
(tt), -56.5 (ss), -41.7 (ff). The lines' kick 4.9-8.5 ps peak to peak; the longest plateau on the
reference 0, 1 and 5 cycles (pending: plateaus). The locked phase moves 0.148 steps rms at tt,
0.310 at ss and 0.067 at ff (the project's row lock_phase_rms, 0.1 asked; pending). The model
from the same start agrees within 17.2 % at tt and ff and 39.8 % at ss, where the transistors'
lock is late (model_start_err_pct within +-0.03 %). The model bench, with the logic's own
calibration at 27 C on transistor figures, locks 500 -> 550 MHz with the estimate and in fallback
within the figures of the table below at all six cases.

The phases bench reads the latches' boundaries, where ls[k] and ls[k+6] cross (design review T1),
under the kit's mismatch (12 samples a corner, fixed seeds): 1.25-4.37 % at 400 MHz and
1.31-4.25 % at 600 at tt (none over 5 %), 1.87-5.44 % and 1.83-5.26 % at ss (two and one over),
against 5 % (signoff/pending; 2.25-5.02 / 2.56-4.80 and 4.04-8.39 / 2.89-6.02 % with the former
shifters). The ring's own share is 0.58-1.70 % at tt and 0.79-2.53 % at ss at 400 MHz, the level
shifters' delay spread 2.8-5.7 ps at tt and 4.0-7.9 ps at ss at 400 MHz (1.3-3.4 and 2.2-4.3 ps at
600) against B3's 2 ps. The 100-sample record at ss (make phases-100, doc/phases_100.md): 10 of 100
samples over 5 % at 400 MHz (worst 6.25 %), 3 at 600 (worst 5.54 %). The counter (redesigned for
design review T3) counts right at 400 MHz, 600 MHz and the drawn ring's top code at every corner,
both temperature ends and both supply ends (counter_failures, 0 at all twelve cases, top codes
846.1-1744.7 MHz). The logic bench (calibration, every change between FCW 8 and 12, wake-up, five
calibrations that must fail, old counts below the counter's range, count jumps of +-10, wake-ups
after the die has moved from 125 C to -40 C and back) has no failure, and the estimator holds
the logic's fit and estimate within 0.4999 LSB of its Python reference. A wake-up measures FC_OUT
only where the reading is valid and again at the estimate's word until the pair is near its target
(design failures, entry 96): of 54 wake-ups a corner on the tuning bench's curves (calibration at
-40, 27 and 125 C, woken at each to FCW 8, 10 and 12; RTL on commit a175f36, tb/README.md) every
preset lies within 2.3 % and locks within 8.22 us of the bias settle's end, within 1.7 us where
the die has not moved far enough to need a second measurement. All three faults are caught: the
gain trim's exponent sign by the logic bench, the fine DAC's ladder one place up by the model
bench's bandwidth, and the ring's twist drawn straight by LVS.

The logic, synthesised alone (`make -C flow/sta full` on commit d9c1d44: yosys onto
sky130_fd_sc_hd, OpenSTA at ss_100C_1v60 with a 5 % derate, no wires, not the stock flow): 345 056
um2 against the architecture's 250 000 (tcpc 110 277 and its terms unit 39 851, cal_fit 79 874, the
filter 67 703, calib 19 273, the rest 28 078), worst full-cycle slack -1.966 ns against +2 ns,
half-period +2.429 ns; `make o5` (the filter's half-period path alone) +2.437 ns; the count's
capture at its 9.7 ns arrival (at 295 MHz; later at the calibration's lowest points, about 277 MHz)
-0.087 ns. Area and full cycle are open (signoff/pending:
logic_budget, o5_half_period). The estimate's terms are computed serially when the fit or the
locked word change (43 cycles), so a control-word change needs FCW and FC_OUT alone and presets at
its seventh edge, as before, once a lock snapshot exists (design review S1).

Plots (small PNGs, by model/plots.py, model/model_plots.py and layout/ring_png.py, each naming its
run): doc/plots/ring_layout.png (the drawn ring, from build/layout/ring.gds of this commit's
layout/ring.py), doc/plots/curves_ci-e928ebb.png (tuning curves of the six cases),
doc/plots/lock_tt-ci-e928ebb.png (the transistor loop's lock at tt) and
doc/plots/fit_tt-ci-e928ebb.png (the loop's fit run), from the clean-clone CI run of e928ebb
(schematic, before the cascoded DAC and the drawn ring: not redrawn since); doc/model_lock.png and
doc/model_transfer.png (model, an earlier model bench run named in doc/model.md).

<!-- results: written by model/results_table.py from the runs' spec/values.csv and signoff/pending; the run is named in the text above the table -->
| row | limit | figure now (worst) | where | run | kind | state |
|---|---|---|---|---|---|---|
| lock_transistors_tt | <= 2 us | 1.16 us | tt | loop | extracted ring, other cells schematic | met |
| lock_transistors | <= 2 us | 2.26 us | tt 1.16, ss 2.26, ff 1.34 | loop | extracted ring, other cells schematic | pending: met at tt (1.16 us) and ff (1.34 us), missed at ss (2.26 us; the logic's own lock flag at 1.30 us) in the clean-clone CI run of d13c289 (the dithered logic, the counter with clocked keepers), the phase read at the loop's own latches' instant (62.1, 83.1 and 39.7 ps after ck in the frame of their inputs; code_mismatch 0 at every corner). At ss the phase rests 1.0-1.1 steps below the bench's aim from 1.1 to 2.2 us and reaches it at 2.6 us, with the dither as without it (2.28 us on the undithered logic, this session's standalone run; design failures, entry 92). Attempts: 1, the phase read at the deck's instant (2.38 us, bf799dd); 2, at the loop's own instant (2.28 us); 3, the fine dither (2.26 us). Next suspect: the logic's aim against the bench's at ss (its lock flag holds from 1.30 us while the bench reads one step off), and the latches' pull at a boundary (plateaus) |
| model_agreement | <= 20 % | 39.82 % | tt 17.23, ss 39.82, ff 17.22 | loop | extracted ring, other cells schematic | pending: met at tt (17.2 %) and ff (17.2 %), missed at ss (39.8 %: the model locks at 1.36 us against the transistors' 2.26 us, lock_transistors; the per-cycle term 10.7 %) in the clean-clone CI run of d13c289 (the dithered logic, the counter with clocked keepers). model_start_err_pct +0.024 % (tt), -0.015 % (ss), +0.004 % (ff), within +-0.1 %; the model's samplers at ck plus the loop's own instant less the isolating stages' delay (model_t_ap_ps 129.1, 183.3, 84.7) |
| range_low | <= 380 MHz | 196.2 MHz | tt temp=-40 49.64, tt temp=125 150.6, ss temp=-40 40.58, ss temp=125 120.4, ff temp=-40 66.2, ff temp=125 196.2 | dco | extracted ring, other cells schematic | met |
| range_high | >= 630 MHz | 846.2 MHz | tt temp=-40 1030, tt temp=125 1461, ss temp=-40 846.2, ss temp=125 1242, ff temp=-40 1300, ff temp=125 1741 | dco | extracted ring, other cells schematic | met |
| band_overlap | >= 20 % | 34.19 % | tt temp=-40 35.89, tt temp=125 35.52, ss temp=-40 36.19, ss temp=125 34.19, ff temp=-40 36.79, ff temp=125 35.97 | dco | extracted ring, other cells schematic | met |
| lock_estimate | <= 2.5 us | 2.1 us | tt temp=-40 1.5, tt temp=125 2.1, ss temp=-40 1.38, ss temp=125 1.34, ff temp=-40 1.4, ff temp=125 1.38 | model | model | met |
| lock_fallback | <= 8 us | 3.18 us | tt temp=-40 2.86, tt temp=125 3.16, ss temp=-40 3.18, ss temp=125 2.8, ff temp=-40 3.08, ff temp=125 2.62 | model | model | met |
| bandwidth | >= 1.125 <= 1.875 MHz | 1.581 MHz | tt 1.485, ss 1.581, ff 1.368 | model | model | met |
| peaking | <= 2 dB | 1.048 dB | tt 1.042, ss 0.9149, ff 1.048 | model | model | met |
| jitter | <= 15 ps rms | none |  | noise | estimate | pending: the noise bench (.noise, impulse sensitivity, quantization, fine-DAC step) is not built yet |
| jitter_stretch | <= 13 ps rms | none |  | noise | estimate | stretch: no figure, gates nothing |
| ref_spur | <= -35 dBc | -41.71 dBc | tt -48.82, ss -56.47, ff -41.71 | loop | extracted ring, other cells schematic | met |
| phase_spacing_400 | <= 5 % of a phase step, rms over the twelve phases | 5.293 % of a phase step, rms over the twelve phases | tt sample 1 1.81, tt sample 2 2.326, tt sample 3 4.079, tt sample 4 3.369, tt sample 5 2.831, tt sample 6 2.748, tt sample 7 3.279, tt sample 8 3.119, tt sample 9 2.561, tt sample 10 2.917, tt sample 11 3.94, tt sample 12 3.194, ss sample 1 2.209, ss sample 2 2.281, ss sample 3 5.293, ss sample 4 3.376, ss sample 5 4.608, ss sample 6 3.967, ss sample 7 4.421, ss sample 8 3.935, ss sample 9 3.148, ss sample 10 3.359, ss sample 11 5.202, ss sample 12 3.732 | phases | extracted ring, other cells schematic, mismatch | pending: the phases bench reads the latches' boundaries where their isolating stages' outputs bl[k] and bl[k+6] cross (design review T1, U2; the drawn ring extracted, other cells schematic): 1.78-4.10 % at tt (none of 12 over 5 %) and 2.21-5.26 % at ss (two over: samples 3 and 11 at 5.26 and 5.19 %), `signoff sim ... phases` at tt and ss on the isolated latches before the new latch and the 2.15 um shifter pull-up; the lines' own pair crossings read 1.25-4.14 and 1.70-5.32 %. Cause: the level shifters' delay spread (3.8-7.7 ps at ss, 400 MHz, against B3's 2 ps) beside the stages' own share (iso_err 1.00-2.59 % at ss, their falling edge spreading 2.2-4.5 ps). Three recorded attempts: 1, the ring's stages twice as wide; 2, a crossing-timed level shifter, withdrawn (design failures, entry 80); 3, the current-mirror level shifter. On the final cells (the new latch, the 2.15 um pull-up) ss sample 3 reads 5.29 % (`signoff sim ... phases --corner ss --samples 3`). Best figure: 5.26 % at ss sample 3 (5.44 % with the former latch inputs). A stage with a wider nfet halves the stages' share but loads the lines (a 2x stage read 5.50 % at sample 3) |
| phase_spacing_600 | <= 5 % of a phase step, rms over the twelve phases | 5.033 % of a phase step, rms over the twelve phases | tt sample 1 1.904, tt sample 2 1.839, tt sample 3 3.897, tt sample 4 3.021, tt sample 5 3.026, tt sample 6 2.949, tt sample 7 3.275, tt sample 8 2.716, tt sample 9 2.574, tt sample 10 2.944, tt sample 11 3.733, tt sample 12 2.73, ss sample 1 2.415, ss sample 2 1.929, ss sample 3 5.033, ss sample 4 3.237, ss sample 5 4.407, ss sample 6 3.86, ss sample 7 4.269, ss sample 8 3.309, ss sample 9 2.868, ss sample 10 3.339, ss sample 11 4.635, ss sample 12 2.841 | phases | extracted ring, other cells schematic, mismatch | pending: the same runs read 1.88-3.89 % at tt and 1.94-5.03 % at ss (one over, sample 3; 5.26 % with the former latch inputs); attempts as phase_spacing_400's. On the final cells ss sample 3 reads 5.03 %. Best figure: 5.03 % at ss sample 3 |
| power | <= 22 mW | 8.941 mW | tt | loop | extracted ring, other cells schematic | met |
| lock_estimate_stretch | <= 1.5 us | 2.1 us | tt temp=-40 1.5, tt temp=125 2.1 | model | model | stretch: not met, gates nothing |
| logic_bench | <= 0  | 0 | tt | logic | RTL (Icarus) | met |
| logic_reset | <= 0  | 0 | tt | logic | RTL (Icarus) | met |
| estimator_bench | <= 0  | 0 | tt | estimator | RTL (Icarus) | met |
| estimator_error | <= 1 fine LSB | 0.4999 fine LSB | tt | estimator | RTL (Icarus) | met |
| flow_violations | <= 0  | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow of the logic is not built yet |
| flow_setup | >= 0 ns | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow is not built yet; the synthesis-only check of the half-period path (make o5, design review S2) meets it with 2.444 ns at ss_100C_1v60 (the dithered logic, make o5 on commit 8a72b64; 2.449 before the dither), but the count's capture misses its flops' setup by 0.087 ns at 295 MHz, and by more at the calibration's lowest points, about 277 MHz, where the count comes later (o5_half_period) |
| flow_hold | >= 0 ns | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow is not built yet |
| lock_phase_rms | <= 0.1 steps | 0.31 steps | tt 0.1479, ss 0.31, ff 0.06702 | loop | extracted ring, other cells schematic | pending: the project's row on the locked phase (design review U4, T6), new with the fine dither: 0.148 steps rms (0.763 peak to peak) at tt and 0.310 (1.064) at ss, met at ff with 0.067 (0.218) in the clean-clone CI run of d13c289 (the dithered logic, the counter with clocked keepers). At tt the phase rests at the lower boundary of its aim's step from 1.5 to 2.5 us and reaches the aim at the record's end; at ss the lock comes 11 cycles before the record's end and the figure is read over its last microsecond, the rest one step low included (lock_transistors). No attempt at the row yet beyond the dither itself |
| counter_failures | <= 0  | 0 | tt temp=-40 vdd=1.71 0, tt temp=-40 vdd=1.89 0, tt temp=125 vdd=1.71 0, tt temp=125 vdd=1.89 0, ss temp=-40 vdd=1.71 0, ss temp=-40 vdd=1.89 0, ss temp=125 vdd=1.71 0, ss temp=125 vdd=1.89 0, ff temp=-40 vdd=1.71 0, ff temp=-40 vdd=1.89 0, ff temp=125 vdd=1.71 0, ff temp=125 vdd=1.89 0 | counter | schematic | met |
| lvlshift_window | <= 20 ps | 16.64 ps | tt temp=-40 1.15, tt temp=125 4.85, ss temp=-40 5.88, ss temp=125 16.4, ff temp=-40 8.26, ff temp=125 16.64 | lvlshift | extracted ring, shifters schematic | met |
| ring_fmax | >= 630 MHz | 846.1 MHz | tt temp=-40 1030, tt temp=125 1463, ss temp=-40 846.1, ss temp=125 1246, ff temp=-40 1300, ff temp=125 1745 | ring | extracted ring, DAC and bias schematic | met |
<!-- /results -->

### Earlier runs

The clean-clone run of a124752 (the former level shifters; SIGNOFF PASS for the ring, OPEN for the
loop, 42.0 minutes, 264 core-minutes sampled from /proc by a script outside the project) is the one
that the figures "with the former shifters" name. The clean-clone run of 9619993 (the current-mirror
shifters) ended SIGNOFF FAIL on the logic fault alone, whose new command exited 0 (the logic bench
reports its failures as a figure; the fault's command now fails on a count other than 0); every
row's figure in it equals this run's.
The clean-clone runs of 2d74943 and ecc8797 (the first ring sizes, drawn and extracted, the
redesigned counter; SIGNOFF PASS for the ring, OPEN for the loop, 50.8 and 40.4 minutes, 359 and
270 CPU minutes) are the ones that the pending list's figures "on the first sizes" name: top code
817.6 MHz at ss -40 C, lowest 181.1 at ff 125 C, least overlap 32.1 %, lock on transistors 1.22,
1.40 and 1.18 us, power 4.98 mW, model agreement 13.2, 15.7 and 23.3 %, the phases bench on the
lines' rising crossings 3.30-7.40 % and 5.93-11.18 % at 400 MHz. The clean-clone run of d11986a,
the first on the drawn ring, ended SIGNOFF FAIL on one window of the model bench's row run at ff
125 C, whose first edge straddled its td (design failures, entry 78). The clean-clone run of
fee6636 (schematic ring with 3 fF a node, the former counter) took 644 CPU minutes in 95.7 wall
minutes, against 359 in 50.8 in that of 2d74943, with the same time points and iterations in its
loops (ff: 93 003 points against 94 360): its runs went about half as fast, for a reason not
established. The CI run of b31ec17 ended SIGNOFF FAIL on one window's edge 2.6 ps before its td in
the model bench at ss 125 C (entry 76).

## Bench minutes

Simulation time is budgeted like power (the architecture's bench table: a run on one core; dco 10
minutes, model 10, loop 30, phases 2, ring, logic and estimator 5). Every bench prints its own
core-minutes, cpu_min: the CPU time of its process and of every child it waited for (ngspice,
Icarus, the scripts they start; model/cpu.py, and for the ring's deck benches/ngspice_cpu.py), a
failed run's too, and `make account` (the end of `make test`) sums them by bench and fault from
the run folders, with each run's wall minutes from its folder's file times. The table is that
account of the CI run above (`python3 model/results_table.py`). Each run is one process on one core, none
niced, and no more runs go at once than the machine has cores (Makefile JOBS), the loop's first, so
that a run's wall time follows its own cost; each guard (`minutes` in signoff/bamtune.toml) is three
times a run on a free core. signoff's
own checks (DRC, LVS, extraction of the ring: under a minute) and the unit tests (pytest on every
core: 3.0 minutes on 8 idle cores on commit 45f561f, 670 tests, the longest the
loop measurements' known answers in tests/test_run.py at up to a minute each) print none. Against the architecture's budgets: the whole run took 38.6 wall
minutes (60) and 258.6 core-minutes (420); the tuning runs 5.1-7.9 core-minutes a run (10) and the
model runs 5.3-7.5 (10), within their budgets on one core, though 27.6-30.8 and 28.0-30.3 minutes
wall at nice 10 on the shared cores; the phases runs
1.1-1.3 a run (2), within it; the loop runs 26.1-36.5 with their curve runs (30), over it at ss
and ff (signoff/pending: loop_minutes).

<!-- minutes: written by model/results_table.py from each run's cpu_min and its folder's file times; the run is named in the text above the table -->
| configuration | bench or fault | runs | core-minutes | wall minutes a run |
|---|---|---|---|---|
| ring | ring | 6 | 2.7 | 0.4-0.5 |
| ring | ring_twist_short (fault) | 0 | none: no simulation (a layout check) | |
| bamtune | counter | 12 | 16.7 | 1.2-1.7 |
| bamtune | dco | 6 | 46.2 | 5.8-9.6 |
| bamtune | estimator | 1 | 0.3 | 0.3 |
| bamtune | logic | 1 | 0.4 | 0.4 |
| bamtune | loop | 3 | 161.1 | 36.9-77.3 |
| bamtune | lvlshift | 6 | 19.8 | 3.0-3.8 |
| bamtune | model | 9 | 67.6 | 5.8-9.2 |
| bamtune | phases | 24 | 35.1 | 1.0-2.1 |
| bamtune | dac_fine_weight (fault) | 3 | 18.4 | 4.8-7.4 |
| bamtune | logic_gain_exponent (fault) | 1 | 0.3 | 0.3 |
| whole run | | 72 | 368.7 | wall time not given |
<!-- /minutes -->

## Commands

    make          # 0.4 minutes (this machine, 8 cores, uses one): the IP on its models at tt 27 C, FCW 10 -> 11 with and without the estimate
    make test     # unit tests, the ring's layout, then `signoff run` whole on signoff/ring.toml and signoff/bamtune.toml, then the pending list (what CI runs)
    make layout   # the drawn ring core, build/layout/ring.gds (klayout.db script; `make layout-png` redraws doc/plots/ring_layout.png)
    make loop     # sets itself up, runs `signoff sim signoff/bamtune.toml loop --corner tt`, prints its figures
    make account  # the core-minute account of the last signoff runs (each run's cpu_min, by bench and fault); make test ends with it

`make` needs only Icarus Verilog and numpy (no ngspice) and takes 21-24 seconds from an empty
build/ on this machine (8 cores; it uses one; `make` on commit e91e0de, six runs each from `make
clean`, beside other work, load average 2-3). It is a model run, not a sign-off figure: the real logic
around the real-number models ("The model bench: the real logic around real-number blocks",
section The first run) on a 27 C curve derived from the tuning bench's tt -40 C and 125 C cases.
The logic calibrates itself at power-up, a wake-up with its registers restored locks at FCW 10 in
fallback, and then FCW 10 -> 11 runs with the estimate and, from the same lock, in fallback
(est_dis). It prints both lock times (0.30 us with the estimate, 3.10 us in fallback on d9c1d44; 0.48 and
3.04 us on e91e0de, before the estimate's terms were computed ahead of the change)
and writes build/demo/demo_lock.png, or says that it did not because matplotlib is missing (not in
requirements.txt; `pip install matplotlib` for the plot). `make loop` is the transistor loop at tt,
20-50 minutes on a free core (the tt run took 47.1 wall minutes and 47.0 core-minutes in the CI run
above, beside the other runs).

Other targets: `make logic` (builds the logic for d_cosim), `make o5` (synthesis and OpenSTA of the
falling-to-rising filter path at ss_100C_1v60), `make -C flow/sta full` (the whole logic's area by
block and its slacks, about 5 minutes), `make sweeps` (the L1 sweep of fref across both ls0
edges), `make crossings` (each analog block's bench at the crossings of the corners: ss cold,
ff hot at 1.71 V, and the resistors and capacitors against the transistors; outside CI; it writes
doc/crossings.md), `make phases-100` (the phases bench at ss for 100 samples, design review B3;
outside CI, about 100 core-minutes on eight cores by default, PHASES_JOBS; it writes
doc/phases_100.md, every sample and every failed run, and fails on a failed run), `python3
model/noise.py --run` (.noise of the DAC's current at the 600 MHz code with the bias, referred to
output jitter through the loop: bias_node_ps and dac_bias_ps, tt, outside CI, under a minute),
`make lock` (compares the project's copy of the locked limits).

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), and
ngspice 45 with d_cosim, Icarus Verilog, Yosys, OpenSTA, Magic and netgen (the ring's DRC, LVS and
extraction, which signoff runs), and Python's klayout module (the ring's drawing script). `signoff run` prints a verdict as its
last line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints after each run.

## Where things are

| folder | what |
|---|---|
| analog/ | one hand-written SPICE leaf cell a file (bias, dac, ring, lvlshift, ocload, edge_det, counter, sa_latch, pc_clkdrv, outbuf, tapload) and the levels dco, pc, bamtune_analog |
| layout/ | ring.py, the klayout.db script that draws the ring core and its couplers, and ring_png.py, its picture |
| benches/ | ngspice block benches, ring_fmax.sp (the drawn ring's top code, signoff/ring.toml) and ngspice_cpu.py (a deck's core-minutes, from its ngspice), the dco tuning bench body, the loop bench and its curve runs' body (loop.sp, loop_curve.sp, both written by benches/gen_loop.py) |
| rtl/ | the logic (phase_detect, loop_filter, code_map, tcpc, calib and cal_fit: the calibration and its fit, sequencer, lock_detect, regs) and its d_cosim wrapper |
| tb/ | self-checking Icarus benches of the logic: the logic bench (tb_logic) and reset test (run_logic.py), the estimator bench (tb_estimator, run_estimator.py), and the block benches of tcpc, code_map, the wrapper |
| model/ | run.py (the benches signoff runs: dco, loop, model), phases.py, counter_bench.py and lvlshift_bench.py (the phases, counter and level-shifter benches), phases_record.py (make phases-100's record), cpu.py (each bench's core-minutes, cpu_min), results_table.py (README's results table and core-minute account), demo.py (what `make` runs: the IP on its models), model_bench.py (the model bench), agreement.py (the loop's model agreement), the real-number models rnm_ring_dac, rnm_pc, rnm_edge_det, rnm_counter and their benches tb_model, tb_agree; measure.py, loop.py (z-domain loop), fit.py (the rational fit, the logic's fit bit for bit, the estimate, the gain trim), dco.py, l1_sweep.py, plots.py and model_plots.py (the plots) |
| flow/sta/ | the O5 timing check of the half-period path; the fit unit alone (make cal_fit) and the whole logic, synthesis and OpenSTA only |
| signoff/ | the configurations (bamtune.toml, and ring.toml for the drawn ring), the locked limits copies, the pending list |
| tests/ | pytest unit tests; cases/, fixtures/, faults/ |
| doc/ | design notes (design.md, dco.md, pd.md, model.md, layout.md), the design review table (design_review.rst), design failures (failures.md), plots/ |

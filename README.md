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
its figure from the clean-clone run of `.ci/run` on commit a124752, 2026-12-22 (this machine, 8
cores, CI=true, empty HOME; the ring's `signoff run` ended SIGNOFF PASS and the loop's SIGNOFF
OPEN, its spec check in 33.3 minutes and its two faults in 7.5, the whole CI run in 42.0 minutes;
unit tests 574 passed, 6 listed misses). The clean-clone run of 3e03ed5 (the lvlshift bench
mended, the notes) gave spec/values.csv equal line for line but lvlshift_window's six values,
which it adds (the table below is that run's), exit 0 in 46.2 minutes beside other runs on the
machine. The ring core is drawn (layout/ring.py) and every
transistor bench simulates it extracted (capacitance only) beside the other cells' schematics:
"extracted ring" in the table. "schematic" means transistors with estimated wire loads and
junction areas, no layout; "model" means the real logic around real-number blocks fitted to the
bench's own transistor runs, which simulate the extracted ring too. signoff's own table calls every
mixed run "schematic", since the bias, DAC and shifters have no layout. A row that is not met or
not built yet stands in signoff/pending with its reason, and says so here.

The drawn ring passes DRC in the kit's KLayout deck and Magic's full rules and matches its
schematic in LVS. Since design review T2 its stages are twice as wide, drawn on the same floorplan,
and the DAC's unit current is 1.7 times the first ("The oscillator (dco): design notes", Ring at
twice the width): its twelve phase nodes extract to 6.88-7.24 fF, and at the DAC's top code it
runs at 823.6-1693.0 MHz over the six cases (ring_fmax), 0.896-0.927 of the bare schematic. The
tuning bench reads the top code 823.7 MHz at ss -40 C, the lowest code 189.3 MHz at ff 125 C and
the least overlap 33.8 % (tt 125 C), against 817.6, 181.1 and 32.1 on the first sizes.

The loop on transistors (bench loop: every analog block as transistors with the drawn ring
extracted, the logic co-simulated in Icarus, from its reset codes 10 MHz below its own 600 MHz
word with half a period of phase error) reached and held lock at all three corners: 1.38 us at
tt, 1.42 us at ss, 1.30 us at ff from the preset (1.22, 1.40 and 1.18 on the first sizes); no time
reversal at any corner. Power 6.54 mW at tt (4.98 on the first sizes: the ring and DAC at twice the
area and 1.7 times the current). Reference spur -51.5 dBc at tt, -58.4 at ss, -47.1 at ff. In
lock the twelve sampled lines' spacing reads 0.35 % (tt), 0.31 % (ss) and 0.60 % (ff) of a phase
step (loop.lock_spacing_pct, no mismatch). From lock on: ls0's phase at the samplers' instant
moves 0.015 steps rms and 0.046 peak to peak at tt, 0.165 and 0.517 at ss, 0.068 and 0.293 at ff
(loop.lock_phase_rms_steps, loop.lock_phase_pp_steps; design review T6, read in the noise
issue); the pairs ls[k], ls[k+6] stand on one side of vdd/2 for up to 103.0 ps at tt, 140.2 at ss
and 74.0 at ff (loop.pair_window_ps) against the architecture's 20 ps; the ADC clock's duty is
55.2 % at tt, 56.5 % at ss and 53.9 % at ff (loop.adc_duty_pct), over the architecture's 50 +- 5 %
at tt and ss (design review T1; no limit row reads these). The model from the same start agrees
within 12.4 % at tt and 16.9 % at ss, but 71.5 % at ff, where it starts 0.85 % off the transistors
(loop.model_err_pct, loop.model_start_err_pct; 23.3 % and +0.29 % on the first sizes; not yet
explained: signoff/pending). The model bench, with the logic's own calibration at 27 C on
transistor figures, locks 500 -> 550 MHz with the estimate within 1.36-2.02 us and in fallback
within 2.80-3.16 us at all six cases, with bandwidth 1.38-1.57 MHz and peaking 0.89-1.11 dB.

The phases bench reads the latches' boundaries, where ls[k] and ls[k+6] cross (design review T1),
under the kit's mismatch (12 samples a corner, fixed seeds): 2.25-5.02 % at 400 MHz and
2.56-4.80 % at 600 at tt (one sample over 5 %), 4.04-8.39 % and 2.89-6.02 % at ss (nine and two
over), against 5 % (signoff/pending); the lines' own rising crossings read 4.00-6.31 / 3.51-5.71 %
at tt and 7.53-12.71 / 5.02-7.93 % at ss. The ring's own share is 0.57-1.66 % at tt and
0.76-2.39 % at ss at 400 MHz (1.1-2.7 and 1.5-3.3 % before its stages were widened), the level
shifters' delay spread 5.1-9.8 ps at tt and 9.2-19.0 ps at ss at 400 MHz (2.96-5.69 and 4.3-7.9 ps
at 600) against B3's 2 ps, and the pairs' largest same-side window 80-99 ps at tt and 82-137 ps at
ss at 400 MHz (92-112 and 131-153 ps at 600). The level shifters are the former cell: a first
crossing-timed design met the 20 ps window on a mirror-fed ring but stalled the ring at its lowest
code (design failures, entry 80); the lvlshift bench (project row lvlshift_window) reads 29.1,
52.9 and 97.7 ps at ff, tt and ss 125 C in this run, at 549-564 MHz where its one-step search for
600 MHz landed, and no figure at -40 C, where its low-current case held fewer than three ring
periods; mended after the run (commit 73c4e2c, `signoff sim`): 31.1-122.2 ps at the six cases at
586-600 MHz, the rising delay 247-331 ps and the falling 298-421 ps (signoff/pending). The counter (redesigned for design review T3) counts right at 400 MHz, 600 MHz
and the drawn ring's top code at every corner, both temperature ends and both supply ends
(counter_failures, 0 at all twelve cases, top codes 823.7-1693.0 MHz). The logic bench
(calibration, every change between FCW 8 and 12, wake-up, five calibrations that must fail, old
counts below the counter's range, count jumps of +-10) has no failure, and the estimator holds the
logic's fit and estimate within 0.4999 LSB of its Python reference. All three faults are caught:
the gain trim's exponent sign by the logic bench, the fine DAC's ladder one place up by the model
bench's bandwidth, and the ring's twist drawn straight by LVS.

The logic, synthesised alone (`make -C flow/sta full` on commit d9c1d44: yosys onto
sky130_fd_sc_hd, OpenSTA at ss_100C_1v60 with a 5 % derate, no wires, not the stock flow): 345 056
um2 against the architecture's 250 000 (tcpc 110 277 and its terms unit 39 851, cal_fit 79 874, the
filter 67 703, calib 19 273, the rest 28 078), worst full-cycle slack -1.966 ns against +2 ns,
half-period +2.429 ns; `make o5` (the filter's half-period path alone) +2.437 ns; the count's
capture at its 9.7 ns arrival -0.087 ns. Area and full cycle are open (signoff/pending:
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
| range_low | <= 380 MHz | 189.3 MHz | tt temp=-40 47.17, tt temp=125 146.9, ss temp=-40 38.66, ss temp=125 117.2, ff temp=-40 63.4, ff temp=125 189.3 | dco | extracted ring, other cells schematic | met |
| range_high | >= 630 MHz | 823.7 MHz | tt temp=-40 998.3, tt temp=125 1417, ss temp=-40 823.7, ss temp=125 1207, ff temp=-40 1257, ff temp=125 1689 | dco | extracted ring, other cells schematic | met |
| band_overlap | >= 20 % | 33.82 % | tt temp=-40 36.83, tt temp=125 33.82, ss temp=-40 36.43, ss temp=125 34.88, ff temp=-40 36.7, ff temp=125 35.99 | dco | extracted ring, other cells schematic | met |
| lock_estimate | <= 2.5 us | 2.02 us | tt temp=-40 2.02, tt temp=125 1.36, ss temp=-40 1.36, ss temp=125 1.64, ff temp=-40 1.52, ff temp=125 1.96 | model | model | met |
| lock_fallback | <= 8 us | 3.16 us | tt temp=-40 3.06, tt temp=125 2.8, ss temp=-40 2.98, ss temp=125 3.16, ff temp=-40 2.88, ff temp=125 3.1 | model | model | met |
| bandwidth | >= 1.125 <= 1.875 MHz | 1.545 MHz | tt 1.518, ss 1.545, ff 1.387 | model | model | met |
| peaking | <= 2 dB | 1.06 dB | tt 0.917, ss 0.8939, ff 1.06 | model | model | met |
| jitter | <= 15 ps rms | none |  | noise | estimate | pending: the noise bench (.noise, impulse sensitivity, quantization, fine-DAC step) is not built yet |
| jitter_stretch | <= 13 ps rms | none |  | noise | estimate | stretch: no figure, gates nothing |
| ref_spur | <= -35 dBc | -47.07 dBc | tt -51.54, ss -58.36, ff -47.07 | loop | extracted ring, other cells schematic | met |
| phase_spacing_400 | <= 5 % of a phase step, rms over the twelve phases | 8.392 % of a phase step, rms over the twelve phases | tt sample 1 3.411, tt sample 2 3.71, tt sample 3 3.167, tt sample 4 5.024, tt sample 5 3.619, tt sample 6 3.282, tt sample 7 3.249, tt sample 8 2.255, tt sample 9 4.667, tt sample 10 4.925, tt sample 11 3.775, tt sample 12 4.647, ss sample 1 5.479, ss sample 2 5.344, ss sample 3 4.48, ss sample 4 6.776, ss sample 5 7.073, ss sample 6 4.763, ss sample 7 5.439, ss sample 8 4.041, ss sample 9 8.392, ss sample 10 6.795, ss sample 11 5.153, ss sample 12 6.292 | phases | extracted ring, other cells schematic, mismatch | pending: the phases bench (model/phases.py: the dco level with the loop's loads on every sampled line and second output, the real phase converter, 200 steps a cycle over one reference period; 12 samples a corner from fixed seeds) reads the latches' boundaries, where ls[k] and ls[k+6] cross (design review T1): 2.25-5.02 % at tt (one sample of 12 over 5 %) and 4.04-8.39 % at ss (nine over, worst sample 9) in the clean-clone CI run of a124752 (the drawn ring at twice the width, extracted; other cells schematic); the lines' own rising crossings 4.00-6.31 and 7.53-12.71 %. Cause: the level shifters' delay spread, 5.1-9.8 ps at tt and 9.2-19.0 ps at ss at 400 MHz against B3's 2 ps, beside the ring's own 0.57-1.66 % (tt) and 0.76-2.39 % (ss) against its 1.5 %. Attempts: 1, the ring's stages twice as wide (design review T2; its share was 1.1-2.7 and 1.5-3.3 %, the row 3.30-7.40 and 5.93-11.18 % on the lines' crossings in the run of 2d74943); 2, a crossing-timed level shifter, withdrawn (design failures, entry 80); the third not made |
| phase_spacing_600 | <= 5 % of a phase step, rms over the twelve phases | 6.018 % of a phase step, rms over the twelve phases | tt sample 1 3.254, tt sample 2 3.24, tt sample 3 3.114, tt sample 4 4.799, tt sample 5 2.986, tt sample 6 2.565, tt sample 7 3.734, tt sample 8 2.612, tt sample 9 4.337, tt sample 10 4.103, tt sample 11 3.112, tt sample 12 4.1, ss sample 1 4.083, ss sample 2 3.79, ss sample 3 3.583, ss sample 4 5.638, ss sample 5 4.208, ss sample 6 2.892, ss sample 7 4.728, ss sample 8 2.942, ss sample 9 6.018, ss sample 10 4.694, ss sample 11 3.818, ss sample 12 4.73 | phases | extracted ring, other cells schematic, mismatch | pending: the same runs read 2.56-4.80 % at tt (none of 12 over 5 %) and 2.89-6.02 % at ss (two over, samples 4 and 9) in the clean-clone CI run of a124752; the lines' own crossings 3.51-5.71 and 5.02-7.93 %. Cause: the level shifters' delay spread 2.96-5.69 ps at tt and 4.3-7.9 ps at ss against B3's 2 ps, beside the ring's own 0.51-1.58 % and 0.57-1.84 %. Attempts as phase_spacing_400's (in the run of 2d74943 2.79-6.56 and 3.83-7.50 % on the lines' crossings) |
| power | <= 22 mW | 6.544 mW | tt | loop | extracted ring, other cells schematic | met |
| lock_transistors_tt | <= 2 us | 1.38 us | tt | loop | extracted ring, other cells schematic | met |
| lock_transistors | <= 2 us | 1.42 us | tt 1.38, ss 1.42, ff 1.3 | loop | extracted ring, other cells schematic | met |
| model_agreement | <= 20 % | 71.5 % | tt 12.44, ss 16.9, ff 71.5 | loop | extracted ring, other cells schematic | pending: the loop bench runs the model from the transistors' start on a curve measured as the loop runs it (design review S6) and prints loop.model_err_pct: on the ring at twice the width (clean-clone CI run of a124752) 12.4 % at tt, 16.9 % at ss and 71.5 % at ff, where the model starts 0.85 % off the transistors (model_start_err_pct; -0.003 and -0.02 % at tt and ss; model lock 0.92 us against 1.30 on transistors), not yet explained: the curve runs' or the fit's start at ff on the new DAC and bias is the first suspect; before that, 15.8 % at tt, 21.7 % at ss and 34.3 % at ff in the clean-clone CI run of 32e93e7, the logic of the S1/S2 rebuild (15.8, 11.3 and 34.3 % in that of dcc279e; 19.7, 10.5 and 33.3 % in that of e928ebb with the earlier curve); at ss the new logic's run locks at 1.36 us on transistors and in the model alike (1.28 before), and the figure is one cycle's difference 0.18 us after the preset (model +2.27 MHz, transistors +4.57 MHz on a 10.6 MHz step), where the transistors' ring scatters least (0.5 %): not yet explained. The start frequencies now agree (model_start_err_pct -0.10, -0.03, +0.01 %) and the ff lock times with them (0.90 us transistors, 0.96 model, was 1.20); the ff figure is the per-cycle term in the first cycles after the realignment (model +8.3 MHz, transistors +5.9 MHz, on a 6.8 MHz step): the transistors' frequency answers the realignment's code step more slowly than the ring model's one time constant (the tuning bench's 27 C estimate), and single transistor cycles scatter by 9.3 % of the step at ff (start_scatter_pct; 6.1 % at tt, 0.5 % at ss), a floor of roughly 20-25 % under the largest per-cycle difference there; in the clean-clone CI run of fee6636 (cascoded DAC, taps on second outputs): 21.1 % at tt (model lock 1.72 us against 1.42 on transistors), 10.0 % at ss (1.42 against 1.36) and 21.9 % at ff (1.16 against 1.38), start frequencies within -0.01, -0.01 and +0.30 %, the transistors' cycles scattering by 3.1, 2.1 and 5.7 % of the step; on the drawn ring, extracted, with the redesigned counter (clean-clone CI run of 2d74943): 13.2 % at tt (model lock 1.32 us against 1.22 on transistors), 15.7 % at ss (1.18 against 1.40) and 23.3 % at ff (1.04 against 1.18), start frequencies within -0.01, -0.01 and +0.29 %, the transistors' cycles scattering by 3.8, 2.2 and 5.7 % of the step |
| lock_estimate_stretch | <= 1.5 us | 2.02 us | tt temp=-40 2.02, tt temp=125 1.36 | model | model | stretch: not met, gates nothing |
| logic_bench | <= 0  | 0 | tt | logic | RTL (Icarus) | met |
| logic_reset | <= 0  | 0 | tt | logic | RTL (Icarus) | met |
| estimator_bench | <= 0  | 0 | tt | estimator | RTL (Icarus) | met |
| estimator_error | <= 1 fine LSB | 0.4999 fine LSB | tt | estimator | RTL (Icarus) | met |
| flow_violations | <= 0  | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow of the logic is not built yet |
| flow_setup | >= 0 ns | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow is not built yet; the synthesis-only check of the half-period path (make o5, design review S2) meets it with 2.437 ns at ss_100C_1v60, but the count's capture misses its flops' setup by 0.087 ns (o5_half_period) |
| flow_hold | >= 0 ns | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow is not built yet |
| counter_failures | <= 0  | 0 | tt temp=-40 vdd=1.71 0, tt temp=-40 vdd=1.89 0, tt temp=125 vdd=1.71 0, tt temp=125 vdd=1.89 0, ss temp=-40 vdd=1.71 0, ss temp=-40 vdd=1.89 0, ss temp=125 vdd=1.71 0, ss temp=125 vdd=1.89 0, ff temp=-40 vdd=1.71 0, ff temp=-40 vdd=1.89 0, ff temp=125 vdd=1.71 0, ff temp=125 vdd=1.89 0 | counter | schematic | met |
| lvlshift_window | <= 20 ps | 122.2 ps | tt temp=-40 81.01, tt temp=125 57.98, ss temp=-40 122.2, ss temp=125 103.1, ff temp=-40 51.69, ff temp=125 31.06 | lvlshift | extracted ring, shifters schematic | pending: the level shifters' same-side window at 600 MHz (the lvlshift bench, benches/lvlshift.sp with model/lvlshift_bench.py: the ring on a mirror, the real line loads) reads 81.0 ps at tt, 122.2 at ss and 51.7 at ff at -40 C, 58.0, 103.1 and 31.1 ps at 125 C, against 20 (`signoff sim signoff/bamtune.toml lvlshift` on commit 73c4e2c, the drawn ring at twice the width, extracted; the rising delay 247-331 ps, the falling 298-421 ps; 1.35-2.15 mW for the twelve). In the clean-clone CI run of a124752 the bench's one-step search landed at 549-564 MHz (29.1, 52.9 and 97.7 ps at ff, tt and ss 125 C) and its low-current case was too short for the wider ring at -40 C (no figure): both mended in 73c4e2c. Cause: the former cell's output rises after one fight and falls after two (design review T1). Attempt 1, a shifter AC-coupled onto inverters at their trip point with cross-coupled keepers, read 2.0-9.6 ps at every corner and temperature end but stalled the ring at its lowest code at tt -40 C (design failures, entry 80); attempts 2 and 3 not made |
| ring_fmax | >= 630 MHz | 823.6 MHz | tt temp=-40 998.4, tt temp=125 1420, ss temp=-40 823.6, ss temp=125 1210, ff temp=-40 1258, ff temp=125 1693 | ring | extracted ring, DAC and bias schematic | met |
<!-- /results -->

### Earlier runs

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

Simulation time is budgeted like power (the architecture's bench table: a run on one core). Wall
minutes of each run in the CI run above (a124752: 62 runs of the loop's configuration, each
ngspice run on one thread; the tuning, model, phases and counter runs at nice 10, so that the
three loop runs and their curve runs keep whole cores while the niced runs share the rest), and
each bench's core-minutes: the CPU time of every process in the run's folders (ngspice, Icarus,
Python), summed, as sampled from /proc every 3 s by a script outside the project while the run
went on (not committed; the benches do not print their own yet, design review T5). The unit tests
and the ring's configuration ran before the sampling began (about 0.8 minutes of wall on all
cores). The whole run took 42.0 wall minutes against the architecture's 60 on 8 cores, and
264 sampled core-minutes (about 270 with the unsampled first minutes) against its 420.

| bench | budget a run | runs | minutes a run (wall) | core-minutes (the bench's runs together) | state |
|---|---|---|---|---|---|
| ring (signoff/ring.toml: DRC, LVS, extraction, then ring_fmax at the DAC's top code) | 5 | 6 (3 corners x 2 temperatures) | under a minute for the whole configuration | not sampled (under 1) | within budget |
| dco (tuning curves) | 10 | 6 (3 corners x 2 temperatures) | 28.9-29.7 at 125 C, 32.8-33.3 at -40 C | 44.5 (5.4-5.8 a run at 125 C, 9.1-9.4 at -40 C) | over budget (pending: dco_minutes); the hang guard is 90 |
| loop (transistor loop, its fit run, the model's eight curve runs on a second core beside the deck, the model's comparison) | 30 | 3 | tt 19.6, ss 17.9, ff 28.0 | 84.3 (tt 25.2, ss 20.2, ff 38.9) | within budget on wall; ff's two processes 38.9 core-minutes; the hang guard is 100 |
| model (two 27 C transistor runs for the calibration, the row run, four Icarus runs) | 10 | 9 (3 corners x 3 temperatures) | 29.5-32.9 | 66.0 (about 7.3 a run) | over budget (pending: model_minutes); the hang guard is 90 |
| phases (the dco level with the loop's loads on every line: four find transients and two spacing transients at 200 steps a cycle, 400 and 600 MHz) | 2 | 24 (12 samples x 2 corners) | 7.4-14.4 | 32.9 (about 1.4 a run) | over budget on wall, within it on core-minutes a run (pending: phases_minutes); the hang guard is 90 |
| counter (edge detector and counter at 400 MHz, 600 MHz and the ring's top code) | | 12 (3 corners x 2 temperatures x 2 supplies) | 3.6-8.1 | 12.8 | within the issue's 20 core-minutes; the hang guard is 90 |
| lvlshift (the level shifters on a mirror-fed ring at a low current, at 600 MHz and above the top code) | | 6 (3 corners x 2 temperatures) | 0.7-0.9 | 4.4 (three runs ended early, see signoff/pending) | the hang guard is 20 |
| logic (reset test and logic bench, Icarus) | 5 | 1 | 0.2 | 0.1 | within budget |
| estimator (Icarus against model/fit.py) | 5 | 1 | 0.3 | 0.2 | within budget |
| faults (dac_fine_weight: the model bench's bandwidth row at three corners on a patched copy; logic_gain_exponent: the logic bench's pytest; ring_twist_short: LVS of the patched layout) | | 3 | 7.5 for the loop's two, after the main run; under a minute for the ring's | 18.0 (dac_fine_weight) | |
| unit tests (pytest, on every core) | | 1 | 0.8 | not sampled (about 6) | |
| whole CI run | 60 wall, 420 core-minutes | 62 + 3 faults | 42.0 | 264 sampled (about 270) | within budget |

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
30-50 minutes (47.1 in the CI run above).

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

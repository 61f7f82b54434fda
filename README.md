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
signoff/ring.limits.toml) and the project's own counter row, with its figure from the clean-clone
run of `.ci/run` on commit 2d74943, 2026-12-22 (this machine, 8 cores, CI=true, empty HOME; the
ring's `signoff run` ended SIGNOFF PASS and the loop's SIGNOFF OPEN, its spec check in 42.4
minutes and its two faults in 7.1, the whole CI run in 50.8 minutes and 359 CPU minutes; unit
tests 482 passed, 4 listed misses). The ring core is drawn (layout/ring.py) and every transistor
bench simulates it extracted (capacitance only) beside the other cells' schematics: "extracted
ring" in the table. "schematic" means transistors with estimated wire loads and junction areas, no
layout; "model" means the real logic around real-number blocks fitted to the bench's own
transistor runs, which simulate the extracted ring too. signoff's own table calls every mixed run
"schematic", since the bias, DAC and shifters have no layout. A row that is not met or not built
yet stands in signoff/pending with its reason, and says so here.

The drawn ring passes DRC in the kit's KLayout deck and Magic's full rules and matches its
schematic in LVS. Since design review T2 its stages are twice as wide, drawn on the same floorplan,
and the DAC's unit current is 1.7 times the first: its twelve phase nodes extract to 6.88-7.24 fF,
and at the DAC's top code it runs at 823.7-1693.0 MHz over the six cases (ring_fmax, `signoff sim
signoff/ring.toml ring` on commit 7f9545f), 0.896-0.927 of the bare schematic ("Ring core
layout"). On it the tuning bench reads the top code 823.7 MHz and the least overlap 36.4 % at
ss -40 C, the lowest code 189.3 MHz at ff 125 C (commit 25ae934; the other four cases not run on
these cells). The results table below is the CI run's, on the first sizes (817.7-1583.4 MHz).

The loop on transistors (bench loop: every analog block as transistors with the drawn ring
extracted, the logic co-simulated in Icarus, from its reset codes 10 MHz below its own 600 MHz
word with half a period of phase error) reached and held lock at all three corners: 1.22 us at
tt, 1.40 us at ss, 1.18 us at ff from the preset; no time reversal at any corner. Power 4.98 mW at
tt. Reference spur -54.5 dBc at tt, -57.5 at ss, -48.4 at ff. In lock the twelve sampled lines'
spacing reads 0.39 % (tt), 0.51 % (ss) and 0.59 % (ff) of a phase step (loop.lock_spacing_pct,
no mismatch). From lock on, read by the loop bench's readers of commit 1d7ccd0 from the loop
waveforms of the clean-clone CI run of ecc8797 (its figures equal those above; extracted ring):
ls0's phase at the samplers' instant moves 0.119 steps rms and 0.675 peak to peak at tt, 0.081 and
0.299 at ss, 0.047 and 0.241 at ff (loop.lock_phase_rms_steps, loop.lock_phase_pp_steps; at tt it
holds within 0.10 steps for 54 cycles, then climbs 0.57 steps in the record's last 11); the pairs
ls[k], ls[k+6] stand on one side of vdd/2 for up to 107.6 ps at tt, 148.3 at ss and 75.7 at ff
(loop.pair_window_ps, at an edge just after the samplers' clock falls; 71-85, 103-128 and 45-57 ps
at edges 0.6 ns or more from fref's) against the architecture's 20 ps; the ADC clock's duty is
55.4 % at tt, 56.9 % at ss and 54.1 % at ff (loop.adc_duty_pct), over the architecture's 50 +- 5 %
at tt and ss (design review T1, T6; no limit row reads these).
The model from the same start agrees within 13.2 % at tt, 15.7 % at ss and 23.3 % at
ff (loop.model_err_pct; the model locks at 1.32, 1.18 and 1.04 us; signoff/pending). The model
bench, with the logic's own calibration at 27 C on transistor figures, locks 500 -> 550 MHz with
the estimate within 1.30-2.16 us and in fallback within 2.70-3.18 us at all six cases, with
bandwidth 1.49-1.53 MHz and peaking 0.93-0.97 dB. The phases bench under the kit's mismatch (12
samples a corner, fixed seeds): 3.30-7.40 % at 400 MHz and 2.79-6.56 % at 600 at tt, 5.93-11.18 %
and 3.83-7.50 % at ss, against 5 % (signoff/pending), read then on the lines' rising crossings.
The bench now reads the latches' boundaries, where ls[k] and ls[k+6] cross (design review T1):
2.59-2.98 % at 400 MHz and 2.08-3.05 % at 600 on tt samples 1-2, 2.85-5.76 % and 2.36-4.39 % on
ss samples 1-2, where the lines read 5.03-9.55 % and 4.12-6.83 % (extracted ring; "The
oscillator (dco): design notes", Phase spacing); the pair's largest same-side window reads
86-153 ps on those samples (window400_ps, window600_ps) against the level shifter's 20 ps. The
counter (redesigned for design review T3) counts right at 400 MHz, 600 MHz and the drawn ring's top code at every corner, both
temperature ends and both supply ends (counter_failures, 0 at all twelve cases). The logic bench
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
| range_low | <= 380 MHz | 181.1 MHz | tt temp=-40 47.48, tt temp=125 142.5, ss temp=-40 39.23, ss temp=125 114.6, ff temp=-40 62.47, ff temp=125 181.1 | dco | extracted ring, other cells schematic | met |
| range_high | >= 630 MHz | 817.6 MHz | tt temp=-40 977.7, tt temp=125 1333, ss temp=-40 817.6, ss temp=125 1137, ff temp=-40 1212, ff temp=125 1578 | dco | extracted ring, other cells schematic | met |
| band_overlap | >= 20 % | 32.05 % | tt temp=-40 36.85, tt temp=125 34, ss temp=-40 36.64, ss temp=125 32.05, ff temp=-40 36.9, ff temp=125 34.98 | dco | extracted ring, other cells schematic | met |
| lock_estimate | <= 2.5 us | 2.16 us | tt temp=-40 1.48, tt temp=125 1.3, ss temp=-40 1.5, ss temp=125 1.52, ff temp=-40 2.16, ff temp=125 1.58 | model | model | met |
| lock_fallback | <= 8 us | 3.18 us | tt temp=-40 3, tt temp=125 3.04, ss temp=-40 2.86, ss temp=125 3.02, ff temp=-40 3.18, ff temp=125 2.7 | model | model | met |
| bandwidth | >= 1.125 <= 1.875 MHz | 1.533 MHz | tt 1.533, ss 1.493, ff 1.489 | model | model | met |
| peaking | <= 2 dB | 0.9731 dB | tt 0.9731, ss 0.9276, ff 0.9685 | model | model | met |
| jitter | <= 15 ps rms | none |  | noise | estimate | pending: the noise bench (.noise, impulse sensitivity, quantization, fine-DAC step) is not built yet |
| jitter_stretch | <= 13 ps rms | none |  | noise | estimate | stretch: no figure, gates nothing |
| ref_spur | <= -35 dBc | -48.43 dBc | tt -54.46, ss -57.5, ff -48.43 | loop | extracted ring, other cells schematic | met |
| phase_spacing_400 | <= 5 % of a phase step, rms over the twelve phases | 11.18 % of a phase step, rms over the twelve phases | tt sample 1 5.67, tt sample 2 5.029, tt sample 3 5.355, tt sample 4 4.309, tt sample 5 6.174, tt sample 6 6.764, tt sample 7 3.295, tt sample 8 6.025, tt sample 9 7.292, tt sample 10 4.34, tt sample 11 7.403, tt sample 12 5.829, ss sample 1 9.554, ss sample 2 6.537, ss sample 3 7.867, ss sample 4 7.513, ss sample 5 9.46, ss sample 6 9.761, ss sample 7 5.929, ss sample 8 7.499, ss sample 9 11.18, ss sample 10 7.235, ss sample 11 10.52, ss sample 12 9.864 | phases | extracted ring, other cells schematic, mismatch | pending: the phases bench (model/phases.py: the dco level with the loop's loads on every sampled line and second output, the real phase converter, 200 steps a cycle over one reference period; 12 samples a corner from fixed seeds) reads 3.30-7.40 % at tt (9 of 12 samples over 5 %) and 5.93-11.18 % at ss (12 of 12 over 5 %, worst sample 9) in the clean-clone CI run of 2d74943 (the drawn ring extracted, other cells schematic; 3.27-7.66 and 4.98-11.66 % on the schematic ring in that of fee6636); with mismatch off 0.19 % at tt and 0.28 % at ss on the schematic ring (design review S3's 1 % met; the loop's locked spacing on the extracted ring 0.39-0.59 %). Cause: the level shifters' delay spread, 4.7-9.7 ps rms at tt and 8.1-15.9 ps at ss at 400 MHz against B3's 2 ps (their rising delay is 315-411 ps), and the ring's own 1.1-2.7 % (tt) and 1.5-3.3 % (ss) against its 1.5 % budget ("The oscillator (dco): design notes", Phase spacing; design review T1, T2); no attempt at the shifters' mismatch yet |
| phase_spacing_600 | <= 5 % of a phase step, rms over the twelve phases | 7.495 % of a phase step, rms over the twelve phases | tt sample 1 5.612, tt sample 2 4.119, tt sample 3 4.224, tt sample 4 3.997, tt sample 5 4.935, tt sample 6 5.438, tt sample 7 2.787, tt sample 8 4.95, tt sample 9 6.171, tt sample 10 3.569, tt sample 11 6.563, tt sample 12 5.567, ss sample 1 6.83, ss sample 2 4.645, ss sample 3 4.918, ss sample 4 5.414, ss sample 5 6.171, ss sample 6 6.884, ss sample 7 3.835, ss sample 8 5.527, ss sample 9 7.13, ss sample 10 4.694, ss sample 11 7.495, ss sample 12 7.241 | phases | extracted ring, other cells schematic, mismatch | pending: the same runs read 2.79-6.56 % at tt (5 of 12 samples over 5 %) and 3.83-7.50 % at ss (8 of 12 over 5 %) in the clean-clone CI run of 2d74943 (2.97-6.98 and 3.65-8.23 % in that of fee6636); mismatch off 0.37 % at tt, 0.41 % at ss on the schematic ring. Cause: the level shifters' delay spread 2.7-5.8 ps rms at tt and 3.9-7.2 ps at ss against B3's 2 ps (rising delay 235-282 ps), and the ring's own 0.9-2.4 % (tt) and 1.1-2.5 % (ss) against 1.5 % (design review T1, T2) |
| power | <= 22 mW | 4.978 mW | tt | loop | extracted ring, other cells schematic | met |
| lock_transistors_tt | <= 2 us | 1.22 us | tt | loop | extracted ring, other cells schematic | met |
| lock_transistors | <= 2 us | 1.4 us | tt 1.22, ss 1.4, ff 1.18 | loop | extracted ring, other cells schematic | met |
| model_agreement | <= 20 % | 23.29 % | tt 13.16, ss 15.71, ff 23.29 | loop | extracted ring, other cells schematic | pending: the loop bench runs the model from the transistors' start on a curve measured as the loop runs it (design review S6) and prints loop.model_err_pct: 15.8 % at tt, 21.7 % at ss and 34.3 % at ff in the clean-clone CI run of 32e93e7, the logic of the S1/S2 rebuild (15.8, 11.3 and 34.3 % in that of dcc279e; 19.7, 10.5 and 33.3 % in that of e928ebb with the earlier curve); at ss the new logic's run locks at 1.36 us on transistors and in the model alike (1.28 before), and the figure is one cycle's difference 0.18 us after the preset (model +2.27 MHz, transistors +4.57 MHz on a 10.6 MHz step), where the transistors' ring scatters least (0.5 %): not yet explained. The start frequencies now agree (model_start_err_pct -0.10, -0.03, +0.01 %) and the ff lock times with them (0.90 us transistors, 0.96 model, was 1.20); the ff figure is the per-cycle term in the first cycles after the realignment (model +8.3 MHz, transistors +5.9 MHz, on a 6.8 MHz step): the transistors' frequency answers the realignment's code step more slowly than the ring model's one time constant (the tuning bench's 27 C estimate), and single transistor cycles scatter by 9.3 % of the step at ff (start_scatter_pct; 6.1 % at tt, 0.5 % at ss), a floor of roughly 20-25 % under the largest per-cycle difference there; in the clean-clone CI run of fee6636 (cascoded DAC, taps on second outputs): 21.1 % at tt (model lock 1.72 us against 1.42 on transistors), 10.0 % at ss (1.42 against 1.36) and 21.9 % at ff (1.16 against 1.38), start frequencies within -0.01, -0.01 and +0.30 %, the transistors' cycles scattering by 3.1, 2.1 and 5.7 % of the step; on the drawn ring, extracted, with the redesigned counter (clean-clone CI run of 2d74943): 13.2 % at tt (model lock 1.32 us against 1.22 on transistors), 15.7 % at ss (1.18 against 1.40) and 23.3 % at ff (1.04 against 1.18), start frequencies within -0.01, -0.01 and +0.29 %, the transistors' cycles scattering by 3.8, 2.2 and 5.7 % of the step |
| lock_estimate_stretch | <= 1.5 us | 1.48 us | tt temp=-40 1.48, tt temp=125 1.3 | model | model | stretch: met, gates nothing |
| logic_bench | <= 0  | 0 | tt | logic | RTL (Icarus) | met |
| logic_reset | <= 0  | 0 | tt | logic | RTL (Icarus) | met |
| estimator_bench | <= 0  | 0 | tt | estimator | RTL (Icarus) | met |
| estimator_error | <= 1 fine LSB | 0.4999 fine LSB | tt | estimator | RTL (Icarus) | met |
| flow_violations | <= 0  | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow of the logic is not built yet |
| flow_setup | >= 0 ns | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow is not built yet; the synthesis-only check of the half-period path (make o5, design review S2) meets it with 2.437 ns at ss_100C_1v60, but the count's capture misses its flops' setup by 0.087 ns (o5_half_period) |
| flow_hold | >= 0 ns | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow is not built yet |
| counter_failures | <= 0  | 0 | tt temp=-40 vdd=1.71 0, tt temp=-40 vdd=1.89 0, tt temp=125 vdd=1.71 0, tt temp=125 vdd=1.89 0, ss temp=-40 vdd=1.71 0, ss temp=-40 vdd=1.89 0, ss temp=125 vdd=1.71 0, ss temp=125 vdd=1.89 0, ff temp=-40 vdd=1.71 0, ff temp=-40 vdd=1.89 0, ff temp=125 vdd=1.71 0, ff temp=125 vdd=1.89 0 | counter | schematic | met |
| ring_fmax | >= 630 MHz | 817.7 MHz | tt temp=-40 977.8, tt temp=125 1337, ss temp=-40 817.7, ss temp=125 1141, ff temp=-40 1212, ff temp=125 1583 | ring | extracted ring, DAC and bias schematic | met |
<!-- /results -->

### Earlier runs

The clean-clone run of d11986a, the first on the drawn ring, ended SIGNOFF FAIL on one window of
the model bench's row run at ff 125 C, whose first edge straddled its td (design failures, entry
78); its other figures equal the run above to the printed digit but the counter's, which it did not
yet run, and the loop's at tt and ff, which ran the former counter (lock 1.24 and 1.34 us, model
agreement 12.9 and 23.2 %). The clean-clone run of fee6636 (schematic ring with 3 fF a node, the
former counter) is the one that the pending list's older figures name; it took 644 CPU minutes in
95.7 wall minutes, against 359 in 50.8 here, with the same time points and iterations in its loops
(ff: 93 003 points against 94 360): its runs went about half as fast, for a reason not
established. The CI run of b31ec17 ended SIGNOFF FAIL on one window's edge 2.6 ps before its td in
the model bench at ss 125 C (entry 76).

## Bench minutes

Simulation time is budgeted like power (the architecture's bench table: a run on one core). Wall
minutes of each run in the CI run above (2d74943: 55 runs of the loop's configuration, 34 started
at once on eight cores, each ngspice run on one thread; the tuning, model, phases and counter runs
at nice 10, so that the three loop runs and their curve runs keep whole cores while about thirty
niced runs share the rest). The whole run took 359 CPU minutes in 50.8 wall minutes, against the
architecture's 60 on 8 cores and its 420 core-minutes; the ring's configuration takes under a
minute before it. The clean-clone run of ecc8797 (this page, the review table and the table's
writer changed after 2d74943) gave every figure equal to the printed digit in 40.4 wall minutes and
270 CPU minutes (a run: loop 18.2-27.1, dco 26.8-31.3, model 27.3-30.9, phases 7.2-14.5, counter
2.8-6.8 minutes), so the same work moves by a fifth or more between runs on this machine. Each
bench's own core-minutes are not printed yet (design review T5).

| bench | budget a run | runs | minutes a run | state |
|---|---|---|---|---|
| ring (signoff/ring.toml: DRC, LVS, extraction, then ring_fmax at the DAC's top code) | 5 | 6 (3 corners x 2 temperatures) | 0.3-0.5 wall, the whole configuration 0.6 | within budget |
| dco (tuning curves) | 10 | 6 (3 corners x 2 temperatures) | 37.7-38.1 wall at 125 C (75 000-80 600 points), 41.7-42.3 at -40 C (100 steps a period, 137 500-139 300 points) | over budget (pending: dco_minutes); the hang guard is 90 |
| loop (transistor loop, its fit run, the model's eight curve runs on a second core beside the deck, the model's comparison) | 30 | 3 | tt 29.9, ss 28.7, ff 42.4 (the loop deck alone 29.1, 28.0 and 41.6 minutes of ngspice) | ff over budget (pending: loop_minutes); the hang guard is 100 |
| model (two 27 C transistor runs for the calibration, the row run, four Icarus runs) | 10 | 9 (3 corners x 3 temperatures) | 38.2-41.8 wall | over budget (pending: model_minutes); the hang guard is 90 |
| counter (edge detector and counter at 400 MHz, 600 MHz and the ring's top code) | | 12 (3 corners x 2 temperatures x 2 supplies) | 3.6-10.7 wall, about 1 on a free core (12.4 core-minutes for the twelve) | within the issue's 20 core-minutes; the hang guard is 90 |
| logic (reset test and logic bench, Icarus) | 5 | 1 | 0.2 | within budget |
| estimator (Icarus against model/fit.py) | 5 | 1 | 0.3 | within budget |
| phases (the dco level with the loop's loads on every line: four find transients and two spacing transients at 200 steps a cycle, 400 and 600 MHz) | 2 | 24 (12 samples x 2 corners) | 10.7-20.2 wall; 1.9-2.7 on a free core in earlier runs (112-161 s) | over budget (pending: phases_minutes); the hang guard is 90 |
| faults (dac_fine_weight: the model bench's bandwidth row at three corners on a patched copy; logic_gain_exponent: the logic bench's pytest; ring_twist_short: LVS of the patched layout) | | 3 | 7.1 for the loop's two, after the main run; under a minute for the ring's | |
| unit tests (pytest, on every core) | | 1 | 0.7 | |

## Commands

    make          # 0.4 minutes (this machine, 8 cores, uses one): the IP on its models at tt 27 C, FCW 10 -> 11 with and without the estimate
    make test     # unit tests, the ring's layout, then `signoff run` whole on signoff/ring.toml and signoff/bamtune.toml, then the pending list (what CI runs)
    make layout   # the drawn ring core, build/layout/ring.gds (klayout.db script; `make layout-png` redraws doc/plots/ring_layout.png)
    make loop     # sets itself up, runs `signoff sim signoff/bamtune.toml loop --corner tt`, prints its figures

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
| benches/ | ngspice block benches, ring_fmax.sp (the drawn ring's top code, signoff/ring.toml), the dco tuning bench body, the loop bench and its curve runs' body (loop.sp, loop_curve.sp, both written by benches/gen_loop.py) |
| rtl/ | the logic (phase_detect, loop_filter, code_map, tcpc, calib and cal_fit: the calibration and its fit, sequencer, lock_detect, regs) and its d_cosim wrapper |
| tb/ | self-checking Icarus benches of the logic: the logic bench (tb_logic) and reset test (run_logic.py), the estimator bench (tb_estimator, run_estimator.py), and the block benches of tcpc, code_map, the wrapper |
| model/ | run.py (the benches signoff runs: dco, loop, model), demo.py (what `make` runs: the IP on its models), model_bench.py (the model bench), agreement.py (the loop's model agreement), the real-number models rnm_ring_dac, rnm_pc, rnm_edge_det, rnm_counter and their benches tb_model, tb_agree; measure.py, loop.py (z-domain loop), fit.py (the rational fit, the logic's fit bit for bit, the estimate, the gain trim), dco.py, l1_sweep.py, plots.py and model_plots.py (the plots) |
| flow/sta/ | the O5 timing check of the half-period path; the fit unit alone (make cal_fit) and the whole logic, synthesis and OpenSTA only |
| signoff/ | the configurations (bamtune.toml, and ring.toml for the drawn ring), the locked limits copies, the pending list |
| tests/ | pytest unit tests; cases/, fixtures/, faults/ |
| doc/ | design notes (design.md, dco.md, pd.md, model.md, layout.md), the design review table (design_review.rst), design failures (failures.md), plots/ |

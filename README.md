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
 fref 50 MHz ─┬────────────────────► edge_det ── refref ──► counter (6 b on ls0) ── cnt[5:0] ─┐
              │                         └────── tcheck ───────────────────────────────────────┤
              └──► pc: 12 x sa_latch ◄── ls[11:0] ─────────────────── pl[11:0] ───────────────┤
                                          ▲                                                    ▼
                                          │             logic (SystemVerilog, fref domain)
  bias ─vbp─RC─► dac ── vring ──► ring ───┴─► 12 x lvlshift   phase_detect → loop_filter → code_map
  (beta mult.,   (63 bands: 7 x 8     (6 pseudo-diff stages,    tcpc (estimate, gain trim)
   res_high_po)   unary + 1,2,4;      phase couplers)          sequencer · lock_detect · regs
                  8 b fine)      lsc0 (ls[0]'s copy) ──► outbuf ──► clk_adc       │
                    └──── u[6:0], cb[2:0], fine[7:0] (registered on fref rising) ◄───┘
```

## Results

Every row of the locked limits (signoff/bamtune.limits.toml), with its figure from the clean-clone
run of `.ci/run` on commit e928ebb, 2026-12-21 (this machine, 8 cores; `signoff run` ended
SIGNOFF OPEN after 70 minutes, the whole CI run in about 72 minutes). "schematic" means transistors with estimated
wire loads and junction areas, no layout; nothing is extracted yet; "model" means the real logic
around real-number blocks fitted to the bench's own transistor runs. A row that is not met or not
built yet stands in signoff/pending with its reason, and says so here. (An earlier attempt of this
run, stopped in its first minutes to change the run order, left its sign-off process running for
about twenty minutes on the same run folders, where its runs failed; the figures below are this
run's own and agree with the runs made before CI.)

The loop on transistors (bench loop: every analog block as transistors, the logic co-simulated in
Icarus, from its reset codes 10 MHz below its own 600 MHz word with half a period of phase error)
reached and held lock at all three corners: 1.52 us at tt, 1.28 us at ss, 0.90 us at ff from the
preset; no time reversal at any corner. Power 4.80 mW at tt (4.59 ss, 5.17 ff), the eleven
shifters' second outputs now loaded like the ADC clock's (R4, R3). Reference spur -51.3 dBc at tt,
-60.4 at ss, -57.7 at ff. The model from the same start agrees within 19.7 % at tt, 10.5 % at ss and
33.3 % at ff (loop.model_err_pct). The model bench, with the logic's own calibration at 27 C on
transistor figures (6-7 points from about 790 down to 290-300 MHz) and the gain trim's quarter drift
factor (design failure 54), locks 500 -> 550 MHz with the estimate within 0.48-2.10 us and in
fallback within 2.68-3.44 us at all six cases, with bandwidth 1.38-1.54 MHz, peaking 0.91-1.08 dB
and g K/K_nom 0.95-1.03. The tuning bench: lowest code 35.8-167.2 MHz, top code 745.3-1487.7 MHz,
least overlap 26.9 % (ss -40 C). The logic bench (calibration, every change between FCW 8 and 12,
wake-up, five calibrations that must fail) has no failure, and the estimator holds the logic's fit
and estimate within 0.4999 LSB of its Python reference.

Plots (small PNGs, by model/plots.py and model/model_plots.py, each naming its run):
docs/plots/curves_ci-e928ebb.png (tuning curves of the six cases), docs/plots/lock_tt-ci-e928ebb.png
(the transistor loop's lock at tt) and docs/plots/fit_tt-ci-e928ebb.png (the loop's fit run), from
this CI run (schematic); docs/model_lock.png and docs/model_transfer.png (model, an earlier model
bench run named in docs/model.md).

<!-- results: written by model/results_table.py from the run's spec/values.csv and signoff/pending; the run is named in the text above the table -->
| row | limit | figure now (worst) | where | run | kind | state |
|---|---|---|---|---|---|---|
| range_low | <= 380 MHz | 167.2 MHz | tt temp=-40 43.22, tt temp=125 131.8, ss temp=-40 35.79, ss temp=125 106, ff temp=-40 56.82, ff temp=125 167.2 | dco | schematic | met |
| range_high | >= 630 MHz | 745.3 MHz | tt temp=-40 896.6, tt temp=125 1249, ss temp=-40 745.3, ss temp=125 1065, ff temp=-40 1119, ff temp=125 1488 | dco | schematic | met |
| band_overlap | >= 20 % | 26.94 % | tt temp=-40 28.82, tt temp=125 31.3, ss temp=-40 26.94, ss temp=125 34.62, ff temp=-40 31.93, ff temp=125 35.48 | dco | schematic | met |
| lock_estimate | <= 2.5 us | 2.1 us | tt temp=-40 1.5, tt temp=125 1.46, ss temp=-40 1.44, ss temp=125 1.42, ff temp=-40 2.1, ff temp=125 1.46 | model | model | met |
| lock_fallback | <= 8 us | 3.44 us | tt temp=-40 3.04, tt temp=125 3.08, ss temp=-40 2.98, ss temp=125 2.98, ff temp=-40 2.68, ff temp=125 3.44 | model | model | met |
| bandwidth | >= 1.125 <= 1.875 MHz | 1.51 MHz | tt 1.51, ss 1.415, ff 1.411 | model | model | met |
| peaking | <= 2 dB | 1.027 dB | tt 0.9134, ss 1.027, ff 0.9945 | model | model | met |
| jitter | <= 15 ps rms | none |  | noise | estimate | pending: the noise bench (.noise, impulse sensitivity, quantization, fine-DAC step) is not built yet |
| jitter_stretch | <= 13 ps rms | none |  | noise | estimate | stretch: no figure, gates nothing |
| ref_spur | <= -35 dBc | -51.26 dBc | tt -51.26, ss -60.44, ff -57.68 | loop | schematic | met |
| phase_spacing_400 | <= 5 % of a phase step, rms over the twelve phases | none |  | phases | schematic, mismatch | pending: the phases bench (ring, couplers, level shifters under mismatch) is not built yet |
| phase_spacing_600 | <= 5 % of a phase step, rms over the twelve phases | none |  | phases | schematic, mismatch | pending: the phases bench is not built yet |
| power | <= 22 mW | 4.804 mW | tt | loop | schematic | met |
| lock_transistors_tt | <= 2 us | 1.52 us | tt | loop | schematic | met |
| lock_transistors | <= 2 us | 1.52 us | tt 1.52, ss 1.28, ff 0.9001 | loop | schematic | met |
| model_agreement | <= 20 % | 33.34 % | tt 19.73, ss 10.52, ff 33.34 | loop | schematic | pending: the loop bench runs the model from the transistors' start and prints loop.model_err_pct: 19.07 % at tt in a loop run of this tree before CI (model/agreement.py); on the cd00ef5 CI run's waveforms, offline with the logic of that time, 17.3 % at tt, 18.9 % at ss and 23.5 % at ff, the ff gap in the first cycle after the realignment (a 61 LSB fine step: the model -1.7 MHz, the transistors -3.7 MHz; the DAC's step response at ff -40 C is not in the ring model's one time constant) |
| lock_estimate_stretch | <= 1.5 us | 1.5 us | tt temp=-40 1.5, tt temp=125 1.46 | model | model | stretch: not met, gates nothing |
| logic_bench | <= 0  | 0 | tt | logic | RTL (Icarus) | met |
| logic_reset | <= 0  | 0 | tt | logic | RTL (Icarus) | met |
| estimator_bench | <= 0  | 0 | tt | estimator | RTL (Icarus) | met |
| estimator_error | <= 1 fine LSB | 0.4999 fine LSB | tt | estimator | RTL (Icarus) | met |
| flow_violations | <= 0  | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow of the logic is not built yet |
| flow_setup | >= 0 ns | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow is not built yet; the O5 synthesis-only check misses the half-period path by 2.482 ns at ss_100C_1v60 |
| flow_hold | >= 0 ns | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow is not built yet |
<!-- /results -->

## Bench minutes

Simulation time is budgeted like power (the architecture's bench table: a run on one core). Minutes
of each run in the CI run above (all twenty runs started at once on eight cores, each ngspice run on
one thread, the tuning and model runs at nice 10 so that the three loop runs keep whole cores):

| bench | budget a run | runs | minutes a run | state |
|---|---|---|---|---|
| dco (tuning curves) | 10 | 6 (3 corners x 2 temperatures) | 38-41 wall at nice 10 beside the loops (about a third of a core each at first); 6.9-13.6 in the cd00ef5 CI run with ten runs on eight cores | over budget at ff -40 C there (pending: dco_minutes) |
| loop (transistor loop, its fit run and the agreement's tuning run) | 30 | 3 | tt 50.7, ss 49.3, ff 68.9 (each on about a whole core) | over budget (pending: loop_minutes) |
| model (two 27 C transistor runs for the calibration, the row run, four Icarus runs) | 10 | 9 (3 corners x 3 temperatures) | 37-41 wall at nice 10; 10.2-13.0 two at a time before CI | over budget (pending: model_minutes) |
| logic (reset test and logic bench, Icarus) | 5 | 1 | under 1 | within budget |
| estimator (Icarus against model/fit.py) | 5 | 1 | under 1 | within budget |
| unit tests (pytest, on every core) | | 1 | 0.9 | |


## Commands

    make          # sets itself up, builds the logic for d_cosim, runs the transistor loop at tt, prints its figures
    make test     # unit tests, then `signoff run signoff/bamtune.toml` whole, then the pending list (what CI runs)

Other targets: `make o5` (synthesis and OpenSTA of the falling-to-rising filter path at
ss_100C_1v60), `make sweeps` (the L1 sweep of fref across both ls0 edges), `make lock` (compares the
project's copy of the locked limits).

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), and
ngspice 45 with d_cosim, Icarus Verilog, Yosys and OpenSTA. `signoff run` prints a verdict as its
last line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints after each run.

## Where things are

| folder | what |
|---|---|
| analog/ | one hand-written SPICE leaf cell a file (bias, dac, ring, lvlshift, ocload, edge_det, counter, sa_latch, pc_clkdrv, outbuf, tapload) and the levels dco, pc, bamtune_analog |
| benches/ | ngspice block benches, the dco tuning bench body, the loop bench (written by benches/gen_loop.py) |
| rtl/ | the logic (phase_detect, loop_filter, code_map, tcpc, calib and cal_fit: the calibration and its fit, sequencer, lock_detect, regs) and its d_cosim wrapper |
| tb/ | self-checking Icarus benches of the logic: the logic bench (tb_logic) and reset test (run_logic.py), the estimator bench (tb_estimator, run_estimator.py), and the block benches of tcpc, code_map, the wrapper |
| model/ | run.py (the benches signoff runs: dco, loop, model), model_bench.py (the model bench), agreement.py (the loop's model agreement), the real-number models rnm_ring_dac, rnm_pc, rnm_edge_det, rnm_counter and their benches tb_model, tb_agree; measure.py, loop.py (z-domain loop), fit.py (the rational fit, the logic's fit bit for bit, the estimate, the gain trim), dco.py, l1_sweep.py, plots.py and model_plots.py (the plots) |
| flow/sta/ | the O5 timing check of the half-period path; the fit unit alone (make cal_fit) and the whole logic, synthesis and OpenSTA only |
| signoff/ | the configuration, the locked limits copy, the pending list |
| tests/ | pytest unit tests; cases/, fixtures/, faults/ |
| docs/ | design notes (design.md, dco.md, pd.md, model.md), the review table (review.md), design failures (failures.md), plots/ |

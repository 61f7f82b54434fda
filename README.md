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

Every row of the locked limits (signoff/bamtune.limits.toml), with its figure from the clean-clone
run of `.ci/run` on commit 32e93e7, 2026-12-21 (this machine, 8 cores, CI=true, empty HOME;
`signoff run` ended SIGNOFF OPEN, its spec check in 67.5 minutes and its two faults in 12.5, the
whole CI run in 82 minutes; unit tests 378 passed, 2 listed misses). "schematic" means transistors with estimated wire loads and junction areas,
no layout; nothing is extracted yet; "model" means the real logic around real-number blocks fitted
to the bench's own transistor runs. A row that is not met or not built yet stands in
signoff/pending with its reason, and says so here.

The loop on transistors (bench loop: every analog block as transistors, the logic co-simulated in
Icarus, from its reset codes 10 MHz below its own 600 MHz word with half a period of phase error)
reached and held lock at all three corners: 1.52 us at tt, 1.36 us at ss, 0.90 us at ff from the
preset (1.52, 1.28 and 0.90 on dcc279e, before the logic's S1/S2 rebuild); no time reversal at any
corner. Power 4.80 mW at tt. Reference spur -51.3 dBc at tt, -60.7 at ss, -57.7 at ff. The model
from the same start, its curve measured on the loop's own analog level at each code from its DC
point (design review S6), agrees within 15.8 % at tt, 21.7 % at ss (11.3 on dcc279e) and 34.3 % at
ff (loop.model_err_pct); the two runs' start frequencies agree within 0.10 % at every corner, and
the ss and ff figures each come from one cycle's difference in the first cycles after the preset
(signoff/pending). The model bench, with the logic's own calibration at 27 C on transistor
figures (6-7 points from about 790 down to 290-300 MHz) and the gain trim's quarter drift factor
(design failure 54), locks 500 -> 550 MHz with the estimate within 1.38-2.18 us and in fallback
within 2.82-3.38 us at all six cases, with bandwidth 1.40-1.51 MHz and peaking 0.93-1.05 dB (1.42-2.10,
2.68-3.44, 1.41-1.51 MHz and 0.91-1.03 dB on dcc279e). The
tuning bench: lowest code 35.8-167.2 MHz, top code 745.3-1487.7 MHz, least overlap 26.9 % (ss
-40 C). The logic bench (calibration, every change between FCW 8 and 12, wake-up, five
calibrations that must fail, old counts below the counter's range, count jumps of +-10) has no
failure, and the
estimator holds the logic's fit and estimate within 0.4999 LSB of its Python reference. Both
faults are caught: the gain trim's exponent sign by the logic bench, the fine DAC's ladder one
place up by the model bench's bandwidth at every corner (3.47-3.56 MHz against 1.125-1.875).

The logic, synthesised alone (`make -C flow/sta full` on commit d9c1d44: yosys onto
sky130_fd_sc_hd, OpenSTA at ss_100C_1v60 with a 5 % derate, no wires, not the stock flow): 345 056
um2 against the architecture's 250 000 (tcpc 110 277 and its terms unit 39 851, cal_fit 79 874, the
filter 67 703, calib 19 273, the rest 28 078), worst full-cycle slack -1.966 ns against +2 ns,
half-period +2.429 ns; `make o5` (the filter's half-period path alone) +2.437 ns; the count's
capture at its 9.7 ns arrival -0.087 ns. Area and full cycle are open (signoff/pending:
logic_budget, o5_half_period). The estimate's terms are computed serially when the fit or the
locked word change (43 cycles), so a control-word change needs FCW and FC_OUT alone and presets at
its seventh edge, as before, once a lock snapshot exists (design review S1).

Plots (small PNGs, by model/plots.py and model/model_plots.py, each naming its run):
doc/plots/curves_ci-e928ebb.png (tuning curves of the six cases), doc/plots/lock_tt-ci-e928ebb.png
(the transistor loop's lock at tt) and doc/plots/fit_tt-ci-e928ebb.png (the loop's fit run), from
the clean-clone CI run of e928ebb (schematic), whose tuning runs had this run's circuits and gave the
same figures to the printed digit; its loop ran the logic before the S1/S2 rebuild (its lock at tt,
1.52 us, is this run's too); doc/model_lock.png and doc/model_transfer.png (model, an earlier model
bench run named in doc/model.md).

<!-- results: written by model/results_table.py from the run's spec/values.csv and signoff/pending; the run is named in the text above the table -->
| row | limit | figure now (worst) | where | run | kind | state |
|---|---|---|---|---|---|---|
| range_low | <= 380 MHz | 167.2 MHz | tt temp=-40 43.22, tt temp=125 131.8, ss temp=-40 35.79, ss temp=125 106, ff temp=-40 56.82, ff temp=125 167.2 | dco | schematic | met |
| range_high | >= 630 MHz | 745.3 MHz | tt temp=-40 896.6, tt temp=125 1249, ss temp=-40 745.3, ss temp=125 1065, ff temp=-40 1119, ff temp=125 1488 | dco | schematic | met |
| band_overlap | >= 20 % | 26.94 % | tt temp=-40 28.82, tt temp=125 31.3, ss temp=-40 26.94, ss temp=125 34.62, ff temp=-40 31.93, ff temp=125 35.48 | dco | schematic | met |
| lock_estimate | <= 2.5 us | 2.18 us | tt temp=-40 1.98, tt temp=125 1.38, ss temp=-40 1.56, ss temp=125 1.5, ff temp=-40 2.18, ff temp=125 1.4 | model | model | met |
| lock_fallback | <= 8 us | 3.38 us | tt temp=-40 3.16, tt temp=125 3.38, ss temp=-40 2.98, ss temp=125 2.98, ff temp=-40 2.9, ff temp=125 2.82 | model | model | met |
| bandwidth | >= 1.125 <= 1.875 MHz | 1.511 MHz | tt 1.511, ss 1.458, ff 1.403 | model | model | met |
| peaking | <= 2 dB | 1.054 dB | tt 0.9272, ss 1.054, ff 0.9908 | model | model | met |
| jitter | <= 15 ps rms | none |  | noise | estimate | pending: the noise bench (.noise, impulse sensitivity, quantization, fine-DAC step) is not built yet |
| jitter_stretch | <= 13 ps rms | none |  | noise | estimate | stretch: no figure, gates nothing |
| ref_spur | <= -35 dBc | -51.26 dBc | tt -51.26, ss -60.74, ff -57.68 | loop | schematic | met |
| phase_spacing_400 | <= 5 % of a phase step, rms over the twelve phases | none |  | phases | schematic, mismatch | pending: the phases bench (ring, couplers, level shifters under mismatch) is not built yet |
| phase_spacing_600 | <= 5 % of a phase step, rms over the twelve phases | none |  | phases | schematic, mismatch | pending: the phases bench is not built yet |
| power | <= 22 mW | 4.804 mW | tt | loop | schematic | met |
| lock_transistors_tt | <= 2 us | 1.52 us | tt | loop | schematic | met |
| lock_transistors | <= 2 us | 1.52 us | tt 1.52, ss 1.36, ff 0.9001 | loop | schematic | met |
| model_agreement | <= 20 % | 34.28 % | tt 15.78, ss 21.72, ff 34.28 | loop | schematic | pending: the loop bench runs the model from the transistors' start on a curve measured as the loop runs it (design review S6) and prints loop.model_err_pct: 15.8 % at tt, 21.7 % at ss and 34.3 % at ff in the clean-clone CI run of 32e93e7, the logic of the S1/S2 rebuild (15.8, 11.3 and 34.3 % in that of dcc279e; 19.7, 10.5 and 33.3 % in that of e928ebb with the earlier curve); at ss the new logic's run locks at 1.36 us on transistors and in the model alike (1.28 before), and the figure is one cycle's difference 0.18 us after the preset (model +2.27 MHz, transistors +4.57 MHz on a 10.6 MHz step), where the transistors' ring scatters least (0.5 %): not yet explained. The start frequencies now agree (model_start_err_pct -0.10, -0.03, +0.01 %) and the ff lock times with them (0.90 us transistors, 0.96 model, was 1.20); the ff figure is the per-cycle term in the first cycles after the realignment (model +8.3 MHz, transistors +5.9 MHz, on a 6.8 MHz step): the transistors' frequency answers the realignment's code step more slowly than the ring model's one time constant (the tuning bench's 27 C estimate), and single transistor cycles scatter by 9.3 % of the step at ff (start_scatter_pct; 6.1 % at tt, 0.5 % at ss), a floor of roughly 20-25 % under the largest per-cycle difference there |
| lock_estimate_stretch | <= 1.5 us | 1.98 us | tt temp=-40 1.98, tt temp=125 1.38 | model | model | stretch: not met, gates nothing |
| logic_bench | <= 0  | 0 | tt | logic | RTL (Icarus) | met |
| logic_reset | <= 0  | 0 | tt | logic | RTL (Icarus) | met |
| estimator_bench | <= 0  | 0 | tt | estimator | RTL (Icarus) | met |
| estimator_error | <= 1 fine LSB | 0.4999 fine LSB | tt | estimator | RTL (Icarus) | met |
| flow_violations | <= 0  | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow of the logic is not built yet |
| flow_setup | >= 0 ns | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow is not built yet; the synthesis-only check of the half-period path (make o5, design review S2) meets it with 2.437 ns at ss_100C_1v60, but the count's capture misses its flops' setup by 0.087 ns (o5_half_period) |
| flow_hold | >= 0 ns | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow is not built yet |
<!-- /results -->

### The clean-clone CI run of 488162f (after the oscillator, phase-line and bias changes)

The table above is the 32e93e7 design's. The cascoded DAC, the 800 U bias diode, the 2 Mohm vbp
filter, the taps on the shifters' second outputs and the phases bench came after it; the
clean-clone `.ci/run` of 488162f (2026-12-21, 8 cores, CI=true, empty HOME) did not pass: the
tuning bench at ff -40 C found no operating point for its run 3 (band 9; design failures, entry
73) and the loop at ff -40 C's first curve run hung in ngspice's transient operating point, and
one phases run was killed for memory (entry 72). Its figures, schematic, from that run:

| figure | tt | ss | ff |
|---|---|---|---|
| top code (tuning bench) | 1023.8 MHz at -40 C, 1385.9 at 125 C | 855.7 at -40 C, 1180.5 at 125 C | 1643.3 at 125 C (-40 C: no value) |
| lowest code | 49.6 at -40 C, 148.4 at 125 C | 40.9, 119.2 | 188.6 at 125 C |
| least band overlap | 36.8 % at -40 C, 34.4 % at 125 C | 36.4 %, 33.1 % | 34.1 % at 125 C |
| lock on transistors (loop) | 1.42 us | 1.36 us | 1.38 us |
| reference spur | -53.1 dBc | -60.9 dBc | -47.9 dBc |
| power | 4.96 mW | 4.79 mW | 5.31 mW |
| sampled lines' spacing in lock | 0.31 % | 0.37 % | 0.49 % |
| model agreement | 21.1 % | 10.0 % | no value (curve run) |
| phases err400 / err600, 12 samples | 3.27-7.66 / 2.97-6.98 % (11 read) | 4.98-11.66 / 3.65-8.23 % (11 read) | |

## Bench minutes

Simulation time is budgeted like power (the architecture's bench table: a run on one core). Minutes
of each run in the CI run above (all twenty runs started at once on eight cores, each ngspice run on
one thread, the tuning and model runs at nice 10 so that the three loop runs and their curve runs
keep whole cores):

| bench | budget a run | runs | minutes a run | state |
|---|---|---|---|---|
| dco (tuning curves) | 10 | 6 (3 corners x 2 temperatures) | 52.8-54.9 wall at nice 10 beside the loops (a fraction of a core each at first); 6.9-13.6 in the cd00ef5 CI run with ten runs on eight cores | over budget at ff -40 C there (pending: dco_minutes) |
| loop (transistor loop, its fit run, the model's eight curve runs on a second core beside the deck, the model's comparison) | 30 | 3 | tt 51.5, ss 46.2, ff 67.5 (47.1, 42.7, 61.1 on dcc279e, before the logic's rebuild) | over budget (pending: loop_minutes) |
| model (two 27 C transistor runs for the calibration, the row run, four Icarus runs) | 10 | 9 (3 corners x 3 temperatures) | 51.6-57.5 wall at nice 10; 10.2-13.0 two at a time before the e928ebb CI run | over budget (pending: model_minutes) |
| logic (reset test and logic bench, Icarus) | 5 | 1 | 0.5 | within budget |
| estimator (Icarus against model/fit.py) | 5 | 1 | 0.8 | within budget |
| phases (the dco level with the loop's loads on every line: four find transients and two spacing transients at 200 steps a cycle, 400 and 600 MHz; not yet in a CI run) | 2 | 24 (12 samples x 2 corners), and 2 without mismatch while designing | 1.9-2.7 (112-161 s, `signoff sim ... phases -j 2` on a shared machine); 24 runs about 58 core-minutes | over budget (pending: phases_minutes) |
| faults (dac_fine_weight: the model bench's bandwidth row at three corners on a patched copy; logic_gain_exponent: the logic bench's pytest) | | 2 | 12.5 for both, after the main run | |
| unit tests (pytest, on every core) | | 1 | 1.5 | |

## Commands

    make          # 0.4 minutes (this machine, 8 cores, uses one): the IP on its models at tt 27 C, FCW 10 -> 11 with and without the estimate
    make test     # unit tests, then `signoff run signoff/bamtune.toml` whole, then the pending list (what CI runs)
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
doc/crossings.md), `python3 model/noise.py --run` (.noise of the DAC's current at the 600 MHz
code with the bias, referred to output jitter through the loop: bias_node_ps and dac_bias_ps, tt,
outside CI, under a minute), `make lock` (compares the project's copy of the locked limits).

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), and
ngspice 45 with d_cosim, Icarus Verilog, Yosys and OpenSTA. `signoff run` prints a verdict as its
last line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which CI prints after each run.

## Where things are

| folder | what |
|---|---|
| analog/ | one hand-written SPICE leaf cell a file (bias, dac, ring, lvlshift, ocload, edge_det, counter, sa_latch, pc_clkdrv, outbuf, tapload) and the levels dco, pc, bamtune_analog |
| benches/ | ngspice block benches, the dco tuning bench body, the loop bench and its curve runs' body (loop.sp, loop_curve.sp, both written by benches/gen_loop.py) |
| rtl/ | the logic (phase_detect, loop_filter, code_map, tcpc, calib and cal_fit: the calibration and its fit, sequencer, lock_detect, regs) and its d_cosim wrapper |
| tb/ | self-checking Icarus benches of the logic: the logic bench (tb_logic) and reset test (run_logic.py), the estimator bench (tb_estimator, run_estimator.py), and the block benches of tcpc, code_map, the wrapper |
| model/ | run.py (the benches signoff runs: dco, loop, model), demo.py (what `make` runs: the IP on its models), model_bench.py (the model bench), agreement.py (the loop's model agreement), the real-number models rnm_ring_dac, rnm_pc, rnm_edge_det, rnm_counter and their benches tb_model, tb_agree; measure.py, loop.py (z-domain loop), fit.py (the rational fit, the logic's fit bit for bit, the estimate, the gain trim), dco.py, l1_sweep.py, plots.py and model_plots.py (the plots) |
| flow/sta/ | the O5 timing check of the half-period path; the fit unit alone (make cal_fit) and the whole logic, synthesis and OpenSTA only |
| signoff/ | the configuration, the locked limits copy, the pending list |
| tests/ | pytest unit tests; cases/, fixtures/, faults/ |
| doc/ | design notes (design.md, dco.md, pd.md, model.md), the design review table (design_review.rst), design failures (failures.md), plots/ |

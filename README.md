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
run of `.ci/run` on commit cd00ef5, 2026-12-20/21 (this machine, 8 cores; `signoff run` ended
SIGNOFF OPEN after 60 minutes, the whole CI run in about 64). "schematic" means transistors with
estimated wire loads and junction areas, no layout; nothing is extracted yet. A row that is not met
or not built yet stands in signoff/pending with its reason, and says so here.

The loop on transistors (bench loop: every analog block as transistors, the logic co-simulated in
Icarus, from codes 10 MHz below its own 600 MHz word with half a period of phase error) reached and
held lock at all three corners: 1.30 us at tt, 1.38 us at ss, 1.20 us at ff from the preset, the
phase read at the samplers' instant (pc's clock driver output); no time reversal of the
co-simulation at any corner. Power 4.57 mW at tt (4.38 ss, 4.90 ff). The reference spur is
-49.6 dBc at tt, -60.8 at ss and -55.8 at ff, now that the ADC clock leaves the oscillator through
its own inverter, away from the samplers' state-dependent load (docs/failures.md entry 34; -27.7 dBc
at tt before). The tuning bench gave every figure at all six cases: range 35.8-167.2 MHz at the
lowest code and 745.2-1487.4 MHz at the top, least overlap 27.1 % (ss -40 C), coarse steps
144-186 fine LSB, no band boundary backwards (docs/dco.md).

<!-- results: written by model/results_table.py from the run's spec/values.csv and signoff/pending; the run is named in the text above the table -->
| row | limit | figure now (worst) | where | run | kind | state |
|---|---|---|---|---|---|---|
| range_low | <= 380 MHz | 167.2 MHz | tt temp=-40 43.22, tt temp=125 131.8, ss temp=-40 35.79, ss temp=125 106, ff temp=-40 56.81, ff temp=125 167.2 | dco | schematic | met |
| range_high | >= 630 MHz | 745.2 MHz | tt temp=-40 896.7, tt temp=125 1249, ss temp=-40 745.2, ss temp=125 1065, ff temp=-40 1119, ff temp=125 1487 | dco | schematic | met |
| band_overlap | >= 20 % | 27.1 % | tt temp=-40 28.79, tt temp=125 31.32, ss temp=-40 27.1, ss temp=125 34.66, ff temp=-40 30.92, ff temp=125 34.7 | dco | schematic | met |
| lock_estimate | <= 2.5 us | none |  | model | model | pending: the model bench (real-number model fitted to block benches, fit at 27 C, 500 to 550 MHz step) is not built yet |
| lock_fallback | <= 8 us | none |  | model | model | pending: the model bench is not built yet |
| bandwidth | >= 1.125 <= 1.875 MHz | none |  | model | model | pending: the model bench is not built yet; model/loop.py gives 1.44 MHz at K_nom (tests/test_loop.py, z-domain equations, not the fitted model) |
| peaking | <= 2 dB | none |  | model | model | pending: the model bench is not built yet; model/loop.py gives 1.13 dB at K_nom (z-domain equations, not the fitted model) |
| jitter | <= 15 ps rms | none |  | noise | estimate | pending: the noise bench (.noise, impulse sensitivity, quantization, fine-DAC step) is not built yet |
| jitter_stretch | <= 13 ps rms | none |  | noise | estimate | stretch: no figure, gates nothing |
| ref_spur | <= -35 dBc | -49.65 dBc | tt -49.65, ss -60.82, ff -55.81 | loop | schematic | met |
| phase_spacing_400 | <= 5 % of a phase step, rms over the twelve phases | none |  | phases | schematic, mismatch | pending: the phases bench (ring, couplers, level shifters under mismatch) is not built yet |
| phase_spacing_600 | <= 5 % of a phase step, rms over the twelve phases | none |  | phases | schematic, mismatch | pending: the phases bench is not built yet |
| power | <= 22 mW | 4.566 mW | tt | loop | schematic | met |
| lock_transistors_tt | <= 2 us | 1.3 us | tt | loop | schematic | met |
| lock_transistors | <= 2 us | 1.38 us | tt 1.3, ss 1.38, ff 1.2 | loop | schematic | met |
| model_agreement | <= 20 % | none |  | loop | schematic | pending: the real-number model that runs the loop bench's start is not built yet |
| lock_estimate_stretch | <= 1.5 us | none |  | model | model | stretch: no figure, gates nothing |
| logic_bench | <= 0  | none |  | logic | RTL (Icarus) | pending: the logic bench closed around the fitted model, with a calibration that cannot succeed, is not built yet (calibration is the next part) |
| logic_reset | <= 0  | 0 | tt | logic | RTL (Icarus) | met |
| estimator_bench | <= 0  | none |  | estimator | RTL (Icarus) | pending: the estimator bench against the Python reference (model/fit.py) under signoff is not built yet; tb/tb_tcpc.sv runs under pytest |
| estimator_error | <= 1 fine LSB | none |  | estimator | RTL (Icarus) | pending: the estimator bench under signoff is not built yet |
| flow_violations | <= 0  | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow of the logic is not built yet |
| flow_setup | >= 0 ns | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow is not built yet; the O5 synthesis-only check misses the half-period path by 2.482 ns at ss_100C_1v60 |
| flow_hold | >= 0 ns | none |  | flow | gate level (OpenROAD) | pending: the stock OpenROAD flow is not built yet |
<!-- /results -->

## Bench minutes

Simulation time is budgeted like power (the architecture's bench table: a run on one core). Minutes
of each run in the CI run above (nine simulations started at once on eight cores, each ngspice run
on one thread; the loop's minutes include its fit run):

| bench | budget a run | runs | minutes a run | state |
|---|---|---|---|---|
| dco (tuning curves) | 10 | 6 (3 corners x 2 temperatures) | 6.9-13.6 (ff -40 C 13.6, tt -40 C 9.5, the rest 6.9-8.0) | over budget at ff -40 C (pending: dco_minutes) |
| loop (transistor loop, its fit run) | 30 | 3 | tt 39.0, ss 34.7, ff 59.4 | over budget (pending: loop_minutes) |
| logic (reset test, Icarus) | 5 | 1 | under 1 | within budget |
| unit tests (pytest) | | 1 | 1.3 | |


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

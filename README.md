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
                  8 b fine)                       ls[0] ──► outbuf ──► clk_adc       │
                    └──── u[6:0], cb[2:0], fine[7:0] (registered on fref rising) ◄───┘
```

## Results

Every row of the locked limits (signoff/bamtune.limits.toml), with the figure of the run named.
"schematic" means transistors with estimated wire loads and junction areas, no layout; nothing is
extracted yet. A row that is not met or not built yet stands in signoff/pending with its reason,
and says so here.

<!-- results: from the clean-clone run of `.ci/run` on 2026-12-20 (build/signoff/bamtune of that run) and signoff/pending -->
| row | limit | figure now (worst) | where | run | kind | state |
|---|---|---|---|---|---|---|
| range_low | <= 380 MHz | 52.9 MHz | ff -40 C (tt -40 C: 40.3) | dco | schematic | pending: no figure at tt 125 C, ss 125 C, ss -40 C, ff 125 C (the bench failed there: see pending) |
| range_high | >= 630 MHz | 810 MHz | tt -40 C (ff -40 C: 1016) | dco | schematic | pending: no figure at four cases, as above |
| band_overlap | >= 20 % | 15.2 % | tt -40 C (ff -40 C: 18.4) | dco | schematic | pending: unmet; coarse steps 121-216 fine LSB |
| lock_estimate | <= 2.5 us | none | | model | model | pending: the model bench is not built |
| lock_fallback | <= 8 us | none | | model | model | pending: the model bench is not built |
| bandwidth | 1.125-1.875 MHz | 1.445 MHz at K_nom (1.136 at K x0.8) | z-domain equations | tests/test_loop.py | model (equations, not the fitted model) | pending: the model bench is not built |
| peaking | <= 2 dB | 1.13 dB at K_nom (1.32 at K x0.8) | z-domain equations | tests/test_loop.py | model (equations) | pending: the model bench is not built |
| jitter | <= 15 ps rms | none | | noise | estimate | pending: the noise bench is not built |
| jitter_stretch | <= 13 ps rms | none | | noise | estimate | stretch, gates nothing |
| ref_spur | <= -35 dBc | none | | loop | schematic | pending: no figure (ss, tt: time reversals in the Icarus shim; ff: past the bench's 80-minute budget) |
| phase_spacing_400 | <= 5 % | none | | phases | schematic, mismatch | pending: the phases bench is not built |
| phase_spacing_600 | <= 5 % | none | | phases | schematic, mismatch | pending: the phases bench is not built |
| power | <= 22 mW | none (4.4 mW read by hand from the refused tt run) | tt | loop | schematic | pending: the bench refused the tt run for time reversals in the Icarus shim |
| lock_transistors_tt | <= 2 us | none (by hand from the refused tt run: within one step of its settled phase from 1.32 us, 16 cycles later 1.64 us from the start) | tt | loop | schematic | pending: time reversals in the Icarus shim; the settled phase sits 5.2 steps from the bench's fixed quarter-period target |
| lock_transistors | <= 2 us | none | | loop | schematic | pending: at ss the co-simulation reported a time reversal in the Icarus shim and the bench refused the run; see pending |
| model_agreement | <= 20 % | none | | loop | model against schematic | pending: the real-number model is not built |
| lock_estimate_stretch | <= 1.5 us | none | | model | model | stretch, gates nothing |
| logic_bench | 0 failures | none | | logic | RTL (Icarus) | pending: the bench closed around the fitted model, with a calibration that cannot succeed, is not built |
| logic_reset | 0 unknown outputs | 0 | once (no corner) | logic (tb/tb_reset.sv) | RTL (Icarus) | met |
| estimator_bench | 0 failures | none | | estimator | RTL (Icarus) | pending: not built under signoff (tb/tb_tcpc.sv runs in pytest: 19 passed, otw_err_lsb = 0 against double precision) |
| estimator_error | <= 1 fine LSB | none | | estimator | RTL (Icarus) | pending: as above |
| flow_violations | 0 | none | | flow | gate level | pending: the stock OpenROAD flow is not built |
| flow_setup | >= 0 ns | -2.664 ns (half-period path, synthesis alone, `make o5`) | ss_100C_1v60 | flow/sta | gate level, no flow | pending: the flow is not built; O5 misses |
| flow_hold | >= 0 ns | none | | flow | gate level | pending: the flow is not built |
<!-- /results -->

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
| analog/ | one hand-written SPICE leaf cell a file (bias, dac, ring, lvlshift, edge_det, counter, sa_latch, outbuf, tapload) and the levels dco, pc, bamtune_analog |
| benches/ | ngspice block benches, the dco tuning bench body, the loop bench (written by benches/gen_loop.py) |
| rtl/ | the logic and its d_cosim wrapper |
| tb/ | self-checking Icarus benches of the logic |
| model/ | run.py (the benches signoff runs: dco, loop), measure.py, loop.py (z-domain loop), fit.py (the rational fit and the estimate), dco.py, l1_sweep.py |
| flow/sta/ | the O5 timing check of the half-period path |
| signoff/ | the configuration, the locked limits copy, the pending list |
| tests/ | pytest unit tests; cases/, fixtures/, faults/ |
| docs/ | design notes (design.md, dco.md, pd.md), the review table (review.md), design failures (failures.md) |

# bamtune

bamtune is a 400-600 MHz divider-less all-digital ring PLL on SKY130 (1.8 V devices) that clocks the
bit cycling of a 10-bit SAR ADC on a 50 MHz reference with integer control words 8 to 12. It is
retuned at every wake-up and mode change, and relocks fast because, on each control-word change, its
logic presets the tuning word from a rational fit of the oscillator, NF = (a OTW + b)/(OTW + d),
taken once at 27 C, and scales the loop filter's gains by the fit's slope (gain trim), so that lock
time and bandwidth hold still over process, voltage and temperature. The oscillator is a six-stage
pseudo-differential current-starved ring with phase couplers (twelve phases), fed by a segmented
PMOS current DAC (63 coarse thermometer units, 8-bit fine) from a beta-multiplier bias; twelve
StrongARM latches, an edge detector and a counter measure its phase against the reference; the
SystemVerilog logic runs the PI filter, the estimate and lock detection.

```
 fref 50 MHz ─┬────────────────────► edge_det ── refref ──► counter (6 b on ls0) ── cnt[5:0] ─┐
              │                         └────── tcheck ───────────────────────────────────────┤
              └──► pc: 12 x sa_latch ◄── ls[11:0] ─────────────────── pl[11:0] ───────────────┤
                                          ▲                                                    ▼
                                          │             logic (SystemVerilog, fref domain)
  bias ─vbp─RC─► dac ── vring ──► ring ───┴─► 12 x lvlshift   phase_detect → loop_filter → code_map
  (beta mult.,   (63 coarse          (6 pseudo-diff stages,    tcpc (estimate, gain trim)
   res_high_po)   + 8 b fine)         phase couplers)          sequencer · lock_detect · regs
                    ▲                             ls[0] ──► outbuf ──► clk_adc       │
                    └──────── therm[62:0], fine[7:0] (registered on fref rising) ◄───┘
```

## Results

Every row of the locked limits (signoff/bamtune.limits.toml), with the figure of the run named.
"schematic" means transistors with estimated wire loads and junction areas, no layout; nothing is
extracted yet. A row that is not met or not built yet stands in signoff/pending with its reason,
and says so here.

<!-- results -->
(filled from the CI run)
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

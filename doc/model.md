# The model bench: the real logic around real-number blocks

The specification's rows 2 to 4 (lock with the estimate, lock in fallback, bandwidth and peaking
after gain trim) are judged on the model: the real logic (rtl/bamtune_logic.sv) closed around
real-number SystemVerilog models of the analog blocks, in Icarus, with the blocks' parameters taken
from transistor runs that the bench makes itself at the row's corner and temperature. This page
says what each model holds, where its figures come from, what the bench measures, and what its
runs gave.

## The models (model/, one block a file)

| file | block | what it holds | where its figures come from |
|---|---|---|---|
| rnm_ring_dac.sv | dac, ring, level shifters | f(band, fine) = f0 + (f255 - f0) fine/255 of the band the coarse units add up to (band = 8 (u0 + ... + u6) + cb); a code acts 0.1 ns after it reaches the DAC and the frequency follows it with a first-order lag TAU; the phase integrated exactly; twelve phases, ls[k] high when (theta - k/12) mod 1 < 1/2 | f0, f255 of every band around 500-550 MHz: the bench's own tuning run at the row's corner and temperature; TAU: the tuning bench's settling table at that corner ("The oscillator (dco): design notes", section Tuning bench), not re-measured; phase spacing ideal, because the phases bench (mismatch) is not built |
| rnm_pc.sv | phase converter (12 StrongARM latches) | pl[k] = ls[k] at fref rising + 195 ps, shown 0.3 ns later | the sampling instant of the L1 sweep at tt, 600 MHz ("Phase detection: sa_latch, edge_det, counter, outbuf, pc", section Figures); latch offsets ideal: no block run under mismatch is made here; a constant sampling delay moves where the loop locks, not how it moves |
| rnm_edge_det.sv | edge detector | tcheck = ls0 at fref rising + 0.17 ns; refref 0.28 ns after the ls0 fall at (2.5 - f) T | the block benches' tt figures (same notes, section Figures), not re-measured at the corner |
| rnm_counter.sv | counter | ls0 rises counted, settled 0.35 ns after each rise, latched on refref, cnt 0.1 ns later | the ripple budget of the same notes (section Sizing arithmetic), an estimate |
| tb_model.sv | the bench's sequence | reset, registers written through the logic's port, the last lock, the step, the reference's phase modulation, the record | model/model_bench.py |

A code whose band the curve does not hold stops the run: the model never invents a frequency. The
bias is taken as settled and the vbp kick of a large band change (design failure 41) is not in the
model.

## The bench (`python3 model/run.py model`, model/model_bench.py)

At each corner and temperature signoff gives:

1. **The logic's own calibration at 27 C** (same process and supply, the header's `.temp` set to
   27): the logic at power-up, coef_valid 0, on the ring model. After the settle the sequencer
   starts calib, which steps the codes (fine 128; bands from 63 down in steps of 2 until FC < 16,
   then in steps of ceil(top/7) bands past FC 5.9, 5-8 points), measures FC with the counter and
   phase converter models and solves with cal_fit. Every code calib measures runs at a transistor
   figure of this bench's own 27 C runs: a first pass on the tuning bench's 27 C estimate tells which
   codes calib visits; those are run on transistors (fine 128, ls0 over four periods after 20 ns);
   the calibration is rerun on the measured figures (elsewhere the estimate scaled to the nearest
   measured bands) and, while it visits a code not yet measured, those codes are run and it is
   rerun, at most three transistor runs. A last pass on a curve that holds the measured codes alone
   (so that the ring model refuses any other) must repeat the pass before it, and the bench checks
   that the ring model ran each code calib measured at its transistor figure (to 1e-8). The run
   starts the ring on band 63, fine 128 (calib's first code), so the settle also runs on a measured
   code, and ends at calib's end, before the preset that follows. When the calibration fails
   (coef_valid 0 at its end: cal_fail), the bench fails with calib's reason (a dead ring, fewer
   than five points, latches stuck, cal_fit's fail or no answer) and names the codes whose FC calib
   read more than 2 % from the ring's frequency. Otherwise a, b, d are read from the logic's
   registers through its port and carried to the row's run, where they are written back with
   coef_valid, as an SoC restores them at a wake-up; coef_valid set, the settle there ends in the
   wake-up measurement (FC_OUT measured at OTW_LOCK) before the first preset. Figures behind it:
   the transistor runs and passes it took, the codes visited and measured, the points' frequencies,
   the TDC's largest error on them (`cal_tdc_err_pct`) and the logic's fit against the transistor
   figures (`cal_residual_pct`).
2. **The curve at the row's temperature**: fine 0 and fine 255 of every band that the logic's 27 C fit, scaled
   by the tuning bench's temperature factor, puts within 425-632 MHz, one band more each side. The
   run must reach 480 and 575 MHz.
   Both runs drive the dco level through 2 kohm code drivers with 50 ps edges and load the phase
   lines as the loop bench's fit run does; each code settles (15 ns, 20 ns in the 27 C run whose
   steps are five bands, 15 ns more where a unary unit turns on) and four ls0 periods are measured,
   ngspice computing the frequency and the settling check (the two pairs of periods within 0.1 %,
   0.3 % at 27 C) from its full-precision edge times.
3. **The last lock and the step**: the logic, given the fit, presets in fallback from the curve's
   own 500 MHz word (FCW 10) and locks; 100 cycles after its lock flag, CTRL is written (estimate on,
   or est_dis for the fallback run) and four cycles later FCW = 11. Both runs are the same up to that
   write (the bench checks that they step from the same OTW_LOCK, FC_OUT and instant).
   Lock time: the ring model's phase at the samplers' instant against 3/12 (R_R's fraction after a
   realignment, no phase step), |error| within one phase step for 16 reference cycles, from the
   FCW write to the end of that window, holding to the end of the record (6 us with the estimate,
   12 us in fallback).
4. **Bandwidth and peaking after gain trim**: 300 cycles after the estimate's preset (gear long over)
   the reference is phase-modulated, one tone at a time (21 tones, 0.125-6.25 MHz, each settled at
   least 100 cycles and read over whole periods, at least 300 cycles). Each tone's amplitude is sized
   so that the phase error stays near 2.5 phase steps: with a fixed two-step amplitude the tones below
   the band left an error within a step, where the quantizer acts as a relay with a gain well above
   one, and read 0.3 dB of peaking where the same loop's equations give 1.1 (a synthetic run of the
   logic benches' ring; sized, it read 0.98 dB and 1.47 MHz against the equations' 1.06 dB and
   1.44 MHz). The response H is the output's excess phase against the reference's phase, both fitted
   by least squares to a sine over the same samples; bandwidth is the highest tone with |H|^2 >= 1/2
   and the crossing after it (log frequency), peaking the largest |H|. The lowest tone must sit in
   the band (|H| 0.8-1.25, phase within 30 degrees), which refuses a swapped sign.
5. **g K_measured / K_nom** (design review O3): g the logic's gain trim at the estimate's preset,
   K_measured the row curve's fine gain in the band where the loop holds 550 MHz, K_nom 130 kHz/LSB.

Figures: `model.lock_est_us`, `lock_fallback_us`, `bw_mhz`, `peaking_db`, `gk_ratio`, and behind them
the 27 C points, the fit's residual, the curve's span and worst settling, the start word, OTW_LOCK,
the preset word and the word the loop holds at 550 MHz (`preset_err_lsb`), g and K.

## Results

**The design as it stands** (the gain trim's quarter drift factor, design failure 54; calib's refusal
of a count from below the counter's range, design failure 53): its figures at every case are in
README's table, from the clean-clone CI run named there (model on schematic curves). Before that
run, two runs of it:

- the gain trim's change alone (q = 1/4, model/fit.py's coefficients through the registers; `signoff sim ...
  model --corner ss,ff -j 2` and `--corner tt -j 2`, model on schematic curves):

| case | g | g K / K_nom | bandwidth (MHz) | peaking (dB) | lock, estimate (us) | lock, fallback (us) |
|---|---|---|---|---|---|---|
| tt 27 C (nominal) | 1.238 | 0.996 | 1.539 | 0.90 | 0.48 | 2.86 |
| tt -40 C | 1.547 | 0.955 | 1.411 | 1.02 | 1.52 | 3.06 |
| tt 125 C | 1.012 | 1.014 | 1.513 | 1.01 | 1.30 | 3.10 |
| ss 125 C (nominal) | 1.277 | 0.973 | 1.434 | 1.06 | 1.52 | 2.98 |
| ss -40 C | 1.984 | 0.972 | 1.463 | 1.01 | 1.58 | 2.98 |
| ff -40 C (nominal) | 1.152 | 0.969 | 1.431 | 1.00 | 2.16 | 2.66 |
| ff 125 C | 0.746 | 1.017 | 1.545 | 1.01 | 1.42 | 3.14 |

- the merged tree at ff with the logic's own calibration (`signoff sim signoff/bamtune.toml model
  --corner ff -j 3`, the tree just after the gain trim's merge): the calibration took 7
  points from 774 to 302 MHz (bands 27 to 6; the count from below the range now refused), TDC
  error 0.08 %, fit residual 0.65 %; lock with the estimate 2.10 us at -40 C and 1.46 us at 125 C,
  fallback 3.44 us at worst, bandwidth 1.41 MHz, peaking 0.99 dB at the corner's -40 C.

The tables below are the runs before those changes.

### Before the gain trim's change

Run: `signoff sim signoff/bamtune.toml model --corner tt -j 1` and `... --corner ff -j 1` (the two
at once, beside other benches on this machine) on commit 5b8a3f0, 2026-12-21. Every figure is the
model's: the real logic, its own calibration included, around real-number blocks whose curves come
from the schematic's transistors (no layout). "nominal" is the corner's own temperature (tt 27 C,
ff -40 C), where signoff judges bandwidth and peaking; lock is judged at -40 and 125 C. The 27 C
calibration is the same run in each case of a corner (same cells, header at 27 C): its figures are
the same in all three.

| case | lock, estimate (us) | lock, fallback (us) | preset word - word at 550 MHz (LSB) | g | K measured (kHz/LSB) | g K / K_nom | bandwidth (MHz) | peaking (dB) | minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C (nominal) | 0.30 | 3.02 | +3 | 1.250 | 104.8 | 1.008 | **1.520** | 0.91 | 10.6 |
| tt -40 C | 1.36 | 3.20 | +127 | 1.957 | 79.9 | 1.203 | 1.938 | 0.93 | 13.0 |
| tt 125 C | 1.92 | 2.72 | -69 | 0.809 | 130.5 | 0.812 | 1.186 | 1.20 | 10.2 |
| ff -40 C (nominal) | 1.46 | 2.86 | +105 | 1.477 | 109.3 | 1.242 | **1.968** | 0.90 | 11.6 |
| ff -40 C | 1.46 | 2.86 | +105 | 1.477 | 109.3 | 1.242 | 1.968 | 0.90 | 13.0 |
| ff 125 C | 1.46 | 2.96 | -46 | 0.605 | 177.1 | 0.825 | 1.169 | 1.25 | 11.1 |

Rows (signoff's reading of these runs): lock_estimate met at all four cases (worst 1.92 us, tt 125 C;
the stretch's 1.5 us missed there, met at ff), lock_fallback met (worst 3.20 us, tt -40 C), peaking
met (worst 1.25 dB), bandwidth met at tt (1.520 MHz) and **missed** at ff (1.968 MHz, limit 1.875).

The logic's calibration at 27 C (model, on the bench's own transistor figures):

| corner | transistor runs / passes | codes visited / measured | cycles | points (MHz) | TDC's largest error on a point | fit's largest residual at a point | OTW_LOCK, FC_OUT after it |
|---|---|---|---|---|---|---|---|
| tt | 2 / 4 | 18 / 24 | 1809 | 6: bands 39, 33, 27, 21, 15, 9 (791-287) | 0.03 % | 0.53 % | 1568, 5.738 |
| ff | 2 / 4 | 25 / 29 | 2088 | 7: bands 27, 23, 19, 15, 11, 7, 3 (774-213) | **1.50 %** | **1.96 %** | 608, 4.328 |

At both corners the first pass, on the tuning bench's 27 C estimate, visited codes the transistors
then moved: a second transistor run of a few codes and a third pass closed it, and the pass on the
measured codes alone repeated it. Minutes are the whole case (the 27 C transistor runs, about
5-7 minutes of it with 15-18 ps steps up to 1.33 GHz, the row run, the compile, the three Icarus
runs), two cases at a time on a shared machine: **10.2-13.0 minutes, over the case's 10-minute
budget** (the runs with model/fit.py's nine codes took 3.7-8.1).

**The ff calibration stores a misread point.** At ff 27 C calib's steps of 4 bands from band 27
reach band 3, 213 MHz (FC 4.26), below the counter's range: there refref comes after the
falling-edge capture (the third ls0 fall after the sampling instant, up to 2.5 periods plus
0.28 ns: 10.7 ns at 240 MHz, against the capture at 10 ns), the counter shows an old count on some
cycles, and the TDC's sum read FC 20.33. calib takes that for a point above FC 5.9 and stores it; the point's NF,
20.33 in 4.12, wraps to 4.33 (the ring's 4.26: 1.5 % off), and cal_fit solves all seven points
with coef_valid set, so nothing flags it. The tuning bench's tt estimate showed the same on the
first pass (band 8, 240 MHz, read FC 20.48; there cal_fit failed), and the tt transistors' band 9
(287 MHz) kept calib above the range. calib's rule "FC < 5.5: one band up" assumes that a code
below the range reads low; it can read high. The ff figures above carry that fit.

The earlier run, with model/fit.py's Gauss-Newton fit of nine 27 C codes loaded in place of the
logic's calibration (commit 15790d0, `--corner tt,ss,ff -j 3`), for comparison:

| case | lock, estimate (us) | lock, fallback (us) | preset word - word at 550 MHz (LSB) | g | K measured (kHz/LSB) | g K / K_nom | bandwidth (MHz) | peaking (dB) | minutes |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 C (nominal) | 0.30 | 2.88 | +1 | 1.238 | 104.6 | 0.996 | **1.520** | 0.91 | 7.6 |
| tt -40 C | 1.38 | 2.88 | +121 | 1.934 | 80.3 | 1.194 | 1.894 | 0.88 | 7.5 |
| tt 125 C | 2.04 | 2.72 | -69 | 0.805 | 130.3 | 0.806 | 1.180 | 1.19 | 5.7 |
| ss 125 C (nominal) | 1.40 | 2.76 | -93 | 1.035 | 99.0 | 0.788 | **1.099** | 1.26 | 7.4 |
| ss -40 C | 1.50 | 2.84 | +158 | 2 (clamp) | 63.7 | 0.979 | 1.442 | 1.00 | 8.1 |
| ss 125 C | 1.40 | 2.76 | -93 | 1.035 | 99.0 | 0.788 | 1.099 | 1.26 | 5.1 |
| ff -40 C (nominal) | 1.50 | 2.92 | +98 | 1.457 | 109.3 | 1.225 | **1.986** | 0.88 | 7.9 |
| ff -40 C | 1.50 | 2.92 | +98 | 1.457 | 109.3 | 1.225 | 1.986 | 0.88 | 5.9 |
| ff 125 C | 1.38 | 2.96 | -50 | 0.598 | 177.1 | 0.814 | 1.177 | 1.26 | 3.7 |

Rows of that run: lock_estimate met at all six cases (worst 2.04 us, tt 125 C), lock_fallback met
(worst 2.96 us), peaking met (worst 1.26 dB), bandwidth missed at ss (1.099 MHz, limit 1.125) and
at ff (1.986 MHz, limit 1.875). The ss corner has not been run with the logic's calibration.

![lock](model_lock.png)
![transfer](model_transfer.png)

Both plots: model_plots.py on the earlier run (commit 15790d0, model/fit.py's coefficients; model
on schematic curves), not remade on the logic's calibration.

## What the runs show

The figures of this section are the earlier run's (model/fit.py's coefficients); with the logic's own
calibration the same cases moved by a few LSB of preset, 0.02 in g K / K_nom and 0.02-0.04 MHz of
bandwidth (tables above), and the reading holds.

**The drift is not a common factor.** The estimate (equation (6) of "A 2.23 ps RMS Jitter 3 us Fast
Settling ADPLL using Temperature Compensation PLL Controller", Okuno et al., section III) and the
gain trim take the die's drift as one factor FC_OUT/NF_LOCK on every frequency, and
the oscillator gain as that factor times the 27 C fit's slope (design review O3). The row curves do
not follow it. At tt 125 C the ratio of the 125 C curve to the 27 C fit falls from 1.36 at the
500 MHz word to 1.33 at the 550 MHz word, so the preset lands 69 LSB (1.6 %) low; at -40 C it
lands 98-158 LSB (1.7-1.9 %) high; the architecture's budget was 1 %. The fine gain moves much less
than the frequency: at tt, K rises by about 10 % from 27 to 125 C at a given word while the
frequency rises by 33 %, so g K / K_nom is 0.79-0.81 at every 125 C case and 1.19-1.23 at tt and ff
-40 C (O3's bound: 1 +- 5 %), and the bandwidth leaves its window at ss (1.10 MHz) and ff (1.99 MHz),
the two ends the design review named. At ss -40 C g reaches its clamp (2): there the clamp, not the
trim, sets the gain (g K / K_nom 0.98). Recomputed from these runs' own fits, words and measured
gains, a K_est that scales as the drift factor FC_OUT/NF_LOCK (0.74-1.37 here) to the power 0.3
instead of 1 gives K_measured / K_est of 0.97-1.02 at all seven runs (power 0.5: 0.92-1.06; 0:
0.90-1.12); that is arithmetic on these figures, not a change tried in the logic. The preset's
1.6-1.9 % has the same cause and is not mended by it.

**Lock with the estimate** stays within its row everywhere, because after a preset 1-2 % off the gear
and the integrator finish the approach; the lock time then depends on how the error creeps into the
one-step band (tt 125 C: 1.60 us in a run with 10 ns of settling in the row run, 2.04 us here: the
curve differed by about 0.1 %).

**Fallback** takes 2.7-3.0 us at every case, well inside 8 us.

## The model against the transistors (loop.model_err_pct)

Built (model/agreement.py, model/tb_agree.sv, called by the loop bench in model/run.py): the loop
bench's own start (the same wrapper and registers, fallback from 10 MHz below the 600 MHz word, a
phase step of half a period) on the model at the same corner, and the model's ring started so that
its phase at the realignment equals the transistors'. Figures: loop.model_err_pct,
model_dev_err_pct, model_lock_us, model_step_mhz, model_realign_phase, model_start_err_pct (the
model's mean frequency over the four cycles before the preset against the transistors', in %) and
start_scatter_pct (the standard deviation of the transistors' per-cycle frequency over those
cycles, as a share of the step: the floor under the per-cycle term).

The model's curve is measured as the loop runs it (design review S6; design failure 57): fine 0
and 255 of the bands from one below the start word's to one above the 600 MHz word's (eight codes,
six at ss), each on the loop's own analog level, reference, code drivers and time step
(benches/loop_curve.sp, the logic left out), held from its own DC operating point, read from the
phase at the samplers' instants over eight reference cycles after 22 ns. The runs go one after
another on one core beside the loop deck (16 minutes at tt and ss and 33 at ff on a loaded
machine, against the loop deck's 50-69), so they add nothing to the bench's wall time while a
core is free. Figures: model_start_err_pct (the model's mean frequency over the four cycles before
the preset against the transistors', in %), start_scatter_pct (the standard deviation of the
transistors' per-cycle frequency over those cycles, as a share of the step) and ck_delay_ps (pc's
ck after fref in the transistor loop).

At a held code single reference cycles scatter by about 0.1 % in a pattern that repeats with the
beat of the output against fref (at tt, band 25 fine 0: 567.2, 568.4, 567.7, 567.2, 568.3 MHz at a
33 ps largest step, and the same pattern at 10 ps, where the ring runs 0.2 % slower): the
samplers' kick follows the pattern they latch, so it is the circuit, not the time step. In the
loop record that scatter is 6 % of the step at tt and 9 % at ff (start_scatter_pct), so the
largest per-cycle difference over the 120-odd cycles compared has a floor of roughly two to three
times that before any model error: the per-cycle term cannot read much below 20-25 % at ff while
the transistors scatter so.

Checked before the CI run on the loop waveforms of this state's loop bench at tt and ff (`signoff
sim`, schematic) with the new curve runs made beside them (scratch, outside signoff):

| corner | model_start_err_pct | per-cycle term (% of the step) | lock, transistors / model (us) | model_err_pct | with the earlier curve |
|---|---|---|---|---|---|
| tt | -0.096 | 13.2 | 1.52 / 1.28 | 15.8 | 19.7 (lock 1.22 us) |
| ff | +0.009 | 34.3 (the cycles after the realignment: model +8.3 MHz, transistors +5.9) | 0.90 / 0.96 | 34.3 | 33.3 (lock 1.20 us) |

The curve's offset is gone and with it the ff lock-time gap; the ff per-cycle term sits in the
first cycles after the realignment, where the transistors' frequency answers the 60-odd LSB step
more slowly than the model's one time constant (taken from the tuning bench's 27 C estimate), and
above the scatter floor. The two runs are also read at different instants relative to where their
latches decide (the model at its decision, fref + 195 ps from the L1 sweep made before the
samplers had one clock driver; the transistors at pc's ck, 138 ps after fref at tt and 103 ps at
ff), which moves where each run's phase error sits against the one-step band by up to a few
tenths of a step and so the lock-time term: the latch's aperture at each corner is not measured
yet (rnm_model in signoff/pending). The loop bench's own figures are in README.

## The first run (`make`, model/demo.py)

`make` shows the IP working in well under a minute, with Icarus alone (no ngspice): the same real
logic and real-number models as the bench, in model/tb_model.sv's three modes as they stand
(`cal`, `est`, `fb`), driven through model/model_bench.py's own functions (build, run_cal,
run_model, word_of, lock_after_step). It depends on the logic only through the ports, registers
and the few internal names that tb_model.sv already reads, and on model_bench's list of the
logic's files, so a change of the logic that keeps the model bench running keeps it running.

**The curve.** The project holds no 27 C tuning curve; the first run derives one from the tuning
bench's two tt cases (tests/cases, schematic, from the clean-clone CI run named in their headers):
at each band's fine 0 and 255, f = f(-40 C)^(1-w) f(125 C)^w with w = 67/165, as the logic bench's
ring takes a temperature between its two curves. It writes the curve to build/demo with a header
that says it is generated, by model/demo.py, from those two files. It is an interpolation, not a
measurement (the tuning bench ran no 27 C case).

**The sequence.** (1) The logic's own calibration at power-up on the ring model at that curve
(`+mode=cal`: coef_valid 0, calib from band 63 fine 128), its a, b, d read through the port. (2) A
wake-up with those registers restored (`+mode=est` and `+mode=fb` share it): FCW 10, fallback from
the curve's own 500 MHz word, lock. (3) FCW 10 -> 11 with the estimate, and (4) from the same last
lock in fallback (est_dis); the run checks that both step from the same OTW_LOCK, FC_OUT and
instant, that est_used is 1 and 0, and that the logic's lock flag is up at each record's end. The
calibration runs in about 1800 reference cycles, so the whole sequence costs seconds; the first run
calibrates rather than loading the registers a calibration would leave.

**The lock time** is the model bench's (lock_after_step: |phase error| within one phase step for 16
reference cycles, from the FCW write to the end of that window, holding to the record's end), and
the first run also requires the record to go on at least 50 reference cycles past that window: a
window that ends at the record's end cannot show that it holds. Both runs share one curve with the
calibration, so the estimate meets no temperature drift: this is its best case, and sign-off judges
the estimate at -40 and 125 C on the bench above.

**The plot** (build/demo/demo_lock.png, not committed): the tuning word and the wrapped phase error
against time from the FCW write, both runs, each lock time marked; its title names the run
(`make`, model/demo.py, and the commit). matplotlib is not a requirement: without it the run
prints its figures and says that the plot was not written.

Figures of `make` on commit e91e0de (model, on the derived tt 27 C curve; not sign-off figures):

| step | figure |
|---|---|
| calibration at power-up | 6 points, bands 43 to 10 (784-276 MHz), 1805 reference cycles |
| FCW 10 -> 11 with the estimate | preset 4335, the loop holds 4333; lock 0.48 us |
| FCW 10 -> 11 in fallback | from 3821; lock 3.04 us |
| wall time from an empty build/ | 21-24 s on one core (six runs, beside other work, load average 2-3) |

On commit d9c1d44 (tcpc's terms computed ahead of the change, design review S1; the filter's
half-period candidates, S2): FCW 10 -> 11 with the estimate, preset 4332, lock 0.30 us; in
fallback, preset 3819, lock 3.10 us. The lock flag has held 100 cycles before the change, so the
preset takes a lock snapshot's pair.

The bench's tt 27 C case (the table of the gain trim's change above, on a curve measured on
transistors at 27 C) gave 0.48 and 2.86 us.

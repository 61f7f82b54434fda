# Logic benches (Icarus, self-checking)

Each bench prints one `PASS`/`FAIL` line a check, then `N passed, M failed`, and exits non-zero on a
failure. `tests/test_rtl.py` compiles and runs them (`python3 -m pytest tests/test_rtl.py`).

| bench | what | figures it prints |
|---|---|---|
| tb_reset.sv | reset asserted with the clock stopped and analog inputs unknown, held over edges, released; every output bit and rdata at all 16 addresses checked 122 times; registers 0..11 at the product's reset values (FC_OUT 12.0 reads 3072, 4.8) | `unknown_outputs` |
| tb_code_map.sv | the segmented coarse code against its known answers: reset codes, every band 0..63 loaded (u = thermometer of band/8, cb = band mod 8, the units adding up to the band), tracking across the unary-binary boundary 7 -> 8 -> 7, the dead-ring restart | none |
| tb_loop.sv | bamtune_logic closed around dco_model.sv (its registers written during the bias settle, so a wake-up measurement of FC_OUT precedes the first preset): O2 after each estimate preset, 500->550 MHz with the estimate and in fallback, 8->12->8, 200 cycles held, the ring 7 % slow (k_T = 0.93), FCW 13 refused, cal_fail, dead ring; the fine code checked against its formula at every tracking edge, and u, cb against the band at every edge | `lock_est_us`, `lock_fallback_us` |
| tb_tcpc.sv | tcpc against equation (6) and the gain formula in double precision: 19 usable fits (ring, concave, near-linear, small coefficients, clamped word, fractional FC_OUT in 4.8 as a wake-up or the calibration measures it, fallback) and 7 that must set cal_fail | `otw_err_lsb`, `g_err_pct` |
| tb_estimator.sv | run by tb/run_estimator.py (signoff bench `estimator`): cal_fit fits each case's points (clr, points one a cycle, start, done), then tcpc takes the unit's own coefficients for every control-word change FCW 8..12 both ways at k_T = 1, 0.93 and 1.07; the script judges against model/fit.py (fit_logic to the bit, reason of a fail included; equation (6) in double precision within 1 fine LSB). Cases: the six measured tuning curves in tests/cases/estimator (8 and 5 points each), the behavioural ring, noisy, bent, negative-coefficient (b < 0, d < 0) and span-end curves, ten fits that must fail, the unit's full input range and random point sets whose verdict must be the reference's (the coefficients behind a fail included) | `failures`, `otw_err_lsb` (stdout); the case table and the fit's latency in estimator.log |
| tb_logic.sv | the logic bench (signoff bench `logic`, run by tb/run_logic.py with tb_reset): bamtune_logic with the product's reset values closed around dco_model.sv carrying the tuning curves measured at tt (tests/cases/dco_tt_m40.txt, dco_tt_125.txt). A: calibration at power-up (points, TDC within 1/192 cycle of the ring, OTW_LOCK and FC_OUT from the last point, preset and lock at FCW 12); B: all 20 changes between FCW 8..12 with the estimate (<= 2.5 us) and in fallback (<= 8 us); C: FCW 13 and 7 refused; D: calibration on request and FCW 9 straight after; E: FCW 9 straight after the power-up calibration (R8); F: wake-up after 10 C of drift (FC_OUT remeasured over 8 cycles, preset, lock); G: a 205 LSB coarse step at the 550 MHz target's band edge (L3) in both modes; H: dead ring, ls0 stuck (dead bit), flat curve (each lower band refused: a lower band must read less, so too few points), a bump in the curve (the fit's residual verdict), latches stuck (calib's latch test): cal_fail, g = 1, fallback; H6: old counts below 270 MHz on the formula curve at k_T = 0.80 (band 9 stored at FC 6.09, the next step at band 3, 194 MHz, the walk climbing bands 3-7 to store band 8): no cal_fail, at least five points, every one within 1/192 cycle, the old counts in windows read below the range counted (none: FAIL), FCW 12 -> 10 with the estimate (<= 2.5 us); I: calibration on the 125 C curve; J: the count off the filter's candidates for one cycle; K: the fine dither (U4) at a held integrator with fractions 0, 1, 93 and 255/256: the code within [whole part, whole part + 1] and its mean over 256 cycles the integrator to 1/256 LSB, then lock again; L: wake-ups after the die has moved across the range, as the design notes have the SoC restore a, b, d, coef_valid and OTW_LOCK (L1 calibration at 125 C, lock at FCW 12, woken at -40 C to FCW 10; L2 calibration at -40 C, FCW 10 written in lock, woken at 125 C to FCW 8; old counts on): the preset within 3 % and lock within 10 us of the settle's end; X: no unknown output bit at any edge. +wake_only (tests/test_rtl.py, each corner's curves): 54 wake-ups, calibration at -40, 27 and 125 C with and without the write in lock, each woken at the three temperatures to FCW 8, 10 and 12 | `failures` |
| tb_cosim.sv | the d_cosim wrapper driven through its vectors from the O4 start (75 LSB low, PSTEP = 6), registers loaded at reset (coef_valid = 1 and FC_HOLD = 1: no calibration and no wake-up measurement, so the preset edge stays 11): no unknown bit, dout's fields where the wrapper names them, no register write, exactly one preset at edge SETTLE + 9 and the realignment after it, pre set at the load edge and held, codes at the preset word until tracking, realigned error, lock held, trace lines | `cosim_preset_edge`, `cosim_realign_edge`, `cosim_lock_from_realign_us` |

dco_model.sv is the cycle-level behavioural ring: f = fref k_T (a0 OTW + b0)/(OTW + d0) with
a0 = 116, b0 = 110540, d0 = 36815 (150 MHz at code 0, 130 kHz/LSB at 600 MHz, code 3185), ideal
segmented DAC (band = 8 x (u[0] + ... + u[6]) + cb), phase converter, edge detector and counter as
the design notes define them ("Timing at the analog-logic boundary").
With load_curve it carries a measured table instead (lines "band fine f_hz", linear in the fine
code between a band's measured points); with a cold and a hot table, w_T places the ring between
the two ends as f_cold^(1-w) f_hot^w at each code (tb_logic's 10 C of drift is w_T = 10/165 from
-40 C). Its faults for the calibration's cases: stuck (dead ring), stuck_ls0 (counter, tcheck and
latch 0 frozen), pl_stuck (latches frozen, counter running), flat_nf (the frequency ignores the
code), old_count (below 270 MHz the count shown on alternate cycles is the previous one, a
repeat; old_rep counts them), and shift_all, shift_above, scale_from to bend the table (the 205
LSB step, the bump).

The measured curves are the tuning bench's at tt, -40 C and 125 C, from the clean-clone CI run of
commit cd00ef5 (schematic); no 27 C case was run, so the logic bench calibrates on the -40 C curve
(and, in case I, on the 125 C one). tests/test_rtl.py runs case A (+cal_only: the calibration and
four control-word changes with the estimate) on each of that run's six curves
(tests/cases/dco_{ff,ss,tt}_{m40,125}.txt): 6 or 7 points from FC 14.8-16.0 down to 5.55-5.90,
preset errors at FCW 12 from -0.40 to +0.12 % and at the four changes within 0.49 %, every lock
within 1.14 us (ss -40 C, FCW 8 -> 9).

Figures of tb_logic on this branch (Icarus 13, the fit of rtl/cal_fit.sv with its radix-4 steps;
calib with two cycles of settling and 16 of measuring a point, steps of ceil(band/7)): 65 cases,
failures = 0; the power-up calibration takes 6 points (NF 15.61 down to 5.59, bands 53 to 15;
cal_fit holds all six) and about 1715 reference cycles from the release (50 of bias settle,
about 400 measuring, the rest the fit's solve), the worst TDC error 0.0030 cycle (bound 1/192 =
0.0052); preset error at FCW 12 after it 0.08 %, lock 0.96 us; the FCW walk: 500 -> 550 MHz 0.46
us with the estimate and 2.82 us in fallback, worst lock 1.06 us with the estimate (worst preset
error 0.45 %) and 7.80 us in fallback (FCW 12 -> 8, against 8); FCW 9 straight after the
power-up calibration: preset error -0.21 %, lock 0.76 us; wake-up after 10 C: FC_OUT 10.3242
measured against the ring's 10.3153 (a stale 10.0 is 3.2 % off), preset 22 reference cycles after
the end of the bias settle (seven of them the preset's own), preset error 0.01 %, lock 0.86 us
from the settle's end (30 cycles since the wake-up's repeated measurement: its figures below); the 205 LSB step: 0.98 us with the estimate, 3.46 us in fallback; dead ring
and ls0 stuck: the dead bit 254 cycles after the release; the bump: the fit's residual verdict,
fallback lock 2.90 us; the 125 C curve: 6 points (NF 15.99 to 5.55), preset error 0.09 %, lock
0.86 us.
H6: 7 points (NF 15.73 to 5.73), the lowest code band 3 (193.5 MHz), 55 old counts in the five
windows read below the range, none flagged by the count test, preset error -0.005 %, lock 0.44 us.
`signoff sim signoff/bamtune.toml logic --corner tt`: unknown_outputs = 0, failures = 0, 0.5
minutes.
With the fine dither (commit 8a72b64, Icarus 13, `python3 tb/run_logic.py`): 71 cases, failures =
0; case K's four fractions read the code within [whole part, whole part + 1] and its mean exactly
the integrator (6196 + 0, 6197 + 1, 6194 + 93 and 6197 + 255/256), lock again 0.29-2.01 us after
the hold; worst lock 2.02 us with the estimate and 6.96 us in fallback (12 -> 8: 6.74 us; over 8
us at three of ten starting phases of the ring, with or without the dither, design failure 93).

Figures of the run of these benches on the working tree with the segmented coarse code and the
wrapper's registers loaded at reset (Icarus 13, `pytest tests/test_rtl.py`): lock_est_us = 0.480
(exact fit, k_T = 1), lock_fallback_us = 2.900, unknown_outputs = 0, otw_err_lsb = 0,
g_err_pct = 0.802, cosim_preset_edge = 11, cosim_realign_edge = 12,
cosim_lock_from_realign_us = 1.38. The tb_loop figures are those of the thermometer logic before
the change, run the same way (0.480 and 2.900).

Figures of the wake-up's repeated measurement (design failure 96; `signoff sim signoff/bamtune.toml
logic --corner tt` and the +wake_only runs that tests/test_rtl.py makes, on commit a175f36; RTL,
Icarus 13, the tuning bench's curves): 75 cases, failures = 0. F: one measurement, FC_OUT
10.2930 at OTW_LOCK 4986 against the ring's 10.2980, the preset 30 cycles after the bias settle,
error 0.142 %, lock 1.32 us from the settle's end. L1: five measurements from word 768 (the ring at
2.28 cycles, below the counter's range) to the pair 5165 / 10.3008, preset error -1.34 %, g 1.461,
lock 6.74 us; L2: four measurements from word 6197 (18.7 cycles, over FC_OUT's range) to 1614 /
8.2695, error +1.19 %, g 0.988, lock 5.42 us. The 54 wake-ups a corner: one measurement at 20 (tt),
20 (ss) and 22 (ff), at most five, five and six; preset error within 2.26, 2.22 and 1.91 %; lock
within 6.88, 7.14 and 8.22 us of the settle's end (1.40-1.68 us where one measurement serves).
Before it, the same matrix missed at 27 of 54 at each corner (design failures, entry 96).

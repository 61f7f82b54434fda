# Logic benches (Icarus, self-checking)

Each bench prints one `PASS`/`FAIL` line a check, then `N passed, M failed`, and exits non-zero on a
failure. `tests/test_rtl.py` compiles and runs them (`python3 -m pytest tests/test_rtl.py`).

| bench | what | figures it prints |
|---|---|---|
| tb_reset.sv | reset asserted with the clock stopped and analog inputs unknown, held over edges, released; every output bit and rdata at all 16 addresses checked 122 times; registers 0..11 at the product's reset values | `unknown_outputs` |
| tb_code_map.sv | the segmented coarse code against its known answers: reset codes, every band 0..63 loaded (u = thermometer of band/8, cb = band mod 8, the units adding up to the band), tracking across the unary-binary boundary 7 -> 8 -> 7, the dead-ring restart | none |
| tb_loop.sv | bamtune_logic closed around dco_model.sv: O2 after each estimate preset, 500->550 MHz with the estimate and in fallback, 8->12->8, 200 cycles held, the ring 7 % slow (k_T = 0.93), FCW 13 refused, cal_fail, dead ring; the fine code checked against its formula at every tracking edge, and u, cb against the band at every edge | `lock_est_us`, `lock_fallback_us` |
| tb_tcpc.sv | tcpc against equation (6) and the gain formula in double precision: 12 usable fits (ring, concave, near-linear, small coefficients, clamped word, fallback) and 7 that must set cal_fail | `otw_err_lsb`, `g_err_pct` |
| tb_estimator.sv | run by tb/run_estimator.py (signoff bench `estimator`): cal_fit fits each case's points (clr, points one a cycle, start, done), then tcpc takes the unit's own coefficients for every control-word change FCW 8..12 both ways at k_T = 1, 0.93 and 1.07; the script judges against model/fit.py (fit_logic to the bit, reason of a fail included; equation (6) in double precision within 1 fine LSB). Cases: the six measured tuning curves in tests/cases/estimator (8 and 5 points each), the behavioural ring, noisy, bent, negative-coefficient (b < 0, d < 0) and span-end curves, ten fits that must fail, the unit's full input range and random point sets whose verdict must be the reference's (the coefficients behind a fail included) | `failures`, `otw_err_lsb` (stdout); the case table and the fit's latency in estimator.log |
| tb_cosim.sv | the d_cosim wrapper driven through its vectors from the O4 start (75 LSB low, PSTEP = 6), registers loaded at reset: no unknown bit, dout's fields where the wrapper names them, no register write, exactly one preset at edge SETTLE + 9 and the realignment after it, pre set at the load edge and held, codes at the preset word until tracking, realigned error, lock held, trace lines | `cosim_preset_edge`, `cosim_realign_edge`, `cosim_lock_from_realign_us` |

dco_model.sv is the cycle-level behavioural ring: f = fref k_T (a0 OTW + b0)/(OTW + d0) with
a0 = 116, b0 = 110540, d0 = 36815 (150 MHz at code 0, 130 kHz/LSB at 600 MHz, code 3185), ideal
segmented DAC (band = 8 x (u[0] + ... + u[6]) + cb), phase converter, edge detector and counter as
the design notes define them ("Timing at the analog-logic boundary").

Figures of the run of these benches on the working tree with the segmented coarse code and the
wrapper's registers loaded at reset (Icarus 13, `pytest tests/test_rtl.py`): lock_est_us = 0.480
(exact fit, k_T = 1), lock_fallback_us = 2.900, unknown_outputs = 0, otw_err_lsb = 0,
g_err_pct = 0.802, cosim_preset_edge = 11, cosim_realign_edge = 12,
cosim_lock_from_realign_us = 1.38. The tb_loop figures are those of the thermometer logic before
the change, run the same way (0.480 and 2.900).

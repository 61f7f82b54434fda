# Review table: the design review of the plan, a second review's cases, and the reviews of the first loop and of logic, model and corners

Each finding of the design review of the plan (findings O1-O5, L1-L3, B1-B3), each case of the
second review of the plan, each finding of the review of the first loop (R1-R9) and of the review
of logic, model and corners (S1-S6), with the test or run that covers it here and its state.
States: **covered** (the named test or run exists and passes in CI), **covered, unmet** (it runs and
shows a miss, which stands in signoff/pending), **partly** (a part runs; what is missing is said),
**open** (waits for the part named). Figures are schematic unless a row says model.

## Design review of the plan

| id | finding, in short | test or run here | state |
|---|---|---|---|
| O1 | the first gains gave 1.79 MHz and 2.35 dB with the loop delay | `tests/test_loop.py`: model/loop.py, the z-domain loop with the RTL's one-cycle delay and alpha 4.0, beta 0.09 at 130 kHz/LSB; bandwidth and peaking at K x0.8, x1, x1.2 inside the rows (1.136 / 1.445 / 1.793 MHz, 1.32 / 1.13 / 0.99 dB). The model bench (`model`, every corner) measures bandwidth and peaking on the model loop by phase-modulating the reference after the gain trim: in the clean-clone CI run of e928ebb bandwidth 1.51 (tt), 1.415 (ss), 1.411 MHz (ff) and peaking 0.91-1.03 dB after the gain trim's change (O3), model on schematic curves | covered |
| O2 | preset with R_R at the new FCW piles up phase error | `tb/tb_loop.sv` case (a) under `tests/test_rtl.py`: worst \|phi_h\| 3 half steps on the cycle after six presets; gear 63 cycles. The logic bench (`logic`) locks every change between FCW 8 and 12 with the estimate within 1.06 us (behavioural ring on the measured tt curves); the model bench's lock_estimate at six cases (model on schematic curves) | covered |
| O3 | gain trim left out the temperature factor | rtl/tcpc.sv first took K_est = fref FCW NF'(OTW_EST)/NF_EST (the whole drift factor kT); the model bench's g K_measured/K_nom then read 0.79-0.81 at 125 C and 1.19-1.23 at -40 C, bandwidth 1.099 MHz at ss and 1.986 at ff: the transistor curves' fine gain follows kT only to about the power 0.3. tcpc now takes K_est = fref NF'(OTW_EST) (3 + kT)/4, a quarter of the factor, on that measured evidence (a departure from O3's written form; docs/design.md, "Estimate and gain trim"); `tb/tb_tcpc.sv` holds g to the formula in double precision (0.74 % worst), `tests/test_fit.py` the Python reference at kT 0.5, 1, 2; the model bench prints g K/K_nom (model.gk_ratio) beside the bandwidth at every corner (0.950-1.033 in the clean-clone CI run of e928ebb, model on schematic curves) | covered |
| O4 | model against transistors must compare a frequency step | the loop bench starts 10 MHz below its own 600 MHz word by the fit's slope there with a phase step of half a period at the preset, and runs the model (model/agreement.py, model/tb_agree.sv: the same wrapper and registers around the real-number blocks, their curve from the loop's own analog level at each code from its DC point, S6) from the same start, printing loop.model_err_pct as the limits define it: 15.8 % at tt, 11.3 % at ss, 34.3 % at ff in the clean-clone CI run of dcc279e | covered, unmet at ff (pending: model_agreement) |
| O5 | the falling-to-rising filter path was 15-22 ns against 9.5 | `make o5` and `tests/test_rtl.py::test_half_period_sta`: yosys onto sky130_fd_sc_hd at ss_100C_1v60 and OpenSTA with the half-period constraint and 5 % derate: slack -2.664 ns (synthesis alone, no flow resizer), a listed miss | covered, unmet |
| L1 | fref on an ls0 edge: tcheck, refref's gate and latches 0/6 disagree | edge_det: tcheck alone picks chain A (on ls3) or B (on ls9), each a quarter period from the decision it follows; refref half a period after the last count; tcheck sampled by a copy of sa_latch. `make sweeps` (model/l1_sweep.py, fref across both ls0 edges at tt): with 20 ps steps, l1_max_jump_steps = 0.856 over 56 cycles (pass). Rerun after the twelve latches moved to one clock driver (pc_clkdrv) and the level shifters to the ring's complement (R6): 0.856 over 52 cycles, 20 ps steps, 28 cycles a sweep (pass). The 2 ps sweep and the ss/ff sweeps were not run | partly |
| L2 | dead, stuck or flat ring leaves g from a failed fit | rtl: cal_fail sets g = 1, g clamped to [0.5, 2], dead-ring restart and dead bit; `tb/tb_loop.sv` cases (f) and (g), `tb/tb_tcpc.sv` (seven unusable fits set cal_fail) ; the logic bench's H1-H5 (dead ring, ls0 stuck, flat curve, a bump over the residual bound, latches stuck) each end in cal_fail with g = 1 and no unknown bit, and the estimator bench's ten fits that must fail each fail with their reason | covered (logic) |
| L3 | band window without hysteresis; coarse step not 160 | code_map hysteresis [16, 240) with the band change a cycle later; coarse unit = 160 unit devices of the same mirror (analog/dac.sp); the dco bench prints the coarse step in fine LSB (least, largest, at 600 MHz) at every corner and temperature end; the logic bench's case G (`logic`, tb/tb_logic.sv) moves band kb+1 to start at band kb's fine 205 where 550 MHz sits highest in the fine range and locks 500 -> 550 MHz in both modes within the rows' times (behavioural ring on the measured tt curves, model) | covered |
| B1 | range at the binding corners | the dco bench at tt, ss, ff, each at -40 and 125 C (range rows); figures in README | see README |
| B2 | bias and DAC noise shared through vbp | RC low-pass on vbp (res_high_po, about 100 kohm, into the DAC gates and a 5 pF MIM, corner about 25 kHz by estimate) with a start-up bypass in analog/bias.sp; the noise bench's .noise with and without it is not built | partly |
| B3 | phase spacing at ss 600 MHz | ring stages sized by Pelgrom arithmetic to about 1.5 % sigma an edge; the level shifter's estimate is 3-5 ps sigma, over the 2 ps budget (docs/dco.md); the phases bench under mismatch is not built | open, estimate unmet |

## Second review of the plan (cases)

| case | in short | here | state |
|---|---|---|---|
| 1 | integer lock is a dead zone with a limit cycle, not white quantization | phase_detect takes the variable phase at the quantizer's mid-point (m + 1/2), so lock straddles a phase edge and phi_e is never zero (a bang-bang dither of a few ps instead of a sweep of the whole step); the quantization term from the locked model's phase record waits for the noise bench | fixed in the logic; noise term open (pending: noise_quantization) |
| 2 | after sleep the estimate uses a restored FC_OUT from another temperature | at wake-up (coefficients restored, coef_valid set) the logic runs OTW_LOCK and measures FC_OUT over 8 cycles before its preset (rtl/calib.sv); logic bench case F after 10 C of drift: preset error 0.01 %, lock 0.86 us | covered, unmet: 22 cycles, not within the preset's seven (pending: wakeup_preset_cycles) |
| 3 | code_map moves one band a cycle, so a large preset arrives late | the preset loads band and fine directly from OTW_EST and R_R realigns and switches FCW on the cycle those codes act; `tb/tb_loop.sv` case (d): FCW 8 to 12 and back lock in 0.44 us each (behavioural ring in Icarus) | fixed |

## Review of the first loop (findings R1-R9)

| id | finding, in short | test or run here | state |
|---|---|---|---|
| R1 | the loop bench held ls0 to R_R's 3/12 while the preset's phase step moves lock to (3 + PSTEP)/12; the start was 6.4 MHz, not 10 MHz, below the word; the preset marker rose at phi_h's first change; twelve cycles of register writes before the preset | the loop bench reads the phase at the samplers' instant (latch 0's inner clock crossing) against (3 + 6)/12, starts 10 MHz below the 600 MHz word by the fit's slope there, takes the preset from the marker the sequencer's load sets, and the wrapper loads the registers as reset values (model/run.py, rtl/bamtune_cosim.sv). `tests/test_run.py`: a known decay read at the samplers' instant (0.615-0.625 us), the same record with the samplers 0.75 ns after fref (read at fref it would never lock), a record settled at 3/12 fails, a record shorter than 24 cycles past 2 us fails, the start word 9.8-10.2 MHz below; `tb/tb_cosim.sv`: the preset at edge 11, the marker on the load edge, no register write. The loop bench's lock_us in the last clean-clone CI run (commit cd00ef5): 1.30 us at tt, 1.38 at ss, 1.20 at ff (schematic) | covered |
| R2 | d_cosim cannot abandon a time step: a step rejected after the logic advanced is a time reversal | the logic's clock is a fixed-time edge (benches/loop.sp), so the logic's events never hang on a step that ngspice may reject (from fref's crossing the first loop deck reversed at five of 30 rising edges, docs/failures.md); every reversal is read and bounded: longer than the largest step (33 ps), or within that of an edge of fref or of the logic's clock, and the run is refused; loop.reversals and loop.reversal_max_ps printed: 0 at tt, ss and ff in the last clean-clone CI run. `tests/test_measure.py` (reader and bound: known answers, both orders, garbled lines) and `tests/test_run.py` (through the loop's figures) | covered |
| R3 | simulation cost: 75 minutes a loop corner, 35-50 minutes a tuning case | coarse DAC segmented (356 -> 91 MOSFETs, 71 -> 18 code lines), one 21-bit d_cosim output, registers at reset (preset at 0.2 us instead of 0.44, record 2.71 us instead of 3), reltol 3e-3 from recorded comparisons, bypass tried and dropped, 50 time steps a period; the loop deck's cost measured block by block, one twelve-slice sampling-clock driver and R6, 10 % less time; the tuning bench split into runs from the operating point at each group's first code, windows sized per corner; the loop starts from the operating point at its reset codes (`model/run.py` start_ic, `tests/test_run.py`); the eleven unloaded shifter outputs loaded (analog/ocload.sp): ff 7.34 -> 6.54 Newton iterations a point (docs/failures.md, entries 26-30, 32, 50, 51); each bench's minutes in the README | partly: the loop bench is still over its 30 minutes at every corner (pending: loop_minutes), the tuning and model benches over their 10 at some cases (pending: dco_minutes, model_minutes) |
| R4 | unequal phase-line loads | tapload copies ls0's first gates (counter clock, edge_det's ls0 inverter) onto the other lines; the ADC clock buffer takes shifter 0's second output, and the other eleven second outputs carry a copy of its load (analog/ocload.sp: the shifters' xa equal within 0.01 ps at ff -40 C); ls0 still carries the tcheck sampler and ls3, ls9 edge_det's chains (22 ps rising, 13-17 ps falling behind the other nine at ff -40 C in the loop deck) | open (pending: tapload_equal_gates) |
| R5 | the oscillator misses its own budgets (top code at ss -40 C, fine gain, overlap) | not changed here; the segmented DAC keeps the same unit currents (docs/dco.md) | open |
| R6 | the level shifter's complement from a vring inverter | analog/lvlshift.sp takes inb from the ring's own complementary node (p[i] with n[i]; analog/dco.sp wires each shifter to the phase 180 degrees away) and has no vring device left. benches/lvlshift.sp at tt, 430 uA of ring current: falling delay 377 -> 265 ps, rising 180 -> 169 ps, the ring 599 -> 660 MHz (the inverter's load gone); the loop's fit at tt: 100.3 kHz/LSB at the 600 MHz word (88.6 before). The delay mismatch under mismatch (B3's 2 ps) waits for the phases bench | built; its mismatch figure open |
| R7 | calibration span | the logic calibrates itself (rtl/calib.sv, rtl/cal_fit.sv): fine 128, the first point below FC 16, then steps down past FC 5.9 (about 295-790 MHz at 27 C), 5-8 points, a count from below the counter's range refused. The logic bench calibrates on the measured tt curves and `tests/test_rtl.py` on all six (6-7 points from FC 14.8-16.0 down to 5.55-5.90); the estimator bench holds the fit to model/fit.py at the span's ends; the model bench runs the logic's own calibration at 27 C on transistor figures and lock_estimate at both temperature ends | covered (figures in README's table) |
| R8 | FC_OUT as a 4-bit integer | FC_OUT is 4.8 in the registers, tcpc and the wrapper; set from the last calibration point when calibration ends and measured afresh at OTW_LOCK over 8 cycles at wake-up. Logic bench case E (a change straight after calibration: preset error -0.21 %) and F (wake-up after 10 C: FC_OUT 10.3242 against the ring's 10.3153, preset error 0.01 %) | covered, unmet: the wake-up preset comes 22 cycles after the settle, not within the preset's seven (pending: wakeup_preset_cycles) |
| R9 | the start kick named a node inside the ring subcircuit, ignored by ngspice | the kick names the level's node (v(xdut.xdco.p0) in the loop, v(xdut.p0) in the tuning and fit runs); both runners fail a deck whose log says "non-existent node" or an ignored .ic. `tests/test_run.py::test_log_faults`, `tests/test_dco.py` | covered |

## Review of logic, model and corners (findings S1-S6)

| id | finding, in short | test or run here | state |
|---|---|---|---|
| S1 | tcpc recomputes the whole estimate every cycle: 432.5 k um2, -49.2 ns at ss_100C_1v60 | `make -C flow/sta full` (yosys and OpenSTA of the whole logic) prints area and slack; the restructured estimate is not built | open (pending: tcpc_fc_out_width) |
| S2 | the filter's half-period path holds a product and a carry-save tree | `make o5`, `tests/test_rtl.py::test_half_period_sta` (-2.48 ns, a listed miss); the one-hot candidates are not built | open (pending: o5_half_period) |
| S3 | unequal phase-line loads alone break the spacing rows | the phases bench is not built; analog/tapload.sp copies ls0's first gates only | open (pending: tapload_equal_gates) |
| S4 | the top code at ss -40 C is 745 MHz against 800 | the tuning bench at six cases (range rows); the floorplan's wire is not in a tuning run yet | open (pending: oscillator_budgets) |
| S5 | the vbp filter's own resistor puts about 6 ps on the output | the noise bench is not built; the DAC's kick on vbp is not mended | open (pending: vbp_kick) |
| S6 | the model's curve sat 0.25-0.33 % below the transistor loop's ring at the start word | the agreement's curve is measured as the loop runs it: the loop's own analog level, reference, drivers and time step at each code held from its DC point, read at the samplers' instants over eight reference cycles (benches/loop_curve.sp, model/agreement.py, beside the loop deck); the loop bench prints loop.model_start_err_pct and loop.start_scatter_pct; `tests/test_agreement.py` (known answers, the settling sign, a short record). Clean-clone CI run of dcc279e: the pre-preset means agree within -0.10 % (tt), -0.03 % (ss), +0.01 % (ff); the transistors' per-cycle scatter there is 6.1 %, 0.5 % and 9.3 % of the step, stated beside the metric (docs/model.md); model_err_pct 15.8, 11.3 and 34.3 %, the ff figure from the cycles after the realignment | covered; the row stays unmet at ff (pending: model_agreement) |

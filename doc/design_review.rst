=====================
bamtune design review
=====================

The plan was reviewed before any design work by reviewers who had no part in it and who got only
the requirements and the plan. They worked concrete cases through it by hand arithmetic and
reported only the faults that they could show, each with its failing case (findings O1-O5, L1-L3
and B1-B3). A second review of the plan added three cases. The build was then reviewed twice in
the same way three times, first the loop on transistors (R1-R9), then the logic, the model and the
corners (S1-S6), then the oscillator, the phase lines and the bias (T1-T6). No limit was eased.
Each finding below has its failing case, its severity, the fix that was built or the reason for
none, the test or run that covers it here, and its state. Figures are schematic unless a row says
model or extracted; since the ring was drawn, the transistor benches simulate its extracted
netlist beside the other cells' schematics.

Severity
========

blocking
   The IP does not work at a corner that it must cover (no lock, a lock that chatters, a logic
   path that misses its clock at the slow corner), or a sign-off bench cannot give its figure at
   all. No figure that depends on it counts until it is fixed.

major
   A row of the specification is missed, a budget that the architecture sets for such a row is
   broken, or a bench measures something other than its row. It must be fixed, or stand in the
   pending list with its reason, before sign-off.

minor
   It costs margin, run time or trust in a figure, but breaks no row, no budget and no function
   of the IP.

State
=====

covered
   The named test or run exists and passes in CI.

covered, unmet
   It runs and shows a miss, which stands in the pending list.

partly
   A part runs, and the row says what is missing.

open
   It waits for the part named.

A few rows keep states in their own words (fixed, built, see README). Their test or run column
says what runs. S1 and S2 name the runs of the logic's arithmetic rebuilt for its flow.

Design review of the plan
=========================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 30 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - O1
     - The first gains (alpha 3.5 and beta 0.2 LSB a step at 150 kHz/LSB) with the RTL's
       one-cycle loop delay give 1.79 MHz of bandwidth and 2.35 dB of peaking against the 2 dB
       limit. The noise bandwidth of 2.9 MHz puts the total jitter at 15.1 ps against 15.
     - major
     - The gains are alpha 4.0 and beta 0.09 at 130 kHz/LSB (Kp 0.125, Ki 0.0028), which give
       1.48 MHz and 1.1 dB by the review's arithmetic and stay within 1.16-1.84 MHz over a gain
       error of 20 %.
     - ``tests/test_loop.py`` runs model/loop.py, the z-domain loop with the RTL's one-cycle delay
       and these gains, and holds bandwidth and peaking inside the rows at K x0.8, x1 and x1.2
       (1.136, 1.445 and 1.793 MHz, 1.32, 1.13 and 0.99 dB). The model bench (``model``, every
       corner) measures both on the model loop by phase-modulating the reference after the gain
       trim. In the clean-clone CI run of e928ebb, after the gain trim's change (O3), it read
       1.51 MHz at tt, 1.415 at ss and 1.411 at ff, with 0.91-1.03 dB of peaking (model on
       schematic curves).
     - covered
   * - O2
     - From 500 to 550 MHz with the estimate, R_R runs at the new FCW during the seven preset
       cycles while the ring stays at 500 MHz. About 84 steps of phase error pile up, and lock
       takes 2.4-2.9 us against 2.5.
     - major
     - The integrator and the codes are frozen and R_R keeps the old FCW over the seven-edge
       preset hold. At the preset the integrator takes OTW_EST and lock is cleared. On the next
       edge R_R is realigned to R_V rounded plus 3/12 and switches to the new FCW. Gear (alpha x2,
       beta x4) then holds for 63 cycles, because the plan's 40 left the slow pole to finish the
       lock.
     - ``tb/tb_loop.sv`` case (a) under ``tests/test_rtl.py`` reads a worst ``|phi_h|`` of
       3 half steps on the cycle after six presets, with the gear at 63 cycles. The logic bench
       (``logic``) locks every change between FCW 8 and 12 with the estimate within 1.06 us
       (behavioural ring on the measured tt curves). The model bench runs lock_estimate at six
       cases (model on schematic curves).
     - covered
   * - O3
     - The gain trim took K_est from the fit's slope alone and left out the temperature factor
       FC_OUT/NF_LOCK. At ss 125 C and ff -40 C the bandwidth lands near 1.8 and 1.15 MHz, at the
       edges of its window, with no margin left for the loop's other gain errors.
     - major
     - tcpc first took the review's form, K_est = fref FCW NF'(OTW_EST)/NF_EST (the whole drift
       factor kT). The model bench then read g K_measured/K_nom at 0.79-0.81 at 125 C and
       1.19-1.23 at -40 C, and bandwidth 1.099 MHz at ss and 1.986 at ff, because the transistor
       curves' fine gain follows kT only to about the power 0.3. tcpc now takes
       K_est = fref NF'(OTW_EST) (3 + kT)/4, a quarter of the factor. This departs from the
       review's written form on that measured evidence ("bamtune design notes", "Logic",
       estimate and gain trim; "Design failures", entry 54).
     - ``tb/tb_tcpc.sv`` holds g to the formula in double precision (0.74 % worst), and
       ``tests/test_fit.py`` holds the Python reference for kT from 0.5 to 2. The model bench
       prints g K/K_nom (model.gk_ratio) beside the bandwidth at every corner, 0.950-1.033 in the
       clean-clone CI run of e928ebb (model on schematic curves).
     - covered
   * - O4
     - The model was to be compared with the transistors on a phase step from exact codes, whose
       only frequency excursion is about 3 MHz. A static curve offset of 0.1 % is then already
       19 % of the step, so the row would measure the curve fit's error, not agreement on a
       frequency step.
     - major
     - The loop bench starts 10 MHz below its own 600 MHz word, by the fit's slope there, with a
       phase step of half a period at the preset. The model runs from the same start
       (model/agreement.py and model/tb_agree.sv, the same wrapper and registers around the
       real-number blocks), on a curve read from the loop's own analog level at each code from
       its DC point (S6).
     - The loop bench prints loop.model_err_pct as the limits define it. It read 15.8 % at tt,
       11.3 % at ss and 34.3 % at ff in the clean-clone CI run of dcc279e.
     - covered, unmet at ff (pending: model_agreement)
   * - O5
     - The falling-to-rising filter path (decode, unwrap, two 16-bit subtracts, a 16 x 10
       multiply by alpha g, the integrator's add and code_map) takes 15-22 ns at ss_100C_1v60
       against 9.5 ns.
     - blocking
     - The phase error is accumulated incrementally, alpha g and beta g are sums of at most three
       signed powers of two set at the preset, the band change acts a cycle later and the
       integrator has a full cycle. The fast sums are modules of their own. S2's candidates
       close the path.
     - ``make o5`` and ``tests/test_rtl.py::test_half_period_sta`` synthesise the path with yosys
       onto sky130_fd_sc_hd at ss_100C_1v60 and time it in OpenSTA with the half-period
       constraint and a 5 % derate: +2.437 ns (synthesis alone, no flow resizer; -2.482 ns before
       S2). The count's capture at its 9.7 ns arrival misses by 0.087 ns (pending:
       o5_half_period).
     - covered; the capture unmet
   * - L1
     - Locked at an integer FCW, the fref edge can sit on an ls0 edge, where tcheck, refref's gate
       and latches 0 and 6 decide at instants tens of ps apart. In 10-20 % of cycles they
       disagree and R_V jumps by 12 steps, so lock and lol chatter. refref's gate also had only
       0.8 ns to resolve.
     - blocking
     - In edge_det, tcheck alone picks chain A (on ls3) or chain B (on ls9), each a quarter
       period from the decision it follows. refref comes half a period after the last count, and
       tcheck is sampled by a copy of sa_latch. R_R's fraction is 3/12 after reset and preset.
       The twelve latches later moved to one clock driver (pc_clkdrv) and the level shifters to
       the ring's complement (R6).
     - ``make sweeps`` (model/l1_sweep.py) sweeps fref across both ls0 edges at tt. With 20 ps
       steps it read l1_max_jump_steps = 0.856 over 56 cycles (pass). The rerun after pc_clkdrv
       and R6 read 0.856 over 52 cycles, with 20 ps steps and 28 cycles a sweep (pass); after S3's
       taps' move (edge detector and counter on lt0, lt3, lt9) 0.856 over 56 cycles, with 20 ps
       steps and 30 cycles a sweep (pass; "Phase detection", L1 sweep, coarse sweep 3). The 2 ps
       sweep and the ss and ff sweeps were not run.
     - partly
   * - L2
     - A dead, stuck or flat ring at first power-up gives a singular fit and cal_fail, and the
       fallback kept g from the failed fit (zero, negative or huge, so the loop is unstable). A
       stuck ring left phi_e wrapping and the logic tracking forever.
     - major
     - cal_fail sets g = 1, and g is clamped to [0.5, 2]. A count unchanged on two consecutive
       cycles restarts the ring from the reset codes, and the third restart sets the dead bit.
     - ``tb/tb_loop.sv`` cases (f) and (g), and ``tb/tb_tcpc.sv`` (seven unusable fits set
       cal_fail). The logic bench's H1-H5 (dead ring, ls0 stuck, flat curve, a bump over the
       residual bound, latches stuck) each end in cal_fail with g = 1 and no unknown bit. Each of
       the estimator bench's ten fits that must fail does fail, with its reason.
     - covered (logic)
   * - L3
     - The band window [48, 208), exactly 160 wide, has no hysteresis. A real coarse step of
       205 LSB, which the 20 % overlap allows, leaves a gap that the loop dithers across every few
       cycles and never locks, and the same DNL puts the estimate 2.5 % off.
     - blocking
     - code_map keeps the band while fine stays in [16, 240) and moves it a cycle later, with fine
       by -+160. The coarse unit is 160 unit devices of the fine DAC's own mirror
       (analog/dac.sp).
     - The dco bench prints the coarse step in fine LSB (least, largest and at 600 MHz) at every
       corner and temperature end. The logic bench's case G (``logic``, ``tb/tb_logic.sv``)
       starts band kb+1 at band kb's fine 205, where 550 MHz sits highest in the fine range, and
       locks 500 -> 550 MHz in both modes within the rows' times (behavioural ring on the
       measured tt curves, model).
     - covered
   * - B1
     - A 1100 MHz top code at tt gives about 590 MHz at ss 125 C on the schematic and about 470
       after extraction (limit 630). The beta multiplier's current rises about 1.87 times from
       -40 to 125 C, so 300 MHz at ff -40 C becomes about 480 MHz at ff 125 C (limit 380).
     - blocking
     - The oscillator is sized to the review's budgets at the binding cases, a top code of at
       least 800 MHz at ss at both temperature ends and a lowest code of at most 300 MHz at ff
       1.89 V 125 C, with 63 coarse bands. The loop gains were derived again (O1). The top code
       still misses its 800 MHz budget at ss -40 C (R5, S4).
     - The dco bench at tt, ss and ff, each at -40 and 125 C (range rows). The figures are in the
       README's results.
     - see README
   * - B2
     - Bias and DAC noise is frequency noise that every unit shares through vbp, about
       -90 dBc/Hz at 1 MHz. It gives 8-12 ps above the loop band instead of 3 ps in band, and a
       total of 16-18 ps against 15.
     - major
     - An RC low-pass on vbp (res_high_po, about 100 kohm, into the DAC gates and a 5 pF MIM,
       corner about 25 kHz by estimate) with a start-up bypass in analog/bias.sp. S5 finds the
       resistor's own noise too large.
     - The noise bench's .noise with and without the filter is not built.
     - partly
   * - B3
     - At ss 600 MHz, 3 ps of level-shifter sigma (3 % of a spacing) and 2 % of ring mismatch
       give 3.5 % rms on average, and the worst of 12 spacings passes the 5 % limit about 40 %
       of the time.
     - major
     - The ring stages are sized by Pelgrom arithmetic to about 1.5 % sigma an edge. The level
       shifter's estimate is 3-5 ps sigma, over the 2 ps budget ("The oscillator (dco): design
       notes"), and R6 takes its complement from the ring.
     - The phases bench under mismatch is not built.
     - open, estimate unmet

Second review of the plan
=========================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 30 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - case 1
     - At an integer control word the locked loop sits in the quantizer's dead zone and sweeps
       the whole phase step in a limit cycle, so its quantization error is not the white term
       that the jitter budget assumes.
     - major
     - phase_detect takes the variable phase at the quantizer's mid-point (m + 1/2), so lock
       straddles a phase edge and phi_e is never zero. The loop then dithers by a few ps in
       bang-bang fashion instead of sweeping the whole step.
     - The quantization term from the locked model's phase record waits for the noise bench.
     - fixed in the logic; noise term open (pending: noise_quantization)
   * - case 2
     - After sleep the estimate uses a restored FC_OUT that was measured at another temperature,
       so the preset lands off the new word.
     - major
     - At wake-up (coefficients restored, coef_valid set) the logic runs OTW_LOCK and measures
       FC_OUT over 8 cycles before its preset (rtl/calib.sv).
     - The logic bench's case F after 10 C of drift reads a preset error of 0.142 % and lock in
       1.32 us (commit a175f36); after a move across the range see W1.
     - covered, unmet: 30 cycles, not within the preset's seven (pending: wakeup_preset_cycles)
   * - case 3
     - code_map moves one band a cycle, so a preset across many bands reaches its codes late.
     - major
     - The preset loads band and fine directly from OTW_EST, and R_R realigns and switches FCW on
       the cycle those codes act.
     - ``tb/tb_loop.sv`` case (d) locks FCW 8 to 12 and back in 0.44 us each (behavioural ring
       in Icarus).
     - fixed

Review of the first loop (findings R1-R9)
=========================================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 30 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - The loop bench held ls0 to a fixed 3/12 target, while the preset's phase step of
       PSTEP = 6 moves lock to (3 + 6)/12 at the samplers' instant, so lock_us found no window at
       any corner. The start was 6.4 MHz below the word, not the limits' 10 MHz. The preset marker
       rose at phi_h's first change, and twelve cycles of register writes came before the preset.
     - blocking
     - The loop bench reads the phase at the samplers' instant (latch 0's inner clock crossing)
       against (3 + 6)/12 and starts 10 MHz below the 600 MHz word by the fit's slope there. The
       preset is taken from the marker that the sequencer's load sets, and the wrapper loads the
       registers as reset values (model/run.py, rtl/bamtune_cosim.sv).
     - ``tests/test_run.py`` reads a known decay at the samplers' instant (0.615-0.625 us) and the
       same record with the samplers 0.75 ns after fref (read at fref it would never lock). A
       record settled at 3/12 fails, a record shorter than 24 cycles past 2 us fails, and the
       start word lies 9.8-10.2 MHz below. ``tb/tb_cosim.sv`` checks the preset at edge 11, the
       marker on the load edge and no register write. The loop bench's lock_us read 1.30 us at
       tt, 1.38 at ss and 1.20 at ff in the clean-clone CI run of cd00ef5, and 1.52, 1.28 and
       0.90 us in that of dcc279e (schematic).
     - covered
   * - R2
     - ngspice's d_cosim cannot abandon a time step. Whenever ngspice rejects a step after the
       logic advanced, the Icarus shim prints a time reversal (68 in the tt run), and the bench
       refuses the run.
     - blocking
     - The logic's clock is an edge at fixed times (benches/loop.sp), so its events never hang on
       a step that ngspice may reject. Taken from fref's crossing, the first loop deck reversed at
       five of 30 rising edges ("Design failures", entry 27). Every reversal left is read and
       bounded, and one longer than the largest step (33 ps), or within that of an edge of fref or
       of the logic's clock, refuses the run.
     - The loop bench prints loop.reversals and loop.reversal_max_ps, 0 at tt, ss and ff in the
       clean-clone CI run of dcc279e. ``tests/test_measure.py`` covers the reader and the bound
       (known answers, both orders, garbled lines), and ``tests/test_run.py`` covers them through
       the loop's figures.
     - covered
   * - R3
     - The transistor loop took 75 minutes a corner (ff passed its 80-minute budget) and the
       tuning bench 35-50 minutes a case, against a 120-minute CI that must still take the model,
       every corner, the layout, noise, phases and faults. The DAC's 63 unary units (356 MOSFETs)
       and the tuning bench's 71 code buffers were a third to a half of every deck.
     - major
     - The coarse DAC is segmented (356 -> 91 MOSFETs, 71 -> 18 code lines), d_cosim has one
       21-bit output and the registers start at reset (preset at 0.2 us instead of 0.44, record
       2.71 us instead of 3). reltol is 3e-3 from recorded comparisons, bypass was tried and
       dropped, and the step is 50 a period. The loop deck's cost was measured block by block,
       and one twelve-slice sampling-clock driver with R6 took 10 % off. The tuning bench runs
       from the operating point at each group's first code with windows sized per corner, and the
       loop starts from the operating point at its reset codes (``model/run.py`` start_ic). The
       eleven unloaded shifter outputs are loaded (analog/ocload.sp), so ff took 6.54 Newton
       iterations a point instead of 7.34 ("Design failures", entries 26-30, 32, 50 and 51).
     - ``tests/test_run.py`` checks the start at the reset codes. Each bench's minutes are in the
       README's results.
     - partly: the loop bench over its 30 core-minutes a run at ss and ff (pending:
       loop_minutes; 26.1-36.5 in the clean-clone CI run of b43cccb by the benches' own account);
       the tuning and model benches within their 10 on one core there (5.1-7.9 and 5.3-7.5
       core-minutes a run)
   * - R4
     - ls0 also drives edge_det's 1.3/3 um inverter and the 5.5 um tcheck sampler input, and ls3
       and ls9 two chain clocks each, beyond the tapload on the other lines. That is about
       10-15 fF and 20-30 ps of systematic skew, 8-12 % of a phase step before any mismatch
       (limit 5 % rms).
     - major
     - tapload copied ls0's first gates onto the other lines, which left ls0 with the tcheck sampler
       and ls3 and ls9 with edge_det's chains. Since S3 the counter, the edge detector and the ADC
       clock tap the shifters' second outputs (lt0, lt3, lt9, lsadc), so every sampled line carries
       the same gates (two latch inputs and its route) and tapload is gone (S3 has the figures).
     - The phases bench with mismatch off (model/phases.py, schematic): 0.19 / 0.37 % at tt and
       0.28 / 0.41 % at ss (400 / 600 MHz), against S3's 1 %. The loop bench's sampled lines in lock
       at tt: 0.33 % (loop.lock_spacing_pct, `signoff sim ... loop --corner tt` on commit 3ac54f5);
       0.31, 0.37 and 0.49 % at tt, ss and ff in the clean-clone CI run of fee6636; on the drawn
       ring, extracted (its twelve nodes 4.61-4.99 fF), 0.39, 0.51 and 0.59 % in the clean-clone CI
       run of 2d74943.
     - covered; met (systematic)
   * - R5
     - The oscillator misses its own budgets. The top code reached 668 MHz at ss -40 C against
       the 800 MHz budget that keeps 630 after extraction, the fine gain was 85 kHz/LSB at tt
       against 130, and the band overlap 15 % at tt -40 C (limit 20), from coarse steps of
       121-216 fine LSB that the DAC bench (152-164 in current) did not show.
     - major
     - The bias diode is 800 U instead of 940 (17.5 % more unit current), and the DAC cascodes every
       unit (S5), so the mirror keeps 0.23 V and the current, not the headroom, sets the top code
       at ss -40 C (vring 1.350 V there; the units leave saturation near 1.40 V).
     - The tuning bench at six cases (working tree of the DAC's branch, schematic, the -40 C cases
       at 100 steps a period, as the bench now runs them): top code 852.3 MHz at ss -40 C and
       1175.3 at ss 125 C, lowest code 187.6 MHz at ff 125 C, least overlap 32.1-36.8 %, coarse
       steps 157.5-173.1 fine LSB against the DAC bench's 159.8-160.9. Fine gain 118.8 kHz/LSB at
       tt 27 C (static-code deck): 10 % more current again would put ff 125 C's top near 1.8 GHz
       and cut the cascodes' margin at ss -40 C. The clean-clone CI run of fee6636: top code 855.7
       and 1180.5 MHz at ss, lowest code 188.6 MHz at ff 125 C, least overlap 33.1 %. On the drawn
       ring, extracted (clean-clone CI run of 2d74943): top code 817.6 MHz at ss -40 C and 1136.9 at
       ss 125 C, lowest code 181.1 MHz at ff 125 C, least overlap 32.1-36.9 %, coarse steps
       154.3-173.3 fine LSB; the fine gain at the band of 600 MHz falls 4-6 % against the schematic
       (72.1-183.0 kHz/LSB over the six cases).
     - covered; met but the fine gain (pending: oscillator_budgets)
   * - R6
     - The level shifter took its complement from a vring inverter, whose mismatch puts the
       falling path at an estimated 3-5 ps sigma, over B3's 2 ps.
     - major
     - analog/lvlshift.sp takes inb from the ring's own complementary node (p[i] with n[i], and
       analog/dco.sp wires each shifter to the phase 180 degrees away) and has no vring device
       left.
     - benches/lvlshift.sp at tt with 430 uA of ring current reads a falling delay of 265 ps
       instead of 377 and a rising one of 169 ps instead of 180, and the ring runs at 660 MHz
       instead of 599 (the inverter's load gone). The loop's fit at tt reads 100.3 kHz/LSB at the
       600 MHz word (88.6 before). The delay spread under mismatch (B3's 2 ps) waits for the
       phases bench.
     - built; its mismatch figure open
   * - R7
     - The 27 C calibration spanned only the codes of 380-630 MHz at 27 C, but the bias current
       moves about 0.8 times at -40 C and 1.3 times at 125 C. The 500 -> 550 MHz step at -40 C
       then needs words that 27 C puts near 690 MHz, so the fit and its slope are extrapolated
       past the last point.
     - major
     - The logic calibrates itself (rtl/calib.sv, rtl/cal_fit.sv) at fine 128 from the first
       point below FC 16, then in steps down past FC 5.9 (about 295-790 MHz at 27 C), with 5-8
       points. A count from below the counter's range is refused.
     - The logic bench calibrates on the measured tt curves and ``tests/test_rtl.py`` on all six
       (6-7 points from FC 14.8-16.0 down to 5.55-5.90). The estimator bench holds the fit to
       model/fit.py at the span's ends. The model bench runs the logic's own calibration at 27 C
       on transistor figures, and lock_estimate at both temperature ends.
     - covered (figures in README's table)
   * - R8
     - FC_OUT was a 4-bit integer. A wake-up remeasure (second review, case 2) of 9.71 cycles at
       FCW 10 could not be held, and any control-word change before a first lock preset from the
       reset pair (word 4800, FC 12), about 280 MHz instead of 500 at ss -40 C.
     - major
     - FC_OUT is 4.8 in the registers, tcpc and the wrapper. It is set from the last calibration
       point when calibration ends and measured afresh at OTW_LOCK over 8 cycles at wake-up (and
       again at the estimate's word after a large move, W1).
     - The logic bench's case E (a change straight after calibration) reads a preset error of
       -0.21 %. Case F (wake-up after 10 C) reads FC_OUT 10.3242 against the ring's 10.3153 and a
       preset error of 0.01 %.
     - covered, unmet: the wake-up preset comes 30 cycles after the settle, not within the
       preset's seven (pending: wakeup_preset_cycles)
   * - R9
     - Every loop and tuning log said "IC on non-existent node - xdut.xdco.xring.p0, ignored".
       The start kick named a node inside the ring subcircuit, which ngspice drops, so each ring
       started from its operating point's numerical imbalance, late and differently at each
       corner.
     - minor
     - The kick names the node as the level calls it (v(xdut.xdco.p0) in the loop, v(xdut.p0) in
       the tuning and fit runs). Both runners fail a deck whose log says "non-existent node" or
       shows an ignored .ic.
     - ``tests/test_run.py::test_log_faults``, ``tests/test_dco.py``
     - covered

Review of logic, model and corners (findings S1-S6)
===================================================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 30 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - S1
     - tcpc recomputes the whole estimate every cycle as a seven-stage pipeline of full-width
       products and divide digits, though its inputs change only at a control-word write, a
       wake-up or a calibration. It takes 432.5 k um2 of the whole logic's 594 k, and its worst
       full-cycle slack is -49.2 ns at ss_100C_1v60 before any wire. The stock flow would take
       200-300 core-minutes and still miss.
     - blocking
     - Built in tcpc's own small serial unit (tcpc_terms) rather than on the fit unit's datapath:
       rho = B/A, a rho and b rho, sigma and A's mantissa are computed in 43 cycles when a, b, d or
       OTW_LOCK change, and while locked from I_int (a lock snapshot every 256 cycles, copied into
       OTW_LOCK at the next FCW write). A change takes FCW and FC_OUT alone: num' and den' on one
       13 x 36 multiplier, the divide on one four-digit unit, g's 10-bit products, ready six edges
       after the change (the estimate's schedule: "bamtune design notes", Logic, estimate and gain
       trim). The whole logic is 345 k um2 and -1.97 ns, over both budgets after three recorded
       attempts (design failure 61; pending: logic_budget); left: the terms on cal_fit's datapath
       and cal_fit's own width.
     - ``make -C flow/sta full`` on commit d9c1d44: 345 056 um2, full cycle -1.966 ns (it fails
       on both budgets); tb_tcpc (the word within 1 LSB, g within 1.5 %, the reset values' terms
       against the serial unit's); the estimator bench, 0.4999 LSB; the logic bench's change,
       wake-up and calibration cases (RTL, Icarus); the clean-clone CI run of 32e93e7: every lock
       row met (model: with the estimate 1.38-2.18 us, fallback 2.82-3.38, bandwidth 1.40-1.51 MHz;
       transistors 1.52, 1.36 and 0.90 us).
     - covered, unmet
   * - S2
     - The filter's falling-to-rising path (O5) is too long by structure. Capture, Booth digit
       select on the count, five carry-save levels over ten operands, a 28-bit add, clip and mux
       come to 9.3-12.2 ns at ss_100C_1v60 after the derate, against 10 ns, and no mapping closes
       it.
     - blocking
     - Built: the full cycle prepares seventeen count candidates (delta -8..+8, not the review's
       nine: with nine the fallback change 12 -> 8 locked in 8.42 us, design failure 62) and nine
       phase-error rows from rising-edge registers; the half period selects one of each one-hot,
       adds once, clips and muxes. A delta outside the set takes the nearest candidate for that
       cycle while phi_h stays exact ("bamtune design notes", The half-period path).
     - ``make o5`` and ``tests/test_rtl.py::test_half_period_sta``: +2.437 ns (at least 1.5 asked);
       logic bench case J (count glitches of +-10 relock in 1.06 and 1.10 us) and case B's changes
       8 to 12 both ways in both modes; tb_loop's fast-path and phase-error checks; the planted
       count-select slip (tests/faults/filter_count_select.patch) caught. The count's own capture
       misses by 0.087 ns (pending: o5_half_period).
     - covered
   * - S3
     - Unequal phase-line loads (R4) alone break the spacing rows. In the ff -40 C loop deck ls0,
       ls3 and ls9 cross 22 ps after the other nine, which at 600 MHz and with no mismatch is
       15.6 ps rms over the twelve spacings, 11 % of a phase step against 5 %. In lock, ls0's own
       edges also move by 12-14 ps peak at the reference rate (-31 to -33 dBc as phase
       modulation), because the line is kicked at the instant it is sampled.
     - major
     - The extra taps moved off the sampled lines onto the shifters' second outputs, which the
       samplers do not see: lt0 (shifter 0) drives the counter's clock and the edge detector's lt0
       gates, lt3 and lt9 its chains, lsadc (shifter 6) the ADC clock buffer; the other eight second
       outputs keep their ocload. Counted each way ("The oscillator (dco): design notes", second
       outputs): copies would have added about 250 MOSFETs to the loop (the tcheck sampler's copy on
       eleven lines for its kickback); the move removed 28 and added none. The loop bench saves
       every sampled line and prints their spacing and each line's reference-rate period
       modulation in lock.
     - The phases bench (dco level, the real phase converter and every second output's gates, 200
       steps a cycle) with mismatch off: 0.19 / 0.37 % at tt, 0.28 / 0.41 % at ss (400 / 600 MHz),
       met. Under mismatch, 12 samples a corner (clean-clone CI run of fee6636): tt 3.27-7.66 % at
       400 MHz and 2.97-6.98 % at 600, ss 4.98-11.66 % and 3.65-8.23 %, unmet: the level shifters'
       delay spread (2.7-5.8 ps rms at tt and 3.9-7.2 ps at ss at 600 MHz against B3's 2 ps) and the
       ring's own 0.9-2.5 % at 600 MHz.
       The loop at tt (commit 3ac54f5, schematic): spacing in lock 0.33 %; every line's period
       moves by 31-37 ps pp at the reference rate (ls0 31.1, worst 37.4), common to all twelve,
       so ls0 is no longer kicked alone; spur -58.0 dBc (was -51.3). L1 sweep (coarse: 20 ps
       steps, 30 cycles): largest jump 0.856 of a step, met.
     - covered; systematic met, mismatch rows unmet (pending: phase_spacing_400, phase_spacing_600)
   * - S4
     - The schematic's top code at ss -40 C is 745 MHz against the plan's 800, and a drawn ring
       in one row of six stages adds 10-16 fF of wire a node instead of 3 fF. The drawn ring would
       then reach only 600-660 MHz there, and will likely miss 630.
     - major
     - The 800 U bias diode (the review's 10 % gave 686 MHz with the floorplan's wire; design
       failures, entry 68). The ring's floorplan (two folded rows, stage 5 beside stage 0, every
       link one stage pitch, each shifter pair beside its stage) and its per-node wire estimate
       (3.3-4.3 fF against the 10 fF budget) are in the oscillator's design notes. The ring is
       drawn on that floorplan (layout/ring.py, "Ring core layout"): every link 10.10 um on met2,
       4.61-4.99 fF a phase node extracted.
     - Tuning bench at ss -40 C: 852.3 MHz on the schematic (3 fF a node), 725.6 MHz with 10 fF a
       ring node (scratch copy of the ring, >= 700); ss 125 C 1175.3 MHz; 855.7 and 1180.5 MHz in
       the clean-clone CI run of fee6636. The drawn ring, extracted (signoff/ring.toml, DRC and
       LVS clean): ring_fmax 817.7 MHz at ss -40 C and 977.8-1583.4 MHz at the six cases
       (`signoff run signoff/ring.toml` on commit c2f1842), 0.884-0.899 of the bare schematic and
       0.954-0.967 of the schematic with 3 fF a node.
     - covered; met (extracted)
   * - S5
     - The vbp filter's own resistor (about 100 kohm into about 70 pF, corner 21-25 kHz) puts
       41 nV/rtHz on vbp below its corner, about 6 ps rms through the loop from 10 kHz to 25 MHz.
       With the DAC units' channel noise that is about 7 ps against the plan's 3 ps line, and the
       total reaches 15.1 ps with white quantization (limit 15).
     - major
     - The filter resistor is 2 Mohm of res_high_po (l = 2000 um; corner 1.7 kHz, about 48 pF
       on vbp), and the bias's start-up was rebalanced for it (XBO4 holds the boost's source once
       it ends, XBO1 25 x W 1 L 1, XBY m 2, a 0.8 pF timer; "Design failures", entries 65-66). The
       review's 6 ps counted the resistor only: the beta multiplier's devices gave 15.2 ps of the
       16.0. The DAC's kick is removed at its source: an always-on cascode under every unit (vcas
       from a five-band replica in the DAC, 5 pF to vdd) holds each unit's drain still when its
       steering pair switches.
     - .noise of the DAC current at the 600 MHz code (benches/dac_noise.sp, tt 27 C, band 30
       fine 128, referred by model/noise.py with K_I = 1.27 MHz/uA through a 1.45 MHz, 1.1 dB
       type-II loop, 10 kHz-25 MHz, schematic): bias node 1.50 ps (<= 2; 16.0 before), DAC plus
       bias 3.67 ps (<= 4; 16.3 before), the DAC units' own 3.35 ps. Start-up 0.54-0.97 us after en
       at seven cases (benches/bias.sp against the DC value); XBY's junction leaks 176 pA at 125 C,
       0.36-0.39 mV on vbp (+0.4 % of the DAC current). Noise at tt 27 C only. The DAC's kick
       (benches/dac_kick.sp, tt 27 C): a 30-band step (33 -> 63, 63 -> 33, 30 -> 60, 60 -> 30, fine
       255) moves vbp by 0.046 mV at the peak (0.84 mV before); the hot corners' top codes, where
       the cascodes keep 43-74 mV, are not simulated.
     - covered; bias noise and kick met at tt (the jitter row waits for the noise bench)
   * - S6
     - The model's 33 % disagreement at ff was a static curve offset, not the DAC's step
       response. Before the preset the transistor loop's ring ran 0.25-0.33 % faster than the
       model's curve at the start word, so the model's step was 10.0 and 8.4 MHz against the
       transistors' 8.6 and 6.4 at tt and ff. The curve came from a short tuning run whose DAC
       drains and vbp still carried each code step's kick.
     - major
     - The agreement's curve is measured as the loop runs it. The loop's own analog level,
       reference, drivers and time step are held at each code from its DC point and read at the
       samplers' instants over eight reference cycles (benches/loop_curve.sp, model/agreement.py,
       beside the loop deck; "Design failures", entry 57).
     - The loop bench prints loop.model_start_err_pct and loop.start_scatter_pct, and
       ``tests/test_agreement.py`` checks known answers, the settling sign and a short record. In
       the clean-clone CI run of dcc279e the pre-preset means agree within -0.10 % (tt), -0.03 %
       (ss) and +0.01 % (ff). The transistors' per-cycle scatter there is 6.1 %, 0.5 % and 9.3 %
       of the step, stated beside the metric ("The model bench", "The model against the
       transistors"). model_err_pct reads 15.8, 11.3 and 34.3 %, the ff figure from the cycles
       after the realignment; with the oscillator, phase-line and bias changes (S3-S5), 21.1, 10.0
       and 21.9 % in the clean-clone CI run of fee6636 (start frequencies within -0.01, -0.01 and
       +0.30 %); on the drawn ring, extracted, 13.2, 15.7 and 23.3 % in the clean-clone CI run of
       2d74943 (start frequencies within -0.01, -0.01 and +0.29 %).
     - covered; the row stays unmet at ff (pending: model_agreement)

Review of the oscillator, phase lines and bias (findings T1-T6)
===============================================================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 30 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - T1
     - Latch k compares one shifter's rising edge with another's slow falling edge, so the pair
       stands on the same side of vdd/2 for 74-78 ps after every edge at tt (50-111 ps over the
       corners) and crosses near 1.27 V. The quantizer's boundaries are these pair crossings,
       which the phases bench did not read, and the ADC clock's duty is 54.0-56.8 % in the loops.
     - major
     - Built: the phases bench reads the latches' boundaries (err400_pct, err600_pct; the lines'
       rising crossings as line_err*) and prints the largest same-side window; the loop bench
       prints pair_window_ps and adc_duty_pct and reads its lock in latch 0's frame (design
       failures, entry 87); the outbuf bench runs on a real shifter line; the lvlshift bench
       (model/lvlshift_bench.py) holds the window to 20 ps as the project row lvlshift_window at
       every corner and temperature end. The shifter: attempt 1, AC-coupled inverters at their own
       trip point, withdrawn (design failures, entry 80); attempt 2, a current-mirror shifter (in
       pulls xa down, inb pulls a pfet diode whose 1 : 3 mirror pulls xa up, so both edges are one
       race of the same two currents; "The oscillator (dco): design notes", Level shifter as a
       current mirror; design failures, entries 85 and 86).
     - Clean-clone CI run of b43cccb (the current-mirror shifters; the ring at twice the width,
       extracted): lvlshift_window 2.5-19.8 ps at the six cases (rising and falling delays
       189-269 ps; 2.84-4.81 mW for the twelve); the loop's ADC clock duty 51.1 % at tt and 50.4 %
       at ff (no ss figure: no lock, lock_transistors) and its pair window 51.2 and 62.6 ps, where
       the latches' clock kicks the one line that is switching as they fire (the lvlshift bench,
       without that clock, reads the shifter's own window); the outbuf bench on shifter 6's second
       output at 591.1 MHz, tt, schematic: 51.05 % (the line 50.28 %). The former cell: windows
       31.1-122.2 ps, the loops' duty 53.9-56.5 %.
     - covered; lvlshift_window and the ADC clock's duty met
   * - T2
     - The phase-spacing rows cannot be met by sizing the present shifter: its spread must fall
       about 2.5 times, which by area means about 50 fF more gate a ring node and a top code near
       375 MHz at ss -40 C. The ring's own stage mismatch (1.4-3.3 % by sample) is over its 1.5 %.
     - major
     - The ring's part is built: its stages at twice the width (main W 8 / 16 um in two fingers,
       couplers 2.8 / 5.6 um), drawn on the same floorplan (6.88-7.24 fF a phase node), with the
       DAC's units at twice the area and 1.7 times the unit current, so that the frequency at a
       code stays near the first drawing's (twice the current ran the top codes 15-17 % higher and
       the counter miscounted at tt 125 C 1.71 V; design failures, entries 81-83). The shifter's
       part: the current-mirror shifter (T1), its inputs 4.9 um of lvt gate a ring node (0.74 um^2
       against the former pair's 1.05), sized for Pelgrom.
     - The phases bench's mismatch rows on the latches' boundaries, 12 samples at tt and ss
       (clean-clone CI run of b43cccb, the current-mirror shifters, the ring at twice the width,
       extracted): 1.25-4.37 % and 1.87-5.44 % at 400 MHz, 1.31-4.25 % and 1.83-5.26 % at 600 MHz
       (two and one of the ss samples over 5 %; the former cells 2.25-5.02 / 4.04-8.39 and
       2.56-4.80 / 2.89-6.02 % in the run of a124752); the ring's own share 0.58-1.70 % at tt and
       0.79-2.53 % at ss, the shifters' delay spread 2.8-5.7 and 4.0-7.9 ps at 400 MHz, 1.3-3.4
       and 2.2-4.3 ps at 600 MHz (B3: 2 ps). ring_fmax 846.1-1744.7 MHz over the twelve cases
       of the counter's table (SIGNOFF PASS for the ring's configuration), range and overlap met,
       the counter rows without a failure, power 8.69 mW at tt. The 100-sample record at ss
       (make phases-100, doc/phases_100.md).
     - partly: the ring's part and three attempts built; covered, unmet at ss (pending:
       phase_spacing_400, phase_spacing_600)
   * - T3
     - The counter loses count bit 5 at ff 125 C on either supply (count steps 40 for 8 at
       400 MHz, 44 for 12 at 600 MHz): its TSPC stages hold their bits on dynamic nodes for up to
       16 ls0 periods, and the loop cannot lock there. No CI corner ran it, and rnm_counter was
       ideal.
     - blocking
     - Stages 2-5 clocked together by bit 1's node (two ls0 periods a phase at most) with toggle
       muxes, keepers on the capture nodes; the ripple is three flip-flop delays and an inverter.
       rnm_counter miscounts a bit held past its stage's measured limit (18.9 and 44.4 ns at ff
       1.89 V 125 C). Design failures, entry 77.
     - The counter bench as the project row counter_failures (model/counter_bench.py,
       benches/counter_check.sp: 400 MHz, 600 MHz and the drawn ring's top code at every corner,
       both temperature ends and both supply ends): 0 failures at all twelve cases in the
       clean-clone CI runs of 2d74943 and of a124752 (the ring at twice the width: top codes
       823.7-1693.0 MHz). The crossings rerun for the new counter ("Block benches at
       the crossings", counter and level shifters; schematic, cells of commit 8185151): no failure
       at a (950 MHz) and c (1320 MHz), one count step of 23 for 25-26 at d's top code (1270 MHz,
       ss, 1.71 V, -40 C); b not run, the DAC's top-code current beyond the ring bench's reach.
     - covered; met in CI, missed at the crossings' case d (pending: crossings)
   * - T4
     - The count settles up to about 10.1 ns after fref at 275 MHz at ss, after the falling edge
       that captures it, so a stored calibration point can take the previous count.
     - major
     - Not built yet: capture where the count has settled, and the flow's true arrival.
     - None yet.
     - open (pending: o5_half_period)
   * - T5
     - CI is bound by its core-minutes, not by its longest run: 644 in 95.7 minutes before the
       drawn ring, the flow, the noise bench and two more faults.
     - major
     - Built: the account. Every bench prints cpu_min, its own and its waited-for children's CPU
       time, a failed run's too (model/cpu.py; benches/ngspice_cpu.py for the ring's deck), and
       make account, the end of make test, sums it by bench and fault and fails on a run without
       it; the logic fault runs the logic bench itself; the phases, counter and lvlshift guards
       come from the account. Not built yet: the cuts of the loop's curve runs, the tuning bench's
       -40 C ringing and the model bench's calibration runs.
     - The clean-clone CI run of b43cccb: 258.6 core-minutes by the account (loop 95.7, model
       57.7, dco 39.1, phases 28.8, the fault dac_fine_weight 16.1, counter 13.1, lvlshift 5.4,
       ring 2.1, the rest under 1) in 38.7 wall minutes on 8 cores (README, Bench minutes).
     - covered; the whole run within the architecture's 420 core-minutes and 60 minutes; the loop
       runs over their 30 core-minutes at ss and ff (pending: loop_minutes)
   * - T6
     - In lock the fine code's residual sets a limit cycle (0.32 steps peak to peak, 0.092 rms at
       ss) that the jitter budget's fine-DAC line leaves out.
     - major
     - Not built yet: the noise bench over the residual's range; the fine DAC dithered if the
       budget breaks.
     - The loop bench prints lock_phase_rms_steps and lock_phase_pp_steps at every corner: 0.015
       and 0.046 steps at tt, 0.165 and 0.517 at ss, 0.068 and 0.293 at ff in the clean-clone CI
       run of a124752 (ring at twice the width, extracted); 0.119 / 0.675, 0.081 / 0.299 and
       0.047 / 0.241 read from the waveforms of that of ecc8797 (first sizes). Which residual a
       run gets is chance, as the review says: the noise bench over ten residuals is not built.
     - open (pending: jitter)
   * - U1
     - The loop bench read the phase where pc's ck crosses vdd/2, before the latches decide, so
       its lock row read "no lock" at ss where the logic had locked.
     - blocking
     - Built: the loop bench reads the lock, the locked phase and the agreement's phase at its own
       latches' instant: every decision of the run's twelve latches against the crossing of their
       inputs (the isolating stages' outputs bl[k+6], bl[k]) nearest their clock, the instant that
       the fewest decisions disagree with (measure.decision_instant; loop.aperture_ps and its
       bracket), and prints loop.code_mismatch (the latches against their inputs there, outside
       0.1 step of a boundary), tcheck's disagreements and instant (loop.tcheck_mismatch,
       loop.tcheck_aperture_ps) and the logic's own lock flag (loop.lock_flag_us); the model's
       samplers take the same instant less the isolating stages' delay in the loop. The aperture
       deck (model/aperture.py: the real phase converter on the loop's line loads at its 20 ns
       period, the pair crossing moved past ck until the decision flips, read where the latches'
       inputs cross) is printed beside it (loop.deck_aperture_ps). Known-answer tests for each
       reader (tests/test_measure.py, tests/test_run.py, tests/test_aperture.py).
     - This session's standalone loop runs: the loops' latches decide at 56.0-62.7 ps (tt),
       80.9-82.4 ps (ss) and 40.1-49.7 ps (ff) after ck, with no decision of 1508-1614 disagreeing
       (code_mismatch 0 at every corner); the deck reads 11-20 ps earlier (design failures, entry
       92). Read there the ss loop locks at 2.28 us: it rests one step below its aim for a
       microsecond with its code held (U4, U2). tcheck decides 27-45 ps after the latches and
       disagrees in one cycle at tt and ss.
     - open (pending: lock_transistors, aperture_deck, tcheck_instant)
   * - U2
     - The latches' clock kicked the phase lines (36-43 ps peak to peak) and pulled the ring onto
       the reference: plateaus of 15-17 cycles at exactly twelve reference periods.
     - blocking
     - Built: an isolating inverter (pc_iso, 1/2 um) between each line and its two latches; the
       loop bench prints the kick and the longest plateau (loop.plateau_cycles); the lvlshift
       bench runs with the real phase converter clocked (benches/ring_lines.sp); the shifter's
       pull-up at 2.15 um for the pair window on the lighter line.
     - Loop runs on the isolated latches (standalone, this session): line_kick_pp_ps 6.4 (tt),
       3.6 (ss), 8.4-9.6 (ff) against 36-43 before; plateau_cycles 12 (tt), 0 (ss), 1 (ff);
       phases rows at the latches' real boundaries 5.26 and 5.03 % worst at ss (5.44 and 5.26
       before); lvlshift_window 16.4 and 16.6 ps at ss and ff 125 C.
     - open (pending: plateaus)
   * - U3
     - The model's curve runs below 0 C carried gmin 1e-10, 0.56 mV on vbp and the curve 0.85 %
       fast at ff.
     - major
     - Built: each curve run's operating point is seeded by a short run with gmin raised, and
       the run itself takes the loop deck's options; a guard holds every curve run's DC vbp and
       vcas within 50 uV and 0.2 mV of the loop deck's.
     - At ff the curve run's DC vbp and vcas equal the loop deck's to 9 digits (0.823826870 and
       0.455463567 V) and band 22 reads 0.80 % slower than with the raised gmin; model_start_err_pct
       at ff waits for a loop run that locks at the bench's instant.
     - covered; model_agreement open (pending)
   * - U4
     - The fine code takes only the integrator's whole part: the locked phase has no rest.
     - major
     - Built: the fine dither, a first-order sigma-delta of the integrator's eight fractional bits
       whose carry adds one fine LSB (loop_filter; the band's window and hysteresis as before);
       logic bench case K; the model's dithered code (model/loop.py); the project's row
       lock_phase_rms (at most 0.1 step at every corner).
     - Logic bench case K: at four held fractions (0, 1/256, 93/256, 255/256) the code stays
       within [whole part, whole part + 1] and its mean over 256 cycles equals the integrator;
       make o5 +2.444 ns after the dither (+2.449 before). On transistors the clean-clone CI run
       of this session's last commit gives the locked phase at each corner (README, Results).
     - open (pending: lock_phase_rms where it misses)
   * - U5
     - The counter's capture races the next count at crossing d's top code (1270 MHz).
     - minor
     - Built: the counter's capture nodes with clocked keepers and the capture from w[k] (the
       step of 23 was a capture node losing a rising bit to its fixed keeper, design failures,
       entry 94); the counter bench prints setup and hold margins at the top code and fails a setup
       under 50 ps or a hold under 0.
     - Counter bench at the twelve cases: failures 0, setup 61-270 ps and hold 32-276 ps at the top
       code (design notes, the counter); crossing d at 1270 MHz: no miscount (steps 8, 12 and
       25/26), hold 37 ps, setup 23 ps against 50 (doc/crossings_counter_d.md).
     - open (pending: crossings)

Faults found in use
===================

.. list-table::
   :header-rows: 1
   :widths: 5 24 7 24 30 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - W1
     - A wake-up 165 C from the calibration preset 78 % off (old count, FC_OUT wrapping).
     - blocking
     - Valid readings only, taken again at the estimate's word (design failures, entry 96).
     - Logic bench case L; 54 wake-ups a corner.
     - covered
   * - W2
     - The shared p-tap's psdm ended on the tap's end edges: psd.5a, 0.125 um, missed twice.
     - blocking
     - The p-tap inset 0.18 um, as the n-tap (design failures, entry 97).
     - Implant enclosure read from the drawing (layout tests); the ring's sign-off.
     - covered

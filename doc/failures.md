# Design failures: cause and fix

Each entry is a failure met while building bamtune, with its cause and the fix (or the state, where
it is not fixed). Newest last within each part.

## The loop bench and co-simulation

1. **The co-simulated loop stalled, then ran with its codes stuck at zero.** ngspice 45 with the
   logic in d_cosim (Icarus, `simulation="ivlng"`) sat at t = 0.2 ps at full CPU, the logic's thread
   waiting in `next_advance_cb` and ngspice's in `step`; with `irreversible=0` it ran, but the
   logic never moved (the first transistor loop run at tt ran 41 minutes with the ring at its
   lowest code, 65 MHz, and never preset). Cause: the Icarus shim passes at most 32 bits a port;
   the 74-bit output port broke it (a 32-bit counter port worked, a 33-bit one did not). A small
   2-bit test had passed, which hid it. Fix: the wrapper's outputs are three ports of 11, 31 and
   32 bits whose concatenation is the old word, so the deck's bus order is unchanged; the default
   (irreversible) d_cosim runs with them.
2. **The logic's trace file was never written under ngspice, and a design with system tasks did
   not run there.** `$fopen`, `$display`, `$value$plusargs` are not available in the Icarus library
   that ngspice loads. Fix: the trace is compiled only for the Icarus benches
   (`-DBAMTUNE_TRACE`); the wrapper puts out a `pre` marker bit that rises one reference edge after
   the first preset, and the loop bench times lock from the edge before it.
   Also: d_cosim passes on changes only, so a word that equals its start value (zero) at the
   first instant is fine, but reset codes that never change are never passed on: the wrapper puts
   out zero for the first picosecond, then the reset codes.
3. **Verilator through `ngspice vlnggen` could not take the logic.** The shim that vlnggen writes
   does not compile for a port wider than 64 bits (`VL_DATA` passed 5 arguments). The 74-bit output
   vector stays on Icarus.
4. **The transistor loop ran about three times too slowly for its 25-minute budget.** A first
   open-loop run at tt (fixed codes, 20 ns) took 32 s of analysis: the kit's MOSFETs each add
   about eight equations (5722 for some 670 devices), at about 36 ms a time point, 40 points a ns.
   Fixes so far: the 71 code lines leave the logic through a resistor standing for the driver
   cell's output resistance instead of 71 kit buffers (some 280 devices); KLU as the solver. The
   remaining time is recorded with the loop run (README, results).

## The logic

5. **Adders mapped as ripple chains.** Yosys's default abc script mapped the filter's adds as ripple
   chains (12.7 ns for a 24-bit add at ss_100C_1v60). Fix: the O5 target uses its own abc script
   (flow/sta/abc.constr and synth.tcl).
6. **abc sized the half-period path with the full-cycle logic.** It did not know the half period,
   so the fast sums were mapped as slowly as the full-cycle ones (-15 ns). Fix: the fast sums are
   modules of their own (`pd_fast`, `lf_fast`), synthesised and timed as such.
7. **The dead-ring test ran through the sequencer into the half-period path.** Fix: the count test
   is registered, so the restart acts one reference edge later.
96. **A wake-up after the die had moved across the range preset far off its word** (logic bench
    case L, tb/tb_logic.sv, Icarus, the tuning bench's tt curves of commit cd00ef5 with old counts
    on). After a power-up calibration OTW_LOCK and FC_OUT keep its lowest point until an FCW
    write in lock, and the wake-up measured FC_OUT there once. Calibrated at 125 C and woken at
    -40 C to FCW 10 (L1), the ring ran 2.28 cycles a reference cycle at word 768, below the
    counter's range, and an old count read 10.28: preset at word 723, 78 % low, lock after 7.18 us.
    Calibrated at -40 C with FCW 10 written in lock and woken at 125 C to FCW 8 (L2), the ring ran
    18.71 at word 6196 and FC_OUT's 4.8 wrapped to 2.72: preset at the top code with g = 2, 212 %
    high, lock after 8.34 us. The matrix of 54 wake-ups a corner (calibration at -40, 27 and 125
    C, with and without the write in lock, woken at each to FCW 8, 10 and 12) missed a 3 % preset
    or a 10 us lock at 27 of 54 at each of tt, ss and ff, with no lock in 80 us at one (tt, ss) or
    two (ff); a valid reading far from the target word missed too (calibrated at -40 C, woken at
    27 C, 5.6 % low), since the drift is not a common factor of the curve. The benches had
    missed it: case F restored OTW now and moved the die 10 C, case I never woke cold, and the
    model bench's wake-up restores its own 500 MHz word. Fix: the wake-up's reading is taken only
    where valid (its eight per-cycle steps agreeing within three phase steps, FC in [5.5, 16)),
    loads OTW_LOCK with FC_OUT, and is taken again at tcpc's estimate until it lies within FCW/16
    of FCW or its kT within 1 +- 1/16, at most six measurements: every wake-up of the matrix at
    every corner presets within 2.3 % and locks within 8.22 us of the settle's end (L1 6.74 us
    after five measurements, L2 5.42 us after four).

## Phase detection cells (edge_det, counter, sa_latch, outbuf, pc)

8. **A static flip-flop for tcheck decided about 150 ps before the StrongARM latches**, so near an
   ls0 edge tcheck and the latches named different half cycles and the L1 sweep jumped.
   Fix: the tcheck sampler is a copy of sa_latch, and the chains sample fref through a buffer that
   matches the latches' clock path (`frefd`).
9. **A minimum-size ls0 inverter in edge_det** was slow and disturbed by the sampler's kickback; the
   rise and fall decisions of tcheck sat over 90 ps apart. Fix: 1.3/3 um.
10. **refref drove six full-size capture clocks from a NOR** (218 ps rise). Fix: light capture
    flip-flops and two inverters: 54 ps.
11. **Unequal phase-line loads in the L1 bench**: ls0 carried about 25 fF more than the other
    phases and its rise came about 110 ps late, a 2-step jump in the sweep. Fix: equal loads on
    every line (as bamtune_analog does with its taploads) and stronger phase drivers.
12. **outbuf with p/n = 2.2** gave 114 ps against 83 ps edges and 47.6 % duty. Fix: 2.8.
13. **pc.sp's `.include sa_latch.sp` picked up the bench of the same name.** ngspice resolves an
    include against the including file's folder first only when the path says so. Fix:
    `../analog/sa_latch.sp`.
14. **ngspice control-language traps in the benches**: `let x = a > b` is an output redirect (it
    wrote a file and left the voltage in the variable): use `gt`; `vdd` inside `.control` is the
    node vector, not the parameter: `.csparam`.
15. **The first 2 ps L1 window was placed from a harness figure (190 ps) while the real decision
    came 290-350 ps after fref**, so tcheck never changed and the run was lost. Fix: a 20 ps coarse
    sweep first places the fine window.
77. **The counter lost bit 5 at ff 125 C and missed its ripple window at the ring's top code**
    (design review T3; crossings b and c, 1.71 V 125 C: steps of 40 for 8 at 400 MHz, 44 for 12 at
    600 MHz). Cause: each of the six TSPC toggle stages held its bit on a dynamic node through a
    whole phase of its clock, 16 ls0 periods at stage 5 (40 ns at 400 MHz), and at ff, 1.89 V,
    125 C that flip-flop holds 18.9 ns (benches/counter_hold.sp); the six-stage ripple took 738 ps
    against a 622 ps window at b's top code. Fix: stages 2-5 clocked together by w1 (two ls0
    periods a phase at most) with toggle muxes, and keepers on the capture nodes; the ripple is
    three flip-flop delays and an inverter ("Phase detection: sa_latch, edge_det, counter, outbuf,
    pc", section Counter).
79. **outbuf met its duty only from an ideal source** (design review T1). On its real line,
    shifter 6's second output on the ring at 602.8 MHz (outbuf bench of commit cb5438a, tt,
    schematic ring), out reads 55.2 % against 50 +- 5 %, the line itself 54.1 %; case a of the
    crossings (ss, 1.71 V, -40 C, 522.5 MHz from the same mirror) 56.4 % (one run of that bench,
    not recorded in the crossings record). Cause: the shifter's output rises after one fight and
    falls after two, so every line stands high longer than low; the buffer adds about a point.
    Fix: not made yet; the crossing-timed shifter with matched rising and falling delays (the
    architecture, lvlshift row), not a buffer that skews its edges against it.
94. **The counter's capture lost a rising bit to its keeper at crossing d** (design review U5; the
    counter bench's deck at d, ss, res and cap low, 1.71 V, -40 C, 1270 MHz, schematic: a step of
    23 for 25-26, count 12 read for 14). Cause: each capture node had a fixed keeper (0.42/1 um)
    fed back from the inverter after it, and it fought the capture's minimum stage-3 pull-up
    whenever the node rose. At ss -40 C the pull-up barely won: c1 climbed from 0 to 0.8 V over
    the whole 787 ps refref pulse, and when refref fell the keeper took it back (bit 1 lost).
    Falling nodes were fast, which is why one step in a few failed. refref came 392-396 ps after
    its ls0 fall there, 40 ps before the next ls0 rise, and w0 changed 120 ps after refref: on
    these cells the miscount was not the hold race that the review read (438 ps, on the cells of
    commit 2c80eb4). Fix: clocked keepers, each with a minimum nmos switch on rfb (refref
    inverted) and a pmos switch on rfd (rfb inverted), so the keeper is off while refref is high;
    refref carries one more minimum inverter. At d the count steps 25/26 at 1270 MHz; the
    capture's setup there, read to its input nodes, is 23 ps against 50 (entry 93; signoff
    pending, crossings).
95. **The counter bench read its ripple at bit 5 alone and its capture on the setup side only**
    (design review U5). At a carry into bit 5 the lines that rise take both of the flip-flop's
    evaluating stages, and a capture's input node a then rises through two series pmos: on the
    cells of f6d02a4 bits 2-4 settled 90 ps after bit 5 at ss -40 C 1.71 V (706 against 614 ps),
    so every window - ripple figure was better than the capture saw, and nothing compared refref
    with the next ls0 rise. At crossing d, 1300 MHz, the count failed (bit 4 lost) with 92 ps
    between the lines' ripple and refref but 18 ps from the captures' a. Fix: the deck prints
    each reference cycle's capture edges and a ripple to the last of the captures' a nodes, read
    at the first carry clear of refref's pulse (a follows d only while refref is low; at tt 125 C
    1.71 V the first carry fell inside it and read 738 ps for 579); the captures take w[k]
    rather than bit k (one inverter less); the counter bench takes the setup margin (refref less
    the count's ls0 rise less the ripple, at least 50 ps) and the hold margin (the next ls0 rise
    less refref, at least 0) at the worst cycle of each frequency, and counts a margin under its
    limit as a failure. Two wider stage-1 pull-ups in the capture (1.2 um both, or the clock gate
    alone) lengthened the ripple at d (756 and 738 ps against 721): the extra drain on a slowed
    its fall.

## The oscillator (bias, dac, ring, lvlshift)

16. **A ring at L = 0.3 um was too slow**: 740 MHz only at vring = 2.1 V (tt, ideal current), far
    from 800 MHz at ss under 1.71 V. Fix: L = 0.15 um, lvt nfet, wider devices (flicker is left to
    the loop bandwidth and the band structure).
17. **The level shifter's falling edge took about 700 ps** with weak pull-ups. Fix: pfet current
    limiters and stronger pull-ups.
18. **The bias's pfet bypass could not pass vbpr (about 0.8 V).** Fix: an nfet bypass.
19. **The bias started too slowly**: 75 uA had to charge about 60 pF of DAC gates. Fix: a boost that
    triples the reference current and its diode units together, ended by a sharpened timer, and a
    skewed end of the bypass.
20. **With couplers at 0.25 of the main inverter the ring held the common-mode latched state** at
    1.2 mA. Fix: couplers at 0.35; both starts (all zero, latched) oscillate at tt, ss -40 C and
    ff -40 C.
21. **The ring bench's `uic` start was wrong**: the bench mirror's gate started at 0 V and gave five
    times the current. Fix: an operating point with a forced `.ic`.
22. **The tuning bench read edge times printed to six digits** (10 ps at 1 us) and got quantised
    frequencies. Fix: ngspice computes the frequency itself; times in whole picoseconds.
23. **A series-switch DAC kicked vbp** by about 0.4 mV a coarse unit (the top code drew 1.5 mA
    instead of 0.87 mA). Fix: current steering, so every unit stays in saturation.
24. **The first tuning window read the ring while it was still leaving its kick**, and the windows
    at the top bands were too short to settle. Fix: a 30 ns first window and one slow period of
    settling in each window.
25. **Open: the oscillator misses two of its plan's budgets.** At ss, 1.71 V, -40 C the top code
    reached 668 MHz against the 800 MHz budget (the row's limit is 630 MHz; extraction will cost
    more), and the fine gain at 600 MHz, tt, is 85 kHz/LSB against the 130 kHz/LSB design point
    (gain trim brings the loop gain back, g about 1.5). Next step: about 19 uA a band with a wider
    unit and wider steering switches, then all six tuning cases again.
26. **The tuning bench took 35-50 minutes a corner**, against its 10-minute budget, and the loop
    bench 75 minutes at tt: every kit MOSFET adds about eight equations (the kit's models carry a
    body resistor network), and the DAC's 63 one-band units with their own steering and inverters
    were 356 of the dco's 554 MOSFETs, its 71 code lines 71 kit buffers more in the tuning deck.
    Fix: the coarse DAC segmented into seven unary units of eight bands and binary units of 1, 2
    and 4 bands (91 MOSFETs, 18 code lines; the same unit and the same current a band): the dco has
    289 MOSFETs, the tuning deck 415 instead of 998, and one tuning case at tt 27 C took 11 minutes
    (one thread). Still a minute over budget; the windows are not sized per corner yet.

80. **A level shifter timed by the ring's p/n crossing stalled the ring at its lowest code**
    (design review T1, first attempt; `signoff sim signoff/bamtune.toml dco --corner tt` on the
    drawn ring, extracted: at tt -40 C the window of band 0, fine 0 held one ring period in 66 ns,
    p0 stuck low for tens of ns while n0 wandered at mid-rail). The cell AC-coupled in and inb
    (24.5 fF MIM each) onto two inverters held at their own trip point by a replica (lsbias, a
    port vb) through xhigh poly, the two sides pulled to one crossing by cross-coupled keepers a
    third their size, the line 1 : 2.5 from one side and a copy on the other. On a ring fed from
    a mirror (scratch runs of that set-up on the schematic ring, 600-700 MHz, mismatch off) it met
    what it was for: the same-side window 2.0-9.6 ps at tt 27 C, at tt, ss and ff 125 C and at tt
    and ss -40 C (the former cell 69-83 ps at tt and 108-110 at ss, 27 C; 7.5 and 10.5 ps at tt
    -40 and 125 C in the lvlshift bench on the extracted ring), ls6's duty 49.4-50.5 %; with the
    shifters' mismatch alone at ss 27 C (six samples) each line's delay spread 2.4-5.6 ps sigma
    (the former cell 2.0-6.3, three samples) and the pair crossings 1.6-2.9 % of a step (former
    1.7-3.0 %); 1.5-1.65 mW for the twelve at 600 MHz, tt (former 1.15-1.25). Two faults stopped it:
    (1) with 220 kohm (7 ns) the coupling settled for 30-40 ns after the benches' kicked operating
    point, so the phases bench's windows, starting 5-8 ns after the kick, read 15-16 ps of
    systematic delay spread (0.24-0.66 ps when its window was started 40 edges later), and by estimate (the delay's drift
    over one period) the tuning bench's first windows would read a 0.3-0.6 % frequency error,
    beyond its 0.2 % settling check; (2) with 110 kohm (3.5 ns) the phases bench read 0.25-0.30 %
    with its window 20 ns after the kick (a run about 60 % longer), but at the lowest codes each
    ring node saw most of its two 24.5 fF couplers and, likely, the keepers' kick came back
    through them (not separated by a run): the ring stalled as above. Fix: not made; the former cell stands. What the next
    attempt needs: a coupling that loads the ring no more than the former pair's gates at every
    code and settles within the benches' few nanoseconds, or a DC-coupled differential input
    (a pfet pair on in and inb at vring/2, within the 1.5 mW budget).

## The loop bench's run (time reversals, cost)

27. **The co-simulated logic clocked on steps that ngspice then took back.** With the logic's clock
    taken from the IP's fref through an adc_bridge, the first tt loop run printed 68 time reversals
    of the Icarus shim, and a 600 ns run of the same deck five, each 3-15 ps long and all at a
    rising reference edge, 300-320 ps after the source's edge starts: the step that carried fref's
    crossing (a breakpoint 20 ps earlier, then a first step too long for the edge) was rejected
    after d_cosim had advanced the logic to the crossing. d_cosim cannot abandon a step.
    A comb of PWL breakpoints every 15 ps across each edge (to keep the step short there) was tried
    and dropped: ngspice cuts its step to a tenth of the breakpoint spacing after each
    breakpoint, and the 600 ns run had not ended after 18 minutes (the plain deck took 7).
    Fix: the logic's clock is an edge at fixed times (the reference as the clock tree brings it
    to the logic, 280 ps after the source's edge starts), so its events never hang on a step that
    may be rejected; every reversal that remains is read and bounded by the bench (design review
    R2). Result: see the README (loop.reversals).
28. **The loop deck's Newton iterations.** A 40 ns run of the whole tt loop deck at reltol 1e-3:
    941 accepted and 274 rejected time points, 6367 iterations (6.8 an accepted point), 46 ms an
    accepted point; the logic co-simulation adds nothing measurable (the same deck with fixed code
    sources: 6363 iterations). The rejections are truncation-error cuts after large steps. Tried on
    40 ns (reltol 1e-3 unless said): bypass alone 13 % faster; max step 30 ps 62 rejections but
    more points, 33 % slower; 20 ps slower still; gear order 2 twice the rejections; ngspice's
    sparse solver in place of KLU 1.8 times slower; without xtrtol 7 (trtol 1 for XSPICE decks)
    2.7 times slower; reltol 2e-3 4671 iterations, 3e-3 with bypass 4574 iterations and 42
    rejections, 38 % less time. Recorded comparison made before reltol 3e-3 with bypass was first
    tried on the loop and its fit run (entry 29 dropped the bypass): the tt loop deck with fixed codes (band 28, fine 128), 90 ns, ls0
    frequency over 15 cycles from 40 ns and mean supply current over 40-90 ns: reltol 1e-3,
    579.00 MHz, 2.4445 mA, 105.5 s; 2e-3, 580.82 MHz; 2e-3 with bypass, 580.70 MHz; 3e-3 with
    bypass, 578.99 MHz, 2.4402 mA, 56.9 s. The oscillator alone needs about five Newton iterations
    a point at any of these settings (a dco-only deck: 5126 iterations, 1010 points, 0 rejected).
29. **With bypass, the loop never locked.** The tt loop with reltol 3e-3 and bypass=1 ran its
    2.76 us in 26.6 minutes with no time reversal, but the phase at the samplers' instant drifted
    through a whole cycle and the logic's lock flag never rose. A 1.2 us rerun that saved the
    codes and the phase converter's outputs showed the logic's view right at every edge (its
    phase increment equal to the waveform's within a step), and the oscillator wrong: regressed
    over the loop's own cycles, a fine gain of 66 kHz/LSB and a drift of 1.4 MHz/us at fixed codes
    (with fref as the logic's clock: 86 kHz/LSB, 2.0 MHz/us). A ramp of 2 MHz/us needs about 3.4
    steps of standing phase error from the integrator: no 16-cycle window. The same rerun without
    bypass: 90.6 kHz/LSB (the tuning run gives 89.8 at band 30), 0.31 MHz/us, and the phase held
    at the logic's aim. Cause: bypass skips a device's evaluation while its terminal voltages
    move less than the tolerance, and the DAC's units carry currents that move by parts in a
    thousand through slow nodes (vbp, the steering drains); the fixed-code comparison of entry
    28, a frequency over 15 cycles, could not show it. Fix: no bypass in the loop and its fit
    run; reltol 3e-3 stays, checked by that fine gain. Cost: 1.2 us in 14.7 minutes instead of
    11.2, so the loop at tt takes about 34 minutes against its 30-minute budget.
30. **A 60 ps time step pulled the ring onto whole numbers of steps.** The clean-clone run's fit
    at tt and ff failed its 1 % residual: band 38 read 694.5 MHz, as band 37. With codes held
    (tt, fine 128, 20 ns from 30 ns, 10 periods): at a 60 ps largest step bands 36, 37 and 38 all
    ran at 694.4-694.5 MHz, 24 steps a period, while vring rose 1.119-1.128 V; at 25 ps they ran
    681.8, 695.1, 708.3 MHz, 13.2 MHz a band, and band 30 at 597.9 MHz instead of 600.6. At 25 ps,
    reltol 1e-3 and 3e-3 agree to 1 kHz at bands 30 and 38; at 33 ps and reltol 3e-3, band 30
    runs 0.09 % fast and bands 37, 38 step by 13.1 MHz. Fix: the architecture's 50 steps a period,
    33 ps in the loop (600 MHz) and 25 ps in the fit run (up to 800 MHz). The tuning bench's
    40 ps step stands on its pending row.
31. **The loop's reference spur misses.** In the clean-clone CI run the tone at 600 +- 50 MHz is
    -27.7 dBc at tt (-25.3 ss, -30.0 ff) against -35, while the loop holds lock (phase rms 0.10
    step). At tt the odd sidebands exceed the even ones (k = 1, 3, 5: -27.4, -35.9, -38.6 dBc;
    k = 2, 4: -48.2, -50.4), as a phase modulation at the reference rate with opposite kicks at
    fref's two edges gives: ls0's period, binned by where it falls in the reference cycle (tt, from
    1.5 us, the rerun with the codes held through the operating point), is 1684 ps just before
    fref rises and 1654 just after, 1654 just before fref falls and 1677 just after (mean 1667).
    Suspected, not yet isolated: the twelve samplers' kickback onto the phase lines as they
    evaluate (fref rising) and precharge (fref falling). Open (pending: ref_spur).

32. **Where the loop deck's time goes.** 100 ns runs of the tt loop deck (one thread, the same
    .spiceinit as signoff's, several runs side by side), with one block at a time replaced by
    its loads: the dco alone (bias, DAC, ring, shifters, 289 MOSFETs) took 29 s of 95, and the
    matrix load time a Newton iteration fell by 30 % without the phase converter (252 MOSFETs),
    13 % without the counter (132), 8 % without edge_det (97). Each kit MOSFET costs about 5 us a
    Newton iteration, and every point takes about five iterations at any reltol, vntol or abstol
    (an 11-stage ring of kit inverters alone takes 4.3): the kit's models set it, not the
    tolerances. The breakpoints of the logic's 10 ps clock edges add under 1 % of the points.
    Two timing traps on the way: ngspice without a .spiceinit runs two OpenMP threads (16 % faster
    on this deck, and not the one thread a run of this project), and runs side by side slow each
    other by 10-20 % (the 5 MB of device data a run leaves the shared cache), so decks are compared
    only when run together. Fixes (design review R3, R6): the twelve samplers' clock buffers became
    one driver twelve slices wide, pc_clkdrv (the same fan-out a slice, 44 MOSFETs fewer), and the
    level shifters lost their complement inverters (R6, 24 fewer), 10 % less time on the 100 ns
    deck. The tt loop deck's ngspice run then took 2147 s (432 283 iterations over 86 949 points)
    with five other runs on the machine, against 2347 s in the last clean-clone CI run: still over
    the architecture's 30 minutes and this project's 25 (pending: loop_minutes).
33. **An m that ngspice did not apply.** The first twelve-slice driver was a subcircuit with a
    parameter, m={mult} on its devices: ngspice kept m = 1, the twelve latches' clock rose in
    about 600 ps instead of 66 ps (a 100 ns deck showed it on pc's ck), and the first loop run of
    the change was stopped. An m=12 on the instance instead, nested in pc, broke the deck ("too
    few nodes: xpc") whenever the cells were also defined ahead of the level. Fix: the driver is a
    leaf cell of its own (analog/pc_clkdrv.sp) with m=12 written into each device, checked with a
    rise-time deck against one slice driving one twelfth of the load (66.3 ps both).
34. **The reference spur's cause: the samplers' input capacitance changes with their state.**
    Edge times of a 200 ns tt deck at fixed codes (the loop deck before the preset), each edge's
    deviation from a straight-line fit, averaged by where the edge falls in the reference cycle:
    the ring's p0 moves by 2.8 ps peak to peak, ls0 by about 20 ps and the ADC clock by about 30 ps,
    as a square wave that follows fref's level (edges later while the latches have evaluated,
    earlier while they precharge): a square phase modulation at 50 MHz, odd sidebands first, as in
    entry 31. Tried: a level shifter output inverter twice as wide (ls0 14 ps, ADC clock 28 ps
    peak to peak: dropped); a 2 ns sampling pulse instead of fref's half period (edges 40-50 ps late
    during the pulse, 62 ps peak to peak at the ADC clock: dropped). Fix: the ADC clock leaves the
    oscillator through a second output inverter on the level shifter's xa node (lsc0), which no
    sampler loads; every shifter carries the copy so that xa carries the same load on all twelve
    phases (24 MOSFETs). In the same deck the ADC clock then moves by 6.7 ps peak to peak while ls0
    still moves by 26 ps (the phase lines keep the samplers' load; only the ADC clock is freed).

## The tuning bench (its runs, windows and operating points)

35. **The coarse steps spread 65-278 fine LSB because the windows read unsettled periods.** After
    a fine step 0 -> 255 at 1.1 GHz (tt 125 C, bands 48-63) the cycle periods read +2.0, +1.0,
    +0.49, +0.24, +0.10 % off the final one; the old windows measured one period after 1 ns plus one
    slow period, about the third cycle, which read band 57's fine 255 0.49 % low against a fine
    range of about 2.3 %. Its 40 ps step (18 steps a period at ff 125 C's 1.37 GHz) added the
    pulling of entry 30. Fix: the codes in seven runs, each from the operating point at its first
    code, with at least 50 steps a period at its fastest code, ls0's edges from the waveform, and a
    window refused when the two periods before the measured ones differ from their mean by more
    than 0.2 %. The six cases now give coarse steps of 144-186 fine LSB, the unary-binary
    boundaries 158-168.
36. **"The ring starts late at 125 C" was a level shifter that does not switch.** At tt 125 C,
    band 0, fine 0, the ring runs at 118 MHz with vring at 0.67 V while ls0 stays at 0 V (ss 125 C
    the same at band 0): the first window saw no ls0 edge, not a late kick. Not a used code (380 MHz
    is band 5 or above at every case). The bench reads such codes from the ring's own nodes and
    prints their count (ls0_dead_codes: 1 at tt and ss 125 C).
37. **A run stopped at a code edge with "timestep too small"** (a step of 2.5e-23 s, its time one
    rounding unit from the PWL breakpoint). Fix: `minbreak=1e-15` in the tuning runs.
38. **The ff -40 C operating point failed ("Dynamic gmin stepping failed").** The kick on p0 also
    pulls n0 low, so ls0's and ls6's shifter inputs are both low, several nodes sit at leakage
    levels and Newton from zero does not converge; .nodeset of the bias or the ring alone, other
    kicks and a nodeset from another code's run all failed. Fix: a short seed run of the same deck
    finds the operating point with ngspice's fallbacks, and every node's value from it is the
    .nodeset of the real run, whose own operating point must converge with no fallback.
39. **vring's settling time is not one constant:** 0.6-2 ns, growing about as f^0.8, and at tt
    -40 C a fine step near 260 MHz leaves a dip of -0.5 % in the second cycle after it. Fix: a
    settling table per corner with a 0.8 ns floor and four cycles at least after any step (three
    left tt -40 C b13_f255 at -0.325 %); the cost is about 80 000 points at ss -40 C and ff 125 C,
    just over the points budget (pending: dco_minutes).
40. **At the lowest bands 50 steps a period meant 141-229 ps steps**, which scattered the periods
    by 0.2-0.7 % (the level shifters switch in far less); reltol 1e-3 did not help. Fix: the step is
    capped at 80 ps.
41. **vbp was kicked by vring through the DAC mirror's drains and held the kick for about 7.5 us**
    (its 100 kohm filter into about 75 pF of gates). At tt 27 C vbp sat 1.26 mV higher at band 63
    than at band 30 (about 1.7 % less current at the top code than its DC value) and came back when
    the code returned; in benches/dac_kick.sp (tt, 27 C, schematic) a 33 -> 63 step moved it by
    0.82 mV at its peak and 0.55 mV 2 us later, 63 -> 33 by -0.84 and -0.71 mV. Cause: each
    steering unit's drain moved by up to 0.6 V between off (one pfet Vsg above vss) and on
    (vring + 40 mV), and every unit that stayed on followed vring. Fix (design review S5): an
    always-on cascode under every mirror (W 8 L 0.3 a band, gate vcas from a one-band replica in
    the DAC), the steering pair below it; the same deck reads at most 0.050 mV at the peak and
    0.031 mV 2 us after, in both directions and for 30 <-> 60 as well.
42. **The estimator bench refused its first run:** vvp printed "$finish called at ...", a line its
    reader could not parse (an unparsed line fails the bench). Fix: the bench ends with $finish(0),
    which prints nothing.
43. **Behavioural-ring cases at code 6000 were refused by the fit unit:** NF was 18.8, beyond the
    unit's unsigned 4.12 input, which holds NF below 16 (800 MHz). The calibration's span ends at
    790 MHz (design review R7), so the cases were moved inside NF < 16; the input width stands.
44. **The fit unit missed its cycle by 17.6 ns at ss_100C_1v60:** yosys mapped its 106-bit adder
    as a ripple chain and abc left high-fanout nets unbuffered. Fix: a Han-Carlson carry map and
    abc buffering in the synthesis script, +5.741 ns (make -C flow/sta cal_fit); the stock flow
    must be given the same map (pending: cal_fit_adder).
45. **The fit dropped the last calibration point:** calib raised the fit's start on the same edge
    as the last point's write, so the fit unit solved six of seven points; the fit's verdict
    disagreed with model/fit.py on the same points. Fix: the start one edge later; the logic bench
    checks the fit unit's point count, and a planted slip in tests/test_rtl.py covers it.
46. **The half-period path's slack moved by 9-10 ps from changes off the path:** unused functions
    in the shared header, or one more output wire on phase_detect, moved -2.482 ns to -2.491 and
    -2.492 (abc's mapping is not stable). Fix: phase_detect and the shared header are left as they
    were; calib keeps its own functions and reads stuck latches from phase_detect's existing outputs.
47. **The first "residual over bound" curves did not test the residual:** a 10 % step at band 36
    left a gap over the 600 MHz word (the fallback could not lock), one at band 50 fell above the
    calibrated span (the fit passed), and steps at band 44 were refused by the slope or pole test.
    Fix: a 4 % bump as wide as one calibration step (bands 26-33); the logic bench checks that the
    fit's reason is the residual.
48. **The calibration's step rule ran out of points at ff 125 C:** a step of (top band + 4)/8
    assumed where the span ends; at ff 125 C eight points stopped at FC 7.8. Fix: steps of
    ceil(top band / 7), so that eight points always reach band 0; the six-curve test guards it.
49. **Two checks too weak, found by planted slips:** the TDC check passed with no points (it now
    needs five), and the measurement window's comment claimed two settling cycles where there was
    one (now written as it acts, W0 = 3 + SET, SET = 2).
50. **ff -40 C took 7.3 Newton iterations a time point against 5.2 at tt.** It shows only with both
    ff and cold (ff at 27 C 5.78, tt at -40 C 5.40; the oscillator alone 5.86 against 4.92): the
    fastest edges of any corner cross the supply within one 33 ps step, and the extra points are
    truncation-error rejections, not Newton failures (itl4 at 20 or 40 gives identical counts). The
    latches are not the cause (replaced by their input gates: 7.02 to 6.98); edge_det and the
    counter cost 0.6 a point. A 20 ps largest step cut the iterations a point to 4.37 but took 23 %
    more iterations in all. Fix, in part: entry 51; the rest is the kit's models at that corner.
51. **The eleven unloaded second outputs of the level shifters (oc1..oc11, 1 fF) swung rail to rail
    in one time step** at nearly every edge, and loaded their shifters' xa differently from shifter
    0, whose second output drives the ADC clock (0.13 ps rising, 0.58 ps falling at ff -40 C). Fix:
    analog/ocload.sp, a copy of the ADC clock line's load on each: ff 7.02 to 6.24 iterations a
    point (100 ns decks), xa equal within 0.01 ps; +22 MOSFETs, +0.25 mW; the tuning bench's six
    cases unchanged within their scatter. The start at the reset codes (design review R3) gave no
    transient saving (7.22 against 7.02) and costs the ff operating point source stepping; it stays
    for what it fixes (the ff phase creep of the CI run after a start from code zero).
52. **Two merges left the model's runs on the old logic:** the model bench and the agreement
    compiled the logic from a list without the calibration's two new files (the model bench did not
    compile), and the agreement's wrapper took FC_OUT through a 4-bit parameter after FC_OUT became
    4.8 (3072 truncated to 0), while the model bench wrote 10 for FC_OUT = 10.0. Fix: the lists name
    calib.sv and cal_fit.sv, the parameter is 12 bits, the write is 2560; the model's tests compile
    the logic from the same lists.
53. **The calibration stored a misread point at ff 27 C** (model bench): calib's stride reached
    band 3 (213 MHz), below the counter's range, where refref can come after the falling-edge
    capture and the count is an old one; the TDC read FC 20.33 (4.12 wrapped it to 4.33, the ring
    ran at 4.26), calib stored it, and the fit solved with it, unflagged. Its rule "below FC 5.5:
    one band up" assumed that a code below the range reads low; it can read high. Fix: in the store
    phase a reading not below the last stored point's is taken as below the range (one band up);
    a flat curve now ends in too few points before any fit (logic bench H3), and the fit unit's own
    singular verdict stays the estimator bench's case. No logic bench case plants an old count yet.
54. **The gain trim over-corrected for temperature (design review O3's form):** with K_est scaled by
    the whole drift factor kT, the model bench read g K_measured/K_nom 0.79-0.81 at 125 C and
    1.19-1.23 at -40 C, and bandwidth 1.099 MHz at ss and 1.986 at ff, outside 1.125-1.875: on the
    transistor curves the fine gain follows kT only to about the power 0.3 (K rises about 10 % from
    27 to 125 C at a given word while the frequency rises 33 %). Fix: K_est = fref NF'(OTW_EST)
    (3 + kT)/4 (q = 1/4: K_measured/K_est 0.958-1.023 recomputed from those runs; q = 5/16 has the
    same worst case for one more adder); model bench 0.955-1.017 and 1.411-1.545 MHz at tt, ss, ff.
55. **The gain trim's sum 3A + FB formed in tcpc's third stage missed that stage's cycle by 1.7 ns
    and grew the unit** (synthesis of tcpc alone at ss_100C_1v60). Fix: formed in the second stage,
    from the registers it already holds; the seven-cycle timing is unchanged.
56. **CI would have run the loop last:** with the model bench's nine cases added, the first
    clean-clone run of this state started the six tuning and four model cases first (signoff
    starts runs in the order of the limits' rows, and the loop's row comes late), so the ff loop,
    an hour alone, would have started only as a slot freed. Fix: every run starts at once (JOBS 20)
    and the tuning and model runs are niced, so that the three loop runs keep whole cores; their
    hang guards allow for a third of a core each at first.
57. **The model's curve ran 0.2-0.3 % below the transistor loop's ring at the same code** (design
    review S6), so the model's frequency step was 1-2 MHz too large and loop.model_err_pct read 19.7
    % at tt and 33.3 % at ff (lock-time term). Cause, measured at tt on the loop bench's fit of this
    state (scratch runs outside signoff and without its ngspice start-up file, schematic, start code
    band 26 fine 70): the agreement's short
    tuning run, codes stepped every 35 ns on the tuning deck's loads (one latch gate and 10 fF a
    line), gave 590.42 MHz; the same deck with each code from its own DC point 590.71 MHz (the kick
    of the stepped codes, about 0.05 %); the loop's own analog level held at that code from its DC
    point, fref running, read at the samplers' instants as the loop is read, 591.5 MHz (the real
    loads, the samplers' kick and the ADC clock's path, about 0.13 %). Single reference cycles
    there scatter by about 0.15 % (the samplers' kick follows the pattern they latch). Fix: the
    agreement's curve comes from the loop's own level (benches/loop_curve.sp) at each code from
    its DC point, eight reference cycles a code, in runs beside the loop deck. On the waveforms of
    this state's loop at tt and ff (scratch, "The model bench") the model's start frequency then sits
    -0.10 % and +0.01 % from the transistors', and loop.model_err_pct reads 15.8 % at tt and 34.3 %
    at ff, the ff figure now from the cycles after the realignment. A first try of these runs
    without signoff's start-up file (its ngspice compatibility mode) read 0.08 % higher at tt and
    gave 25 % there through the lock-time term alone: the term moves with a few hundredths of a
    percent of start frequency.
58. **The calibration read a dead ring below the counter's range** (model bench at ss 27 C under
    the planted fault dac_fine_weight, whose curve sits 0.8 band higher at fine 128): the store
    walk's last step went from FC 6.26 (band 14) to band 7 (208 MHz), then up through bands 7-9
    (208-243 MHz), each misread (FC 12.41, 28.51, 16.85) as the old count it is below about
    270 MHz, and calib's count test (a count unchanged on two consecutive cycles) fired: cal_fail,
    and the model bench refused the run, so the fault would have been a crash, not a catch. Below
    the range an old count repeats once (a fresh count, then the same one captured again), never
    twice, but the count test's last state (dz1) was not reset at a code load, so a repeat on the
    edge before the load and one on the edge after it, two cycles apart, read as one count
    unchanged on two consecutive cycles. A die whose walk lands just above FC 5.9 meets the same
    walk. Fix: calib clears that state at each code load, so the test sees one code's cycles
    only; a dead or stuck ring still ends in cal_fail (logic bench H1, H2). Logic bench case H6
    plants old counts below 270 MHz on a curve whose walk climbs through five such codes (55 old
    counts) and must calibrate and lock; a planted slip that undoes the fix fails it
    (tests/test_rtl.py).
59. **A lock snapshot that waited gave a stale pair** (tb/tb_loop.sv case (h), while building the
    terms unit of design review S1): with OTW_LOCK no longer taken from I_int at an FCW write, a
    first rule kept the stored pair (OTW_LOCK, FC_OUT) whenever no snapshot of the present lock
    was ready, so that the preset never waited. Case (h) jumps the ring 7 % slow, locks at FCW 10
    and writes FCW 11 40 cycles later, before the 43-cycle snapshot: the estimate used the pair
    from before the jump and locked in 2.80 us (limit 2.5). Fix: a write in lock with no snapshot
    of that lock takes I_int as before and the preset waits for its terms (49 edges); (h) then
    locks in 1.38 us, and the logic bench's B walk, which writes at the lock flag, in 1.38-2.08 us.
60. **A simulation-only cost: the gains' tables evaluated at every edge** (estimator bench, while
    registering tcpc's outputs): csd3_near, a loop over 128 constants, moved from a continuous
    assignment into a clocked block ran at every edge in Icarus, and the estimator bench passed
    its five-minute guard without a figure. Fix: g is registered and the two tables stay
    combinational from it (40 s for the bench).
61. **The logic's area over its budget after three attempts** (design review S1; `make -C flow/sta
    full`, yosys and OpenSTA at ss_100C_1v60, hierarchical synthesis with prefix adders and abc's
    buffering; the budget is 250 000 um2 and +2 ns). Before: 594 376 um2 (the review's figure;
    tcpc 432 500). Attempt 1, the terms of (6) that depend only on the fit and OTW_LOCK computed
    serially (tcpc_terms, 43 cycles) and a seven-stage change path: tcpc 202 100 um2 alone
    (terms 55 700, change path 146 400). Attempt 2, the divide on one three-digit unit used
    three times, the pipeline's copies dropped, the terms unit's 3A, 3a, 3b combinational: tcpc
    176 000 (terms 50 300, change 125 700). Attempt 3, beta_a and beta_b narrower (36 and 34
    bits), one multiplier for both FC_OUT products on consecutive edges, four divide digits a
    cycle, the terms unit reading a, b and d live (restarted by the register block's coef_wr)
    instead of holding copies: tcpc 146 000 (terms 39 400, change 106 600). The rest of the logic
    is about 150 000 um2 (cal_fit 76 200, calib 19 200, the filter 28 600), so the whole stays
    over its budget (figure in signoff/pending). Left: the terms on cal_fit's idle datapath, as
    the review proposes (most of tcpc_terms), and cal_fit's own 1432 flip-flops (its sums and
    cofactors held at full width).
62. **Nine candidates changed the fallback walk** (design review S2, logic bench). The fine code was
    first built from nine count candidates (delta = -4..+4), as the review planned from the words
    8 to 12. In case B's fallback change 12 -> 8 the ring swings far past both words while the band
    slews, and delta ran from -8 to +7 over 49 tracking edges; the nearest candidate moved the fine
    code at those edges, and the lock took 8.42 us against 7.94 us with the exact filter (the
    specification's fallback row is 8 us). Fix: seventeen candidates (delta = -8..+8); the traces
    of cases A to I then agree with the exact filter at every edge.
63. **The fast modules were mapped for area, and their selects drove across module boundaries.** With
    the candidates in place the half-period path read -3.440 ns: abc mapped each kept module to the
    8.5 ns target, which the small modules met alone, and the count select left pd_fast on a
    nor3_1 that drove sixteen gates in lf_fast (2.07 ns on one gate), since abc maps each module
    against a 5 fF load. Fix: the kept modules are mapped at a 1 ns target (FAST_PS; -2.204 ns), and
    the selects are decoded in the module that uses them, from the captured count and latches
    (+2.507 ns). Prefix adders for every add (han-carlson and kogge-stone maps) made both paths
    worse (full cycle -3.34 and -3.93 ns) and were not kept.
64. **The candidates lengthened the full cycle to -2.76 ns** (from -0.92): Kp16 pc and Ki phi_h were
    chains of adds (csd_mul adds one shifted copy at a time), then S, then q, then the candidate's own
    add and a clamp. Fix: q as one carry-save sum of fourteen operands and one add, clamped to
    [-2^17, 2^17] so that the candidates are 19-bit adds (full cycle +0.720 ns, half period
    +2.437 ns; abc moves the full-cycle figure by up to 0.8 ns between equivalent texts). Folding 2 PSTEP into phi_h by an add before the shifts (eleven operands) saved
    6 000 um2 but cost 0.75 ns of the full cycle (+0.597 to -0.154 ns, with 20-bit candidates);
    not kept.
65. **The bias node's noise was the multiplier's as much as the filter resistor's** (design review
    S5; benches/dac_noise.sp, tt 27 C, through model/noise.py). With the 100 kohm filter the bias
    gave 16.0 ps of the output's jitter (10 kHz - 25 MHz) against its 2 ps line: the resistor 5.0 ps,
    the bias's devices 15.2 ps (XM1's flicker, ten times in the reference branch, 12.7 ps alone).
    The review's 6 ps counted the resistor only. Fix: XRF 100 kohm -> 2 Mohm (res_high_po, l =
    2000 um): above the 1.7 kHz corner the devices' term falls as 1/(R C) and the resistor's as
    1/(sqrt(R) C): 1.50 ps (1 Mohm gave 2.47 ps); DAC plus bias 3.67 ps against 4.
66. **The bias bench read start-up against a moving end, and the boost's end kicked the
    multiplier** (benches/bias.sp). t_start compared the DAC current with its own value at 4 us,
    which the 5 us filter still carried 0.95 % above its DC value: against the DC value (operating
    point with en high) the bias was within 1 % only 3.53 us after en at tt, and 1.24 us at ff
    -40 C. Cause: when XBO2 opened, XBO1's source xbo rose and then floated, coupling +88 mV and a
    creep of microseconds into vn through XBO1's gate (80 um2, more than every other gate on vn),
    so vbpr dipped 18 mV and was still 1 mV low when the bypass opened. With the 2 Mohm filter that
    error would have stayed for 0.1 ms (1.6 % at 4 us). Fix: the bench reads the DC value; XBO4
    holds xbo at vdd once the boost ends; XBO1 is 25 x W 1 L 1 (20 um2 of gate); then at ss 1.71 V
    125 C one W 8 bypass (0.3 V of overdrive) left vbp 3.6 mV high when it opened (3.5 % at 4 us),
    and at ff -40 C the boost ended at 1.05 us (t_start 1.09 us): XBY m 2 and the timer 0.8 pF.
    t_start 0.76 / 0.61 / 0.96 us at tt / ss 125 C / ff -40 C; XBY's junction doubles vbp's leak
    (176 pA, +0.4 % of the DAC current at 125 C).
67. **The phases bench's first frequency search missed by 2.4 % and its runs took 3 minutes.** The
    first version stepped the code from each start word to a word 80 LSB away inside one
    transient and measured each window 2-3 ns after the step, with the reference's edges inside
    some windows: the local gain read 47-125 kHz/LSB where the ring gives about 100, and the
    corrected words reached 585.8 and 612.3 MHz for 600 (tt). Cause: the step's frequency error
    had not decayed (about 1-2 ns a time constant), and the latches' clock edges move single
    periods by up to 0.6 %. Fix: every find window starts from its own operating point (the ring
    runs within 0.2 % of its frequency two periods after the kick) and ends before the
    reference's first falling edge, the second word is put near the target by the tuning curve's
    gain, and the gain measured between the two corrects from there (under mismatch the start
    word's frequency spread by -26 to +11 %); the words land within 0.8 % at tt and ss with
    mismatch off. A gain far from the curve's (a unary-binary boundary that stepped back under
    mismatch, tt sample 9: 13 kHz/LSB) now asks for up to two more find transients.
    The same runs spent 15-20 s a parse, and ngspice's `reset` (needed after `alterparam`)
    parses the whole netlist again: four parses a run. Fix: one session in ngspice's pipe mode,
    the code sources changed by `alter` between transients, so one parse and one mismatch draw
    serve all six transients.
68. **The oscillator's top code missed its budget at ss, 1.71 V, -40 C** (design review R5, S4):
    745 MHz against 800 on the schematic, and with the floorplan's 10 fF a ring node (scratch copy
    of the ring) the review's 10 % more unit current (855 U bias diode) gave 686 MHz against 700
    (static-code deck, 10 ps step, schematic). Cause: unit current; with the cascoded DAC the
    mirror keeps 0.23 V at the top code, so the current, not the headroom, set the top. Fix: the
    800 U diode (17.5 % more unit current): 852 and 725 MHz on the same deck, 852.3 and 725.6 MHz on
    the tuning bench (entry 25's first half).
69. **The tuning bench refused the cascoded DAC at ss -40 C:** window b32_f255 "not settled"
    (-0.449 %), and b17_f255 in the 10 fF scratch run (+0.406 %); ff 125 C passed. A static-code
    deck at band 32 fine 255 (ss -40 C) read ls0 periods in a four-cycle pattern of
    496.7-500.8 MHz at the bench's 33.6 ps step (60 steps a period), 497.1-497.3 at 20 ps and
    496.46 steady at 10 ps; the uncascoded DAC at the same steps a period scattered by
    510.0-510.8 against 507.55 MHz. Every DAC node follows vring's step-to-step ripple there
    (consecutive differences change sign at 40 % of the steps): trapezoidal ringing of the ring's
    supply. 200 fF more on each steering node or 1 pF on vring left it; trapezoid damping
    (xmu 0.4) read smooth but 1.5 % high, gear 2.3 % high. Cause: the bench's time step against
    the cascoded DAC, not the circuit. Fix: none in the cell; the -40 C runs for the record
    used 100 steps a period on a scratch copy of the bench (about 140 000 points, 17-23 minutes),
    the 125 C ones passed the committed bench (pending: the bench's step; the loop bench runs
    33 ps at 600 MHz, the same ratio).
70. **The cascoded DAC's bias line settled after the vbp filter's bypass had opened** (benches/bias.sp
    at seven cases, after the cascoded DAC, the 800 U diode and the 2 Mohm filter met in one tree).
    vcas's 5 pF slewed from vdd on one band's replica current (15 uA) and reached its level about
    1 us after en; the unit drains followed it down through the cascodes and pulled vbp 13 mV below
    vbpr through the mirrors' gate-drain capacitance (ss 125 C), after the bypass had opened at
    0.73 us, and the filter's 0.1 ms held it: the DAC current 12.5 % high at 4 us (1.1-5 % at the
    other cases), t_start never reached. Fix: a five-band replica (XMR 800 U, XNR1/XNR2 and XB five
    in parallel, the same density, so the same vcas): t_start 0.60-0.98 us at all seven cases,
    within 0.65 % at 4 us; three bands left ss 125 C 1.2 % off. The kick bench reads 0.046 mV.
71. **The model bench's row run refused ss -40 C with the cascoded DAC** (`signoff sim
    signoff/bamtune.toml model --corner ss`, working tree after entry 70): "windows not settled
    within 0.2 %: band 38 fine 0, -0.26 %". The row run's 25 ps step is 72 steps a period there,
    where the cascoded DAC's trapezoidal ringing (entry 69) still moves the periods; ff -40 C passed
    (0.14 % worst). Fix: below 0 C the row run takes 100 steps a cycle of its fastest planned code,
    as the tuning bench does at -40 C.
72. **Every sign-off run at once ran the machine out of memory** (clean-clone CI run of 488162f, make
    test with JOBS 44). The 24 phases runs (670 MB each: the dco level with the real phase
    converter) started with the 3 loops (620 MB and a 610 MB curve run each), 6 tuning and 9 model
    runs (270 MB): 22 of 23 GB, and the kernel killed tt sample 5's ngspice ("ngspice ended inside
    batch 1"); at nice 10 among forty niced processes the phases runs held their memory for over
    30 minutes. Fix: JOBS 34 (the other 18 runs and sixteen phases runs at once, about 18 GB). In the same run ss sample
    2's spacing record held one ls0 edge too few (its first rise came late after the operating
    point): the spacing transient now lasts one period more.
73. **The tuning bench's seed found no operating point at ff -40 C** (clean-clone CI run of 488162f,
    run 3, band 9 fine 0, after runs 0-2 had passed): dynamic gmin, true gmin and source stepping
    all failed from nothing with the cascoded DAC and its five-band replica. From run 2's operating
    point as .nodeset the same seed deck completed by true gmin stepping, and the run's deck with
    that seed's solution converged with no fallback (the seed and run decks of that CI run, rerun
    on their own). A whole ff -40 C tuning run with that retry then failed at run 4 (band 12):
    the seed failed from run 3's solution too, and completed by source stepping with gmin 1e-10
    (against the default 1e-12), whose solution the run's deck took with no fallback. Fix: a seed
    whose fallbacks fail is run again from the previous run's solution, then with gmin 1e-10 in the
    seed alone; the run itself keeps the default gmin and must converge without a fallback. A
    standalone ff -40 C tuning run with both retries met its rows (65.6 and 1270.1 MHz, overlap 36.9 %). In the clean-clone CI run of fee6636 the ff -40 C case took the first retry at run 3 and the
    second at runs 4 and 9, and met its rows with the same figures.
74. **The loop's first curve run at ff -40 C hung in its operating point** (clean-clone CI run of
    488162f): band 22 fine 0 held from its DC point failed dynamic and true gmin stepping and source
    stepping, and ngspice's transient operating point then ran for over 80 minutes, past the loop
    bench's guard (the loop deck's own operating point, at the start word, converged). With gmin
    1e-10 (0.1 nA a junction at 1 V against the ring's half milliampere) source stepping completed in
    29 s on that deck. Fix: curve runs below 0 C take gmin 1e-10. In the clean-clone CI runs of b31ec17
    and fee6636 all eight ff curve runs completed and the loop at ff gave its agreement (21.9 %).


## The planted faults

75. **The fine DAC's planted fault no longer applied** (sign-off faults check of the CI run after
    488162f: "1 out of 1 hunk FAILED"). The patch had been written against the uncascoded DAC; the
    cascodes under every fine unit and the `mult` beside each `m` moved its lines, so the faults
    check failed before any bench ran. Fix: the patch rewritten against the cell as it stands (the
    same fault, each fine mirror one place up), and a unit test (tests/test_faults.py) that applies
    every fault's patch to a copy of the tree with no fuzz, so that an edit to a cell that strands
    its fault fails in the first two minutes of CI.

## The model bench's tuning runs

76. **The model bench refused a window whose first edge read 2.6 ps before its td** (clean-clone CI
    run of b31ec17, the row run at ss, 1.71 V, 125 C, code 1: ta 52.7234 ns against the window's
    52.726 ns; both runs at ss 125 C, the corner's own and the lock rows' hot end, gave no lock,
    bandwidth or peaking).
    ngspice's `when ... td=` reported a crossing before td; the likely reading is that it
    interpolates between the two time points that straddle td, so that the first edge may lie up to
    one time step (25 ps there) before td (inferred from this record, not read in ngspice's
    source), and the check allowed 2.1 ps. Fix: the first edge may lie one largest step of the run before td (parse_tuning's
    `step`); an edge earlier than that still fails.

78. **The model bench refused a settled window whose first edge straddled td** (clean-clone CI run
    of d11986a, the first on the drawn ring, extracted: the row run at ff, 1.89 V, 125 C, band 11
    fine 255, 634.1 MHz). Its first pair of periods read 3.158 ns and its second 3.150 ns, a
    settling error of 0.24 % against 0.2 %, while every other window of the run read within
    0.013 %. The first edge (ta 503.527 ns) lay 7 ps after the window's td: the edge was crossing
    td, and the crossing read from the point at td and the next one came out about 8 ps early, as
    in entry 76. The drawn ring moved every edge of the run, so a different window met the hazard
    than before. Fix: the tuning runs pass over the first rising edge after td (TUNE_SKIP) and
    measure from the second, each window one period longer; a test checks the deck's rise numbers
    and the windows' length.

## The ring at twice the width (design review T2)

81. **Twice as wide did not mean twice the current in the DAC's units** (benches/bias.sp at tt
    27 C, a scratch copy whose units were pfet_01v8 W 0.84 L 2 against the bias's W 0.42 diode). The
    DAC carried 312.5 uA where the W 0.42 units had carried 336.2 uA, not twice: the kit's
    pfet_01v8 at L 2 carries about as much at W 0.84 as at W 0.42 for the same gate voltage (its
    narrow-width bins). A second copy with the bias's diode at W 0.84 too doubled the current
    (678.9 uA) but put vbpr 53 mV lower, which ran the W 0.42 timer XT1 fast: the bypass opened
    at 0.57 us instead of 0.93 us and the DAC current was 7 % high at 4 us. Fix: a unit U is two W 0.42 L 2 devices in parallel (m twice the
    count), every mirror at the same device and density.
82. **The reference doubled alone left vbp off when the bypass opened** (benches/bias.sp, scratch
    copies at tt 27 C, ss 1.71 V -40 C and 125 C, ff 1.89 V -40 C: the reference branch XM5 m 20,
    the diodes, the boost and the bypass doubled, the beta multiplier as it was). The DAC current
    read +1.4 % at tt and +3.9 % at ss -40 C at 4 us, and t_start was not reached: the boost's end
    kicked vn, which now carried twice the gates (XM5, XBO1) on the multiplier's own current, and
    vbpr was still settling when the bypass opened. Fix: the beta multiplier at twice its current
    as well (XM1-XM4 m 2, XR1 l 6 instead of 13: the strip's ends keep half the length from half
    the resistance), so vn keeps its time constant; then within 0.7 % at 4 us at seven cases.
83. **At twice the unit current the counter miscounted at the drawn ring's top code** (`signoff sim
    signoff/bamtune.toml counter -j 2` with the top codes of the ring at twice the width and twice
    the unit current: tt 125 C 1.71 V, 1510.6 MHz, count steps 58 and 3 for 30-31). With the
    ring's fixed loads (the shifters' gates and the drawn wire) unchanged, twice the current ran
    every top code 15-17 % higher (ss -40 C 944.7 MHz, ff 125 C 1834.4 MHz, extracted), and at
    tt 125 C 1.71 V the count was captured inside the 31 -> 32 ripple (bits 2-4 old, bit 5 new).
    The same deck with ftop set by hand read no failure at 1350, 1400 and 1450 MHz and two at 1480
    MHz. Fix: 1.7 times the first unit current (the reference branch XM5 m 17, 127.5 uA), which
    keeps the frequency at a code near the first drawing's (top code +0.7 to +6.9 % over the six
    cases); the counter rows pass at all twelve cases (tt 125 C 1.71 V: 1393.5 MHz).
84. **vbp drifted over the DAC bench at ff 1.71 V 125 C with the cascodes at twice the width**
    (`python3 model/crossings.py --blocks dac,bias`, case b, commit 7f9545f's cells). Band 20 fine 0
    read 1.1 uA (4.4 fine LSB) apart between the bench's staircase and its fine sweep 0.9 us
    later, after the top code, where the cascodes have about 70 mV: fine DNL 3.0 LSB against 1. The
    cascodes' gate-drain coupling onto vcas had doubled with their width while vcas's 5 pF had not.
    Fix: XCC 9.8 pF (70 x 70 um): fine DNL 0.51 LSB there, every DAC row passing at the four
    crossings; the kick bench reads 0.038 mV at tt (0.046 with 5 pF), the bias's start within 65 ns of
    its 5 pF figures at seven cases (tt 125 C 0.54 -> 0.60 us).
85. **A keep-alive current on the current-mirror shifter's diode did not hold over temperature or
    at the lowest vring** (the lvlshift bench at tt, scratch variants of the second shifter: XMA 2,
    XMB 0.5, mirror 1 : 4). From an nfet gated by vring (W 0.42, L 1) the window read 0.5 ps at
    125 C and 63 ps the other way at -40 C: the long device's current grew faster with vring than
    XMB's. From a 120 kohm resistor it read 14.6 and 6.2 ps, but the mirror multiplied the
    keep-alive current onto xa at every instant, and at the bench's low current at 125 C XMA could
    not pull xa down against it (ls0 not rail to rail). Fix: no keep-alive; XMA weaker than the
    mirrored current (0.48 of it) and the mirror at 1 : 3, which move the race without a static
    fight.
86. **A lighter shifter input moved the ring off the benches' frequency tables** (the phases bench
    at tt, 12 samples, the current-mirror shifter at its first width: 1.7 um of lvt gate a ring
    node against the former 7 um). Five samples failed "fewer than 50 time points a period in a
    find record at 517.4 MHz": at the start word of 400 MHz (2495, from the former cell's runs) the
    lighter ring ran beyond the find's bounds, which size its time step. Fix: the shifter three times as wide (4.9 um a node, for Pelgrom as well), and the
    tuning bench's frequency table, the counter bench's top codes and the phases bench's start
    words remeasured on it (design notes, "Level shifter as a current mirror").
87. **The loop's lock was read at ls0's own crossing of vdd/2, which the former shifter had moved
    off the latches' boundary** (clean-clone CI run of 83bd517, the current-mirror shifters:
    lock_transistors read 2.06 us at ff and no lock in the record at ss). The bench took the
    phase at the samplers' instant from ls0's rising crossing of vdd/2, while latch 0 decides where
    ls0 comes up through ls6. With the former shifter's late falling edges that pair crossing lay
    0.25, 0.37 and 0.19 of a step after ls0's own crossing at tt, ss and ff (the loops' records,
    mean over the run), so the bench read the loop that much nearer its aim than the latches did;
    with the new shifter it lies 0.04-0.07 of a step before it. Read from the same records in
    latch 0's frame, the former cells' loops lock at 1.62 us at ss and 1.32 us at ff and not at
    all at tt (clean-clone CI run of a124752, whose tt lock had read 1.38 us), the new cells' at
    1.42 us at tt and 1.38 us at ff. At ss the loop rests for over a microsecond at the boundary
    one step below its aim (the latches' code toggling between 7 and 8 while the integrator's
    fraction moves the fine code), 1.0-1.15 steps below the aim where the samplers' clock crosses
    vdd/2. Fix: the bench reads the phase in latch 0's frame; the loop's rest one boundary low
    stays open (signoff pending, lock_transistors).
88. **The latches' clock pulled the ring onto the reference** (design review U2; a scratch deck of
    two lines driven by the shifter's output stage into latches 0 and 6 with their clock slices, at
    tt, ss and ff). While ck is high the on side of each latch's 5.5 um input pair is a strongly
    inverted channel, so every line is heavier in that half period: its edges came 14-21 ps later
    than with ck held low, and an edge within 200 ps after ck's rise moved by -3.5 to +13 ps with
    its place. At the reference rate that pulls the ring: the loop held twelve reference periods a
    cycle for 12-17 cycles with its code held. Fix: an isolating inverter (pc_iso, 1/2 um) between
    each line and its two latches; the same deck reads under 0.5 ps at every corner, and the loops'
    line_kick_pp_ps 3.6-9.6 ps. The lighter line moved the shifters' balance: the pair window read
    20.86 ps at ff 125 C on the clocked lvlshift bench, and the pull-up at 2.15 um brings it to
    16.6 ps (16.4 at ss 125 C).
89. **The aperture deck's instant is not where the loop's latches decide** (the loop runs on the
    isolated latches at tt, ss and ff). The deck (a 2 ns reference, lines from copies of the
    shifter's output stage on 100 ps PWL edges) reads 27-29 ps before ck at every corner; read
    there the loops' latches disagree with their pairs in 2 (tt) and 28 (ss) cycles, while read at
    0-10, 10-20 and -20-0 ps after ck they agree in every cycle. A latch decides later after a long
    rest: at the loop's 20 ns period the deck reads -19.4 ps at tt. Not mended: the lines' edges
    in the deck against the shifters' are the next suspect (signoff pending: aperture_deck).
90. **The latch remembered its last decision** (its bench under gear, tt, ss, ff). The NAND SR
    latch loaded xn and xp by its state: 14, 13 and 20 mV of hysteresis (6 mV in the committed
    bench, whose trap ringing hid it), so no 1 mV input resolved. Fix: an inverter on each of xn
    and xp, a NOR SR latch behind them, and a dn-dp equaliser: 1.04 mV (one ramp step).
91. **The tcheck sampler on the phase converter's path miscounted** (`signoff sim ... counter`, ss,
    -40 C, 1.89 V: one failure). Giving edge_det's sampler two isolating stages and the new latch,
    so that tcheck decides at the pl latches' instant, moved the chains' quarter period. Taken
    back; the sampler stays the former latch (signoff pending: tcheck_instant).
92. **The aperture deck's latches decided 15-20 ps before the loop's** (the deck at the loop's
    20 ns period, read where the latches' own inputs bl[k+6] and bl[k] cross, against every
    decision of the loop's own latches in this session's standalone loop runs at tt and ss). The
    deck read 44.7 ps (tt) and 61.5 ps (ss) after ck; the loops' latches decided at 56.0-62.7 ps
    and 80.9-82.4 ps (no decision of 1614 and 1508 disagreeing). The lines' edges were not the
    cause: in the frame of the latches' inputs the gap stood as in the lines' (-19.3 and -18.5
    ps against -7.5-0.1 and 1.1-1.7 ps). Lines toggling at the loop's rate in the deck moved ss to
    66.8 ps, the loop's simulator options (reltol 3e-3, xtrtol 7, a 33 ps largest step) to
    66-69.5 ps; the rest is not found. Fix: the loop bench reads its phase at its own latches'
    instant, from every decision of the run against the crossing of its inputs nearest its clock
    (measure.decision_instant, loop.aperture_ps with its bracket); the deck's tight-tolerance
    figure is printed beside it (loop.deck_aperture_ps) and no longer read (signoff pending:
    aperture_deck). Read there, the ss loop still locks at 2.28 us: it rests one step below its
    aim from 1.2 to 2.2 us with its code held (design review U4), the ring pulled within 1 kHz of
    twelve reference periods for 7 cycles (U2).
93. **The fine dither's first build moved the fallback change 12 -> 8 past its 8 us** (logic
    bench case B; design review U4). The first build added the residual r to the carry-save sum
    with S's fraction kept, floor(S + r + Kp phi) (commit 62c0501): the same codes as whole(S) +
    carry + Kp phi at g = 1, but with a fraction in Kp16, as the calibrated g leaves it, the
    residual rounded the proportional term's fraction too. The change then locked in 8.30 us (6.84
    us on f6d02a4, before the dither; the specification's fallback row is 8 us). The change swings
    the ring past both words three times with the fine code clipped and the band slewing, and its
    lock waits for the last swing's phase error to creep in (57 half steps 5.3 us after the write,
    within 2 half steps 2.2 us later), so where the ringing ends decides it. Over ten starting
    phases of the ring (0.05 to 0.95 cycle in tenths, 0.37 in the bench) it locked in over 8 us at
    eight, against three without the dither (8.12 us each); taking the band decision from the code
    without the carry changed nothing (eight of ten). Fix: the carry alone joins the code, whole(S)
    + carry + floor(Kp phi) (commit 8a72b64): 6.74 us in the bench, and over the same ten phases
    over 8 us at three (8.02, 8.72, 8.04 us), as without the dither. Left: the fallback row at
    12 -> 8 misses at three of ten starting phases with or without the dither (the undithered
    logic with a constant of 1/8 to 7/8 LSB added to its code also misses at three of seven), so
    the logic bench's pass there is the ring's starting phase; its margin is the sequencer's and
    the gains' to win.

## The drawn ring (layout)

97. **The shared p-tap ran to the rows' ends, where its psdm ended on the tap's own edge** (KLayout,
    two misses of psd.5a, 0.125 um, at (-4.55, 0) and (22.75, 0) on commit f2f63de). The ring's DRC
    passed it (`signoff run signoff/ring.toml --only drc`): its KLayout deck has no implant-
    enclosure rule and Magic passed it; the kit's other KLayout deck (sky130A.lydrc, run with feol,
    beol and offgrid) passed it too, its n/psdm.5a not flagging an implant edge laid on the tap's
    edge. Fix: the p-tap stops 0.18 um inside the ends, as the n-tap does (commit 5b809c4), and
    tests/test_layout.py reads every diffusion's and tap's implant enclosure from the drawing; the
    ring's figures are unchanged (ring_fmax 846.1 MHz, 134.2 fF of wiring).

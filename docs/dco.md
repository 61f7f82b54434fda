# The oscillator (dco): design notes

Cells: `analog/bias.sp`, `analog/dac.sp`, `analog/ring.sp`, `analog/lvlshift.sp`, and the level
`analog/dco.sp` (ports as in docs/design.md). Benches: `benches/bias.sp`, `benches/dac.sp`,
`benches/ring.sp`, `benches/lvlshift.sp` (plain decks with a tt header at the top; swap the header
line for another corner) and `benches/dco.sp` (the tuning bench body, run by `model/dco.py`).
Every figure below is **schematic** (estimated wire loads, junction areas, no layout), names the
deck and corner that made it, and was made with the cell versions now in `analog/` unless a line
says otherwise. Nothing here has been extracted.

## Plan

The ring is fed at `vring` by the DAC's current (starved from the top); its frequency follows the
current. The DAC's units mirror one gate voltage, `vbp`, from the bias's reference branch through
an RC low-pass (B2). A band is one coarse unit of 160 fine units U (L3); three coarse units are
always on and set the lowest code. The range is set by the unit current: enough at ss, 1.71 V,
-40 C (least bias current, highest thresholds) for the top code to pass 800 MHz, little enough at
ff, 125 C that the lowest code stays under 300 MHz (B1).

## Sizing arithmetic

**Ring** (six pseudo-differential stages, twelve inverters and twelve coupler inverters, all from
`vring`). Period = 12 stage delays, so 600 MHz needs 139 ps a stage at the vring the current gives.
- L = 0.15 um, not 2 Lmin: with L = 0.3 um (nfet 2 / pfet 4 um, couplers 1/2) the ring with level
  shifter loads reached 740 MHz only at vring = 2.1 V (scratch sweep, ideal current, tt): far from
  800 MHz at ss under the 1.71 V supply. Speed does not allow 2 Lmin; flicker is handled by the
  loop bandwidth and the band structure instead.
- Main inverter: nfet_01v8_lvt W 4, pfet_01v8 W 8. The kit's pfet_01v8 is weak at low gate drive
  (20 uA at |Vgs| = 0.9 V for W 2, L 0.15; the lvt pfet needs L >= 0.35 um and was slower in the
  ring), so the nfet is lvt and the devices are wide against the fixed loads of each node (level
  shifter input about 5 fF, wire 3 fF). Scratch sweep (ideal 800 uA, tt): regular nfet 2/4 um
  1.3 GHz at 1.63 V; lvt nfet 4/8 um 1.29 GHz at 1.30 V.
- Couplers 0.35 of the main inverter (nfet_01v8_lvt 1.4, pfet 2.8 um). At 0.25 the ring held the
  common-mode latched state (p[i] = n[i], alternating) at 1.2 mA (benches/ring.sp, tt; see the
  failure notes); at 0.35 it left that state at 0.8, 1.2 and 1.6 mA at tt, ss 1.71 V -40 C and
  ff 1.89 V -40 C (benches/ring.sp with those headers), for about 7 % of top speed.
- Pelgrom, AVt = 5 mV um: main nfet W L = 0.6 um^2, sigma Vt 6.5 mV; pfet 1.2 um^2, 4.6 mV. An
  edge's stage delay moves by about 1.3 dVt / (vring - Vt); at 600 MHz, tt, vring 1.08 V
  (benches/lvlshift.sp) the overdrives are about 0.6 V (lvt n) and 0.4 V (p): 1.4 % and 1.5 % sigma
  an edge, and the couplers average p[i] with n[i]. Estimate, not a mismatch run.

**DAC** (base 3 coarse units, 63 coarse, 8 fine bits; current steering).
- U = pfet_01v8 W 0.42 L 2 (L >= 1 um). The reference diode in bias is 940 U at 75 uA, so
  U = 0.08 uA and a coarse unit = 12.8 uA at tt, 27 C.
- Fine gain: near 600 MHz the ring gives about 1.3 MHz/uA (benches/ring.sp, tt), so a 12.8 uA band
  is about 17 MHz, 0.1 MHz a fine LSB; the first cut (16 uA a band) gave 161 kHz/LSB in the tuning
  bench, hence the smaller unit (see the tuning table for what it gives now).
- Pelgrom: U W L = 0.84 um^2, sigma Vt 5.5 mV; at about 0.14 V overdrive gm/I ~ 14 /V, so one unit
  is about 7 % sigma: a coarse step 160 +- 0.9 LSB sigma (L3 allows +- 8), the fine MSB step about
  1.1 LSB sigma of DNL. The gate area (11 300 U, about 60 pF) is also the vbp filter's capacitor.
- Steering: each unit's drain goes to vring (code high) or to vss (code low) through two pfets, so
  no unit ever leaves saturation. The first DAC had one series switch: a unit switched off sits in
  the linear region, and switching it on released part of its gate charge onto vbp (see failures).

**Bias.** Beta multiplier XM1/XM2 (K = 4), res_high_po 0p35 l = 13 um (about 13 kohm), 7.5 uA a
branch at tt; reference branch 10 x XM1 = 75 uA into the 940 U diode; filter res_high_po l = 100
um (about 100 kohm) into the DAC gates (about 60 pF) and a 5 pF MIM to vdd: corner about 25 kHz
(estimate from the sizes: the filter's AC response was not simulated). Start-up: the sense pair
XSU1/XSU2 kicks vx while vn is low; a 1 pF timer charged by 15 U ends a boost (XBO1 + XM6B: three
times the reference current at the same current density, so the 60 pF of DAC gates charge in about
0.3 us) at vt about 0.35 V, and the bypass of the filter resistor at vt about 1.1 V.

**Level shifter.** A vring inverter makes inb; a DCVS pair (nfet_01v8_lvt W 1.5) with pfet current
limiters gated by in/inb resolves to vdd; an inverter drives out. The limiters let the pull-downs
win at the lowest vring (0.80 V at 40 uA, tt) without starving the pull-ups at the top.
Pelgrom: the input pair's 0.225 um^2 gives 10.5 mV sigma, about 1 ps on the ring's edge (about
10 mV/ps at 600 MHz); the falling path also runs through the inb inverter (0.15-0.3 um^2, 9-13 mV at
about 0.4 V of overdrive), an estimated 3-5 ps sigma. **B3 (<= 2 ps sigma at ss, 600 MHz) is not
shown and by this estimate not met**: see open items.

## Block bench figures (schematic, tt 27 C, 1.8 V unless stated)

benches/lvlshift.sp (ring as the driver, latch gate + 10 fF on each output):

| case | ring current | f (MHz) | vring (V) | ls0 min / max (V) | delay rise / fall (ps) | 12 shifters (mW) |
|---|---|---|---|---|---|---|
| below the lowest code | 40 uA | 67.8 | 0.80 | -0.001 / 1.829 | 1491 / 2213 | 0.16 |
| about 600 MHz | 430 uA | 598.8 | 1.08 | -0.017 / 1.851 | 180 / 377 | 0.82 |
| above the top code | 1.0 mA | 1126 | 1.30 | -0.030 / 1.853 | 115 / 258 | 1.54 |

Rail to rail at both ends of vring at tt; the ff and ss ends were not run on this bench (the dco
tuning bench shows ls0 toggling through vdd/2 at every code at the corners it ran).

benches/ring.sp, with the 0.35 couplers (ring current from a unit mirror; z = start from
all-zero, c = start from the latched state): at tt both copies oscillate at 0.8, 1.2 and 1.6 mA:
1012, 1312, 1529 MHz at vring 1.245, 1.377, 1.481 V; ss 1.71 V -40 C: 933, 1195, 1310 MHz at
1.368, 1.472, 1.521 V; ff 1.89 V -40 C: 1034, 1377, 1660 MHz. The low-current rows of the committed
deck (50-400 uA) were run only with the earlier 0.25 couplers (tt: 124, 224, 397, 669 MHz at 50,
100, 200, 400 uA, vring 0.84-1.09 V; the latched copy at 50 uA had not produced three edges in its
20 ns window). The committed deck was not rerun with the 0.35 couplers over its
full current list (the runs above used its structure with those currents).

benches/dac.sp (tt, steering DAC, ring-like diode load): fine LSB 0.0782 uA; coarse step 152-164
LSB in current (compressing at the top bands, where vring rises toward the units' headroom);
largest fine DNL 0.56 LSB (band 20); no non-monotonic coarse or fine step; 38.4 uA at the lowest
code, 839 uA at the top (`python3 model/dco.py --dac-log` on its log).

benches/bias.sp (tt, the dac as vbp's load at band 20): bias power 0.165 mW; DAC current with en
low 5 nA; vbp 0.820 V; the bypass opens 1.10 us after en; the DAC current is within 1 % of its
4 us value 0.99 us after en (293.7 uA at 4 us).

## Tuning bench (benches/dco.sp via model/dco.py)

Schedule: every band at fine 0 and 255, plus fine 64/128/192 in band 20 and 128 in band 21;
windows sized for the slowest case (ss, -40 C), 1.2 ns skipped after each code step, frequency from
two rising edges of ls0. Start: DC operating point with en high, then a kick on ring node p0.

**No complete, clean tuning run of the present schedule exists outside CI.** (The window estimate `f_slow` in model/dco.py is still the earlier fit, 10.2 MHz u^1.085; a refit from the ss -40 C run, 11.5 MHz u^0.97, is the next change: the CI run that made the README's figures used the earlier one.) The last full runs (below)
used the present cells with an earlier schedule that skipped 1.2 ns after each code step and 4 ns
after the start; the present schedule (one more slow period of settling, 30 ns at the start,
windows from the measured ss -40 C curve) was started at tt, ss -40 C and ff 125 C, and all three
ngspice runs were ended from outside (SIGTERM) at about 1.4 of 2.3 us. Figures from the earlier
schedule, schematic, present cells:

| run (model/dco.py, earlier schedule) | tt, 1.8 V, 27 C | ss, 1.71 V, -40 C (res/cap high) |
|---|---|---|
| lowest code, band 0 fine 0 (MHz) | 65.1 (from a waveform of the same deck: the bench's first window read 85.0 while the ring was still leaving its kick) | 33 (same first-window caveat) |
| band 0 fine 255 / band 1 fine 0 (MHz) | 97.6 / 85.5 | 50.1 / 43.8 |
| top code, band 63 fine 255 (MHz) | 994 | **668: misses 800 (B1)** |
| band holding 600 MHz | 30 | 55 |
| fine gain there (kHz/LSB) | 85.1 (target about 130) | 43.0 |
| coarse step there (fine LSB) | 167 | 204 |
| band overlap there | 35 % | 20 % |
| overlap, median over bands 1-62 | 33 % | 35 % |
| fine steps that fall | bands 40, 59, 61 (top bands, 1.2 ns settling too short) | none |
| windows whose second edge reached the window end | none | 18 (ss runs slower than the window estimate then in use) |

ff, 1.89 V, 125 C: no run of the present cells finished. With the first DAC (series switches,
16 uA units) the lowest code gave 202 MHz there (<= 300 MHz), but that DAC's vbp kicks raised the
current with the code, so the figure does not carry over. ss 125 C and ff -40 C were not run.

What the runs show, beside the settling artefacts: with 12.8 uA units the range is too low at
ss -40 C (668 MHz at the top against 800, and only 7 % above the 630 MHz binding row before any
extraction loss) and the fine gain is low (85 kHz/LSB at tt). The top is limited by headroom at
1.71 V: the ring needs vring about 1.37 V for 930 MHz at ss -40 C (benches/ring.sp), which leaves
the DAC units and steering switches about 0.34 V. Next step: larger unit current (about 19 uA a
band, which puts the fine gain near 130 kHz/LSB at tt), a wider U (lower saturation voltage) and
wider steering switches, then rerun the six cases.

## Simulation cost

Device count of the dco: 555 MOSFETs (bias 31, dac 356, ring 48, 12 x lvlshift 10), 2 kit
resistors and 2 MIM capacitors, plus estimated wire capacitors.

Wall time (ngspice 45, one thread): the dco with its 72 code and en buffers and the phase-line
loads, static codes at band 20, a fine step at 10 ns (a scratch deck built from the tuning body,
tt), on a machine shared with three other ngspice runs: 40 ns of transient at about 450 MHz
(18 output cycles) took 58 s, 1019 time points and 4866 Newton iterations, about 2.6 s a cycle
after the 10 s model load. An earlier, unshared run of the dco alone (no buffers, series-switch
DAC, 473 MOSFETs) took 57 s for 100 ns at 660 MHz, about 0.75 s a cycle. The cost goes with output
cycles (the ring's edges set the time step and about 4.7 Newton iterations a point), so 100 ns at
600 MHz is about 45 s (dco alone, unshared) to 160 s (with buffers, shared), and 3 us of the loop
at 600 MHz about 22 min for the dco alone: over the 20 minutes the whole loop aims at (open
items). A 100 ns run at 600 MHz of the final dco was not made. Measured on the earlier dco:
`.options bypass=1` cut the device-load time from 36 to 23 s and moved the frequency by 0.15 %;
looser vntol/abstol saved nothing.

## Open items

- Level shifter delay mismatch (B3): the estimate above is 3-5 ps sigma on the falling path, above
  2 ps; no mismatch run was made. A `inb` port fed by the ring's complementary node would remove
  the inb inverter from the path (the ring has p[i] and n[i]); that changes the cell's ports in docs/design.md.
- Simulation cost: the tuning bench (132 windows, 1.92 us) takes 35-40 min at tt on a shared
  machine, against 4 min aimed at; the dco's cost a cycle makes the 3 us loop run long. Levers not
  yet taken: per-corner windows (the windows are sized for ss -40 C, about twice too long at tt),
  fewer DAC devices (steering costs 71 devices), bypass=1 at 0.15 % frequency error.
- Not run: corners of the block benches other than those named; the vbp filter's AC response;
  any mismatch (tt_mm) run; the noise of bias and DAC (B2's .noise belongs to the noise bench).

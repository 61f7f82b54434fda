# bamtune design notes: interfaces and conventions

This page fixes the names, ports, levels and timing that the blocks share, so that each block can be
designed and benched on its own and still fit the loop. The plan it follows is the architecture
(block diagram, budgets) and the design review of the plan (findings O1-O5, L1-L3, B1-B3).

## Conventions for every analog cell

- One leaf cell a file: `analog/<cell>.sp`, holding `.subckt <cell> <ports>` ... `.ends`. Levels above
  (`analog/dco.sp`, `analog/pc.sp`, `analog/bamtune_analog.sp`) `.include` their children by
  relative path and hold no devices of their own except wire loads.
- Kit devices only: `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`, `sky130_fd_pr__nfet_01v8_lvt`
  (W >= 0.42 um), `sky130_fd_pr__pfet_01v8_lvt`, `sky130_fd_pr__res_high_po_0p35` (or another
  res_high_po width), `sky130_fd_pr__cap_mim_m3_1`. Instances as `X` lines (the kit's devices are
  subcircuits in the combined library): `XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
  ad=... as=... pd=... ps=... m=1`. Every MOSFET has ad, as, pd, ps (diffusion 0.29 um long per
  side: ad = as = W*0.29, pd = ps = 2*(W+0.29)).
- A short comment beside each device says why it has that size.
- Each internal net and each output has an estimated wire load: a capacitor to vss written as
  `Cw_<net> <net> vss 2f` (a wire estimate, not a designed capacitor, so it may be a plain C). Designed
  resistors and capacitors are the kit's.
- Buses are spelled out with the bit number appended, bit 0 first in port lists: `u0 ... u6`,
  `fine0 ... fine7`, `p0 ... p5`, `n0 ... n5`, `ls0 ... ls11`, `pl0 ... pl11`, `cnt0 ... cnt5`.
- Supplies: `vdd` (1.71-1.89 V, the corner's `vdd` parameter) and `vss` (0 V). No other supply comes
  from outside; `vring` is made by the DAC.
- No ideal source, switch, delay or amplifier in or between the IP's blocks. Benches drive clocks and
  codes through a real source impedance with real edges (a kit standard cell of sky130_fd_sc_hd, from
  `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, is the usual driver) and
  load each block with its next stage.

## Analog cells and their ports

| cell | ports, in order | behaviour |
|---|---|---|
| bias | `vdd vss en vbp` | beta multiplier on res_high_po with start-up; `vbp` is the PMOS gate voltage for the DAC mirror units, through an RC low-pass (kit res_high_po and MIM cap, corner <= 50 kHz) with a start-up bypass that shorts the R for the first microsecond after `en` rises (B2). `en` high = on. |
| dac | `vdd vss vbp u0..u6 cb0..cb2 fine0..fine7 vring` | PMOS mirror units from `vbp` into `vring`: a base unit always on, the 63 coarse bands as seven unary units of eight bands (`uK` high = unit on, thermometer) and binary units of one, two and four bands (`cbK`), 8 binary fine units (`fineK` high = on, weight 2^K fine LSB). Fine LSB = coarse unit / 160 (L3), fine full scale 255 LSB = 1.59 coarse units. |
| ring | `vring vss p0..p5 n0..n5` | pseudo-differential six-stage ring: `p[i+1] = not p[i]`, `n[i+1] = not n[i]`, `n0 = not p5`, `p0 = not n5`, couplers between `p[i]` and `n[i]`; inverters powered from `vring`. Twelve phases 30 degrees apart. |
| lvlshift | `vdd vss vring in inb out oc` | `in` swings 0..vring, `inb` is the ring's complementary node; `out` and `oc` swing 0..vdd, non-inverting, two equal inverters on one internal node. One per phase. |
| edge_det | `vdd vss fref ls0 ls3 ls9 refref tcheck` | see the timing below (L1); in bamtune_analog its inputs are the second outputs lt0, lt3, lt9 (ls0's, ls3's and ls9's phases). |
| counter | `vdd vss clk refref cnt0..cnt5` | 6-bit count of `clk` (= lt0, shifter 0's second output, ls0's phase) rising edges, latched on `refref` rising. |
| sa_latch | `vdd vss clk inp inn q` | StrongARM latch evaluating on `clk` rising, SR latch after it: `q` = (inp > inn) at the clk rising edge, held until the next one. |
| outbuf | `vdd vss in out` | tapered CMOS buffer, 300 fF load, non-inverting. |

Levels:

| level | ports | contents |
|---|---|---|
| dco | `vdd vss en u0..u6 cb0..cb2 fine0..fine7 ls0..ls11 lt0 lt3 lt9 lsadc` | bias, dac, ring, 12 lvlshift; `ls[k]` (the shifters' first outputs) lags `ls0` by k x 30 degrees; `lt0`, `lt3`, `lt9` are shifters 0, 3 and 9's second outputs (the taps), `lsadc` shifter 6's (the ADC clock); the other eight second outputs carry a copy of the ADC clock buffer's load (ocload, R4) |
| pc | `vdd vss fref ls0..ls11 pl0..pl11` | 12 sa_latch; latch k: `inp = ls[k]`, `inn = ls[(k+6) mod 12]`, `q = pl[k]` |
| bamtune_analog | `vdd vss en fref u0..u6 cb0..cb2 fine0..fine7 cnt0..cnt5 pl0..pl11 tcheck clk_adc` | dco, pc, edge_det (on lt0, lt3, lt9), counter (on lt0), outbuf (on lsadc); every sampled line `ls[k]` carries the same gates, its two latch inputs and its route (design review S3) |

Phase order: with the ring wiring above, node `p[i]` sits at i x 210 degrees and `n[i]` 180 degrees
after `p[i]`, so in 30-degree steps the phases are p0, n1, p2, n3, p4, n5, n0, p1, n2, p3, n4, p5.
`ls[k]` is the level-shifted copy of the k-th of these.

## Timing at the analog-logic boundary (one reference cycle, fref rising at t_r)

Let f in [0, 1) be the phase of ls0 at t_r, in output cycles since its last rising edge, and T the
output period. Then `ls[k]` is high at t_r exactly when `(f - k/12) mod 1 < 0.5`.

- `tcheck` = ls0 sampled by a flip-flop at fref rising. tcheck = 1 says f in [0, 0.5).
- Two short chains sample fref: chain A on ls3 rising edges, chain B on ls9 rising edges. Each is
  away from t_r by at least T/4 whenever the other decision is close, so the chain that tcheck picks
  (B when tcheck = 1, A when tcheck = 0) is never ambiguous. Its second stage arms a flip-flop pair
  on ls0 falling edges, whose first output with the second's complement is `refref`: one pulse a
  reference cycle, rising a flip-flop delay after the ls0 fall at (2.5 - f) T after t_r.
- `refref` rising latches the counter half an output period after its last count, so the ripple has
  settled, and before the next count begins (design review U5: the counter bench prints both
  margins at every case). Between t_r and that fall there are exactly two ls0 rising edges, so
  `cnt = N + 2 (mod 64)`, N being the number of ls0 rising edges before t_r, for either value of
  tcheck, as long as the phase code is read in the half cycle that tcheck names (L1).
- `pl[k]` = ls[k] at t_r (latch k compares ls[k] with its complement ls[k+6]).
- The logic captures cnt, pl and tcheck on fref falling (t_r + 10 ns). cnt is valid by then at
  295 MHz (2.5 T + latch delay < 10 ns); at the calibration's lowest points (down to about 277
  MHz) it can arrive after fref's fall at the slow corner (signoff/pending, o5_half_period).
- Phase code m in 0..11, f in [m/12, (m+1)/12): tcheck = 1: m = popcount(pl[5:1]);
  tcheck = 0: m = 6 + popcount(pl[11:7]). tcheck alone chooses the half cycle (L1).
- Variable phase, in phase steps of T/12: Phi_V = 12 (cnt - 2) + m + 1/2 (modulo 768). The half step
  is the quantizer's mid-point: the locked phase straddles the m = 2 / m = 3 edge, so phi_e is never
  zero and the dead zone of integer lock becomes a small bang-bang dither.

## Logic (rtl/)

One clock, fref. Inputs cnt[5:0], pl[11:0], tcheck, rst_n (active low, asynchronous assert,
synchronous release) and a register port (we, addr[3:0], wdata[15:0], rdata[15:0]); outputs
u[6:0], cb[2:0], fine[7:0], lock, lol. The codes are registered on fref rising; the DAC sees them a
kit-buffer delay later.

Code map. The tuning word is OTW = 160 x band + fine, band 0..63, fine 0..255. The band register is
kept while fine stays in [16, 240); when fine leaves, the band moves by one a cycle later and fine by
-+160 with it (L3, O5); a preset loads band and fine directly from the preset word, band =
clamp(floor((OTW - 48)/160), 0, 63). The coarse DAC is segmented (R3): seven unary units of 8 bands
and binary units of 1, 2 and 4 bands, driven as

- u[k] = (k < band >> 3) for k = 0..6 (thermometer: u[0] turns on first),
- cb = band & 7 (cb[0] one band, cb[1] two, cb[2] four),

so that band = 8 x (u[0] + ... + u[6]) + cb; band 7 is u = 0000000, cb = 7, band 8 is
u = 0000001, cb = 0, band 63 is u = 1111111, cb = 7. u, cb and fine are flops of their own, loaded
on the same edge as the band register, so the DAC sees flop outputs only.

Phase error (rtl/phase_detect.sv). cnt, pl and tcheck are captured on fref falling. The phase code
is m = popcount(pl[5:1]) when tcheck = 1 and m = 6 + popcount(pl[11:7]) when tcheck = 0 (L1). With
d = (cnt - cnt_prev) mod 64, the count's advance since the last cycle, the error in half steps
(T/24) is accumulated on fref rising as

    phi_h := sat16(phi_h + 24 FCW_R - 24 d - 2 m + 2 m_prev [+ 2 PSTEP]),

FCW_R being the word the reference accumulator runs at. The quantizer is mid-rise, so phi_h is odd
and never 0 in lock. At a realignment (R_R := R_V rounded to a whole cycle plus 3/12) the error
restarts as phi_h := sat16(5 - 2 m + 24 (m >= 6) [+ 2 PSTEP]), and FCW_R takes the new word.

Loop filter (rtl/loop_filter.sv). Type II with the one-cycle loop delay:
OTW[k] = floor(S[k] + Kp phi[k]), S[k] = I[k-1] + Ki phi_h[k-1], I[k] = clamp(S[k], 0, 10335),
where phi[k] is the error before saturation and the integrator holds 8 fractional bits and stops at
its rails (anti-windup); the fine dither (below) replaces S's fraction in OTW by its carry. The
proportional sum takes S before the clamp, which differs from I only
while I sits at a rail. Kp = alpha g/2 and Ki = beta g/2 per half step are held as Kp16 = 16 Kp
and Ki256 = 256 Ki, each as at most three signed powers of two (O5); at g = 1 Kp16 = 32 and
Ki256 = 12. The fine code is fine_raw = OTW - 160 band_next, clipped to [0, 255] by code_map.

Fine dither (rtl/loop_filter.sv; design review U4). The DAC's fine LSB follows the integrator's
fraction: an 8-bit residual r, cleared at reset, at a preset and at a restart, takes the low byte
of frac(S) + r on every fref rising edge, a first-order sigma-delta of S's eight fractional bits
at the reference rate, and its carry adds one LSB to the code:

    OTW[k] = whole(S[k]) + carry[k] + floor(Kp phi[k]),
    carry[k] = (frac(S[k]) + r[k-1] >= 1),   r[k] = frac(S[k] + r[k-1]).

The proportional term is truncated as before (Kp phi is a whole number of LSB at g = 1, with or
without the gear). At a held S the code stays within [whole(S), whole(S) + 1] and any 256 codes in
a row add up to 256 S, so the oscillator follows the integrator to 1/256 LSB and its ramp, not the
whole part's steps, brings the phase to the aim (design review T6, U4); the code's quantization
becomes a white error of at most one fine LSB at the reference rate instead of a tone. In the full
cycle the operands of S (I and Ki's copies) leave their low bytes to a short sum of their own,
t = the low bytes + r = 256 (the whole part's carries + carry) + r[k], whose carries join the
carry-save sum of q at 2^8 in the place of the fraction; the half period and the one-cycle loop
delay are as before. The band decision takes the dithered code: the band still changes only when
fine leaves [16, 240), and fine moves by -+160 from the window's edges to 80 (up) or 175 (down), 64
LSB inside the window, so a carry of one LSB can't move the band back (the band moves when S is
within one LSB of an edge instead of at it); at fine 255 a carry is clipped to 255 as before.
This is the first part of the fractional control word that the specification names as later
work; nothing more of that mode is built.

A first build added r to the carry-save sum with S's fraction kept, floor(S + r + Kp phi): the
same codes at g = 1, but with a fraction in Kp16 the residual rounded the proportional term's
fraction too, and the logic bench's fallback change 12 -> 8 locked in 8.30 us against the row's
8 us (design failure 93). Checks: logic bench case K holds the integrator at four fractions (0, 1,
93 and 255/256 LSB) with no integration and no proportional term, and reads the code over 256
edges: within [whole, whole + 1], its mean off the integrator by 0 (at most 1/256 allowed; commit
8a72b64); the fast-path formulas of tb_loop and case J carry r - r[k], and hold at every edge.

Registers (16 bits, written on fref rising when we = 1; rdata combinational): 0 FCW (8..12; another
value is refused and sets fcw_err), 1 CTRL (bit 0 est_dis, bit 1 gear_dis, bit 2 coef_valid, bit 3
cal_req: a 1 written starts a calibration from hold or tracking, and reads 1 while a calibration or
wake-up measurement runs; bit 4 fc_hold: at a wake-up keep FC_OUT as written), 2-7 a, b, d (low and
high halves, signed, 8 fractional bits), 8 OTW_LOCK, 9 FC_OUT (unsigned 4.8, output cycles a
reference cycle at OTW_LOCK: R8), 10 PSTEP (signed steps, applied at the next realignment), 11
SETTLE (cycles), 12 STATUS (read: lock, lol, cal_fail, dead, fcw_err, in_preset, cal_busy), 13 OTW
now, 14 g (8 fractional bits), 15 phi_h. Their reset values are parameters of the logic; the
defaults are the product's: FCW 12, CTRL 0, a = b = d = 0, OTW_LOCK = the reset word, FC_OUT 12.0
(3072), PSTEP 0, SETTLE 50. OTW_LOCK and FC_OUT hold a pair, a word and the cycles the ring ran at
it: after a calibration, its lowest point (about 277-295 MHz at the calibration's temperature; its
pair is not a lock, and no FCW write in lock has replaced it yet); after an FCW write in lock, the
lock snapshot and the old FCW; after a wake-up, the word of its last measurement and that
reading. Before sleep the SoC reads a, b, d (2-7), OTW_LOCK (8) and CTRL's coef_valid; at the
wake-up it restores them during the bias settle and writes the new FCW. FC_OUT need not be saved:
the wake-up measures it.

Start-up, calibration and wake-up (rtl/sequencer.sv, rtl/calib.sv, rtl/cal_fit.sv). After the
SETTLE cycles of the bias:
- coef_valid = 0 (first power-up): calibration. calib steps the codes 160 x band + 128 from band 63
  down in steps of two until FC (output cycles a reference cycle) is below 16, then down in steps
  of ceil(band/7) bands (eight points at most reach band 0), storing each point in cal_fit, to the
  first point below 5.9 (the bands above it one at a time when that point is below 5.5): on each
  of the tuning bench's six curves 6 or 7 points from FC 14.8-16.0 down to 5.55-5.90 (the logic
  bench's case A run once on each curve, Icarus, model; that run is not kept as a bench), about
  295-790 MHz at 27 C, the words that
  380-630 MHz needs at both temperature ends (R7), at most eight points, at least five. FC is
  measured over 16 cycles after two cycles of settling, as the sum of the variable phase's
  steps (counter and phase converter as the TDC, resolution 1/192 cycle). cal_fit solves; on a fit
  a, b, d and coef_valid are loaded, and OTW_LOCK, FC_OUT take the last point's code and FC, so
  that a control-word change straight after the calibration presets from the calibration's own
  pair. On fewer than five points, the fit's fail, no answer within 8191 cycles, a dead ring (count
  unchanged on two consecutive cycles of one code; below the counter's range, under about 270 MHz,
  an old count can show once more but never twice, design failure 58) or stuck latches, coef_valid is cleared: cal_fail, the
  estimate off and g = 1 at the preset (L2). Then the preset hold to the control word.
- coef_valid = 1 and fc_hold = 0 (a wake-up: the SoC restored a, b, d, coef_valid and OTW_LOCK
  during the bias settle, and wrote FCW): the codes go to OTW_LOCK and FC is measured over eight
  cycles (second review, case 2). The reading is valid when its eight per-cycle phase steps agree
  within three steps (below the counter's range an old count makes them disagree, and one wrap of
  a step reads 8 cycles high) and FC lies in [5.5, 16): the calibration's lowest bound and FC_OUT's
  4.8. calib loads OTW_LOCK := the word and FC_OUT := FC (5.5 when too slow or disagreeing, 15.996
  at 16 or more). The die's drift is not a common factor of the curve: on the tuning bench's tt curves
  (tests/cases, the clean-clone CI run of commit cd00ef5, schematic) the ring at -40 C runs 0.41
  times its 125 C speed at word 768 (277 MHz at 125 C) and 0.61 times at word 4992 (500 MHz at
  -40 C), so a pair far from the target word misleads the estimate once the die has moved far
  from the fit's temperature. Hence, unless the reading is valid and within FCW/16 of FCW, or valid with
  its kT = FC_OUT/NF(OTW_LOCK) within 1 +- 1/16 (tcpc's kt_near: the drift too small to vary
  much over the curve), calib waits for tcpc's estimate from the new pair and measures again at
  that word: at most six measurements, each after the first about 64 reference cycles (the terms
  of the new OTW_LOCK, 43 edges, the estimate, six, the codes' settling and the measurement,
  thirteen). The last pair stays, and
  the preset hold follows. With the estimate off (est_dis) or failing, one measurement. The preset
  comes 30 reference cycles after the end of the settle when one measurement serves (the logic
  bench's case F).
- coef_valid = 1 and fc_hold = 1: the preset hold at once, as the loop bench's wrapper runs.

The d_cosim wrapper of the loop bench passes its run's values as these reset values (FC_HOLD = 1,
FC_OUT in 4.8), so its registers hold them from the one reset at the first fref rising edge and no
register is written (R1): the sequencer runs settle, the seven-edge preset hold, the preset and
tracking by itself, and does not calibrate. With SETTLE = 2 the preset (the sequencer's load) comes
at the eleventh fref rising edge counting the release edge as the first, and the realignment at
the twelfth (the logic bench of the wrapper). The wrapper's output vector is
dout[20:0] = {pre, lol, lock, fine[7:0], u[6:0], cb[2:0]}, pre being a bench marker set at the
preset edge; the loop bench takes the fref rising edge just before pre rises as the preset's
instant.
The loop bench starts from the DC operating point with the reset codes on the DAC's code lines
(an .ic on each line at the level that the reset codes give; design review R3). d_cosim's outputs
are zero at the operating point and for the first picosecond, so at t = 0 the lines that are high
dip through their 2 kohm drivers for about 50 ps (to 0.24-0.49 V at ff -40 C), while vbp moves by
under 0.2 mV; before, the DAC sat at code zero in the operating point.

Calibration's fit (cal_fit). The calibration (rtl/calib.sv) clears the unit (clr), hands it up to
8 points, each a code OTW (14 bits) and its measured NF as unsigned 4.12 (pt_we, at most one a
cycle), and pulses start on an edge after the last point's (a start on a point's edge drops that
point); done then holds the result until the next clr or start, fail with it is cal_fail, and a8, b8, d8
(signed, 8 fractional bits) are the coefficients tcpc loads. The fit is the linearised least
squares of the architecture ("Logic", tcpc), rows [OTW, 1, -NF] and target NF OTW, solved
exactly: with x = OTW and Y = 4096 NF the normal equations' sums, their cofactors and Cramer's
determinants are integers (at most 106 bits for any 14-bit code and 16-bit count, n <= 8), and
the only rounding is the last division to 8 fractional bits, half away from zero. model/fit.py
(fit_logic) does the same integer arithmetic, so the two agree to the bit. fail, in the order the
unit judges: fewer than 3 points, more than 8 or fewer than 3 distinct codes; a singular system
(2^24 D <= Sxx n SYY: the Gram determinant of the equilibrated columns under 6e-8; the six
measured tuning curves give 1.0e-5 to 5.6e-5, a straight line 3e-11); a coefficient that does not
fit 32 bits; a slope a d - b <= 0; a pole at or above a point (256 OTW + d8 <= 0); a point more
than 1 % off the fit. One 106-bit adder with its accumulator does all of it, as a radix-4 Booth
multiplier, a restoring divider and the sign tests, stepped by a 64-step program: 1518 to 1657
reference cycles from start to done for 8 points, 1182 to 1244 for 5 (33 and 25 us, once at first
power-up or on request),
6872 cells and 71 900 um2 in yosys on sky130_fd_sc_hd (tt Liberty, 1432 flip-flops, about half
the area; tcpc by the same recipe: 37 988 cells, 271 100 um2). Its longest path, the adder with its
Booth and register selects, meets a whole fref cycle at ss_100C_1v60 with 5.7 ns to spare once the
adder is a prefix adder (`make -C flow/sta cal_fit`, synthesis alone); mapped as a ripple chain it
misses by 17.6 ns.

Why no Gauss-Newton step in the logic (model/fit.py's fit has one, and a fallback with d fixed
for a pole on the far side): on the six measured tuning curves of the clean-clone CI run of
commit cd00ef5 (tuning bench, schematic), sampled at 5 and at 8 mid-band codes over the
calibration's span (about 295-790 MHz, design review R7) and quantized to 1/192 cycle, the two
fits' estimates for FCW 8..12 both ways differ by 5.2 fine LSB at most (ss -40 C, 5 points; 0.5-2.8
LSB elsewhere), while both miss the measured curve itself by far more, 8.8-38.6 LSB at worst for
the linearised fit and 9.6-39.6 for Gauss-Newton, from the curve's own coarse steps (144-186 fine
LSB), not the fit's shape. The linearised fit's largest residual is 0.35 % (ss -40 C) and no curve
puts its pole on the far side (OTW + d >= 10 040 at the lowest point). A refinement would cost a
second pass of divisions for less than the curves' own steps. tests/test_fit.py keeps the first
comparison on the committed samples (the estimate against the curve needs the whole curve, which
stays in the CI run).

Estimate and gain trim (rtl/tcpc.sv). The preset word is equation (6) of "A 2.23 ps RMS Jitter
3 us Fast Settling ADPLL using Temperature Compensation PLL Controller" (Okuno et al.), section
III, as the architecture ("Logic", tcpc) gives it. The gain trim is g = K_nom/K_est, clamped to
[0.5, 2], g = 1 on cal_fail (L2), with

    K_est = fref NF'(OTW_EST) ((1 - q) + q kT),   kT = FC_OUT/NF_LOCK,   q = 1/4.

This departs from the design review's O3, which writes K_est = fref FCW NF'(OTW_EST)/NF_EST, the
27 C fit's slope times the whole drift factor (q = 1). The departure is a design decision made on
measured evidence: the model bench (the model, real logic around real-number blocks whose curves
come from the schematic's transistors; its run on commit 15790d0 at tt, ss and ff, -40, 27 and
125 C) found that the fine gain moves much less than the frequency. With q = 1, g K_measured/K_nom
was 0.79-0.81 at every 125 C case and 1.19-1.23 at -40 C (O3 asks 1 +- 5 %), and the bandwidth
left its window at ss (1.099 MHz) and ff (1.986 MHz). Recomputed from that run's own fits, words
and measured gains, K_measured/K_est is 0.90-1.12 with the 27 C slope alone (q = 0) and 0.97-1.02
if K scales as kT^0.3. A power is costly in logic; the straight line (1 - q) + q kT through kT = 1
approximates it (the run's per-case kT was not printed; the first column recomputes it from the
figures that the run with q = 1/4 printed):

| q | K_measured/K_est: tt, ss and ff, -40 to 125 C (kT 0.740-1.370) | the same with the tuning bench's estimates of kT (0.79-1.42) | logic |
|---|---|---|---|
| 1 (O3) | 0.791-1.226 | 0.79-1.23 | as before |
| 0 | 0.898-1.117 | 0.95-1.16 | none |
| 1/4 | 0.958-1.023 | 0.992-1.045 | T = 3 A + FB: one shift, two adds |
| 5/16 | 0.960-1.001 | 0.971-1.033 | one more add |

First column: the model bench's 27 C fit, OTW_LOCK and FC_OUT (10) at tt, ss and ff, -40 to 125 C,
and the measured fine gain in the band that holds 550 MHz (the run below; its curves are the same
transistor runs as the q = 1 run's, kT being fixed before the trim acts), against
fref NF'(OTW_EST) ((1 - q) + q kT) in double precision; the second uses the tuning bench's table
(model/dco.py, Estimate) at the 500 MHz word and the q = 1 run's g K/K_nom. q = 1/4 keeps O3's
5 % at every case on both (tt -40 C the closest, 0.958); 5/16 narrows the spread but not the
worst case (ss 125 C, 0.960) and costs an adder more, so q = 1/4. The
line stays within 2.3 % of kT^0.3 over kT 0.74-1.42. The preset's own 1.6-1.9 % error at the
temperature ends (the drift is not a common factor on the row curves) has the same cause and is
not mended by this.

Runs with q = 1/4: `signoff sim signoff/bamtune.toml model --corner ss,ff -j 2` and `--corner tt
-j 2`, 2026-12-21, 25 and 13 minutes (the
model: real logic around real-number blocks whose curves come from the schematic's transistors; no
layout), on this branch at the commit that also compiles calib.sv and cal_fit.sv into the model
bench. The ss and ff run's tcpc may have summed T one stage later than now; the two give the same outputs at the seventh
edge (tb_tcpc: the same words and g in every case).

| case | g | g K/K_nom | bandwidth (MHz) | peaking (dB) | lock, estimate (us) | lock, fallback (us) | with q = 1 (g K/K_nom, bandwidth, lock with the estimate) |
|---|---|---|---|---|---|---|---|
| tt 27 C (nominal) | 1.238 | 0.996 | **1.539** | 0.90 | 0.48 | 2.86 | 0.996, 1.520, 0.30 |
| tt -40 C | 1.547 | 0.955 | 1.411 | 1.02 | 1.52 | 3.06 | 1.194, 1.894, 1.38 |
| tt 125 C | 1.012 | 1.014 | 1.513 | 1.01 | 1.30 | 3.10 | 0.806, 1.180, 2.04 |
| ss 125 C (nominal) | 1.277 | 0.973 | **1.434** | 1.06 | 1.52 | 2.98 | 0.788, 1.099, 1.40 |
| ss -40 C | 1.984 | 0.972 | 1.463 | 1.01 | 1.58 | 2.98 | 0.979 (g at its clamp), 1.442, 1.50 |
| ff -40 C (nominal) | 1.152 | 0.969 | **1.431** | 1.00 | 2.16 | 2.66 | 1.225, 1.986, 1.50 |
| ff 125 C | 0.746 | 1.017 | 1.545 | 1.01 | 1.42 | 3.14 | 0.814, 1.177, 1.38 |

Bandwidth and peaking are met at tt, ss and ff (limits 1.125-1.875 MHz, 2 dB), O3's 1 +- 5 % holds at
every case. Lock with the estimate stays met (at most 2.5 us) but rises at ff -40 C from 1.50 to
2.16 us: the preset lands 98 LSB high there (the drift is not a common factor), and the lower gain
that now puts the bandwidth in its window finishes that approach more slowly. At tt 27 C, where
kT = 1 and g is the same (1.238) in both runs, lock with the estimate reads 0.48 against 0.30 us:
not the trim's doing (the runs differ in the logic merged between them).

The estimate's arithmetic (design review S1). Dividing the numerator and denominator of (6) by
A = a OTW_LOCK + b, with B = OTW_LOCK + d and r = FC_OUT B/A (= kT):

    OTW_EST = (FCW d - FC_OUT beta_b) / (FC_OUT beta_a - FCW),   beta_a = a B/A,  beta_b = b B/A,
    g = (K_nom/fref) 4 sigma A r^2 / (den'^2 (3 + r)),           sigma = beta_a - 1 = S/A,

den' being the denominator of the first line (NF'(OTW_EST) = den'^2/(r^2 S)). rho = B/A, beta_a,
beta_b, sigma and A depend only on the coefficients and OTW_LOCK, so tcpc's terms unit
(tcpc_terms) computes them serially when those change, and the change itself sees only FCW and
FC_OUT: three products with FC_OUT's 12 bits, two sums, a divide and g's 10-bit mantissa products.
Fallback (est_dis) is the same arithmetic with FCW replaced by FC_OUT (den' = FC_OUT sigma), the
word being OTW_LOCK. Formats: rho 32 fractional bits (NF(OTW_LOCK) = A/B must lie in 1..64, else
cal_fail), beta_a 24 (|beta_a| < 2048, else cal_fail), beta_b 10, num' 18 and den' 32 fractional
bits; the slope's and denominator's signs are read from these, so a fit within 2^-24 of a zero slope
or denominator may be judged either way (the reference's rule is exact; no case of the estimator
bench comes near).

Schedule, in reference cycles (rising edges):
- terms: A = a OTW_LOCK + b by seven radix-4 digits of OTW_LOCK and one add, the checks, rho by
  sixteen radix-4 restoring digits, beta_a and beta_b by sixteen digits of rho each (side by side):
  43 edges from the change of a, b, d or OTW_LOCK. The unit reads a, b and d as the registers hold
  them; a write or load of one of them (the register block's coef_wr) or of OTW_LOCK in the middle
  starts it again. The unit holds the terms of the registers' reset values from reset (computed at
  elaboration by the same arithmetic, tb_tcpc checks them against the serial unit's), so the
  d_cosim wrapper's preset stays at its eleventh edge.
- at a change of FCW or FC_OUT: num' on the first edge and den' on the second, on one 13 x 36
  multiplier, r = FC_OUT rho beside them; the checks and normalisation on the third; the divide,
  four radix-4 digits an edge on one unit, on the fourth and fifth (16 bits of 2 OTW_EST: the word
  to half an LSB); g's mantissa products on the fourth and fifth; the word, band, fine, g and the
  flags registered on the sixth, g's ratio with them: ready six edges after the change, and the
  sequencer loads at the seventh, as before. The preset waits for tcpc's ready, so a change that
  comes while the terms are being computed waits for them.
- lock snapshot: while locked, the unit takes I_int as OTW_LOCK's candidate (every 256 cycles, the
  first at lock), 43 edges each; an accepted FCW write in lock copies the snapshot into OTW_LOCK
  (FC_OUT := the old FCW, as before) and the terms are already there: the preset at the seventh
  edge. A write less than 43 cycles after lock (no snapshot of this lock yet) takes I_int as before
  and the preset waits for its terms: 49 edges instead of 7 (about 0.8 us more).
- after calibration: calib loads a, b, d, OTW_LOCK and FC_OUT at its end; the preset comes 49
  edges later (was 7).
- at wake-up: a, b, d and OTW_LOCK are restored during the bias settle (SETTLE, 50 cycles by
  default), so their terms are ready by the settle's end when the last write comes at least 43
  cycles before it; FC_OUT, measured afresh, enters at the change. Each further measurement at the
  estimate's word loads a new OTW_LOCK, whose terms take their 43 edges before the estimate.

Lock times that move (logic bench, tb/tb_logic.sv, behavioural ring on the tt curves; `signoff
sim signoff/bamtune.toml logic --corner tt` on this tree against the clean-clone CI run of dcc279e;
RTL, Icarus; every case passes, limits 2.5 and 8 us): the calibration's preset comes 44 cycles
later (case A, lock after the calibration's end 0.96 -> 1.84 us; I, 125 C curve, 0.76 -> 1.78;
D and E, FCW 9 straight after a calibration, 0.56 -> 1.58 and 0.76 -> 1.36). The B walk writes each
FCW at the lock flag, before a snapshot of that lock exists, so each preset waits for its terms:
with the estimate 1.38-2.08 us (was 0.44-1.00), in fallback 3.24-6.92 us (was 2.62-7.94); case G,
the 205 LSB step, 0.92 -> 1.54 and 3.56 -> 4.36 us. The wake-up (case F) keeps its preset 22
cycles after the bias settle; lock 0.84 -> 1.16 us from the settle's end. The model bench holds
lock 100 cycles before its step, so its presets have their snapshot, and the transistor loop's
wrapper has its terms from reset (the preset at its eleventh edge, unchanged). In the clean-clone
CI run of 32e93e7 (model bench, six cases; transistor loop, schematic): with the estimate
1.38-2.18 us (1.42-2.10 on dcc279e), fallback 2.82-3.38 (2.68-3.44), bandwidth 1.40-1.51 MHz,
peaking at most 1.05 dB; on transistors 1.52, 1.36 and 0.90 us at tt, ss and ff (1.52, 1.28, 0.90).

The logic's area by block (`make -C flow/sta full` on commit d9c1d44: yosys onto
sky130_fd_sc_hd, hierarchical, Han-Carlson adders, abc at each block's target, ss_100C_1v60
Liberty; synthesis alone, no wires): tcpc 110 277 um2 and its terms unit 39 851, cal_fit 79 874,
loop_filter 67 703 (its half-period part lf_fast 9 062), calib 19 273, phase_detect 10 638, regs
8 392, sequencer 6 230, code_map 1 746, lock_detect and the top 1 072: 345 056 um2 against the
architecture's 250 000 (design review S1; 594 376 before). Worst full-cycle slack -1.966 ns
against +2 ns (the register port through the sequencer's controls into the filter), half period
+2.429 ns, the count's capture -0.087 ns. Both budgets stay open (signoff/pending, logic_budget;
design failure 61 holds the three attempts).

tb/tb_tcpc.sv checks g against this formula in double precision on the same 8-fractional-bit
coefficients (0.74 % worst over the 20 cases that yield a word, kT from 0.32 to 10);
model/fit.py's gain_trim is its Python reference (tests/test_fit.py: kT = 0.5, 0.9, 1 and 2 against 3/4 + kT/4).

### The half-period path

The captured data reach phi_h and the codes (band, fine, u, cb) on the next fref rising edge, half a
period later: 10 ns less the 5 % derate at ss_100C_1v60. That path holds no product and no
carry-save tree (design review S2). Everything that depends only on rising-edge registers (phi_h,
I, cnt_prev, m_prev, FCW_R, the gains, the tracking band) is computed in the full cycle; the half period
selects, adds once, clips and muxes.

Phase error, exact for every count. Write cnt = 8 h + l (h, l = 0..7). With
P = phi_h + 24 (FCW_R + cnt_prev) + 2 m_prev [+ 2 PSTEP], the full cycle forms nine rows

    H_k = P - 192 k - 1536 (k < h_prev), k = 0..7,    H_8 = P - 192 h_prev - 1536,

H_8 being the row of a count whose upper bits equal the previous count's and whose lower bits
wrapped (l < l_prev). Each row is kept as its upper part U = H >> 8, its lower byte B, the byte of
U - 1 and flags saying whether U or U - 1 lies outside [-128, 127]. In the half period the row is
selected from h (one-hot) and l < l_prev, L = 24 l + 2 m (at most 190) is formed from l and the
latches, and one 8-bit subtraction B - L gives the lower byte; its borrow picks U or U - 1 and the
matching flag, which saturates. At a realignment every row is 17 [+ 2 PSTEP] and
L = 2 (popcount + 6 tcheck), which gives the realignment's formula above.

Fine code, from candidates. With d = FCW_R + delta, Kp16 phi = Kp16 pc - 24 Kp16 delta - 2 Kp16 m,
where pc = phi_h + 2 m_prev [+ 2 PSTEP] in tracking and 5 [+ 2 PSTEP] at a realignment. The full
cycle computes

- q = 16 (whole(S) + carry) + Kp16 pc - 2560 band_trk (1/16 LSB) as one carry-save sum of
  fourteen operands (I and the shifted copies of phi_h for Ki without their low bytes, the copies
  for Kp, of 2 PSTEP for Kp, 2 Kp16 m_prev or 5 Kp16, the band's two terms, and the negative
  terms' +1s beside the fine dither's carries from t) and one 32-bit add; band_trk is code_map's
  next band while tracking (the filter's code is taken only then), so the preset's load and the
  hold stay off this path,
- q clamped to [-2^17, 2^17], which changes neither the clip nor the band decision: the terms added
  below stay within 8 x 24 Kp16 + 22 Kp16 < 2^17 - 2^12 for any 9-bit Kp16,
- seventeen candidates C_delta = q - 24 Kp16 delta, delta = -8..+8 (19 bits, all equal at a
  realignment),
- twelve terms T_m = -2 Kp16 m, and at a realignment Kp16 (24 - 2 m) for m >= 6.

In the half period the count's select is one-hot: cnt equal to cnt_prev + FCW_R + delta for
|delta| <= 7, and the circular intervals of d <= FCW_R - 8 and d >= FCW_R + 8 for the two end
candidates, so a delta outside the set takes the nearest candidate for that cycle (FCW_R >= 8 keeps
the lower interval inside the counter's 64; regs refuses other words). The code's select is taken
from the popcount of each half, tcheck choosing between the two last. Then 16 fine_raw = C + T is
one 19-bit add, and code_map clips it and muxes the fine register's input (cm_fast).

Why seventeen candidates. Between words 8 and 12 a locked ring advances the count by FCW_R + delta
with |delta| <= 4, and the first build had nine candidates. In the logic bench the fallback walk's
change 12 -> 8 swings the ring far past both words while the band slews: delta ran from -8 to +7
over 49 edges, the nine candidates moved the fine code at those edges, and the lock took 8.42 us
against 7.94 us with the exact filter and the specification's 8 us (design failure 62).
Seventeen cover every tracking edge of the logic bench's cases A to I but the dead ring's twelve
(delta = -12, where the fine code sits at its clip either way), and phi_h, band, fine and I agree
with the exact filter at every edge of those cases. Only a dead ring or a disturbed count lies
outside; there the fine code takes the nearest candidate for that cycle while phi_h stays exact,
so the loop relocks (logic bench case J: the count 10 high, then 10 low, for one cycle, lock
again in 1.06 and 1.10 us). A jump of the ring's phase by 10.4 cycles is not in the bench: its
error kicks the fine code by some 500 LSB, the band slews, and the loop locks again after 3.18 us
(forward) and 3.26 us (back) with the exact filter and with this one alike, past the 2.5 us of the
lock row.

Checks. tb/tb_loop.sv compares, at every edge, the fine code with its formula from the registers
(the nearest candidate where |delta| > 8) and phi_h with its formula from the captured count and
latches; logic bench case J does the same around the disturbances. A patch planted for the test
(tests/faults/filter_count_select.patch, the count select one delta off) fails the fast-path
check; a phase row slip fails the phase-error check (tests/test_rtl.py).

Timing. `make o5` (yosys onto sky130_fd_sc_hd, OpenSTA at ss_100C_1v60 with a 5 % derate, no
placement or resizer; flow/sta/README.md) gives, on commit fb1b4e4 (the half-period path of design
review S2), on commit f6d02a4 (the last before the fine dither) and on commit 8a72b64 (the fine
dither):

| figure | fb1b4e4 | f6d02a4 | 8a72b64 |
|---|---|---|---|
| half-period slack (capture flops to codes and phi_h) | +2.437 ns | +2.449 ns | +2.444 ns |
| full-cycle slack (rising-edge flops onward) | +0.720 ns | +0.390 ns | +0.142 ns |
| capture slack (cnt settled 9.7 ns after fref rises at 295 MHz, into the falling-edge flops) | -0.087 ns | -0.087 ns | -0.087 ns |
| area of phase_detect, loop_filter and code_map with the check's control flops | 71 138 um2 | 69 752 um2 | 71 052 um2 |

The fine dither leaves the half period as it was: its carries enter the full cycle's carry-save
sum, and the worst half-period path is still the captured count (cnt[1]) through the count select,
the candidate mux, the 19-bit add and the clip into the fine register (fine[0]). Its eight flops
and the low bytes' sum cost 1 300 um2; the full cycle's worst path is still from the gain's bit
kp[0] through q's carry-save sum and the fast add into fine[0], and its figure moves within abc's
0.8 ns between equivalent texts (design failure 46). Written as
S + r - r[k] with an 8-bit subtraction after the integrator's low byte, the same dither read
-2.139 ns in the full cycle; the first build (floor(S + r + Kp phi)) read +2.450, +0.867 ns and
71 759 um2 on commit 62c0501.

The capture figure is the boundary's own: at 295 MHz the count settles about 9.7 ns after fref
rises, and the flops that capture it on fref falling need 0.37 ns of setup, so it misses by 0.09 ns
whatever the filter does. The calibration's points reach about 277 MHz, where the count comes
later, so the miss there is larger than this figure. The half-period path itself had -2.482 ns with
the Booth product and the carry-save tree, and the area was 49 829 um2 then.

## Files

analog/ cells and levels; layout/ the ring core's drawing script; benches/ ngspice block benches; rtl/ logic and the d_cosim wrapper; tb/
logic and estimator benches; model/ run.py, demo.py (`make`), loop.py, measure.py, noise; tests/ unit tests (pytest),
cases/, fixtures/, faults/; signoff/ configurations (the loop's and the drawn ring's), locked limits copies, pending; doc/ datasheet,
"bamtune design review", failure notes, plots.

# The oscillator (dco): design notes

Cells: `analog/bias.sp`, `analog/dac.sp`, `analog/ring.sp`, `analog/lvlshift.sp`, and the level
`analog/dco.sp` (ports as in the design notes, "Analog cells and their ports"). Benches:
`benches/bias.sp`, `benches/dac.sp`, `benches/ring.sp`, `benches/lvlshift.sp` (plain decks with a tt
header at the top; swap the header line for another corner) and `benches/dco.sp` (the tuning bench
body, run by `model/dco.py`).
Every figure below is **schematic** (estimated wire loads, junction areas, no layout), names the
deck and corner that made it, and was made with the cell versions now in `analog/` unless a line
says otherwise; until the ring was drawn its schematic carried 3 fF of estimated wire a node. Since
the ring was drawn ("Ring core layout"), analog/ring.sp carries no wire load and every sign-off
bench simulates the drawn ring extracted (capacitance only) beside the other cells' schematics;
the figures of those runs stand in the README and in the ring's layout notes, and are marked
extracted there. Since design review T2 the ring's stages are twice as wide and the DAC's unit
current 1.7 times the first ("Ring at twice the width", next); the sections after it keep the
figures of the cells they name, most of them the first sizes.

## Plan

The ring is fed at `vring` by the DAC's current (starved from the top); its frequency follows the
current. The DAC's units mirror one gate voltage, `vbp`, from the bias's reference branch through
an RC low-pass (B2). A band is 160 fine units U (L3); three bands are always on and set the
lowest code. The 63 switched bands are segmented (design review R3): seven unary units of 8 bands
on u[6:0] (thermometer) and binary units of 1, 2 and 4 bands on cb[2:0], so band b drives
u[k] = (k < b >> 3) and cb = b & 7: 18 code lines (with fine[7:0]) instead of 71. The range is
set by the unit current: enough at ss, 1.71 V, -40 C (least bias current, highest thresholds) for
the top code to pass 800 MHz, little enough at ff, 125 C that the lowest code stays under 300 MHz
(B1).

## Ring at twice the width (design review T2)

The phases bench read the ring's own share of the spacing error at 1.4-3.3 % by sample (mean
2.0-2.1 %) against its 1.5 % budget (design review T2). A stage's delay spread from threshold
mismatch falls as 1 / sqrt(W L), so the stages are twice as wide: about 0.71 of the spread, near
1.45 % on the measured mean (Pelgrom arithmetic on the phases bench's figures, not a mismatch
run; the phases bench has not been run on these cells).

**Sizes.** Main inverters nfet_01v8_lvt W 8 and pfet_01v8 W 16 at L 0.15 (drawn as two fingers of
W 4 and W 8, so the drawn rows keep their height: "Ring core layout"); couplers W 2.8 / 5.6, still
0.35 of the main inverter. A stage's devices hold twice the capacitance and need twice the current
for the same delay, but each node's fixed load does not double: the two shifter input gates (about
5 fF) and the drawn wire (6.9-7.2 fF a node on this drawing, 4.6-5.0 on the first).

**Unit current: 1.7 times the first, not twice.** At twice the unit current (a 150 uA reference,
scratch cells) ring_fmax read 1138.7, 1546.6, 944.7, 1316.3, 1420.0 and 1834.4 MHz at tt, ss, ff
-40 / 125 C (extracted, `signoff sim signoff/ring.toml ring -j 2` on the working tree of branch
ring2x before commit 7f9545f): every top code 15-17 % above the first drawing's, and the counter
bench read two wrong count steps at tt 125 C 1.71 V, 1510.6 MHz (design failures, entry 83). At
1.7 times (reference 127.5 uA) the frequency at a code stays near the first: ring_fmax 0.7-3.8 %
higher at -40 C and 6.1-6.9 % at 125 C ("Ring core layout"), the estimate table F_EST within
-1.6 to +7.0 % of the first at every point. The hot end gains more because the ring at twice the
width runs a little faster at 125 C for the same share of current.

**How the current is made, and what each way costs.**
- Chosen: every DAC unit of twice the devices at 0.85 of the first density. U is two pfet_01v8
  W 0.42 L 2 (every mirror's m doubled: base 960, a unary unit 2560, the replica 1600); the
  cascodes W 16 a band, the switches W 8, XD W 0.84, the code inverters twice; the fine bits' by
  the same rule down to the kit's 0.42 um. The bias's diode is 1600 of the same devices (800 U) at
  127.5 uA (XM5 m 17, 8.5 x XM1), so vbp sits 12 mV above the first (tt: 0.825 against
  0.813 V) and every mirror keeps its headroom. The beta multiplier runs at twice its current
  (m 2, XR1 l 6: design failures, entry 82), the boost at about 300 uA (XBO1 m 50, XM6B 3760
  devices), the bypass m 4, the timer 15 devices for its 1.2 uA. vcas's capacitor is 9.8 pF
  (design failures, entry 84). Costs: the mirror array about twice the area (about 240 um square
  instead of 170, an estimate), 2400 um2 more MIM; the DAC's gates on vbp about twice (the filter's
  corner about 0.9 kHz instead of 1.7); ring + DAC power 3.50 mW against 2.05 (below); bias power
  (benches/bias.sp) 0.287 mW at tt 27 C against 0.165, 0.367 against 0.208 at tt 125 C and
  0.488 against 0.277 at ff 1.89 V 125 C, over the architecture's 0.3 mW line for the bias at
  125 C; the start at ss 1.71 V -40 C 1.32 us against 1.18 (both over 1 us, table below); vbp's
  leakage drop at 125 C about twice (XBY m 4: about 0.7 mV, +0.7 % of the current, by the
  junction figures of "Bias: noise, start-up and leakage", not rerun).
- Not taken: the units twice as wide (pfet W 0.84 L 2). In this kit a W 0.84 L 2 pfet carries
  about what a W 0.42 one does at the same gate voltage, so the current did not double, and a
  W 0.84 diode moved vbpr 53 mV and with it the timer (design failures, entry 81).
- Not taken: the first units at twice the density (the reference at twice the current into the
  same diode). No area, but each mirror needs about 50-60 mV more Vsg and Vsd to stay saturated,
  and at the ss -40 C top code the mirror had 0.233 V against the about 0.2 V where it leaves
  saturation (headroom table below): by the sizes, not simulated.
- Not taken: the bias as it was (75 uA into 800 W 0.42 devices) with the units of twice the
  devices and the boost doubled, which keeps the bias's 0.165 mW: the gates charge on the same
  reference current, so at twice the unit current (scratch cells) the start took 1.43 us at ss
  1.71 V -40 C and at ff 1.89 V -40 C the current stayed 1.6 % off at 4 us.

**Block benches on these cells** (commit 25ae934, schematic; the scratch decks below are the
committed benches with their corner header swapped for the tuning CLI's, as signoff's corners).
- benches/dac.sp, tt 27 C (`python3 model/dco.py --dac-log` on its log): fine LSB 0.1557 uA
  (band 20; 0.0912 with the first cells, 1.71 x), band steps 159.6-160.2 fine LSB, unary-binary
  boundaries 159.8-160.0, largest fine DNL 0.16 LSB, no non-monotonic step, 74.8 uA at the lowest
  code and 1683 uA at the top (43.9 and 987). The crossings (`python3 model/crossings.py --blocks
  dac,bias --jobs 1`, record in a scratch file): every DAC row passes at a, b, c and d (fine DNL
  0.15-0.51 LSB, band steps 159.4-165.0 in each band's own LSB); the first cells' record missed
  the band-step row at b. With the 5 pF vcas capacitor b read a fine DNL of 3.0 LSB (entry 84).
- benches/dac_kick.sp, tt 27 C: vbp_kick_mv 0.038 (0.050 with the first cells; S5's line 0.1 mV;
  0.046 with 5 pF on vcas), 0.025-0.029 mV left 2 us after each step.
- benches/bias.sp at seven cases, against the first cells on the same headers (commit 670d8e8):

| case | i_dc (uA) | t_start (us) | error at 4 us | bypass opens (us) | bias power (mW) |
|---|---|---|---|---|---|
| tt 1.8 V 27 C | 573.0 (336.2) | 0.735 (0.770) | +0.39 % (+0.45) | 0.95 (0.93) | 0.287 (0.165) |
| tt -40 C | 448.3 (264.0) | 0.870 (0.976) | +0.47 % (+0.65) | 1.13 (1.11) | 0.228 (0.131) |
| tt 125 C | 745.7 (432.8) | 0.605 (0.617) | -0.24 % (+0.10) | 0.82 (0.81) | 0.367 (0.208) |
| ss 1.71 V -40 C | 376.1 (221.4) | 1.322 (1.177) | -0.14 % (+0.47) | 1.43 (1.38) | 0.184 (0.105) |
| ss 1.71 V 125 C | 622.2 (361.0) | 0.739 (0.752) | -0.40 % (-0.02) | 1.02 (1.01) | 0.292 (0.166) |
| ff 1.89 V -40 C | 560.1 (330.2) | 0.713 (0.720) | +0.58 % (+0.59) | 0.87 (0.86) | 0.297 (0.171) |
| ff 1.89 V 125 C | 946.5 (549.7) | 0.483 (0.484) | +0.05 % (+0.28) | 0.64 (0.63) | 0.487 (0.277) |

  The start at ss -40 C is set by the timer: the boost ends about 1.15 us after en there, and the
  current then settles within 1 % about 0.15 us later than with the first cells (vbp's node holds
  twice the gates on 1.7 times the diode's current). The earlier tables' 0.90 us there came from
  another corner header than these runs' (res and cap high, as signoff's ss corner).
- benches/ring.sp with the new ring (scratch copy, its six currents 1.7 times the deck's: 85 uA to
  2.04 mA) at tt 27 C, ss 1.71 V -40 C and ff 1.89 V -40 C: both copies, from all-zero and from
  the latched state, oscillate at the same frequency from 170 uA up (tt: 224, 410, 713, 1174 and
  1518 MHz at 170 uA-2.04 mA, vring 0.90-1.36 V); at 85 uA, near the lowest code's 75 uA, the
  deck's 20 ns window held fewer than three edges for the all-zero copy at tt and for both at
  ss -40 C, as with the first ring at 50 uA, so the start there is not shown by this deck.

**Power, ring + DAC.** A scratch deck of the dco level with the DAC, the shifters and the bias on
their own supplies (the drawn ring extracted, the loop's loads on every shifter output, tt 27 C,
band 25 fine 255 and band 26 fine 128, 60 ns): the DAC's supply, which carries the ring, draws
3.50 mW at every code (a steering DAC draws its whole current whatever the code), against 2.05 mW
with the first cells and their drawn ring on the same deck; the twelve shifters 1.40 mW at
659 MHz (1.36 at 643 MHz), the bias 0.287 mW. The loop bench's power row (4.98 mW in the
clean-clone CI run of 2d74943, the whole analog level and the logic's supply) should read about
1.6 mW more; the limit is 22 mW.

**Tuning bench on the drawn ring, extracted** (`signoff sim signoff/bamtune.toml dco -j 1 --corner
ss --at temp=-40` and `--corner ff --at temp=125`, commit 25ae934, 7.2 and 4.7 minutes on one
core each), with F_EST re-explored on these cells (`python3 model/dco.py --explore --ring
build/extracted/ring.spice` at the six cases, commit 7f9545f's cells, 2-5 minutes a case):

| case | fmin (MHz) | fmax (MHz) | least overlap | coarse steps (fine LSB) | unary-binary boundaries | band of 600 MHz | fine gain there (kHz/LSB) | points |
|---|---|---|---|---|---|---|---|---|
| ss 1.71 V -40 C | 38.7 | 823.7 | 36.4 % | 154.9-162.1 | 158.9-160.4 | 44 | 73.0 | 139 810 |
| ff 1.89 V 125 C | 189.3 | 1688.9 | 36.0 % | 159.3-163.2 | 159.9-162.0 | 10 | 199.5 | 84 751 |

Against the first drawing (clean-clone CI run of 2d74943): top code 817.6 MHz at ss -40 C, fine
gain 72.1 kHz/LSB at band 43 there; lowest code 181.1 MHz at ff 125 C, 183.0 kHz/LSB at band 11.
The range rows hold with the budgets: top code >= 800 MHz at ss -40 C and 125 C extracted
(823.7 and 1210.0 MHz by ring_fmax; bare schematic 905.3 and 1307.2), lowest code <= 300 MHz at
ff 1.89 V 125 C (189.3), least overlap 36.0-36.4 % at the two cases. The explorations' top codes
agree with ring_fmax within 0.3 %, and their overlaps over bands 0-4 read 33.7-37.7 % at all six
cases. The other four cases of the tuning bench were not run on these cells.

## Level shifter timed by the p/n crossing (design review T1, first attempt)

Latch k decides where ls[k] crosses ls[k+6]: one shifter's rising edge against another's falling
edge. In the present cell the rising edge follows one fight of the cross-coupled pull-ups and the
falling edge two, so the pair stands on the same side of vdd/2 for 70-110 ps at every edge and
the ADC clock's line is high 54-57 % of its period (design review T1). Both edges have to be timed
by the ring's own p/n crossing.

**The attempt.** Each input AC-coupled (MIM, 24.5 fF) onto an inverter (nfet 1.26, pfet 2.52 at
L 0.15) held at its own trip point by a shared replica (a cell lsbias on a port vb, through
30 um of xhigh poly); the in side and the inb side pulled to one crossing by cross-coupled keepers
a third of the inverters; the line from the in side at 1 : 2.5 (nfet 1, pfet 2.5), a copy on the
inb side, the second output from the line. An inverter at its own trip point decides where its
input crosses its mean, whatever its threshold, and the keepers turn the two sides' crossings
into the p/n crossing (the ring's nodes are high for 48 % of a period at their mean, so the two
means alone left 34 ps between the sides at 705 MHz, tt).

**What it gave** (scratch runs on a ring fed from a mirror, the set-up of benches/lvlshift.sp,
schematic ring, mismatch off unless stated): the same-side window 2.0-9.6 ps at tt 27 C and at
every corner's temperature ends measured (against 69-83 ps at tt and 108-110 at ss for the present
cell), ls6's duty 49.4-50.5 %; with the shifters' mismatch alone at ss 27 C (the ring's held off
by a local mismatch_factor = 0) each line's delay spread 2.4-5.6 ps sigma in six samples and the
pair crossings 1.6-2.9 % of a step (present cell 2.0-6.3 ps and 1.7-3.0 % in three); twelve
shifters 1.5-1.65 mW at 600 MHz, tt (present 1.15-1.25). The ratios tried on the way: keepers at
a half of the inverters, 13-19 ps of window and 1.4-2.6 % with the ring's mismatch on too; the inverters at
1.68 / 3.36 with 4.25 um couplers, about 30 % less spread for a ring 8 % slower at a current; the
line at 1 : 2 and 1 : 3, 20 ps apart at 27 C and 17 ps at 125 C.

**Why it does not stand** (design failures, entry 80): the coupling's time constant. At 220 kohm
(7 ns) the lines settle for 30-40 ns after a bench's kicked operating point, which every
transistor bench's first window falls inside; at 110 kohm (3.5 ns) the ring's nodes see most of
the two couplers at its lowest codes and the ring stalled at tt -40 C in the tuning bench. The
former cell stood until the second attempt (next section). The lvlshift bench
(model/lvlshift_bench.py on benches/lvlshift.sp, a project row lvlshift_window <= 20 ps at every
corner and temperature end) holds each attempt to the architecture's row.

## Level shifter as a current mirror (design review T1, second attempt)

**The cell** (analog/lvlshift.sp). in pulls xa down through XMA; inb pulls a pfet diode down
through XMB, and the diode's mirror XPM (1 : 3) pulls xa up; two equal inverters on xa give the
line and the second output. DC-coupled, so nothing settles after a kick, and nothing on a ring
node but two lvt nfet gates. Each edge of xa is one race between XMA's current and the mirrored
one: when in rises, inb falls, and the mirrored current falls as XMA's rises; when in falls, the
same two currents trade places. For a linear pair the net current into xa on the falling edge is
exactly the negative of the rising edge's (the diode's pole delays the mirror's turn-on and its
turn-off alike), so the two edges mirror each other about the p/n crossing, whatever the corner
does to both currents. What is left is second order: the diode's pole depends on the pfet, the
currents are not linear in the ring's voltage, and the two output inverters have their own skew.
In a steady state there is no fight: with in high, inb is low and the diode carries nothing; with
inb high the diode carries XMB's current and XPM sits in triode at xa = vdd, so the cell's
static current is XMB's while inb is high.

**The way to the sizes** (the lvlshift bench at tt, then at the three corners, on the ring at
twice the width, extracted; the bench's two-step search for 600 MHz):

- XMA 2, XMB 0.5, diode 1, mirror 4 (XMA at the full mirrored current): the window 56 ps at
  tt -40 C and 111 ps at 125 C. xa fell 145 ps after the p/n crossing and rose at 242 ps: the
  diode starts from cut-off (d 1.37 V) and must fall about 0.6 V before the mirror conducts.
- A keep-alive current on the diode, so that d never reaches cut-off: from an nfet gated by vring
  (W 0.42, L 1) 0.5 ps at tt 125 C but 63 ps the other way at tt -40 C, where vring is 0.23 V
  higher and the keep-alive grew faster than XMB's current (3.4 mW); from a 120 kohm resistor
  14.6 and 6.2 ps at tt, but the mirrored keep-alive current held xa up against XMA at the
  lowest vring (ls0 not rail to rail in the bench's low case at tt 125 C). Dropped (design
  failures, entry 85).
- XMA weaker than the mirrored current instead, which moves the race without any static fight:
  XMA 1.1 against 4 x 0.5 read 5.3 and 4.6 ps at tt, but 40.4 ps at ss 125 C (the slow pfet's
  diode late on xa's rise) and 26.1 ps at ff 125 C (the other way).
- The mirror's ratio sets how much the pfet's pole weighs: at 1 : 2 ff 125 C read 20.7 ps (rise
  early), at 1 : 4 ss 125 C read 25.7 ps (rise late), at 1 : 3 (XMA 1.06, XMB 0.67) 0.6-17.8 ps
  at all six cases. Under mismatch that cell was too small: in the phases bench at tt (12
  samples) each line's delay spread 7.2-14.5 ps at 400 MHz and the pair crossings 3.6-8.5 % of a
  step, and five samples failed the find: the ring, with 1.7 um of gate a node instead of the
  former 7 um, ran at 517 MHz at the former cell's start word for 400 MHz (design failures,
  entry 86).
- The same cell three times as wide (XMA 2.9 against 3 x 2, the mirror 2 : 6), for Pelgrom:
  4.9 um of lvt gate a ring node (0.74 um^2, against the former pair's 1.05 um^2: T2's bound
  holds).

**What it gives** (`signoff sim signoff/bamtune.toml lvlshift --corner tt,ss,ff` on commit
5611208; the ring at twice the width, extracted, the shifters schematic; at 588-599 MHz):

| case | rising delay (ps) | falling delay (ps) | window (ps) | power, 12 shifters (mW) |
|---|---|---|---|---|
| tt -40 C | 215.6 | 213.2 | 2.5 | 3.91 |
| tt 125 C | 232.7 | 238.3 | 5.7 | 3.24 |
| ss -40 C | 238.8 | 232.6 | 6.2 | 3.08 |
| ss 125 C | 249.0 | 268.7 | 19.8 | 2.84 |
| ff -40 C | 199.7 | 189.0 | 10.8 | 4.81 |
| ff 125 C | 217.6 | 198.5 | 19.1 | 3.83 |

The window meets the architecture's 20 ps at every case, with under 1 ps to spare at ss and ff
125 C, where the pfet's pole weighs most; every line switches rail to rail at the bench's low
current. The delays are 15-35 % shorter than the former cell's (247-421 ps). The power is about
twice the former cell's (1.35-2.15 mW) and over the architecture's 1.5 mW for the twelve: XMB's
current, about 0.3 mA at 600 MHz while inb is high, is the price of the mirror's speed (signoff
pending, lvlshift_power). With mismatch (the phases bench, 12 samples a corner, clean-clone CI
run of b43cccb) the pair crossings read 1.25-4.37 % of a step at tt and 1.87-5.44 % at ss at
400 MHz, 1.31-4.25 % and 1.83-5.26 % at 600 MHz (the former cell 2.25-5.02 / 4.04-8.39 and
2.56-4.80 / 2.89-6.02 %), and each line's delay spread 2.8-5.7 ps at tt and 4.0-7.9 ps at ss at
400 MHz, 1.3-3.4 and 2.2-4.3 ps at 600 MHz (the former cell 5.1-9.8 / 9.2-19.0 and 2.96-5.69 /
4.3-7.9 ps): half the former spread, still over B3's 2 ps a line at ss, where two samples of
twelve miss the 5 % row at 400 MHz and one at 600.

**The phases bench's window is the latches' kickback.** With mismatch off the phases bench prints
a same-side window of 50.1 and 43.7 ps at tt (400 and 600 MHz) and 50.7 and 46.7 ps at ss, where
the lvlshift bench reads 2.5-19.8 ps. Every edge of every pair in the phases bench's 600 MHz
record at tt is within 9.0 ps but one: the line that is switching when the phase converter's
latches fire, once a reference cycle (ls3, pulled to -0.10 V about 180 ps after fref rises, 43.7
ps). The window there is the latches' input pair (nfet lvt W 5.5) kicking the moving line, not
the shifter's timing; the lvlshift bench, with the latches' gates but no clock, reads the
shifter's own.

**What changed around it.** The lighter inputs run the ring 2-7 % faster at a code (the tuning
bench's frequency table, remeasured by `python3 model/dco.py --explore --ring
build/extracted/ring.spice` at the six cases) and its top codes 1.9-3.5 % higher (ring bench,
`signoff sim signoff/ring.toml ring --at vdd=1.71,1.89`: 846.1 MHz at ss -40 C 1.71 V, 1744.7 at
ff 125 C 1.89 V), which the counter bench's table follows (no failure at ff's four cases on the
new top codes, `signoff sim signoff/bamtune.toml counter --corner ff`); the phases bench's start
words are its own mismatch-off runs' (tt 27 C 2054 and 3566, ss 125 C 1637 and 3145).

## Sizing arithmetic

**Ring** (six pseudo-differential stages, twelve inverters and twelve coupler inverters, all from
`vring`). Period = 12 stage delays, so 600 MHz needs 139 ps a stage at the vring the current gives.
- L = 0.15 um, not 2 Lmin: with L = 0.3 um (nfet 2 / pfet 4 um, couplers 1/2) the ring with level
  shifter loads reached 740 MHz only at vring = 2.1 V (scratch sweep, ideal current, tt): far from
  800 MHz at ss under the 1.71 V supply. Speed does not allow 2 Lmin; flicker is handled by the
  loop bandwidth and the band structure instead.
- Main inverter (first sizes; now W 8 and W 16, "Ring at twice the width"): nfet_01v8_lvt W 4,
  pfet_01v8 W 8. The kit's pfet_01v8 is weak at low gate drive
  (20 uA at |Vgs| = 0.9 V for W 2, L 0.15; the lvt pfet needs L >= 0.35 um and was slower in the
  ring), so the nfet is lvt and the devices are wide against the fixed loads of each node (level
  shifter input about 5 fF, wire 3 fF). Scratch sweep (ideal 800 uA, tt): regular nfet 2/4 um
  1.3 GHz at 1.63 V; lvt nfet 4/8 um 1.29 GHz at 1.30 V.
- Couplers 0.35 of the main inverter (nfet_01v8_lvt 1.4, pfet 2.8 um; now 2.8 and 5.6). At 0.25 the ring held the
  common-mode latched state (p[i] = n[i], alternating) at 1.2 mA (benches/ring.sp, tt; see the
  failure notes); at 0.35 it left that state at 0.8, 1.2 and 1.6 mA at tt, ss 1.71 V -40 C and
  ff 1.89 V -40 C (benches/ring.sp with those headers), for about 7 % of top speed.
- Pelgrom, AVt = 5 mV um: main nfet W L = 0.6 um^2, sigma Vt 6.5 mV; pfet 1.2 um^2, 4.6 mV. An
  edge's stage delay moves by about 1.3 dVt / (vring - Vt); at 600 MHz, tt, vring 1.08 V
  (benches/lvlshift.sp) the overdrives are about 0.6 V (lvt n) and 0.4 V (p): 1.4 % and 1.5 % sigma
  an edge, and the couplers average p[i] with n[i]. Estimate, not a mismatch run. At twice the
  width: 1.2 and 2.4 um^2, 4.6 and 3.2 mV, 1.0 and 1.1 % an edge.

**DAC** (base 3 bands, 63 bands as 7 unary units of 8 bands and binary units of 1, 2, 4 bands,
8 fine bits; every unit cascoded, current steering below the cascode).
- U = pfet_01v8 W 0.42 L 2 (L >= 1 um; now two of them, at 0.85 of this density: "Ring at twice
  the width"). The reference diode in bias is 800 U at 75 uA (940 U
  before design review S4), so U = 0.094 uA and a band = 15.0 uA at tt, 27 C; the DAC bench reads
  an LSB of 0.0912 uA (band 20), 17 % above the 0.0782 uA of the 940 U diode (the unit's drain sits
  lower than before, hence a little less than the 17.5 % of the ratio). The bias's boost diode
  follows (1600 U, 2 x the diode) and its timer takes 13 U for the same 1.2 uA.
- Why 17.5 % and not the review's 10 %: at ss, 1.71 V, -40 C the top code (band 63, fine 255)
  of a static-code deck (the dco level, the tuning bench's body and loads, codes held, 10 ps step,
  schematic, working tree of branch dac) reads 807 MHz with 855 U (+10 %) and 852 MHz with 800 U;
  with the floorplan's 10 fF a ring node instead of 3 fF (scratch copy of the ring) 686 and
  725 MHz against the 700 MHz row. The 800 U diode is the least of the two that holds both.
- Fine gain: near 600 MHz the ring gives about 1.3 MHz/uA (benches/ring.sp, tt), so the 15 uA
  band is about 20 MHz and a fine LSB about 0.12 MHz (the tuning table has the measured figure).
  It stays under the 130 kHz/LSB design point (118.8 kHz/LSB measured at tt 27 C, tuning table):
  that needs about 10 % more unit current again, which would raise every corner's top code by as
  much (ff 125 C from 1.64 GHz to about 1.8 GHz, ss 125 C from 1.18 to about 1.3 GHz), codes the
  counter and edge detector must count right (architecture, analog blocks: counter), and bring
  the top code's vring at ss -40 C closer to where the cascodes leave saturation (headroom
  below). The step's jitter term (architecture, budgets: 1 ps at 130 kHz) only shrinks with the
  lower gain, and gain trim makes up the loop gain.
- Cascode (design review S5, vbp's kick). Each unit is the mirror XM (gate vbp), an always-on
  cascode XC (gate vcas) and the steering pair below it: XS to vring (gate from the code
  inverter, low while the code bit is high) or XD to vss (gate = the code bit). The steering node
  x still swings between about vring + 15 mV (on) and XD's Vsg above vss (off, 0.8-1.0 V), but
  the mirror's drain d moves only by that swing over XC's own gain, so the mirror's gate-drain
  charge stays where it was and vbp is not kicked. XC is W 8 L 0.3 a band: L 0.3 because the
  kit's L 0.15 pfet moves its Vsg by 104-155 mV from Vsd 0.3 to 1.5 V at 14 uA (drain-induced
  barrier lowering; W 2-4 at tt and ss -40 C), L 0.3 by 19-26 mV, L 0.5 by 9-11 mV but with 65-86 mV
  more Vsg (pfet sweeps, tt, ss -40 C, ff 125 C); at W 8 XC needs 15 mV more Vsg at Vsd 0.1 V than
  at 0.3 V (ss -40 C), so it holds d down to about 0.1 V across it.
  XS is W 4 L 0.15 a band (about 15 mV at 15 uA); XD stays W 0.42 a band (it only holds x off).
  The drain d sits at the same voltage at every code, so the channel-length modulation that
  compressed the top bands (coarse step 152.6 LSB at 62 -> 63 with the uncascoded units) is gone:
  159.6-161.8 LSB at every band (DAC bench below).
- Chosen over switching cascodes (XS and XD themselves saturated, their gates between vcas and
  vdd: one device less in the stack, about 0.1 V more headroom): their inverters would pull each
  switch gate down into vcas, about 30 fC a band, 1 pC at a 30-band step, and vcas carries every
  unit's drain with it; with about 0.3 pF of gate-drain coupling from all drains onto vbp's
  70 pF, a 0.1 mV kick needs vcas within about 20 mV, some 45 pF of decoupling (estimate from the
  sizes and the measured kick of the uncascoded DAC, not simulated).
- Chosen also over cascodes above the switches (mirror, switch, then a cascode to vring and a
  twin cascode to vss, 132 MOSFETs): the switches then act on the mirror's drain itself, and
  dac_kick read 0.56 mV at the peak and 0.12 mV 2 us after (tt, scratch cut).
- vcas: XB, five pfet diodes W 0.42 L 0.35 in parallel, carries five bands' current from a
  replica XMR (800 U on vbp) through an nfet mirror (XNR1/XNR2, 5 x W 2 L 1), so vcas = vdd - Vsg(XB) and the unit drains
  sit at vcas + Vsg(XC) = vdd - (Vsg(XB) - Vsg(XC)): the mirror's Vsd is that difference, the
  same device type at 22 x XC's density, so it follows the corner (table below). XB at L 0.4
  and 0.5 gave the mirror more Vsd and the cascode less (kick 0.069 and 0.108 mV at L 0.4 and
  0.5, against 0.066 at L 0.35, dac_kick, tt, 2 pF). XCC, a 5 pF MIM from vcas to vdd (over the
  mirror array), holds vcas against XC's gate-drain coupling from the switching x nodes: the
  kick's peak, 4 ns after the step, fell from 0.066 mV (2 pF) to 0.050 mV.
- Headroom (design review S4). The mirror's Vsd is set by vcas, not by the code; the cascode and
  the switch take what is left above vring. At the top code (band 63, fine 255), static-code deck
  (the dco level with the tuning bench's body and loads, codes held, 10 ps step, schematic, working
  tree of branch dac):

  | case | top code (MHz) | vring (V) | mirror drain d (V) | mirror Vsd (V) | XC Vsd (V) | XS drop (mV) |
  |---|---|---|---|---|---|---|
  | ss 1.71 V -40 C | 851.4 | 1.350 | 1.477 | 0.233 | 0.108 | 19 |
  | ss 1.71 V 125 C | 1148.1 | 1.397 | 1.461 | 0.249 | 0.043 | 21 |
  | tt 1.8 V -40 C | 1019.7 | 1.330 | 1.547 | 0.253 | 0.196 | 21 |
  | tt 1.8 V 27 C | 1224.8 | 1.359 | 1.488 | 0.312 | 0.109 | 20 |
  | tt 1.8 V 125 C | 1358.5 | 1.406 | 1.490 | 0.310 | 0.062 | 22 |
  | ff 1.89 V -40 C | 1265.8 | 1.320 | 1.611 | 0.279 | 0.269 | 22 |
  | ff 1.89 V 125 C | 1615.6 | 1.446 | 1.545 | 0.345 | 0.074 | 25 |

  The ss -40 C row is from the cut with a 2 pF vcas capacitor (the same operating point). The
  mirror leaves saturation below about 0.2 V (its current is 95-96 % of its 1 V value at 0.2 V
  and 97 % at 0.3 V: U x 160 at 14 uA, pfet sweep at ss -40 C and tt), so at 1.71 V the units stay saturated up to
  vring = vdd - 0.2 V - XC's least Vsd - the switch: about 1.40 V with XC at 0.1 V; the top code
  at ss -40 C sits at 1.350 V. XC itself runs out first, at the hot corners' top codes (43 mV at
  ss 125 C, 62-74 mV at tt and ff 125 C): the current holds there (the mirror still has
  0.25-0.35 V), but XC's shielding weakens, so the top few bands at 125 C kick vbp more than the
  tt 27 C figure below (not simulated at 125 C). With the uncascoded DAC the same code at ss -40 C
  gave 743.7 MHz at vring 1.310 V with the mirror at Vsd 0.33 V (same deck, 940 U).
- vbp's kick (benches/dac_kick.sp, tt, 27 C, schematic, working tree of branch dac): fine 255,
  bands 33 -> 63 -> 33 and 30 -> 60 -> 30, vbp against its value over the 100 ns before each step:

  | step | peak within 2 us (mV) | 2 us after (mV) | uncascoded DAC, 940 U: peak / 2 us (mV) |
  |---|---|---|---|
  | 33 -> 63 | +0.050 | +0.024 | +0.825 / +0.553 |
  | 63 -> 33 | -0.050 | -0.031 | -0.836 / -0.709 |
  | 30 -> 60 | +0.041 | +0.023 | +0.750 / +0.570 |
  | 60 -> 30 | -0.041 | -0.024 | -0.755 / -0.604 |

  vbp_kick_mv = 0.050 against the 0.1 mV of design review S5 (the same at reltol 1e-4 as at the
  deck's 1e-5: 0.0499 both). The peak comes about 4 ns after the step (vcas's bump through the
  cascodes' gate-drain overlap, then the drains); what is left at 2 us is the charge that the
  cascodes' finite gain lets through and decays with the vbp filter.
- Fine bits: XC and XS scale with the bit (W 8 and 4 times 2^K / 160) down to the kit's 0.42 um;
  bits 0-3 (XC) and 0-4 (XS) sit at minimum width, below the band's density, so their drains sit
  up to about 77 mV lower (weak inversion, 8.4 x less density at bit 0); at about 4 % a volt of
  the mirror's output conductance (pfet sweep, ss -40 C) that is at most 0.3 % of the bit's own
  current, 0.03 LSB at bit 3.
- Segmentation (R3): a unit of n bands is 160 n U with n of the band's cascode and steering
  devices in parallel (m = n), so every unit's drain sits where a band's does and I(b, fine) is
  the same sum of U as the earlier 63-unit thermometer DAC. Code inverters grow with the switch
  gate they drive (minimum for 1 and 2 bands, 2 x for 4, 4 x for 8).
- Pelgrom: U W L = 0.84 um^2, sigma Vt 5.5 mV; at about 0.14 V overdrive gm/I ~ 14 /V, so one U is
  about 7.6 % sigma, a unit of N U 7.6 % sqrt N in fine LSB (its devices spread in a common
  centroid). Band steps: inside a binary group 0.96 LSB sigma (one 160 U unit); cb1 against cb0
  1.7; cb2 against cb1 + cb0 2.5; the unary-binary boundary b = 8k-1 -> 8k (1280 U on, 1120 U off)
  sqrt(2400) x 7.6 % = 3.7 LSB sigma, within the plan's 5 LSB sigma bound. L3's +- 8 LSB is then
  2.1 sigma at each of the seven boundaries. With the code map's window [16, 240) and fine moving
  by 160 at a band change, the loop comes to rest inside the window for any step up to about
  220 LSB (arithmetic, not a run); the model's runs with a 205 LSB step (L3) are to show it. Fine
  MSB step (128 U against 127 U) 1.2 LSB sigma of DNL. Estimates at 0.08 uA a unit, not a
  mismatch run; at 0.094 uA the overdrive is a few mV higher and gm/I a few percent lower, so the
  sigmas are a few percent smaller. The cascodes add their own Vt mismatch only through the
  mirror's output conductance (XC W L 2.4 um^2 a band, 3.2 mV sigma, moving d by that much: about
  0.01 % of the current). The gate area (10 815 U, about 60 pF) is also the vbp filter's capacitor.
- Steering: at a unary-binary boundary 1280 U turn on while 1120 U turn off; the code lines leave
  one register on fref rising, so the glitch lasts their skew and an inverter delay. The first DAC
  had one series switch: a unit switched off sits in the linear region, and switching it on
  released part of its gate charge onto vbp; switching the unit's gate between vbp and vdd would
  move its whole gate charge (about 15 mV on vbp a band); the uncascoded steering DAC kicked vbp
  through the drains ("Design failures", entry 41).
- Start-up against the bias (design failures, entry 70): XCC slews from vdd to vcas on the
  replica's current once vbp is up, and the unit drains follow vcas down, coupling into vbp
  through the mirrors' gate-drain capacitance; with one band's replica (15 uA into 5 pF) vcas
  settled about 1 us after en, after the bias's bypass had opened, and the 2 Mohm filter held the
  error (ss 125 C: +1.2 % at 4 us, t_start not reached; 12.5 % with the 940 U diode's timer
  balance). Five bands' replica (75 uA, 0.1 mW at tt) settles vcas before the bypass opens:
  benches/bias.sp at seven cases (commit after ea14ff3, schematic; scratch header swaps):

| case | t_start (us) | error at 4 us | bypass opens (us) | bias power (mW) |
|---|---|---|---|---|
| tt 1.8 V 27 C | 0.770 | +0.45 % | 0.93 | 0.165 |
| tt -40 C | 0.976 | +0.65 % | 1.11 | 0.131 |
| tt 125 C | 0.617 | +0.10 % | 0.81 | 0.208 |
| ss 1.71 V -40 C | 0.897 | +0.65 % | 1.04 | 0.130 |
| ss 1.71 V 125 C | 0.605 | +0.29 % | 0.74 | 0.209 |
| ff 1.89 V -40 C | 0.963 | +0.44 % | 1.22 | 0.132 |
| ff 1.89 V 125 C | 0.613 | -0.08 % | 0.92 | 0.206 |

  With three bands' replica ss 125 C stayed 1.2 % off at 4 us. The kick bench with five bands:
  vbp_kick_mv 0.046 (tt 27 C, benches/dac_kick.sp). The cold cases keep 24-37 ns inside the 1 us.
- Devices: 114 MOSFETs (cascode bias 4 instances, base 2, 7 unary, 3 binary and 8 fine units of 6) and one
  MIM capacitor, against 91 (uncascoded) and 356 (63-unit thermometer DAC); 18 code lines.

**Bias** (`analog/bias.sp`, 31 MOSFETs; figures: "Bias: noise, start-up and leakage" below).
- Beta multiplier (first sizes; now every device m 2 and XR1 l = 6 um, 15 uA a branch: "Ring at
  twice the width") XM1 (diode) and XM2 (4 x XM1, source resistor XR1, res_high_po 0p35 l = 13 um,
  about 13 kohm) with the pfet mirror XM3/XM4: I = 2 (1 - 1/sqrt 4)^2 / (un Cox (W/L) R^2), about
  7.5 uA a branch at tt 27 C, rising with temperature (mobility falls faster than the poly
  resistor; the reference rose 1.6 x from -40 to 125 C in an operating-point check at tt).
- Reference branch (first sizes; now XM5 m 17 pulls 127.5 uA through 1600 W 0.42 devices, so a
  coarse unit carries 25.5 uA at tt): XM5 = 10 x XM1 pulls 75 uA through the diode XM6 = 800 U (U = the DAC's unit
  pfet W 0.42 L 2), so U carries 0.094 uA and a coarse unit (160 U) 15 uA at tt (940 U, 0.08 uA before
  design review S4). A strong branch,
  so that the DAC's gate capacitance charges quickly. en low: vx and vbpr pulled to vdd, vn and vt
  to vss; every current off, vbp at vdd.
- Filter (B2, S5): vbp = vbpr through XRF (res_high_po 0p35, l = 2000 um, 2.0 Mohm at tt) into the
  DAC's gates and XCF (MIM 5 pF to vdd, so that vbp follows the pfet sources). The total on vbp is
  about 48 pF at the 600 MHz code (from the corner below; about twice with the units of two
  devices, so about 0.9 kHz), so the corner is 1.7 kHz (<= 50 kHz) and
  the time constant about 0.1 ms.
- Start-up: the sense pair XSU1/XSU2 kicks vx while vn is low. The timer vt is a 0.8 pF MIM charged
  by XT1 (13 U, about 1.2 uA). Until vt reaches about 0.5 V (the skewed inverter XBIN/XBIP, sharpened by two
  inverters) the boost XBO1 (25 x W 1 L 1 on vn) pulls through the boost diode XM6B (2 x XM6), so
  that the DAC's gates charge faster; the bypass XBY shorts XRF until vt reaches about 1 V
  (XTIN/XTIP, skewed high). When the boost ends, XBO4 holds XBO1's source at vdd.

Filter sizing for its own noise (design review S5). The resistor's noise on vbp is 4kTR through
the low-pass: sqrt(4kTR) below the corner (41 nV/rtHz at 100 kohm, 182 nV/rtHz at 2 Mohm), and
sqrt(4kTR) / (2 pi f R C) above it, that is 1/(sqrt(R) C). The multiplier's and the reference
branch's noise reach vbpr from about 1 kohm (the diode XM6) and pass the same low-pass, so above
the corner they fall as 1/(R C). The loop passes the oscillator's own phase noise above its
1.45 MHz bandwidth, so the jitter is set between about 0.3 and 3 MHz, far above either corner: a
resistor r times larger and a capacitance c times larger scale the resistor's term by
1/(sqrt(r) c) and the devices' term by 1/(r c). With 100 kohm the .noise (below) gave 5.0 ps from
the resistor and 15.2 ps from the bias's devices (XM1 alone 12.7 ps: the flicker of one W 2 L 2
device, carried ten times into the reference branch; XM3 and XM4 4.9 ps each, XM2 3.9 ps, XR1
2.2 ps), 16.0 ps in all: the design review's 6 ps counted the resistor only. By the scaling, r = 10
gives 1.58 + 1.52 ps (2.2 ps, over the 2 ps line) and r = 20 gives 1.12 + 0.76 ps (1.35 ps). A
capacitor alone scales both terms by 1/c and would need c of about 8 to reach 2 ps: about 340 pF
more, some 170 000 um2 of MIM at 2 fF/um2, against about 3000 um2 for 2 Mohm of res_high_po drawn
as a serpentine (2000 um of 0.35 um strip; estimate, not drawn). So the resistor is 2 Mohm and the
capacitor stays 5 pF.

**Level shifter.** A differential cascode voltage switch: the lvt input pair xa/xb (nfet_01v8_lvt
W 1.5) takes in and inb, where inb is the ring's own complementary node (p[i] with n[i], 180
degrees away: design review R6), not an inverter of in; cross-coupled pfets with a pfet current
limiter in each pull-up (gate in or inb: weak while its side is pulled down, strong while it pulls
up) resolve to full swing, so the pull-downs win at the lowest vring a used code gives (0.80 V at
40 uA, tt, benches/lvlshift.sp) without starving the pull-ups at the top code. Each ring node
drives the in side of its own shifter and the inb side of the shifter 180 degrees away: the same
two gates on every node. Two equal inverters on xa: out drives a sampled phase line, oc a second
output. Pelgrom: the input pair's 0.225 um^2 gives 10.5 mV sigma, about 1 ps on the ring's edge
(about 10 mV/ps at 600 MHz) on either path, now that neither goes through an inverter of its own
(the first cut's inb inverter put the falling path at an estimated 3-5 ps sigma, over B3's 2 ps).

**Second outputs (design review R4, S3).** The samplers' input capacitance changes with their
state (evaluated while fref is high, precharged while low), which moved ls0's edges by +-10 ps at
the reference rate and the ADC clock by about 30 ps pp when the clock hung on ls0 (the reference
spur, design failures); behind its own inverter on xa the ADC clock moves under 7 ps pp. Since
S3 the second outputs also carry every other tap, so that each sampled line ls[k] reaches the
phase converter alone (two latch inputs and its route): lt0 (shifter 0) drives the counter's
clock and the edge detector's lt0 gates (its tcheck sampler's input and two inverters), lt3 and
lt9 (shifters 3 and 9) the edge detector's two chains (two TSPC clocks each), and lsadc (shifter
6, 180 degrees from ls0) the ADC clock buffer; the other eight carry an ocload, a copy of the
buffer's input and route. Counted each way: copying every extra gate onto every sampled line
would have cost about 2 MOSFETs a line as MOS capacitors (the counter's and chains' clock gates)
and a copy of the tcheck sampler (21 MOSFETs) on each of the eleven other lines for its kickback,
about 250 MOSFETs in the loop; moving the taps removed the eleven taploads (22 MOSFETs) and three
ocloads (6) and added none. The ADC clock now rises with ls6, half an output period from ls0.
Its duty at vdd/2 carries the shifter's unequal paths (out rises after one fight, falls after two):
55.4 % at tt, 56.9 % at ss and 54.1 % at ff in the loops (adc_duty_pct read from the loop waveforms
of the clean-clone CI run of ecc8797, extracted ring), and the line alone reads 54.1 % in the outbuf
bench at tt (schematic ring), against the buffer's 50 +- 5 % (design review T1).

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

benches/dac.sp (tt, 27 C, cascoded segmented steering DAC, 800 U bias diode, 18 code lines,
ring-like diode load; 78 s on one thread, working tree of branch dac): fine LSB 0.0912 uA (band
20); band steps at fine 0, every band 0..63, 159.8-160.9 LSB in band 20's LSB; unary-binary
boundaries 160.0-160.4; largest fine DNL 0.23 LSB (band 20); no non-monotonic coarse or fine step;
43.9 uA at the lowest code, 987 uA at the top (`python3 model/dco.py --dac-log` on its log). The
cascode holds every mirror's drain at one voltage, so the top bands no longer compress: the
uncascoded DAC (940 U) gave on the same bench fine LSB 0.0782 uA, steps 152.6-164.2 LSB (152.6 at
62 -> 63, where vring rose toward the units' headroom; 164.2 at 19 -> 20, the bench reading band 20
fine 0 twice while the filtered vbp still drifted from the kick), boundaries 154.3-161.6, DNL
0.56 LSB, 38.4 and 839 uA, as the 63-unit thermometer DAC did before it.

## Bias: noise, start-up and leakage

All schematic, ngspice 45, one thread; "after" is the cells of commit 37ebceb, branch bias (2 Mohm filter,
XBO1 25 x W 1 L 1, XBO4, XBY m 2, 0.8 pF timer), "before" the cells of commit 8873f7c (100 kohm,
XBO1 20 x W 2 L 2, no XBO4, XBY m 1, 1 pF timer).

**Noise** (`python3 model/noise.py --run`: benches/dac_noise.sp at tt 27 C, 1.8 V, bias + DAC at
band 30 fine 128, 426.2 uA, vring held at 1.08 V, the ring's level at 600 MHz in the level-shifter
bench, by the source that reads the current; .noise with ngspice's sparse solver, KLU off). The
shares are sums over the noise table's devices: bias = every generator in Xb (filter resistor,
multiplier, reference branch, start-up), DAC = every generator in Xd (units and switches), bench =
the code buffers. Referred by model/noise.py: K_I = 1.269 MHz/uA (the tuning bench's fine gain at
600 MHz, tt, 100 kHz/LSB from the loop's fit, over the fine LSB at this code, 426.2 uA / 5408 U =
0.0788 uA), S_phi = K_I^2 S_I / f^2, through |1 - H|^2 of a type-II loop of 1.45 MHz bandwidth and
1.1 dB peaking (zeta 1.085, f_n 0.554 MHz; model/loop.py's design point is 1.445 MHz, 1.13 dB),
10 kHz - 25 MHz, at 600 MHz.

| figure | before (100 kohm) | 1 Mohm (step) | after (2 Mohm) | budget |
|---|---|---|---|---|
| bias node (bias_node_ps) | 16.0 ps | 2.47 ps | 1.50 ps | <= 2 ps |
| of which the filter resistor | 5.0 ps | 1.68 ps | 1.19 ps | |
| of which the bias's devices | 15.2 ps | 1.80 ps | 0.91 ps | |
| DAC units and switches | 3.35 ps | 3.35 ps | 3.35 ps | |
| DAC plus bias (dac_bias_ps) | 16.3 ps | 4.16 ps | 3.67 ps | <= 4 ps |
| bias share of the current noise at 10 kHz / 100 kHz / 1 MHz / 10 MHz (pA/rtHz) | 2123 / 278 / 16.1 / 0.92 | | 401 / 22.5 / 1.88 / 0.18 | |
| DAC share, same points (pA/rtHz) | 14.9 / 9.55 / 8.84 / 8.76 | | same | |

The code buffers give 0.02 ps. Neither block holds an nfet_g5v0d10v5, whose fully-on thermal noise the kit gives negative (the tool facts); model/noise.py refuses a negative or non-finite generator, and checks that the devices' sum gives ngspice's total within 1 %. The DAC's own term (3.35 ps) is the units' channel noise, about
8.8 pA/rtHz white above 1 MHz, and leaves 2.2 ps for the bias inside the 4 ps line. The 1 Mohm
column is the same deck with XRF l = 1000 (scratch copy). The corner, from the filter resistor's
own term in a scratch copy of the deck swept from 10 Hz (3 dB below its 10 Hz level): 32.6 kHz at
100 kohm, 1.66 kHz at 2 Mohm, so about 48 pF on vbp. The figures are at tt 27 C only.

**Start-up and power** (benches/bias.sp, the dac at band 20 as vbp's load; t_start from en at
vdd/2 to the DAC current within 1 % of its DC value with en high for good; ss 125 C and ff -40 C
are the same deck with the header swapped, scratch copies):

| case | i_dc (uA) | t_start | error at 4 us | bypass opens | bias power |
|---|---|---|---|---|---|
| tt 1.8 V 27 C, before | 291.0 | 3.53 us | +0.95 % | 1.10 us | 0.165 mW |
| tt, after | 291.0 | 0.762 us | +0.42 % | 0.94 us | 0.165 mW |
| ss 1.71 V 125 C, before | 389.9 | 0.872 us | -0.50 % | 0.90 us | 0.209 mW |
| ss 125 C, after | 391.3 | 0.609 us | -0.39 % | 0.75 us | 0.209 mW |
| ff 1.89 V -40 C, before | 220.7 | 1.24 us | +0.55 % | 1.43 us | 0.132 mW |
| ff -40 C, after | 220.7 | 0.957 us | +0.43 % | 1.24 us | 0.132 mW |
| tt -40 C, after | 229.6 | 0.965 us | +0.59 % | 1.12 us | 0.131 mW |
| tt 125 C, after | 372.8 | 0.542 us | -0.08 % | 0.82 us | 0.209 mW |
| ss 1.71 V -40 C, after | 237.5 | 0.903 us | +0.52 % | 1.04 us | 0.130 mW |
| ff 1.89 V 125 C, after | 350.6 | 0.567 us | -0.13 % | 0.94 us | 0.206 mW |

DAC current with en low 5 nA at tt (33 nA at ss 125 C). The earlier figure, "within 1 % 0.99 us
after en", was read against the current at 4 us, which was itself 0.95 % above the DC value (see
the failure notes). What is left when the bypass opens stays for the filter's 0.1 ms: the 4 us
error column. The ss 125 C and ff -40 C rows before the change to XBY and the timer: 3.5 % low at
4 us at ss 125 C (one W 8 bypass, 0.3 V of overdrive at 1.71 V, left vbp 3.6 mV high) and 1.09 us
at ff -40 C (the boost ended at 1.05 us).

The start-up is tight at the cold corners (35-45 ns inside 1 us at tt and ff -40 C, where the boost
ends late: the boost-end inverter switches at a higher vt) and sensitive to the timer's balance
(scratch variants, all seven cases each): a 0.6 pF timer with XTIN L 4 opened the bypass at
0.64 us at ss 125 C, before the gates had settled (2.2 % low at 4 us); XBO1 m 28 (the boost's
density nearer the reference's) left ss -40 C 1.7 % high; XBIN m 2 with XBIP L 8 gained 15-20 ns
at the cold corners and lost 40 ns at ss 125 C. None of these was kept. The timer's current is XT1's
15 U, so a change of the unit current or of XT1 moves both thresholds' times: the seven cases
are to be rerun after any such change. Mismatch was not run.

**Leakage on vbp at 125 C** (benches/dac_noise.sp's operating point with the header swapped to
ss 1.71 V and ff 1.89 V, 125 C, scratch copies). The kit's poly-resistor and MIM models carry no
leakage, and gate tunnelling is off in the kit's MOSFET models (igcmod = 0), so the only DC path
out of vbp besides XRF is XBY's drain junction (n+ to the substrate, pulling vbp down):

| corner | XBY drain junction | drop vbpr - vbp | XRF | DAC current (gm/I of the units) |
|---|---|---|---|---|
| ss 1.71 V 125 C | 176 pA | 0.36 mV | 1.93 Mohm | +0.36 % (9.9 /V) |
| ff 1.89 V 125 C | 176 pA | 0.39 mV | 2.06 Mohm | +0.43 % (11.1 /V) |
| tt 27 C | | 3.3 uV | | +0.005 % |

(With one W 8 bypass: 88 pA, 0.18 and 0.19 mV, +0.18 and +0.21 %; the 100 kohm filter: 9 and
10 uV, 0.01 %.) The drop raises every unit's current by the same share, so it is a gain change of
the oscillator that grows with temperature (from 0.005 % at 27 C to about 0.4 % at 125 C); the
loop tracks it like any slow drift, and a calibration at one temperature carries at most that
0.4 % to the other.

With the cascoded DAC (next section), benches/bias.sp (tt, the dac as vbp's load at band 20; the cascoded DAC and the 800 U diode,
working tree of branch dac): bias power 0.165 mW; DAC current with en low 0.5 nA; vbp 0.813 V; the
bypass opens 1.08 us after en; the DAC current is within 1 % of its 4 us value 0.995 us after en
(340.0 uA at 4 us). With the uncascoded DAC and 940 U: 0.165 mW, 5 nA, 0.820 V, 1.10 us, 0.99 us,
293.7 uA.

## Tuning bench (model/dco.py; benches/dco.sp is its fixed part)

The 132 codes (every band at fine 0 and 255, plus fine 64/128/192 in band 20 and 128 in band 21)
run as six or seven transient runs, each from the DC operating point at its first code (a short
seed run of the same deck gives every node's .nodeset, so that the real run's operating point
converges with no fallback), each ending on the next run's first code so that every coarse step and
overlap comes from one run. Each run's largest step gives at least 50 steps a period at its
fastest code (at most 80 ps); windows are sized per corner and temperature from a table of measured
frequencies, with a settling allowance per corner (0.8 ns floor, four cycles at least); ls0's
rising edges come from the waveform, two periods or more are averaged, and a window whose two
periods before the measured ones differ from their mean by more than 0.2 % is refused. The code
lines and en come through 2 kohm from sources with 50 ps edges, as in the loop bench.

**Cascoded DAC and 800 U bias diode (design review S4, S5), schematic, working tree of branch
dac.** ss, tt and ff 125 C: `signoff sim signoff/bamtune.toml dco --corner ss|tt|ff --at temp=125`
(the committed bench, two runs at once on a shared machine, 14, 12 and 17 minutes); tt and ff
-40 C as ss -40 C below. ss -40 C (17
minutes) and the 10 fF case (23 minutes): the committed bench refused window b32_f255 as unsettled ("Design failures", entry 69), so the case
ran the bench's own measure() on a scratch copy with 100 steps a period (STEPS_A_PERIOD; nothing
else changed). The committed bench now takes those 100 steps a period in every -40 C case
(STEPS_COLD, model/dco.py), about 145 000 planned points a case against 80 000 (its core-minutes
are within the 10 a run: 7.7-7.9 at -40 C in the clean-clone CI run of b43cccb), and the model bench's row run below 0 C 100 steps a cycle of its fastest code
(entry 71). The floorplan's wire (design review S4): the same, on a scratch copy whose ring
carries 10 fF a node (Cw_p*, Cw_n*) instead of 3 fF, with the ss -40 C estimate times 0.848 (the
static-code decks' ratio at band 24 and at the top code); the committed ring keeps 3 fF.

| case | fmin (MHz) | fmax (MHz) | least overlap | coarse steps (fine LSB) | unary-binary boundaries | band of 600 MHz | fine gain there (kHz/LSB) | points |
|---|---|---|---|---|---|---|---|---|
| ss -40 C (100 steps a period) | 40.7 | 852.3 | 36.1 % | 158.8-163.0 | 159.2-161.2 | 41 | 75.4 | 140 640 |
| ss -40 C, 10 fF a ring node (100 steps a period) | 34.1 | 725.6 | 36.6 % | 159.2-161.6 | 159.6-161.0 | 50 | 60.6 | 134 672 |
| tt -40 C (100 steps a period, 23 minutes) | 49.4 | 1020.3 | 36.6 % | 157.5-161.6 | 159.7-161.6 | 32 | 95.0 | 139 918 |
| ff -40 C (100 steps a period, 23 minutes) | 65.3 | 1265.8 | 36.8 % | 159.3-161.2 | 160.0-160.6 | 23 | 125.6 | 141 535 |
| tt 125 C (12 minutes) | 147.8 | 1380.1 | 32.3 % | 158.2-172.6 | 160.1-162.2 | 15 | 144.5 | 77 566 |
| ss 125 C | 118.4 | 1175.3 | 32.1 % | 157.6-173.1 | 159.8-161.7 | 20 | 111.9 | 77 034 |
| ff 125 C | 187.6 | 1637.4 | 34.8 % | 158.3-166.1 | 158.3-162.0 | 10 | 195.5 | 82 481 |

No band boundary runs backwards and no fine range falls; the one ls0-dead code at ss and tt 125 C
is band 0 fine 0, as before (not a used code). Against the budgets: top code at ss -40 C
852.3 MHz (>= 800), with the floorplan's wire 725.6 MHz (>= 700), at ss 125 C 1175.3 MHz
(>= 800); lowest code at ff 1.89 V 125 C 187.6 MHz (<= 300); least overlap 32.1-36.8 % at the
six cases (>= 20; the architecture's 35 % nominal is met at -40 C, not at 125 C: 32.1-34.8 %).
The -40 C rows' estimates in model/dco.py for tt and ff and the 125 C row for tt are scaled, not
explored; the runs' windows passed their checks with them. Top codes on the static-code deck
are in the DAC's headroom table. Fine gain at tt, 27 C: band 22 reads 583.8 MHz at fine 0 and 614.1 MHz at fine 255 on the
static-code deck, 118.8 kHz/LSB (against 100 with 940 U and the 130 design point: see the DAC
notes). The static-code deck reads the hot corners' top codes 1-2 % below this bench (ss 125 C
1148.1 against 1175.3 MHz, ff 125 C 1615.6 against 1637.4; at ss -40 C 851.4 against the
exploration's 853.5).

**The six cases, schematic, the cells of commit 3f828b7 and after, with the uncascoded DAC and
the 940 U diode** (level shifter complement from the ring, R6), `signoff sim signoff/bamtune.toml dco` on commit 3d7c2c4, six runs at once
(build/signoff/dco_all; the CI run's figures stand in the README):

| case | fmin (MHz) | fmax (MHz) | least overlap | coarse steps (fine LSB) | unary-binary boundaries | band of 600 MHz | fine gain there (kHz/LSB) | points |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 43.2 | 896.7 | 28.8 % | 144.3-181.6 | 158.5-164.9 | 38 | 80.4 | 75 689 |
| tt 125 C | 131.8 | 1248.8 | 31.3 % | 155.7-175.1 | 161.3-162.9 | 18 | 122.3 | 73 021 |
| ss -40 C | 35.8 | 745.2 | 27.1 % | 150.8-185.9 | 158.4-163.8 | 49 | 61.5 | 78 105 |
| ss 125 C | 106.0 | 1065.2 | 34.7 % | 156.4-166.6 | 161.2-162.7 | 24 | 93.0 | 72 828 |
| ff -40 C | 56.8 | 1118.5 | 30.9 % | 149.3-176.2 | 160.1-167.6 | 28 | 104.5 | 77 795 |
| ff 125 C | 167.2 | 1487.4 | 34.7 % | 159.7-166.5 | 160.9-162.4 | 12 | 166.9 | 77 459 |

No band boundary runs backwards and no fine range falls. Band 0 fine 0 at tt and ss 125 C leaves
ls0 at 0 V while the ring runs (vring about 0.67 V: the level shifter does not switch there; not a
used code). Against the plan's budgets (R5): the top code at ss -40 C reaches 745 MHz against
800 (the row's 630 MHz is met), and the fine gain at 600 MHz, tt 27 C, is about 100 kHz/LSB (the
loop's fit) against the 130 kHz/LSB design point; overlap and the lowest code at ff 125 C are
within budget.

## Tuning bench, earlier versions (one transient, 40 ps step)

Schedule: every band at fine 0 and 255, plus fine 64/128/192 in band 20 and 128 in band 21;
windows sized for the slowest case (ss, -40 C), 1 ns and one slow period skipped after each code
step (30 ns at the start), frequency from two rising edges of ls0, max time step 40 ps. The 18 code
lines and en come through 19 kit buffers (72 with the 63-unit DAC). Start: DC operating point with
en high and the dco's net p0 held at 0 V (.ic v(xdut.p0)); the runner fails a log that says an .ic
was ignored or names a non-existent node (R9: the earlier kick named the ring's port inside Xring,
xdut.xring.p0, which ngspice ignored, so the ring started from its operating point's imbalance).

**Segmented DAC, tt, 1.8 V, 27 C** (`python3 model/dco.py --corner tt --temp 27 --vdd 1.8`,
schematic, one thread, 11 min 13 s wall; the 50 s DAC bench ran beside it at its start, other
work on the shared machine was not recorded). The log holds no ignored .ic; the first window
(edges at 33.0 and 48.4 ns) reads 64.99 MHz, where the earlier bench read 85.0 while its ring was
still leaving the kick and a waveform gave 65.1: the ring runs from the first window.

| figure | tt 27 C |
|---|---|
| lowest code, band 0 fine 0 (MHz) | 64.99 |
| band 0 fine 255 / band 1 fine 0 (MHz) | 97.43 / 85.37 |
| top code, band 63 fine 255 (MHz) | 997.9 |
| band holding 600 MHz | 30 |
| fine gain there (kHz/LSB) | 89.8 |
| coarse step there (fine LSB) | 163.7 |
| coarse steps, bands 0 -> 23 (fine LSB) | 158.1-164.3; boundaries 7->8 160.9, 15->16 160.2 |
| band overlap, bands 0 -> 23 | 35.5-38.0 % |
| coarse steps, all bands (fine LSB) | 47.5 (59->60) - 348.2 (62->63) |
| least overlap, all bands | -36.5 % (62->63); median over bands 1-62 36.6 % |
| boundaries 23->24 ... 55->56 (fine LSB) | 165.3, 168.9, 167.7, 168.1, 106.3 |

Every check of the bench passed (edges inside their windows, frequency rising with every code).
Below about 500 MHz the steps agree with the DAC bench's current steps (about 161 LSB); above it
they scatter, and the scatter is the bench's, not the DAC's (scratch decks built from the same
tuning body, tt 27 C, schematic):
- Time step. With static codes, band 37 fine 0 at a 40 ps max step gives successive periods of
  684.2-689.8 MHz, wandering without settling; at 20 ps 684.3-684.5 and at 10 ps 684.2, steady.
  Band 63 fine 255: 997.8-1001.2 MHz at 40 ps, 1003.4-1003.9 at 20 ps, 1005.5-1005.6 at 5 ps. The
  40 ps step is 36 steps a cycle at 700 MHz, 25 at 1 GHz, against the 50 the architecture sets
  for frequency ("Model ... and benches").
- Settling. Band 37, fine 0 -> 255 at a 20 ps step: 699.8, 703.8, 704.9, then 705.1-705.3 MHz
  from the fourth period on; the window (1 ns plus one slow period after the step) reads the
  second or third period, about 1.3 MHz (15 LSB) short there. At the boundary 39,255 -> 40,0 the
  first period runs 1.5 % long (by the sizes, the new unit's drain charging out of vring) and the
  frequency is
  within 0.05 % about 5 ns later.
- The same whole deck at a 20 ps max step stopped at 173 ns with "Timestep too small" on the
  fine7 source's branch (at a code edge) after 148 s; it gave no figures.
So the bench's coarse steps, overlap and fine gain above about 500 MHz are not figures of the
oscillator until the windows settle and the step holds 50 points a cycle (R5's settled windows);
the DAC bench's current steps (boundaries 154.3-161.6 LSB in band 20's LSB, 160.1-162.2 in their
own band's) are the figures the DAC stands on.

**Earlier runs, 63-unit thermometer DAC.** (The window estimate `f_slow` in model/dco.py is still
the earlier fit, 10.2 MHz u^1.085; a refit from the ss -40 C run, 11.5 MHz u^0.97, is the next
change.) The last full runs (below) used the cells of then with an earlier schedule that skipped 1.2 ns after each code step and 4 ns
after the start; the present schedule (one more slow period of settling, 30 ns at the start,
windows from the measured ss -40 C curve) was started at tt, ss -40 C and ff 125 C, and all three
ngspice runs were ended from outside (SIGTERM) at about 1.4 of 2.3 us. Figures from the earlier
schedule, schematic, the 63-unit DAC (the same f(band, fine) by construction):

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

ff, 1.89 V, 125 C: no run of those cells finished. With the first DAC (series switches,
16 uA units) the lowest code gave 202 MHz there (<= 300 MHz), but that DAC's vbp kicks raised the
current with the code, so the figure does not carry over. ss 125 C and ff -40 C were not run.

What the runs show, beside the settling artefacts: with 12.8 uA units the range is too low at
ss -40 C (668 MHz at the top against 800, and only 7 % above the 630 MHz binding row before any
extraction loss) and the fine gain is low (85 kHz/LSB at tt). The top is limited by headroom at
1.71 V: the ring needs vring about 1.37 V for 930 MHz at ss -40 C (benches/ring.sp), which leaves
the DAC units and steering switches about 0.34 V. Next step: larger unit current (about 19 uA a
band, which puts the fine gain near 130 kHz/LSB at tt), a wider U (lower saturation voltage) and
wider steering switches, then rerun the six cases.

## Phase spacing (the phases bench, model/phases.py; benches/phases.sp is its fixed part)

The bench simulates the dco level (bias, DAC, ring with couplers, twelve level shifters) with every
sampled line loaded as bamtune_analog loads it: the real phase converter (pc: twelve sa_latch
clocked at 50 MHz through pc_clkdrv from a kit buf_4, so its kickback reaches the lines), 3 fF in
pc and a 9 fF route. The second outputs carry their real gates: lt0, lt3 and lt9 the whole edge
detector (tcheck sampler, its ls0 inverters, both chains) and lt0 the counter's first two stages,
lsadc the ADC clock buffer into its 300 fF pin, the other eight their ocload (646 MOSFETs with the
reference buffer). One ngspice session in pipe mode parses the netlist once, so one draw of the
kit's mismatch serves every transient of the run, each from the operating point at its codes
(altered between transients, never reparsed: `reset` would parse again):

- find, at 50 steps a cycle: for each target the start word (this bench's own tuning points at tt
  and ss, below), a second word by the tuning curve's gain, each measured over one ls0 period
  after 3 ns and before the reference's first falling edge; one correction step by the gain
  measured between the two gives the run's word (a gain far from the curve's asks for more
  transients, up to four);
- spacing, at most T/200 a time step: from ls0's third rising edge, the whole periods of one
  reference period (8 at 400 MHz, 12 at 600), so that the latches' clock is high and low once
  each (their inputs load the lines differently in the two states); ls0's rising crossings at
  vdd/2 give f400_mhz, f600_mhz (the run fails beyond 3 % of the target); the latches'
  boundaries, where ls[k] - ls[k+6] crosses zero, give err400_pct, err600_pct, and the lines'
  own rising crossings at vdd/2 line_err400_pct, line_err600_pct (both by
  measure.rms_spacing_pct; below, "The latches' boundaries"). Beside them it prints the
  same-side window (window400_ps, window600_ps), the ring's own share (ring_err*: its nodes, in
  the order of the lines they drive, at vring/2) and the level shifters' delay spread
  (ls_delay_sd*: each line's crossing less its input's, standard deviation over the twelve).

Mismatch: signoff's header for a sample sets MC_MM_SWITCH=1 and `.option seed=N`; the kit draws
each device's threshold by AGAUSS from it. A run with no samples (`signoff sim
signoff/bamtune.toml phases --corner tt,ss --samples 0`) has MC_MM_SWITCH=0 and gives the
systematic spacing under the same names; the bench refuses a header whose switch and seed disagree
with the run. tests/test_phases.py shows on two kit devices that two seeds draw differently and
that alter keeps a draw; the runs below differ sample to sample (twelve values at each corner).

Start words (mismatch off, this bench): tt 27 C 2475 (397.9 MHz) and 4327 (599.9 MHz); ss 125 C
2102 (401.0) and 4019 (603.5). The tuning bench's curve, read at 27 C by interpolation, puts tt
about 10 % high with these loads.

**Systematic spacing, mismatch off** (`signoff sim signoff/bamtune.toml phases --corner tt,ss
--samples 0 -j 2`, schematic, model/phases.py as in commit e5cd4d7): the design review's
S3 asks <= 1 % of a phase step rms. This table and the two under mismatch come from runs that
read only the lines' rising crossings, printed then as err400_pct, err600_pct and now as
line_err400_pct, line_err600_pct.

| corner | line_err400_pct | line_err600_pct | ring alone (400 / 600) | shifter delay spread (400 / 600) | ls0's phase at the reference's rise (400 / 600) |
|---|---|---|---|---|---|
| tt 27 C | 0.19 | 0.37 | 0.003 / 0.016 % | 0.21 / 0.33 ps | 0.61 / 0.06 |
| ss 125 C | 0.28 | 0.41 | 0.005 / 0.029 % | 0.52 / 0.38 ps | 0.65 / 0.10 |

Met at both corners and both frequencies. What is left comes from the latches: the spacings of the
cycles that hold the reference's edges depart by up to 1.8 % of a step, one line at a time, and
while the latches' clock is high the cycles' spacing error is 0.3-0.5 % rms against 0.12 % while
it is low (a first version of the bench, tt); the ring
alone is within 0.03 %, the shifters' delays within 0.5 ps. The figure depends on where the
reference edge falls among the line edges: an earlier version of this bench with the same window
(the words 8 LSB apart, ls0 at 0.59 of its period at the reference's rise) read 0.74 % at tt
400 MHz, ls8 3.7 ps late.
With the reference moved so that pc's clock rises where the locked loop holds ls0 (at 9/12 of its
period, design review R1, where ls9 rises and ls3 falls: a scratch run of the same deck at tt, mismatch
off, the reference's first edge at 1.353 ns and 2.204 ns), the figures are 0.34 % at 600 MHz (ls0 at
0.741 at the clock's rise) and 0.21 % at 400 MHz (0.749).

**Under mismatch, 12 samples a corner** (`signoff sim signoff/bamtune.toml phases --corner tt -j 2`
and `--corner ss -j 2`, schematic; tt and ss samples 5-12 on model/phases.py as in commit e5cd4d7, ss
samples 1-4 on 8eb7a13, which takes the same path wherever the find's gain is in range, as it was in
every ss sample): the rows phase_spacing_400 and phase_spacing_600 ask <= 5 % at every sample.

| tt 27 C | line_err400_pct | line_err600_pct | ring alone 400 / 600 (%) | shifter delay spread 400 / 600 (ps) |
|---|---|---|---|---|
| least | 3.50 | 2.73 | 1.50 / 1.40 | 5.37 / 3.02 |
| mean | 6.28 | 5.15 | 2.35 / 2.06 | 7.12 / 4.06 |
| worst (sample 4) | 8.18 | 6.67 | 1.78 / 1.56 | 8.92 / 5.05 |

At tt 10 of the 12 samples gave a value: 8 of them over 5 % at 400 MHz and 6 at 600 MHz. Samples 9
and 11 gave none: sample 9's corrected word read 535 MHz for 400 (a unary-binary boundary that
steps back under the mismatch below), and its third find transient, stepped for 500 MHz, took
fewer than 50 points a period: the transients beyond the second now step for 640 MHz
(FIND_EXTRA_FAST), and the sample rerun by hand on this commit read 5.51 % at 400 MHz and 4.79 % at 600 MHz, at
397.0 and 601.7 MHz after three find transients at 400 MHz, in 148 s), and sample 11's correction for 600 MHz crossed a boundary that
jumps and reached 621.2 MHz, 3.5 % off (its spacing, 4.35 %, is not taken). A find that measures
the corrected word before the spacing transients would take both, at one more transient a target.

| ss 125 C | line_err400_pct | line_err600_pct | ring alone 400 / 600 (%) | shifter delay spread 400 / 600 (ps) |
|---|---|---|---|---|
| least | 5.57 | 3.59 | 1.88 / 1.43 | 8.36 / 4.06 |
| mean | 8.99 | 6.07 | 2.73 / 2.07 | 11.79 / 5.38 |
| worst (sample 4) | 12.62 | 7.93 | 2.49 / 1.87 | 14.90 / 6.49 |

At ss all 12 gave a value: 12 over 5 % at 400 MHz and 9 at 600 MHz.

**The latches' boundaries** (design review T1). Latch k samples ls[k] against ls[k+6] (latch
k+6 the same pair the other way), so it decides where the two lines cross each other, not where
ls[k] crosses vdd/2. Over the same window the bench reads those pair crossings: boundary k where
ls[k] - ls[k+6] crosses zero rising (ls[k]'s rise against ls[k+6]'s fall), boundary k+6 where it
crosses falling. err400_pct and err600_pct are the twelve boundaries' rms spacing error; the lines'
rising crossings stay beside them as line_err400_pct, line_err600_pct. At every boundary it reads
the same-side window, the time between the rising line's and the falling line's vdd/2 crossings
(both lines above vdd/2 when the falling one crosses later, below when the rising one does);
window400_ps and window600_ps are the largest over the window's periods and the six pairs, against
the architecture's 20 ps for the level shifter (lvlshift row). The reading uses only the lines
ls0..ls11 of the spacing transient: no transient of its own (about 15 ms of Python a run) and
nothing inside the shifters.

Runs of `signoff sim signoff/bamtune.toml phases` (drawn ring extracted, capacitance only, other
cells schematic; model/phases.py as in commit bf27d16; 42-61 s of CPU a run on a free core):
`--corner tt --samples 0`, `--corner ss --samples 0` (mismatch off), `--corner tt --samples 2`,
and `make phases-100 PHASES_SAMPLES=2` (`--corner ss --samples 2`).

| run | err400_pct | err600_pct | line_err400_pct | line_err600_pct | window400_ps | window600_ps |
|---|---|---|---|---|---|---|
| tt 27 C, mismatch off | 0.331 | 0.361 | 0.407 | 0.432 | 89.8 | 106.6 |
| ss 125 C, mismatch off | 0.572 | 0.520 | 0.499 | 0.502 | 110.3 | 142.9 |
| tt sample 1 | 2.979 | 3.048 | 5.670 | 5.612 | 85.7 | 105.8 |
| tt sample 2 | 2.591 | 2.079 | 5.029 | 4.119 | 85.7 | 102.3 |
| ss sample 1 | 5.764 | 4.385 | 9.554 | 6.830 | 127.3 | 153.2 |
| ss sample 2 | 2.847 | 2.356 | 6.537 | 4.645 | 117.4 | 139.8 |

The line figures of tt samples 1 and 2 equal those of the clean-clone CI run of 2d74943 (5.67 and
5.029 % at 400 MHz, 5.612 and 4.119 % at 600). With mismatch off the boundaries' error is within
0.08 % of a step of the lines' (S3's 1 % met either way). Under mismatch, in these four samples, the
boundaries' error is 44-64 % of the lines' (one sample, ss 1, still over 5 % at 400 MHz); four
samples are no distribution: `make phases-100` records one (design review B3). Every window of these
runs is positive, the pair above vdd/2 (the falling edge is the slow one, as T1 found); with
mismatch off they are 54-66 ps at 400 MHz and 72-83 ps at 600 at tt, 68-85 and 102-118 ps at ss,
except in the periods that follow the reference's edges: after its fall (the latches' clock falls)
windows up to 89.8 / 106.6 ps at tt and 110.3 / 142.9 ps at ss, after its rise down to 41-50 ps at
tt and 41-68 ps at ss; the largest is one of those. Every largest window is four to eight times the
lvlshift row's 20 ps: the crossing-timed shifter of T1 is not in these runs.

**Cause.** The level shifters: their rising delay is long (235 ps at tt and 282 ps at ss at
600 MHz, 315 and 411 ps at 400 MHz: 13-17 % of the period), because the input swings only
to the starved ring's vring (about 1.07 V at 600 MHz, tt) and XMA (nfet_01v8_lvt 1.5/0.15 um)
fights the pull-up pair XPA/XPLA until xb turns XPA off; a few mV of threshold between shifters
move that fight's end by percents of its length. The spread is 4.1 ps at tt and 5.4 ps at ss on
average at 600 MHz against B3's 2 ps, and 7-12 ps at 400 MHz; a line's spacing error from it is
about sqrt 2 sd / (T/12), 4-5 % alone at 600 MHz. The ring adds 2.0-2.1 % rms of its own on average
(1.4-2.7 % by sample; the sizing arithmetic's Pelgrom estimate was 1.4-1.5 % an edge, B3's budget
1.5 %).
The worst samples are seed 4 at both corners (the same draw): ls1's and ls3's shifters fast, ls0's,
ls2's and ls9's slow, ls1's 26 ps under the mean at ss 400 MHz and 8-10 ps under it at 600 MHz.
What the fix needs (the cells are not changed here): the shifters' delay spread at
600 MHz from 4-6.5 ps to 2 ps or below at tt and ss (about 2.5 times less: by Pelgrom six times the
gate area of XMA/XMB, XPA/XPB and XPLA/XPLB at the same delay, or 0.4 of today's delay at the
same area), and 7-15 ps at 400 MHz in proportion to its longer delay; and the ring's share
from about 2 % to the 1.5 % budget. With both at budget, B3's estimate puts the worst of 12 samples
near 3.4 %.

**Mismatch that is not physical in these runs.** Devices written as one instance with m = N (the
DAC's units, m = 480 and 1280; bias's reference branch m = 10 and diode m = 940; pc_clkdrv's
m = 12) draw one threshold for all N copies: the kit divides its mismatch by sqrt(l w mult), and
the cells set m, not mult, so each such instance varies as much as one of its copies. The ring,
the level shifters and the latches are m = 1 and are drawn right, so the spacing figures stand;
but the frequency at a fixed word spreads far more than it would (tt: 298-444 MHz at the 400 MHz
start word, ss: 326-435 MHz), and a unary-binary boundary can step back: tt sample 9 read 379.1 MHz
at band 15 fine 95 and 381.5 MHz at band 16 fine 118. Writing mult = N beside every m = N (bias.sp,
dac.sp, pc_clkdrv.sp) would draw them as N devices.

**Cost.** One run: 1.9-2.7 minutes (112-161 s wall, equal to its CPU time, one thread) two at a
time beside other work (load average 4-8 on 8 cores): the parse 13-15 s, the four find transients
about 25 s, the spacing transients about 40 s at 400 MHz and 50 s at 600 MHz (200-213 points a
period). The architecture's budget is 2 minutes a run: the runs' own account reads 1.1-1.3
core-minutes a run, 28.8 for the 24 (clean-clone CI run of b43cccb), within it on one core and
over it on the wall while the runs share the cores.

## Simulation cost

Device count of the dco: 329 MOSFETs (bias 31, dac 114, ring 48, 12 x lvlshift 10, 8 x ocload 2;
the drawn ring at twice the width extracts to 72, its main devices in two fingers, so every deck on
the extracted ring holds 24 more),
2 kit resistors and 3 MIM capacitors, plus estimated wire capacitors (the cascoded DAC's 23 more MOSFETs
are about 4 % more kit MOSFETs in the loop deck; the second outputs' taps, design review S3, removed
the eleven taploads and three ocloads); before the eleven ocloads (the
copies of lsc0's load on the other shifters' second outputs) 289, and with the 63-unit thermometer
DAC (356 MOSFETs) 554. The tuning deck adds 19 kit buffers (114 MOSFETs; 72 buffers, 432, before)
and 12 latch-gate loads: 438 MOSFETs (437 before XBO4 in the bias, 415 before the ocloads) against 998. The figures below were
measured before the ocloads. The six cases rerun with the ocloads (`signoff sim signoff/bamtune.toml dco`
at ff, ss and tt, schematic, on a shared machine) gave the same figures within the bench's own
scatter: top and lowest codes within 0.03 %, overlap within one point (least 26.9 % at ss -40 C),
coarse steps 148.7-186.3 fine LSB, fine gain at 600 MHz within 2.2 %; the accepted time points fell
at ff -40 C from 77 795 to 70 690 and at tt -40 C from 75 689 to 73 788 (the eleven unloaded copy
outputs had swung rail to rail within one time step), the other four cases within two points. The tuning bench at tt 27 C took 11 min 13 s
(above); with the 63-unit DAC and 72 buffers the bench had taken 35-40 min at tt on a shared
machine (the earlier open item; R3 records 35-50 min a case).

Earlier cost runs, 63-unit DAC (ngspice 45, one thread): the dco with its 72 code and en buffers and the phase-line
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

## Floorplan of the ring, for the drawn block (design review S4)

The six stages sit on a closed loop in two folded rows, so that every link, the twist included, is
one stage pitch on the same layers (the architecture, the drawn block):

```
      shifters 0, 6     shifters 7, 1     shifters 2, 8
    +-----------+     +-----------+     +-----------+
    |  stage 0  | --> |  stage 1  | --> |  stage 2  |
    +-----------+     +-----------+     +-----------+
          ^  twist p5 -> n0, n5 -> p0           |
          |                                     v
    +-----------+     +-----------+     +-----------+
    |  stage 5  | <-- |  stage 4  | <-- |  stage 3  |
    +-----------+     +-----------+     +-----------+
      shifters 5, 11    shifters 4, 10    shifters 9, 3
```

- A stage is mirror-symmetric about its centre line: the p-ring inverter on one side, the n-ring
  inverter on the other, the two coupler inverters between them, each shifter pair (the shifter
  whose in is the stage's p node and the one whose in is its n node) beside its stage on the
  outer edge of its row, so that each node's two shifter gates are one short tap away.
- Row 2 runs in the opposite direction (3, 4, 5), so stage 2 sits above stage 3 and stage 5
  above stage 0: the links 2 -> 3 and 5 -> 0 run across the gap between the rows, one pitch like
  the links along a row. The twist's two wires cross each other once in that gap (one via pair on
  each), the only place where p and n wires change sides.
- Stage pitch: about 10-12 um (nfet_01v8_lvt W 4 as two fingers, pfet W 8 as four, at L 0.15;
  couplers W 1.4 / 2.8; an n-well shared along the row).

Per-node wire, estimated from the kit's per-layer figures (Magic's sky130A technology file: metal1
25.8 aF/um^2 area and 40.6 aF/um fringe, so a 0.14 um metal1 line is about 0.085 fF/um over field,
about 0.12 fF/um with its neighbours):

| piece of a ring node | length (um) | fF |
|---|---|---|
| link to the next stage's gates (one pitch) | 10-12 | 1.2-1.5 |
| drain strap of the stage's inverter and coupler | 6-8 | 0.7-1.0 |
| taps to the two shifter gates beside the stage | 6-8 | 0.7-1.0 |
| coupler cross connection to the other ring's node | 3-4 | 0.4-0.5 |
| contacts and vias | | 0.3 |
| total | | 3.3-4.3 |

The estimate is within the 10 fF a node that the architecture budgets (the drawn block) with room
for the shifters' route being longer than drawn here; the schematic carried 3 fF (Cw_* in the
ring), and the tuning run with 10 fF a node (the oscillator's range, below) shows the top code
with the whole budget spent. The drawn ring ("Ring core layout") extracts to 4.61-4.99 fF a phase
node: one stage pitch of 9.10 um and every link 10.10 um, shorter than estimated, but each node's
drain column and its coupler cross connection carry more than the table's share.

## Open items

- Ring at twice the width (design review T2): the phases bench (its ring and shifter shares under
  mismatch) is not rerun on these cells; its start words (model/phases.py) were found on the first
  cells and the frequency at a code moved 0-7 %. Nor are the noise bench (the vbp filter's corner
  moved to about 0.9 kHz), the loop, the model bench, or the tuning bench at tt -40 / 125 C, ss
  125 C and ff -40 C; the settling constants TAU_1G in model/dco.py were measured on the first
  cells. The bias's 0.3 mW line is exceeded at 125 C (0.367 mW at tt, 0.488 at ff 1.89 V), and
  its start at ss 1.71 V -40 C is 1.32 us against 1 us (1.18 with the first cells on the same
  header). The tuning schedule plans over its 80 000 points at every case (tests/test_dco.py lists
  them as misses); its runs take 5.1-7.9 core-minutes, within the 10-minute budget on one core.

- Level shifter delay mismatch (B3): the phases bench reads 4.1 ps (tt) and 5.4 ps (ss) of delay
  spread on average at 600 MHz against 2 ps, and the phase-spacing rows miss ("Phase spacing").
- Simulation cost: the tuning bench (132 windows, 1.92 us) took 11 min 13 s at tt 27 C with the
  segmented DAC, against the 10 min budget. Levers not yet taken: per-corner windows (the windows
  are sized for ss -40 C, about twice too long at tt), bypass=1 at 0.15 % frequency error.
- The tuning bench's minutes: about 80 000 points a case, 5.1-7.9 core-minutes a run by its own
  account (clean-clone CI run of b43cccb), within the 10-minute budget on one core; 27.6-30.8 wall
  minutes at nice 10 beside the loops.
- The tuning bench's time step against the cascoded DAC ("Design failures", entry 69): at 50
  steps a period the ls0 periods scatter by up to 0.8 % at ss -40 C; the loop bench's step has the
  same ratio.
- vbp's kick at the hot corners' top codes, where the cascodes have 43-74 mV (headroom table):
  not simulated.
- Not run: corners of the block benches other than those named; the vbp filter's AC response
  (its corner is read from the .noise record); any mismatch (tt_mm) run; the bias and DAC noise
  at corners other than tt 27 C; the start-up at ss -40 C and ff 125 C.

# Ring core layout: ring

The ring core with its phase couplers (48 MOSFETs in the schematic, 72 drawn devices: each main
inverter device in two fingers; ports `vring vss p0..p5 n0..n5`) is drawn by a
klayout.db script into `build/layout/ring.gds`, top cell `ring`; the GDS is built, never committed.
Sign-off is `signoff/ring.toml` (kind analog): DRC in the kit's KLayout deck and Magic's full
rules, LVS against the schematic, and extraction (capacitance only) for the ring_fmax row.

![ring layout](plots/ring_layout.png)

## Floorplan

As design review S4 and "The oscillator (dco): design notes" (Floorplan of the ring) ask: the six
stages sit on a closed loop in two rows, stages 0 1 2 left to right above and 5 4 3 below, so that
stage 5 sits under stage 0 and stage 3 under stage 2. The lower row is the upper row turned
180 degrees: both rows face each other with their NMOS and share one p-tap and vss rail between
them; each row's PMOS sits in its own n-well strip under an n-tap and vring rail on the outer edge
(the two vring rails are joined on met2 at the left end). Stage pitch is 9.10 um. Every link is
10.10 um of wire, the twist included: along a row on met2 in the gap between NMOS and PMOS, and
between the rows on met2 with one met1 jog. The stages at twice the width (design review T2) kept
this floorplan: each main device became two fingers of the earlier single finger's width, so the
rows kept their height and the links between the rows their length. Because the lower row is turned rather than mirrored,
the pair 2 -> 3 is the one whose wires cross (p2 to the right, n2 to the left, each on its own
met1 jog) and the twist p5 -> n0, n5 -> p0 runs straight; the twist's jogs carry met1 stubs to
the crossing pair's jog length, and each row link's p wire carries a 1.5 um met2 stub up its own
drain strap, the length that the stage's mirror takes off it. A stage column is 3.84 um wide in
its 9.10 um pitch (2.96 um with one finger a device); the outer edge of each row beside every stage (above the upper vring rail,
below the lower) is left free for that stage's level-shifter pair.

## Devices

The schematic's sizes (design review T2: twice the first drawing's widths, for half the stages'
threshold mismatch in relative delay): main nfet_01v8_lvt W 8 and pfet_01v8 W 16 at L 0.15, each
drawn as two fingers of W 4 and W 8 that share one source column; couplers W 2.8 / 5.6 L 0.15, each
one finger (an earlier drawing's two-finger couplers held the extracted ring in its latched state
at ss 125 C). LVS merges the two fingers into the schematic's one device. A stage is
mirror-symmetric about its centre line: the p inverter on the left, the n inverter on the right,
each with its coupler inverter between it and the centre line. From the centre line outward a
half stage holds the coupler's source, the coupler's gate, the node's first drain column (shared
by the coupler and the main device's first finger), the first finger's gate, the shared source,
the second finger's gate and the node's second drain column at the stage's outer edge. Each drain
column carries an li strap from NMOS to PMOS, and the two straps of a node are joined on li on
track C in the gap; the second finger's gate joins the first through the gate contact's poly pad.
The two coupler cross connections run on met1 across the gap. The lvt NMOS sit under one lvtn box
a stage; the PMOS bodies are the n-well at vring, the NMOS bodies the substrate tied to vss by the
shared p-tap.

## Implant enclosure

Both taps stop 0.18 um inside the rows' ends, where their implants end, and every device's implant
box runs 0.125 um beyond its diffusion, so each diffusion and tap lies 0.125 um or more inside its
implant (the kit's rules psd.5a/5b and nsd.5a/5b). The kit's KLayout deck that the sign-off runs
(sky130A_mr.drc) has no implant-enclosure rule, its other deck (sky130A.lydrc) passes an implant
that ends on a tap's own edge, and so does Magic; so tests/test_layout.py reads the enclosure from
the drawing itself: every diffusion and tap grown by 0.125 um against its implant, the other
implant's abutment excepted. On commit 5b809c4 it finds no miss.

## Extracted figures

`signoff run signoff/ring.toml -j 2` on commit 5b809c4 (the cells of commit 25ae934): drc pass (no
violation in the kit's KLayout deck or Magic), lvs pass (72 drawn devices merged to the schematic's
48, and 14 ports, match), pex pass, spec pass (846.1-1744.8 MHz over the six cases), the layout
fault caught; SIGNOFF PASS. Cell 27.30 x 31.02 um, ring.area_um2 = 846.85 (the same outline as the
first drawing), ring.wiring_fF = 134.2 (112.7 with one finger a device). Per net, from `signoff
extract signoff/ring.toml ring` on commit 7f9545f (extracted, capacitance only; each net's
capacitors to the rails and to every other net, summed):

| node | fF | node | fF |
|---|---|---|---|
| p0 | 6.93 | n0 | 6.97 |
| p1 | 6.89 | n1 | 6.91 |
| p2 | 7.15 | n2 | 7.18 |
| p3 | 6.88 | n3 | 6.96 |
| p4 | 6.90 | n4 | 6.96 |
| p5 | 7.24 | n5 | 7.16 |

Every phase node holds 6.88-7.24 fF against the floorplan's 10 fF (design review S4); the first
drawing's nodes held 4.61-4.99 fF, and the 2.2-2.3 fF more is mostly the second drain column's li
strap and the jumper to the first. 0.87-0.99 fF of each node is to its complement p[i] / n[i], which the
couplers drive in antiphase, and 4.5-5.0 fF to the rails. The nodes whose links run between the rows
(p2, n2, p5, n5) carry 0.2-0.3 fF more than those whose links run along a row: their met1 jogs
lie over the NMOS. vring holds 92.9 fF (82.8 on the first drawing).

## Top code, extracted against schematic

The ring bench (benches/ring_fmax.sp, ring.fmax_mhz) runs the dco level at the DAC's top code from
the bias, with the loop's loads on every shifter output, from the DC point with the ring kicked on
p0, at 10 ps steps for 70 ns; the frequency is ls0's over 20 periods, printed only when the 20
periods before them agree within 0.2 %. A run takes about 20 s on one core. The table gives
`signoff sim signoff/ring.toml ring -j 2` (extracted) and the same with `--schematic` (the bare
schematic, no wire load), both on commit 7f9545f (commit 25ae934's 9.8 pF on vcas moves them by
under 0.01 %: 823.65 MHz at ss -40 C in the sign-off run above), beside the first drawing's figures (one finger a
device, the DAC at the first unit current; `signoff run signoff/ring.toml` and `--schematic` on
commit c2f1842).

| case | extracted (MHz) | bare schematic (MHz) | ratio | first drawing, extracted (MHz) | ratio to it | first bare schematic (MHz) |
|---|---|---|---|---|---|---|
| tt -40 C | 998.5 | 1102.7 | 0.905 | 977.8 | 1.021 | 1105.9 |
| tt 125 C | 1420.2 | 1531.8 | 0.927 | 1336.6 | 1.063 | 1487.0 |
| ss -40 C | 823.7 | 905.3 | 0.910 | 817.7 | 1.007 | 925.0 |
| ss 125 C | 1210.0 | 1307.2 | 0.926 | 1140.6 | 1.061 | 1269.0 |
| ff -40 C | 1258.0 | 1404.1 | 0.896 | 1211.9 | 1.038 | 1370.1 |
| ff 125 C | 1693.0 | 1834.6 | 0.923 | 1583.4 | 1.069 | 1762.8 |

Extraction costs the ring 7-10 % of its bare schematic's top frequency on this drawing (10-12 % on
the first): the drawn wire grew by half while every device's own capacitance doubled. ring_fmax
holds 630 MHz with 193.7 MHz to spare at ss -40 C. Against the first drawing the top code moved
+0.7 to +3.8 % at -40 C and +6.1 to +6.9 % at 125 C: the DAC's unit current is 1.7 times the
first (the oscillator's design notes, "Ring at twice the width"), and the ring at twice the width
runs a little faster at the hot end for the same share of current. The top codes at both supply
ends, which the counter bench takes as ftop (`signoff sim signoff/ring.toml ring -j 2 --at
vdd=1.71,1.89`, commit 7f9545f): 980.9 / 1014.6 (tt -40 C, 1.71 / 1.89 V), 1393.5 / 1440.2
(tt 125 C), 823.7 / 853.5 (ss -40 C), 1210.0 / 1251.1 (ss 125 C), 1218.3 / 1258.0 (ff -40 C),
1632.5 / 1693.0 MHz (ff 125 C); the counter bench at those twelve cases reads no failure
(`signoff sim signoff/bamtune.toml counter -j 2`, commit a747a39).

The tuning bench's rows on these cells (its estimate table re-explored on the extracted ring) are
in the oscillator's design notes, "Ring at twice the width".

## Layout fault

The specification's layout fault is the twist drawn straight (p5 to p0's gate, n5 to n0's gate),
a patch for `patch -p1` against the drawing script: its layout is DRC-clean, and LVS refuses it
(the four devices of stage 0 wired differently).

# Ring core layout: ring

The ring core with its phase couplers (48 MOSFETs, ports `vring vss p0..p5 n0..n5`) is drawn by a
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
between the rows on met2 with one met1 jog. Because the lower row is turned rather than mirrored,
the pair 2 -> 3 is the one whose wires cross (p2 to the right, n2 to the left, each on its own
met1 jog) and the twist p5 -> n0, n5 -> p0 runs straight; the twist's jogs carry met1 stubs to
the crossing pair's jog length, and each row link's p wire carries a 1.5 um met2 stub up its own
drain strap, the length that the stage's mirror takes off it. A stage column is 2.96 um wide in
its 9.10 um pitch; the outer edge of each row beside every stage (above the upper vring rail,
below the lower) is left free for that stage's level-shifter pair.

## Devices

Every device is one finger at the schematic's size: main nfet_01v8_lvt W 4 L 0.15 and pfet_01v8
W 8 L 0.15, coupler W 1.4 / 2.8 L 0.15 (couplers in one finger: an earlier drawing's two-finger
couplers held the extracted ring in its latched state at ss 125 C). A stage is mirror-symmetric
about its centre line: the p inverter on the left, the n inverter on the right, each with its
coupler inverter between it and the centre line. The coupler that drives a node shares that
node's drain diffusion with the main device (one drain column and one li strap a node, from NMOS
to PMOS), and the two cross connections run on met1 across the gap. The lvt NMOS sit under one
lvtn box a stage; the PMOS bodies are the n-well at vring, the NMOS bodies the substrate tied to
vss by the shared p-tap.

## Extracted figures

`signoff run signoff/ring.toml --only drc,lvs,pex` on commit a95530f: drc pass (no violation in
KLayout or Magic), lvs pass (48 devices and 14 ports match), pex pass; cell 27.30 x 31.02 um,
ring.area_um2 = 846.85, ring.wiring_fF = 112.7 (all wiring capacitance of the cell). Per net,
from `signoff extract signoff/ring.toml ring` on the same commit (extracted, capacitance only;
each net's capacitors to the rails and to every other net, summed):

| node | fF | node | fF |
|---|---|---|---|
| p0 | 4.62 | n0 | 4.72 |
| p1 | 4.63 | n1 | 4.69 |
| p2 | 4.88 | n2 | 4.93 |
| p3 | 4.61 | n3 | 4.71 |
| p4 | 4.64 | n4 | 4.72 |
| p5 | 4.99 | n5 | 4.89 |

Every phase node holds 4.61-4.99 fF against the floorplan's 10 fF (design review S4); 0.55-0.89
fF of it is to the node's complement p[i] / n[i], which the couplers drive in antiphase. The
nodes whose links run between the rows (p2, n2, p5, n5) carry 0.2-0.4 fF more than those whose
links run along a row: their met1 jogs lie over the NMOS. vring holds 82.8 fF, 65.4 of it to vss.

## Top code, extracted against schematic

The ring bench (benches/ring_fmax.sp, ring.fmax_mhz) runs the dco level at the DAC's top code from
the bias, with the loop's loads on every shifter output, from the DC point with the ring kicked on
p0, at 10 ps steps for 70 ns; the frequency is ls0's over 20 periods, printed only when the 20
periods before them agree within 0.2 %. A run takes about 20 s on one core. The table gives
`signoff run signoff/ring.toml` (extracted) and `signoff sim signoff/ring.toml ring --schematic`
(the bare schematic, no wire load) on commit c2f1842, and the tuning bench's top code in the
clean-clone CI run of fee6636 (the schematic with its former 3 fF a node).

| case | extracted (MHz) | bare schematic (MHz) | ratio | schematic, 3 fF a node (MHz) | ratio |
|---|---|---|---|---|---|
| tt -40 C | 977.8 | 1105.9 | 0.884 | 1024 | 0.955 |
| tt 125 C | 1336.6 | 1487.0 | 0.899 | 1386 | 0.964 |
| ss -40 C | 817.7 | 925.0 | 0.884 | 855.7 | 0.956 |
| ss 125 C | 1140.6 | 1269.0 | 0.899 | 1180 | 0.967 |
| ff -40 C | 1211.9 | 1370.1 | 0.885 | 1270 | 0.954 |
| ff 125 C | 1583.4 | 1762.8 | 0.898 | 1643 | 0.964 |

Extraction costs the ring 10-12 % of its bare schematic's top frequency on this drawing (the plan
allowed for 0.45-0.8 of it), and 3-5 % against the schematic's former estimate of 3 fF a node; ring_fmax holds 630 MHz with 187.7 MHz to spare at
ss -40 C.

The tuning bench on the extracted ring (clean-clone CI run of 2d74943) against the schematic ring
with 3 fF a node (the oscillator's design notes, tuning bench, cascoded DAC): the fine gain at the
band that holds 600 MHz, which moves one or two bands up on the extracted ring.

| case | extracted: band, kHz/LSB | schematic: band, kHz/LSB | ratio |
|---|---|---|---|
| tt -40 C | 34, 89.7 | 32, 95.0 | 0.944 |
| tt 125 C | 16, 137.4 | 15, 144.5 | 0.951 |
| ss -40 C | 43, 72.1 | 41, 75.4 | 0.957 |
| ss 125 C | 21, 107.1 | 20, 111.9 | 0.957 |
| ff -40 C | 25, 117.6 | 23, 125.6 | 0.937 |
| ff 125 C | 11, 183.0 | 10, 195.5 | 0.936 |

The tuning bench's own top codes on the extracted ring (817.6-1578.3 MHz) agree with ring_fmax
within 0.3 %; its lowest code is 181.1 MHz at ff 125 C and its least overlap 32.1 % (ss 125 C).
The loop, the model bench and the phases bench run on the extracted ring too; their figures are in
the README's results.

## Layout fault

The specification's layout fault is the twist drawn straight (p5 to p0's gate, n5 to n0's gate),
a patch for `patch -p1` against the drawing script: its layout is DRC-clean, and LVS refuses it
(the four devices of stage 0 wired differently).

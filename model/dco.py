"""The dco tuning bench: tuning curves of bamtune's oscillator on transistors.

The bench steps the dco's 18 code lines (u[6:0], cb[2:0], fine[7:0]; band b gives u[k] = (k < b >> 3)
and cb = b & 7) through every band's fine 0 and fine 255 (and a few fine points near 600 MHz),
holding each code for a window: settling cycles, then whole ls0 periods that are measured.

Runs. The 132 codes are split into runs of neighbouring bands (the split with the fewest time
points), and each run is its own ngspice transient from the DC operating point at its first code,
with the ring kicked by an .ic on the dco's own net p0 (v(xdut.p0)): a log that says an .ic was
ignored or names a non-existent node fails the run (design review R9). Each run's operating point
starts (.nodeset of every node) from its seed, the same deck stopped after SEED_STOP, whose operating
point may come from ngspice's fallback (true gmin stepping); the run's own must converge without
any (at ff -40 C, with the kick on p0 both of ls0's inputs sit low and the bias and the shifters'
outputs defeat Newton from zero). Each run's largest time step gives at least STEPS_A_PERIOD steps a
period at the fastest frequency that run can reach (architecture: 50 a cycle for frequency; a 60 ps
step pulled the ring onto whole numbers of steps, "Design failures", entry 30), and at most STEP_MAX
(below about 250 MHz 50 steps a period scattered the periods), and the bench checks it against
every frequency it measures. A run ends with the first code of the next run, so that each band's
coarse step and overlap (b, 0), (b, 255), (b + 1, 0) come from one run: two runs start from two
operating points, and vbp (the DAC's filtered gate, 7.5 us) carries each run's start kick.

Windows. Every window's length comes from a lower bound of the frequency at this corner and
temperature (F_EST, measured on these cells by explore(), times SLOW, scaled by what the run before
measured), and its time step from an upper bound (times FAST): settling cycles for the code step,
then MEAS_CYCLES + 1 cycles of which every whole ls0 period is measured. A window is settled when
the two periods just before the measured ones are within SETTLE_TOL of their mean, beyond the
measured periods' own spread. A code step's error decays with a time constant that grows with the
frequency, TAU_1G (per corner, measured) times (f / 1 GHz) ** TAU_EXP: the settling cycles bring it
to SETTLE_LEFT (half of SETTLE_TOL) where the two checked periods start, not where the measured ones
do. The bench fails a window that is not settled.

Readout. ngspice writes v(xdut.p0), v(xdut.n0) and v(ls0) at every time point (15 digits); the
rising crossings are interpolated here. The frequency is ls0's. Where ls0 does not follow the ring
(fewer edges, or a frequency off by more than LS_TOL: a level shifter that does not switch at that
vring) the ring's own differential p0 - n0 gives the frequency and the window counts in
ls0_dead_codes, a measured design miss that is printed, not a bench failure.

measure(header_path, netlist_path, workdir, corner, temp) returns

    fmin_mhz            band 0, fine 0
    fmax_mhz            band 63, fine 255
    overlap_pct         least over adjacent bands of (f(b,255) - f(b+1,0)) / (f(b,255) - f(b,0))
    coarse_step_min_lsb, coarse_step_max_lsb   the coarse step f(b+1,0) - f(b,0) in fine LSB of
                        band b, (f(b,255) - f(b,0)) / 255, least and largest over all bands (a band
                        boundary that goes backwards shows as a negative least step)
    boundary_step_min_lsb, boundary_step_max_lsb   the same over the unary-binary boundaries 8k-1 -> 8k
    coarse_step_600_lsb the same for the band that holds 600 MHz
    k_hz_per_lsb        fine gain of the band that holds 600 MHz
    band_600            that band
    nonmono_bands       bands whose fine 0 is not above the band below's
    ls0_dead_codes      windows where ls0 did not follow the ring
    settle_worst_pct    the largest settling deviation of any window (limit SETTLE_TOL)
    steps_min           the fewest time steps a period of any window
    runs, points        ngspice runs, accepted time points of all runs
    curve               [(run, band, fine, f_hz, source), ...] in schedule order

and raises DcoError on any failure: an ngspice error or abort, a seed whose operating point did not
converge, a run whose own did not without a fallback, a missing or garbled initial solution, an
ignored .ic or a non-existent node,
a missing, short or garbled waveform, a window with too few ring cycles, an unsettled window, fewer
than STEPS_A_PERIOD steps a period, a fine range that does not rise, 600 MHz outside the range.

CLI, for design work: python3 model/dco.py --corner tt --temp 125 --vdd 1.8 --out build/dco_tt125
builds its own header and netlist (analog/ cells that dco needs; --ring FILE puts another ring's
netlist, such as the drawn ring extracted, ahead of them) and prints `name = value`; with
--explore it measures the corner's F_EST row instead (fine 0 and 255 of the table's bands, wide
bounds, ten cycles of settling, no settling check) and writes each window's settling profile to
settle.txt, from which TAU_1G comes.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "dco.sp"
PDK = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
COMBINED = PDK / "libs.tech" / "combined"
CELLS = ("bias", "dac", "ring", "lvlshift", "ocload", "dco")   # analog/ files that dco needs, children first

NBANDS, FINE_MAX, COARSE_LSB = 64, 255, 160
N_UNARY, N_BINARY, N_FINE = 7, 3, 8     # the dac's code lines: u[6:0], cb[2:0], fine[7:0]
F_TARGET = 600e6

# ---------------------------------------------------------------- schedule

# Extra fine points in the bands near 600 MHz at tt, inside their band's pair (monotonic order).
EXTRA_FINE = {20: (64, 128, 192), 21: (128,)}

SECOND_OUTPUTS = ("lt0", "lt3", "lt9", "lsadc")   # the dco level's ports after ls0..ls11

STEPS_A_PERIOD = 50      # architecture: trap, 50 time steps a cycle for frequency
STEPS_COLD = 100         # at -40 C: at 50-60 steps a period trap rings on the cascoded DAC's nodes and
                         # the ls0 periods scatter by up to 0.8 % (design failures, entry 69)
COLD_C = 0               # below this temperature (C) a run takes STEPS_COLD
MEAS_CYCLES = 2          # whole ls0 periods measured a window, at least (0.3 ps rms an edge at
                         # 50 steps a period: 0.1 ps on a 1.67 ns period, 60 ppm)
SETTLE_TAU = 1.6e-9      # s: the settling time constant where an estimate carries none (TAU_1G
                         # gives the bench's: tt 125 C, 1.23 GHz, 1.69 ns; ss 125 C, 454 MHz, 0.98)
TAU_1G = {               # ns at 1 GHz: the time constant of a code step's frequency error grows
                         # with the frequency as (f / 1 GHz) ** TAU_EXP (explore(), least-squares
                         # decays of each window: ss 125 C 0.98 ns at 454 MHz and 1.95 ns at
                         # 1.05 GHz, both 1.85 ns at 1 GHz); 10 % above the slowest window of each
                         # case (ss -40 C 2.36, ss 125 C 1.85, tt -40 C 1.70, tt 125 C 1.42,
                         # ff -40 C 1.21, ff 125 C 1.24 ns at 1 GHz)
    ("tt", -40): 1.87, ("tt", 125): 1.56,
    ("ss", -40): 2.6, ("ss", 125): 2.04,
    ("ff", -40): 1.33, ("ff", 125): 1.36,
}
TAU_EXP = 0.8
TAU_MIN = 0.8e-9         # s: the least time constant at any frequency. ff -40 C, b13_f255 (330 MHz,
                         # +9 % step), where the fit gives 0.55 ns: the ring's periods read +0.22,
                         # +0.24, +0.07 % one to three cycles after the step, the check +0.210 %
SETTLE_LEFT = 1e-3       # what may be left of a code step's error when the checked cycles start:
                         # half of SETTLE_TOL; the measured ones, two cycles later, within 3e-4
SETTLE_CHECKED = 2       # the cycles before the measured ones that the settling check reads: they,
                         # not the measured ones, must be settled (ss -40 C, b21_f000: a -2.4 %
                         # step settled to 4e-4 at the measured cycles read +0.345 % in the two
                         # before them, "Design failures")
SETTLE_START = 0.1       # the error to settle from the operating point (the kick: +9.6 % at 1.1 GHz)
SETTLE_MIN = 4           # cycles at least after any code step (the check reads the two before); 3 left
                         # tt -40 C b13_f255 at -0.325 %: a dip in the second cycle after a fine step
                         # near 260 MHz that the time-constant model does not cover ("Design failures")
SETTLE_BOUNDARY = 1      # one more where a unary unit turns on (b = 8k): its drain swings (39 -> 40
                         # at tt: 1.2 %, 0.64, 0.17, 0.05, 0.013 % a cycle)
SETTLE_TOL = 2e-3        # the period before the measured ones within 0.2 % of their mean
LS_TOL = 0.01            # ls0 follows the ring: same frequency within 1 %
SLOW, FAST = 0.95, 1.05  # bounds of the frequency about the estimate, for windows and steps:
SLOW_NEXT, FAST_NEXT = 0.97, 1.03   # the first run's, and the later runs' (scaled by the code that
                         # the run before measured last, their first); F_EST, measured on these
                         # cells, is within -1.2 % and +0.6 % of the explorations' codes between
                         # its points, and one (ss -40 C, band 4) read +2.7 % in a second run
RUN_POINTS = 500         # time points that a run's load and operating point cost (about 3 s)
MAX_RUN_BANDS = 24       # longest run the split considers
STEP_MAX = 80e-12        # s: the largest step at any frequency. Below about 250 MHz, 50 steps a
                         # period (141 ps at ss -40 C, bands 4-8; 229 ps at tt -40 C, bands 0-3)
                         # left ls0's and the ring's periods scattered by 0.2-0.7 % and made
                         # code steps look unsettled for 3-5 cycles; at 80 ps the same run read
                         # within 0.04 % and settled in 1-2 cycles (the level shifters switch in
                         # about 50 ps whatever the ring's frequency)
STEP_GRID = 0.1e-12      # a run's largest step is rounded down to this
SEED_STOP = 20e-12       # the seed run's .tran: its operating point and a step or two
EDGE = 50e-12            # PWL edge of a code line, into its 2 kohm source resistance
SPICE_OPTIONS = ".options method=trap klu reltol=3e-3 minbreak=1e-15 rshunt=1e10"
# reltol 3e-3: the loop's ("Design failures" 28, 30); band 30 at tt ran 1671.02 ps against 1671.03
# at 1e-3 (33 ps step) in 24 % less time. minbreak 1 fs: without it a run stopped at a code
# edge with "timestep too small" (2.5e-23 s), its time within an ulp of the breakpoint.
# KLU: 8.1 ms a time point against 8.7 (ngspice's own sparse solver), 2 kohm drivers.
# rshunt 10 Gohm from every node: at ff, -40 C ngspice's dynamic gmin stepping failed on the
# operating point (nodes held by off-state leakage alone) and with it completes; 0.1 nA at 1 V
# against a 80 nA fine LSB (on vbp, 8 uV through the 100 kohm filter: 0.01 % of the current).

# Estimated ls0 frequency (MHz) at fine 0 of these bands and at (63, 255): explore() on the drawn
# ring, extracted, at twice the width with the DAC at 1.7 times the first unit current and the
# current-mirror level shifters (`python3 model/dco.py --explore --ring build/extracted/ring.spice`
# at each case); 2-7 % above the table of the former shifters, whose inputs put more gate on a node.
F_EST_BANDS = (0, 1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 40, 48, 56, 63, (63, 255))
F_EST = {
    ("tt", -40): (49.6, 66.5, 83.4, 100.4, 117.6, 151.8, 186.1, 254.3, 321.8, 453.9, 580.2, 700.3, 813.7, 920.8, 1009.8, 1029.4),
    ("tt", 125): (150.5, 190.6, 228.3, 264.1, 298.5, 363.4, 424.5, 536.1, 638.2, 817.9, 975.8, 1115.5, 1240.7, 1353.5, 1442.1, 1461.4),
    ("ss", -40): (41.6, 55.3, 69.1, 82.9, 96.7, 124.4, 152.1, 207.4, 262.3, 371.0, 476.8, 579.0, 676.3, 769.4, 847.1, 864.4),
    ("ss", 125): (122.5, 155.6, 187.1, 217.2, 246.2, 301.3, 353.3, 449.6, 538.0, 695.4, 834.7, 958.8, 1070.6, 1171.6, 1251.4, 1268.9),
    ("ff", -40): (64.8, 87.3, 110.1, 133.0, 155.9, 201.6, 247.1, 336.8, 424.1, 591.2, 746.6, 891.4, 1026.2, 1152.0, 1255.4, 1278.2),
    ("ff", 125): (192.8, 243.3, 290.3, 334.6, 377.2, 456.4, 530.5, 664.1, 784.9, 994.3, 1175.5, 1333.5, 1473.3, 1597.0, 1692.9, 1713.9),
}


class DcoError(RuntimeError):
    """The tuning bench failed: no figure may be taken from it."""


def units(band, fine):
    """DAC current in coarse units: the base's 3 bands, the band, the fine code."""
    return 3 + band + fine / COARSE_LSB


def f_est(corner, temp, band, fine):
    """Estimated frequency (Hz): log-log interpolation in units() between the table's points, and
    linear in temperature between -40 and 125 C (outside them, the nearer end)."""
    if (corner, -40) not in F_EST:
        raise DcoError(f"no frequency estimate for corner {corner!r}")
    u = [units(*(b if isinstance(b, tuple) else (b, 0))) for b in F_EST_BANDS]
    x = math.log(units(band, fine))

    def at(table):
        for i in range(len(u) - 1):
            if x <= math.log(u[i + 1]) or i == len(u) - 2:
                x0, x1 = math.log(u[i]), math.log(u[i + 1])
                y0, y1 = math.log(table[i]), math.log(table[i + 1])
                return y0 + (y1 - y0) * (x - x0) / (x1 - x0)

    cold, hot = at(F_EST[(corner, -40)]), at(F_EST[(corner, 125)])
    w = min(max((temp + 40) / 165.0, 0.0), 1.0)
    return math.exp(cold + (hot - cold) * w) * 1e6


def settle_tau(corner, temp, f):
    """Settling time constant (s) of a code step's frequency error at frequency f: TAU_1G of the
    corner at 1 GHz times (f / 1 GHz) ** TAU_EXP, linear in temperature between -40 and 125 C
    (outside them, the nearer end), and at least TAU_MIN."""
    if (corner, -40) not in TAU_1G:
        raise DcoError(f"no settling time constant for corner {corner!r}")
    w = min(max((temp + 40) / 165.0, 0.0), 1.0)
    a = TAU_1G[(corner, -40)] + (TAU_1G[(corner, 125)] - TAU_1G[(corner, -40)]) * w
    return max(TAU_MIN, a * 1e-9 * (f / 1e9) ** TAU_EXP)


class Estimate:
    """The table's frequency estimate est(band, fine) -> Hz at one corner and temperature, and
    its settling time constant est.tau(f) -> s."""

    def __init__(self, corner, temp):
        self.corner, self.temp = corner, temp
        f_est(corner, temp, 0, 0)
        settle_tau(corner, temp, 1e9)

    def __call__(self, band, fine):
        return f_est(self.corner, self.temp, band, fine)

    def tau(self, f):
        return settle_tau(self.corner, self.temp, f)


def codes():
    """Every code in schedule order: each band's fine 0, its extra points, its fine 255."""
    out = []
    for band in range(NBANDS):
        out.append((band, 0))
        out += [(band, fine) for fine in EXTRA_FINE.get(band, ())]
        out.append((band, FINE_MAX))
    return out


def settle_cycles(prev, code, est):
    """Settling cycles before a window at `code` after `prev` (None: a run's start): the time for
    the step's relative frequency error, by the estimate, to fall to SETTLE_LEFT at the settling
    time constant (est.tau(f) where est is an Estimate, else SETTLE_TAU), in cycles of `code`,
    plus the SETTLE_CHECKED cycles that the settling check reads before the measured ones (a fine
    step up is 3.8 % at 600 MHz and 40 % at band 1)."""
    f = est(*code)
    tau = est.tau(f) if hasattr(est, "tau") else SETTLE_TAU
    step = SETTLE_START if prev is None else abs(f / est(*prev) - 1)
    t = tau * math.log(max(step, SETTLE_LEFT) / SETTLE_LEFT)
    n = max(SETTLE_MIN, SETTLE_CHECKED + math.ceil(t * f))
    if prev is not None and code[0] != prev[0] and code[0] % 8 == 0:
        n += SETTLE_BOUNDARY
    return n


def run_points(run_codes, est, scale=None, bounds=None):
    """Time points a run costs: its length over its largest step, plus RUN_POINTS."""
    h, wins = windows(run_codes, est, scale, bounds)
    return wins[-1][4] / h + RUN_POINTS


def runs(est, groups=None, bounds=None):
    """The codes split into runs: [[code, ...], ...], est(band, fine) -> Hz.

    groups: the codes in schedule order as a list of groups (default: codes() by band); a run
    takes whole groups and ends with the next run's first code (the overlap). Of all such splits,
    the one with the fewest time points (run_points): a long run spends points on its slow codes
    at the step of its fast ones, a short one on its start."""
    if groups is None:
        groups = []
        for c in codes():
            if not groups or groups[-1][0][0] != c[0]:
                groups.append([])
            groups[-1].append(c)
    n = len(groups)

    def run_of(a, b):                     # groups a .. b-1, and group b's first code unless b is the end
        return sum((groups[x] for x in range(a, b)), []) + ([groups[b][0]] if b < n else [])

    best = {0: (0.0, [])}                 # first group not yet in a run -> (points, runs)
    for b in range(1, n + 1):
        options = []
        for a in range(max(0, b - MAX_RUN_BANDS), b):
            run = run_of(a, b)
            pts = run_points(run, est, None if a == 0 else 1.0, bounds)
            options.append((best[a][0] + pts, best[a][1] + [run]))
        best[b] = min(options, key=lambda o: o[0])
    return best[n][1]


def windows(run_codes, est, scale=None, bounds=None):
    """(h_max, [(band, fine, t_start, t_meas, t_end), ...]) for one run, times in seconds on a
    1 ps grid. est(band, fine) -> Hz; scale: the measured over the estimated frequency of the
    run's first code, from the run before (None for the first run: wider bounds). bounds:
    (slow, fast, slow_next, fast_next, settle) with settle a fixed number of cycles or None for
    settle_cycles(); default the bench's (SLOW, FAST, SLOW_NEXT, FAST_NEXT, None)."""
    b_slow, b_fast, n_slow, n_fast, fixed = bounds or (SLOW, FAST, SLOW_NEXT, FAST_NEXT, None)
    slow, fast = (b_slow, b_fast) if scale is None else (n_slow, n_fast)
    scale = 1.0 if scale is None else scale
    f_fast = max(est(*c) for c in run_codes) * scale * fast
    steps = STEPS_COLD if getattr(est, "temp", 27) < COLD_C else STEPS_A_PERIOD
    h = math.floor(min(1.0 / (steps * f_fast), STEP_MAX) / STEP_GRID) * STEP_GRID
    out, t, prev = [], 0, None
    for code in run_codes:
        period = 1e12 / (est(*code) * scale * slow)          # ps, at the slow bound
        n = fixed if fixed is not None else settle_cycles(prev, code, est)
        settle = int(math.ceil(n * period))
        length = settle + int(math.ceil((MEAS_CYCLES + 1) * period))
        out.append((code[0], code[1], t * 1e-12, (t + settle) * 1e-12, (t + length) * 1e-12))
        t += length
        prev = code
    return h, out


def name_of(band, fine):
    return f"b{band:02d}_f{fine:03d}"


def code_lines():
    """The dco's code ports in order: u0..u6, cb0..cb2, fine0..fine7."""
    return ([f"u{k}" for k in range(N_UNARY)] + [f"cb{k}" for k in range(N_BINARY)]
            + [f"fine{k}" for k in range(N_FINE)])


def code_bits(band, fine):
    """{line: 0/1} for a band and fine code: u[k] = (k < band >> 3), cb = band & 7, fine binary."""
    if not (0 <= band < NBANDS and 0 <= fine <= FINE_MAX) or int(band) != band or int(fine) != fine:
        raise DcoError(f"code band {band} fine {fine} out of range")
    band, fine = int(band), int(fine)
    bits = {f"u{k}": int(k < band >> 3) for k in range(N_UNARY)}
    bits.update({f"cb{k}": (band >> k) & 1 for k in range(N_BINARY)})
    bits.update({f"fine{k}": (fine >> k) & 1 for k in range(N_FINE)})
    return bits


def _pwl(levels, wins):
    """PWL text of one code bit: levels[i] (0/1) held over window i, EDGE transitions at the steps."""
    pts = [f"0 {{{levels[0]}*vdd}}"]
    for i in range(1, len(wins)):
        if levels[i] != levels[i - 1]:
            t = wins[i][2]
            pts.append(f"{(t - EDGE) * 1e12:.0f}p {{{levels[i - 1]}*vdd}}")
            pts.append(f"{t * 1e12:.0f}p {{{levels[i]}*vdd}}")
    lines, line = [], "pwl("
    for p in pts:
        if len(line) + len(p) > 95:
            lines.append(line)
            line = "+ "
        line += p + " "
    lines.append(line.rstrip() + ")")
    return lines


WAVES = ("v(xdut.p0)", "v(xdut.n0)", "v(ls0)")


def dut_line(code_lines):
    """The dco level as the benches that measure the oscillator alone instantiate it (Xdut)."""
    ls = " ".join(f"ls{k}" for k in range(12))
    return f"Xdut vdd vss en {' '.join(code_lines)} {ls} {' '.join(SECOND_OUTPUTS)} dco"


def second_output_loads():
    """The second outputs' loads in those benches: 12 fF each for the gates and route they drive."""
    return [f"C{n} {n} vss 12f" for n in SECOND_OUTPUTS]


def write_body():
    """Text of benches/dco.sp: the bench's fixed part (the code sources and .tran are each run's)."""
    lines = code_lines()
    o = [
        "* dco tuning bench body (generated by model/dco.py --write-bench; the runs, windows and code",
        "* sources are written there). The runner puts the kit's models, .temp, .param vdd and the",
        "* cells' netlist above it, and each run's code sources, .tran and .control below it.",
        "* The 18 code lines (u[6:0], cb[2:0], fine[7:0]; band b gives u[k] = (k < b >> 3), cb = b & 7)",
        "* and en come from sources p<line> through 2 kohm each, as in the loop bench: a real source",
        "* impedance with 50 ps edges (kit buffers here cost 76 MOSFETs, 15.0 against 8.1 ms a time",
        "* point at tt). Each ls output carries a StrongARM latch input (nfet_01v8_lvt W 2 L 0.15 gate,",
        "* about 6 fF) and 10 fF of wire and taps, like the loop.",
        "* Start: DC operating point at the run's first code with en high (bias and filter settled),",
        "* the dco's net p0 held at 0 V (.ic v(xdut.p0), the ring's p0 as the dco level names it), so",
        "* the ring leaves its balanced point at t = 0; start-up itself is checked by the ring and bias",
        "* benches.",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        dut_line(lines),
        "Ven pen 0 {vdd}",
        "Ren pen en 2k",
    ]
    for line in lines:
        o.append(f"R{line} p{line} {line} 2k")
    o.append("* loads of each phase line: latch input gate and wire/taps")
    for k in range(12):
        o.append(f"XLl{k} vss ls{k} vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 "
                 f"ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1")
        o.append(f"Cl{k} ls{k} vss 10f")
    o.append("* second outputs: the taps' and the ADC clock buffer's gates and their routes")
    o += second_output_loads()
    o += [".ic v(xdut.p0)=0", SPICE_OPTIONS, ".save " + " ".join(WAVES)]
    return "\n".join(o) + "\n"


def run_part(h, wins, data_name, nodeset=None, t_stop=None):
    """Text below the body for one run: code sources, window table, .nodeset (the operating
    point's start, {node: volts}), .tran and the waveform write. t_stop: a shorter .tran (the
    seed run, which only finds the operating point)."""
    o = ["* run: band fine t_start t_meas t_end (ps)"]
    for band, fine, t0, tm, t1 in wins:
        o.append(f"*W {band} {fine} {t0 * 1e12:.0f} {tm * 1e12:.0f} {t1 * 1e12:.0f}")
    for line in code_lines():
        levels = [code_bits(band, fine)[line] for band, fine, _, _, _ in wins]
        pw = _pwl(levels, wins)
        o.append(f"Vp{line} p{line} 0 " + pw[0])
        o += pw[1:]
    if nodeset:
        o.append("* operating point's start: the kicked operating point of the seed or the run before")
        o += [f".nodeset v({n})={v:.9g}" for n, v in sorted(nodeset.items())]
    stop = wins[-1][4] if t_stop is None else t_stop
    o += [
        f".tran 10p {stop * 1e12:.0f}p 0 {h * 1e12:.1f}p",
        ".control",
        "option numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {data_name} " + " ".join(WAVES),
        ".endc",
        ".end",
    ]
    return "\n".join(o) + "\n"


# ---------------------------------------------------------------- reading a run


_BAD = re.compile(r"\berror\b|\bfailed\b|\bfatal\b|timestep too small|aborted", re.I)
_IGNORED = re.compile(r"non-existent node|\bic\b.*\bignored\b|\bignored\b.*\bic\b", re.I)


def check_log(text):
    """Raise on an ngspice error, failure, abort, a time step too small, or an ignored .ic or a
    non-existent node."""
    for line in text.splitlines():
        if _BAD.search(line):
            raise DcoError(f"ngspice reported: {line.strip()}")
        if _IGNORED.search(line):
            raise DcoError(f"ngspice ignored an initial condition (R9): {line.strip()}")


_SOURCE_NODES = re.compile(r"^(vdd|vss|pen|p(u|cb|fine)\d+)$", re.I)
_FALLBACK = re.compile(r"^\s*(Warning|Note): (Dynamic gmin|True gmin|Source) stepping (failed|completed)\s*$", re.I)


def initial_solution(text):
    """{node: volts} of the log's "Initial Transient Solution" table (the operating point the
    transient starts from), without branch currents, source-driven nodes and the kicked p0, as a
    .nodeset for the next run. Raises on a missing, empty or garbled table."""
    lines = text.splitlines()
    try:
        k = next(i for i, l in enumerate(lines) if l.strip() == "Initial Transient Solution")
    except StopIteration:
        raise DcoError("the log has no initial transient solution") from None
    out, started = {}, False
    for line in lines[k + 1:]:
        w = line.split()
        if not w or all(set(x) == {"-"} for x in w) or w[0] == "Node":
            if started and not w:
                break
            continue
        if len(w) != 2:
            raise DcoError(f"initial solution line is garbled: {line.strip()[:60]}")
        started = True
        try:
            v = float(w[1])
        except ValueError:
            raise DcoError(f"initial solution line is garbled: {line.strip()[:60]}") from None
        if not math.isfinite(v):
            raise DcoError(f"initial solution line is not finite: {line.strip()[:60]}")
        if "#" in w[0] or _SOURCE_NODES.match(w[0]) or w[0].lower() == "xdut.p0":
            continue
        out[w[0]] = v
    if not out:
        raise DcoError("the log's initial transient solution is empty")
    return out


def check_seed_log(text):
    """The seed run may reach its operating point through ngspice's fallbacks (dynamic gmin
    stepping, true gmin stepping, source stepping): that is what it is for, as long as the last
    one that ran completed (ff -40 C: true gmin stepping failed at band 22, source stepping
    completed). Every other failure fails, and so does a fallback that did not complete."""
    lines = text.splitlines()
    notes = [l for l in lines if _FALLBACK.match(l)]
    if any("failed" in l.lower() for l in notes) and "completed" not in notes[-1].lower():
        raise DcoError(f"seed run: the operating point's fallbacks did not complete: {notes[-1].strip()}")
    check_log("\n".join(l for l in lines if not _FALLBACK.match(l)))


def read_waves(text, t_stop):
    """(t, p0 - n0, ls0) from a wrdata file (one time column, a header of names); raises on a
    missing column, a garbled number, time that does not rise, or a record that stops short."""
    lines = text.strip().splitlines()
    if len(lines) < 3:
        raise DcoError("the waveform file is empty")
    head = lines[0].split()
    want = ["time"] + list(WAVES)
    if [h.lower() for h in head] != want:
        raise DcoError(f"waveform columns {head}, expected {want}")
    t, ring, ls0 = [], [], []
    for n, line in enumerate(lines[1:], 2):
        w = line.split()
        try:
            vals = [float(x) for x in w]
        except ValueError:
            raise DcoError(f"waveform line {n} is not numbers: {line.strip()[:60]}") from None
        if len(vals) != 4 or not all(math.isfinite(v) for v in vals):
            raise DcoError(f"waveform line {n} has {len(vals)} values: {line.strip()[:60]}")
        t.append(vals[0])
        ring.append(vals[1] - vals[2])
        ls0.append(vals[3])
    if any(b <= a for a, b in zip(t, t[1:])):
        raise DcoError("waveform time does not rise")
    if t[-1] < t_stop * (1 - 1e-9):
        raise DcoError(f"waveform stops at {t[-1]:.6e} s, before the run's end {t_stop:.6e} s")
    return t, ring, ls0


def rising(t, v, th):
    """Times where v rises through th, interpolated linearly between time points."""
    out = []
    for i in range(len(t) - 1):
        if v[i] < th <= v[i + 1]:
            out.append(t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return out


def window_frequency(edges, t0, tm, t1, name):
    """(f, settle deviation, spread) of a window from its rising edges: whole periods between the
    first and last edge in [tm, t1]; the deviation of the two periods before the first (one where
    only one starts after t0) from their mean; the measured periods' spread (largest less least, over the mean:
    the readout's own scatter, a time step's share of a period where edges are sharp). Raises if there are fewer than MEAS_CYCLES periods or a period is
    off the mean by more than 20 % (a glitch or a missed edge)."""
    inside = [e for e in edges if tm <= e <= t1]
    n = len(inside) - 1
    if n < MEAS_CYCLES:
        raise DcoError(f"window {name}: {n} whole periods in [{tm:.6e}, {t1:.6e}] s, "
                       f"{MEAS_CYCLES} needed (slower than its bound, or stopped)")
    mean = (inside[-1] - inside[0]) / n
    periods = [b - a for a, b in zip(inside, inside[1:])]
    if any(abs(p / mean - 1) > 0.2 for p in periods):
        raise DcoError(f"window {name}: uneven periods {[f'{p:.4e}' for p in periods]}")
    before = [e for e in edges if t0 <= e < inside[0]][-2:]
    if not before:
        raise DcoError(f"window {name}: no edge between its start and its first measured edge")
    spread = (max(periods) - min(periods)) / mean
    return 1.0 / mean, (inside[0] - before[0]) / len(before) / mean - 1, spread


def measure_run(t, ring, ls0, vdd, wins, h, settle_tol=SETTLE_TOL):
    """[(band, fine, f_hz, source, settle_dev)] of one run; source "ls0", or "ring" where ls0
    did not follow. Raises on a failed window (see window_frequency), an unsettled one (beyond
    settle_tol and the measured periods' spread; None: exploration, not checked), or fewer than
    STEPS_A_PERIOD steps a period."""
    e_ring, e_ls = rising(t, ring, 0.0), rising(t, ls0, vdd / 2)
    out = []
    for band, fine, t0, tm, t1 in wins:
        name = name_of(band, fine)
        f_ring, dev_ring, sp_ring = window_frequency(e_ring, t0, tm, t1, name + " (ring)")
        try:
            f_ls, dev_ls, sp_ls = window_frequency(e_ls, t0, tm, t1, name + " (ls0)")
            follows = abs(f_ls / f_ring - 1) <= LS_TOL
        except DcoError:
            follows = False
        f, dev, spread, source = (f_ls, dev_ls, sp_ls, "ls0") if follows else (f_ring, dev_ring, sp_ring, "ring")
        if settle_tol is not None and abs(dev) > settle_tol + spread:
            raise DcoError(f"window {name}: not settled: the period before the measured ones is "
                           f"{dev * 100:+.3f} % off their mean (limit {settle_tol * 100:.2f} % and "
                           f"their spread {spread * 100:.3f} %)")
        if f * h > 1.0 / STEPS_A_PERIOD * (1 + 1e-9):
            raise DcoError(f"window {name}: {1 / (f * h):.1f} time steps a period at {f / 1e6:.2f} MHz "
                           f"(step {h * 1e12:.1f} ps), {STEPS_A_PERIOD} needed: its run's bound is low")
        out.append((band, fine, f, source, dev))
    return out


# ---------------------------------------------------------------- figures


def figures(curves):
    """Figures from the runs' curves: a list of {(band, fine): f_hz}, one a run, or one dict.

    Each band's fine gain and its coarse step and overlap into the next band come from the one run
    that holds (b, 0), (b, 255) and (b + 1, 0). A band boundary that goes backwards is a measured
    design miss: it shows as a negative least step and in nonmono_bands, not as an error. A band
    whose fine 255 is not above its fine 0 has no fine LSB and fails."""
    if isinstance(curves, dict):
        curves = [curves]
    for b in range(NBANDS):
        for fine in (0, FINE_MAX):
            vals = [c[(b, fine)] for c in curves if (b, fine) in c]
            if not vals:
                raise DcoError(f"point band {b} fine {fine} missing")
            if not all(math.isfinite(f) and f > 0 for f in vals):
                raise DcoError(f"point band {b} fine {fine} is not a positive frequency: {vals}")

    def holder(keys):
        for c in curves:
            if all(k in c for k in keys):
                return c
        raise DcoError(f"no run holds {keys}")

    lsb, step, overlap, nonmono_fine = {}, {}, {}, 0
    for b in range(NBANDS):
        keys = [(b, 0), (b, FINE_MAX)] + ([(b + 1, 0)] if b + 1 < NBANDS else [])
        c = holder(keys)
        span = c[(b, FINE_MAX)] - c[(b, 0)]
        if not span > 0:
            raise DcoError(f"band {b}: fine 255 ({c[(b, FINE_MAX)]:.6e} Hz) is not above fine 0 "
                           f"({c[(b, 0)]:.6e} Hz): no fine LSB")
        fs = [c[k] for k in sorted(k for k in c if k[0] == b)]
        nonmono_fine += sum(1 for x, y in zip(fs, fs[1:]) if y <= x)
        lsb[b] = span / FINE_MAX
        if b + 1 < NBANDS:
            step[b] = (c[(b + 1, 0)] - c[(b, 0)]) / lsb[b]
            overlap[b] = (c[(b, FINE_MAX)] - c[(b + 1, 0)]) / span * 100
    first = holder([(0, 0)])
    last = holder([(NBANDS - 1, FINE_MAX)])
    holding = [b for b in range(NBANDS)
               if holder([(b, 0), (b, FINE_MAX)])[(b, 0)] <= F_TARGET <= holder([(b, 0), (b, FINE_MAX)])[(b, FINE_MAX)]]
    if not holding:
        raise DcoError("600 MHz is outside every band")

    def f_of(b, fine):
        return holder([(b, 0), (b, FINE_MAX)])[(b, fine)]

    # of the bands that hold 600 MHz, the one where it sits nearest the middle of the fine range
    b6 = min(holding, key=lambda b: abs((F_TARGET - f_of(b, 0)) / lsb[b] - FINE_MAX / 2))
    boundary = [step[b] for b in range(7, NBANDS - 1, 8)]
    return {
        "fmin_mhz": first[(0, 0)] / 1e6,
        "fmax_mhz": last[(NBANDS - 1, FINE_MAX)] / 1e6,
        "overlap_pct": min(overlap.values()),
        "coarse_step_min_lsb": min(step.values()),
        "coarse_step_max_lsb": max(step.values()),
        "boundary_step_min_lsb": min(boundary),
        "boundary_step_max_lsb": max(boundary),
        "coarse_step_600_lsb": step[b6] if b6 < NBANDS - 1 else step[b6 - 1],
        "k_hz_per_lsb": lsb[b6],
        "band_600": b6,
        "nonmono_bands": sum(1 for x in step.values() if x <= 0),
        "nonmono_fine": nonmono_fine,
    }


# ---------------------------------------------------------------- dac bench


_IMEAS = re.compile(r"^\s*i_b(\d\d)_f(\d\d\d)(_r)?\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


def parse_dac_log(text):
    """{(band, fine): current_A} from the dac bench's log (benches/dac.sp); raises on a failure."""
    if not text.strip():
        raise DcoError("empty dac bench log")
    check_log(text)
    out = {}
    for m in _IMEAS.finditer(text):
        out[(int(m.group(1)), int(m.group(2)))] = float(m.group(4))
    return out


def dac_figures(cur, band=20):
    """Figures of the DAC from {(band, fine): current}: needs fine 0 and 255 of every band and
    fine 0..255 of `band`.

    lsb_ua          fine LSB of `band`: (I(band,255) - I(band,0)) / 255
    coarse_lsb_min, coarse_lsb_max   coarse step I(b+1,0) - I(b,0) in that LSB, over all bands
    boundary_lsb_min, boundary_lsb_max   the same over the unary-binary boundaries b = 8k-1 -> 8k
                    (u[k] on, cb 7 -> 0), k = 1..7
    dnl_max_lsb     largest |fine step / LSB - 1| in `band`
    nonmono_coarse  count of bands whose fine 0 current is not above the band below
    nonmono_fine    count of fine steps of `band` that do not rise
    """
    for b in range(NBANDS):
        for fine in (0, FINE_MAX):
            if (b, fine) not in cur:
                raise DcoError(f"dac point band {b} fine {fine} missing")
    for fine in range(FINE_MAX + 1):
        if (band, fine) not in cur:
            raise DcoError(f"dac point band {band} fine {fine} missing")
    lsb = (cur[(band, FINE_MAX)] - cur[(band, 0)]) / FINE_MAX
    if not lsb > 0:
        raise DcoError(f"band {band}: fine full scale is not positive")
    steps = [(cur[(b + 1, 0)] - cur[(b, 0)]) / lsb for b in range(NBANDS - 1)]
    boundary = [steps[b] for b in range(7, NBANDS - 1, 8)]
    fsteps = [(cur[(band, f + 1)] - cur[(band, f)]) / lsb for f in range(FINE_MAX)]
    return {
        "lsb_ua": lsb * 1e6,
        "coarse_lsb_min": min(steps),
        "coarse_lsb_max": max(steps),
        "boundary_lsb_min": min(boundary),
        "boundary_lsb_max": max(boundary),
        "dnl_max_lsb": max(abs(x - 1) for x in fsteps),
        "nonmono_coarse": sum(1 for x in steps if x <= 0),
        "nonmono_fine": sum(1 for x in fsteps if x <= 0),
        "i_min_ua": cur[(0, 0)] * 1e6,
        "i_max_ua": cur[(NBANDS - 1, FINE_MAX)] * 1e6,
    }


# ---------------------------------------------------------------- running


def header_vdd(text):
    """The supply from the header's `.param vdd=...`."""
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)
    if not m:
        raise DcoError("the header sets no .param vdd")
    return float(m.group(1))


def _setup(header_path, netlist_path, workdir):
    """(header text, vdd, bench body) after checking the inputs; makes the run folder."""
    header_path, netlist_path, workdir = Path(header_path), Path(netlist_path), Path(workdir)
    for p in (header_path, netlist_path):
        if not p.is_file():
            raise DcoError(f"{p} is not a file")
    body = write_body()
    if not BENCH.is_file() or BENCH.read_text() != body:
        raise DcoError(f"{BENCH} is missing or stale: run python3 model/dco.py --write-bench")
    header = header_path.read_text()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    return header, header_vdd(header), body


def simulate(header_path, netlist_path, workdir, est, plan, bounds=None, settle_tol=SETTLE_TOL,
             profiles=None):
    """Run every run of `plan` in turn: (curves, rows, points). Each run after the first is sized
    with the scale its predecessor measured at its last code (the run's first). profiles: a list
    that gets (band, fine, source, [(t since the code step, period / measured mean - 1), ...])
    of every window (exploration)."""
    header, vdd, body = _setup(header_path, netlist_path, workdir)
    netlist_path, workdir = Path(netlist_path), Path(workdir)
    def spice(stem, title, text_below):
        deck, log, data = workdir / f"{stem}.sp", workdir / f"{stem}.log", workdir / f"{stem}.dat"
        for p in (log, data):
            if p.exists():
                p.unlink()
        deck.write_text(f"* bamtune dco tuning bench, {title}\n" + header + "\n"
                        + f'.include "{netlist_path.resolve()}"\n' + body + text_below(data.name))
        with open(log, "w") as fh:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=fh,
                                  stderr=subprocess.STDOUT, text=True)
        if done.returncode != 0:
            raise DcoError(f"ngspice exited {done.returncode}; see {log}")
        if not data.is_file():
            raise DcoError(f"{title} wrote no waveform; see {log}")
        return log.read_text(errors="replace"), data

    # Each run's operating point starts from its seed: the same deck up to its first time steps,
    # whose operating point may come from ngspice's fallback (at ff -40 C dynamic gmin stepping
    # fails, true gmin stepping completes). The run itself must then converge without one
    # (check_log), which also verifies the seed's solution. A seed from the run before (another
    # code) was not enough: ff -40 C, run 2 ("Design failures").
    scale, curves, rows, points, nodeset = None, [], [], 0, None
    for k, run_codes in enumerate(plan):
        h, wins = windows(run_codes, est, scale, bounds)
        text, data = spice(f"dco_seed{k:02d}", f"seed of run {k} (its operating point)",
                           lambda name: run_part(h, wins, name, None, SEED_STOP))
        # the cascoded DAC at ff -40 C: every fallback failed from nothing at band 9 (run 3), and
        # true gmin stepping completed from the run before's solution; at band 12 (run 4) that
        # failed too, and source stepping completed with gmin 1e-10 in the seed alone (design
        # failures, entry 73). The run keeps the default gmin and must converge with no fallback.
        retries = [] if nodeset is None else [("b", "from the run before's operating point", nodeset, "")]
        retries.append(("c", "with gmin 1e-10", None, ".options gmin=1e-10\n"))
        for suffix, how, start, extra in [(None, "", None, "")] + retries:
            if suffix is not None:
                data.unlink()
                text, data = spice(f"dco_seed{k:02d}{suffix}", f"seed of run {k} {how}",
                                   lambda name: extra + run_part(h, wins, name, start, SEED_STOP))
            try:
                check_seed_log(text)
                break
            except DcoError:
                if suffix == retries[-1][0]:
                    raise
        data.unlink()
        nodeset = initial_solution(text)
        text, data = spice(f"dco_run{k:02d}", f"run {k} of {len(plan)}",
                           lambda name: run_part(h, wins, name, nodeset))
        check_log(text)
        t, ring, ls0 = read_waves(data.read_text(errors="replace"), wins[-1][4])
        got = measure_run(t, ring, ls0, vdd, wins, h, settle_tol)
        if profiles is not None:
            edges = {"ring": rising(t, ring, 0.0), "ls0": rising(t, ls0, vdd / 2)}
            for (band, fine, t0, tm, t1), g in zip(wins, got):
                profiles.append((band, fine, g[3], settle_profile(edges[g[3]], t0, tm, t1)))
        data.unlink()                              # waveforms stay out of the run folder's record
        points += len(t)
        curves.append({(b, f): hz for b, f, hz, _, _ in got})
        rows += [(k, b, f, hz, src, dev, 1 / (hz * h)) for b, f, hz, src, dev in got]
        last = got[-1]
        scale = last[2] / est(last[0], last[1])    # the next run starts at this run's last code
    return curves, rows, points


def settle_profile(edges, t0, tm, t1):
    """[(end of the period - t0, period / mean of the measured periods - 1), ...] of every whole
    period in [t0, t1]: a window's settling after its code step."""
    inside = [e for e in edges if t0 <= e <= t1]
    meas = [e for e in inside if e >= tm]
    if len(meas) < 2:
        raise DcoError(f"window at {t0:.6e} s: fewer than two edges after its settling")
    mean = (meas[-1] - meas[0]) / (len(meas) - 1)
    return [(b - t0, (b - a) / mean - 1) for a, b in zip(inside, inside[1:])]


def measure(header_path, netlist_path, workdir, corner, temp):
    est = Estimate(corner, temp)

    plan = runs(est)
    curves, rows, points = simulate(header_path, netlist_path, workdir, est, plan)
    result = figures(curves)
    result.update({
        "ls0_dead_codes": sum(1 for r in rows if r[4] != "ls0"),
        "settle_worst_pct": max(abs(r[5]) for r in rows) * 100,
        "steps_min": min(r[6] for r in rows),
        "runs": len(plan),
        "points": points,
        "curve": rows,
    })
    return result


EXPLORE_BOUNDS = (0.8, 1.3, 0.9, 1.12, 10)   # exploration: wide bounds, 10 cycles of settling


def explore(header_path, netlist_path, workdir, corner, temp):
    """Exploration for the frequency table: fine 0 and 255 of every band in F_EST_BANDS, wide
    bounds, long settling, the settling check off. Returns (row, rows, profiles): row the
    measured F_EST entry (MHz, F_EST_BANDS' order), rows and profiles as simulate() gives them."""
    est = Estimate(corner, temp)
    bands = sorted({b for b in F_EST_BANDS if not isinstance(b, tuple)})
    groups = [[(b, 0), (b, FINE_MAX)] for b in bands]
    plan = runs(est, groups, EXPLORE_BOUNDS)
    profiles = []
    curves, rows, points = simulate(header_path, netlist_path, workdir, est, plan, EXPLORE_BOUNDS,
                                    None, profiles)
    got = {}
    for c in curves:
        got.update(c)
    row = tuple(got[b if isinstance(b, tuple) else (b, 0)] / 1e6 for b in F_EST_BANDS)
    return row, rows, profiles


def corner_header(corner, temp, vdd):
    """Kit models for a corner: process tt/ss/ff; ss with res and cap high, ff with both low."""
    rc = {"tt": ("nom", "nom", "res_typical__cap_typical"),
          "ss": ("high", "high", "res_high__cap_high"),
          "ff": ("low", "low", "res_low__cap_low")}
    if corner not in rc:
        raise DcoError(f"corner {corner!r}: tt, ss or ff")
    res, cap, rescap = rc[corner]
    c = COMBINED
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for f in (f"continuous/parameters_fet_{corner}.spice", f"continuous/parameters_res_{res}.spice",
              f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
              "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
              f"corners/{corner}.spice", f"corners/{corner}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"):
        lines.append(f'.include "{c / f}"')
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


def cells_netlist():
    """The analog/ cells that dco needs, concatenated, without their .include lines."""
    out = []
    for cell in CELLS:
        for line in (ROOT / "analog" / f"{cell}.sp").read_text().splitlines():
            if not line.lower().startswith(".include"):
                out.append(line)
    return "\n".join(out) + "\n"


FIGURES = ("fmin_mhz", "fmax_mhz", "overlap_pct", "coarse_step_min_lsb", "coarse_step_max_lsb",
           "coarse_step_600_lsb", "boundary_step_min_lsb", "boundary_step_max_lsb", "k_hz_per_lsb",
           "band_600", "nonmono_bands", "nonmono_fine", "ls0_dead_codes", "settle_worst_pct",
           "steps_min", "runs", "points")


def cli_cells(ring=None):
    """The design CLI's netlist: analog/'s cells, behind another ring's netlist where one is given."""
    if ring is None:
        return cells_netlist()
    if not Path(ring).is_file():
        raise DcoError(f"{ring} is not a file")
    # ngspice keeps a subcircuit's first definition, so this ring stands and analog/'s is ignored
    return f'.include "{Path(ring).resolve()}"\n' + cells_netlist()


def write_curve(path, rows):
    with open(path, "w") as fh:
        fh.write("# run band fine f_hz source settle_dev steps_a_period\n")
        for k, b, fine, f, src, dev, steps in rows:
            fh.write(f"{k} {b} {fine} {f:.9e} {src} {dev:+.3e} {steps:.1f}\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--vdd", type=float, default=1.8)
    ap.add_argument("--out", default="build/dco_tt")
    ap.add_argument("--write-bench", action="store_true", help="regenerate benches/dco.sp and stop")
    ap.add_argument("--explore", action="store_true",
                    help="measure this corner's F_EST row (and settling profiles) and stop")
    ap.add_argument("--dac-log", help="print the figures of a dac bench log (benches/dac.sp) and stop")
    ap.add_argument("--ring", help="the ring's netlist to simulate ahead of analog/'s (the drawn ring, "
                    "extracted: build/extracted/ring.spice from `signoff extract signoff/ring.toml ring`)")
    a = ap.parse_args(argv)
    if a.write_bench:
        BENCH.write_text(write_body())
        return 0
    if a.dac_log:
        r = dac_figures(parse_dac_log(Path(a.dac_log).read_text(errors="replace")))
        for k, v in r.items():
            print(f"{k} = {v:.6g}")
        return 0
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "header.sp").write_text(corner_header(a.corner, a.temp, a.vdd))
    (out / "cells.sp").write_text(cli_cells(a.ring))
    if a.explore:
        row, rows, profiles = explore(out / "header.sp", out / "cells.sp", out, a.corner, a.temp)
        print(f"({a.corner!r}, {a.temp:g}): ({', '.join(f'{x:.1f}' for x in row)}),")
        write_curve(out / "curve.txt", rows)
        with open(out / "settle.txt", "w") as fh:
            fh.write("# band fine source then (ns after the code step, period error %) a period\n")
            for band, fine, src, prof in profiles:
                fh.write(f"{band} {fine} {src} " + " ".join(f"{t * 1e9:.2f}:{e * 100:+.3f}" for t, e in prof) + "\n")
        return 0
    r = measure(out / "header.sp", out / "cells.sp", out, a.corner, a.temp)
    for k in FIGURES:
        print(f"{k} = {r[k]:.6g}")
    write_curve(out / "curve.txt", r["curve"])
    return 0


if __name__ == "__main__":
    sys.exit(main())

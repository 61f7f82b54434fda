"""The dco tuning bench: tuning curves of bamtune's oscillator on transistors.

The bench steps the dco's 18 code lines (u[6:0], cb[2:0], fine[7:0]; band b gives u[k] = (k < b >> 3)
and cb = b & 7) through every band's fine 0 and fine 255 (and a few fine points near 600 MHz),
holding each code for a window: settling cycles, then whole ls0 periods that are measured.

Runs. The 132 codes are split into runs of neighbouring bands whose frequencies lie within
RUN_SPAN of each other (at this corner and temperature), and each run is its own ngspice transient
from the DC operating point at its first code, with the ring kicked by an .ic on the dco's own net
p0 (v(xdut.p0)): a log that says an .ic was ignored or names a non-existent node fails the run
(design review R9). Each run's largest time step gives at least STEPS_A_PERIOD steps a period at the
fastest frequency that run can reach (architecture: 50 a cycle for frequency; a 60 ps step pulled
the ring onto whole numbers of steps, docs/failures.md entry 30), and the bench checks it against
every frequency it measures. A run ends with the first code of the next run, so that each band's
coarse step and overlap (b, 0), (b, 255), (b + 1, 0) come from one run: two runs start from two
operating points, and vbp (the DAC's filtered gate, 7.5 us) carries each run's start kick.

Windows. Every window's length comes from a lower bound of the frequency at this corner and
temperature (F_EST, measured, times SLOW, scaled by what the runs before measured), and its time
step from an upper bound (times FAST): SETTLE cycles for the code step, then MEAS_CYCLES + 1 cycles
of which every whole ls0 period is measured. A window is settled when the two periods just before the
measured ones are within SETTLE_TOL of their mean, beyond the measured periods' own spread (the
readout's scatter: at the lowest bands a sharp edge in a period of 50 steps reads up to 0.7 % off
a period); settling runs at about 0.3 a cycle, so the measured ones are within a third of that.
The bench fails a window that is not settled.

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

and raises DcoError on any failure: an ngspice error or abort, an ignored .ic or a non-existent node,
a missing, short or garbled waveform, a window with too few ring cycles, an unsettled window, fewer
than STEPS_A_PERIOD steps a period, a fine range that does not rise, 600 MHz outside the range.

CLI, for design work: python3 model/dco.py --corner tt --temp 125 --vdd 1.8 --out build/dco_tt125
builds its own header and netlist (analog/ cells that dco needs) and prints `name = value`.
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
CELLS = ("bias", "dac", "ring", "lvlshift", "dco")     # analog/ files that dco needs, children first

NBANDS, FINE_MAX, COARSE_LSB = 64, 255, 160
N_UNARY, N_BINARY, N_FINE = 7, 3, 8     # the dac's code lines: u[6:0], cb[2:0], fine[7:0]
F_TARGET = 600e6

# ---------------------------------------------------------------- schedule

# Extra fine points in the bands near 600 MHz at tt, inside their band's pair (monotonic order).
EXTRA_FINE = {20: (64, 128, 192), 21: (128,)}

STEPS_A_PERIOD = 50      # architecture: trap, 50 time steps a cycle for frequency
MEAS_CYCLES = 2          # whole ls0 periods measured a window, at least (0.3 ps rms an edge at
                         # 50 steps a period: 0.1 ps on a 1.67 ns period, 60 ppm)
SETTLE_TAU = 1.6e-9      # s: a code step's frequency error decays with vring's time constant, about
                         # 1.35 ns in time at any band (tt 27 C, 600 MHz: 0.3 a cycle; tt 125 C,
                         # 1.1 GHz: 0.5 a cycle; below 100 MHz within the first cycle)
SETTLE_LEFT = 4e-4       # what may be left of a code step's error when the measured cycles start
SETTLE_START = 0.1       # the error to settle from the operating point (the kick: +9.6 % at 1.1 GHz)
SETTLE_MIN = 3           # cycles at least after any code step (the check reads the two before)
SETTLE_BOUNDARY = 1      # one more where a unary unit turns on (b = 8k): its drain swings (39 -> 40
                         # at tt: 1.2 %, 0.64, 0.17, 0.05, 0.013 % a cycle)
SETTLE_TOL = 2e-3        # the period before the measured ones within 0.2 % of their mean
LS_TOL = 0.01            # ls0 follows the ring: same frequency within 1 %
SLOW, FAST = 0.92, 1.08  # bounds of the frequency about the estimate, for windows and steps:
SLOW_NEXT, FAST_NEXT = 0.96, 1.04   # the first run's, and the later runs' (scaled by the code that
                         # the run before measured last, their first)
RUN_POINTS = 500         # time points that a run's load and operating point cost (about 3 s)
MAX_RUN_BANDS = 24       # longest run the split considers
STEP_GRID = 0.1e-12      # a run's largest step is rounded down to this
EDGE = 50e-12            # PWL edge of a code line, into its 2 kohm source resistance
SPICE_OPTIONS = ".options method=trap klu reltol=3e-3 minbreak=1e-15 rshunt=1e10"
# reltol 3e-3: the loop's (docs/failures.md 28, 30); band 30 at tt ran 1671.02 ps against 1671.03
# at 1e-3 (33 ps step) in 24 % less time. minbreak 1 fs: without it a run stopped at a code
# edge with "timestep too small" (2.5e-23 s), its time within an ulp of the breakpoint.
# KLU: 8.1 ms a time point against 8.7 (ngspice's own sparse solver), 2 kohm drivers.
# rshunt 10 Gohm from every node: at ff, -40 C ngspice's dynamic gmin stepping failed on the
# operating point (nodes held by off-state leakage alone) and with it completes; 0.1 nA at 1 V
# against a 80 nA fine LSB (on vbp, 8 uV through the 100 kohm filter: 0.01 % of the current).

# Estimated ls0 frequency (MHz) at fine 0 of these bands and at (63, 255), from tuning runs of
# this bench's schematic dco (20 ps step; bands 0-12 at -40 C over 50 ns windows, 40 ps).
F_EST_BANDS = (0, 1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 40, 48, 56, 63, (63, 255))
F_EST = {
    ("tt", -40): (40.2, 53.4, 66.6, 80.1, 93.5, 120.3, 147.1, 200.9, 253.8, 357.1, 457.0, 551.5, 641.0, 723.3, 793.7, 809.4),
    ("tt", 125): (118.5, 151.5, 177.3, 204.1, 230.9, 282.0, 329.7, 418.4, 499.0, 643.8, 771.9, 882.4, 983.9, 1075.3, 1148.4, 1164.9),
    ("ss", -40): (33.1, 43.7, 54.3, 64.9, 75.6, 97.0, 118.3, 161.0, 204.1, 287.4, 369.0, 447.4, 523.6, 594.2, 653.0, 666.7),
    ("ss", 125): (93.5, 119.6, 141.6, 164.5, 186.6, 228.8, 268.8, 343.2, 411.5, 536.5, 643.4, 742.1, 830.3, 912.4, 976.9, 990.1),
    ("ff", -40): (52.8, 70.7, 88.8, 106.9, 125.0, 161.4, 197.6, 268.9, 338.4, 470.8, 594.1, 711.7, 818.2, 919.1, 1001.8, 1018.7),
    ("ff", 125): (153.8, 192.3, 229.4, 263.9, 298.5, 362.3, 421.1, 530.8, 628.4, 800.7, 949.9, 1079.1, 1194.9, 1297.6, 1378.7, 1396.2),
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
    the step's relative frequency error, by the estimate, to fall to SETTLE_LEFT at SETTLE_TAU,
    in cycles of `code` (a fine step up is 3.8 % at 600 MHz and 40 % at band 1)."""
    step = SETTLE_START if prev is None else abs(est(*code) / est(*prev) - 1)
    t = SETTLE_TAU * math.log(max(step, SETTLE_LEFT) / SETTLE_LEFT)
    n = max(SETTLE_MIN, math.ceil(t * est(*code)))
    if prev is not None and code[0] != prev[0] and code[0] % 8 == 0:
        n += SETTLE_BOUNDARY
    return n


def run_points(run_codes, est, scale=None):
    """Time points a run costs: its length over its largest step, plus RUN_POINTS."""
    h, wins = windows(run_codes, est, scale)
    return wins[-1][4] / h + RUN_POINTS


def runs(est):
    """The codes split into runs: [[code, ...], ...], est(band, fine) -> Hz.

    A run takes whole bands and ends with the next run's first code (the overlap). Of all such
    splits, the one with the fewest time points (run_points): a long run spends points on its
    slow codes at the step of its fast ones, a short one on its start."""
    by_band = {}
    for c in codes():
        by_band.setdefault(c[0], []).append(c)

    def run_of(a, b):                     # bands a .. b-1, and (b, 0) unless b is the end
        return sum((by_band[x] for x in range(a, b)), []) + ([(b, 0)] if b < NBANDS else [])

    best = {0: (0.0, [])}                 # first band not yet in a run -> (points, runs)
    for b in range(1, NBANDS + 1):
        options = []
        for a in range(max(0, b - MAX_RUN_BANDS), b):
            run = run_of(a, b)
            options.append((best[a][0] + run_points(run, est, None if a == 0 else 1.0), best[a][1] + [run]))
        best[b] = min(options, key=lambda o: o[0])
    return best[NBANDS][1]


def windows(run_codes, est, scale=None):
    """(h_max, [(band, fine, t_start, t_meas, t_end), ...]) for one run, times in seconds on a
    1 ps grid. est(band, fine) -> Hz; scale: the measured over the estimated frequency of the
    run's first code, from the run before (None for the first run: wider bounds)."""
    slow, fast = (SLOW, FAST) if scale is None else (SLOW_NEXT, FAST_NEXT)
    scale = 1.0 if scale is None else scale
    f_fast = max(est(*c) for c in run_codes) * scale * fast
    h = math.floor(1.0 / (STEPS_A_PERIOD * f_fast) / STEP_GRID) * STEP_GRID
    out, t, prev = [], 0, None
    for code in run_codes:
        period = 1e12 / (est(*code) * scale * slow)          # ps, at the slow bound
        settle = int(math.ceil(settle_cycles(prev, code, est) * period))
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


def write_body():
    """Text of benches/dco.sp: the bench's fixed part (the code sources and .tran are each run's)."""
    lines = code_lines()
    ls = " ".join(f"ls{k}" for k in range(12))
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
        f"Xdut vdd vss en {' '.join(lines)} {ls} lsc0 dco",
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
    o.append("* lsc0, shifter 0's copy for the ADC clock: the outbuf's first gate and its wire")
    o.append("Clc lsc0 vss 12f")
    o += [".ic v(xdut.p0)=0", SPICE_OPTIONS, ".save " + " ".join(WAVES)]
    return "\n".join(o) + "\n"


def run_part(h, wins, data_name):
    """Text below the body for one run: code sources, window table, .tran and the waveform write."""
    o = ["* run: band fine t_start t_meas t_end (ps)"]
    for band, fine, t0, tm, t1 in wins:
        o.append(f"*W {band} {fine} {t0 * 1e12:.0f} {tm * 1e12:.0f} {t1 * 1e12:.0f}")
    for line in code_lines():
        levels = [code_bits(band, fine)[line] for band, fine, _, _, _ in wins]
        pw = _pwl(levels, wins)
        o.append(f"Vp{line} p{line} 0 " + pw[0])
        o += pw[1:]
    o += [
        f".tran 10p {wins[-1][4] * 1e12:.0f}p 0 {h * 1e12:.1f}p",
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


def measure_run(t, ring, ls0, vdd, wins, h):
    """[(band, fine, f_hz, source, settle_dev)] of one run; source "ls0", or "ring" where ls0
    did not follow. Raises on a failed window (see window_frequency), an unsettled one, or fewer
    than STEPS_A_PERIOD steps a period."""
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
        if abs(dev) > SETTLE_TOL + spread:
            raise DcoError(f"window {name}: not settled: the period before the measured ones is "
                           f"{dev * 100:+.3f} % off their mean (limit {SETTLE_TOL * 100:.2f} % and "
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


def measure(header_path, netlist_path, workdir, corner, temp):
    header_path, netlist_path, workdir = Path(header_path), Path(netlist_path), Path(workdir)
    for p in (header_path, netlist_path):
        if not p.is_file():
            raise DcoError(f"{p} is not a file")
    body = write_body()
    if not BENCH.is_file() or BENCH.read_text() != body:
        raise DcoError(f"{BENCH} is missing or stale: run python3 model/dco.py --write-bench")
    header = header_path.read_text()
    vdd = header_vdd(header)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    def est(band, fine):
        return f_est(corner, temp, band, fine)

    plan = runs(est)
    scale, curves, rows, points = None, [], [], 0
    for k, run_codes in enumerate(plan):
        h, wins = windows(run_codes, est, scale)
        stem = f"dco_run{k:02d}"
        deck, log, data = workdir / f"{stem}.sp", workdir / f"{stem}.log", workdir / f"{stem}.dat"
        for p in (log, data):
            if p.exists():
                p.unlink()
        deck.write_text(f"* bamtune dco tuning bench, run {k} of {len(plan)}\n" + header + "\n"
                        + f'.include "{netlist_path.resolve()}"\n' + body + run_part(h, wins, data.name))
        with open(log, "w") as fh:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=fh,
                                  stderr=subprocess.STDOUT, text=True)
        text = log.read_text(errors="replace")
        if done.returncode != 0:
            raise DcoError(f"ngspice exited {done.returncode}; see {log}")
        check_log(text)
        if not data.is_file():
            raise DcoError(f"run {k} wrote no waveform; see {log}")
        t, ring, ls0 = read_waves(data.read_text(errors="replace"), wins[-1][4])
        got = measure_run(t, ring, ls0, vdd, wins, h)
        data.unlink()                              # waveforms stay out of the run folder's record
        points += len(t)
        curves.append({(b, f): hz for b, f, hz, _, _ in got})
        rows += [(k, b, f, hz, src, dev, 1 / (hz * h)) for b, f, hz, src, dev in got]
        last = got[-1]
        scale = last[2] / est(last[0], last[1])    # the next run starts at this run's last code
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
    ap.add_argument("--dac-log", help="print the figures of a dac bench log (benches/dac.sp) and stop")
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
    (out / "cells.sp").write_text(cells_netlist())
    r = measure(out / "header.sp", out / "cells.sp", out, a.corner, a.temp)
    for k in FIGURES:
        print(f"{k} = {r[k]:.6g}")
    write_curve(out / "curve.txt", r["curve"])
    return 0


if __name__ == "__main__":
    sys.exit(main())

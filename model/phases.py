#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# phases: spacing of the latches' boundaries, 400 and 600 MHz
# ---------------------------------------------------------------------------------------------
"""The phases bench: spacing of the phase converter's twelve decision boundaries on transistors,
with and without mismatch.

signoff runs it as a command bench (python3 model/phases.py), once for each corner and sample, with
SIGNOFF_HEADER (kit models, .temp, .param vdd; with samples, MC_MM_SWITCH=1 and .option seed=N),
SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR, SIGNOFF_CORNER, _TEMP and _SEED. It prints only
"name = number" lines on stdout; every deck and log stays in SIGNOFF_DIR.

The circuit is benches/phases.sp: the dco level (bias, DAC, ring with couplers, twelve level
shifters) with every sampled line loaded by the real phase converter and its route, and every
second output by its real gates. One ngspice session in pipe mode (Session): one parse of the
netlist, so one draw of the mismatch, for all six transients, each from the operating point at
its codes (the code sources are altered between them, never reparsed):

  find     for each target (400 and 600 MHz) its start word (START_WORDS, else the tuning bench's
           curve at this corner) and that word -+ FIND_DW in the same band, at 50 steps a cycle;
           ls0's whole periods after FIND_SETTLE, before the reference's first falling edge, give
           the two frequencies, the local gain, and one correction step gives the run's word (a
           gain far from the curve's, a band boundary that steps back or jumps, asks for up to
           FIND_MAX transients, each correcting from the last two);
  spacing  each word, at most T/200 a time step; from ls0's SETTLE_EDGES-th rising edge the whole
           periods of one reference period (WINDOW: the latches' clock high and low once each).
           ls0's rising crossings at vdd/2 give the frequency reached (f400_mhz, f600_mhz: the run
           fails when it is more than F_TOL off). Each line ls[k] drives one isolating stage in
           pc (pc_iso), whose inverted output bl[k] is latch k's inn and latch k+6's inp: latch k
           decides on bl[k+6] against bl[k] (LATCH_PAIRS), so its boundaries are where
           bl[k+6] - bl[k] crosses zero: rising, boundary k; falling, boundary k+6
           (measure.pair_crossings). Their spacing is err400_pct, err600_pct
           (measure.rms_spacing_pct, % of a phase step). The same of the lines' own pairs, where
           ls[k] - ls[k+6] crosses zero, is ls_pair_err400_pct, ls_pair_err600_pct; of the lines'
           own rising crossings at vdd/2, line_err400_pct, line_err600_pct. At each boundary a pair
           stands on one side of vdd/2 between the rising node's crossing and the falling node's
           (measure.same_side_windows); the largest such window over the window's periods and the
           six pairs is window400_ps, window600_ps for the lines (the shifters' budget) and
           latch_window400_ps, latch_window600_ps for the latches' inputs. The shares: the ring's
           own spacing (ring_err*_pct), the shifters' delay spread (ls_delay_sd*_ps), and the
           stages' (iso_err*_pct: the rms of each boundary's spacing error at bl less at ls;
           iso_fall_sd*_ps, iso_rise_sd*_ps: the spread of the stages' delays by output edge). The
           pair readings add no transient: they read what the spacing transient records, nothing
           inside the level shifters.

Mismatch is the kit's (MC_MM_SWITCH, drawn per device from the header's seed); a run with no seed
(signoff sim ... --samples 0) must carry MC_MM_SWITCH=0 and gives the systematic spacing under the
same figure names. Any failed simulation, measurement or check exits non-zero.
"""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import cpu  # noqa: E402  (the core-minute account)
import dco  # noqa: E402  (the tuning curve's estimate and the code lines)
import measure  # noqa: E402  (crossings and the spacing)
import run  # noqa: E402  (the loop bench's helpers: codes, kit cells, ngspice)

BODY = ROOT / "benches" / "phases.sp"
FREF = 50e6
TARGETS = (("400", 400e6), ("600", 600e6))
F_TOL = 0.03                  # the frequency reached within 3 % of the target
FIND_STEPS = 50               # the architecture: 50 steps a cycle for frequency
SPACE_STEPS = 200             # and 200 for spacing (never cut)
FIND_DW = 40                  # the second find word lies at least this far from the first
FIND_FAST = 1.25              # the first find transient's step is sized for a ring this much faster
                              # than the target (mismatch moved the start word's frequency by -8 to +6 %)
FIND_SLOW = 0.7               # and its window for one this much slower
FIND_GAIN = (0.4, 2.5)        # a measured gain outside these shares of the curve's (a band boundary that
                              # steps back or jumps under mismatch) asks for another find transient
FIND_MAX = 4                  # find transients a target at most
FIND_EXTRA_FAST = 1.6         # the step of those beyond the second, sized for a ring this much faster than
                              # the target (tt sample 9: 535 MHz at the word corrected for 400)
FIND_SETTLE = 3e-9            # s from the operating point before a find window's measured periods
FIND_PERIODS = 1              # whole ls0 periods measured a find window (noiseless, and no reference
                              # edge in it)
SETTLE_EDGES = 3              # the spacing window starts at ls0's third rising edge from the kick (at
                              # tt the first cycle after the kick is 1.2-7 % rms apart, the next within
                              # 0.02 % of the settled figure)
WINDOW = 1 / FREF             # the spacing window: the whole periods of one reference period (8 at
                              # 400 MHz, 12 at 600); the latches' inputs load the lines differently
                              # while their clock is high and while it is low
PERIOD_MARGIN = 0.97          # the spacing transient lasts long enough for a frequency 3 % below the
                              # target (the latches' clock moves it by up to 0.8 % from the find's)
STEP_MARGIN = 1.05            # the time step is sized for a frequency this much above the word's
SPICE_OPTIONS = ".options method=trap klu reltol=3e-3"
LINES = [f"ls{k}" for k in range(12)]
PAIRS = [(k, k + 6) for k in range(6)]   # latch k decides ls[k] > ls[k+6], latch k+6 the same pair the
                                         # other way, each through the lines' isolating stages (analog/pc.sp)
LINE_PAIRS = [(f"ls{k}", f"ls{j}") for k, j in PAIRS]                 # the lines' own pair crossings
PAIR_REACH = 0.25             # a boundary and the lines' vdd/2 crossings read with it lie within this
                              # share of a period of the edge they belong to
RING = ["p0", "n1", "p2", "n3", "p4", "n5", "n0", "p1", "n2", "p3", "n4", "p5"]   # ls[k]'s input (analog/dco.sp)
LATCH_INPUTS = [f"xpc.bl{k}" for k in range(12)]   # pc_iso k's output: latch k's inn, latch k+6's inp (analog/pc.sp)
LATCH_PAIRS = [(LATCH_INPUTS[j], LATCH_INPUTS[k]) for k, j in PAIRS]   # latch k decides on bl[k+6] up through bl[k]
SPACE_VECTORS = [*(f"v({n})" for n in LINES), "v(fref)", *(f"v(xdut.{n})" for n in RING), "v(xdut.vring)",
                 *(f"v({n})" for n in LATCH_INPUTS)]
# Start words at the rows' corners, from this bench's mismatch-off runs with the current-mirror
# level shifters (doc/dco.md, "Phase spacing"): the tuning bench's curve, interpolated between its
# temperature ends, puts tt 27 C about 9 % low with these loads and ss 125 C about 2 % high.
START_WORDS = {("tt", 27.0): {400e6: 2054, 600e6: 3566}, ("ss", 125.0): {400e6: 1637, 600e6: 3145}}


class PhasesError(RuntimeError):
    """The bench failed: no figure may be taken from it."""


# ---------------------------------------------------------------- words and codes
def start_word(corner, temp, f_hz):
    """The start word of a target: this bench's own tuning points at the rows' corners (START_WORDS),
    elsewhere the word whose frequency on the tuning bench's curve (model/dco.py) is nearest f_hz."""
    if (corner, temp) in START_WORDS and f_hz in START_WORDS[(corner, temp)]:
        return START_WORDS[(corner, temp)][f_hz]
    words = range(48, 63 * 160 + 208)
    return min(words, key=lambda w: abs(dco.f_est(corner, temp, *run.reset_codes(w)) - f_hz))


def word_bits(word):
    """{code line: 0/1} of a tuning word, by the logic's band and fine split (run.reset_codes)."""
    return dco.code_bits(*run.reset_codes(word))


def curve_gain(corner, temp, word, f0):
    """The tuning curve's local gain at word (model/dco.py's estimate), scaled to the measured f0, Hz/LSB."""
    lo, hi = (dco.f_est(corner, temp, *run.reset_codes(w)) for w in (word - 80, word + 80))
    return f0 * np.log(hi / lo) / 160


def second_word(word, f0, f_target, gain):
    """The second find word: the target by the curve's gain, at least FIND_DW from the first."""
    step = (f_target - f0) / gain
    if abs(step) < FIND_DW:
        step = FIND_DW if step >= 0 else -FIND_DW
    new = int(round(word + step))
    if not 48 <= new < 63 * 160 + 208:
        raise PhasesError(f"the second find word {new} is outside the tuning range ({f0 / 1e6:.1f} MHz at word {word})")
    return new


def plausible_gain(a, b, curve):
    """The gain between find points a and b, (word, Hz), lies within FIND_GAIN of the curve's."""
    gain = (b[1] - a[1]) / (b[0] - a[0])
    return FIND_GAIN[0] * curve <= gain <= FIND_GAIN[1] * curve


def corrected_word(w0, f0, w1, f1, f_target):
    """One correction step from the second find word by the measured local gain (f1 - f0) / (w1 - w0)."""
    gain = (f1 - f0) / (w1 - w0)
    if not np.isfinite(gain) or gain <= 0:
        raise PhasesError(f"the local gain between words {w0} and {w1} is {gain} Hz/LSB: the frequency does not rise")
    new = int(round(w1 + (f_target - f1) / gain))
    if not 48 <= new < 63 * 160 + 208:
        raise PhasesError(f"the corrected word {new} is outside the tuning range")
    return new


# ---------------------------------------------------------------- decks
def deck_head(header, netlist, kit):
    return [f'.include "{header}"', f'.include "{netlist}"',
            f'.include "{ROOT / "analog/dco.sp"}"', f'.include "{ROOT / "analog/pc.sp"}"',
            f'.include "{ROOT / "analog/edge_det.sp"}"', f'.include "{ROOT / "analog/counter.sp"}"',
            f'.include "{ROOT / "analog/outbuf.sp"}"', f'.include "{kit}"', BODY.read_text()]


def find_end(f_hz):
    """The find transient's length: FIND_SETTLE and FIND_PERIODS + 1 periods of a ring FIND_SLOW of the
    target (at 400 MHz 10.1 ns, before the reference's first falling edge at 12 ns)."""
    return FIND_SETTLE + (FIND_PERIODS + 1) / (FIND_SLOW * f_hz)


def code_sources(word, vdd):
    """The code lines' sources at a word, each through 2 kohm (a register's output resistance)."""
    lines = []
    for name, bit in word_bits(word).items():
        lines += [f"Vc_{name} pc_{name} 0 {bit * vdd:g}", f"Rc_{name} pc_{name} {name} 2k"]
    return lines


def alter_codes(word, vdd):
    """The commands that set the code sources to a word (no reparse: the run keeps its mismatch)."""
    return [f"alter vc_{name} dc={bit * vdd:g}" for name, bit in word_bits(word).items()]


def bench_deck(folder, header, netlist, kit, word, vdd):
    """The bench's one deck: header, cells, levels, body, the code sources at a first word, options."""
    lines = ["* bamtune phases bench (model/phases.py): analyses come through ngspice's pipe",
             *deck_head(header, netlist, kit), *code_sources(word, vdd), SPICE_OPTIONS, ".end"]
    deck = folder / "phases.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def find_commands(label, index, word, f_hz, fast, vdd):
    """A transient of ls0 alone at a word from its operating point, at most 1/(fast f_hz)/50 a step;
    its record find<label>_<index>.dat."""
    step = 1 / (fast * f_hz) / FIND_STEPS
    return [*alter_codes(word, vdd), "save v(ls0)", f"tran 10p {find_end(f_hz):.5e} 0 {step:.4e}",
            f"wrdata find{label}_{index}.dat v(ls0)", "destroy all"]


def window_periods(f_target):
    """Whole periods in the spacing window: one reference period's."""
    return int(round(f_target * WINDOW))


def space_commands(label, word, f_target, f_pred, vdd):
    """The spacing transient at a word from its operating point, at most T/200 a step (T of the
    find's predicted frequency f_pred, STEP_MARGIN above it), long enough for SETTLE_EDGES and the
    window's periods at PERIOD_MARGIN below f_pred; its record space<label>.dat holds every sampled
    line, the reference, the ring's nodes and vring."""
    vecs = " ".join(SPACE_VECTORS)
    step = 1 / (STEP_MARGIN * f_pred) / SPACE_STEPS
    # one period more than the edges need: ls0's first rise after the operating point can come
    # almost a period late (ss sample 2 of the 488162f CI run had one edge too few)
    t_end = (SETTLE_EDGES + window_periods(f_target) + 1) / (PERIOD_MARGIN * f_pred)
    return [*alter_codes(word, vdd), f"save {vecs}", f"tran 10p {t_end:.5e} 0 {step:.4e}",
            f"wrdata space{label}.dat {vecs}", "destroy all"]


PIPE_FAULTS = ("no such command", "unknown parameter", "no such device", "could not find", "syntax error", "cannot")


class Session:
    """ngspice in pipe mode on the bench's deck: one parse, so one draw of the kit's mismatch, for
    every analysis of the run (a reset or a second deck would parse the netlist again). Each batch
    of commands ends with an echoed mark; every line goes to the log, and a batch whose output holds
    an error fails the bench."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        env = dict(os.environ, OMP_NUM_THREADS="1")
        self.proc = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=deck.parent, env=env, text=True, bufsize=1,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.batches, self.times, self.start = 0, [], time.monotonic()
        self.do("set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12")

    def do(self, *commands):
        self.batches += 1
        mark = f"phases_batch_{self.batches}_done"
        self.proc.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
        self.proc.stdin.flush()
        text = []
        for line in self.proc.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            text.append(line)
        else:
            self.close()
            raise PhasesError(f"ngspice ended inside batch {self.batches}; see {self.log.name}")
        self.times.append(time.monotonic() - self.start)
        bad = batch_faults("".join(text))
        if bad:
            self.close()
            raise PhasesError(f"ngspice failed in batch {self.batches}: {bad[:2]}; see {self.log.name}")

    def close(self):
        if self.proc.poll() is None:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.log.write(self.proc.stdout.read())
        code = self.proc.wait()
        self.log.close()
        return code


def batch_faults(text):
    """The lines of a batch's output that void the run: run.log_faults' and the pipe's own errors."""
    bad = run.log_faults(text)
    bad += [line.strip() for line in text.split("\n")
            if any(word in line.lower() for word in PIPE_FAULTS) and line.strip() not in bad]
    return bad


# ---------------------------------------------------------------- figures
def window_frequency(t, v, vdd, t0, t1, periods):
    """Mean frequency of the whole ls0 periods in [t0, t1]; at least `periods` of them."""
    e = measure.crossings(t, v, vdd / 2, "rise")
    e = e[(e >= t0) & (e <= t1)]
    if e.size < periods + 1:
        raise PhasesError(f"{e.size} ls0 rising edges in [{t0 * 1e9:.2f}, {t1 * 1e9:.2f}] ns: fewer than "
                          f"{periods} whole periods (the ring does not run or ls0 does not follow)")
    return (e.size - 1) / (e[-1] - e[0])


def find_frequency(wave, vdd, f_hz):
    """ls0's frequency in a find record: whole periods after FIND_SETTLE, at least FIND_STEPS points each."""
    t, v = wave["time"], wave["v(ls0)"]
    f = window_frequency(t, v, vdd, FIND_SETTLE, find_end(f_hz), FIND_PERIODS)
    inside = np.count_nonzero(t >= FIND_SETTLE)
    if inside * (1 / f) / (t[-1] - FIND_SETTLE) < FIND_STEPS:
        raise PhasesError(f"fewer than {FIND_STEPS} time points a period in a find record at {f / 1e6:.1f} MHz")
    return f


def spacing_figures(wave, vdd, f_target):
    """Frequency reached, spacing error (% of T/12, rms) and each line's spacing error over the
    window: from ls0's SETTLE_EDGES-th rising edge, the whole periods of one reference period.

    Every line's rising crossings at vdd/2; the period is ls0's mean over the window; the record
    must hold the window, reach within F_TOL of the target and hold at least SPACE_STEPS time points
    a period inside the window."""
    t = wave["time"]
    e0 = measure.crossings(t, wave["v(ls0)"], vdd / 2, "rise")
    n = window_periods(f_target)
    if e0.size < SETTLE_EDGES + n:
        raise PhasesError(f"{e0.size} ls0 rising edges in the spacing record, fewer than the window's "
                          f"{SETTLE_EDGES + n}: the ring does not run or the record is short")
    e0 = e0[SETTLE_EDGES - 1: SETTLE_EDGES + n]
    t0, t1 = e0[0], e0[-1]
    period = (t1 - t0) / n
    check_frequency(f"{f_target / 1e6:.0f}", 1 / period, f_target)
    steps = np.count_nonzero((t >= t0) & (t <= t1)) / n
    if steps < SPACE_STEPS:
        raise PhasesError(f"{steps:.0f} time points a period in the spacing window, fewer than {SPACE_STEPS}")
    edges = [e0]
    for name in LINES[1:]:
        e = measure.crossings(t, wave[f"v({name})"], vdd / 2, "rise")
        edges.append(e[(e > t0) & (e < t1 + 0.99 * period)])
    err = measure.rms_spacing_pct(edges, period)
    return {"f_hz": 1 / period, "err_pct": err, "steps": steps, "line_err_pct": line_errors(edges, period),
            "window_ns": (t0 * 1e9, t1 * 1e9), "edges": edges, "period": period}


def pair_figures(wave, vdd, fig, pairs=LINE_PAIRS):
    """The boundaries of a set of pairs over the spacing window of spacing_figures (fig): their
    spacing error (% of T/12, rms), each boundary's spacing error, and the same-side windows.

    pairs[k] = (up, down): boundary k is where up - down crosses zero rising, boundary k+6 where it
    crosses falling (measure.pair_crossings). LINE_PAIRS reads the lines' own pairs, ls[k] against
    ls[k+6]; LATCH_PAIRS the latches' inputs, bl[k+6] against bl[k], whose crossings are the latches'
    real boundaries. Boundary 0's crossings are the ones nearest ls0's rising edges of the window,
    each within PAIR_REACH of a period; the others are taken as the lines' edges are. At each
    boundary of the window's whole periods the pair's same-side window (measure.same_side_windows:
    the falling node's vdd/2 crossing less the rising node's, positive with both above) is read; its
    largest magnitude over the window and the six pairs is window_ps."""
    missing = [name for pair in pairs for name in pair if f"v({name})" not in wave]
    if missing:
        raise PhasesError(f"the spacing record lacks {', '.join(missing)}: no pair crossing can be read")
    if len(pairs) != 6:
        raise PhasesError(f"{len(pairs)} pairs given, not six")
    t, period, e0 = wave["time"], fig["period"], fig["edges"][0]
    reach = PAIR_REACH * period
    bounds = [None] * 12
    for k, (up, down) in enumerate(pairs):
        bounds[k], bounds[k + 6] = measure.pair_crossings(t, wave[f"v({up})"], wave[f"v({down})"])
    near = bounds[0][np.argmin(np.abs(bounds[0][None, :] - e0[:, None]), axis=1)]
    if np.any(np.abs(near - e0) > reach) or np.unique(near).size != near.size:
        raise PhasesError(f"boundary 0 ({pairs[0][0]} - {pairs[0][1]} rising through zero) does not follow "
                          f"ls0's rising edges within {PAIR_REACH:g} of a period")
    edges = [near] + [b[(b > near[0]) & (b < near[-1] + 0.99 * period)] for b in bounds[1:]]
    err = measure.rms_spacing_pct(edges, period)
    inside = [e[e < near[-1]] for e in edges]
    windows = []
    for k, (up, down) in enumerate(pairs):
        a, b = wave[f"v({up})"], wave[f"v({down})"]
        windows.append((measure.same_side_windows(t, a, b, vdd / 2, inside[k], reach),
                        measure.same_side_windows(t, b, a, vdd / 2, inside[k + 6], reach)))
    worst, pair, at = measure.worst_window([np.concatenate(w) for w in windows])
    return {"pair_err_pct": err, "pair_line_err_pct": line_errors(edges, period), "windows": windows,
            "window_ps": worst * 1e12, "window_pair": pair, "pair_edges": edges}


def latch_figures(wave, vdd, fig, lines):
    """The latches' real boundaries (LATCH_PAIRS: bl[k+6] against bl[k]) and the isolating stages'
    own share, beside the lines' pair figures of pair_figures (lines).

    Returned under latch_*: the boundaries' spacing error (err400_pct, err600_pct), each boundary's
    spacing error, the same-side windows and their largest. iso_err_pct is the rms over the twelve
    of each boundary's spacing error at the latches less the same at the lines' pairs: what the
    stages add, by their mismatch and by the edges' slopes they give the pair. Each stage's delays
    (ls[k]'s rising vdd/2 crossing to bl[k]'s falling one, and ls[k]'s falling to bl[k]'s rising),
    averaged over the window, and their spreads over the twelve (iso_fall_sd_ps, iso_rise_sd_ps,
    by the output's edge) are the stages' mismatch, with the latches' kick on their outputs in the
    cycles that hold a clock edge (0.4-1.3 ps of spread with mismatch off); a delay outside
    (0, PAIR_REACH T) fails."""
    latch = pair_figures(wave, vdd, fig, LATCH_PAIRS)
    t, period = wave["time"], fig["period"]
    iso = latch["pair_line_err_pct"] - lines["pair_line_err_pct"]
    delays = {"fall": [], "rise": []}
    for k in range(12):
        line, out = wave[f"v(ls{k})"], wave[f"v({LATCH_INPUTS[k]})"]
        rises = fig["edges"][k]
        falls = measure.crossings(t, line, vdd / 2, "fall")
        falls = falls[(falls > rises[0]) & (falls < rises[-1])]
        for edge, starts, after in (("fall", rises, "fall"), ("rise", falls, "rise")):
            o = measure.crossings(t, out, vdd / 2, after)
            i = np.searchsorted(o, starts)
            if starts.size == 0 or np.any(i >= o.size):
                raise PhasesError(f"{LATCH_INPUTS[k]} has no {after} after some of ls{k}'s edges in the window")
            d = o[i] - starts
            if np.any(d <= 0) or np.any(d > PAIR_REACH * period):
                raise PhasesError(f"{LATCH_INPUTS[k]}'s {after} edges do not follow ls{k}'s within "
                                  f"{PAIR_REACH:g} of a period")
            delays[edge].append(float(np.mean(d)))
    fall, rise = np.array(delays["fall"]), np.array(delays["rise"])
    return {"latch_err_pct": latch["pair_err_pct"], "latch_line_err_pct": latch["pair_line_err_pct"],
            "latch_windows": latch["windows"], "latch_window_ps": latch["window_ps"],
            "latch_window_pair": latch["window_pair"], "latch_edges": latch["pair_edges"],
            "iso_err_pct": float(np.sqrt(np.mean(iso**2))), "iso_line_err_pct": iso,
            "iso_fall_ps": fall * 1e12, "iso_rise_ps": rise * 1e12,
            "iso_fall_sd_ps": float(np.std(fall)) * 1e12, "iso_rise_sd_ps": float(np.std(rise)) * 1e12}


def ring_figures(wave, window_ns, period, ls_edges):
    """The ring's own spacing and the level shifters' delays over the spacing window.

    The ring's nodes in the order of the lines they drive (RING) cross vring/2 (vring's mean over
    the window) rising; their rms spacing error (% of T/12) is the ring's share; each shifter's
    delay is its line's rising crossing less its input's, averaged over the window, and its spread
    (standard deviation over the twelve, ps) is the shifters' share (B3's budgets)."""
    t = wave["time"]
    t0, t1 = (x * 1e-9 for x in window_ns)
    inside = (t >= t0) & (t <= t1)
    level = 0.5 * float(np.mean(wave["v(xdut.vring)"][inside]))
    ring = [measure.crossings(t, wave[f"v(xdut.{n})"], level, "rise") for n in RING]
    n = int(round((t1 - t0) / period))
    edges = [ring[0][ring[0] > t0 - period][: n + 1]]
    if edges[0].size < n + 1:
        raise PhasesError(f"{edges[0].size} rising edges of the ring's p0 in the spacing window, fewer than {n + 1}")
    edges += [e[(e > edges[0][0]) & (e < edges[0][-1] + 0.99 * period)] for e in ring[1:]]
    ring_err = measure.rms_spacing_pct(edges, period)
    delays = []
    for k in range(12):
        out = ls_edges[k]
        before = ring[k][np.searchsorted(ring[k], out) - 1]
        d = out - before
        if np.any(d <= 0) or np.any(d > period):
            raise PhasesError(f"ls{k}'s edges do not follow its input {RING[k]} within a period")
        delays.append(float(np.mean(d)))
    delays = np.array(delays)
    return {"ring_err_pct": ring_err, "ls_delay_ps": delays * 1e12, "ls_delay_sd_ps": float(np.std(delays)) * 1e12}


def sampled_phase(wave, vdd, t0, t1):
    """ls0's phase (cycles after its last rise) at each reference rising edge in [t0, t1]."""
    t = wave["time"]
    e0 = measure.crossings(t, wave["v(ls0)"], vdd / 2, "rise")
    tref = measure.crossings(t, wave["v(fref)"], vdd / 2, "rise")
    tref = tref[(tref > max(t0, e0[0])) & (tref < min(t1, e0[-1]))]
    return [] if not tref.size else list(measure.cycle_phases(tref, e0) % 1)


def window_span(w):
    """Signed windows (s) as 'least..largest' in ps, by value."""
    return f"{np.min(w) * 1e12:+.1f}..{np.max(w) * 1e12:+.1f}"


def line_errors(edges, period):
    """Each adjacent spacing's mean error (ls[k] to ls[k+1], ls11 to the next ls0), % of T/12."""
    e0 = edges[0]
    last = min(e[-1] for e in edges[1:])
    e0 = e0[: np.searchsorted(e0, last, side="right")]
    cyc = e0[:-1]
    times = [cyc] + [e[np.searchsorted(e, cyc, side="left")] for e in edges[1:]] + [e0[1:]]
    spacing = np.diff(np.array(times), axis=0).mean(axis=1)
    return 100 * (spacing / (np.mean(np.diff(e0)) / 12) - 1)


def check_frequency(label, f_hz, f_target):
    """The frequency reached must lie within F_TOL of the target."""
    off = abs(f_hz / f_target - 1)
    if not off <= F_TOL:
        raise PhasesError(f"the {label} MHz run reached {f_hz / 1e6:.2f} MHz, {100 * off:.1f} % off "
                          f"(limit {100 * F_TOL:.0f} %)")


def mismatch_state(header_text, seed):
    """1 with mismatch drawn (a seed, MC_MM_SWITCH=1 and the seed in the header), 0 without."""
    switch = re.findall(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", header_text, re.M | re.I)
    if len(switch) != 1 or switch[0] not in ("0", "1"):
        raise PhasesError(f"the header sets MC_MM_SWITCH {switch or 'nowhere'}: cannot tell whether mismatch is drawn")
    on = switch[0] == "1"
    if bool(seed) != on:
        raise PhasesError(f"seed {seed or 'none'} with MC_MM_SWITCH={switch[0]}: a sample must draw mismatch, "
                          f"a run with no seed must not")
    if on and not re.search(rf"^\s*\.options?\b.*\bseed\s*=\s*{re.escape(seed)}\b", header_text, re.M | re.I):
        raise PhasesError(f"the header does not seed ngspice with {seed}")
    return int(on)


# the printed figures: (name, key in a target's figures); err* are the rows (the latches' boundaries)
PRINTED = [("f{}_mhz", "f_hz"), ("word{}", None), ("err{}_pct", "latch_err_pct"),
           ("ls_pair_err{}_pct", "pair_err_pct"), ("line_err{}_pct", "err_pct"), ("window{}_ps", "window_ps"),
           ("latch_window{}_ps", "latch_window_ps"), ("ring_err{}_pct", "ring_err_pct"),
           ("ls_delay_sd{}_ps", "ls_delay_sd_ps"), ("iso_err{}_pct", "iso_err_pct"),
           ("iso_fall_sd{}_ps", "iso_fall_sd_ps"), ("iso_rise_sd{}_ps", "iso_rise_sd_ps")]


def printed(figures, words):
    """The bench's "name = number" figures in order: each of PRINTED for each target of words
    [(label, word, f_hz)], from figures[label]; frequencies in MHz."""
    out = []
    for name, key in PRINTED:
        for label, word, _ in words:
            value = word if key is None else figures[label][key]
            out.append((name.format(label), value / 1e6 if key == "f_hz" else value))
    return out


# ---------------------------------------------------------------- the bench
def bench():
    header, netlist, folder = run.env_path("SIGNOFF_HEADER"), run.env_path("SIGNOFF_NETLIST"), run.workdir()
    corner, temp, seed = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP"), os.environ.get("SIGNOFF_SEED", "")
    if not corner or not temp:
        raise PhasesError("SIGNOFF_CORNER and SIGNOFF_TEMP are not set; run under signoff")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise PhasesError("SIGNOFF_VDD is not set; run under signoff")
    mismatch = mismatch_state(Path(header).read_text(), seed)
    kit = run.kit_cells(folder / "kit_cells.sp")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    starts = [(label, start_word(corner, float(temp), f_hz), f_hz) for label, f_hz in TARGETS]
    session = Session(bench_deck(folder, header, netlist, kit, starts[0][1], vdd), folder / "phases.log")
    found = []
    for label, w0, f_hz in starts:
        points = []

        def measure_at(word):
            fast = (FIND_FAST, STEP_MARGIN)[len(points)] if len(points) < 2 else FIND_EXTRA_FAST
            session.do(*find_commands(label, len(points), word, f_hz, fast, vdd))
            wave = measure.read_wrdata(folder / f"find{label}_{len(points)}.dat", ["v(ls0)"])
            points.append((word, find_frequency(wave, vdd, f_hz)))

        measure_at(w0)
        curve = curve_gain(corner, float(temp), w0, points[0][1])
        measure_at(second_word(w0, points[0][1], f_hz, curve))
        word = corrected_word(*points[-2], *points[-1], f_hz)
        while not plausible_gain(points[-2], points[-1], curve) and len(points) < FIND_MAX:
            measure_at(word)
            word = corrected_word(*points[-2], *points[-1], f_hz)
        if not plausible_gain(points[-2], points[-1], curve):
            raise PhasesError(f"the frequency does not follow the word near {f_hz / 1e6:.0f} MHz: find points "
                              + ", ".join(f"{w}: {f / 1e6:.2f} MHz" for w, f in points))
        found.append((label, word, f_hz, *points[0], *points[-1]))
    for label, word, f_hz, *_ in found:
        session.do(*space_commands(label, word, f_hz, f_hz, vdd))
    if session.close() != 0:
        raise PhasesError(f"ngspice exited non-zero; see {folder / 'phases.log'}")
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures, report = {}, []
    words = [(label, word, f_hz) for label, word, f_hz, *_ in found]
    for label, word, f_hz, w0, f0, w1, f1 in found:
        wave = measure.read_wrdata(folder / f"space{label}.dat", SPACE_VECTORS)
        fig = spacing_figures(wave, vdd, f_hz)
        fig.update(ring_figures(wave, fig["window_ns"], fig["period"], fig["edges"]))
        fig.update(pair_figures(wave, vdd, fig))
        fig.update(latch_figures(wave, vdd, fig, fig))
        figures[label] = fig
        phase = sampled_phase(wave, vdd, *(x * 1e-9 for x in fig["window_ns"]))
        report.append(f"{label} MHz: word {word} (find: {f0 / 1e6:.2f} MHz at word {w0}, last {f1 / 1e6:.2f} at {w1}), "
                      f"{fig['f_hz'] / 1e6:.3f} MHz, window {fig['window_ns'][0]:.2f}-"
                      f"{fig['window_ns'][1]:.2f} ns, {fig['steps']:.0f} points a period, ls0's phase at fref rising "
                      + " ".join(f"{x:.3f}" for x in phase) + f", err {fig['err_pct']:.3f} %; "
                      "spacing errors ls[k]->ls[k+1] (%): " + " ".join(f"{x:+.2f}" for x in fig["line_err_pct"])
                      + f"; ring alone {fig['ring_err_pct']:.3f} %; shifter delays (ps): "
                      + " ".join(f"{x:.1f}" for x in fig["ls_delay_ps"]) + f", sd {fig['ls_delay_sd_ps']:.2f} ps")
        windows = "; ".join(f"ls{k}/ls{j} {window_span(fig['windows'][k][0])} and {window_span(fig['windows'][k][1])}"
                            for k, j in PAIRS)
        worst = "ls{}/ls{}".format(*PAIRS[fig["window_pair"]])
        report.append(f"{label} MHz, the lines' pairs (crossings of ls[k] - ls[k+6]): err {fig['pair_err_pct']:.3f} % "
                      f"(lines' rising crossings {fig['err_pct']:.3f} %); spacing errors boundary k->k+1 (%): "
                      + " ".join(f"{x:+.2f}" for x in fig["pair_line_err_pct"])
                      + "; same-side windows (ps, + both above, - both below vdd/2), least..largest at boundary "
                      f"k and k+6: {windows}; largest {fig['window_ps']:.1f} ps (pair {worst})")
        windows = "; ".join(f"bl{j}/bl{k} {window_span(fig['latch_windows'][k][0])} and "
                            f"{window_span(fig['latch_windows'][k][1])}" for k, j in PAIRS)
        worst = "bl{1}/bl{0}".format(*PAIRS[fig["latch_window_pair"]])
        report.append(f"{label} MHz, latches' boundaries (crossings of bl[k+6] - bl[k], the stages' outputs): err "
                      f"{fig['latch_err_pct']:.3f} %; spacing errors boundary k->k+1 (%): "
                      + " ".join(f"{x:+.2f}" for x in fig["latch_line_err_pct"])
                      + "; the stages' share of each (%): " + " ".join(f"{x:+.2f}" for x in fig["iso_line_err_pct"])
                      + f", rms {fig['iso_err_pct']:.3f} %; stage delays (ps), output falling: "
                      + " ".join(f"{x:.1f}" for x in fig["iso_fall_ps"]) + f", sd {fig['iso_fall_sd_ps']:.2f} ps; "
                      "output rising: " + " ".join(f"{x:.1f}" for x in fig["iso_rise_ps"])
                      + f", sd {fig['iso_rise_sd_ps']:.2f} ps; same-side windows (ps) at boundary k and k+6: {windows}; "
                      f"largest {fig['latch_window_ps']:.1f} ps (pair {worst})")
    report.append("ngspice: wall s at the end of each batch (load, find 400, find 600, spacing 400, spacing 600) "
                  + " ".join(f"{x:.1f}" for x in session.times) + f"; cpu s {kids.ru_utime + kids.ru_stime:.1f}")
    (folder / "phases.txt").write_text("\n".join(report) + "\n")
    run.say("mismatch", mismatch)
    for name, value in printed(figures, words):
        run.say(name, value)
    for label, _, f_hz in words:
        check_frequency(label, figures[label]["f_hz"], f_hz)


def main():
    try:
        bench()
    except (PhasesError, run.BenchError, dco.DcoError, ValueError) as failure:
        print(f"bench phases failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        code = main()
    finally:
        cpu.report()          # the run's core-minutes, whether it passed or failed
    sys.exit(code)

#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# phases: phase spacing of the twelve sampled lines at 400 and 600 MHz
# ---------------------------------------------------------------------------------------------
"""The phases bench: spacing of the twelve sampled lines on transistors, with and without mismatch.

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
           the two frequencies, the local gain, and one correction step gives the run's word;
  spacing  each word, at most T/200 a time step; from ls0's SETTLE_EDGES-th rising edge the whole
           periods of one reference period (WINDOW: the latches' clock high and low once each),
           whose rising crossings at vdd/2 give the frequency reached (f400_mhz, f600_mhz: the run fails when it is more than
           F_TOL off) and the spacing (err400_pct, err600_pct: measure.rms_spacing_pct).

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

import dco  # noqa: E402  (the tuning curve's estimate and the code lines)
import measure  # noqa: E402  (crossings and the spacing)
import run  # noqa: E402  (the loop bench's helpers: codes, kit cells, ngspice)

BODY = ROOT / "benches" / "phases.sp"
FREF = 50e6
TARGETS = (("400", 400e6), ("600", 600e6))
F_TOL = 0.03                  # the frequency reached within 3 % of the target
FIND_STEPS = 50               # the architecture: 50 steps a cycle for frequency
SPACE_STEPS = 200             # and 200 for spacing (never cut)
FIND_DW = 80                  # the second find word of each target: half a band from the first
FIND_SETTLE = 3e-9            # s from the operating point before a find window's measured periods
FIND_PERIODS = 1              # whole ls0 periods measured a find window (noiseless, and no reference
                              # edge in it)
SETTLE_EDGES = 3              # the spacing window starts at ls0's third rising edge from the kick (at
                              # tt the first cycle after the kick is 1.2-7 % rms apart, the next within
                              # 0.02 % of the settled figure)
WINDOW = 1 / FREF             # the spacing window: the whole periods of one reference period (8 at
                              # 400 MHz, 12 at 600); the latches' inputs load the lines differently
                              # while their clock is high and while it is low
PERIOD_MARGIN = 0.99          # the spacing transient lasts long enough for a frequency 1 % below the find's
STEP_MARGIN = 1.05            # the time step is sized for a frequency this much above the word's
SPICE_OPTIONS = ".options method=trap klu reltol=3e-3"
LINES = [f"ls{k}" for k in range(12)]
# Start words at the rows' corners, from this bench's mismatch-off runs (doc/dco.md, "Phase
# spacing"): the tuning bench's curve puts tt 27 C about 10 % high with these loads.
START_WORDS = {("tt", 27.0): {400e6: 2495, 600e6: 4330}, ("ss", 125.0): {400e6: 2095, 600e6: 3980}}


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


def corrected_word(word, f0, f1, dw, f_target):
    """One correction step by the measured local gain (f1 - f0) / dw, from f0 at word (f1 at word + dw)."""
    gain = (f1 - f0) / dw
    if not np.isfinite(gain) or gain <= 0:
        raise PhasesError(f"the local gain at word {word} is {gain} Hz/LSB: the frequency does not rise")
    new = int(round(word + (f_target - f0) / gain))
    if not 48 <= new < 63 * 160 + 208:
        raise PhasesError(f"the corrected word {new} is outside the tuning range")
    return new


# ---------------------------------------------------------------- decks
def deck_head(header, netlist, kit):
    return [f'.include "{header}"', f'.include "{netlist}"',
            f'.include "{ROOT / "analog/dco.sp"}"', f'.include "{ROOT / "analog/pc.sp"}"',
            f'.include "{ROOT / "analog/edge_det.sp"}"', f'.include "{ROOT / "analog/counter.sp"}"',
            f'.include "{ROOT / "analog/outbuf.sp"}"', f'.include "{kit}"', BODY.read_text()]


def find_plan(starts):
    """[(label, word, word2, f_target, t_end)] of the find transients: for each target its start word
    and word2 = word -+ FIND_DW in the same band, each a transient from the operating point."""
    plan = []
    for label, word, f_hz in starts:
        fine = run.reset_codes(word)[1]
        word2 = word + FIND_DW if fine < 128 else word - FIND_DW
        plan.append((label, word, word2, f_hz, FIND_SETTLE + (FIND_PERIODS + 1) / (0.9 * f_hz)))
    return plan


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


def find_commands(row, vdd):
    """Two transients of ls0 alone at 50 steps a cycle: the start word, then word2, each from its
    operating point; their records find<label>_0.dat and find<label>_1.dat."""
    label, word, word2, f_hz, t_end = row
    step = 1 / (STEP_MARGIN * f_hz) / FIND_STEPS
    out = []
    for i, w in enumerate((word, word2)):
        out += [*alter_codes(w, vdd), "save v(ls0)", f"tran 10p {t_end:.5e} 0 {step:.4e}",
                f"wrdata find{label}_{i}.dat v(ls0)", "destroy all"]
    return out


def window_periods(f_target):
    """Whole periods in the spacing window: one reference period's."""
    return int(round(f_target * WINDOW))


def space_commands(label, word, f_target, f_pred, vdd):
    """The spacing transient at a word from its operating point, at most T/200 a step (T of the
    find's predicted frequency f_pred, STEP_MARGIN above it), long enough for SETTLE_EDGES and the
    window's periods at PERIOD_MARGIN below f_pred; its record space<label>.dat holds every sampled
    line and the reference."""
    vecs = " ".join(f"v({n})" for n in [*LINES, "fref"])
    step = 1 / (STEP_MARGIN * f_pred) / SPACE_STEPS
    t_end = (SETTLE_EDGES - 0.5 + window_periods(f_target) + 0.5) / (PERIOD_MARGIN * f_pred)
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


def find_word(waves, vdd, row):
    """(word, f0, gain, f_pred) of one target: one correction step by the local gain of its two find
    records, and the frequency that the gain predicts at the new word."""
    label, word, word2, f_hz, t_end = row
    f0, f1 = (window_frequency(w["time"], w["v(ls0)"], vdd, FIND_SETTLE, t_end, FIND_PERIODS) for w in waves)
    new = corrected_word(word, f0, f1, word2 - word, f_hz)
    gain = (f1 - f0) / (word2 - word)
    return new, f0, gain, f0 + gain * (new - word)


def spacing_figures(wave, vdd, f_target):
    """Frequency reached, spacing error (% of T/12, rms) and each line's spacing error over the
    window: from ls0's SETTLE_EDGES-th rising edge, the whole periods of one reference period.

    Every line's rising crossings at vdd/2; the period is ls0's mean over the window; the record
    must hold the window and at least SPACE_STEPS time points a period inside it."""
    t = wave["time"]
    e0 = measure.crossings(t, wave["v(ls0)"], vdd / 2, "rise")
    n = window_periods(f_target)
    if e0.size < SETTLE_EDGES + n:
        raise PhasesError(f"{e0.size} ls0 rising edges in the spacing record, fewer than the window's "
                          f"{SETTLE_EDGES + n}: the ring does not run or the record is short")
    e0 = e0[SETTLE_EDGES - 1: SETTLE_EDGES + n]
    t0, t1 = e0[0], e0[-1]
    period = (t1 - t0) / n
    steps = np.count_nonzero((t >= t0) & (t <= t1)) / n
    if steps < SPACE_STEPS:
        raise PhasesError(f"{steps:.0f} time points a period in the spacing window, fewer than {SPACE_STEPS}")
    edges = [e0]
    for name in LINES[1:]:
        e = measure.crossings(t, wave[f"v({name})"], vdd / 2, "rise")
        edges.append(e[(e > t0) & (e < t1 + 0.99 * period)])
    err = measure.rms_spacing_pct(edges, period)
    return {"f_hz": 1 / period, "err_pct": err, "steps": steps, "line_err_pct": line_errors(edges, period),
            "window_ns": (t0 * 1e9, t1 * 1e9)}


def sampled_phase(wave, vdd, t0, t1):
    """ls0's phase (cycles after its last rise) at each reference rising edge in [t0, t1]."""
    t = wave["time"]
    e0 = measure.crossings(t, wave["v(ls0)"], vdd / 2, "rise")
    tref = measure.crossings(t, wave["v(fref)"], vdd / 2, "rise")
    tref = tref[(tref > max(t0, e0[0])) & (tref < min(t1, e0[-1]))]
    return [] if not tref.size else list(measure.cycle_phases(tref, e0) % 1)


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
    plan = find_plan([(label, start_word(corner, float(temp), f_hz), f_hz) for label, f_hz in TARGETS])
    session = Session(bench_deck(folder, header, netlist, kit, plan[0][1], vdd), folder / "phases.log")
    found = []
    for row in plan:
        session.do(*find_commands(row, vdd))
        waves = [measure.read_wrdata(folder / f"find{row[0]}_{i}.dat", ["v(ls0)"]) for i in (0, 1)]
        found.append(find_word(waves, vdd, row))
    words = [(row[0], word, row[3]) for row, (word, _, _, _) in zip(plan, found)]
    for (label, word, f_hz), (_, _, _, f_pred) in zip(words, found):
        session.do(*space_commands(label, word, f_hz, f_pred, vdd))
    if session.close() != 0:
        raise PhasesError(f"ngspice exited non-zero; see {folder / 'phases.log'}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures, report = {}, []
    for (label, word, f_hz), (_, f0, gain, f_pred) in zip(words, found):
        wave = measure.read_wrdata(folder / f"space{label}.dat", [f"v({n})" for n in [*LINES, "fref"]])
        fig = spacing_figures(wave, vdd, f_hz)
        figures[label] = fig
        phase = sampled_phase(wave, vdd, *(x * 1e-9 for x in fig["window_ns"]))
        report.append(f"{label} MHz: word {word} (find: {f0 / 1e6:.2f} MHz at its start word, {gain / 1e3:.1f} kHz/LSB, "
                      f"{f_pred / 1e6:.2f} predicted), {fig['f_hz'] / 1e6:.3f} MHz, window {fig['window_ns'][0]:.2f}-"
                      f"{fig['window_ns'][1]:.2f} ns, {fig['steps']:.0f} points a period, ls0's phase at fref rising "
                      + " ".join(f"{x:.3f}" for x in phase) + f", err {fig['err_pct']:.3f} %; "
                      "spacing errors ls[k]->ls[k+1] (%): " + " ".join(f"{x:+.2f}" for x in fig["line_err_pct"]))
    report.append("ngspice: wall s at the end of each batch (load, find 400, find 600, spacing 400, spacing 600) "
                  + " ".join(f"{x:.1f}" for x in session.times) + f"; cpu s {cpu.ru_utime + cpu.ru_stime:.1f}")
    (folder / "phases.txt").write_text("\n".join(report) + "\n")
    run.say("mismatch", mismatch)
    for label, _, _ in words:
        run.say(f"f{label}_mhz", figures[label]["f_hz"] / 1e6)
        run.say(f"word{label}", dict((lab, w) for lab, w, _ in words)[label])
    for label, _, _ in words:
        run.say(f"err{label}_pct", figures[label]["err_pct"])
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
    sys.exit(main())

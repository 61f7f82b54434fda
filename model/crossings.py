#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# crossings: each analog block bench at the corners' crossings, recorded
# ---------------------------------------------------------------------------------------------
"""Each analog block's bench, once, at the crossings that the specification's ranges allow.

Cases (the architecture, "Analog blocks"; the specification's supply 1.71-1.89 V, -40 to 125 C):
    a  ss transistors, resistors and capacitors high (the project's ss corner), 1.71 V, -40 C
    b  ff transistors, resistors and capacitors low (the project's ff corner), 1.71 V, 125 C
    c  ff transistors, resistors and capacitors high, 1.71 V, 125 C
    d  ss transistors, resistors and capacitors low, 1.71 V, -40 C

Each bench in benches/ carries a corner header (.lib ... tt, .param vdd, .temp); a run copies the
deck with that header swapped for the case's kit models, chosen as signoff chooses them for a
[[corner]] with res and cap (continuous parameter files and rescap sections of the kit's combined
models), and the deck's relative includes made absolute. Nothing else of a deck changes, except
the counter's: its deck is the project's counter bench deck as model/counter_bench.py builds it
(benches/counter_check.sp, the cells edge_det and counter from analog/), with the case's header and
ftop, the ring bench's frequency at the dac bench's top-code current at the same case.

Every run is timed and judged: an ngspice error, a failed measure that the bench does not test
itself, a missing figure, or a self-checking bench's FAIL or missing pass line is a failure.
Writes build/crossings/<case>/<block>/ (deck, log, run.json) and the record (doc/crossings.md).
"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
COMBINED = "$PDK_ROOT/sky130A/libs.tech/combined"   # as the benches' own headers write it; ngspice expands it
sys.path.insert(0, str(ROOT / "model"))
import dco  # noqa: E402  (the dac bench's parser and figures)

CASES = {
    "a": {"process": "ss", "res": "high", "cap": "high", "vdd": 1.71, "temp": -40,
          "label": "ss, res and cap high, 1.71 V, -40 C (slow and cold)"},
    "b": {"process": "ff", "res": "low", "cap": "low", "vdd": 1.71, "temp": 125,
          "label": "ff, res and cap low, 1.71 V, 125 C (fast and hot at low supply)"},
    "c": {"process": "ff", "res": "high", "cap": "high", "vdd": 1.71, "temp": 125,
          "label": "ff, res and cap high, 1.71 V, 125 C (passives against the transistors)"},
    "d": {"process": "ss", "res": "low", "cap": "low", "vdd": 1.71, "temp": -40,
          "label": "ss, res and cap low, 1.71 V, -40 C (passives against the transistors)"},
}

# block: bench deck, whether the bench judges itself (pass line, quit 1), runs it needs first
BLOCKS = {
    "dac": {"deck": "dac.sp", "self": None, "after": []},
    "bias": {"deck": "bias.sp", "self": None, "after": []},
    "ring": {"deck": "ring.sp", "self": None, "after": ["dac"]},
    "lvlshift": {"deck": "lvlshift.sp", "self": None, "after": []},
    "edge_det": {"deck": "edge_det.sp", "self": "edge_det_bench", "after": []},
    "counter": {"deck": "counter_check.sp", "self": None, "after": ["dac", "ring"], "cells": ("edge_det", "counter")},
    "sa_latch": {"deck": "sa_latch.sp", "self": "sa_latch_bench", "after": []},
    "outbuf": {"deck": "outbuf.sp", "self": "outbuf_bench", "after": []},
}
# Decks with no kit resistor or capacitor: at case c they are the circuit of case b, at d that of
# a (same transistors, supply and temperature), so c and d are not run again (--repeats runs them)
# and the rows read b's and a's figures. The counter is run at every case: its ftop is the case's.
SAME = {"c": "b", "d": "a"}
REPEATS = ("ring", "lvlshift", "edge_det", "outbuf")
NO_BENCH = {"pc_clkdrv": "no bench of its own: one slice of it clocks each latch of benches/sa_latch.sp",
            "pc_iso": "no bench of its own: the loop bench's aperture deck runs it with its latches on the lines' loads, "
                      "and two copies of it drive the aperture latch of benches/sa_latch.sp"}

RING_MA = (50, 100, 200, 400, 800, 1200)     # ring bench currents (uA, ring = 10 x iref)
RING_REACH = 0.1                             # extrapolation past the ring bench's top current
LS_CASES = ("low", "f600", "top")            # lvlshift bench cases
LS_LOW_RING_UA = 40.0                        # its low case: iref 4 uA into the 160-unit diode, 1600 units to the ring
LS_WINDOW_PS = 20.0                          # the architecture's lvlshift row: same-side window at 600 MHz
LS_F600_TOL = 0.05                           # the bench's f600 case (its current scaled from one run) stands for 600 MHz
COUNTER_CHECK = "counter_check"              # the counter bench's line prefix


class CrossError(RuntimeError):
    """A header, a deck or a log that cannot be used: the run fails. `partial` holds the figures
    that a log did give."""

    def __init__(self, msg, partial=None):
        super().__init__(msg)
        self.partial = partial or {}


# ---------------------------------------------------------------- headers and decks
def corner_header(case):
    """Kit models for a case: the fet, resistor and capacitor parameter files and rescap section."""
    c = CASES[case]
    p, res, cap = c["process"], c["res"], c["cap"]
    if p not in ("tt", "ss", "ff") or res not in ("low", "high", "nom") or cap not in ("low", "high", "nom"):
        raise CrossError(f"case {case}: process {p}, res {res}, cap {cap}")
    if not os.environ.get("PDK_ROOT"):
        raise CrossError("PDK_ROOT is not set: the kit's model files cannot be found")
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    lines = [f"* crossing {case}: {c['label']}",
             ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for f in (f"continuous/parameters_fet_{p}.spice", f"continuous/parameters_res_{res}.spice",
              f"continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
              "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
              f"corners/{p}.spice", f"corners/{p}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"):
        lines.append(f'.include "{COMBINED}/{f}"')
    lines.append(f".temp {c['temp']:g}")
    lines.append(f".param vdd={c['vdd']:g}")
    return "\n".join(lines) + "\n"


_LIB = re.compile(r"^\s*\.lib\s+\S*sky130\.lib\.spice\s+\w+\s*$", re.I)
_VDD = re.compile(r"^\s*\.param\s+vdd\s*=\s*\S+\s*$", re.I)
_TEMP = re.compile(r"^\s*\.temp\s+\S+\s*$", re.I)
_INC = re.compile(r"^(\s*\.include\s+)(\"?)([^\"\s]+)(\"?)\s*$", re.I)


def swap_header(deck, header, bench_dir=BENCHES, params=None):
    """The deck with its corner header (.lib tt, .param vdd, .temp, one each) replaced by `header`,
    relative .include paths made absolute against bench_dir, and `params` (name: value) set on the
    deck's own one-name .param lines. Raises CrossError when the header is not exactly there."""
    lines = deck.splitlines()
    found = {"lib": [], "vdd": [], "temp": []}
    for i, line in enumerate(lines):
        for key, rx in (("lib", _LIB), ("vdd", _VDD), ("temp", _TEMP)):
            if rx.match(line):
                found[key].append(i)
    for key, idx in found.items():
        if len(idx) != 1:
            raise CrossError(f"the deck's corner header has {len(idx)} '{key}' lines, expected one")
    drop = {found["vdd"][0], found["temp"][0]}
    out, seen = [], set()
    for i, line in enumerate(lines):
        if i == found["lib"][0]:
            out.extend(header.rstrip("\n").splitlines())
            continue
        if i in drop:
            continue
        m = _INC.match(line)
        if m and not (m.group(3).startswith("/") or m.group(3).startswith("$")):
            line = f'{m.group(1)}"{(Path(bench_dir) / m.group(3)).resolve()}"'
        for name, value in (params or {}).items():
            if re.match(rf"^\s*\.param\s+{name}\s*=\s*\S+\s*$", line, re.I):
                line = f".param {name}={value:g}"
                seen.add(name)
        out.append(line)
    missing = set(params or {}) - seen
    if missing:
        raise CrossError(f"the deck has no one-name .param line for {', '.join(sorted(missing))}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- logs
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_PAIR = re.compile(rf"\b([A-Za-z_]\w*)\s*=\s*({_NUM})(?![\w.])")
_ERR = re.compile(r"^\s*Error\b(?!: measure)|\bfatal\b|timestep too small|aborted|doAnalyses|"
                  r"not available or has zero length|\bno such vector\b|\bunknown\b.*\b(model|subckt|node)\b|"
                  r"could not find|cannot open|can't open", re.I)
_MEASFAIL = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\s.*\bfailed!?\s*$", re.I)


def scan_log(text):
    """(errors, failed measures) of an ngspice log: lines of ngspice errors, names of failed meas."""
    errors, meas = [], []
    for line in text.splitlines():
        if _ERR.search(line):
            errors.append(line.strip())
        m = _MEASFAIL.match(line)
        if m:
            meas.append(m.group(1))
    return errors, meas


def pairs(text):
    """Every 'name = number' the log prints, last value of each name (ngspice print, meas, echo)."""
    out = {}
    for line in text.splitlines():
        if _MEASFAIL.match(line) or line.lstrip().startswith(("Error", "Warning")):
            continue
        for m in _PAIR.finditer(line):
            out[m.group(1)] = float(m.group(2))
    return out


def need(fig, names, block):
    got = {n: fig[n] for n in names if n in fig}
    miss = [n for n in names if n not in fig]
    if miss:
        raise CrossError(f"{block} log lacks {', '.join(miss)}", got)
    return got


def parse_bias(text):
    return need(pairs(text), ("vbp_end", "i_off_ua", "i_dac_ua", "t_start_ns", "t_bypass_ns", "p_bias_mw"), "bias")


def parse_ring(text):
    names = [f"{k}_{c}_{i}u{s}" for i in RING_MA for c in ("z", "c") for k, s in (("f", "_mhz"), ("vr", ""))]
    return need(pairs(text), names, "ring")


def strict_values(text, names, block):
    """{name: value} of the log's 'name = value' lines for `names`, the last of each; a value that
    is not a number fails (CrossError), where pairs() would pass over it."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if m and m.group(1) in names:
            try:
                value = float(m.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise CrossError(f"{block} log: unparsed value in '{line.strip()}'", out)
            out[m.group(1)] = value
    return out


LS_ALWAYS = (["vr_low", "ls_hi_low", "ls_lo_low", "p_ls_low_mw", "sw_low", "window_ps"]
             + [f"{k}_{c}{s}" for c in ("f600", "top") for k, s in
                (("f", "_mhz"), ("vr", ""), ("ls_hi", ""), ("ls_lo", ""), ("tdr", ""), ("tdf", ""),
                 ("win", "_ps"), ("p_ls", "_mw"))])
LS_LOW_TIMING = ("f_low_mhz", "tdr_low", "tdf_low", "win_low_ps")


def parse_lvlshift(text):
    """The lvlshift bench's figures. The low case's timing is printed only where ls0 switched rail
    to rail there (sw_low = 1): it must be there then and absent otherwise; sw_low is 0 or 1, and
    window_ps is the f600 case's window."""
    vals = strict_values(text, set(LS_ALWAYS) | set(LS_LOW_TIMING), "lvlshift")
    fig = need(vals, LS_ALWAYS, "lvlshift")
    sw = fig["sw_low"]
    if sw not in (0.0, 1.0):
        raise CrossError(f"lvlshift log: sw_low = {sw:g}, neither 0 nor 1", fig)
    if sw == 1.0:
        fig.update(need(vals, LS_LOW_TIMING, "lvlshift (ls0 switched at the low current)"))
    else:
        extra = [n for n in LS_LOW_TIMING if n in vals]
        if extra:
            raise CrossError(f"lvlshift log has {', '.join(extra)} though ls0 held at the low current", fig)
    if fig["window_ps"] != fig["win_f600_ps"]:
        raise CrossError(f"lvlshift log: window_ps {fig['window_ps']:g} is not win_f600_ps {fig['win_f600_ps']:g}", fig)
    return fig


def parse_edge_det(text):
    return need(pairs(text), ("tcheck_high_cycles", "tcheck_turn_on_f", "refref_delay_min_ps", "refref_delay_max_ps"),
                "edge_det")


_CC_STEP = re.compile(rf"^\s*{COUNTER_CHECK}: f_hz ({_NUM}) cycle (\d+) cnt (\d+) step (-?\d+)\s*$")
_CC_RIP = re.compile(rf"^\s*{COUNTER_CHECK}: f_hz ({_NUM}) refref_delay_ps ({_NUM}) ripple_ps ({_NUM}) "
                     rf"window_ps ({_NUM})\s*$")
_CC_FAIL = re.compile(rf"^\s*{COUNTER_CHECK}: FAIL\b")
_CC_EDGES = re.compile(rf"^\s*{COUNTER_CHECK}: f_hz ({_NUM}) cycle (\d+) rise_ps ")   # read by counter_bench
CC_FIGURES = ("failures", "ftop_mhz", "ripple_top_ps", "window_top_ps")   # model/counter_bench.py's
CC_FREQS = (400, 600)                                                      # MHz, and ftop


def parse_counter(text):
    """The counter bench's figures (benches/counter_check.sp): failures, ftop_mhz, ripple_top_ps,
    window_top_ps; at each frequency (MHz, rounded: 400, 600 and ftop) the count steps seen
    (steps_<f>), refref's delay, the ripple and its window (refref_delay_ps_<f>, ripple_ps_<f>,
    window_ps_<f>), and the capture's setup and hold margins as the counter bench takes them from
    the capture edges (setup_ps_<f>, hold_ps_<f>, model/counter_bench.py); fail_lines, the deck's
    FAIL lines and the margins'. failures counts both. A missing or garbled figure, a FAIL count
    that is not the deck's `failures`, or a frequency without its ripple line or capture edges
    fails."""
    import counter_bench   # imports this module: loaded here, not at the top
    fig = strict_values(text, set(CC_FIGURES), "counter")
    fig = need(fig, CC_FIGURES, "counter")
    steps = {}
    fails = []
    for line in text.splitlines():
        if _CC_FAIL.match(line):
            fails.append(line.strip()[len(COUNTER_CHECK) + 2:])
            continue
        if _CC_EDGES.match(line):
            continue
        m = _CC_STEP.match(line)
        if m:
            steps.setdefault(round(float(m.group(1)) / 1e6), set()).add(int(m.group(4)))
            continue
        m = _CC_RIP.match(line)
        if m:
            f = round(float(m.group(1)) / 1e6)
            fig[f"refref_delay_ps_{f}"] = float(m.group(2))
            fig[f"ripple_ps_{f}"] = float(m.group(3))
            fig[f"window_ps_{f}"] = float(m.group(4))
            continue
        if line.lstrip().startswith(f"{COUNTER_CHECK}:"):
            raise CrossError(f"counter log: unparsed line '{line.strip()}'", fig)
    for f, st in sorted(steps.items()):
        fig[f"steps_{f}"] = "/".join(str(x) for x in sorted(st))
    if len(fails) != fig["failures"]:
        raise CrossError(f"counter log: {len(fails)} FAIL lines against failures = {fig['failures']:g}", fig)
    want = list(CC_FREQS) + [round(fig["ftop_mhz"])]
    lack = [f"{f} MHz" for f in want if f"ripple_ps_{f}" not in fig or f"steps_{f}" not in fig]
    if lack:
        raise CrossError(f"counter log lacks the count or ripple lines at {', '.join(lack)}", fig)
    try:
        margins, more = counter_bench.capture(text, fig["ftop_mhz"])
    except counter_bench.BenchError as e:
        raise CrossError(f"counter log: {e}", fig) from None
    for f, m in margins.items():
        fig[f"setup_ps_{f}"], fig[f"hold_ps_{f}"] = m["setup"], m["hold"]
    fails += [line[len(COUNTER_CHECK) + 2:] for line in more]
    fig["failures"] += len(more)
    if fails:
        fig["fail_lines"] = "; ".join(fails)
    return fig


SA_HYS_MAX_MV = 2.1                          # sa_latch.sp: one or two 1 mV ramp steps (plus 0.04) for a memory under 1 mV


def parse_sa_latch(text):
    # the bench's echo "tres_$r""_ps = ..." prints the name with its two quotes (ngspice-45)
    text = re.sub(r'^(\s*tres_r\d)""(_ps\s*=)', r"\1\2", text, flags=re.M)
    hys = [float(m.group(1)) for m in re.finditer(rf"hysteresis_mv = ({_NUM})", text)]
    try:
        fig = need(pairs(text), ("tres_r1_ps", "tres_r2_ps", "tres_r3_ps", "tres_r4_ps", "trip_up_mean_mv",
                                 "trip_down_mean_mv", "offset_mean_mv", "offset_sigma_mv", "hysteresis_mean_mv",
                                 "hysteresis_max_mv", "aperture_ps", "aperture_ck_ps"), "sa_latch")
    except CrossError as e:
        if hys:
            e.partial["hysteresis_mv_max"] = max(hys)
        raise
    if len(hys) != 16 or abs(max(hys) - fig["hysteresis_max_mv"]) > 1e-3:
        raise CrossError(f"sa_latch log: {len(hys)} latch hysteresis lines (largest "
                         f"{max(hys) if hys else '-'}) against hysteresis_max_mv = {fig['hysteresis_max_mv']:g}", fig)
    fig["hysteresis_mv_max"] = max(hys)
    return fig


def parse_outbuf(text):
    return need(pairs(text), ("outbuf_f_mhz", "outbuf_rise_ps", "outbuf_fall_ps", "outbuf_duty_pct",
                              "outbuf_in_duty_pct", "outbuf_delay_ps", "outbuf_power_mw"), "outbuf")


def parse_dac(text):
    """model/dco.py's dac figures, and the coarse steps in each band's own fine LSB
    (I(b+1, 0) - I(b, 0)) / ((I(b, 255) - I(b, 0)) / 255): own_lsb_min, own_lsb_max."""
    try:
        cur = dco.parse_dac_log(text)
        fig = dco.dac_figures(cur)
    except dco.DcoError as e:
        raise CrossError(f"dac: {e}") from None
    steps = []
    for b in range(dco.NBANDS - 1):
        own = (cur[(b, dco.FINE_MAX)] - cur[(b, 0)]) / dco.FINE_MAX
        if not own > 0:
            raise CrossError(f"dac: band {b}: fine full scale is not positive")
        steps.append((cur[(b + 1, 0)] - cur[(b, 0)]) / own)
    fig["own_lsb_min"], fig["own_lsb_max"] = min(steps), max(steps)
    return fig


PARSERS = {"bias": parse_bias, "dac": parse_dac, "ring": parse_ring, "lvlshift": parse_lvlshift,
           "edge_det": parse_edge_det, "counter": parse_counter, "sa_latch": parse_sa_latch, "outbuf": parse_outbuf}


def read_run(block, text, rc):
    """(figures, failures) of one run's log. Failures: ngspice errors, failed measures of a bench
    that does not test them itself, a self-checking bench's FAIL lines, exit code or missing pass
    line, and a log the parser cannot read."""
    if not text.strip():
        return {}, ["empty log"]
    fails = []
    errors, meas = scan_log(text)
    fails += [f"ngspice: {e}" for e in errors]
    own = BLOCKS[block]["self"]
    if own is None:
        fails += [f"failed measure: {m}" for m in meas]
        if rc != 0:
            fails.append(f"ngspice exited {rc}")
    else:
        fails += [line.strip() for line in text.splitlines() if line.strip().startswith(f"{own}: FAIL")]
        if rc != 0:
            fails.append(f"bench exited {rc}")
        if not re.search(rf"^\s*{own}: pass\s*$", text, re.M):
            fails.append(f"no '{own}: pass' line")
    try:
        fig = PARSERS[block](text)
    except CrossError as e:
        fig = e.partial
        fails.append(str(e))
    counted = {}
    for f in fails:
        counted[f] = counted.get(f, 0) + 1
    return fig, [f if n == 1 else f"{f} (x{n})" for f, n in counted.items()]


# ---------------------------------------------------------------- judging
def interp(xs, ys, x, reach=0.0):
    """Linear interpolation of ys(xs) at x inside [xs[0], xs[-1]], or along the last segment up to
    `reach` (a fraction of xs[-1]) beyond it; None outside."""
    if x is None or len(xs) < 2 or x < xs[0] or x > xs[-1] * (1 + reach):
        return None
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1 or (x1 == xs[-1] and x > x1):
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return None


def judge(block, case, fig, others):
    """Rows of the architecture's budget for this block: (row, figure text, verdict), verdict one of
    'pass', 'miss', 'n/a: reason'. `others` holds the same case's dac figures, whether the bench's
    own checks passed (_self_ok) and the counter's ftop (_ftop)."""
    c = CASES[case]
    rows = []

    def row(name, key, test, spec="{:.4g}"):
        v = fig.get(key)
        if v is None:
            rows.append((name, "-", "miss: no figure"))
        else:
            rows.append((name, spec.format(v), "pass" if test(v) else "miss"))

    def own(name, value):
        rows.append((name, value, "pass" if others.get("_self_ok") else "miss: see the run's failures"))

    if not fig:
        return [("every row", "-", "miss: the run gave no figures")]
    if block == "bias":
        row("starts within 1 us of en: t_start_ns <= 1000", "t_start_ns", lambda v: v <= 1000)
        row("<= 0.3 mW: p_bias_mw", "p_bias_mw", lambda v: v <= 0.3)
        rows.append(("jitter; 30-band step moves vbp < 0.1 mV", "-", "n/a: not this bench's figures"))
    elif block == "dac":
        row("monotonic: non-monotonic coarse steps (every band, fine 0)", "nonmono_coarse", lambda v: v == 0, "{:.0f}")
        row("monotonic in each band: non-monotonic fine steps (band 20)", "nonmono_fine", lambda v: v == 0, "{:.0f}")
        row("fine DNL < 1 LSB (band 20)", "dnl_max_lsb", lambda v: v < 1)
        lo, hi = fig.get("own_lsb_min"), fig.get("own_lsb_max")
        if lo is None or hi is None:
            rows.append(("band 160 +- 8 fine LSB (L3): coarse steps", "-", "miss: no figure"))
        else:
            rows.append(("band 160 +- 8 fine LSB (L3, the dac's construction): coarse steps in each band's own LSB",
                         f"{lo:.2f}-{hi:.2f} (in band 20's LSB {fig['coarse_lsb_min']:.1f}-{fig['coarse_lsb_max']:.1f})",
                         "pass" if 152 <= lo and hi <= 168 else "miss"))
        blo, bhi = fig.get("boundary_lsb_min"), fig.get("boundary_lsb_max")
        rows.append(("unary-binary boundary within 5 LSB sigma",
                     "-" if blo is None else f"steps {blo:.1f}-{bhi:.1f}",
                     "n/a: a sigma needs mismatch, off in these sections"))
        rows.append(("band overlap >= 35 % nominal", "-", "n/a: a tuning-bench figure (frequency)"))
    elif block == "ring":
        starts = all(f"f_{k}_{i}u_mhz" in fig for k in ("z", "c") for i in RING_MA)
        rows.append(("starts from any state: both copies (all-zero, latched) run at every current",
                     "yes" if starts else "no", "pass" if starts else "miss"))
        dac = others.get("dac") or {}
        if c["process"] == "ss":
            imax = dac.get("i_max_ua")
            name = "top code >= 800 MHz at ss: f at the dac bench's top-code current"
            f = ring_at(fig, imax)
            if imax is None or f is None:
                rows.append((name, "-", "miss: no dac or ring figure at this case"))
            else:
                ext = " extrapolated" if imax > RING_MA[-1] else ""
                rows.append((f"{name} ({imax:.0f} uA{ext})", f"{f:.4g}", "pass" if f >= 800 else "miss"))
        else:
            rows.append(("top code >= 800 MHz at ss", "-", "n/a: an ss row"))
        if c["process"] == "ff":
            imin = dac.get("i_min_ua")
            name = "lowest code <= 300 MHz at ff"
            f50 = fig.get(f"f_z_{RING_MA[0]}u_mhz")
            if imin is None or f50 is None:
                rows.append((name, "-", "miss: no dac or ring figure at this case"))
            elif imin <= RING_MA[0]:
                rows.append((f"{name}: f at 50 uA, above the lowest code's {imin:.1f} uA", f"{f50:.4g}",
                             "pass" if f50 <= 300 else "miss: not shown (the bound is over 300)"))
            else:
                f = ring_at(fig, imin)
                rows.append((f"{name}: f at the lowest code ({imin:.1f} uA)", "-" if f is None else f"{f:.4g}",
                             "pass" if f is not None and f <= 300 else "miss"))
        else:
            rows.append(("lowest code <= 300 MHz at ff", "-", "n/a: an ff row"))
        rows.append(("stage mismatch <= 1.5 % sigma", "-", "n/a: needs mismatch (phases bench)"))
    elif block == "lvlshift":
        v = c["vdd"]
        imin = (others.get("dac") or {}).get("i_min_ua")
        for k in LS_CASES:
            hi, lo, vr = fig.get(f"ls_hi_{k}"), fig.get(f"ls_lo_{k}"), fig.get(f"vr_{k}")
            name = f"rail to rail for every vring a used code gives, {k}: ls0 min < 0.05 vdd, max > 0.95 vdd"
            if hi is None or lo is None:
                rows.append((name, "-", "miss: no figure"))
                continue
            at = "" if vr is None else f" at vring {vr:.3f} V"
            value = f"{lo:.3f} / {hi:.3f} V{at}"
            if hi > 0.95 * v and lo < 0.05 * v:
                if k == "low" and imin is not None and LS_LOW_RING_UA > imin:
                    # the bench's low case stands for the lowest vring only below the lowest code
                    rows.append((name, value, f"miss: not shown down to the lowest code's {imin:.1f} uA: the "
                                              f"bench's low case is {LS_LOW_RING_UA:.0f} uA"))
                else:
                    rows.append((name, value, "pass"))
            elif k != "low":
                rows.append((name, value, "miss"))
            elif imin is None:
                rows.append((name, value, f"miss: ls0 does not switch at {LS_LOW_RING_UA:.0f} uA, and no dac "
                                          "figure at this case places it against the used codes"))
            elif LS_LOW_RING_UA < imin:
                rows.append((name, value, f"n/a: not switching below the used codes ({LS_LOW_RING_UA:.0f} uA "
                                          f"against the lowest code's {imin:.1f} uA; the lowest code's own "
                                          "vring is not run)"))
            else:
                rows.append((name, value, f"miss: ls0 does not switch at {LS_LOW_RING_UA:.0f} uA, within the "
                                          f"used codes (the lowest code gives {imin:.1f} uA)"))
        w, f6 = fig.get("window_ps"), fig.get("f_f600_mhz")
        name = (f"same-side window of ls[k]/ls[k+6], every edge across ck's fall and rise, <= {LS_WINDOW_PS:.0f} ps "
                "at 600 MHz (window_ps"
                + ("" if f6 is None else f", the bench's f600 case at {f6:.1f} MHz") + ")")
        if w is None:
            rows.append((name, "-", "miss: no figure"))
        elif w > LS_WINDOW_PS:
            rows.append((name, f"{w:.1f} ps", "miss"))
        elif f6 is None or abs(f6 / 600.0 - 1) > LS_F600_TOL:
            rows.append((name, f"{w:.1f} ps", "miss: not read at 600 MHz"))
        else:
            rows.append((name, f"{w:.1f} ps", "pass"))
        for k in ("low", "top"):
            wk, fk = fig.get(f"win_{k}_ps"), fig.get(f"f_{k}_mhz")
            if wk is not None:
                at = "" if fk is None else f" ({fk:.1f} MHz)"
                rows.append((f"same-side window, {k} case{at}", f"{wk:.1f} ps",
                             "n/a: the row is at 600 MHz"))
        for k in LS_CASES:
            tr, tf = fig.get(f"tdr_{k}"), fig.get(f"tdf_{k}")
            if tr is not None and tf is not None:
                rows.append((f"ls0 after the p0 - n0 crossing, rising / falling, {k} case",
                             f"{tr * 1e12:.1f} / {tf * 1e12:.1f} ps (falling {(tf - tr) * 1e12:+.1f} ps)",
                             "n/a: no figure in the budget (matched delays, design review T1)"))
        p6 = fig.get("p_ls_f600_mw")
        rows.append(("12 lvlshift <= 1.5 mW at 600 MHz (the power budget, tt)",
                     "-" if p6 is None or f6 is None else f"{p6:.3f} mW at {f6:.1f} MHz, {v:g} V",
                     "n/a: a tt budget; this case's figure"))
        rows.append(("delay mismatch <= 2 ps sigma at ss, 600 MHz", "-", "n/a: needs mismatch (phases bench)"))
    elif block == "edge_det":
        lo, hi = fig.get("refref_delay_min_ps"), fig.get("refref_delay_max_ps")
        own("no runt on refref; right at every ls0 phase (the bench's checks, 600 MHz)",
            "-" if lo is None or hi is None else f"refref {lo:.0f}-{hi:.0f} ps after its ls0 fall")
    elif block == "counter":
        top = fig.get("ftop_mhz")
        freqs = list(CC_FREQS) + ([round(top)] if top is not None else [])
        steps = ", ".join(f"{f} MHz: {fig[f'steps_{f}']}" for f in freqs if f"steps_{f}" in fig)
        n = fig.get("failures")
        name = ("counts right, every bit at a clean level, capture setup >= 50 ps and hold >= 0 at 400, 600 MHz "
                f"and the ring's top ({'-' if top is None else f'{top:.0f}'} MHz): the counter bench's failures")
        if n is None:
            rows.append((name, "-", "miss: no figure"))
        else:
            lines = fig.get("fail_lines", "")
            shown = "; ".join(lines.split("; ")[:3]) + ("; ..." if lines.count("; ") >= 3 else "")
            rows.append((name, f"{n:.0f} (steps {steps})" + (f": {shown}" if lines else ""),
                         "pass" if n == 0 else "miss"))
        want = others.get("_ftop")
        if want and top is not None and abs(top - want / 1e6) > 0.01:
            rows.append(("the deck ran at the case's ftop", f"{top:.2f} MHz against {want / 1e6:.2f}", "miss"))
        import counter_bench   # imports this module: loaded here, not at the top
        for f in freqs:
            r, su, ho = fig.get(f"ripple_ps_{f}"), fig.get(f"setup_ps_{f}"), fig.get(f"hold_ps_{f}")
            name = (f"capture setup >= {counter_bench.SETUP_MIN_PS:g} ps (ripple settled before refref) and "
                    f"hold >= {counter_bench.HOLD_MIN_PS:g} ps (refref before the next ls0 rise), {f} MHz")
            if r is None or su is None or ho is None:
                rows.append((name, "-", "miss: no figure"))
            else:
                ok = su >= counter_bench.SETUP_MIN_PS and ho >= counter_bench.HOLD_MIN_PS
                rows.append((name, f"setup {su:.0f} ps, hold {ho:.0f} ps (ripple {r:.0f} ps)", "pass" if ok else "miss"))
    elif block == "sa_latch":
        ts = [fig.get(f"tres_r{k}_ps") for k in range(1, 5)]
        if None in ts:
            rows.append(("resolves in < 5 ns", "-", "miss: no figure"))
        else:
            unres = [k + 1 for k, t in enumerate(ts) if t < 0]
            if unres:
                rows.append(("resolves in < 5 ns (budget at ss)", f"r{', r'.join(map(str, unres))} did not resolve",
                             "miss"))
            else:
                rows.append(("resolves in < 5 ns (budget at ss): slowest of r1..r4", f"{max(ts):.0f} ps",
                             "pass" if max(ts) < 5000 else "miss"))
        row("the ramp's hysteresis under 1 mV (at most two 1 mV steps), largest of the sixteen",
            "hysteresis_max_mv", lambda v: v <= SA_HYS_MAX_MV, "{:.2f} mV")
        ap = fig.get("aperture_ck_ps")
        rows.append(("decision instant after ck (U1; no budget row)", "-" if ap is None else f"{ap:.1f} ps", "n/a: no row"))
        om = fig.get("offset_mean_mv")
        rows.append(("offset < 10 mV sigma", "-" if om is None else f"systematic {om:.2f} mV",
                     "n/a: mismatch off in these sections"))
        own("the bench's own checks (resolution, direction, ramp trips, aperture)", "-")
    elif block == "outbuf":
        row("300 fF: 20-80 % rise <= 150 ps", "outbuf_rise_ps", lambda v: v <= 150)
        row("300 fF: 20-80 % fall <= 150 ps", "outbuf_fall_ps", lambda v: v <= 150)
        row("duty 50 +- 5 %", "outbuf_duty_pct", lambda v: abs(v - 50) <= 5)
    return rows


def ring_at(fig, i_ua):
    """The z copy's frequency at ring current i_ua: interpolated between the currents the bench
    measured, or extrapolated along its top segment up to RING_REACH beyond its top current."""
    have = [i for i in RING_MA if f"f_z_{i}u_mhz" in (fig or {})]
    if i_ua is None or len(have) < 2 or have[-1] != RING_MA[-1]:
        return None
    return interp(have, [fig[f"f_z_{i}u_mhz"] for i in have], i_ua, RING_REACH)


def counter_ftop(ring_fig, dac_fig):
    """The counter bench's ftop (Hz): the ring's frequency at the dac's top-code current, rounded up
    to 10 MHz; raises when either bench gave no figure."""
    if not ring_fig or not dac_fig or "i_max_ua" not in dac_fig:
        raise CrossError("no ring or dac figures at this case for the counter's top frequency")
    f = ring_at(ring_fig, dac_fig["i_max_ua"])
    if f is None:
        raise CrossError(f"the dac's top-code current {dac_fig['i_max_ua']:.0f} uA is outside the ring bench's reach "
                         f"({RING_MA[0]}-{RING_MA[-1]} uA, read {RING_REACH * 100:.0f} % beyond its top along its top segment)")
    return math.ceil(f / 10.0) * 10e6


# ---------------------------------------------------------------- running
def make_deck(block, case, folder, params=None):
    """The deck of one run: the bench with the case's corner header; for a block with its own
    project bench (BLOCKS' cells), the deck as that bench builds it (model/counter_bench.py's
    make_deck), its cells from analog/ through a netlist written in the run's folder."""
    spec = BLOCKS[block]
    header = corner_header(case)
    if not spec.get("cells"):
        return swap_header((BENCHES / spec["deck"]).read_text(), header, BENCHES, params)
    import counter_bench   # imports this module: loaded here, not at the top
    netlist = Path(folder).resolve() / "cells.sp"     # absolute: the deck's relative includes are the bench's
    netlist.write_text("".join(f'.include "{(ROOT / "analog" / f"{c}.sp").resolve()}"\n' for c in spec["cells"]))
    ftop = (params or {}).get("ftop")
    if ftop is None:
        raise CrossError(f"{block}: no ftop for the deck")
    try:
        return counter_bench.make_deck(header, netlist, ftop, BENCHES / spec["deck"])
    except counter_bench.BenchError as e:
        raise CrossError(f"{block}: {e}") from None


def run_one(block, case, out, params=None):
    """Write and run one deck; returns its run record (also written as run.json)."""
    folder = out / case / block
    folder.mkdir(parents=True, exist_ok=True)
    rec = {"block": block, "case": case, "params": params or {}, "cells": cells_state()}
    try:
        deck = make_deck(block, case, folder, params)
    except (CrossError, OSError) as e:
        rec.update(rc=None, minutes=0.0, setup_error=str(e))
        (folder / "run.json").write_text(json.dumps(rec, indent=1))
        return rec
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text((BENCHES / ".spiceinit").read_text())
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t0 = time.time()
    with open(folder / "ngspice.log", "w") as fh:
        proc = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=fh, stderr=subprocess.STDOUT)
        rc = proc.wait()
    rec.update(rc=rc, minutes=(time.time() - t0) / 60)
    (folder / "run.json").write_text(json.dumps(rec, indent=1))
    return rec


def load(out, block, case):
    """(run record, figures, failures) of a finished run folder; a missing run is a failure."""
    folder = out / case / block
    try:
        rec = json.loads((folder / "run.json").read_text())
    except (OSError, ValueError):
        return None, {}, ["not run"]
    if rec.get("setup_error"):
        return rec, {}, [rec["setup_error"]]
    try:
        text = (folder / "ngspice.log").read_text(errors="replace")
    except OSError:
        return rec, {}, ["no log"]
    fig, fails = read_run(block, text, rec["rc"])
    return rec, fig, fails


def load_case(out, block, case):
    """load() of the run that stands for (block, case): for a REPEATS block at c or d, the run of
    the case whose circuit it is."""
    if block in REPEATS and case in SAME:
        return load(out, block, SAME[case])
    return load(out, block, case)


def run_all(out, cases, blocks, jobs=2, repeats=False, ftop=None):
    """Run every (block, case), at most `jobs` at once, each after the runs it needs; without
    `repeats`, a REPEATS block only at the cases that are not another's circuit. ftop (Hz), when
    given, is the counter's top frequency at every case run, in place of the ring's and dac's."""
    todo = [(b, c) for b in blocks for c in cases if repeats or b not in REPEATS or c not in SAME]
    running = {}
    while todo or running:
        for key, proc in list(running.items()):
            if not proc.is_alive():
                proc.join()
                del running[key]
        ready = [(b, c) for b, c in todo
                 if (b == "counter" and ftop)
                 or all((d, c) not in running and (d, c) not in todo
                        and (d, SAME.get(c)) not in running and (d, SAME.get(c)) not in todo
                        for d in BLOCKS[b]["after"])]
        while ready and len(running) < jobs:
            b, c = ready.pop(0)
            todo.remove((b, c))
            params = None
            if b == "counter" and ftop:
                params = {"ftop": ftop}
            elif b == "counter":
                try:
                    params = {"ftop": counter_ftop(load_case(out, "ring", c)[1], load(out, "dac", c)[1])}
                except CrossError as e:
                    folder = out / c / b
                    folder.mkdir(parents=True, exist_ok=True)
                    (folder / "run.json").write_text(json.dumps(
                        {"block": b, "case": c, "rc": None, "minutes": 0.0, "setup_error": str(e)}))
                    continue
            import multiprocessing
            p = multiprocessing.Process(target=run_one, args=(b, c, out, params))
            p.start()
            running[(b, c)] = p
            print(f"crossings: started {b} at case {c} {params or ''}", flush=True)
        time.sleep(2)


# ---------------------------------------------------------------- record
def fmt(v):
    if isinstance(v, str):
        return v
    return f"{v:.4g}"


def git_state():
    def g(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = g("rev-parse", "--short", "HEAD")
    branch = g("rev-parse", "--abbrev-ref", "HEAD")
    dirty = g("status", "--porcelain", "--", "analog", "benches")
    return head, branch, bool(dirty)


def cells_state():
    """The cells and benches a run used: git trees of analog/ and benches/ at HEAD, and the commit."""
    head, branch, dirty = git_state()

    def tree(p):
        return subprocess.run(["git", "rev-parse", "--short", f"HEAD:{p}"], cwd=ROOT,
                              capture_output=True, text=True).stdout.strip()
    return (f"analog/ tree {tree('analog')} and benches/ tree {tree('benches')} (commit {head} of branch {branch})"
            + (" with uncommitted changes in them" if dirty else ""))


def record(out, cases, blocks, command):
    """The record's text (Markdown) from the run folders."""
    made = sorted({(load_case(out, b, c)[0] or {}).get("cells", "not run") for b in blocks for c in cases})
    lines = [
        "# Block benches at the crossings",
        "",
        f"Generated by `{command}`" + ("" if "crossings.py" in command else " (model/crossings.py)")
        + "; do not edit by hand. Schematic runs (the analog/",
        "cells as written, the benches' wire loads; the ring's cell has carried no wire load of its own since",
        "the ring was drawn); plain ngspice -b, one thread, at most two at once on",
        "a shared machine; minutes are wall time a run. Cells of the runs: " + "; ".join(made) + ".",
        "",
        "Cases (the architecture, \"Analog blocks\", the budget column; the specification's ranges):",
        "",
    ]
    for c in cases:
        lines.append(f"- {c}: {CASES[c]['label']}")
    lines += [
        "",
        "Cases c and d use 1.71 V and the temperature of the same transistors' crossing (125 C with ff,",
        "-40 C with ss) for every block. Each deck is its bench with the corner header swapped (the kit's",
        "continuous parameter files and rescap sections, as signoff chooses them for a [[corner]] with res",
        "and cap). The counter's deck is the project's counter bench deck (counter_check.sp, with edge_det",
        "and counter from analog/, as model/counter_bench.py builds it: 400 MHz, 600 MHz and ftop), ftop",
        "set to the ring bench's frequency at the dac bench's top-code current at the same case, rounded up",
        "to 10 MHz. Mismatch is off (MC_MM_SWITCH=0): sigma rows are not judged here. bias.sp times en",
        "and its bypass at 0.9 V and ring.sp crosses ls0 at 0.9 V whatever the supply; lvlshift.sp and",
        "counter_check.sp cross at half the case's supply, and lvlshift.sp reads power at it.",
        "lvlshift.sp's low case feeds the ring 40 uA: it stands for the lowest code's vring only where the",
        "dac bench's lowest-code current at the case is above that, and where ls0 holds there the row says",
        "whether 40 uA is below the used codes; its f600 case stands for 600 MHz within 5 %.",
        "Only bias (and the dac bench, which holds the bias) and the sa_latch bench's input resistors are",
        "kit resistors and capacitors: for the other benches case c is the circuit of case b and d that of",
        "a. Of those, ring, lvlshift, edge_det and outbuf are not run again at c and d (`--repeats` runs",
        "them): their rows there read the run of b or a (the ring's against the dac bench's currents at c",
        "or d); where a c or d run exists, a row says whether it gave the same figures. The counter runs",
        "at every case, at that case's ftop.",
        "",
        "## Rows",
        "",
        "| block | case | row | figure | verdict | minutes |",
        "|---|---|---|---|---|---|",
    ]
    details = []
    problems = []
    for b in blocks:
        for c in cases:
            rec, fig, fails = load_case(out, b, c)
            others = {"dac": load(out, "dac", c)[1], "_self_ok": not fails,
                      "_ftop": (rec or {}).get("params", {}).get("ftop", 0)}
            mins = "-" if not rec or rec.get("minutes") is None else (
                f"{rec['minutes']:.1f}" if rec["minutes"] >= 0.1 else "< 0.1")
            rows = judge(b, c, fig, others)
            if b in REPEATS and c in SAME:
                mins = f"case {SAME[c]}'s run"
                own = load(out, b, c)
                if own[0] is not None:
                    same = own[1] == fig and own[2] == fails
                    rows.append((f"run again at {c} (--repeats): every figure and failure as case {SAME[c]}'s",
                                 "yes" if same else "no", "pass" if same else "miss"))
                    if own[0].get("minutes") is not None:
                        mins += f"; {own[0]['minutes']:.1f} at {c}"
            for name, value, verdict in rows:
                lines.append(f"| {b} | {c} | {name} | {value} | {verdict} | {mins} |")
                if verdict.startswith("miss"):
                    problems.append(f"{b} {c}: {name}: {value} ({verdict})")
            for f in fails:
                lines.append(f"| {b} | {c} | run failure | {f.replace('|', '/')} | fail | {mins} |")
                if not (b in REPEATS and c in SAME):
                    problems.append(f"{b} {c}: run failure: {f}")
            if b in REPEATS and c in SAME:
                details.append(f"- {b} {c}: case {SAME[c]}'s run (the same circuit)")
                continue
            details.append(f"- {b} {c}: " + (", ".join(f"{k} {fmt(v)}" for k, v in fig.items()) or "no figures"))
    for b, why in NO_BENCH.items():
        lines.append(f"| {b} | all | - | - | not run: {why} | - |")
    lines += ["", "## Misses and failures", ""]
    lines += [f"- {p}" for p in problems] or ["- none"]
    lines += ["", "## Every printed figure", "", "Units as the bench prints them (vr_* and ls_* in V, td* in s,",
              "dac currents in uA, counter steps as the counts seen a reference cycle at each MHz).", ""]
    lines += details
    return "\n".join(lines) + "\n", problems


def command_line(a, argv):
    """How the record was made: `make crossings`, or this script with the arguments given."""
    args = sys.argv[1:] if argv is None else list(argv)
    if a.from_logs or a.blocks != ",".join(BLOCKS) or a.cases != "abcd" or a.repeats or a.ftop is not None:
        return "python3 model/crossings.py " + " ".join(args)
    return "make crossings"


def main(argv=None):
    ap = argparse.ArgumentParser(description="the block benches at the crossings, recorded")
    ap.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    ap.add_argument("--record", default=str(ROOT / "doc" / "crossings.md"))
    ap.add_argument("--cases", default="abcd", help="cases to run (the record holds every case's folder)")
    ap.add_argument("--blocks", default=",".join(BLOCKS), help="blocks to run, comma-separated")
    ap.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    ap.add_argument("--from-logs", action="store_true", help="write the record from the run folders, run nothing")
    ap.add_argument("--repeats", action="store_true", help="run ring, lvlshift, edge_det and outbuf at c and d too")
    ap.add_argument("--ftop", type=float, help="the counter's top frequency (MHz) at every case run, in place of the "
                    "ring's at the dac's top-code current (where that current is beyond the ring bench's reach)")
    a = ap.parse_args(argv)
    out = Path(a.out)
    cases = [c for c in a.cases]
    blocks = [b for b in a.blocks.split(",") if b]
    for c in cases:
        if c not in CASES:
            ap.error(f"case {c}: one of {''.join(CASES)}")
    for b in blocks:
        if b not in BLOCKS:
            ap.error(f"block {b}: one of {', '.join(BLOCKS)}")
    if not a.from_logs:
        if a.ftop is not None and not a.ftop > 0:
            ap.error("--ftop must be a frequency in MHz")
        run_all(out, cases, blocks, a.jobs, a.repeats, None if a.ftop is None else a.ftop * 1e6)
    text, problems = record(out, list(CASES), list(BLOCKS), command_line(a, argv))
    Path(a.record).write_text(text)
    print(f"crossings: {len(problems)} misses or failures; record {a.record}")
    for p in problems:
        print(f"  {p}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""The estimator bench that signoff runs (bench `estimator`, no corner: an RTL bench has none).

The calibration's fit (rtl/cal_fit.sv) and the estimate (rtl/tcpc.sv) run in Icarus
(tb/tb_estimator.sv) on known curves, and model/fit.py is their reference:
  - the fit: fit.fit_logic, the same integer arithmetic, so the verdict, the reason of a fail and
    the three coefficients must agree to the bit;
  - the estimate: equation (6), fit.estimate, in double precision on the unit's own coefficients,
    rounded and clamped to 0..10335 as tcpc does; tcpc's word must lie within 1 fine LSB of it, and
    tcpc must set cal_fail exactly where (6) has no positive denominator.
Cases: the six measured tuning curves of tests/cases/estimator (eight and five of their points),
the behavioural ring's curve, noisy curves (fixed seeds), strongly bent curves, curves with
negative coefficients (b < 0; a pole below the points, d < 0), curves that reach
both ends of the calibration's span, and fits that cannot succeed (flat, a dead ring's zero counts,
two codes, two points, nine points, one point 3 % off, a falling curve, a straight line, a pole
above the points, a coefficient too large for the registers): each of those must fail. Last, the
unit's full input range (codes to 16383, counts to 65535) and random point sets (fixed seed),
whose verdict may go either way but must be the reference's, to the bit. Every
fitted case is estimated for every control-word change FCW 8..12 both ways, from the word where
the ring runs at the old FCW at k_T = 1, 0.93 and 1.07 (a die slower or faster than at the fit).

Prints two figures on stdout, "failures = N" and "otw_err_lsb = X": cases whose verdict,
coefficients or words disagree with the reference beyond their tolerance (or a fit that must fail
and does not, or one that must hold and does not), and the largest |OTW_EST(RTL) - OTW_EST(Python)|
in fine LSB. The run's table goes to estimator.log in $SIGNOFF_DIR (or build/estimator). Exits
non-zero, printing no figure, when the bench does not compile, does not run, prints a line it
cannot read, or leaves out a case.
"""
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import cpu, fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "estimator"
FCWS = range(8, 13)
DRIFTS = (1.0, 0.93, 1.07)
OTW_MAX = 10335                      # tcpc's clamp: band 63, fine 255
OTW_TOL_LSB = 1.0                    # the estimator_error limit
SEED = 20261221
RANDOM_DRAWS = 24                    # random point sets over the whole input range
RING_DRAWS = 16                      # random ring-like curves


class BenchError(RuntimeError):
    """The bench could not run or its output could not be read: no figure."""


@dataclass
class Case:
    name: str
    otw: list
    y412: list
    must_fit: object                 # True: must fit; False: must fail; None: either, to the bit
    ests: list = field(default_factory=list)   # (fcw, fc_out, otw_lock)
    ref: tuple = None                # (a8, b8, d8) or None
    ref_why: int = fit.WHY_OK
    ref_regs: tuple = None           # the reference's coefficients where a fail came after them


# ---- cases ----------------------------------------------------------------------------------
HEADER = re.compile(r"^# clean-clone CI run of commit (\w+), tuning bench, schematic, (\w+) (-?\d+) C$")


def read_measured(path):
    """(title, codes, 4.12 counts) of a measured case file; raises BenchError if garbled."""
    lines = Path(path).read_text().splitlines()
    m = HEADER.match(lines[0]) if lines else None
    if not m:
        raise BenchError(f"{path}: the first line does not name the run")
    otw, y = [], []
    for line in lines[1:]:
        if line.startswith("#") or not line.strip():
            continue
        parts = line.split()
        try:
            band, code, f0, f255, nf, y412 = int(parts[0]), int(parts[1]), float(parts[2]), float(parts[3]), float(parts[4]), int(parts[5])
        except (ValueError, IndexError):
            raise BenchError(f"{path}: cannot read the line {line!r}") from None
        if len(parts) != 6 or code != 160 * band + 128 or y412 != fit.nf_to_412(nf) or not f0 < f255:
            raise BenchError(f"{path}: the line {line!r} does not hold together")
        otw.append(code)
        y.append(y412)
    if len(otw) < 5:
        raise BenchError(f"{path}: {len(otw)} points, the calibration takes at least 5")
    return f"{m.group(2)} {m.group(3)} C", otw, y


def sampled(a, b, d, codes, rel_noise=None, rng=None):
    """4.12 counts of NF = (a x + b)/(x + d) at integer codes, quantized as the TDC does."""
    out = []
    for x in codes:
        v = float(fit.nf(x, a, b, d))
        if rel_noise:
            v *= 1 + rel_noise * rng.standard_normal()
        out.append(fit.nf_to_412(fit.tdc_quantize(v)))
    return out


def codes_between(a, b, d, nf_lo, nf_hi, n):
    """n integer codes evenly across the words where the curve runs nf_lo..nf_hi cycles."""
    lo, hi = fit.inverse(nf_lo, a, b, d), fit.inverse(nf_hi, a, b, d)
    return [int(round(v)) for v in np.linspace(lo, hi, n)]


RING = (116.0, 110540.0, 36815.0)   # tb/dco_model.sv's behavioural ring


def build_cases(case_dir=CASES):
    files = sorted(Path(case_dir).glob("measured_*.txt"))
    if len(files) != 6:
        raise BenchError(f"{case_dir}: {len(files)} measured curves, six expected")
    cases = []
    for path in files:
        title, otw, y = read_measured(path)
        cases.append(Case(f"measured {title}, 8 points", otw, y, True))
        five = [int(round(i * (len(otw) - 1) / 4)) for i in range(5)]
        cases.append(Case(f"measured {title}, 5 points", [otw[i] for i in five], [y[i] for i in five], True))
    rng = np.random.default_rng(SEED)
    span = (5.9, 15.8)                                   # R7: about 295-790 MHz at 27 C
    ring_codes = codes_between(*RING, *span, 8)
    cases.append(Case("ring model", ring_codes, sampled(*RING, ring_codes), True))
    for k in range(3):
        cases.append(Case(f"ring model, 0.2 % noise, draw {k}", ring_codes,
                          sampled(*RING, ring_codes, 0.002, rng), True))
    tt125 = read_measured(Path(case_dir) / "measured_tt_125.txt")
    noisy = [fit.nf_to_412(fit.tdc_quantize(v / 4096 * (1 + 0.003 * rng.standard_normal()))) for v in tt125[2]]
    cases.append(Case("measured tt 125 C, 0.3 % more noise", tt125[1], noisy, True))
    for a, b, d in ((40.0, 5000.0, 2500.0), (30.0, 0.0, 1500.0)):
        codes = codes_between(a, b, d, *span, 8)
        cases.append(Case(f"bent a={a:g} b={b:g} d={d:g}", codes, sampled(a, b, d, codes), True))
    # negative coefficients: b < 0, and a pole below the points (d < 0)
    for a, b, d in ((30.0, -20000.0, 1500.0), (20.0, -30000.0, -500.0)):
        codes = codes_between(a, b, d, *span, 8)
        cases.append(Case(f"negative coefficients a={a:g} b={b:g} d={d:g}", codes, sampled(a, b, d, codes), True))
    bent5 = codes_between(40.0, 5000.0, 2500.0, *span, 5)
    cases.append(Case("bent a=40 b=5000 d=2500, 5 points", bent5, sampled(40.0, 5000.0, 2500.0, bent5), True))
    # both ends of the span: codes 0 and 10239, NF 5 and 15.9; and a curve up to NF 15.99
    d_end = 246760 / 10.9
    ends = [int(round(v)) for v in np.linspace(0, 10239, 8)]
    cases.append(Case("span ends, codes 0..10239, NF 5..15.9", ends,
                      sampled(15.9 * (10239 + d_end) / 10239 - 5 * d_end / 10239, 5 * d_end, d_end, ends), True))
    top = (40.0, 20000.0, 4000.0)                    # NF 5 at code 0, 15.99 near code 9950
    top_codes = [int(round(v)) for v in np.linspace(0, fit.inverse(15.99, *top), 8)]
    cases.append(Case("span top, NF up to 15.99", top_codes, sampled(*top, top_codes), True))
    # fits that cannot succeed
    c8 = [int(round(v)) for v in np.linspace(1000, 9000, 8)]
    cases.append(Case("flat curve", c8, [10 * 4096] * 8, False))
    cases.append(Case("dead ring, zero counts", c8, [0] * 8, False))
    cases.append(Case("two codes", [1500, 4000] * 4, sampled(*RING, [1500, 4000] * 4, 0.002, rng), False))
    cases.append(Case("two points", c8[:2], sampled(*RING, c8[:2]), False))
    nine = [int(round(v)) for v in np.linspace(1000, 4700, 9)]
    cases.append(Case("nine points", nine, sampled(*RING, nine), False))
    off = sampled(*RING, ring_codes)
    off[4] = int(round(off[4] * 1.03))
    cases.append(Case("one point 3 % off", ring_codes, off, False))
    cases.append(Case("falling curve", ring_codes, sampled(*RING, ring_codes)[::-1], False))
    cases.append(Case("straight line", c8, [fit.nf_to_412(fit.tdc_quantize(0.0011 * x + 4.8)) for x in c8], False))
    pole = [int(round(v)) for v in np.linspace(1000, 8500, 8)]
    cases.append(Case("pole above the points", pole, sampled(0.0, -50000.0, -12000.0, pole), False))
    d_big = 2e6
    a_big = 15.9 * (10239 + d_big) / 10239 - 5 * d_big / 10239
    cases.append(Case("b beyond the registers", ends, sampled(a_big, 5 * d_big, d_big, ends), False))
    # the unit's full input range, whatever the verdict: to the bit with the reference
    top = [16383 - 7 + k for k in range(8)]
    cases.append(Case("full scale, codes 16376..16383, counts 65528..65535", top, [65528 + k for k in range(8)], None))
    full = [int(round(v)) for v in np.linspace(0, 16383, 8)]
    cases.append(Case("full scale, codes 0..16383, counts 0..65535", full,
                      [int(round(65535 * math.sqrt(x / 16383))) for x in full], None))
    for k in range(RING_DRAWS):                      # ring-like curves, codes anywhere in their span
        a, d = float(rng.uniform(20, 150)), float(rng.uniform(2000, 60000))
        b = float(rng.uniform(1, 5)) * d
        hi = min(16383.0, float(fit.inverse(15.9, a, b, d))) if a > 15.9 else 16383.0
        n = int(rng.integers(3, 9))
        codes = sorted(int(v) for v in rng.choice(int(hi) + 1, size=n, replace=False))
        y = [fit.nf_to_412(fit.tdc_quantize(float(fit.nf(x, a, b, d)) * (1 + 0.001 * rng.standard_normal())))
             for x in codes]
        cases.append(Case(f"random ring-like curve {k}, {n} points", codes, y, None))
    for k in range(RANDOM_DRAWS):
        n = int(rng.integers(3, 9))
        codes = sorted(int(v) for v in rng.choice(16384, size=n, replace=False))
        d = float(rng.uniform(-0.9, 8.0)) * codes[0] + float(rng.uniform(500, 60000))
        a = float(rng.uniform(5, 120))
        b = float(rng.uniform(0.0, 8.0)) * d - a * float(rng.uniform(0, 0.5)) * d
        y = []
        for x in codes:
            v = (a * x + b) / (x + d) * (1 + 0.003 * rng.standard_normal()) if x + d > 0 else 0.0
            y.append(int(min(max(round(v * 4096), 0), 65535)))
        cases.append(Case(f"random draw {k}, {n} points", codes, y, None))
    for case in cases:
        reference(case)
    return cases


def reference(case):
    """The reference fit and the control-word changes to estimate."""
    try:
        case.ref = fit.fit_logic(case.otw, case.y412)
    except fit.LogicFitError as failure:
        case.ref, case.ref_why, case.ref_regs = None, failure.why, failure.regs
        mid = sorted(case.otw)[len(case.otw) // 2]
        case.ests = [(10, 12, mid)]                       # the fallback: word = OTW_LOCK
        return
    a, b, d = (v / 256 for v in case.ref)
    for k_t in DRIFTS:
        for fc_out in FCWS:
            lock = float(fit.inverse(fc_out / k_t, a, b, d))
            if not 0 <= lock <= OTW_MAX:
                continue
            case.ests += [(fcw, fc_out, int(round(lock))) for fcw in FCWS if fcw != fc_out]


def tcpc_reference(regs, fcw, fc_out, lock):
    """(cal_fail, OTW_EST clamped as tcpc clamps it, unclamped) by equation (6), or the fallback."""
    if regs is None:
        return True, lock, lock
    a8, b8, d8 = regs
    big_a = a8 * lock + b8                              # 256 A
    big_b = 256 * lock + d8                             # 256 B
    den = a8 * fc_out * big_b - 256 * fcw * big_a       # 2^16 (a FC_OUT B - FCW A)
    if a8 * d8 - 256 * b8 <= 0 or big_a <= 0 or fc_out * big_b <= 0 or den <= 0:
        return True, lock, lock
    est = float(fit.estimate(fcw, fc_out, lock, a8 / 256, b8 / 256, d8 / 256))
    return False, min(max(est, 0.0), OTW_MAX), est


# ---- the simulation -------------------------------------------------------------------------
def write_vectors(cases, path):
    with open(path, "w") as fh:
        for i, case in enumerate(cases):
            fh.write(f"{i} {len(case.otw)} {len(case.ests)}\n")
            fh.write("".join(f"{x} {y}\n" for x, y in zip(case.otw, case.y412)))
            fh.write("".join(f"{f} {fo} {lk}\n" for f, fo, lk in case.ests))


def run_tb(folder, vectors, rtl=ROOT / "rtl"):
    vvp = folder / "tb_estimator.vvp"
    files = [ROOT / "tb/tb_estimator.sv", rtl / "cal_fit.sv", rtl / "tcpc.sv"]
    comp = subprocess.run(["iverilog", "-g2012", f"-I{rtl}", "-s", "tb_estimator", "-o", str(vvp)]
                          + [str(f) for f in files], capture_output=True, text=True)
    (folder / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise BenchError(f"the estimator bench did not compile; see {folder / 'compile.log'}")
    sim = subprocess.run(["vvp", "-n", str(vvp), f"+vectors={vectors}"], capture_output=True, text=True,
                         cwd=folder, timeout=600)
    (folder / "tb_estimator.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"the estimator bench did not run; see {folder / 'tb_estimator.log'}")
    return sim.stdout


LINE = {"FIT": 11, "EST": 8, "END": 2}


def parse_output(text, ncases):
    """{id: fit tuple}, {id: [est tuples]}, [protocol lines]; raises BenchError on anything else."""
    fits, ests, proto, end = {}, {}, [], None
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0] == "PROTO":
            if len(parts) < 3 or not re.fullmatch(r"-?\d+", parts[1]):
                raise BenchError(f"cannot read the bench's line {line!r}")
            proto.append(line)
            continue
        if parts[0] not in LINE or len(parts) != LINE[parts[0]] or end is not None:
            raise BenchError(f"cannot read the bench's line {line!r}")
        try:
            vals = [int(p) for p in parts[1:]]
        except ValueError:
            raise BenchError(f"cannot read the bench's line {line!r}") from None
        if parts[0] == "FIT":
            if vals[0] in fits:
                raise BenchError(f"case {vals[0]} fitted twice")
            fits[vals[0]] = tuple(vals[1:])
        elif parts[0] == "EST":
            ests.setdefault(vals[0], []).append(tuple(vals[1:]))
        else:
            end = vals[0]
    if end != ncases or sorted(fits) != list(range(ncases)):
        raise BenchError(f"the bench ended after {end} of {ncases} cases, with {len(fits)} fits")
    return fits, ests, proto


def judge(cases, fits, ests, proto):
    """(failures, otw_err_lsb, report lines)."""
    failures, worst, report = 0, 0.0, []
    bad_cases = {int(p.split()[1]) for p in proto}
    for line in proto:                                  # not about a case: the reset check
        if int(line.split()[1]) not in range(len(cases)):
            failures += 1
            report.append(line)
    for i, case in enumerate(cases):
        fail, why, a8, b8, d8, cycles, ra, rb, rd = fits[i]
        notes = []
        if i in bad_cases:
            notes.append("handshake broke: " + "; ".join(p for p in proto if int(p.split()[1]) == i))
        if case.must_fit is True and case.ref is None:
            notes.append(f"the reference fails (why {case.ref_why}) a curve that must fit")
        if case.must_fit is False and case.ref is not None:
            notes.append("the reference fits a case that must fail")
        if case.must_fit is False and not fail:
            notes.append("the RTL fits a case that must fail")
        if bool(fail) != (case.ref is None) or why != (case.ref_why if case.ref is None else fit.WHY_OK):
            notes.append(f"verdict: RTL fail {fail} why {why}, reference why {case.ref_why if case.ref is None else 0}")
        elif case.ref is not None and (a8, b8, d8) != case.ref:
            notes.append(f"coefficients: RTL {(a8, b8, d8)}, reference {case.ref}")
        elif case.ref is None and (a8, b8, d8) != (0, 0, 0):
            notes.append(f"coefficients {(a8, b8, d8)} shown with a fail")
        elif case.ref_regs is not None and (ra, rb, rd) != case.ref_regs:
            notes.append(f"coefficients behind the fail: RTL {(ra, rb, rd)}, reference {case.ref_regs}")
        got = ests.get(i, [])
        if [(f, fo, lk) for f, fo, lk, *_ in got] != case.ests:
            notes.append(f"{len(got)} estimates of {len(case.ests)}")
        case_err, ests_bad = 0.0, 0
        for f, fo, lk, otw_p, cal_fail, est_used in got:
            exp_fail, exp_word, _ = tcpc_reference(case.ref, f, fo, lk)   # the reference's own fit
            if bool(cal_fail) != exp_fail or bool(est_used) == exp_fail:
                ests_bad += 1
                continue
            err = abs(otw_p - exp_word)
            case_err = max(case_err, err)
            if err > OTW_TOL_LSB:
                ests_bad += 1
        if ests_bad:
            notes.append(f"{ests_bad} estimates off (cal_fail, or more than {OTW_TOL_LSB:g} LSB)")
        worst = max(worst, case_err)
        failures += bool(notes)
        verdict = "fit" if not fail else f"fail (why {why})"
        report.append(f"{case.name:44s} {len(case.otw)} pts  {verdict:14s} {cycles:5d} cycles  "
                      f"{len(got):3d} words, largest error {case_err:.3f} LSB  {'; '.join(notes) or 'ok'}")
    return failures, worst, report


def main(rtl=ROOT / "rtl", case_dir=CASES):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "estimator").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        cases = build_cases(case_dir)
        vectors = folder / "vectors.txt"
        write_vectors(cases, vectors)
        fits, ests, proto = parse_output(run_tb(folder, vectors, rtl), len(cases))
        failures, worst, report = judge(cases, fits, ests, proto)
    except (BenchError, OSError, ValueError, subprocess.TimeoutExpired) as err:
        print(f"estimator bench: {err}", file=sys.stderr)
        return 1
    for n in range(3, 9):
        cycles = [fits[i][5] for i, c in enumerate(cases) if c.ref is not None and len(c.otw) == n]
        if cycles:
            report.append(f"fit latency, start to done, {n} points: {min(cycles)}..{max(cycles)} reference cycles")
    (folder / "estimator.log").write_text("\n".join(report) + "\n")
    if not math.isfinite(worst):
        print("estimator bench: no finite word error", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"otw_err_lsb = {worst:.4g}")
    return 0


if __name__ == "__main__":
    try:
        code = main()
    finally:
        cpu.report()          # the run's core-minutes, whether it passed or failed
    sys.exit(code)

#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# phases_record: the phases bench's sample distribution, recorded
# ---------------------------------------------------------------------------------------------
"""Writes the record of a many-sample run of the phases bench (make phases-100, design review B3).

    python3 model/phases_record.py OUT --corner ss --samples 100 --log OUT.log --record doc/phases_100.md

OUT is the folder of `signoff sim signoff/bamtune.toml phases --corner C --samples N --out OUT`, run
with signoff's own draw (no --seed): samples 1..N, each in OUT/spec/phases/C_sample_K. Each run's
figures are the "name = number" lines of its command.log. A sample whose folder, log, header or any
figure is missing, whose log holds a line that is neither a figure nor blank, or whose run printed
a failure, is listed as failed with its reason: never dropped. The log of signoff's run (LOG) must
end with its "Not a sign-off." line. The record lists every sample and the distribution of each
figure over those that gave one; the script exits non-zero when any sample failed.
"""
import argparse
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bamtune.limits.toml"
FIGURES = ["err400_pct", "err600_pct", "ls_pair_err400_pct", "ls_pair_err600_pct", "line_err400_pct",
           "line_err600_pct", "window400_ps", "window600_ps", "latch_window400_ps", "latch_window600_ps",
           "ring_err400_pct", "ring_err600_pct", "ls_delay_sd400_ps", "ls_delay_sd600_ps", "iso_err400_pct",
           "iso_err600_pct", "iso_fall_sd400_ps", "iso_fall_sd600_ps", "iso_rise_sd400_ps", "iso_rise_sd600_ps",
           "f400_mhz", "f600_mhz"]
OTHERS = ["mismatch", "word400", "word600"]
ROWS = {"err400_pct": "phase_spacing_400", "err600_pct": "phase_spacing_600"}
WINDOW_BUDGET_PS = 20          # the architecture's lvlshift row: the same-side window at most 20 ps (T1)
NUMBER = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class RecordError(RuntimeError):
    """The run cannot be recorded: no record may be written from it."""


def limits():
    """{figure: max} of the locked rows that read the phases bench's spacing."""
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    out = {}
    for figure, name in ROWS.items():
        if name not in rows or "max" not in rows[name]:
            raise RecordError(f"the locked limits hold no max for {name}")
        out[figure] = float(rows[name]["max"])
    return out


def read_sample(folder, corner, seed):
    """(figures, None) of one sample's run, or (None, reason) when it failed or its record is incomplete."""
    log, header = folder / "command.log", folder / "header.spice"
    if not folder.is_dir():
        return None, "no run folder (the run never started)"
    if not log.is_file():
        return None, "no command.log (the run never ended)"
    if not header.is_file() or header.read_text().split("\n", 1)[0].strip() != f"* {corner} sample {seed}":
        return None, f"header.spice is not {corner} sample {seed}'s"
    values, other = {}, []
    for line in log.read_text().split("\n"):
        if not line.strip():
            continue
        match = NUMBER.match(line)
        try:
            value = float(match[2]) if match else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value) or (match and match[1] in values):
            other.append(line.strip())
        else:
            values[match[1]] = value
    if other:
        return None, "; ".join(other)[:300]
    lacking = [name for name in FIGURES + OTHERS if name not in values]
    if lacking:
        return None, f"printed no {', '.join(lacking)}"
    if values["mismatch"] != 1:
        return None, f"mismatch = {values['mismatch']:g}: the sample drew no mismatch"
    return values, None


def read_run(out, corner, samples, log):
    """Every sample's (seed, figures, reason) and the netlist the run simulated (signoff extracts the
    drawn ring into OUT/cells/ring when it simulates it)."""
    out, log = Path(out), Path(log)
    if not (out / "spec").is_dir():
        raise RecordError(f"{out}/spec does not exist: signoff did not run there")
    if not log.is_file():
        raise RecordError(f"signoff's log {log} does not exist")
    lines = [line for line in log.read_text().split("\n") if line.strip()]
    if not lines or not lines[-1].startswith("Not a sign-off."):
        raise RecordError(f"signoff's log {log} does not end with its 'Not a sign-off.' line: the run did not finish")
    if samples < 2:
        raise RecordError("signoff draws 2 or more samples")
    found = sorted(p.name for p in (out / "spec" / "phases").glob("*") if p.is_dir()) if (out / "spec" / "phases").is_dir() else []
    expected = [f"{corner}_sample_{k}" for k in range(1, samples + 1)]
    stray = [name for name in found if name not in expected]
    if stray:
        raise RecordError(f"run folders {', '.join(stray[:4])} are not samples 1..{samples} at {corner}: another run's")
    runs = []
    for seed in range(1, samples + 1):
        values, reason = read_sample(out / "spec" / "phases" / f"{corner}_sample_{seed}", corner, seed)
        runs.append((seed, values, reason))
    extracted = (out / "cells" / "ring").is_dir()
    netlist = ("the drawn ring extracted (capacitance only), the other cells schematic" if extracted
               else "every cell schematic")
    return runs, netlist


def spread(numbers):
    """least, median, mean, sd, greatest of a list (sd needs two)."""
    return (min(numbers), statistics.median(numbers), statistics.fmean(numbers),
            statistics.stdev(numbers) if len(numbers) > 1 else float("nan"), max(numbers))


def git_state():
    def g(*a):
        return subprocess.run(["git", *a], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = g("status", "--porcelain", "--", "analog", "benches", "model", "signoff", "layout")
    return g("rev-parse", "--short", "HEAD") + (" with uncommitted changes in analog, benches, model, signoff or layout"
                                                if dirty else "")


def record(runs, corner, samples, netlist, commit, limit):
    """The record's text."""
    good = [(seed, v) for seed, v, _ in runs if v is not None]
    failed = [(seed, reason) for seed, v, reason in runs if v is None]
    lines = [f"# Phases bench: {samples} samples at {corner}", "",
             f"Generated by `make phases-100` (model/phases_record.py); do not edit by hand. The run: `signoff sim "
             f"signoff/bamtune.toml phases --corner {corner} --samples {samples}` (signoff's fixed seeds 1-{samples}, "
             f"mismatch on), on commit {commit}: {netlist}.", "",
             "Figures (the phases bench's own): err400_pct and err600_pct are the rms spacing error of the latches' "
             "boundaries, where their inputs, the isolating stages' outputs bl[k+6] and bl[k], cross (% of a phase "
             "step); ls_pair_err* the same where the lines ls[k] and ls[k+6] cross; line_err* the same of the lines' "
             "rising crossings at vdd/2; window*_ps the largest same-side window of the six line pairs over one "
             "reference period, latch_window*_ps that of the latches' input pairs; ring_err* the ring's own spacing "
             "error; ls_delay_sd* the shifters' delay spread; iso_err* the stages' share (the rms of each boundary's "
             "spacing error at the latches less at the lines' pairs); iso_fall_sd*, iso_rise_sd* the stages' delay "
             "spread by output edge.", "",
             f"Samples: {len(good)} of {samples} gave every figure; {len(failed)} failed.", ""]
    if good:
        lines += ["| figure | least | median | mean | sd | greatest | over the limit |", "|---|---|---|---|---|---|---|"]
        for name in FIGURES:
            numbers = [v[name] for _, v in good]
            least, median, mean, sd, most = spread(numbers)
            if name in limit:
                over = f"{sum(x > limit[name] for x in numbers)} of {len(numbers)} over {limit[name]:g} (row {ROWS[name]})"
            elif name.startswith("window"):
                over = f"{sum(x > WINDOW_BUDGET_PS for x in numbers)} of {len(numbers)} over {WINDOW_BUDGET_PS} (lvlshift, T1)"
            else:
                over = ""
            lines.append(f"| {name} | {least:.3f} | {median:.3f} | {mean:.3f} | {sd:.3f} | {most:.3f} | {over} |")
        lines.append("")
        for name in ROWS:
            held = sum(v[name] <= limit[name] for _, v in good) / samples
            lines.append(f"- {name}: {100 * held:.0f} % of the {samples} samples within {limit[name]:g} (a failed sample "
                         f"counts as not within); twelve samples all within at that share: {100 * held ** 12:.1f} %.")
        lines.append("")
    lines += ["Every sample (a failed run with its reason):", "",
              "| sample | " + " | ".join(FIGURES) + " | word400 | word600 |", "|---" * (len(FIGURES) + 3) + "|"]
    for seed, v, reason in runs:
        if v is None:
            lines.append(f"| {seed} | failed: {reason.replace('|', '/')} |" + " |" * (len(FIGURES) + 1))
        else:
            lines.append(f"| {seed} | " + " | ".join(f"{v[n]:.3f}" for n in FIGURES)
                         + f" | {v['word400']:.0f} | {v['word600']:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("out")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("--record", required=True)
    args = parser.parse_args(argv)
    try:
        runs, netlist = read_run(args.out, args.corner, args.samples, args.log)
        text = record(runs, args.corner, args.samples, netlist, git_state(), limits())
    except (RecordError, OSError, tomllib.TOMLDecodeError) as failure:
        print(f"phases record failed: {failure}", file=sys.stderr)
        return 1
    Path(args.record).write_text(text)
    failed = [seed for seed, v, _ in runs if v is None]
    print(f"{args.record}: {args.samples - len(failed)} of {args.samples} samples gave every figure"
          + (f"; failed: samples {', '.join(map(str, failed))}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

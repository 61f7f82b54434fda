#!/usr/bin/env python3
"""Writes README's results table from a `signoff run` and the pending list, and its core-minute account.

    python3 model/results_table.py RUN_FOLDER [RING_FOLDER] [README.md]
    python3 model/results_table.py --minutes RUN_FOLDER [RING_FOLDER]

The second form prints the account alone (make test does, after both runs).

RUN_FOLDER is signoff's out folder of a whole run (build/signoff/bamtune), RING_FOLDER the drawn
ring's (build/signoff/ring): each spec/values.csv has every figure with where it was measured, and
each configuration names the benches that simulate its drawn cell. The table goes between the README's markers <!-- results --> and
<!-- /results -->, one line for each row of the locked limits and then of the configuration's own, the ring's after
the loop's.

The account (design review T5) goes between <!-- minutes --> and <!-- /minutes -->: for each bench and
fault of each run (a row's fault: the runs under faults/NAME/run/spec; a command's: faults/NAME/command.log), its runs, their core-minutes (the cpu_min that every run prints, summed: model/cpu.py)
and each run's wall minutes (from its folder's first file to its log's last write), then the total.
A run whose log is missing or holds no cpu_min fails the account; a fault that simulates nothing (a
layout check's) is listed with no core-minutes. signoff's own checks (DRC, LVS, extraction) print none.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import cpu  # noqa: E402  (the core-minute figure)

LOGS = ("command.log", "run.log")      # a command bench's log, a deck's
KIND = {"dco": "schematic", "loop": "schematic", "model": "model", "noise": "estimate", "phases": "schematic, mismatch",
        "logic": "RTL (Icarus)", "estimator": "RTL (Icarus)", "flow": "gate level (OpenROAD)",
        "ring": "schematic", "counter": "schematic", "lvlshift": "schematic"}
# a transistor bench whose cells include a drawn one
EXTRACTED = {"dco": "extracted ring, other cells schematic", "loop": "extracted ring, other cells schematic",
             "phases": "extracted ring, other cells schematic, mismatch", "ring": "extracted ring, DAC and bias schematic",
             "lvlshift": "extracted ring, shifters schematic"}


def pending_rows(path):
    rows = {}
    for line in Path(path).read_text().split("\n"):
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def read_values(run_folder):
    """{row: [(value, where), ...]} of a run's spec/values.csv."""
    values = {}
    with open(Path(run_folder) / "spec/values.csv") as stream:
        for entry in csv.DictReader(stream):
            values.setdefault(entry["row"], []).append((float(entry["value"]), entry["where"]))
    return values


def drawn_benches(config):
    """The benches of a configuration that simulate a drawn cell: a [[cell]] or [library] with a
    layout, listed in the bench's cells (signoff marks such a run schematic while any cell of it
    has no layout)."""
    settings = tomllib.loads((ROOT / config).read_text())
    library = settings.get("library", {})
    drawn = {c["name"] for c in settings.get("cell", []) if c.get("layout")}
    if library.get("layout"):
        drawn |= set(library.get("cells", []))
    out = set()
    for bench in settings.get("bench", []):
        cells = bench.get("cell", [])
        if drawn & set([cells] if isinstance(cells, str) else cells):
            out.add(bench["name"])
    return out


def table(run_folder, ring_folder=None):
    pending = pending_rows(ROOT / "signoff/pending")
    runs = [("bamtune", ("signoff/bamtune.limits.toml", "signoff/bamtune.toml"), run_folder)]
    if ring_folder is not None:
        runs.append(("ring", ("signoff/ring.limits.toml", "signoff/ring.toml"), ring_folder))
    lines = ["| row | limit | figure now (worst) | where | run | kind | state |", "|---|---|---|---|---|---|---|"]
    for config, files, folder in runs:
        # the locked rows, then the project's own
        spec = [row for name in files for row in tomllib.loads((ROOT / name).read_text()).get("spec", [])]
        lines += _rows(config, {"spec": spec}, read_values(folder), drawn_benches(files[1]), pending)
    return "\n".join(lines)


def _rows(config, limits, values, drawn, pending):
    lines = []
    for row in limits["spec"]:
        name, bench = row["name"], row["figure"].split(".")[0]
        bound = " ".join(part for part in (f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else "") if part)
        unit = row.get("unit", "")
        found = values.get(name, [])
        if found:
            worst = max(found, key=lambda v: v[0]) if "max" in row else min(found, key=lambda v: v[0])
            figure = f"{worst[0]:.4g} {unit}".strip()
            where = worst[1] if len(found) == 1 else ", ".join(f"{w} {v:.4g}" for v, w in found)
            met = ("min" not in row or all(v >= row["min"] for v, _ in found)) and ("max" not in row or all(v <= row["max"] for v, _ in found))
        else:
            figure, where, met = "none", "", False
        key = f"{config}:spec:{name}"
        if row.get("stretch"):
            state = "stretch: " + (("met" if met else "not met") if found else "no figure") + ", gates nothing"
        elif key in pending:
            state = "pending: " + pending[key]
        else:
            state = "met" if met else "NOT MET"
        kind = EXTRACTED[bench] if bench in drawn and bench in EXTRACTED else KIND.get(bench, "")
        lines.append(f"| {name} | {bound} {unit} | {figure} | {where} | {bench} | {kind} | {state} |")
    return lines


def runs_of(folder):
    """{(group, name): [(case, log path), ...]} of a signoff out folder: spec/BENCH/CASE for the
    benches, faults/NAME/.../CASE for the faults (every folder under it that holds a log)."""
    folder = Path(folder)
    if not (folder / "spec").is_dir():
        raise cpu.CpuError(f"{folder} has no spec folder: not a signoff run")
    found = {}
    for bench in sorted(p for p in (folder / "spec").iterdir() if p.is_dir()):
        for case in sorted(p for p in bench.iterdir() if p.is_dir()):
            found.setdefault(("bench", bench.name), []).append((case.name, _log(case)))
    if (folder / "faults").is_dir():
        for fault in sorted(p for p in (folder / "faults").iterdir() if p.is_dir()):
            if (fault / "run" / "spec").is_dir():          # a row's fault: signoff's run of its benches
                cases = sorted(c for b in (fault / "run" / "spec").iterdir() if b.is_dir()
                               for c in b.iterdir() if c.is_dir())
                found[("fault", fault.name)] = [(str(c.relative_to(fault)), _log(c)) for c in cases]
            elif (fault / "command.log").is_file():         # a command's fault: its one run
                found[("fault", fault.name)] = [(".", fault / "command.log")]
            elif (fault / "run").is_dir():                  # a layout check's fault: no simulation
                found[("fault", fault.name)] = []
            else:
                raise cpu.CpuError(f"fault {fault.name}: neither a run folder nor a command log under {fault}")
    if not found:
        raise cpu.CpuError(f"{folder}: no runs")
    return found


def _log(case):
    for name in LOGS:
        if (case / name).is_file():
            return case / name
    raise cpu.CpuError(f"{case}: no {' or '.join(LOGS)}")


def wall_minutes(log):
    """A run's wall minutes: its folder's first file to its log's last write."""
    files = [p for p in log.parent.iterdir() if p.is_file()]
    return (log.stat().st_mtime - min(p.stat().st_mtime for p in files)) / 60.0


def account(folders):
    """[(config, group, name, runs, core-minutes, least and largest wall minutes a run)] and the total."""
    rows, total = [], 0.0
    for config, folder in folders:
        for (group, name), cases in runs_of(folder).items():
            if not cases:
                rows.append((config, group, name, 0, None, None, None))
                continue
            minutes = cpu.total({f"{folder}/{group} {name}/{case}": log.read_text(errors="replace") for case, log in cases})
            walls = [wall_minutes(log) for _, log in cases]
            rows.append((config, group, name, len(cases), minutes, min(walls), max(walls)))
            total += minutes
    return rows, total


def minutes_table(run_folder, ring_folder=None, wall=None):
    folders = ([("ring", ring_folder)] if ring_folder is not None else []) + [("bamtune", run_folder)]
    rows, total = account(folders)
    lines = ["| configuration | bench or fault | runs | core-minutes | wall minutes a run |", "|---|---|---|---|---|"]
    for config, group, name, n, minutes, lo, hi in rows:
        if minutes is None:
            lines.append(f"| {config} | {name} (fault) | 0 | none: no simulation (a layout check) | |")
            continue
        span = f"{lo:.1f}" if abs(hi - lo) < 0.05 else f"{lo:.1f}-{hi:.1f}"
        lines.append(f"| {config} | {name}{' (fault)' if group == 'fault' else ''} | {n} | {minutes:.1f} | {span} |")
    whole = f"{wall:.1f} wall minutes" if wall is not None else "wall time not given"
    lines.append(f"| whole run | | {sum(r[3] for r in rows)} | {total:.1f} | {whole} |")
    return "\n".join(lines)


def _replace(text, tag, body):
    new, count = re.subn(rf"<!-- {tag}.*?<!-- /{tag} -->", lambda _: body, text, flags=re.S)
    if count != 1:
        raise SystemExit(f"README has no {tag} markers")
    return new


def main(argv):
    args = argv[1:]
    wall = None
    if "--wall" in args:
        i = args.index("--wall")
        wall = float(args[i + 1])
        del args[i:i + 2]
    if args and args[0] == "--minutes":
        if len(args) < 2:
            raise SystemExit(__doc__)
        try:
            print(minutes_table(args[1], args[2] if len(args) > 2 else None, wall))
        except cpu.CpuError as failure:
            print(f"core-minute account: {failure}", file=sys.stderr)
            return 1
        return 0
    if not args:
        raise SystemExit(__doc__)
    run_folder = args[0]
    ring_folder = args[1] if len(args) > 1 else None
    readme = Path(args[2]) if len(args) > 2 else ROOT / "README.md"
    text = readme.read_text()
    body = ("<!-- results: written by model/results_table.py from the runs' spec/values.csv and signoff/pending;"
            " the run is named in the text above the table -->\n"
            + table(run_folder, ring_folder) + "\n<!-- /results -->")
    text = _replace(text, "results", body)
    if "<!-- minutes" in text:
        body = ("<!-- minutes: written by model/results_table.py from each run's cpu_min and its folder's file times;"
                " the run is named in the text above the table -->\n"
                + minutes_table(run_folder, ring_folder, wall) + "\n<!-- /minutes -->")
        text = _replace(text, "minutes", body)
    readme.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

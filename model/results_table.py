#!/usr/bin/env python3
"""Writes README's results table from a `signoff run` and the pending list.

    python3 model/results_table.py RUN_FOLDER [RING_FOLDER] [README.md]

RUN_FOLDER is signoff's out folder of a whole run (build/signoff/bamtune), RING_FOLDER the drawn
ring's (build/signoff/ring): each spec/values.csv has every figure with where it was measured, and
each configuration names the benches that simulate its drawn cell. The table goes between the README's markers <!-- results --> and
<!-- /results -->, one line for each row of the locked limits and then of the configuration's own, the ring's after
the loop's.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    run_folder = argv[1]
    ring_folder = argv[2] if len(argv) > 2 else None
    readme = Path(argv[3]) if len(argv) > 3 else ROOT / "README.md"
    text = readme.read_text()
    body = ("<!-- results: written by model/results_table.py from the runs' spec/values.csv and signoff/pending;"
            " the run is named in the text above the table -->\n"
            + table(run_folder, ring_folder) + "\n<!-- /results -->")
    new, count = re.subn(r"<!-- results.*?<!-- /results -->", lambda _: body, text, flags=re.S)
    if count != 1:
        raise SystemExit("README has no results markers")
    readme.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

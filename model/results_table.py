#!/usr/bin/env python3
"""Writes README's results table from a `signoff run` and the pending list.

    python3 model/results_table.py RUN_FOLDER [README.md]

RUN_FOLDER is signoff's out folder of a whole run (build/signoff/bamtune): its spec/values.csv has
every figure with where it was measured. The table goes between the README's markers
<!-- results --> and <!-- /results -->, one line for each row of the locked limits.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIND = {"dco": "schematic", "loop": "schematic", "model": "model", "noise": "estimate", "phases": "schematic, mismatch",
        "logic": "RTL (Icarus)", "estimator": "RTL (Icarus)", "flow": "gate level (OpenROAD)"}


def pending_rows(path):
    rows = {}
    for line in Path(path).read_text().split("\n"):
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def table(run_folder):
    limits = tomllib.loads((ROOT / "signoff/bamtune.limits.toml").read_text())
    pending = pending_rows(ROOT / "signoff/pending")
    values = {}
    with open(Path(run_folder) / "spec/values.csv") as stream:
        for entry in csv.DictReader(stream):
            values.setdefault(entry["row"], []).append((float(entry["value"]), entry["where"]))
    lines = ["| row | limit | figure now (worst) | where | run | kind | state |", "|---|---|---|---|---|---|---|"]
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
        key = f"bamtune:spec:{name}"
        if row.get("stretch"):
            state = "stretch: " + (("met" if met else "not met") if found else "no figure") + ", gates nothing"
        elif key in pending:
            state = "pending: " + pending[key]
        else:
            state = "met" if met else "NOT MET"
        lines.append(f"| {name} | {bound} {unit} | {figure} | {where} | {bench} | {KIND.get(bench, '')} | {state} |")
    return "\n".join(lines)


def main(argv):
    run_folder = argv[1]
    readme = Path(argv[2]) if len(argv) > 2 else ROOT / "README.md"
    text = readme.read_text()
    body = ("<!-- results: written by model/results_table.py from the run's spec/values.csv and signoff/pending;"
            " the run is named in the text above the table -->\n"
            + table(run_folder) + "\n<!-- /results -->")
    new, count = re.subn(r"<!-- results.*?<!-- /results -->", lambda _: body, text, flags=re.S)
    if count != 1:
        raise SystemExit("README has no results markers")
    readme.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""The logic bench that signoff runs (bench `logic`, no corner: an RTL bench has none).

Compiles and runs tb/tb_reset.sv in Icarus and prints its one figure, `unknown_outputs = N`: the
output bits that are not 0 or 1 after reset. Exits non-zero when the bench does not compile, does
not run, fails a check, or prints no figure. The self-checking bench closed around the fitted
model, whose figure is `failures`, is not built yet (signoff/pending).
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ["bamtune_logic.sv", "regs.sv", "sequencer.sv", "calib.sv", "cal_fit.sv", "tcpc.sv", "phase_detect.sv",
         "loop_filter.sv", "code_map.sv", "lock_detect.sv"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "tb_reset.vvp"
    files = [ROOT / "tb/tb_reset.sv", ROOT / "tb/dco_model.sv"] + [ROOT / "rtl" / name for name in LOGIC]
    comp = subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-s", "tb_reset", "-o", str(vvp)] + [str(f) for f in files],
                          capture_output=True, text=True)
    (folder / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        print(f"the reset bench did not compile; see {folder / 'compile.log'}", file=sys.stderr)
        return 1
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    (folder / "tb_reset.log").write_text(sim.stdout + sim.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", sim.stdout, re.M)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", sim.stdout, re.M)
    if sim.returncode != 0 or len(found) != 1 or len(summary) != 1 or int(summary[0][1]) != 0:
        print(f"the reset bench failed or printed no figure; see {folder / 'tb_reset.log'}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {int(found[0])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

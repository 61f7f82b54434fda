#!/usr/bin/env python3
"""The logic bench that signoff runs (bench `logic`, no corner: an RTL bench has none).

Two Icarus benches, each compiled and run here:
  tb/tb_reset.sv  the reset test; its figure `unknown_outputs` (output bits not 0 or 1 after reset)
  tb/tb_logic.sv  the self-checking bench closed around the behavioural ring (tb/dco_model.sv)
                  carrying the tuning curves measured at tt (tests/cases/dco_tt_m40.txt and
                  dco_tt_125.txt); its figure `failures` (cases that printed FAIL)
and prints exactly these two lines on stdout:
  unknown_outputs = N
  failures = N
Each case's PASS/FAIL line goes to stderr and to the log in $SIGNOFF_DIR (or build/logic). A case
that fails is counted in `failures` and the command still exits 0, for signoff to judge the figure.
The command exits non-zero, printing no figure of that bench, when a bench does not compile, does
not run to its end, prints no summary or a summary that disagrees with its PASS/FAIL lines, or
when the reset bench fails a check.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import cpu  # noqa: E402  (the core-minute account)

LOGIC = ["bamtune_logic.sv", "regs.sv", "sequencer.sv", "calib.sv", "cal_fit.sv", "tcpc.sv", "phase_detect.sv",
         "loop_filter.sv", "code_map.sv", "lock_detect.sv"]
CURVES = [ROOT / "tests/cases/dco_tt_m40.txt", ROOT / "tests/cases/dco_tt_125.txt"]
TIMEOUT_S = 600          # a hang guard for one bench; the logic bench takes well under a minute


class BenchError(Exception):
    pass


def compile_run(folder, top, files, args=()):
    """Compile and run one bench; its stdout (the log is kept in folder)."""
    vvp = folder / f"{top}.vvp"
    comp = subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-s", top, "-o", str(vvp)] + [str(f) for f in files],
                          capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise BenchError(f"{top} did not compile; see {folder / f'{top}.compile.log'}")
    try:
        sim = subprocess.run(["vvp", "-n", str(vvp)] + list(args), capture_output=True, text=True, cwd=folder,
                             timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"{top} did not end within {TIMEOUT_S} s") from exc
    (folder / f"{top}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"{top} exited with {sim.returncode}; see {folder / f'{top}.log'}")
    return sim.stdout


def counts(text, top):
    """(passed, failed) of a bench's output, its summary checked against its PASS/FAIL lines."""
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.M)
    if len(summary) != 1:
        raise BenchError(f"{top} printed {len(summary)} summaries, not one")
    passed, failed = (int(x) for x in summary[0])
    n_pass = len(re.findall(r"^PASS ", text, re.M))
    n_fail = len(re.findall(r"^FAIL ", text, re.M))
    if (n_pass, n_fail) != (passed, failed) or passed + failed == 0:
        raise BenchError(f"{top}: summary {passed} passed, {failed} failed, but {n_pass} PASS and {n_fail} FAIL lines")
    return passed, failed


def one_figure(text, name, top):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{top} printed {len(found)} '{name}' figures, not one")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    logic = [ROOT / "rtl" / name for name in LOGIC]
    try:
        for curve in CURVES:
            if not curve.is_file():
                raise BenchError(f"missing the measured curve {curve}")
        out = compile_run(folder, "tb_reset", [ROOT / "tb/tb_reset.sv", ROOT / "tb/dco_model.sv"] + logic)
        if counts(out, "tb_reset")[1] != 0:
            raise BenchError(f"the reset bench failed a check; see {folder / 'tb_reset.log'}")
        unknown = one_figure(out, "unknown_outputs", "tb_reset")
        out = compile_run(folder, "tb_logic", [ROOT / "tb/tb_logic.sv", ROOT / "tb/dco_model.sv"] + logic,
                          [f"+cold={CURVES[0]}", f"+hot={CURVES[1]}"])
        failed = counts(out, "tb_logic")[1]
        if one_figure(out, "failures", "tb_logic") != failed:
            raise BenchError("tb_logic's failures figure disagrees with its FAIL lines")
    except BenchError as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        return 1
    for line in out.splitlines():
        if line.startswith(("PASS ", "FAIL ")):
            print(line, file=sys.stderr)
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failed}")
    return 0


if __name__ == "__main__":
    try:
        code = main()
    finally:
        cpu.report()          # the run's core-minutes, whether it passed or failed
    sys.exit(code)

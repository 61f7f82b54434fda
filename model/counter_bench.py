# ------------------------------------------------------------------------------------------------
# counter_bench.py: the counter bench, run by signoff at each case
# ------------------------------------------------------------------------------------------------
"""The counter bench (signoff's bench `counter`): benches/counter_check.sp at the case's corner
header and cells, with ftop the drawn ring's top code at the case's corner, temperature and supply.

signoff runs it as a command bench with SIGNOFF_HEADER (kit models, .temp, .param vdd),
SIGNOFF_NETLIST (edge_det and counter), SIGNOFF_DIR (this run's folder), SIGNOFF_CORNER, _TEMP and
_VDD. It prints failures, ftop_mhz, ripple_top_ps and window_top_ps as "name = number"; the deck
and its log stay in SIGNOFF_DIR. A case missing from the table, an ngspice error, a failed measure
or a missing figure ends it with a non-zero exit.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import cpu  # noqa: E402  (the core-minute account)
import crossings  # noqa: E402  (header swap and log scan)

DECK = ROOT / "benches" / "counter_check.sp"

# The drawn ring's top code (MHz): the ring bench (benches/ring_fmax.sp, extracted, capacitance only)
# at each limits corner, temperature end and supply end, `signoff sim signoff/ring.toml ring
# --at vdd=1.71,1.89` with the current-mirror level shifters (design review T1, second attempt) on the
# ring at twice the width (design review T2).
FTOP_MHZ = {
    ("tt", -40, 1.71): 1008.9, ("tt", -40, 1.89): 1048.5,
    ("tt", 125, 1.71): 1434.3, ("tt", 125, 1.89): 1485.4,
    ("ss", -40, 1.71): 846.14, ("ss", -40, 1.89): 881.09,
    ("ss", 125, 1.71): 1245.5, ("ss", 125, 1.89): 1291.0,
    ("ff", -40, 1.71): 1254.4, ("ff", -40, 1.89): 1300.5,
    ("ff", 125, 1.71): 1679.3, ("ff", 125, 1.89): 1744.7,
}
FIGURES = ("failures", "ftop_mhz", "ripple_top_ps", "window_top_ps")
_CELL_INC = re.compile(r"^\s*\.include\s+\"?\.\./analog/\w+\.sp\"?\s*$", re.I)


class BenchError(RuntimeError):
    """A case, a deck or a log that cannot be used: the bench exits non-zero."""


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run under signoff (signoff sim or run)")
    return value


def ftop_hz(corner, temp, vdd):
    key = (corner, round(float(temp)), round(float(vdd), 2))
    if key not in FTOP_MHZ:
        raise BenchError(f"no ring top code for corner {corner}, {temp} C, {vdd} V in the table")
    return FTOP_MHZ[key] * 1e6


def make_deck(header_text, netlist, ftop, deck=DECK, keep=()):
    """The bench deck with signoff's header, signoff's cells in place of its own (but the analog/
    files named in keep, which signoff does not supply), and ftop set (when given)."""
    lines, out, placed = deck.read_text().splitlines(), [], False
    for line in lines:
        if _CELL_INC.match(line) and not any(f"/{name}.sp" in line for name in keep):
            if not placed:
                out.append(f'.include "{netlist}"')
                placed = True
            continue
        out.append(line)
    if not placed:
        raise BenchError(f"{deck.name} includes no cell of analog/")
    try:
        params = None if ftop is None else {"ftop": ftop}
        return crossings.swap_header("\n".join(out) + "\n", header_text, deck.parent, params)
    except crossings.CrossError as err:
        raise BenchError(str(err)) from err


def log_values(log):
    """Every "name = number" of an ngspice log, after its errors and failed measures, which raise."""
    errors, failed = crossings.scan_log(log)
    if errors:
        raise BenchError("ngspice: " + "; ".join(errors[:5]))
    if failed:
        raise BenchError("failed measures: " + ", ".join(failed))
    values = {}
    for line in log.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                values[m.group(1)] = float(m.group(2))
            except ValueError as err:
                raise BenchError(f"unparsed value in: {line.strip()}") from err
    return values


def figures(log):
    values = {k: v for k, v in log_values(log).items() if k in FIGURES}
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError("the log has no " + ", ".join(missing))
    fails = sum(1 for line in log.splitlines() if line.startswith("counter_check: FAIL"))
    if fails != values["failures"]:
        raise BenchError(f"the log's {fails} FAIL lines disagree with failures = {values['failures']:g}")
    return values


def run_deck(deck, log):
    """ngspice on deck in its folder; the log written to log and returned. A hung run is ended by
    signoff's guard (the bench's minutes)."""
    try:
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    except FileNotFoundError as err:
        raise BenchError("ngspice is not installed") from err
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited {proc.returncode} (see {log})")
    return proc.stdout + proc.stderr


def cells_and_folder():
    """signoff's header and cells files and the run's folder, checked."""
    header, netlist = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST"))
    folder = Path(env("SIGNOFF_DIR"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is not a file")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def main():
    header, netlist, folder = cells_and_folder()
    ftop = ftop_hz(env("SIGNOFF_CORNER"), env("SIGNOFF_TEMP"), env("SIGNOFF_VDD"))
    deck = folder / "counter_check.sp"
    deck.write_text(make_deck(header.read_text(), netlist, ftop))
    text = run_deck(deck, folder / "counter_check.log")
    values = figures(text)
    for line in text.splitlines():
        if line.startswith("counter_check: FAIL"):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as failure:
        print(f"bench counter failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        cpu.report()          # the run's core-minutes, whether it passed or failed

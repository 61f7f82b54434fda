# ------------------------------------------------------------------------------------------------
# counter_bench.py: the counter bench, run by signoff at each case
# ------------------------------------------------------------------------------------------------
"""The counter bench (signoff's bench `counter`): benches/counter_check.sp at the case's corner
header and cells, with ftop the drawn ring's top code at the case's corner, temperature and supply.

signoff runs it as a command bench with SIGNOFF_HEADER (kit models, .temp, .param vdd),
SIGNOFF_NETLIST (edge_det and counter), SIGNOFF_DIR (this run's folder), SIGNOFF_CORNER, _TEMP and
_VDD. The deck counts its wrong steps and unclean bits and prints each reference cycle's capture
edges and each frequency's ripple; this bench takes the capture's setup and hold margins from
them (model/measure.py, capture_margins) and counts as failures a setup margin under SETUP_MIN_PS
or a hold margin under HOLD_MIN_PS at any frequency (design review U5). It prints failures (the
deck's and the margins'), ftop_mhz, ripple_top_ps, window_top_ps, setup_top_ps, hold_top_ps,
setup_min_ps and hold_min_ps (the least over the three frequencies) as "name = number"; the deck
and its log stay in SIGNOFF_DIR. A case missing from the table, an ngspice error, a failed measure,
a missing figure or a frequency without its capture edges ends it with a non-zero exit.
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
import measure  # noqa: E402  (the capture margins)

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
FIGURES = ("failures", "ftop_mhz", "ripple_top_ps", "window_top_ps")        # the deck's
MARGINS = ("setup_top_ps", "hold_top_ps", "setup_min_ps", "hold_min_ps")    # this bench's
FREQS_MHZ = (400, 600)                                                      # and ftop
# The capture's set-up: the settled count stands this long before refref rises (the TSPC capture's
# stage 1 follows d until its clock is up). Hold: refref rises before the counter clock's next
# rise; the next count's first bit (w0) changes a flip-flop delay after that rise.
SETUP_MIN_PS = 50.0
HOLD_MIN_PS = 0.0
_NUM = crossings._NUM
_EDGES = re.compile(rf"^counter_check: f_hz ({_NUM}) cycle (\d+) rise_ps ({_NUM}) fall_ps ({_NUM}) "
                    rf"refref_ps ({_NUM}) next_ps ({_NUM})\s*$")
_RIPPLE = re.compile(rf"^counter_check: f_hz ({_NUM}) refref_delay_ps ({_NUM}) ripple_ps ({_NUM}) "
                     rf"window_ps ({_NUM})\s*$")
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


def capture(log, ftop_mhz):
    """The capture's margins at each frequency of the log (MHz, rounded: 400, 600 and ftop):
    {f: {"setup", "hold", "delay_min", "delay_max", "cycles"}} in ps, and the FAIL lines of the
    margins under their limits. A garbled edge line, edges that measure.capture_margins refuses, or
    a frequency without its edges or ripple raises."""
    edges, ripple, period = {}, {}, {}
    for line in log.splitlines():
        if not line.startswith("counter_check: f_hz"):
            continue
        m = _EDGES.match(line)
        if m:
            f = round(float(m.group(1)) / 1e6)
            period[f] = 1 / float(m.group(1))
            edges.setdefault(f, []).append([float(m.group(k)) * 1e-12 for k in (3, 4, 5, 6)])
            continue
        m = _RIPPLE.match(line)
        if m:
            ripple[round(float(m.group(1)) / 1e6)] = float(m.group(3)) * 1e-12
            continue
        if " rise_ps " in line or " ripple_ps " in line:
            raise BenchError(f"unparsed capture line: {line.strip()}")
    out, fails = {}, []
    for f in list(FREQS_MHZ) + [round(ftop_mhz)]:
        if f not in edges or f not in ripple:
            raise BenchError(f"the log has no capture edges or ripple at {f} MHz")
        try:
            mg = measure.capture_margins(*zip(*edges[f]), ripple[f], period[f])
        except ValueError as err:
            raise BenchError(f"capture edges at {f} MHz: {err}") from err
        out[f] = {k: v * 1e12 for k, v in mg.items()}
        out[f]["cycles"] = len(edges[f])
        if out[f]["setup"] < SETUP_MIN_PS:
            fails.append(f"counter_check: FAIL f={f} MHz setup margin {out[f]['setup']:.1f} ps "
                         f"under {SETUP_MIN_PS:g} ps")
        if out[f]["hold"] < HOLD_MIN_PS:
            fails.append(f"counter_check: FAIL f={f} MHz hold margin {out[f]['hold']:.1f} ps "
                         f"under {HOLD_MIN_PS:g} ps")
    return out, fails


def figures(log):
    """The bench's figures from the deck's log: the deck's, the margins, and failures counting
    both; also "fail_lines", every FAIL line (the deck's and the margins')."""
    values = {k: v for k, v in log_values(log).items() if k in FIGURES}
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError("the log has no " + ", ".join(missing))
    lines = [line for line in log.splitlines() if line.startswith("counter_check: FAIL")]
    if len(lines) != values["failures"]:
        raise BenchError(f"the log's {len(lines)} FAIL lines disagree with failures = {values['failures']:g}")
    margins, more = capture(log, values["ftop_mhz"])
    top = margins[round(values["ftop_mhz"])]
    values.update(setup_top_ps=top["setup"], hold_top_ps=top["hold"],
                  setup_min_ps=min(m["setup"] for m in margins.values()),
                  hold_min_ps=min(m["hold"] for m in margins.values()))
    values["failures"] += len(more)
    values["fail_lines"] = lines + more
    values["margins"] = margins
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
    for line in values["fail_lines"]:
        print(line, file=sys.stderr)
    for f, m in values["margins"].items():
        print(f"counter_check: {f} MHz setup {m['setup']:.1f} ps hold {m['hold']:.1f} ps (refref "
              f"{m['delay_min']:.1f}-{m['delay_max']:.1f} ps after its ls0 fall, {m['cycles']} cycles)",
              file=sys.stderr)
    for name in FIGURES + MARGINS:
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

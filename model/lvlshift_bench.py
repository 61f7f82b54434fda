#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# lvlshift_bench.py: the level-shifter bench, run by signoff at each case
# ------------------------------------------------------------------------------------------------
"""The level-shifter bench (signoff's bench `lvlshift`): benches/lvlshift.sp with signoff's corner
header and cells. It prints, as "name = number": f_f600_mhz, tdr_f600_ps and tdf_f600_ps (the p0 -
n0 crossing to ls0 at vdd/2, rising and falling), window_ps (the pairs' largest same-side window at
600 MHz, over every edge of the six pairs across the phase converter's ck fall and rise),
win_top_ps and, where ls0 switched at the low current (sw_low = 1), win_low_ps; n_ck_<case> (ck
edges in the case's measured span) and dck_<case>_ps (the largest time from such a ck edge to its
nearest line crossing); p_ls_f600_mw (the twelve shifters), and ls0's levels at the low and top
currents. The lines carry the loop's loads: the real phase converter (analog/pc.sp, kept from
analog/ as signoff supplies leaf cells only; its latches and clock driver are signoff's) clocked at
50 MHz. The deck and its log stay in SIGNOFF_DIR. An ngspice error, a failed measure, a missing
figure or a span at 600 MHz or the top with no ck edge ends it with a non-zero exit.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import cpu  # noqa: E402  (the core-minute account)
import counter_bench  # noqa: E402  (signoff's environment, the cells' swap)
import crossings  # noqa: E402  (header swap and log scan)

DECK = ROOT / "benches" / "lvlshift.sp"
# printed name: (the deck's name, scale)
FIGURES = {
    "f_f600_mhz": ("f_f600_mhz", 1.0),
    "tdr_f600_ps": ("tdr_f600", 1e12),
    "tdf_f600_ps": ("tdf_f600", 1e12),
    "window_ps": ("window_ps", 1.0),
    "win_top_ps": ("win_top_ps", 1.0),
    "n_ck_f600": ("n_ck_f600", 1.0),
    "dck_f600_ps": ("dck_f600_ps", 1.0),
    "n_ck_top": ("n_ck_top", 1.0),
    "dck_top_ps": ("dck_top_ps", 1.0),
    "p_ls_f600_mw": ("p_ls_f600_mw", 1.0),
    "ls_hi_low": ("ls_hi_low", 1.0),
    "ls_lo_low": ("ls_lo_low", 1.0),
    "ls_hi_top": ("ls_hi_top", 1.0),
    "ls_lo_top": ("ls_lo_top", 1.0),
    "sw_low": ("sw_low", 1.0),
}
# read only where ls0 switched rail to rail at the low current (sw_low = 1): below every used
# code's vring a shifter may hold its output, and the deck then measures no timing there
LOW_TIMING = {"win_low_ps": ("win_low_ps", 1.0), "n_ck_low": ("n_ck_low", 1.0), "dck_low_ps": ("dck_low_ps", 1.0)}
# the deck's own includes of analog/ that signoff does not supply: the second outputs' load and the
# phase converter's level (its leaf cells come first from signoff's netlist, whose definitions stand)
KEEP = ("ocload", "pc")
BenchError = counter_bench.BenchError


def figures(log):
    """The printed figures from an ngspice log of benches/lvlshift.sp."""
    values = counter_bench.log_values(log)
    out = {}
    for name, (source, scale) in FIGURES.items():
        if source not in values:
            raise BenchError(f"the log has no {source}")
        out[name] = values[source] * scale
    if out["sw_low"] not in (0.0, 1.0):
        raise BenchError(f"sw_low = {out['sw_low']:g}, neither 0 nor 1")
    for name, (source, scale) in LOW_TIMING.items():
        if out["sw_low"] == 1.0:
            if source not in values:
                raise BenchError(f"ls0 switched at the low current but the log has no {source}")
            out[name] = values[source] * scale
        elif source in values:
            raise BenchError(f"the log has {source} though ls0 held at the low current")
    # a window read with no ck edge in its span is not the loop's
    for case in ("f600", "top"):
        if out[f"n_ck_{case}"] < 1 or out[f"n_ck_{case}"] != round(out[f"n_ck_{case}"]):
            raise BenchError(f"n_ck_{case} = {out[f'n_ck_{case}']:g}: no whole ck edge count in the {case} span")
    return out


def main():
    header, netlist, folder = counter_bench.cells_and_folder()
    deck = folder / "lvlshift.sp"
    deck.write_text(counter_bench.make_deck(header.read_text(), netlist, None, DECK, keep=KEEP))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    text = counter_bench.run_deck(deck, folder / "lvlshift.log")
    for name, value in figures(text).items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as failure:
        print(f"bench lvlshift failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        cpu.report()          # the run's core-minutes, whether it passed or failed

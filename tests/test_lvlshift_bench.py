# ------------------------------------------------------------------------------------------------
# test_lvlshift_bench.py: the level-shifter bench's log reader and deck
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import counter_bench  # noqa: E402
import lvlshift_bench  # noqa: E402

GOOD = """f_low_mhz = 6.136193e+01
ls_hi_low = 1.818840e+00
ls_lo_low = -4.829936e-03
tdr_low = 1.806000e-10
tdf_low = 1.586000e-10
win_low_ps = 2.200000e+01
n_ck_low = 6.000000e+00
dck_low_ps = 7.306000e+02
f_f600_mhz = 6.085279e+02
tdr_f600 = 1.578300e-10
tdf_f600 = 1.575000e-10
win_f600_ps = 3.400000e-01
n_ck_f600 = 2.000000e+00
dck_f600_ps = 6.149000e+01
p_ls_f600_mw = 1.646904e+00
window_ps = 3.400000e-01
f_top_mhz = 1.276797e+03
ls_hi_top = 1.845832e+00
ls_lo_top = -2.799134e-02
win_top_ps = 6.030000e+00
n_ck_top = 3.000000e+00
dck_top_ps = 4.117000e+01
sw_low = 1.000000e+00
"""


def test_known_log_reads_its_figures_in_their_units():
    v = lvlshift_bench.figures(GOOD)
    assert v["tdr_f600_ps"] == pytest.approx(157.83)      # seconds in the log, ps printed
    assert v["tdf_f600_ps"] == pytest.approx(157.50)      # the falling delay, not the rising
    assert v["window_ps"] == pytest.approx(0.34)
    assert v["win_low_ps"] == pytest.approx(22.0) and v["win_top_ps"] == pytest.approx(6.03)
    assert v["f_f600_mhz"] == pytest.approx(608.5279)
    assert v["ls_lo_low"] == pytest.approx(-4.829936e-03) and v["ls_hi_top"] == pytest.approx(1.845832)
    assert v["n_ck_f600"] == 2 and v["n_ck_top"] == 3 and v["n_ck_low"] == 6   # each case's own count
    assert v["dck_f600_ps"] == pytest.approx(61.49) and v["dck_top_ps"] == pytest.approx(41.17)
    assert v["dck_low_ps"] == pytest.approx(730.6)
    assert set(v) == set(lvlshift_bench.FIGURES) | set(lvlshift_bench.LOW_TIMING)


@pytest.mark.parametrize("case", ["f600", "top"])
def test_a_span_with_no_ck_edge_fails(case):
    line = next(ln for ln in GOOD.splitlines() if ln.startswith(f"n_ck_{case} "))
    with pytest.raises(counter_bench.BenchError):
        lvlshift_bench.figures(GOOD.replace(line, f"n_ck_{case} = 0.000000e+00"))
    with pytest.raises(counter_bench.BenchError):
        lvlshift_bench.figures(GOOD.replace(line, f"n_ck_{case} = 1.500000e+00"))


def test_low_current_timing_only_where_ls0_switched():
    held = "\n".join(ln for ln in GOOD.splitlines()
                     if not ln.startswith(("win_low_ps", "f_low", "tdr_low", "tdf_low", "n_ck_low", "dck_low_ps")))
    held = held.replace("sw_low = 1.000000e+00", "sw_low = 0.000000e+00")
    v = lvlshift_bench.figures(held)
    assert v["sw_low"] == 0 and "win_low_ps" not in v
    with pytest.raises(counter_bench.BenchError):        # switched, but no timing read
        lvlshift_bench.figures(held.replace("sw_low = 0.000000e+00", "sw_low = 1.000000e+00"))
    with pytest.raises(counter_bench.BenchError):        # held, yet a timing printed
        lvlshift_bench.figures(GOOD.replace("sw_low = 1.000000e+00", "sw_low = 0.000000e+00"))
    with pytest.raises(counter_bench.BenchError):
        lvlshift_bench.figures(GOOD.replace("sw_low = 1.000000e+00", "sw_low = 5.000000e-01"))


@pytest.mark.parametrize("drop", sorted({src for src, _ in lvlshift_bench.FIGURES.values()}
                                         | {src for src, _ in lvlshift_bench.LOW_TIMING.values()}))
def test_missing_figure_fails(drop):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(drop + " "))
    with pytest.raises(counter_bench.BenchError):
        lvlshift_bench.figures(text)


def test_ngspice_error_and_failed_measure_fail():
    with pytest.raises(counter_bench.BenchError):
        lvlshift_bench.figures("Error: unknown subckt: xls0 vls vss vring p0 n0 ls0 lc0 lvlshift\n" + GOOD)
    with pytest.raises(counter_bench.BenchError):
        lvlshift_bench.figures("meas tran u0 failed!\n" + GOOD)


def test_garbled_value_fails():
    with pytest.raises(counter_bench.BenchError):
        lvlshift_bench.figures(GOOD.replace("window_ps = 3.400000e-01", "window_ps = 3.4e-01x"))


def test_deck_takes_signoffs_cells_but_keeps_ocload_and_the_pc_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    deck = counter_bench.make_deck("* header\n.temp 27\n", netlist, None, lvlshift_bench.DECK, keep=lvlshift_bench.KEEP)
    includes = [ln.rstrip('"') for ln in deck.splitlines() if ln.lower().startswith(".include")]
    cells = next(i for i, ln in enumerate(includes) if "cells.spice" in ln)
    assert any(ln.endswith("analog/ocload.sp") for ln in includes)
    pc = next(i for i, ln in enumerate(includes) if ln.endswith("analog/pc.sp"))
    assert pc > cells                                    # signoff's leaf cells first: their definitions stand
    assert not any(ln.endswith(("analog/ring.sp", "analog/lvlshift.sp")) for ln in includes)
    shared = next(i for i, ln in enumerate(includes) if ln.endswith("benches/ring_lines.sp"))
    assert shared > pc and includes[shared].split()[-1].lstrip('"').startswith("/")
    assert any(ln.endswith("sky130_fd_sc_hd.spice") for ln in includes)      # the reference's kit buffer


def test_shared_set_up_includes_no_cell():
    """benches/ring_lines.sp is included by the decks; a cell included there would escape the cell swap."""
    text = (ROOT / "benches" / "ring_lines.sp").read_text()
    assert not [ln for ln in text.splitlines() if ln.strip().lower().startswith((".include", ".lib"))]
    for deck in ("lvlshift.sp", "outbuf.sp"):
        assert ".include ring_lines.sp" in (ROOT / "benches" / deck).read_text().splitlines()

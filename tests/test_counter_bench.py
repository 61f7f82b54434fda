# ------------------------------------------------------------------------------------------------
# test_counter_bench.py: the counter bench's top-code table, log reader and margins
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import counter_bench  # noqa: E402

# Capture edges in ps from each cycle's fref rise: at 400 MHz (T 2500 ps) refref 300 ps after its
# fall, setup 1250 + 300 - 375 = 1175 ps, hold 1250 - 300 = 950 ps; at 600 MHz (T 1666.67 ps) the
# same delay; at ftop 1583.4 MHz (T 631.55 ps) refref 250 and 262 ps after its fall: setup
# 315.78 + 250 - 375 = 190.78 ps, hold 315.78 - 262 = 53.78 ps.
GOOD = """counter_check: f_hz 4e+08 cycle 3 cnt 24 step 8
counter_check: f_hz 4e+08 cycle 3 rise_ps 4000 fall_ps 5250 refref_ps 5550 next_ps 6500
counter_check: f_hz 4e+08 cycle 4 rise_ps 4000 fall_ps 5250 refref_ps 5550 next_ps 6500
counter_check: f_hz 4e+08 refref_delay_ps 300 ripple_ps 375 window_ps 1550
counter_check: f_hz 6e+08 cycle 1 rise_ps 2500 fall_ps 3333.33 refref_ps 3633.33 next_ps 4166.67
counter_check: f_hz 6e+08 refref_delay_ps 300 ripple_ps 375 window_ps 1133.33
counter_check: f_hz 1.5834e+09 cycle 1 rise_ps 1000 fall_ps 1315.78 refref_ps 1565.78 next_ps 1631.55
counter_check: f_hz 1.5834e+09 cycle 2 rise_ps 1200 fall_ps 1515.78 refref_ps 1777.78 next_ps 1831.55
counter_check: f_hz 1.5834e+09 refref_delay_ps 262 ripple_ps 375 window_ps 577.78
ftop_mhz = 1583.4
ripple_top_ps = 375
window_top_ps = 577.78
failures = 0
"""


def test_known_log_reads_its_figures():
    values = counter_bench.figures(GOOD)
    assert {k: values[k] for k in counter_bench.FIGURES} == {
        "failures": 0, "ftop_mhz": 1583.4, "ripple_top_ps": 375, "window_top_ps": 577.78}
    assert values["setup_top_ps"] == pytest.approx(190.78, abs=0.02)
    assert values["hold_top_ps"] == pytest.approx(53.78, abs=0.02)
    assert values["setup_min_ps"] == values["setup_top_ps"] and values["hold_min_ps"] == values["hold_top_ps"]
    assert values["margins"][400]["setup"] == pytest.approx(1175, abs=0.02)
    assert values["margins"][400]["hold"] == pytest.approx(950, abs=0.02)
    assert values["margins"][600]["hold"] == pytest.approx(533.33, abs=0.02)
    assert values["margins"][1583]["cycles"] == 2 and values["fail_lines"] == []


def test_margins_under_their_limits_are_failures():
    # refref 330 ps after its fall at ftop: 14 ps after the next rise, a hold failure
    late = GOOD.replace("refref_ps 1777.78", "refref_ps 1845.78")
    values = counter_bench.figures(late)
    assert values["hold_top_ps"] == pytest.approx(-14.22, abs=0.02) and values["failures"] == 1
    assert "hold margin -14.2 ps" in values["fail_lines"][0]
    # a ripple of 530 ps leaves 35.78 ps of setup at ftop
    slow = GOOD.replace("f_hz 1.5834e+09 refref_delay_ps 262 ripple_ps 375", "f_hz 1.5834e+09 refref_delay_ps 262 ripple_ps 530")
    values = counter_bench.figures(slow)
    assert values["setup_top_ps"] == pytest.approx(35.78, abs=0.02) and values["failures"] == 1
    assert "setup margin 35.8 ps" in values["fail_lines"][0]


@pytest.mark.parametrize("bad", [
    GOOD.replace("counter_check: f_hz 6e+08 cycle 1 rise_ps 2500 fall_ps 3333.33 refref_ps 3633.33 next_ps 4166.67\n",
                 ""),                                                              # no edges at 600 MHz
    GOOD.replace("rise_ps 1000 fall_ps 1315.78", "rise_ps 1631.55 fall_ps 1315.78").replace(
        "next_ps 1631.55", "next_ps 1000"),                                        # rise and next swapped
    GOOD.replace("refref_ps 1565.78", "refref_ps 1300"),                          # refref before its fall
    GOOD.replace("refref_ps 1565.78", "refref_ps 15x5.78"),                       # garbled
    GOOD.replace("counter_check: f_hz 6e+08 refref_delay_ps 300 ripple_ps 375 window_ps 1133.33\n", ""),  # no ripple
])
def test_capture_edges_missing_swapped_or_garbled_fail(bad):
    with pytest.raises(counter_bench.BenchError):
        counter_bench.figures(bad)


def test_fail_lines_are_counted_against_the_figure():
    two = "counter_check: FAIL f=4E+08 cycle 7 count step 40, expected 8 to 8\n" * 2
    assert counter_bench.figures(two + GOOD.replace("failures = 0", "failures = 2"))["failures"] == 2
    with pytest.raises(counter_bench.BenchError):
        counter_bench.figures(two + GOOD)              # two FAIL lines, failures = 0
    with pytest.raises(counter_bench.BenchError):
        counter_bench.figures(GOOD.replace("failures = 0", "failures = 1"))


@pytest.mark.parametrize("drop", counter_bench.FIGURES)
def test_missing_figure_fails(drop):
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith(drop + " "))
    with pytest.raises(counter_bench.BenchError):
        counter_bench.figures(text)


def test_ngspice_error_or_failed_measure_fails():
    with pytest.raises(counter_bench.BenchError):
        counter_bench.figures("Error: no such vector ls0\n" + GOOD)


def test_top_code_table_by_case_and_a_missing_case_fails():
    assert counter_bench.ftop_hz("ff", "125", "1.89") == pytest.approx(1744.7e6)
    assert counter_bench.ftop_hz("ff", "125.0", "1.71") == pytest.approx(1679.3e6)
    assert counter_bench.ftop_hz("ss", "-40", "1.71") < counter_bench.ftop_hz("ss", "-40", "1.89")
    with pytest.raises(counter_bench.BenchError):
        counter_bench.ftop_hz("tt", "27", "1.8")
    with pytest.raises(counter_bench.BenchError):
        counter_bench.ftop_hz("nokit", "125", "1.89")

# ------------------------------------------------------------------------------------------------
# test_counter_bench.py: the counter bench's top-code table and log reader
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import counter_bench  # noqa: E402

GOOD = """counter_check: f_hz 4e+08 cycle 3 cnt 24 step 8
counter_check: f_hz 1.5834e+09 refref_delay_ps 410 ripple_ps 375 window_ps 512
ftop_mhz = 1583.4
ripple_top_ps = 375
window_top_ps = 512
failures = 0
"""


def test_known_log_reads_its_figures():
    values = counter_bench.figures(GOOD)
    assert values == {"failures": 0, "ftop_mhz": 1583.4, "ripple_top_ps": 375, "window_top_ps": 512}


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

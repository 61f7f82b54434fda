# ------------------------------------------------------------------------------------------------
# test_results_table.py: README's results table from a run's figures
# ------------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import results_table  # noqa: E402


def _run(folder, rows):
    (folder / "spec").mkdir(parents=True)
    text = "row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},MHz,{n}\n" for r, w, v, n in rows)
    (folder / "spec/values.csv").write_text(text)
    return folder


def _line(text, row):
    return next(line for line in text.splitlines() if line.startswith(f"| {row} |"))


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_worst_of_unequal_values_either_order_and_extracted_kind(tmp_path, order):
    ring = [("ring_fmax", "ss temp=-40", 817.7, "layout"), ("ring_fmax", "ff temp=125", 1583.4, "layout")]
    loop = [("range_high", "ss temp=-40", 855.7, "schematic"), ("range_high", "ff temp=125", 1643.3, "schematic")]
    text = results_table.table(_run(tmp_path / "b", [loop[i] for i in order]), _run(tmp_path / "r", [ring[i] for i in order]))
    line = _line(text, "ring_fmax")
    assert "| 817.7 MHz |" in line and "extracted ring" in line and line.endswith("| met |")
    line = _line(text, "range_high")
    assert "| 855.7 MHz |" in line and "| extracted ring, other cells schematic |" in line
    assert "| model |" in _line(text, "bandwidth")


def test_drawn_benches_are_those_that_list_a_drawn_cell(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[library]\ncells = ["ring", "dac"]\n[[cell]]\nname = "ring"\nlayout = "r.gds"\n'
                      '[[bench]]\nname = "a"\ncell = ["dac", "ring"]\n[[bench]]\nname = "b"\ncell = ["dac"]\n'
                      '[[bench]]\nname = "c"\ncommand = "x"\nno_corners = "y"\n')
    assert results_table.drawn_benches(config) == {"a"}
    config.write_text('[library]\ncells = ["ring"]\nlayout = "r.gds"\n[[bench]]\nname = "r"\ncell = "ring"\n')
    assert results_table.drawn_benches(config) == {"r"}


def test_a_row_below_its_limit_is_not_met(tmp_path):
    ring = _run(tmp_path / "r", [("ring_fmax", "ss temp=-40", 315.0, "layout")])
    text = results_table.table(_run(tmp_path / "b", []), ring)
    assert _line(text, "ring_fmax").endswith("| NOT MET |")


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.table(tmp_path / "absent")
    folder = _run(tmp_path / "g", [("ring_fmax", "ss temp=-40", "fast", "layout")])
    with pytest.raises(ValueError):
        results_table.table(folder)


def test_the_configurations_own_rows_follow_the_locked_ones(tmp_path):
    loop = [("counter_failures", "ff temp=125 vdd=1.71", 0, "schematic"), ("counter_failures", "ff temp=125 vdd=1.89", 3, "schematic")]
    text = results_table.table(_run(tmp_path / "b", loop))
    names = [line.split("|")[1].strip() for line in text.splitlines()[2:]]
    assert names.index("counter_failures") > names.index("flow_hold")
    line = _line(text, "counter_failures")
    assert "| 3 MHz |" not in line and "| 3 |" in line and line.endswith("| NOT MET |")


def _cpu_run(folder, bench, cases, log="command.log"):
    """A signoff folder's runs of one bench: each case's log printing cpu_min (None: no figure)."""
    for case, minutes in cases.items():
        d = folder / bench / case
        d.mkdir(parents=True)
        (d / "header.spice").write_text("* header\n")
        (d / log).write_text("f = 1\n" + (f"cpu_min = {minutes}\n" if minutes is not None else ""))


def test_account_sums_each_bench_and_the_whole_run(tmp_path):
    run = _run(tmp_path / "b", [])
    _cpu_run(run / "spec", "loop", {"tt": 25.2, "ss": 20.2, "ff": 38.9})
    _cpu_run(run / "spec", "lvlshift", {"tt_temp_-40": 0.7, "tt_temp_125": 0.8})
    _cpu_run(run / "faults" / "dac_fine_weight" / "run" / "spec", "model", {"tt": 6.0, "ss": 6.5})
    (run / "faults" / "dac_fine_weight" / "run.log").write_text("SIGNOFF FAIL\n")     # signoff's own log: not a run
    (run / "faults" / "logic_gain_exponent").mkdir()
    (run / "faults" / "logic_gain_exponent" / "command.log").write_text("failures = 2\ncpu_min = 0.157\n")
    ring = _run(tmp_path / "r", [])
    _cpu_run(ring / "spec", "ring", {"tt_temp_-40": 0.44, "tt_temp_125": 0.33}, log="run.log")
    (ring / "faults" / "ring_twist_short" / "run").mkdir(parents=True)       # LVS: no simulation
    text = results_table.minutes_table(run, ring, wall=42.0)
    assert "| bamtune | loop | 3 | 84.3 |" in text
    assert "| bamtune | lvlshift | 2 | 1.5 |" in text
    assert "| bamtune | dac_fine_weight (fault) | 2 | 12.5 |" in text
    assert "| bamtune | logic_gain_exponent (fault) | 1 | 0.2 |" in text
    assert "| ring | ring | 2 | 0.8 |" in text
    assert "| ring | ring_twist_short (fault) | 0 | none: no simulation (a layout check) | |" in text
    # 84.3 + 1.5 + 12.5 + 0.157 + 0.77: a dropped bench or a doubled one moves the total
    assert text.splitlines()[-1] == "| whole run | | 10 | 99.2 | 42.0 wall minutes |"


def test_account_fails_on_a_run_without_its_figure_or_log(tmp_path):
    run = _run(tmp_path / "b", [])
    _cpu_run(run / "spec", "phases", {"tt_sample_1": 1.4, "tt_sample_2": None})
    with pytest.raises(results_table.cpu.CpuError, match="no cpu_min"):
        results_table.minutes_table(run)
    empty = _run(tmp_path / "e", [])
    (empty / "spec/dco/tt_temp_-40").mkdir(parents=True)
    with pytest.raises(results_table.cpu.CpuError, match="no command.log or run.log"):
        results_table.minutes_table(empty)
    assert results_table.main(["results_table.py", "--minutes", str(tmp_path / "missing")]) == 1

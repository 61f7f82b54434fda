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

"""The plot script's reader of the tuning bench's curve file (the plots themselves need matplotlib,
a design-time tool that CI does not install)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import plots  # noqa: E402


def test_read_curve_known_points(tmp_path):
    path = tmp_path / "curve.txt"
    path.write_text("# run band fine f_hz source settle_dev steps_a_period\n"
                    "0 3 0 8.7e+07 ls0 0 143\n0 3 255 1.1e+08 ls0 0 113\n")
    pts = plots.read_curve(path)
    assert pts == {(3, 0): 8.7e7, (3, 255): 1.1e8}


@pytest.mark.parametrize("text", ["# header only\n", "0 3 0\n", "0 x 0 1e8 ls0\n"])
def test_read_curve_garbled_fails(tmp_path, text):
    path = tmp_path / "curve.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        plots.read_curve(path)


def test_read_curve_missing_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_curve(tmp_path / "none.txt")

"""Tests of the loop bench's figures (model/run.py loop_figures, preset_edge, fit_window) on
synthetic waveforms with known answers; the simulations themselves run under signoff."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import run  # noqa: E402

NAMES = ["time", "v(fref)", "v(xdut.ls0)", "v(clk_adc)", "i(vdd)", "i(vdig)", "v(q_lock)", "v(q_pre)"]


def write_record(folder, settle_tau=0.2e-6, start_error=0.4, t_pre=0.462e-6, i_vdd=-6e-3):
    """ls0 at 600 MHz whose phase at the fref edges decays from start_error cycles to the
    quarter-period lock point with time constant settle_tau after 0.44 us; the preset marker
    rises at t_pre (one reference edge after the preset edge at 0.442 us)."""
    t = np.arange(0, 3e-6, 15e-12)
    fref = 1.8 * (np.sin(2 * np.pi * 50e6 * (t - 2e-9) + 1e-9) > 0)
    ph = 600e6 * (t - 2e-9) + 0.25 + start_error * np.exp(-np.maximum(t - 0.44e-6, 0) / settle_tau) * (t > 0.44e-6)
    ls0 = 1.8 * ((ph % 1) < 0.5)
    cols = [t, fref, ls0, ls0, np.full_like(t, i_vdd), np.full_like(t, -1e-4), 1.8 * (t > 1e-6), 1.8 * (t > t_pre)]
    np.savetxt(folder / "loop.dat", np.column_stack(cols), header=" ".join(NAMES), comments="")


def test_known_lock_time_power_and_preset(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_record(tmp_path)
    fig = run.loop_figures(tmp_path)
    # error 0.4 exp(-t/0.2us) falls to 1/12 at 0.2 ln(4.8) = 0.31 us; 16 more cycles end the window
    assert 0.55 < fig["lock_us"] < 0.65
    assert abs(fig["power_mw"] - (6e-3 + 1e-4) * 1.8 * 1e3) < 0.01
    assert abs(fig["t_preset_us"] - 0.442) < 0.001
    assert fig["spur_dbc"] < -35


def test_slower_settling_locks_later(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_record(tmp_path, settle_tau=0.4e-6)
    assert run.loop_figures(tmp_path)["lock_us"] > 0.9


def test_a_supply_sign_swap_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_record(tmp_path, i_vdd=+6e-3)
    with pytest.raises(ValueError):
        run.loop_figures(tmp_path)


def test_missing_or_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(ValueError):
        run.loop_figures(tmp_path)
    (tmp_path / "loop.dat").write_text(" ".join(NAMES) + "\n0 1 2\nx y z\n")
    with pytest.raises(ValueError):
        run.loop_figures(tmp_path)


def test_no_preset_marker_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_record(tmp_path, t_pre=10e-6)
    with pytest.raises(run.BenchError):
        run.loop_figures(tmp_path)


def test_fit_window_keeps_the_range_and_needs_four_points():
    points = [(b, 128, f) for b, f in zip(range(8, 30, 3), (250e6, 320e6, 390e6, 460e6, 530e6, 600e6, 680e6, 950e6))]
    assert [p[2] for p in run.fit_window(points)] == [390e6, 460e6, 530e6, 600e6, 680e6]
    with pytest.raises(run.BenchError):
        run.fit_window(points[:4])

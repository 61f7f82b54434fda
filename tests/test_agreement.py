"""Tests of the model-against-transistors comparison (model/agreement.py, loop.model_err_pct):
known answers, the larger of the two shares picked in either order, garbled or missing inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import agreement  # noqa: E402
import fit  # noqa: E402

FREF = 50e6


def stepped_phase(t_preset, f_start, f_final, tau, n=140, t0=2.475e-9, jitter=0.0):
    """Samplers' instants every 20 ns and an output phase whose frequency moves from f_start to
    f_final with time constant tau from the preset."""
    t = t0 + np.arange(n) / FREF
    dt = np.maximum(t - t_preset, 0)
    phase = f_start * t + (f_final - f_start) * (dt - tau * (1 - np.exp(-dt / tau)))
    rng = np.random.default_rng(3)
    return t + jitter * rng.standard_normal(n), phase


def test_deviation_known_answer():
    t_pre = 0.2e-6 + 2.475e-9
    t, ph = stepped_phase(t_pre, 590e6, 600e6, 0.1e-6)
    x, dev, step = agreement.deviation(t, ph, t_pre)
    assert step == pytest.approx(10e6, rel=1e-3)
    assert dev[x <= 0] == pytest.approx(-10e6, rel=1e-6)
    # the cycle ending 0.1 us after the preset: the mean over its 20 ns of -10 MHz exp(-t/tau)
    i = np.argmin(abs(x - 0.1e-6))
    expect = -10e6 * 0.1 / 0.02 * (np.exp(-0.8) - np.exp(-1.0))
    assert dev[i] == pytest.approx(expect, rel=1e-3)


def test_err_pct_known_answer_and_the_larger_share():
    t_pre = 0.2e-6 + 2.475e-9
    t, ph = stepped_phase(t_pre, 590e6, 600e6, 0.1e-6)
    x1, d1, step = agreement.deviation(t, ph, t_pre)
    t, ph = stepped_phase(t_pre, 590e6, 600e6, 0.2e-6)
    x2, d2, _ = agreement.deviation(t, ph, t_pre)
    per_cycle = 100 * np.max(np.abs(d1[x1 > 0] - np.interp(x1[x1 > 0], x2[x2 > 0], d2[x2 > 0]))) / step
    # per-cycle difference the larger
    err, pc = agreement.model_err_pct(x1, d1, step, 1.0e-6, x2, d2, 1.05e-6)
    assert pc == pytest.approx(per_cycle) and err == pytest.approx(per_cycle)
    assert 15 < per_cycle < 40                 # a time constant twice as long is far out
    # lock-time difference the larger, either way round
    err, _ = agreement.model_err_pct(x1, d1, step, 1.0e-6, x2, d2, 1.6e-6)
    assert err == pytest.approx(60.0)
    err, _ = agreement.model_err_pct(x1, d1, step, 1.6e-6, x2, d2, 1.0e-6)
    assert err == pytest.approx(37.5)
    # the same record agrees with itself
    err, pc = agreement.model_err_pct(x1, d1, step, 1.0e-6, x1, d1, 1.0e-6)
    assert err == pytest.approx(0.0, abs=1e-9)


def test_err_pct_refuses_missing_inputs():
    t_pre = 0.2e-6 + 2.475e-9
    t, ph = stepped_phase(t_pre, 590e6, 600e6, 0.1e-6)
    x, d, step = agreement.deviation(t, ph, t_pre)
    with pytest.raises(agreement.AgreementError):
        agreement.model_err_pct(x, d, step, np.nan, x, d, 1e-6)
    with pytest.raises(ValueError):
        agreement.model_err_pct(x, d, 0.0, 1e-6, x, d, 1e-6)
    with pytest.raises(agreement.AgreementError):          # a preset too near the record's end
        agreement.deviation(t, ph, t[-5])
    with pytest.raises(ValueError):
        agreement.deviation(t[::-1], ph, t_pre)


def test_agree_record_and_preset(tmp_path):
    lines = ["# k t_s_ns theta pre lock band fine"]
    for k in range(20):
        lines.append(f"{k} {2.475 + 20 * k:.6f} {0.3 + 12 * k:.9f} {int(k >= 11)} 0 27 10")
    (tmp_path / "r.txt").write_text("\n".join(lines) + "\n")
    rec = agreement.read_agree_record(tmp_path / "r.txt")
    assert agreement.model_preset(rec) == pytest.approx((2.28 + 220) * 1e-9)
    (tmp_path / "r.txt").write_text("\n".join(lines[:5] + ["5 102.475 60.3 0 0 27"]) + "\n")
    with pytest.raises(agreement.AgreementError):
        agreement.read_agree_record(tmp_path / "r.txt")
    with pytest.raises(agreement.AgreementError):
        agreement.read_agree_record(tmp_path / "none.txt")
    (tmp_path / "r.txt").write_text("\n".join(line.replace(" 1 0 27", " 0 0 27") for line in lines) + "\n")
    with pytest.raises(agreement.AgreementError):
        agreement.model_preset(agreement.read_agree_record(tmp_path / "r.txt"))


def test_curve_from_fit():
    a, b, d = 59.5, 26530.0, 19360.0
    curve = agreement.curve_from_fit(a, b, d, (4230, 4330.1))
    assert sorted(curve) == [25, 26, 27, 28]
    assert curve[27][0] == pytest.approx(FREF * fit.nf(4320, a, b, d))
    with pytest.raises(agreement.AgreementError):
        agreement.curve_from_fit(a, 2.0e6, d, (4230, 4330))     # a d - b < 0: falling


def test_realign_phase_reads_the_sample_after_the_realignment():
    t = 2.475e-9 + np.arange(30) / FREF
    phase = 0.3 + 12 * np.arange(30) + 0.01 * np.arange(30)
    t_pre = t[11] - 0.195e-9
    # the first sample more than half a period after the preset edge is the realignment's (k = 12)
    assert agreement.realign_phase(t, phase, t_pre) == pytest.approx((0.3 + 0.12) % 1)
    with pytest.raises(agreement.AgreementError):
        agreement.realign_phase(t, phase, t[-1])

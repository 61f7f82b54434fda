"""model/fit.py on known curves: fit back, estimate after a temperature drift, gain trim, clamps,
registers, and the fits that must fail (the logic's cal_fail)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import fit  # noqa: E402

FREF = 50e6
A, B, D = 36.0, 15000.0, 6000.0  # NF 2.5 at code 0, 23.4 at 10000: a saturating ring curve
CODES = np.array([800.0, 2400.0, 4000.0, 5600.0, 7200.0, 8800.0, 10000.0])


def hot_curve(s=0.9, d=8000.0, w1=4000.0, w2=4400.0):
    """A 27 C curve whose frequencies x s give FCW 10 at word w1 and FCW 11 at word w2 exactly."""
    lhs = np.array([[w1, 1.0], [w2, 1.0]])
    rhs = np.array([10 * (w1 + d) / s, 11 * (w2 + d) / s])
    a, b = np.linalg.solve(lhs, rhs)
    return a, b, d


def test_fit_recovers_known_coefficients():
    a, b, d = fit.fit(CODES, fit.nf(CODES, A, B, D))
    assert (a, b, d) == pytest.approx((A, B, D), rel=1e-9)


def test_fit_with_count_quantization():
    rng = np.random.default_rng(7)
    y = fit.nf(CODES, A, B, D) + rng.integers(-1, 2, CODES.size) / (12 * 64)  # 1/(12 M), M = 64
    a, b, d = fit.fit(CODES, y)
    assert np.max(np.abs(fit.nf(CODES, a, b, d) / fit.nf(CODES, A, B, D) - 1)) < 1e-3


@pytest.mark.parametrize(
    "codes, values",
    [
        (CODES, np.full(CODES.size, 10.0)),  # flat: dead or stuck ring
        (CODES, fit.nf(CODES, A, B, D)[::-1]),  # decreasing
        (CODES[:2], fit.nf(CODES[:2], A, B, D)),  # two points
        (np.array([800.0, 800.0, 4000.0]), fit.nf(np.array([800.0, 800.0, 4000.0]), A, B, D)),  # two codes
        (CODES, 0.002 * CODES + 3),  # straight: c = 1 cannot hold it
        (CODES, fit.nf(CODES, A, B, D) * np.array([1, 1, 1, 1.2, 1, 1, 1])),  # residual over bound
        (CODES, np.where(CODES > 5000, np.nan, 10.0)),  # garbled
        (CODES, fit.nf(CODES[:-1], A, B, D)),  # lengths differ
    ],
)
def test_fit_that_cannot_converge_raises(codes, values):
    with pytest.raises(fit.FitError):
        fit.fit(codes, values)


def test_pole_inside_the_range_raises():
    codes = np.array([-3000.0, -2500.0, 1000.0, 2000.0, 3000.0])
    with pytest.raises(fit.FitError):
        fit.fit(codes, fit.nf(codes, 36.0, -100000.0, 2000.0))  # rises, pole at -2000


def test_inverse_equation_5():
    w = np.array([1000.0, 5000.0, 9000.0])
    assert fit.inverse(fit.nf(w, A, B, D), A, B, D) == pytest.approx(w, rel=1e-12)
    with pytest.raises(ValueError):
        fit.inverse(A, A, B, D)


def test_estimate_lands_on_exact_word_after_drift():
    a, b, d = hot_curve()
    # the hot die ran FCW 10 on word 4000; every frequency is 0.9 of the 27 C fit
    assert fit.estimate(11, 10, 4000.0, a, b, d) == pytest.approx(4400.0, abs=1e-6)
    assert fit.estimate(10, 10, 4000.0, a, b, d) == pytest.approx(4000.0, abs=1e-6)
    assert abs(fit.inverse(11, a, b, d) - 4400.0) > 100  # the 27 C curve alone misses it
    with pytest.raises(ValueError):
        fit.estimate(11, 0, 4000.0, a, b, d)


def test_gain_trim_known_g():
    a, b, d = hot_curve()
    k_true = FREF * 0.9 * (fit.nf(4400.5, a, b, d) - fit.nf(4399.5, a, b, d))  # Hz per LSB, hot die
    for k_nom in (k_true * 1.3, k_true * 0.7):
        want = k_nom / k_true
        assert fit.gain_trim(11, 10, 4000.0, a, b, d, k_nom=k_nom, fref=FREF) == pytest.approx(want, rel=1e-6)


@pytest.mark.parametrize("ratio, g", [(10.0, 2.0), (0.1, 0.5), (2.5, 2.0), (0.3, 0.5)])
def test_gain_trim_clamps_both_ways(ratio, g):
    a, b, d = hot_curve()
    k_true = FREF * 0.9 * float(fit.slope(4400.0, a, b, d))
    assert fit.gain_trim(11, 10, 4000.0, a, b, d, k_nom=ratio * k_true, fref=FREF) == g


def test_registers():
    assert fit.to_registers(A, B, D) == (36 * 256, 15000 * 256, 6000 * 256)
    assert fit.to_registers(-1.5, 0.00390625, 2.0) == (-384, 1, 512)
    with pytest.raises(ValueError):
        fit.to_registers(2.0**23, 0, 0)  # one past the top
    assert fit.to_registers(-(2.0**23), 0, 0)[0] == -(2**31)
    with pytest.raises(ValueError):
        fit.to_registers(np.nan, 0, 0)


def test_nearly_straight_curve_keeps_positive_denominators():
    # A ring's curve over a few bands at about 137 kHz/LSB, straight to 0.1 %: the linearised fit puts
    # the pole on the far side (d < 0); fit() must return a positive-denominator curve within bound.
    otw = np.array([160 * b + 128 for b in range(14, 39, 3)], dtype=float)
    nf_values = (137e3 * (otw - 4000) + 600e6) / 50e6 * (1 + 1e-3 * np.sin(otw / 700))
    a, b, d = fit.fit(otw, nf_values)
    assert np.all(otw + d > 0)
    assert np.max(np.abs(fit.nf(otw, a, b, d) / nf_values - 1)) < fit.MAX_REL_RESIDUAL
    assert abs(fit.slope(4000, a, b, d) * 50e6 / 137e3 - 1) < 0.05

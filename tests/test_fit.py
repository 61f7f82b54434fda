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
    # the hot die (kT = 0.9): K_est = fref NF'(4400) (3/4 + 0.9/4) = 0.975 fref NF'(4400)
    k_true = FREF * 0.975 * (fit.nf(4400.5, a, b, d) - fit.nf(4399.5, a, b, d))  # Hz per LSB
    for k_nom in (k_true * 1.3, k_true * 0.7):
        want = k_nom / k_true
        assert fit.gain_trim(11, 10, 4000.0, a, b, d, k_nom=k_nom, fref=FREF) == pytest.approx(want, rel=1e-6)


@pytest.mark.parametrize("s, factor", [(0.5, 0.875), (2.0, 1.25), (1.0, 1.0)])
def test_gain_trim_takes_a_quarter_of_the_drift(s, factor):
    """kT = 0.5 and 2, both ways round: the 27 C slope times 3/4 + kT/4 (q = 1 would give 0.5 and
    2, q = 3/4 0.625 and 1.75, q = 0 1 and 1)."""
    a, b, d = hot_curve(s=s)
    k_27 = FREF * float(fit.slope(4400.0, a, b, d))
    g = fit.gain_trim(11, 10, 4000.0, a, b, d, k_nom=k_27, fref=FREF)
    assert g == pytest.approx(1 / factor, rel=1e-9)


@pytest.mark.parametrize("ratio, g", [(10.0, 2.0), (0.1, 0.5), (2.5, 2.0), (0.3, 0.5)])
def test_gain_trim_clamps_both_ways(ratio, g):
    a, b, d = hot_curve()
    k_true = FREF * 0.975 * float(fit.slope(4400.0, a, b, d))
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


# ---- the logic's fit, bit for bit (rtl/cal_fit.sv) ------------------------------------------------
RING_LOGIC = (116.0, 110540.0, 36815.0)
RING_CODES = [969, 1502, 2036, 2569, 3102, 3636, 4169, 4702]   # 5.9 to 15.8 cycles


def ring_y412(codes=RING_CODES, abc=RING_LOGIC):
    return [fit.nf_to_412(fit.nf(x, *abc)) for x in codes]


def test_tdc_quantize_and_412_known_answers():
    assert fit.tdc_quantize(10.0 + 1 / 192 * 0.49) == 10.0
    assert fit.tdc_quantize(10.0 + 1 / 192 * 0.51) == pytest.approx(10.0 + 1 / 192)
    assert fit.nf_to_412(12.5) == 51200 and fit.nf_to_412(0.0) == 0
    assert fit.nf_to_412(15.9998) == 65535
    for bad in (16.0, -0.001):
        with pytest.raises(ValueError):
            fit.nf_to_412(bad)


def test_round_div_half_away_from_zero_both_signs():
    assert [fit._round_div(n, 4) for n in (5, 6, 7, -5, -6, -7)] == [1, 2, 2, -1, -2, -2]
    assert fit._round_div(3, 2) == 2 and fit._round_div(-3, 2) == -2


def test_fit_logic_recovers_the_ring():
    a8, b8, d8 = fit.fit_logic(RING_CODES, ring_y412())
    a, b, d = a8 / 256, b8 / 256, d8 / 256
    # the 4.12 counts move each point by 2^-13 cycle at most: the curve comes back within 1e-4
    assert np.max(np.abs(fit.nf(RING_CODES, a, b, d) / fit.nf(RING_CODES, *RING_LOGIC) - 1)) < 1e-4
    assert fit.inverse(11, a, b, d) == pytest.approx(fit.inverse(11, *RING_LOGIC), abs=0.5)
    assert fit.slope(2804, a, b, d) == pytest.approx(fit.slope(2804, *RING_LOGIC), rel=2e-3)


def test_fit_logic_is_the_linearised_least_squares():
    rng = np.random.default_rng(3)
    y = [fit.nf_to_412(v / 4096 * (1 + 0.002 * rng.standard_normal())) for v in ring_y412()]
    x = np.array(RING_CODES, float)
    nf_values = np.array(y) / 4096
    m = np.column_stack([x, np.ones_like(x), -nf_values])
    (a, b, d), *_ = np.linalg.lstsq(m, nf_values * x, rcond=None)
    a8, b8, d8 = fit.fit_logic(RING_CODES, y)
    assert (a8, b8, d8) == pytest.approx((256 * a, 256 * b, 256 * d), abs=0.5 + 1e-6 * 256 * abs(b))


def test_fit_logic_order_of_points_does_not_matter():
    y = ring_y412()
    assert fit.fit_logic(RING_CODES, y) == fit.fit_logic(RING_CODES[::-1], y[::-1])


@pytest.mark.parametrize("codes, y, why", [
    (RING_CODES[:2], ring_y412(RING_CODES[:2]), fit.WHY_POINTS),                          # two points
    ([1000, 1000, 3000, 3000, 3000], ring_y412([1000, 1000, 3000, 3000, 3000]), fit.WHY_POINTS),
    (list(range(1000, 4600, 400)), ring_y412(list(range(1000, 4600, 400))), fit.WHY_POINTS),  # nine
    (RING_CODES, [40960] * 8, fit.WHY_SINGULAR),                                          # flat
    (RING_CODES, [0] * 8, fit.WHY_SINGULAR),                                              # dead ring
    (RING_CODES, [fit.nf_to_412(0.0011 * x + 4.8) for x in RING_CODES], fit.WHY_SINGULAR),  # straight
    (RING_CODES, ring_y412()[::-1], fit.WHY_SLOPE),                                       # falling
    ([1000, 2000, 3000, 4000, 5000, 6000, 7000, 8500],
     ring_y412([1000, 2000, 3000, 4000, 5000, 6000, 7000, 8500], (0.0, -50000.0, -12000.0)), fit.WHY_POLE),
    (RING_CODES, [v if i != 4 else int(v * 1.03) for i, v in enumerate(ring_y412())], fit.WHY_RESIDUAL),
])
def test_fit_logic_fails_with_its_reason(codes, y, why):
    with pytest.raises(fit.LogicFitError) as failure:
        fit.fit_logic(codes, y)
    assert failure.value.why == why
    # the coefficients ride with a fail that came after them, as the unit's registers hold them
    late = why in (fit.WHY_SLOPE, fit.WHY_POLE, fit.WHY_RESIDUAL)
    assert (failure.value.regs is not None) == late


def test_fit_logic_register_bound():
    # nearly straight over the whole span: b = 1e7 needs more than 32 bits with 8 fractional
    codes = [int(round(v)) for v in np.linspace(0, 10239, 8)]
    d = 2e6
    a = 15.9 * (10239 + d) / 10239 - 5 * d / 10239
    y = [fit.nf_to_412(fit.tdc_quantize(fit.nf(x, a, 5 * d, d))) for x in codes]
    with pytest.raises(fit.LogicFitError) as failure:
        fit.fit_logic(codes, y)
    assert failure.value.why == fit.WHY_REGISTER
    d = 1e6                                                   # half as far: it fits
    a = 15.9 * (10239 + d) / 10239 - 5 * d / 10239
    y = [fit.nf_to_412(fit.tdc_quantize(fit.nf(x, a, 5 * d, d))) for x in codes]
    assert fit.fit_logic(codes, y)[1] == pytest.approx(5 * d * 256, rel=0.1)   # b poorly held when so straight


def test_fit_logic_residual_bound_both_sides():
    # one point 0.9 % off holds, 1.1 % off fails, above and below the curve
    for factor, holds in ((1.009, True), (0.991, True), (1.04, False), (0.96, False)):
        y = ring_y412()
        y[3] = int(round(y[3] * factor))
        if holds:
            fit.fit_logic(RING_CODES, y)
        else:
            with pytest.raises(fit.LogicFitError):
                fit.fit_logic(RING_CODES, y)


@pytest.mark.parametrize("codes, y", [
    ([1000, 2000, 16384], [100, 200, 300]),     # a code beyond 14 bits
    ([1000, 2000, 3000], [100, 200, 65536]),    # a count beyond 16 bits
    ([1000, 2000, 3000], [100, 200]),           # lengths differ
])
def test_fit_logic_refuses_inputs_the_unit_cannot_hold(codes, y):
    with pytest.raises(ValueError):
        fit.fit_logic(codes, y)


def test_logic_fit_and_gauss_newton_agree_on_the_measured_curves():
    # The evidence for the logic's fit without a Gauss-Newton step (design notes, "Calibration's
    # fit"): on the six measured curves' samples, the two fits' estimates for every control-word
    # change FCW 8..12 lie within 6 fine LSB (4.3 here at worst, ss -40 C, eight points, locks on
    # the fit's own words; 5.2 with the locks on the measured curve), far below the
    # curves' own coarse-step misses, and the logic's residual stays under 0.4 %.
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))
    import run_estimator
    files = sorted((Path(__file__).resolve().parent / "cases" / "estimator").glob("measured_*.txt"))
    assert len(files) == 6
    worst = 0.0
    for path in files:
        _, otw, y = run_estimator.read_measured(path)
        for pick in (range(8), [0, 2, 4, 5, 7]):
            x = [otw[i] for i in pick]
            yy = [y[i] for i in pick]
            logic = [v / 256 for v in fit.fit_logic(x, yy)]
            gn = fit.fit(np.array(x, float), np.array(yy) / 4096)
            assert np.max(np.abs(fit.nf(x, *logic) / (np.array(yy) / 4096) - 1)) < 0.004
            for fc_out in range(8, 13):
                lock = round(float(fit.inverse(fc_out, *gn)))
                for fcw in range(8, 13):
                    worst = max(worst, abs(fit.estimate(fcw, fc_out, lock, *logic) - fit.estimate(fcw, fc_out, lock, *gn)))
    assert 2.0 < worst < 6.0

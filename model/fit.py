"""The rational fit of the oscillator and the tuning-word estimate: the Python reference of the
logic's tcpc.

After "A 2.23 ps RMS Jitter 3 us Fast Settling ADPLL using Temperature Compensation PLL
Controller" (Okuno et al.), sections II and III, with c = 1:

    NF(OTW)  = (a OTW + b) / (OTW + d)           cycles per reference cycle, fitted at 27 C
    OTNF^-1  : OTW = (b - d NF) / (NF - a)       equation (5)

At the last lock the loop ran at FC_OUT cycles a reference cycle on OTW_LOCK, where the 27 C fit
gives NF_LOCK = A / B (A = a OTW_LOCK + b, B = OTW_LOCK + d). Taking the die's drift as a common
factor FC_OUT / NF_LOCK on every frequency, the word for a new control word FCW is

    NF_EST   = FCW / FC_OUT * NF_LOCK
    OTW_EST  = OTNF^-1(NF_EST) = (b FC_OUT B - d FCW A) / (FCW A - a FC_OUT B)      equation (6)

and the oscillator gain there, drift included (the design review, O3), trims the filter:

    K_est = fref FCW NF'(OTW_EST) / NF_EST,   NF'(OTW) = (a d - b) / (OTW + d)^2
    g     = K_nom / K_est, clamped to [0.5, 2] (the design review, L2)
"""

import numpy as np

G_MIN, G_MAX = 0.5, 2.0
MAX_REL_RESIDUAL = 0.01  # the fit must hold every point within 1 %, the preset error budget
FRAC_BITS, REG_BITS = 8, 32  # coefficient registers: signed, 8 fractional bits


class FitError(ValueError):
    """The fit cannot be taken: the logic's cal_fail."""


def nf(otw, a, b, d):
    """NF(OTW), cycles per reference cycle."""
    otw = np.asarray(otw, dtype=float)
    return (a * otw + b) / (otw + d)


def slope(otw, a, b, d):
    """NF'(OTW), cycles per reference cycle per LSB."""
    return (a * d - b) / (np.asarray(otw, dtype=float) + d) ** 2


def inverse(nf_value, a, b, d):
    """OTW with NF(OTW) = nf_value, equation (5)."""
    den = np.asarray(nf_value, dtype=float) - a
    if np.any(den == 0):
        raise ValueError("NF equals the curve's asymptote a: no word gives it")
    return (b - d * np.asarray(nf_value, dtype=float)) / den


def _refine(x, y, a, b, d, steps=8):
    """Gauss-Newton on the relative error NF(OTW)/y - 1, from the linearised solution.

    The linearised system weights each point by (OTW + d); on a nearly straight curve |d| is large
    and that weighting leaves a percent-level residual that the true least-squares fit does not.
    """
    p = np.array([a, b, d], dtype=float)
    for _ in range(steps):
        den = x + p[2]
        r = (p[0] * x + p[1]) / den / y - 1
        jac = np.column_stack([x / den, 1 / den, -(p[0] * x + p[1]) / den ** 2]) / y[:, None]
        step, *_ = np.linalg.lstsq(jac, -r, rcond=None)
        if not np.all(np.isfinite(step)):
            break
        p = p + step
    return tuple(p)


def fit(otw, nf_values, max_rel_residual=MAX_REL_RESIDUAL):
    """(a, b, d) by linearised least squares: [OTW, 1, -NF] [a b d]^T = NF OTW.

    Raises FitError on fewer than 3 points, a singular system (a flat or exactly straight curve),
    a slope <= 0 or a pole anywhere in the range of the points, or a point off the fit by more
    than max_rel_residual.
    """
    x = np.asarray(otw, dtype=float)
    y = np.asarray(nf_values, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("codes and frequencies must be finite and of equal length")
    if x.size < 3 or np.unique(x).size < 3:
        raise FitError("fewer than 3 distinct codes")
    m = np.column_stack([x, np.ones_like(x), -y])
    scale = np.linalg.norm(m, axis=0)  # equilibrate the columns before judging the rank
    if np.any(scale == 0) or np.linalg.cond(m / scale) > 1e8:
        raise FitError("singular system: the curve is flat or straight")
    (a, b, d), *_ = np.linalg.lstsq(m, y * x, rcond=None)
    a, b, d = _refine(x, y, a, b, d)
    if not np.all(x + d > 0):
        # A curve as straight as a ring's over a few bands can fit with a pole on the far side
        # (d < 0, a < 0), which the logic refuses (its denominators must be positive). Then d is
        # fixed well beyond the codes, where (a OTW + b)/(OTW + d) is a gently bent line.
        d = 50.0 * float(np.max(np.abs(x)))
        (a, b), *_ = np.linalg.lstsq(np.column_stack([x / (x + d), 1 / (x + d)]) / y[:, None], np.ones_like(y), rcond=None)
    lo, hi = x.min(), x.max()
    if lo <= -d <= hi:
        raise FitError("the fitted curve has a pole inside the range")
    if a * d - b <= 0:
        raise FitError("slope <= 0 in the range")
    if np.max(np.abs(nf(x, a, b, d) / y - 1)) > max_rel_residual:
        raise FitError("residual over its bound")
    return a, b, d


def estimate(fcw, fc_out, otw_lock, a, b, d):
    """OTW_EST for control word fcw after a lock at fc_out cycles on otw_lock, equation (6)."""
    A = a * otw_lock + b
    B = otw_lock + d
    den = fcw * A - a * fc_out * B
    if den == 0 or fc_out <= 0 or fcw <= 0:
        raise ValueError("no estimate: the target sits on the asymptote, or a count is not positive")
    return (b * fc_out * B - d * fcw * A) / den


def gain_trim(fcw, fc_out, otw_lock, a, b, d, k_nom=130e3, fref=50e6):
    """g = K_nom / K_est at the estimated word, clamped to [0.5, 2]."""
    otw_est = estimate(fcw, fc_out, otw_lock, a, b, d)
    nf_est = fcw / fc_out * nf(otw_lock, a, b, d)
    k_est = fref * fcw * slope(otw_est, a, b, d) / nf_est
    if not k_est > 0:
        raise ValueError("estimated gain is not positive")
    return float(np.clip(k_nom / k_est, G_MIN, G_MAX))


def to_registers(a, b, d):
    """The coefficients as signed 32-bit integers with 8 fractional bits (value x 256, rounded)."""
    regs = []
    for name, v in (("a", a), ("b", b), ("d", d)):
        if not np.isfinite(v):
            raise ValueError(f"{name} is not finite")
        r = int(round(v * 2**FRAC_BITS))
        if not -(2 ** (REG_BITS - 1)) <= r < 2 ** (REG_BITS - 1):
            raise ValueError(f"{name} = {v} does not fit {REG_BITS} bits with {FRAC_BITS} fractional bits")
        regs.append(r)
    return tuple(regs)

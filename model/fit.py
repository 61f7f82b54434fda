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

and the oscillator gain there, with a quarter of the drift, trims the filter:

    K_est = fref NF'(OTW_EST) ((1 - q) + q kT),   kT = FC_OUT / NF_LOCK,   q = 1/4
    NF'(OTW) = (a d - b) / (OTW + d)^2
    g     = K_nom / K_est, clamped to [0.5, 2] (the design review, L2)

The design review's O3 takes the whole drift factor (q = 1: K_est = fref FCW NF'(OTW_EST) / NF_EST).
q = 1/4 is a design decision on measured evidence: the model bench on the schematic's transistor
curves (the model, its run on commit 15790d0 at tt, ss and ff, -40 to 125 C) found the fine gain
moving far less than the frequency (g K_measured / K_nom 0.79-0.81 at 125 C and 1.19-1.23 at
-40 C with q = 1); on that run's figures K follows kT^0.3, and the line through kT = 1 with slope
1/4 stays within 1.5 % of it over kT 0.74-1.42 at the cost of one shift and two adds in tcpc.
"""

import numpy as np

G_MIN, G_MAX = 0.5, 2.0
GAIN_TEMP_Q = 0.25  # share of the drift factor kT that the gain trim takes (tcpc: T = 3 A + FB)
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


def gain_trim(fcw, fc_out, otw_lock, a, b, d, k_nom=130e3, fref=50e6, q=GAIN_TEMP_Q):
    """g = K_nom / K_est at the estimated word, K_est = fref NF'(OTW_EST) ((1 - q) + q kT),
    clamped to [0.5, 2]."""
    otw_est = estimate(fcw, fc_out, otw_lock, a, b, d)
    k_t = fc_out / float(nf(otw_lock, a, b, d))
    k_est = fref * slope(otw_est, a, b, d) * ((1 - q) + q * k_t)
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


# ---- The logic's fit, bit for bit (rtl/cal_fit.sv) ------------------------------------------------
# The calibration holds up to 8 points: the code OTW (14 bits) and the measured NF as unsigned 4.12
# (Y = 4096 NF, 16 bits). The linearised least squares [OTW, 1, -Y] [4096 a, 4096 b, d]^T = OTW Y is
# solved exactly: the normal equations' sums are integers, the determinants of Cramer's rule are
# integers (at most 104 bits for any 14-bit codes and 16-bit counts), and the only rounding is the
# last division to 8 fractional bits (half away from zero). The checks then judge the rounded
# registers, as tcpc will use them. Gauss-Newton (fit above) is left to the benches' own fits: on
# the six measured tuning curves over the calibration's span it moved the estimate by at most 3 fine
# LSB against errors of 9-40 LSB from the curves' own coarse steps, and no curve put its pole on
# the far side.
LOGIC_POINTS = 8           # points the unit holds
LOGIC_NF_FRAC = 12         # NF in unsigned 4.12
LOGIC_SINGULAR_LOG2 = 24   # singular: the Gram determinant of the equilibrated columns <= 2^-24
LOGIC_RESIDUAL_INV = 100   # a point more than 1/100 off the fit fails (MAX_REL_RESIDUAL)
# cal_fit's reasons for fail (its register `why`), in the order it judges them
WHY_OK, WHY_POINTS, WHY_SINGULAR, WHY_REGISTER, WHY_SLOPE, WHY_POLE, WHY_RESIDUAL = range(7)


class LogicFitError(FitError):
    """The logic's fit fails (cal_fail); .why is cal_fit's reason code."""

    def __init__(self, why, text, regs=None):
        super().__init__(text)
        self.why = why
        self.regs = regs   # (a8, b8, d8) where the fit got as far as its coefficients


def nf_to_412(nf_value):
    """NF (cycles a reference cycle) as the unsigned 4.12 integer the calibration hands the fit."""
    y = int(round(float(nf_value) * 2**LOGIC_NF_FRAC))
    if not 0 <= y < 2**16:
        raise ValueError(f"NF {nf_value} does not fit unsigned 4.12")
    return y


def tdc_quantize(nf_value, steps=12 * 16):
    """NF as the phase converter and counter measure it over 16 reference cycles: 1/192 cycle."""
    return round(float(nf_value) * steps) / steps


def _round_div(num, den):
    """num/den rounded half away from zero (den > 0)."""
    q = (2 * abs(num) + den) // (2 * den)
    return -q if num < 0 else q


def logic_normal_equations(otw, y412):
    """The sums, cofactors and determinants of cal_fit: (D, Da, Db, Dd, H), H = Sxx n SYY."""
    x, y = [int(v) for v in otw], [int(v) for v in y412]
    n = len(x)
    sx, sxx, sy = sum(x), sum(v * v for v in x), sum(y)
    sxy, syy = sum(p * q for p, q in zip(x, y)), sum(v * v for v in y)
    sxxy, sxyy = sum(p * p * q for p, q in zip(x, y)), sum(p * q * q for p, q in zip(x, y))
    # G = [[Sxx, Sx, -SxY], [Sx, n, -SY], [-SxY, -SY, SYY]] (symmetric), h = [SxxY, SxY, -SxYY]
    c11 = n * syy - sy * sy
    c12 = sy * sxy - sx * syy
    c13 = n * sxy - sx * sy
    c22 = sxx * syy - sxy * sxy
    c23 = sxx * sy - sx * sxy
    c33 = sxx * n - sx * sx
    det = sxx * c11 + sx * c12 - sxy * c13
    da = sxxy * c11 + sxy * c12 - sxyy * c13
    db = sxxy * c12 + sxy * c22 - sxyy * c23
    dd = sxxy * c13 + sxy * c23 - sxyy * c33
    return det, da, db, dd, sxx * n * syy


def fit_logic(otw, y412):
    """(a8, b8, d8) as rtl/cal_fit.sv computes them from codes and 4.12 counts, or LogicFitError.

    Fails, in this order: more than 8 points or fewer than 3 distinct codes; a singular system
    (2^24 D <= Sxx n SYY); a coefficient that does not fit 32 signed bits (|value| >= 2^31); a slope
    a d - b <= 0; a pole at or above a point (256 OTW + d8 <= 0 at any point); a point whose NF is
    more than 1 % off the fit, 100 |4096 (a8 OTW + b8) - Y (256 OTW + d8)| > Y (256 OTW + d8)."""
    x, y = [int(v) for v in otw], [int(v) for v in y412]
    if len(x) != len(y) or any(not 0 <= v < 2**14 for v in x) or any(not 0 <= v < 2**16 for v in y):
        raise ValueError("codes must be 14-bit and counts 16-bit, as many of each")
    if len(x) > LOGIC_POINTS or len(set(x)) < 3:
        raise LogicFitError(WHY_POINTS, "more than 8 points or fewer than 3 distinct codes")
    det, da, db, dd, h = logic_normal_equations(x, y)
    if det << LOGIC_SINGULAR_LOG2 <= h:
        raise LogicFitError(WHY_SINGULAR, "singular system: the curve is flat or straight")
    regs = (_round_div(da, 16 * det), _round_div(db, 16 * det), _round_div(256 * dd, det))
    if any(abs(r) >= 2**31 for r in regs):
        raise LogicFitError(WHY_REGISTER, "a coefficient does not fit the registers")
    a8, b8, d8 = regs
    if a8 * d8 - 256 * b8 <= 0:
        raise LogicFitError(WHY_SLOPE, "slope a d - b <= 0", regs)
    for p, q in zip(x, y):
        den = 256 * p + d8
        if den <= 0:
            raise LogicFitError(WHY_POLE, "the fitted curve has a pole at or above a point", regs)
        if LOGIC_RESIDUAL_INV * abs(4096 * (a8 * p + b8) - q * den) > q * den:
            raise LogicFitError(WHY_RESIDUAL, "residual over its bound", regs)
    return regs

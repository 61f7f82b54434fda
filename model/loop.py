"""z-domain equations of bamtune's loop, with the RTL's one-cycle loop delay (the design review, O1).

Phases in phase steps (T/12), one sample a reference cycle, k counting fref rising edges:

    phi_e(k)  = R_R(k) - R_V(k)                       sampled at edge k, captured on the fall
    OTW(k+1)  = I(k) + alpha phi_e(k)                 registered at edge k+1
    I(k+1)    = I(k) + beta phi_e(k)                  the integrator has a whole cycle (O5)
    R_V(k+1)  = R_V(k) + 12 (f0 + K OTW(k)) / fref    the code in force from edge k to k+1

so phi_e(k) first shows in R_V(k+2). With Kp = alpha 12 K/fref and Ki = beta 12 K/fref, and
deviations from lock (f0 + K OTW_lock = FCW fref), the open loop is

    L(z) = (Kp (z - 1) + Ki z^(1-lag)) / (z^delay (z - 1)^2)

with delay = 1 (the code acts from edge k+1, as the RTL registers it) and lag = 1 (OTW uses
I(k), not I(k+1)). delay = 0 is the code acting from edge k; lag = 0 is OTW(k+1) = I(k+1) +
alpha phi_e(k). The closed loop from reference phase to output phase is H = L / (1 + L).

The code is taken here as a real number. The logic sends the DAC the integrator's whole part plus
the carry of a first-order sigma-delta of its eight fractional bits at the reference rate (the fine
dither, design review U4; dithered_code below), whose mean over any 256 cycles in a row equals the
integrator exactly, so the loop follows I(k) and the code's quantization is a white error of at
most one fine LSB, left out of these equations.
"""

import numpy as np

FREF = 50e6  # Hz, the reference
K_NOM = 130e3  # Hz per fine LSB, the oscillator gain the gains are designed for
ALPHA, BETA = 4.0, 0.09  # LSB per phase step, the RTL's proportional and integral gains


def gains(alpha=ALPHA, beta=BETA, k_hz=K_NOM, fref=FREF):
    """Loop gains (Kp, Ki) in output phase steps per reference cycle, per phase step of error."""
    return alpha * 12 * k_hz / fref, beta * 12 * k_hz / fref


def _check(kp, ki, delay, lag):
    if not (np.isfinite(kp) and np.isfinite(ki) and kp > 0 and ki >= 0):
        raise ValueError("need Kp > 0 and Ki >= 0")
    if delay not in (0, 1) or lag not in (0, 1):
        raise ValueError("delay and lag are 0 or 1")


def transfer(kp, ki, delay=1, lag=1):
    """Closed loop H(z) = num/den from reference to output phase, coefficients in descending z."""
    _check(kp, ki, delay, lag)
    num = np.polyadd(kp * np.array([1.0, -1.0]), ki * np.array([1.0, 0.0][: 2 - lag]))  # Kp(z-1) + Ki z^(1-lag)
    den = np.polymul([1.0] + [0.0] * delay, [1.0, -2.0, 1.0])  # z^delay (z-1)^2
    return num, np.polyadd(den, num)


def response(num, den, f, fref=FREF):
    """H(e^(j 2 pi f / fref)) on the frequencies f (Hz)."""
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / fref)
    return np.polyval(num, z) / np.polyval(den, z)


def figures(kp, ki, delay=1, lag=1, fref=FREF, points=200001):
    """(bandwidth Hz, peaking dB, noise bandwidth Hz) of the closed loop, on a grid 0..fref/2.

    Bandwidth: the highest frequency where |H|^2 >= 1/2. Peaking: the largest |H| in dB (0 for
    none). Noise bandwidth: the integral of |H|^2 from 0 to fref/2 (one-sided). Raises on an
    unstable loop or one whose |H| never falls 3 dB below fref/2.
    """
    num, den = transfer(kp, ki, delay, lag)
    if np.any(np.abs(np.roots(den)) >= 1):
        raise ValueError("the closed loop is unstable")
    f = np.linspace(0.0, fref / 2, int(points))
    h2 = np.abs(response(num, den, f, fref)) ** 2
    above = np.nonzero(h2 >= 0.5)[0][-1]
    if above == f.size - 1:
        raise ValueError("|H| does not fall 3 dB below fref/2")
    i = above  # interpolate the -3 dB crossing between grid points i and i+1
    bw = f[i] + (h2[i] - 0.5) / (h2[i] - h2[i + 1]) * (f[i + 1] - f[i])
    peaking = 10 * np.log10(max(h2.max(), 1.0))
    nbw = np.sum(0.5 * (h2[1:] + h2[:-1]) * np.diff(f))
    return bw, peaking, nbw


def step(kp, ki, n, phase=0.0, freq=0.0, delay=1, lag=1):
    """Per-cycle phase error phi_e(k), k = 0..n-1, in phase steps, starting in lock.

    At k = 0 the reference phase R_R steps by `phase` steps, or its frequency by `freq` steps a
    reference cycle (12 df / fref): R_R(k) = phase + freq k. u = 12 K OTW / fref is the code's
    deviation in phase steps a cycle.
    """
    _check(kp, ki, delay, lag)
    if int(n) != n or n < 1:
        raise ValueError("n must be a positive whole number")
    n = int(n)
    r_r = phase + freq * np.arange(n)
    phi_e = np.zeros(n)
    u = np.zeros(n + 1)  # u[k]: code in force from edge k to edge k+1
    r_v, integ = 0.0, 0.0
    for k in range(n):
        phi_e[k] = r_r[k] - r_v
        integ_next = integ + ki * phi_e[k]
        code = kp * phi_e[k] + (integ if lag else integ_next)
        integ = integ_next
        u[k + delay] = code
        r_v += u[k]
    return phi_e


def dithered_code(s, n, r=0):
    """The fine dither's codes over n reference cycles at a held integrator s (in 1/256 LSB, a
    whole number), from the residual r (0..255; 0 after reset and after a preset):

        code(k) = floor((s + r(k)) / 256),   r(k+1) = (s + r(k)) mod 256,   r(0) = r

    so code(k) is s's whole part plus the carry of its fraction and the residual, and the codes of
    any 256 cycles in a row add up to s.
    """
    if int(s) != s or s < 0 or int(n) != n or n < 1 or int(r) != r or not 0 <= r < 256:
        raise ValueError("need a whole s >= 0, a whole n >= 1 and a residual 0..255")
    codes = np.empty(int(n), dtype=np.int64)
    for k in range(int(n)):
        codes[k], r = divmod(int(s) + int(r), 256)
    return codes


if __name__ == "__main__":
    for name, delay, lag in [("RTL: delay 1, I(k)", 1, 1), ("delay 1, I(k+1)", 1, 0), ("delay 0, I(k)", 0, 1)]:
        for scale in (0.8, 1.0, 1.2):
            bw, pk, nbw = figures(*gains(k_hz=K_NOM * scale), delay=delay, lag=lag)
            print(f"{name:20s} K x{scale:.1f}: bw {bw / 1e6:.3f} MHz, peaking {pk:.2f} dB, noise bw {nbw / 1e6:.3f} MHz")

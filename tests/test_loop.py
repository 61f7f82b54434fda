"""model/loop.py: the design point against the specification's rows (the design review, O1), and
known answers of the machinery."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop  # noqa: E402

FREF = 50e6


@pytest.mark.parametrize("scale", [0.8, 1.0, 1.2])
def test_o1_bandwidth_and_peaking_within_rows(scale):
    """Specification row 4: 1.125-1.875 MHz, peaking below 2 dB, at K x0.8, x1, x1.2."""
    bw, peaking, _ = loop.figures(*loop.gains(loop.ALPHA, loop.BETA, loop.K_NOM * scale))
    assert 1.125e6 <= bw <= 1.875e6
    assert 0 < peaking < 2


def test_design_point_figures():
    """The RTL's form (code from edge k+1, OTW from I(k)): 1.445 MHz, 1.13 dB, 2.22 MHz."""
    kp, ki = loop.gains()
    assert kp == pytest.approx(0.1248) and ki == pytest.approx(0.002808)
    bw, peaking, nbw = loop.figures(kp, ki)
    assert bw == pytest.approx(1.445e6, abs=5e3)
    assert peaking == pytest.approx(1.13, abs=0.01)
    assert nbw == pytest.approx(2.224e6, abs=5e3)


def test_review_figures_come_from_otw_using_the_updated_integrator():
    """The design review's figures (O1) are those of OTW(k+1) = I(k+1) + alpha phi_e(k)."""
    for (alpha, beta, k), (bw_mhz, pk_db, nbw_mhz) in [
        ((4.0, 0.09, 130e3), (1.48, 1.1, 2.27)),  # the fix, figures given to 2 and 1 decimals
        ((3.5, 0.2, 150e3), (1.79, 2.35, 2.9)),  # the failing case
    ]:
        bw, peaking, nbw = loop.figures(*loop.gains(alpha, beta, k), lag=0)
        assert bw / 1e6 == pytest.approx(bw_mhz, abs=0.01)
        assert peaking == pytest.approx(pk_db, abs=0.05)
        assert nbw / 1e6 == pytest.approx(nbw_mhz, abs=0.03)


def test_first_order_loop_known_answer():
    """Ki = 0, no delay: H = Kp / (z - 1 + Kp), whose -3 dB point and noise bandwidth are closed form."""
    kp = 0.1
    p = 1 - kp
    bw_exact = FREF / (2 * np.pi) * np.arccos((1 + p**2 - 2 * kp**2) / (2 * p))
    nbw_exact = FREF / 2 * kp / (2 - kp)  # Parseval: sum of h[n]^2 = kp^2 / (1 - p^2)
    bw, peaking, nbw = loop.figures(kp, 0.0, delay=0)
    assert bw == pytest.approx(bw_exact, rel=1e-4)
    assert peaking == 0.0
    assert nbw == pytest.approx(nbw_exact, rel=1e-4)


def test_delay_adds_peaking():
    kp, ki = loop.gains()
    assert loop.figures(kp, ki, delay=0)[1] < loop.figures(kp, ki, delay=1)[1] - 0.05


def lfilter(b, a, x):
    """y = (b/a) x for coefficient lists of equal length (descending z = ascending z^-1)."""
    y = np.zeros(len(x))
    for n in range(len(x)):
        acc = sum(b[i] * x[n - i] for i in range(len(b)) if n - i >= 0)
        acc -= sum(a[i] * y[n - i] for i in range(1, len(a)) if n - i >= 0)
        y[n] = acc / a[0]
    return y


@pytest.mark.parametrize("delay, lag", [(1, 1), (1, 0), (0, 1)])
def test_step_simulation_matches_transfer(delay, lag):
    """The recurrences and H(z) agree: phi_e = (1 - H) R_R for a phase step and a frequency step."""
    kp, ki = loop.gains()
    num, den = loop.transfer(kp, ki, delay, lag)
    open_den = np.polysub(den, num)  # 1 - H = open_den / den
    num_pad = np.concatenate((np.zeros(len(den) - len(open_den)), open_den))
    n = 200
    for phase, freq in [(6.0, 0.0), (0.0, 12 * 10e6 / FREF)]:
        r_r = phase + freq * np.arange(n)
        want = lfilter(num_pad, den, r_r)
        got = loop.step(kp, ki, n, phase=phase, freq=freq, delay=delay, lag=lag)
        assert np.allclose(got, want, atol=1e-9)


def test_step_first_cycles_show_the_delay():
    """A phase step shows in R_V two edges later with the RTL's delay, one edge later without."""
    kp, ki = loop.gains()
    e = loop.step(kp, ki, 3, phase=6.0)
    assert e == pytest.approx([6.0, 6.0, 6.0 * (1 - kp)])
    e = loop.step(kp, ki, 2, phase=6.0, delay=0)
    assert e == pytest.approx([6.0, 6.0 * (1 - kp)])


def test_type_two_settles_phase_and_frequency_steps():
    kp, ki = loop.gains()
    assert abs(loop.step(kp, ki, 400, phase=6.0)[-1]) < 1e-3
    e = loop.step(kp, ki, 400, freq=12 * 10e6 / FREF)  # 10 MHz: 2.4 steps a cycle
    assert abs(e[-1]) < 1e-3 and e.max() > 10  # settles to zero after a real excursion


def test_bad_input_raises():
    with pytest.raises(ValueError):
        loop.figures(3.0, 0.1)  # unstable with the delay
    with pytest.raises(ValueError):
        loop.transfer(0.0, 0.01)
    with pytest.raises(ValueError):
        loop.transfer(0.1, -0.01)
    with pytest.raises(ValueError):
        loop.transfer(0.1, 0.01, delay=2)
    with pytest.raises(ValueError):
        loop.step(0.1, 0.01, 0)
    with pytest.raises(ValueError):
        loop.step(0.1, np.nan, 10)


@pytest.mark.parametrize("frac", [0, 1, 93, 255])
def test_dithered_code_mean_is_the_integrator(frac):
    """The fine dither (design review U4): within [whole, whole + 1], and any 256 cycles in a row
    add up to the integrator exactly, from any residual."""
    s = 256 * 6196 + frac
    for r in (0, 77, 255):
        codes = loop.dithered_code(s, 600, r)
        assert codes.min() >= 6196 and codes.max() <= 6197
        for k in (0, 1, 300, 344):
            assert codes[k:k + 256].sum() == s


def test_dithered_code_known_answers():
    """One LSB a 256 cycles carries once, at the last; a half alternates, the carry second."""
    codes = loop.dithered_code(256 * 100 + 1, 256)
    assert list(codes[:255]) == [100] * 255 and codes[255] == 101
    assert list(loop.dithered_code(256 * 100 + 128, 4)) == [100, 101, 100, 101]
    assert list(loop.dithered_code(256 * 100 + 128, 2, r=128)) == [101, 100]
    assert list(loop.dithered_code(256 * 100, 3, r=255)) == [100, 100, 100]


@pytest.mark.parametrize("args", [(1.5, 4), (-1, 4), (256, 0), (256, 4, 256), (256, 4, -1)])
def test_dithered_code_refuses(args):
    with pytest.raises(ValueError):
        loop.dithered_code(*args)

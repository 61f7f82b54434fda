"""Known-answer tests of model/measure.py: each answer is tight enough to catch a factor of 2, a
swapped edge or a flipped sign; each worst is tried with the larger value on either side; missing,
empty and garbled inputs must raise."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import measure  # noqa: E402

RNG_SEED = 20240611


def uneven_grid(t_end, dt, corners=(), seed=RNG_SEED):
    """Uneven time steps between 0.3 and 1.7 dt, with the given corner times added."""
    rng = np.random.default_rng(seed)
    steps = dt * rng.uniform(0.3, 1.7, int(2 * t_end / dt) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.union1d(t[t < t_end], np.asarray(corners, dtype=float))
    return t[(t >= 0) & (t <= t_end)]


def pulse_train(period, duty, t_edge, n, v=1.8):
    """Corners of a trapezoid wave: rises start at k period, last t_edge; falls start at duty period."""
    tc, vc = [], []
    for k in range(n):
        t0 = k * period
        tc += [t0, t0 + t_edge, t0 + duty * period, t0 + duty * period + t_edge]
        vc += [0, v, v, 0]
    return np.array(tc), np.array(vc)


# ---------------------------------------------------------------- read_wrdata


def test_read_repeated_and_single_scale(tmp_path):
    t = np.array([0.0, 1e-12, 3e-12, 7e-12])
    a, b = np.array([0, 0.5, 1.0, 1.8]), np.array([1.8, 1.0, 0.2, 0.0])
    rep = tmp_path / "rep.txt"
    np.savetxt(rep, np.column_stack([t, a, t, b]))
    single = tmp_path / "single.txt"
    single.write_text(" time v(a) v(b)\n" + "\n".join(f"{x:e} {y:e} {z:e}" for x, y, z in zip(t, a, b)))
    for path in (rep, single):
        d = measure.read_wrdata(path, ["v(a)", "v(b)"])
        assert np.array_equal(d["time"], t)
        assert np.array_equal(d["v(a)"], a) and np.array_equal(d["v(b)"], b)


def test_read_header_must_match_names(tmp_path):
    p = tmp_path / "h.txt"
    p.write_text(" time v(a) time v(b)\n0 0 0 1\n1e-12 1 1e-12 0\n")
    assert measure.read_wrdata(p, ["V(A)", "v(b)"])["V(A)"][1] == 1
    with pytest.raises(ValueError):
        measure.read_wrdata(p, ["v(b)", "v(a)"])  # swapped order


@pytest.mark.parametrize(
    "text",
    [
        "",  # empty
        "0 0\n",  # one row
        "0 0 0 0\n1e-12 1 2e-12 1\n",  # repeated time columns disagree
        "0 0 0\n1e-12 1 1\n2e-12 x 1\n",  # text in the data
        "0 0 0\n1e-12 1\n",  # ragged
        "0 0 0\n2e-12 1 1\n1e-12 1 1\n",  # time goes back
        "0 0 0\n1e-12 nan 1\n",  # non-finite
        "0 0 0 0 0\n1e-12 1 1 1 1\n",  # 5 columns for 2 vectors
    ],
)
def test_read_garbled_raises(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(p, ["a", "b"])


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", [])


# ---------------------------------------------------------------- crossings, frequency


def test_crossings_rise_and_fall_of_asymmetric_wave():
    period, duty, t_edge = 2e-9, 0.3, 100e-12
    tc, vc = pulse_train(period, duty, t_edge, 5)
    t = uneven_grid(10e-9, 40e-12, tc)
    v = np.interp(t, tc, vc)
    k = np.arange(5)
    rise = measure.crossings(t, v, 0.9, "rise")
    fall = measure.crossings(t, v, 0.9, "fall")
    assert np.allclose(rise, k * period + t_edge / 2, atol=1e-15, rtol=0)
    assert np.allclose(fall, k * period + duty * period + t_edge / 2, atol=1e-15, rtol=0)
    assert np.allclose(measure.crossings(t, v, 0.45, "rise"), k * period + t_edge / 4, atol=1e-15, rtol=0)


def test_crossings_bad_input_raises():
    t, v = np.array([0, 1e-12, 2e-12]), np.array([0, 1, 0])
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, "up")
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], v, 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, v[:2], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([], [], 0.5)
    with pytest.raises(ValueError):
        measure.crossings(t, [0, np.nan, 0], 0.5)


def test_frequency_of_600mhz_square_wave_unevenly_sampled():
    period = 1 / 600e6
    tc, vc = pulse_train(period, 0.4, 30e-12, 70)
    t = uneven_grid(110e-9, period / 50, tc)
    v = np.interp(t, tc, vc)
    f = measure.frequency(t, v, 0.9, 10e-9, 100e-9)
    assert f == pytest.approx(600e6, rel=1e-9)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9, 10e-9, 200e-9)  # past the record
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.9, 10e-9, 10.5e-9)  # one edge at most


# ---------------------------------------------------------------- phases against the reference


def test_cycle_phases_and_per_cycle_frequency():
    tvar = 0.3e-9 + 2e-9 * np.arange(60)  # 500 MHz, first edge 0.3 ns
    tref = 1.0e-9 + 20e-9 * np.arange(5)  # 50 MHz
    rv = measure.cycle_phases(tref, tvar)
    assert np.allclose(rv, 1.35 + 10 * np.arange(5), atol=1e-9)
    assert np.allclose(measure.per_cycle_frequency(tref, tvar), 500e6, rtol=1e-9)
    assert measure.cycle_phases([4.3e-9], tvar)[0] == pytest.approx(3.0)  # on an edge: f = 0


def test_per_cycle_frequency_follows_a_step():
    tvar = np.concatenate((2e-9 * np.arange(21), 40e-9 + np.arange(1, 60) / 550e6))
    tref = 1e-9 + 20e-9 * np.arange(5)
    f = measure.per_cycle_frequency(tref, tvar)
    assert f[0] == pytest.approx(500e6, rel=1e-9)
    assert np.allclose(f[2:], 550e6, rtol=1e-9)


def test_cycle_phases_bad_input_raises():
    tvar = 2e-9 * np.arange(10)
    with pytest.raises(ValueError):
        measure.cycle_phases([-1e-9], tvar)  # before the first output edge
    with pytest.raises(ValueError):
        measure.cycle_phases([30e-9], tvar)  # after the last
    with pytest.raises(ValueError):
        measure.cycle_phases([3e-9, 1e-9], tvar)
    with pytest.raises(ValueError):
        measure.cycle_phases([], tvar)
    with pytest.raises(ValueError):
        measure.per_cycle_frequency([3e-9], tvar)


def test_phase_error_sign_and_wrap():
    tref = 21e-9 + 20e-9 * np.arange(3)
    for lead, err in [(0.35, 0.10), (0.15, -0.10), (0.80, -0.45), (0.75, 0.5)]:
        tvar = tref[0] - lead * 2e-9 + 2e-9 * np.arange(-5, 30)
        assert np.allclose(measure.phase_error(tref, tvar), err, atol=1e-9)
    assert measure.phase_error(tref, tref[0] - 0.35 * 2e-9 + 2e-9 * np.arange(-5, 30), 0.35)[0] == pytest.approx(0, abs=1e-9)


# ---------------------------------------------------------------- lock time


def test_lock_time_known_cycle():
    tref = 20e-9 * np.arange(100)
    e = np.where(np.arange(100) < 30, 0.3, 0.01)
    assert measure.lock_time(tref, e, t_start=0.0) == pytest.approx(45 * 20e-9)
    assert measure.lock_time(tref, e, t_start=100e-9) == pytest.approx(45 * 20e-9 - 100e-9)
    e[29] = -0.3  # the sign of the error does not matter
    assert measure.lock_time(tref, e, t_start=0.0) == pytest.approx(45 * 20e-9)
    e[30:] = 1 / 12  # exactly one step is in lock
    assert measure.lock_time(tref, e, t_start=0.0) == pytest.approx(45 * 20e-9)


def test_lock_time_relock_is_not_early():
    tref = 20e-9 * np.arange(100)
    e = np.where(np.arange(100) < 30, 0.3, 0.01)
    e[50] = -0.09  # leaves lock after a clean 16-cycle window
    assert measure.lock_time(tref, e, t_start=0.0) == pytest.approx(66 * 20e-9)


def test_lock_time_window_starts_after_t_start():
    tref = 20e-9 * np.arange(40)
    e = np.full(40, 0.01)
    assert measure.lock_time(tref, e, t_start=200e-9) == pytest.approx(25 * 20e-9 - 200e-9)


def test_lock_time_failures():
    tref = 20e-9 * np.arange(100)
    e = np.full(100, 0.01)
    e[90] = 0.2  # leaves at the end: no window holds to the end
    with pytest.raises(measure.LockError):
        measure.lock_time(tref, e, t_start=0.0)
    with pytest.raises(measure.LockError):
        measure.lock_time(tref[:15], e[:15], t_start=0.0)  # shorter than the window
    with pytest.raises(ValueError):
        measure.lock_time(tref, e[:99], t_start=0.0)
    with pytest.raises(ValueError):
        measure.lock_time(tref, e)  # no start
    e[5] = np.nan
    with pytest.raises(ValueError):
        measure.lock_time(tref, e, t_start=0.0)


# ---------------------------------------------------------------- spur


def bessel_j(n, x, terms=30):
    m = np.arange(terms)
    fact = np.array([float(np.prod(np.arange(1, k + 1))) for k in range(terms + n + 1)])
    return float(np.sum((-1.0) ** m / (fact[m] * fact[m + n]) * (x / 2) ** (2 * m + n)))


FC, FR = 600e6, 50e6


def test_spur_of_phase_modulated_carrier():
    beta = 0.05
    t = uneven_grid(480e-9, 1 / FC / 50)
    v = 0.9 + 0.9 * np.cos(2 * np.pi * FC * t + beta * np.sin(2 * np.pi * FR * t))
    want = 20 * np.log10(bessel_j(1, beta) / bessel_j(0, beta))  # -32.0 dBc
    got = measure.spur_dbc(t, v, FC, FR, 13e-9, 20, 4)
    assert got == pytest.approx(want, abs=0.1)


@pytest.mark.parametrize("lower_db, upper_db", [(-30, -40), (-40, -30)])
def test_spur_picks_larger_sideband_either_side(lower_db, upper_db):
    t = uneven_grid(480e-9, 1 / FC / 50)
    a = lambda db: 10 ** (db / 20)  # noqa: E731
    v = (
        np.cos(2 * np.pi * FC * t)
        + a(lower_db) * np.cos(2 * np.pi * (FC - FR) * t)
        + a(upper_db) * np.cos(2 * np.pi * (FC + 3 * FR) * t + 1.0)
        + a(-10) * np.cos(2 * np.pi * (FC + 5 * FR) * t)  # outside kmax = 4: not counted
    )
    assert measure.spur_dbc(t, v, FC, FR, 5e-9, 20, 4) == pytest.approx(-30, abs=0.1)


def test_spur_window_ending_at_the_record_end():
    t = uneven_grid(100e-9, 1 / FC / 50)
    v = np.cos(2 * np.pi * FC * t) + 0.01 * np.cos(2 * np.pi * (FC + FR) * t)
    n = int(t[-1] * FR) - 1
    assert measure.spur_dbc(t, v, FC, FR, t[-1] - n / FR, n, 4) == pytest.approx(-40, abs=0.1)


def test_spur_bad_input_raises():
    t = uneven_grid(100e-9, 1 / FC / 50)
    v = np.cos(2 * np.pi * FC * t)
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, FC, FR, 5e-9, 20, 4)  # window past the record
    with pytest.raises(ValueError):
        measure.spur_dbc(t, v, FC, FR, 0, 4, 12)  # reaches the second harmonic
    with pytest.raises(ValueError):
        measure.spur_dbc(t, np.zeros_like(t), FC, FR, 0, 4, 4)  # no carrier


# ---------------------------------------------------------------- power


def test_power_known_current_and_sign():
    # dense steps early, sparse late: a plain sample mean would be biased
    t = np.concatenate((np.linspace(0, 0.5e-6, 2001), np.linspace(0.6e-6, 1e-6, 5)))
    i = -(5e-3 + 5e-3 * t / 1e-6)  # ngspice's source current: negative when feeding the circuit
    assert measure.power_mw(t, i, 1.8, 0.2e-6, 0.8e-6) == pytest.approx(1.8 * 7.5, rel=1e-9)
    assert measure.power_mw(t, i, np.full_like(t, 1.8), 0.2e-6, 0.8e-6) == pytest.approx(13.5, rel=1e-9)
    with pytest.raises(ValueError):
        measure.power_mw(t, -i, 1.8, 0.2e-6, 0.8e-6)  # sign flipped
    assert measure.power_mw(t, np.zeros_like(t), 1.8, 0.2e-6, 0.8e-6) == 0.0  # an idle supply
    with pytest.raises(ValueError):
        measure.power_mw(t, i, 1.8, 0.2e-6, 1.2e-6)  # window past the record
    with pytest.raises(ValueError):
        measure.power_mw(t, i[:-1], 1.8, 0.2e-6, 0.8e-6)


# ---------------------------------------------------------------- phase spacing


def phase_edges(err, period=1 / 600e6, cycles=20, t0=0.1e-9):
    steps = period / 12 * (1 + np.asarray(err))
    offsets = np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    return [t0 + off + period * np.arange(cycles) for off in offsets]


@pytest.mark.parametrize(
    "err, want",
    [([0.03, -0.03] * 6, 3.0), ([0.04, -0.02, -0.02] + [0.0] * 9, np.sqrt(2.0)), ([0.0] * 12, 0.0)],
)
def test_rms_spacing_known(err, want):
    assert measure.rms_spacing_pct(phase_edges(err), 1 / 600e6) == pytest.approx(want, abs=1e-6)


def test_rms_spacing_bad_input_raises():
    edges = phase_edges([0.0] * 12)
    with pytest.raises(ValueError):
        measure.rms_spacing_pct(edges[:11], 1 / 600e6)
    with pytest.raises(ValueError):
        measure.rms_spacing_pct(edges, 1 / 400e6)  # wrong period
    swapped = edges[:1] + [edges[2], edges[1]] + edges[3:]
    with pytest.raises(ValueError):
        measure.rms_spacing_pct(swapped, 1 / 600e6)
    with pytest.raises(ValueError):
        measure.rms_spacing_pct([e[:1] for e in edges], 1 / 600e6)  # no whole cycle


# ---------------------------------------------------------------- pair crossings (the latches' boundaries)


def pwl(t, corners):
    """A piecewise-linear line through (time, volts) corners, flat beyond them."""
    tc, vc = zip(*corners)
    return np.interp(t, tc, vc)


def known_pair():
    """ls_a rises over 1.00-1.10 ns and falls slowly over 2.00-2.20 ns; ls_b falls slowly over
    1.05-1.25 ns and rises over 2.05-2.10 ns. a = b at 1.0833 ns (rising) and 2.08 ns (falling);
    the same-side windows are 1.15 - 1.05 = +100 ps and 2.10 - 2.075 = +25 ps (both above)."""
    v = 1.8
    a = [(0, 0), (1.00e-9, 0), (1.10e-9, v), (2.00e-9, v), (2.20e-9, 0), (3e-9, 0)]
    b = [(0, v), (1.05e-9, v), (1.25e-9, 0), (2.05e-9, 0), (2.10e-9, v), (3e-9, v)]
    t = uneven_grid(3e-9, 7e-12, corners=[c[0] for c in a + b])
    return t, pwl(t, a), pwl(t, b)


def test_pair_crossings_known_answer():
    t, a, b = known_pair()
    rise, fall = measure.pair_crossings(t, a, b)
    assert rise == pytest.approx([1.0 / 1.2 * 1.3e-9], abs=1e-15)          # 1.08333 ns
    assert fall == pytest.approx([2.08e-9], abs=1e-15)
    rise, fall = measure.pair_crossings(t, b, a)                            # the other latch of the pair
    assert rise == pytest.approx([2.08e-9], abs=1e-15) and fall == pytest.approx([1.3e-9 / 1.2], abs=1e-15)


def test_same_side_windows_known_answer_and_sign():
    t, a, b = known_pair()
    rise, fall = measure.pair_crossings(t, a, b)
    assert measure.same_side_windows(t, a, b, 0.9, rise, 0.3e-9) == pytest.approx([100e-12], abs=1e-16)
    assert measure.same_side_windows(t, b, a, 0.9, fall, 0.3e-9) == pytest.approx([25e-12], abs=1e-16)
    # both below: b falls over 1.00-1.40 ns, a rises late over 1.20-1.30 ns; a = b at 1.24 ns,
    # b crosses 0.9 V at 1.20 ns, a at 1.25 ns: -50 ps
    late = pwl(t, [(0, 0), (1.2e-9, 0), (1.3e-9, 1.8), (3e-9, 1.8)])
    slow = pwl(t, [(0, 1.8), (1.0e-9, 1.8), (1.4e-9, 0), (3e-9, 0)])
    up = measure.crossings(t, late - slow, 0.0, "rise")
    assert up == pytest.approx([1.24e-9], abs=1e-15)
    assert measure.same_side_windows(t, late, slow, 0.9, up, 0.3e-9) == pytest.approx([-50e-12], abs=1e-16)


@pytest.mark.parametrize("groups, want", [
    ([[30e-12, -45e-12], [40e-12]], (45e-12, 0, 1)),
    ([[40e-12], [30e-12, -45e-12]], (45e-12, 1, 1)),
    ([[50e-12], [-45e-12, 10e-12]], (50e-12, 0, 0)),
    ([[-45e-12, 10e-12], [50e-12]], (50e-12, 1, 0)),
])
def test_worst_window_either_order(groups, want):
    got = measure.worst_window(groups)
    assert got[0] == pytest.approx(want[0], abs=1e-18) and got[1:] == want[1:]


def test_pair_and_window_bad_input_raises():
    t, a, b = known_pair()
    rise, _ = measure.pair_crossings(t, a, b)
    with pytest.raises(ValueError):
        measure.pair_crossings(t, a, np.zeros_like(t))                     # a dead line: never falls
    with pytest.raises(ValueError):
        measure.pair_crossings(t, a, [])                                   # a missing line
    with pytest.raises(ValueError):
        measure.pair_crossings(t, a, np.where(t > 2e-9, np.nan, b))        # garbled
    with pytest.raises(ValueError):
        measure.pair_crossings(t[:-1], a, b)                               # lengths differ
    with pytest.raises(ValueError):                                        # rises twice in a row
        measure.pair_crossings(np.arange(6.0), [0, 1, 0, 1, 2, 0], [1] * 6)
    with pytest.raises(ValueError):
        measure.same_side_windows(t, a, b, 0.9, rise, 40e-12)              # no edge within reach
    with pytest.raises(ValueError):
        measure.same_side_windows(t, a, np.full_like(t, 1.8), 0.9, rise, 0.3e-9)   # falling line stuck
    with pytest.raises(ValueError):
        measure.same_side_windows(t, a, b, 0.9, [], 0.3e-9)
    with pytest.raises(ValueError):
        measure.worst_window([])
    with pytest.raises(ValueError):
        measure.worst_window([[40e-12], []])
    with pytest.raises(ValueError):
        measure.worst_window([[40e-12, np.nan]])


# ---------------------------------------------------------------- model against transistors


@pytest.mark.parametrize("bump_a, bump_b", [(0.15, 0.10), (0.10, 0.15)])
def test_freq_deviation_error_picks_largest_either_way(bump_a, bump_b):
    step = 10e6
    t = 20e-9 * np.arange(50)
    dev = -step * np.exp(-np.arange(50) / 10)
    dev_a, dev_b = dev.copy(), dev.copy()
    dev_a[7] += bump_a * step
    dev_b[20] += bump_b * step
    got = measure.freq_deviation_error(t, dev_a, t + 1e-12, dev_b, -step)
    assert got == pytest.approx(15.0, abs=0.01)


def test_freq_deviation_error_bad_input_raises():
    t = 20e-9 * np.arange(50)
    d = np.zeros(50)
    with pytest.raises(ValueError):
        measure.freq_deviation_error(t, d, t, d, 0.0)
    with pytest.raises(ValueError):
        measure.freq_deviation_error(t, d, t + 2e-6, d, 1e6)  # no overlap
    with pytest.raises(ValueError):
        measure.freq_deviation_error(t, d[:-1], t, d, 1e6)


# ---------------------------------------------------------------- co-simulation time reversals

REV = "Error: time reversal ({}->{}) in Icarus Shim VPI!"


def test_read_reversals_known_answer():
    text = "\n".join(["Circuit: loop", REV.format("6.2319e-08", "6.230403407e-08"), "Note: ok",
                      "  " + REV.format("1.5e-06", "1.49996e-06")])
    got = measure.read_reversals(text)
    assert len(got) == 2
    assert got[0] == (6.2319e-08, 6.230403407e-08)
    assert abs((got[1][0] - got[1][1]) - 40e-12) < 1e-18
    assert measure.read_reversals("no reversal here\n") == []


@pytest.mark.parametrize("line", ["Error: time reversal in Icarus Shim VPI!",          # no times
                                  REV.format("1e-6", "abc"),                           # garbled
                                  REV.format("1e-6", "2e-6"),                          # forwards
                                  REV.format("nan", "1e-6")])
def test_read_reversals_garbled_raises(line):
    with pytest.raises(ValueError):
        measure.read_reversals(line)


def test_check_reversals_counts_and_picks_the_longest_either_order():
    edges = np.array([10e-9, 20e-9, 30e-9])
    a, b = (15.0e-9, 14.99e-9), (25.0e-9, 24.96e-9)     # 10 ps and 40 ps, away from the edges
    for revs in ([a, b], [b, a]):
        count, longest = measure.check_reversals(revs, edges, 60e-12)
        assert count == 2 and abs(longest - 40e-12) < 1e-18
    assert measure.check_reversals([], edges, 60e-12) == (0, 0.0)


@pytest.mark.parametrize("rev", [(20.03e-9, 20.02e-9),     # spans nothing but lies 20 ps after an edge
                                 (19.95e-9, 19.93e-9),     # 50 ps before an edge
                                 (15.1e-9, 15.0e-9)])      # 100 ps: longer than the largest step
def test_check_reversals_refuses_one_near_an_edge_or_too_long(rev):
    with pytest.raises(ValueError):
        measure.check_reversals([rev], np.array([10e-9, 20e-9, 30e-9]), 60e-12)


def test_check_reversals_bad_input_raises():
    with pytest.raises(ValueError):
        measure.check_reversals([(1e-9, 0.9e-9)], np.array([]), 60e-12)
    with pytest.raises(ValueError):
        measure.check_reversals([(1e-9, 0.9e-9)], np.array([2e-9]), 0)


# ---------------------------------------------------------------- a line's reference-rate kick

def _kicked_line(kick, slot=3, n_ref=20, per=12, t_out=1 / 600e6, wander=0.0):
    tref = np.arange(n_ref + 1) * per * t_out + 0.3e-9
    edges = []
    for c in range(n_ref):
        for k in range(per):
            t = tref[c] + (k + 0.4) * t_out + wander * np.sin(0.3 * c)
            edges.append(t + (kick if k == slot else 0.0))
    return np.array(edges), tref, t_out


def test_period_modulation_reads_twice_a_single_edge_kick():
    e, tref, t_out = _kicked_line(5e-12)
    assert measure.period_modulation_pp(e, tref, t_out) == pytest.approx(10e-12, rel=1e-6)
    e, tref, t_out = _kicked_line(-3e-12, slot=7)          # the sign of the kick does not matter
    assert measure.period_modulation_pp(e, tref, t_out) == pytest.approx(6e-12, rel=1e-6)


def test_period_modulation_of_a_clean_line_is_zero_even_with_slow_wander():
    e, tref, t_out = _kicked_line(0.0, wander=2e-12)
    assert measure.period_modulation_pp(e, tref, t_out) < 0.5e-12


def test_period_modulation_refuses_bad_records():
    e, tref, t_out = _kicked_line(5e-12)
    with pytest.raises(ValueError):
        measure.period_modulation_pp(e[::-1], tref, t_out)          # not increasing
    with pytest.raises(ValueError):
        measure.period_modulation_pp([], tref, t_out)
    with pytest.raises(ValueError):
        measure.period_modulation_pp(e, tref[:3], t_out)            # too few reference cycles
    with pytest.raises(ValueError):
        measure.period_modulation_pp(e, tref, 2 * t_out)            # a wrong period


# ---------------------------------------------------------------- the loop in lock: phase, pairs, duty


def _tone(n=60, offset=-0.05, amp=0.01, t_lock_index=10, spikes=()):
    """Phase errors (cycles) a reference period apart: a tone of `amp` cycles and ten samples a
    period about `offset` from sample t_lock_index on, 0.3 cycles before it; spikes: (index, value)."""
    t = 2e-9 + 20e-9 * np.arange(n)
    k = np.arange(n) - t_lock_index
    e = np.where(k >= 0, offset + amp * np.sin(2 * np.pi * k / 10), 0.3)
    for i, v in spikes:
        e[i] = v
    return t, e, t[t_lock_index]


def test_locked_phase_known_tone_in_steps():
    t, e, t_lock = _tone()
    rms, pp = measure.locked_phase_steps(t, e, t_lock)
    # 50 samples, five whole periods: 0.12 / sqrt(2) steps rms about the offset; 0.12 x 2 sin(0.4 pi) pp
    assert rms == pytest.approx(0.12 / np.sqrt(2), rel=1e-9)
    assert pp == pytest.approx(0.24 * np.sin(0.4 * np.pi), rel=1e-9)
    rms0, pp0 = measure.locked_phase_steps(*_tone(offset=0.0)[:2], t_lock)   # the offset is not in it
    assert (rms0, pp0) == pytest.approx((rms, pp), rel=1e-9)


def test_locked_phase_reads_only_after_lock():
    t, e, t_lock = _tone(spikes=[(5, 0.45)])                 # before lock: not read
    assert measure.locked_phase_steps(t, e, t_lock)[1] == pytest.approx(0.24 * np.sin(0.4 * np.pi), rel=1e-9)


@pytest.mark.parametrize("spikes", [[(15, -0.05 + 0.04), (50, -0.05 - 0.03)], [(15, -0.05 - 0.03), (50, -0.05 + 0.04)]])
def test_locked_phase_peak_to_peak_either_order(spikes):
    t, e, t_lock = _tone(amp=0.0, spikes=spikes)
    rms, pp = measure.locked_phase_steps(t, e, t_lock)
    assert pp == pytest.approx(12 * 0.07, rel=1e-9)
    want = np.std(12 * np.concatenate([np.full(48, -0.05), [-0.01, -0.08]]))
    assert rms == pytest.approx(want, rel=1e-9)


def test_locked_phase_bad_input_raises():
    t, e, t_lock = _tone()
    with pytest.raises(ValueError):
        measure.locked_phase_steps(t, e, t[-1] + 1e-9)       # no sample after lock
    with pytest.raises(ValueError):
        measure.locked_phase_steps(t, e, t[-15])             # 15 samples, fewer than a lock window
    with pytest.raises(ValueError):
        measure.locked_phase_steps(t, 12 * e, t_lock)        # steps, not cycles
    with pytest.raises(ValueError):
        measure.locked_phase_steps(t, e[:-1], t_lock)
    bad = e.copy()
    bad[30] = np.nan
    with pytest.raises(ValueError):
        measure.locked_phase_steps(t, bad, t_lock)
    with pytest.raises(ValueError):
        measure.locked_phase_steps([], [], t_lock)


T_LINE = 1 / 600e6
T_EDGE = 60e-12


def line_wave(t, rises, falls, t_edge=T_EDGE, v=1.8):
    """A trapezoid line on the grid t: ramps of t_edge starting at each rise and fall (vdd/2 is
    crossed t_edge / 2 after the start); low before the first edge if it is a rise."""
    starts = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    level = 0.0 if starts[0][1] == 1 else v
    tc, vc = [0.0], [level]
    for x, up in starts:
        tc += [x, x + t_edge]
        vc += [level, v if up else 0.0]
        level = v if up else 0.0
    return np.interp(t, tc, vc)


def pair(n=40, rise_gap=70e-12, fall_gap=30e-12, odd=None):
    """a rises at k T and falls at k T + T/2; b falls rise_gap after a rises (both high for
    rise_gap; negative: both low before) and rises fall_gap after a falls (both low). odd: (cycle,
    gap) for one of b's falls."""
    k = np.arange(n)
    ra, fa = 1e-9 + k * T_LINE, 1e-9 + k * T_LINE + T_LINE / 2
    fb, rb = ra + rise_gap, fa + fall_gap
    if odd is not None:
        fb[odd[0]] = ra[odd[0]] + odd[1]
    corners = np.concatenate([ra, fa, fb, rb, ra + T_EDGE, fa + T_EDGE, fb + T_EDGE, rb + T_EDGE])
    t = uneven_grid(1e-9 + n * T_LINE, 15e-12, corners)
    return t, line_wave(t, ra, fa), line_wave(t, rb, fb)


@pytest.mark.parametrize("rise_gap, fall_gap", [(70e-12, 30e-12), (30e-12, 70e-12), (-70e-12, 30e-12),
                                                (30e-12, -70e-12)])
def test_pair_window_known_either_edge_and_side(rise_gap, fall_gap):
    t, a, b = pair(rise_gap=rise_gap, fall_gap=fall_gap)
    assert measure.pair_window(t, a, b, 0.9, 5e-9) == pytest.approx(70e-12, abs=0.01e-12)
    assert measure.pair_window(t, b, a, 0.9, 5e-9) == pytest.approx(70e-12, abs=0.01e-12)


@pytest.mark.parametrize("cycle", [8, 33])
def test_pair_window_picks_one_wide_event_early_or_late(cycle):
    t, a, b = pair(rise_gap=50e-12, fall_gap=40e-12, odd=(cycle, 110e-12))
    assert measure.pair_window(t, a, b, 0.9, 5e-9) == pytest.approx(110e-12, abs=0.01e-12)


def test_pair_window_reads_only_after_t0():
    t, a, b = pair(rise_gap=50e-12, fall_gap=40e-12, odd=(3, 200e-12))
    assert measure.pair_window(t, a, b, 0.9, 3e-9 + 4 * T_LINE) == pytest.approx(50e-12, abs=0.01e-12)
    assert measure.pair_window(t, a, b, 0.9, 0.0) == pytest.approx(200e-12, abs=0.01e-12)


def test_pair_window_bad_input_raises():
    t, a, b = pair()
    with pytest.raises(ValueError):
        measure.pair_window(t, a, a, 0.9, 5e-9)              # the same line: no opposite edge near
    with pytest.raises(ValueError):
        measure.pair_window(t, a, np.full_like(a, 1.8), 0.9, 5e-9)   # a stuck partner
    with pytest.raises(ValueError):
        measure.pair_window(t, a, b, 0.9, t[-1] - T_LINE)    # no edges after t0
    glitch = b.copy()
    near = (t > 1e-9 + 10 * T_LINE + 200e-12) & (t < 1e-9 + 10 * T_LINE + 260e-12)
    glitch[near] = 1.8                                       # b back high for 60 ps after its fall
    with pytest.raises(ValueError):
        measure.pair_window(t, a, glitch, 0.9, 5e-9)
    with pytest.raises(ValueError):
        measure.pair_window(t, a, b[:-1], 0.9, 5e-9)
    bad = b.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        measure.pair_window(t, a, bad, 0.9, 5e-9)


def twelve(gaps):
    """The twelve lines: pair k (lines k and k + 6) with both gaps gaps[k], k = 0..5."""
    lines = [None] * 12
    t = None
    for k, gap in enumerate(gaps):
        tk, a, b = pair(n=12, rise_gap=gap, fall_gap=gap)
        t = tk if t is None else t
        lines[k], lines[k + 6] = np.interp(t, tk, a), np.interp(t, tk, b)
    return t, lines


@pytest.mark.parametrize("gaps, want", [([40e-12, 90e-12, 40e-12, 40e-12, 60e-12, 40e-12], 1),
                                        ([40e-12, 60e-12, 40e-12, 40e-12, 90e-12, 40e-12], 4)])
def test_worst_pair_window_either_order(gaps, want):
    t, lines = twelve(gaps)
    window, k = measure.worst_pair_window(t, lines, 0.9, 3e-9)
    assert k == want and window == pytest.approx(90e-12, abs=1e-12)


def test_worst_pair_window_needs_twelve_lines():
    t, lines = twelve([40e-12] * 6)
    with pytest.raises(ValueError):
        measure.worst_pair_window(t, lines[:11], 0.9, 3e-9)


def clock(duty, n=30, t_edge=80e-12):
    k = np.arange(n)
    rises = 1e-9 + k * T_LINE
    falls = rises + duty * T_LINE
    t = uneven_grid(1e-9 + n * T_LINE, 15e-12, np.concatenate([rises, falls, rises + t_edge, falls + t_edge]))
    return t, line_wave(t, rises, falls, t_edge)


@pytest.mark.parametrize("duty", [0.3, 0.556, 0.7])
def test_duty_known(duty):
    t, v = clock(duty)
    assert measure.duty_pct(t, v, 0.9, 2e-9) == pytest.approx(100 * duty, abs=1e-6)


def test_duty_reads_whole_periods_after_t0():
    t, v = clock(0.5)
    late = t > 1e-9 + 10 * T_LINE
    t2, v2 = clock(0.3)
    v = np.where(late, np.interp(t, t2, v2), v)              # 50 % up to cycle 10, 30 % after
    assert measure.duty_pct(t, v, 0.9, 1e-9 + 10.5 * T_LINE) == pytest.approx(30, abs=1e-3)


def test_duty_bad_input_raises():
    t, v = clock(0.5)
    with pytest.raises(ValueError):
        measure.duty_pct(t, np.zeros_like(v), 0.9, 2e-9)     # no edges
    with pytest.raises(ValueError):
        measure.duty_pct(t, v, 0.9, t[-1] - 1.5 * T_LINE)   # one whole period at most
    glitch = v.copy()
    glitch[(t > 1e-9 + 12.2 * T_LINE) & (t < 1e-9 + 12.3 * T_LINE)] = 0.0   # a dip inside a high phase
    with pytest.raises(ValueError):
        measure.duty_pct(t, glitch, 0.9, 2e-9)
    bad = v.copy()
    bad[50] = np.inf
    with pytest.raises(ValueError):
        measure.duty_pct(t, bad, 0.9, 2e-9)
    with pytest.raises(ValueError):
        measure.duty_pct(t[:-1], v, 0.9, 2e-9)


# ---- the latches' instant, code, plateaus and the logic's flag (design review U1, U2)

def _pair(t, f=600e6, delay=0.0):
    ph = f * (t - delay)
    return 0.9 + 0.9 * np.sin(2 * np.pi * ph), 0.9 - 0.9 * np.sin(2 * np.pi * ph)


def test_latch_frame_phase_known_delay_and_refusals():
    t = np.arange(0, 200e-9, 1e-12)
    ck = 1.8 * (((t - 5e-9) % 20e-9) < 10e-9) * (t > 5e-9)
    a, b = _pair(t)
    inst, ph = measure.latch_frame_phase(t, ck, a, b, 0.9, 0.0)
    # ck rises at 5 ns + k 20 ns, whole cycles of 600 MHz: the pair's own crossing; 250 ps later, 0.15 cycle
    assert np.allclose(measure.wrap(ph), 0.0, atol=2e-3)
    inst2, ph2 = measure.latch_frame_phase(t, ck, a, b, 0.9, 250e-12)
    assert np.allclose(inst2 - inst[:inst2.size], 250e-12, atol=1e-15)
    assert np.allclose((ph2 - ph[:ph2.size]), 0.15, atol=1e-3)            # 250 ps of 1.667 ns
    # a swapped pair reads half a cycle away
    _, ph3 = measure.latch_frame_phase(t, ck, b, a, 0.9, 250e-12)
    assert np.allclose(measure.wrap(ph3 - ph2[:ph3.size]), 0.5, atol=2e-3) or \
        np.allclose(measure.wrap(ph3 - ph2[:ph3.size]), -0.5, atol=2e-3)
    inst4, ph4 = measure.latch_frame_phase(t, ck, a, b, 0.9, -250e-12)
    assert np.allclose(measure.wrap(ph4 - ph[:ph4.size]), -0.15, atol=1e-3)
    for bad in (1e-9, np.nan):
        with pytest.raises(ValueError):
            measure.latch_frame_phase(t, ck, a, b, 0.9, bad)
    with pytest.raises(ValueError):
        measure.latch_frame_phase(t, ck[:-1], a, b, 0.9, 0.0)


def test_code_words_pack_the_lines():
    t = np.linspace(0, 10e-9, 1001)
    lines = [1.8 * (t > 2e-9), np.zeros_like(t), 1.8 * (t > 6e-9)]
    assert list(measure.code_words(t, lines, 0.9, [1e-9, 3e-9, 7e-9])) == [0, 1, 5]
    with pytest.raises(ValueError):
        measure.code_words(t, lines, 0.9, [1e-9, 11e-9])
    with pytest.raises(ValueError):
        measure.code_words(t, [], 0.9, [1e-9])


def test_longest_plateau_known_runs():
    t = 20e-9 * np.arange(12)
    f = np.full(11, 600e6)
    f[[0, 5]] += 5e3                                   # cycles 0 and 5 off by 5 kHz
    phase = np.concatenate(([0.0], np.cumsum(f * 20e-9)))
    codes = np.zeros(11, dtype=int)
    assert measure.longest_plateau(t, phase, codes, 600e6, 1e3) == 5          # cycles 6-10
    codes[8] = 1                                       # cycle 8 and 9 change the code
    assert measure.longest_plateau(t, phase, codes, 600e6, 1e3) == 4          # cycles 1-4
    assert measure.longest_plateau(t, phase, codes, 600e6, 6e3) == 7          # cycles 1-7
    with pytest.raises(ValueError):
        measure.longest_plateau(t, phase, codes[:-1], 600e6, 1e3)
    with pytest.raises(ValueError):
        measure.longest_plateau(t, phase, codes, 600e6, 0.0)


def test_code_mismatch_counts_and_margin():
    t = np.arange(0, 100e-9, 1e-12)
    pairs = []
    for k in range(12):
        a, _ = _pair(t, delay=k / 12 / 600e6)
        b, _ = _pair(t, delay=((k + 6) % 12) / 12 / 600e6)
        pairs.append((a, b))
    inst = np.array([10.03e-9, 30.03e-9, 50.03e-9, 70.03e-9])
    right = np.column_stack([np.interp(inst, t, a - b) > 0 for a, b in pairs]).astype(int)
    assert measure.code_mismatch(t, pairs, inst, right, 13.9e-12)[0] == 0
    wrong = right.copy()
    wrong[1, 4] ^= 1
    wrong[3, 9] ^= 1
    assert measure.code_mismatch(t, pairs, inst, wrong, 13.9e-12)[0] == 2
    with pytest.raises(ValueError):
        measure.code_mismatch(t, pairs[:11], inst, right, 13.9e-12)
    with pytest.raises(ValueError):
        measure.code_mismatch(t, [], inst, right[:, :0], 13.9e-12)
    with pytest.raises(ValueError):
        measure.code_mismatch(t, pairs, inst, right[:, :11], 13.9e-12)


def test_flag_time_rises_for_good():
    t = np.linspace(0, 3e-6, 3001)
    v = 1.8 * ((t > 1.0e-6) & (t < 1.2e-6) | (t > 1.5e-6))
    assert measure.flag_time(t, v, 0.9, 0.2e-6) == pytest.approx(1.3e-6, abs=2e-9)
    with pytest.raises(measure.LockError):
        measure.flag_time(t, 1.8 * ((t > 1.0e-6) & (t < 2e-6)), 0.9, 0.2e-6)


def stage_pair(t, delay, f=600e6):
    """A pair of complementary sines (ls0, ls6) and the isolating stages' outputs (bl6, bl0), the
    inverted lines `delay` later."""
    ls0 = 0.9 + 0.9 * np.sin(2 * np.pi * f * t)
    bl0 = 0.9 - 0.9 * np.sin(2 * np.pi * f * (t - delay))
    return (ls0, 1.8 - ls0), (1.8 - bl0, bl0)


@pytest.mark.parametrize("delay", [30e-12, 60e-12, -20e-12])
def test_pair_delay_known_answer_and_sign(delay):
    t = np.arange(0, 20e-9, 1e-12)
    lines, inputs = stage_pair(t, delay)
    assert measure.pair_delay(t, lines, inputs) == pytest.approx(delay, abs=0.05e-12)
    # the pairs the other way round: the same delay with its sign turned
    assert measure.pair_delay(t, inputs, lines) == pytest.approx(-delay, abs=0.05e-12)


def test_pair_delay_refuses_far_or_missing_pairs():
    t = np.arange(0, 20e-9, 1e-12)
    lines, inputs = stage_pair(t, 30e-12)
    with pytest.raises(ValueError):
        measure.pair_delay(t, lines, inputs, reach=10e-12)                 # none within reach
    with pytest.raises(ValueError):
        measure.pair_delay(t, lines, (inputs[0], np.zeros_like(t)))          # a dead input
    with pytest.raises(ValueError):
        measure.pair_delay(t, lines, (inputs[0][:-1], inputs[1]))            # garbled lengths


def latch_run(instant, n=400, f=600.1e6, invert=False, wrong=()):
    """Twelve latches on sine pairs at f against a 50 MHz clock (the phase slides 0.002 cycle a
    rise), each deciding its pair's order `instant` after the rise; invert turns every decision,
    wrong lists (rise, latch) decisions turned."""
    t = np.arange(0, n * 20e-9 + 10e-9, 2e-12)
    rises = 5e-9 + 20e-9 * np.arange(n)
    pairs, decided = [], []
    for k in range(12):
        a = np.sin(2 * np.pi * (f * t - k / 12))
        pairs.append((a, -a))
        d = np.sin(2 * np.pi * (f * (rises + instant) - k / 12)) > 0
        decided.append(d ^ invert)
    decided = np.column_stack(decided)
    for i, k in wrong:
        decided[i, k] ^= True
    return t, rises, pairs, decided


@pytest.mark.parametrize("instant", [40e-12, 80e-12, -25e-12])
def test_decision_instant_known_answer(instant):
    t, rises, pairs, decided = latch_run(instant)
    got, lo, hi, bad = measure.decision_instant(t, rises, pairs, decided)
    assert got == pytest.approx(instant, abs=2e-12) and lo <= instant <= hi and bad == 0


def test_decision_instant_outliers_and_refusals():
    # three decisions turned far from their crossings leave the instant and count three
    t, rises, pairs, decided = latch_run(40e-12, wrong=[(10, 0), (200, 5), (300, 11)])
    got, _, _, bad = measure.decision_instant(t, rises, pairs, decided)
    assert got == pytest.approx(40e-12, abs=2e-12) and bad == 3
    # every decision turned (a swapped sign): no flip
    t, rises, pairs, decided = latch_run(40e-12, invert=True)
    with pytest.raises(ValueError):
        measure.decision_instant(t, rises, pairs, decided)
    with pytest.raises(ValueError):                                       # a dead input
        measure.decision_instant(t, rises, [(pairs[0][0], np.zeros_like(t))] + pairs[1:], decided)
    with pytest.raises(ValueError):                                       # decisions missing
        measure.decision_instant(t, rises, pairs, decided[:, :11])


# ---------------------------------------------------------------- capture_margins


def capture_record(period=787e-12, delay=400e-12, cycles=4):
    """Capture edges at period: the count's rise at 0.3 ns (plus a cycle's drift), the launching fall
    half a period later, refref `delay` after the fall, the next rise a period after the first."""
    rise = 0.3e-9 + 37e-12 * np.arange(cycles)
    fall = rise + period / 2
    return rise, fall, fall + delay, rise + period


def test_capture_margins_known_answer():
    # 1270 MHz: setup = T/2 + delay - ripple, hold = T/2 - delay, each at its worst cycle
    rise, fall, ref, nxt = capture_record()
    ref = ref + np.array([0.0, 8e-12, -5e-12, 0.0])                 # refref 395-408 ps after its fall
    got = measure.capture_margins(rise, fall, ref, nxt, 650e-12, 787e-12)
    assert got["setup"] == pytest.approx(393.5e-12 + 395e-12 - 650e-12, abs=1e-15)   # 138.5 ps
    assert got["hold"] == pytest.approx(393.5e-12 - 408e-12, abs=1e-15)              # -14.5 ps: refref late
    assert got["delay_min"] == pytest.approx(395e-12) and got["delay_max"] == pytest.approx(408e-12)
    # twice the period: both margins grow by half the difference, not by the whole
    rise, fall, ref, nxt = capture_record(period=2 * 787e-12)
    got = measure.capture_margins(rise, fall, ref, nxt, 650e-12, 2 * 787e-12)
    assert got["setup"] == pytest.approx(787e-12 + 400e-12 - 650e-12) and got["hold"] == pytest.approx(387e-12)


def test_capture_margins_refuses_swapped_or_missing_edges():
    rise, fall, ref, nxt = capture_record()
    with pytest.raises(ValueError):                                 # count's rise and next rise swapped
        measure.capture_margins(nxt, fall, ref, rise, 650e-12, 787e-12)
    with pytest.raises(ValueError):                                 # a fall in place of the next rise
        measure.capture_margins(rise, fall, ref, fall, 650e-12, 787e-12)
    with pytest.raises(ValueError):                                 # refref before its launching fall
        measure.capture_margins(rise, ref, fall, nxt, 650e-12, 787e-12)
    with pytest.raises(ValueError):                                 # refref a whole period late: another fall's
        measure.capture_margins(rise, fall, fall + 787e-12, nxt, 650e-12, 787e-12)
    with pytest.raises(ValueError):                                 # one refref missing
        measure.capture_margins(rise, fall, ref[:-1], nxt, 650e-12, 787e-12)
    with pytest.raises(ValueError):                                 # no record at all
        measure.capture_margins([], [], [], [], 650e-12, 787e-12)
    with pytest.raises(ValueError):                                 # a garbled edge
        measure.capture_margins(rise, fall, np.where(np.arange(4) == 2, np.nan, ref), nxt, 650e-12, 787e-12)
    with pytest.raises(ValueError):                                 # no ripple read
        measure.capture_margins(rise, fall, ref, nxt, float("nan"), 787e-12)
    with pytest.raises(ValueError):
        measure.capture_margins(rise, fall, ref, nxt, 0.0, 787e-12)

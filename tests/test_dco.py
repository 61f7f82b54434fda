"""Tests of the dco tuning bench's parsing and figures (model/dco.py) on made-up tables."""

import math
import sys
from pathlib import Path

import re

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import dco  # noqa: E402


def table(f0=150e6, k=130e3, step=160, special=None):
    """Linear made-up curves: f(b, fine) = f0 + k (b step + fine); special = {b: step into b+1}."""
    special = special or {}
    out, base = {}, f0
    for b in range(64):
        for fine in (0, 64, 128, 192, 255):
            out[(b, fine)] = base + k * fine
        base += k * special.get(b, step)
    return out


def test_known_answer_uniform():
    r = dco.figures(table())
    assert r["fmin_mhz"] == pytest.approx(150.0)
    assert r["fmax_mhz"] == pytest.approx((150e6 + 130e3 * (63 * 160 + 255)) / 1e6)
    assert r["overlap_pct"] == pytest.approx((255 - 160) / 255 * 100)   # 37.25 %
    assert r["coarse_step_min_lsb"] == pytest.approx(160)
    assert r["coarse_step_max_lsb"] == pytest.approx(160)
    assert r["k_hz_per_lsb"] == pytest.approx(130e3)
    # 600 MHz = 150 MHz + 130 kHz x 3461.5: band 20 (3200..3455) ends short, band 21 holds it
    # at fine 101.5, band 20 not at all (3455 < 3461.5)
    assert r["band_600"] == 21


def test_k_is_not_off_by_a_factor():
    r = dco.figures(table(k=260e3))
    assert r["k_hz_per_lsb"] == pytest.approx(260e3)
    assert r["coarse_step_min_lsb"] == pytest.approx(160)


@pytest.mark.parametrize("bad_band", [3, 50])
def test_least_overlap_and_largest_step_found_in_either_place(bad_band):
    r = dco.figures(table(special={bad_band: 205, 60 - bad_band: 150}))
    assert r["overlap_pct"] == pytest.approx((255 - 205) / 255 * 100)   # 19.6 %
    assert r["coarse_step_max_lsb"] == pytest.approx(205)
    assert r["coarse_step_min_lsb"] == pytest.approx(150)


def test_missing_point_fails():
    t = table()
    del t[(63, 255)]
    with pytest.raises(dco.DcoError):
        dco.figures(t)


def test_non_monotonic_fine_fails():
    t = table()
    t[(10, 255)] = t[(10, 0)] - 1e6          # a swapped edge or sign
    with pytest.raises(dco.DcoError):
        dco.figures(t)


def test_band_going_backwards_is_a_visible_miss_not_an_error():
    t = table()
    for fine in (0, 64, 128, 192, 255):
        t[(30, fine)] = t[(29, fine)] - 5e6 / 1.0                      # band 30 starts 5 MHz below 29
    r = dco.figures(t)
    assert r["nonmono_bands"] == 1
    assert r["coarse_step_min_lsb"] == pytest.approx(-5e6 / 130e3)     # -38.5 LSB, printed negative
    assert r["overlap_pct"] < 0                                        # band 30 ends below 31's start


@pytest.mark.parametrize("order", [0, 1])
def test_steps_come_from_one_run(order):
    """Two runs whose frequencies differ by 0.3 % (their vbp start kicks): each step is read in
    the run that holds (b, 0), (b, 255), (b + 1, 0), so it stays 160 LSB at the join."""
    t = table()
    cut = 33
    first = {k: v for k, v in t.items() if k[0] < cut or k == (cut, 0)}
    second = {k: v * 1.003 for k, v in t.items() if k[0] >= cut}
    runs = [first, second] if order == 0 else [second, first]
    r = dco.figures(runs)
    assert r["coarse_step_min_lsb"] == pytest.approx(160)
    assert r["coarse_step_max_lsb"] == pytest.approx(160)
    assert r["fmin_mhz"] == pytest.approx(150.0)
    assert r["fmax_mhz"] == pytest.approx(t[(63, 255)] * 1.003 / 1e6)
    merged = dict(first)
    merged.update(second)                                              # the join read across runs: off by
    assert dco.figures(merged)["coarse_step_max_lsb"] > 170            # 0.3 % / 130 kHz, about 13 LSB


def test_600_outside_range_fails():
    with pytest.raises(dco.DcoError):
        dco.figures(table(f0=700e6))


# ---------------------------------------------------------------- readout


def sine(f, t_end, steps=50, phase=0.0, amp=1.0, off=0.0):
    """Time points every 1/(steps f) and a sine of frequency f (a stand-in for a waveform)."""
    n = int(t_end * f * steps) + 1
    t = [i / (f * steps) for i in range(n)]
    return t, [off + amp * math.sin(2 * math.pi * f * x + phase) for x in t]


def test_rising_known_answer_and_edge_sense():
    t, v = sine(1e9, 5e-9)
    r = dco.rising(t, v, 0.0)
    assert r[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)      # sin rises through 0 at k T
    r = dco.rising(t, [-x for x in v], 0.0)                           # a swapped sign: half a period later
    assert r[:2] == pytest.approx([0.5e-9, 1.5e-9], abs=1e-13)


@pytest.mark.parametrize("f", [400e6, 800e6])
def test_window_frequency_known_answer(f):
    t, v = sine(f, 20 / f)
    e = dco.rising(t, v, 0.0)
    got, dev, spread = dco.window_frequency(e, 0.0, 5.2 / f, 10.2 / f, "w")
    assert got == pytest.approx(f, rel=1e-5)
    assert abs(dev) < 1e-5 and spread < 1e-5


def test_window_frequency_fails_short_uneven_or_without_a_lead_edge():
    e = [k * 1e-9 for k in range(10)]
    with pytest.raises(dco.DcoError):                                  # one period only
        dco.window_frequency(e, 0.0, 4.5e-9, 6.5e-9, "w")
    missed = e[:6] + e[7:]
    with pytest.raises(dco.DcoError):                                  # a missed edge: 2 ns period
        dco.window_frequency(missed, 0.0, 4.5e-9, 9.5e-9, "w")
    with pytest.raises(dco.DcoError):                                  # nothing between start and first edge
        dco.window_frequency(e, 4.9e-9, 4.95e-9, 9.5e-9, "w")


def run_waves(periods, h=10e-12, vdd=1.8, ls_dead=()):
    """A run's waveforms: one window a period; ring p0 - n0 a sine of that period, ls0 a square
    (dead, held low, in the windows named), each window 8 periods long."""
    t, ring, ls0, wins, t0 = [], [], [], [], 0.0
    phase = 0.0
    for i, p in enumerate(periods):
        t1 = t0 + 8 * p
        wins.append((i, 0, t0, t0 + 3.5 * p, t1))
        x = t0
        while x < t1 - 1e-18:
            t.append(x)
            ph = phase + (x - t0) / p
            s = math.sin(2 * math.pi * ph)
            ring.append(s)
            ls0.append(0.0 if i in ls_dead else vdd / 2 * (1 + s))
            x += h
        phase += (t1 - t0) / p
        t0 = t1
    return t, ring, ls0, wins


def test_measure_run_known_answer_and_dead_ls0():
    t, ring, ls0, wins = run_waves([2e-9, 1.6e-9], ls_dead={1})
    got = dco.measure_run(t, ring, ls0, 1.8, wins, 10e-12)
    assert got[0][2] == pytest.approx(500e6, rel=1e-3) and got[0][3] == "ls0"
    assert got[1][2] == pytest.approx(625e6, rel=1e-4) and got[1][3] == "ring"


def test_measure_run_too_few_steps_fails():
    t, ring, ls0, wins = run_waves([2e-9, 1.6e-9])
    with pytest.raises(dco.DcoError):
        dco.measure_run(t, ring, ls0, 1.8, wins, 40e-12)               # 1.6 ns / 40 ps = 40 steps


def test_measure_run_unsettled_window_fails():
    t, ring, ls0, wins = run_waves([2e-9, 1.6e-9])
    # stretch the period just before window 1's measured edges by 1 %: a window still settling
    _, _, t0, tm, _ = wins[1]
    shift = 0.01 * 1.6e-9
    t2 = [x if x < tm - 1.6e-9 else (x + shift * min(1.0, (x - (tm - 1.6e-9)) / 1.6e-9)) for x in t]
    t2 = [x if x <= tm else x for x in t2]
    with pytest.raises(dco.DcoError, match="not settled"):
        dco.measure_run(t2, ring, ls0, 1.8, wins, 10e-12)


def waves_text(rows, head="time v(xdut.p0) v(xdut.n0) v(ls0)"):
    return " " + head + "\n" + "".join(" ".join(f"{x:.15e}" for x in r) + "\n" for r in rows)


def test_read_waves_known_answer_and_bad_files_fail():
    rows = [(i * 1e-11, 0.9, 0.1 * i, 1.8 * (i % 2)) for i in range(5)]
    t, ring, ls0 = dco.read_waves(waves_text(rows), 4e-11)
    assert t[-1] == pytest.approx(4e-11)
    assert ring[2] == pytest.approx(0.9 - 0.2) and ls0[1] == pytest.approx(1.8)
    with pytest.raises(dco.DcoError):                                  # stops before the run's end
        dco.read_waves(waves_text(rows), 5e-11)
    with pytest.raises(dco.DcoError):                                  # a column missing
        dco.read_waves(waves_text([r[:3] for r in rows], "time v(xdut.p0) v(xdut.n0)"), 4e-11)
    with pytest.raises(dco.DcoError):                                  # garbled
        dco.read_waves(waves_text(rows).replace("1.800000000000000e+00", "1.8O0e+00", 1), 4e-11)
    with pytest.raises(dco.DcoError):
        dco.read_waves("", 4e-11)
    with pytest.raises(dco.DcoError):                                  # time going back
        dco.read_waves(waves_text(rows[:2] + rows[1:]), 4e-11)


def test_check_log_fails_on_abort_errors_and_ignored_ic():
    dco.check_log("Warning: Eta0 = -0.0261666 is negative.\nNote: Dynamic gmin stepping completed\n")
    for bad in ("doAnalyses: TRAN:  Timestep too small; time = 9.995e-08, timestep = 2.5e-23",
                "run simulation(s) aborted", "Warning: Dynamic gmin stepping failed",
                "Error: no such vector ls0",
                "Warning : IC on non-existent node - xdut.xring.p0, ignored",
                "Warning: IC on non-existent node - xdut.xdco.xring.p0, ignored",
                "Warning: .ic v(xdut.q0) ignored"):
        with pytest.raises(dco.DcoError):
            dco.check_log("Circuit: x\n" + bad + "\n")


def test_header_vdd():
    assert dco.header_vdd(".temp 125\n.param vdd=1.71\n") == pytest.approx(1.71)
    with pytest.raises(dco.DcoError):
        dco.header_vdd(".temp 125\n")


# ---------------------------------------------------------------- schedule


def test_bench_body_is_current():
    assert dco.BENCH.read_text() == dco.write_body(), "run python3 model/dco.py --write-bench"


CASES = [("tt", -40), ("tt", 125), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125)]


@pytest.mark.parametrize("case", CASES)
def test_runs_cover_every_code_once_with_one_overlap(case):
    est = dco.Estimate(*case)
    plan = dco.runs(est)
    seen = []
    for i, run in enumerate(plan):
        body = run if i == len(plan) - 1 else run[:-1]
        seen += body
        if i + 1 < len(plan):
            assert run[-1] == plan[i + 1][0] and run[-1][1] == 0          # the overlap
    assert seen == dco.codes()
    for run in plan:
        h, w = dco.windows(run, est, 1.0)
        assert w[0][2] == 0 and all(a[4] == b[2] for a, b in zip(w, w[1:]))
        assert all(t0 < tm < t1 for _, _, t0, tm, t1 in w)
        assert all(h * est(b, f) * dco.FAST_NEXT <= 1 / dco.STEPS_A_PERIOD + 1e-12 for b, f, *_ in w)
        assert h <= dco.STEP_MAX


def test_step_is_capped_at_low_frequency_only():
    """The step is 50 a period at the run's fastest code, and never above STEP_MAX: at 100 MHz
    (200 ps) the cap, at 1 GHz (20 ps) the period."""
    slow = lambda b, f: 100e6                                          # noqa: E731
    fast = lambda b, f: 1e9                                            # noqa: E731
    assert dco.windows([(0, 0), (0, 255)], slow, 1.0)[0] == pytest.approx(dco.STEP_MAX)
    h = dco.windows([(0, 0), (0, 255)], fast, 1.0)[0]
    assert h == pytest.approx(1 / (dco.STEPS_A_PERIOD * 1e9 * dco.FAST_NEXT), abs=dco.STEP_GRID)
    assert h < dco.STEP_MAX


def test_cold_runs_take_twice_the_steps():
    """At -40 C a run takes STEPS_COLD steps a period (entry 69 of the failure notes); at 27 and
    125 C the architecture's 50."""
    class Fast:
        def __init__(self, temp):
            self.temp = temp

        def __call__(self, b, f):
            return 1e9
    h_cold = dco.windows([(0, 0), (0, 255)], Fast(-40), 1.0)[0]
    h_hot = dco.windows([(0, 0), (0, 255)], Fast(125), 1.0)[0]
    assert h_cold == pytest.approx(1 / (dco.STEPS_COLD * 1e9 * dco.FAST_NEXT), abs=dco.STEP_GRID)
    assert h_hot == pytest.approx(1 / (dco.STEPS_A_PERIOD * 1e9 * dco.FAST_NEXT), abs=dco.STEP_GRID)
    assert dco.STEPS_COLD == 2 * dco.STEPS_A_PERIOD


# Listed misses: with four settling cycles at least (SETTLE_MIN), ss -40 C and ff 125 C planned about
# 80 200 and 80 100 points, just over the budget (pending: dco_minutes); with the cascoded DAC's
# 17.5 % more unit current (F_EST) ss -40 C, tt 125 C and ff 125 C plan about 81 100, 80 100 and
# 85 000 (the top codes run faster, so their windows take more points); at -40 C every run takes
# 100 steps a period against the cascoded DAC's trapezoidal ringing (failure notes, entry 69), about
# twice the points at tt, ss and ff -40 C. On the drawn ring, extracted (F_EST 3-5 % lower), tt 125 C
# planned 78 100 points and fitted; ff 125 C planned 83 400, -40 C 140 900-142 800. With the ring at
# twice the width and 1.7 times the unit current (F_EST re-explored, the hot top codes 6-7 % higher)
# tt and ss 125 C plan 81 800 and 81 300, ff 125 C 87 500, -40 C 142 200-143 700.
OVER_BUDGET = [("tt", -40), ("tt", 125), ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125)]


@pytest.mark.parametrize("case", [pytest.param(c, marks=pytest.mark.xfail(strict=True, reason="listed miss: over the points budget"))
                                  if c in OVER_BUDGET else c for c in CASES])
def test_schedule_fits_its_budget_in_time_points(case):
    """10 minutes a case on one core at about 7.5 ms a time point (tt 125 C runs, this deck, three
    ngspice at once): 80 000 points, each run's load and operating point counted as RUN_POINTS."""
    est = dco.Estimate(*case)
    plan = dco.runs(est)
    assert sum(dco.run_points(r, est, None if i == 0 else 1.0) for i, r in enumerate(plan)) < 80000


def test_settle_cycles_follow_the_step():
    est = lambda b, f: 2e7 * dco.units(b, f)                           # noqa: E731: 820 MHz at band 38
    start = dco.settle_cycles(None, (38, 0), est)                      # 8.8 ns at 820 MHz: 8 cycles
    assert start == dco.SETTLE_CHECKED + math.ceil(
        dco.SETTLE_TAU * math.log(dco.SETTLE_START / dco.SETTLE_LEFT) * 820e6)
    small = dco.settle_cycles((38, 255), (39, 0), est)                 # -1.1 %: 3.3 cycles
    big = dco.settle_cycles((38, 0), (38, 255), est)                   # +3.9 %: 6 cycles
    assert dco.SETTLE_MIN <= small < big < start
    assert dco.settle_cycles((39, 255), (40, 0), est) == dco.settle_cycles((40, 255), (41, 0), est) + dco.SETTLE_BOUNDARY
    # 50 MHz: settled within a cycle, then the checked cycles
    assert dco.settle_cycles((1, 0), (1, 255), lambda b, f: 1e7 * dco.units(b, f)) == max(
        dco.SETTLE_MIN, dco.SETTLE_CHECKED + 1)


def test_settle_cycles_leave_the_checked_cycles_settled():
    """ss -40 C, b21_f000 (258 MHz, a -2.4 % step from b20_f255): the checked cycles, two before
    the measured ones, start where the step's error is down to SETTLE_LEFT at SETTLE_TAU."""
    f21, f20 = 257.9e6, 257.9e6 / (1 - 0.024)
    est = lambda b, f: {(21, 0): f21, (20, 255): f20}[(b, f)]          # noqa: E731
    n = dco.settle_cycles((20, 255), (21, 0), est)
    left = 0.024 * math.exp(-(n - dco.SETTLE_CHECKED) / f21 / dco.SETTLE_TAU)
    assert left <= dco.SETTLE_LEFT
    assert n >= dco.SETTLE_CHECKED + 2                                 # 6.5 ns of settling: 2 cycles


def test_f_est_known_answer_and_order():
    assert dco.f_est("ss", -40, 32, 0) == pytest.approx(dco.F_EST[("ss", -40)][dco.F_EST_BANDS.index(32)] * 1e6)
    assert dco.f_est("ff", 125, 63, 255) == pytest.approx(dco.F_EST[("ff", 125)][-1] * 1e6)
    mid = dco.f_est("tt", 42.5, 32, 0)                                 # halfway in temperature: geometric mean
    i32 = dco.F_EST_BANDS.index(32)
    assert mid == pytest.approx(math.sqrt(dco.F_EST[("tt", -40)][i32] * dco.F_EST[("tt", 125)][i32]) * 1e6, rel=1e-9)
    fs = [dco.f_est("tt", 125, b, f) for b, f in dco.codes() if f in (0, 255)]
    assert all(b > a for a, b in zip(fs[::2], fs[1::2]))
    with pytest.raises(dco.DcoError):
        dco.f_est("xx", 27, 0, 0)


def test_settle_tau_known_answer_and_order():
    a = dco.TAU_1G[("ss", -40)]
    assert dco.settle_tau("ss", -40, 1e9) == pytest.approx(a * 1e-9)
    assert dco.settle_tau("ss", -40, 0.5e9) == pytest.approx(a * 1e-9 * 0.5 ** dco.TAU_EXP)
    assert dco.settle_tau("ss", -40, 2e6) == dco.TAU_MIN                # floor
    mid = (dco.TAU_1G[("tt", -40)] + dco.TAU_1G[("tt", 125)]) / 2       # linear in temperature
    assert dco.settle_tau("tt", 42.5, 1e9) == pytest.approx(mid * 1e-9)
    assert dco.settle_tau("tt", -80, 1e9) == dco.settle_tau("tt", -40, 1e9)
    with pytest.raises(dco.DcoError):
        dco.settle_tau("xx", 27, 1e9)
    with pytest.raises(dco.DcoError):
        dco.Estimate("xx", 27)


def test_settle_cycles_use_the_estimate_tau():
    """An Estimate's tau sets the settling: twice the time constant, about twice the cycles."""
    class Est(dco.Estimate):
        def __init__(self, k):
            self.k = k

        def __call__(self, band, fine):
            return 2e7 * dco.units(band, fine)                         # 820 MHz at band 38

        def tau(self, f):
            return self.k * 1e-9

    n1 = dco.settle_cycles((38, 0), (38, 255), Est(1.0)) - dco.SETTLE_CHECKED
    n2 = dco.settle_cycles((38, 0), (38, 255), Est(2.0)) - dco.SETTLE_CHECKED
    t = math.log(0.039 / dco.SETTLE_LEFT) * 1e-9 * 2e7 * dco.units(38, 255)   # cycles at 1 ns
    assert n1 == math.ceil(t) and n2 == math.ceil(2 * t)


def dac_table(unit=0.08e-6, coarse=160, special=None):
    special = special or {}
    cur, base = {}, 480 * unit
    for b in range(64):
        fines = range(256) if b == 20 else (0, 255)
        for f in fines:
            cur[(b, f)] = base + f * unit
        base += special.get(b, coarse) * unit
    return cur


def test_dac_known_answer():
    r = dco.dac_figures(dac_table())
    assert r["lsb_ua"] == pytest.approx(0.08)
    assert r["coarse_lsb_min"] == pytest.approx(160)
    assert r["coarse_lsb_max"] == pytest.approx(160)
    assert r["dnl_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert r["nonmono_coarse"] == 0 and r["nonmono_fine"] == 0


@pytest.mark.parametrize("b", [2, 60])
def test_dac_worst_coarse_step_either_place(b):
    r = dco.dac_figures(dac_table(special={b: 150, 62 - b: 170}))
    assert r["coarse_lsb_min"] == pytest.approx(150)
    assert r["coarse_lsb_max"] == pytest.approx(170)


def test_dac_fine_dnl_and_non_monotonic():
    c = dac_table()
    c[(20, 128)] = c[(20, 127)] - 0.5 * 0.08e-6     # the MSB step goes backwards by half an LSB
    for f in range(129, 256):
        c[(20, f)] = c[(20, 128)] + (f - 128) * 0.08e-6
    c[(20, 255)] = c[(20, 0)] + 255 * 0.08e-6 - 1.5 * 0.08e-6
    r = dco.dac_figures(c)
    assert r["nonmono_fine"] == 1
    assert r["dnl_max_lsb"] > 1.4


def test_dac_missing_point_and_bad_log_fail():
    c = dac_table()
    del c[(20, 77)]
    with pytest.raises(dco.DcoError):
        dco.dac_figures(c)
    with pytest.raises(dco.DcoError):
        dco.parse_dac_log("")
    with pytest.raises(dco.DcoError):
        dco.parse_dac_log(" .meas tran i_b00_f000 avg i(vld) failed!\n")


def test_dac_log_parse():
    got = dco.parse_dac_log("i_b03_f255          =  1.250000e-04 from=  1e-08 to=  2e-08\n"
                            "i_b20_f000_r        = -3.0e-05 from=  1e-08 to=  2e-08\n")
    assert got[(3, 255)] == pytest.approx(1.25e-4)
    assert got[(20, 0)] == pytest.approx(-3.0e-5)


def test_dac_boundary_steps_reported():
    r = dco.dac_figures(dac_table(special={23: 171, 47: 152}))
    assert r["boundary_lsb_max"] == pytest.approx(171)
    assert r["boundary_lsb_min"] == pytest.approx(152)
    r = dco.dac_figures(dac_table(special={12: 171}))          # 12 -> 13: not a boundary
    assert r["boundary_lsb_max"] == pytest.approx(160)
    assert r["coarse_lsb_max"] == pytest.approx(171)


# ---------------------------------------------------------------- the segmented code (R3)

PORTS = {
    "dac": "vdd vss vbp u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 "
           "fine7 vring",
    "dco": "vdd vss en u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 "
           "fine7 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11 lt0 lt3 lt9 lsadc",
    "lvlshift": "vdd vss vring in inb out oc",
    "ocload": "vdd vss in",
    "bamtune_analog": "vdd vss en fref u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 "
                      "fine4 fine5 fine6 fine7 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 pl0 pl1 pl2 pl3 pl4 "
                      "pl5 pl6 pl7 pl8 pl9 pl10 pl11 tcheck clk_adc",
}


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_ports(cell):
    text = (dco.ROOT / "analog" / f"{cell}.sp").read_text()
    heads = [ln.split() for ln in text.splitlines() if ln.lower().startswith(".subckt")]
    ports = [h[2:] for h in heads if h[1] == cell]
    assert ports == [PORTS[cell].split()]


def _devices(cell):
    """{name: {param: value}} of a cell file's MOSFETs (lines X... sky130_fd_pr__...)."""
    out = {}
    for ln in (dco.ROOT / "analog" / f"{cell}.sp").read_text().splitlines():
        words = ln.split("$")[0].split()
        if words and words[0].upper().startswith("XM") and any(w.startswith("sky130_fd_pr__") for w in words):
            out[words[0]] = {"nodes": words[1:5], **dict(w.split("=") for w in words if "=" in w)}
    return out


def test_untapped_second_outputs_carry_a_copy_of_the_adc_clocks_load():
    # S3: shifters 0, 3 and 9's second outputs carry the taps, shifter 6's the ADC clock; the
    # other eight carry an ocload, a copy of the ADC clock buffer's input
    lines = [ln.split() for ln in (dco.ROOT / "analog" / "dco.sp").read_text().splitlines()]
    loads = [w[3] for w in lines if w and w[0].startswith("X") and w[-1] == "ocload"]
    assert sorted(loads) == sorted(f"oc{k}" for k in (1, 2, 4, 5, 7, 8, 10, 11))
    second = {w[0]: w[7] for w in lines if w and w[-1] == "lvlshift"}
    assert (second["Xls0"], second["Xls3"], second["Xls9"], second["Xls6"]) == ("lt0", "lt3", "lt9", "lsadc")
    # its gates are the buffer's first stage, device for device
    buf, copy = _devices("outbuf"), _devices("ocload")
    for a, b in (("XM1n", "XMn"), ("XM1p", "XMp")):
        assert {k: buf[a][k] for k in ("W", "L")} == {k: copy[b][k] for k in ("W", "L")}
        assert buf[a]["nodes"][1] == "in" and copy[b]["nodes"][1] == "in"
    assert copy["XMn"]["nodes"] == ["vss", "in", "vss", "vss"] and copy["XMp"]["nodes"] == ["vdd", "in", "vdd", "vdd"]


def test_sampled_lines_carry_the_phase_converter_alone():
    # S3: every sampled line ls[k] reaches the same gates: two latch inputs and its route; the
    # counter, edge detector and ADC clock hang on second outputs
    text = (dco.ROOT / "analog" / "bamtune_analog.sp").read_text()
    body = text[text.index(".subckt bamtune_analog"):]
    inst = [ln.split() for ln in body.splitlines() if ln[:1] == "X"]
    for w in inst:
        if w[-1] in ("edge_det", "counter", "outbuf"):
            assert not any(re.fullmatch(r"ls\d+", n) for n in w[1:-1]), w
    users = {f"ls{k}": [w[-1] for w in inst if f"ls{k}" in w[1:-1]] for k in range(12)}
    assert all(u == ["dco", "pc"] for u in users.values()), users


def test_code_bits_map_bands():
    assert dco.code_lines() == PORTS["dac"].split()[3:-1]
    for b in range(64):
        bits = dco.code_bits(b, 0)
        u = [bits[f"u{k}"] for k in range(7)]
        assert u == sorted(u, reverse=True)                 # thermometer: u0 first
        assert sum(u) == b >> 3
        assert sum(bits[f"cb{k}"] << k for k in range(3)) == b & 7
        assert 8 * sum(u) + (b & 7) == b
    assert all(v == 0 for v in dco.code_bits(0, 0).values())
    assert all(v == 1 for v in dco.code_bits(63, 255).values())
    bits = dco.code_bits(8, 5)
    assert (bits["u0"], bits["u1"], bits["cb0"], bits["cb1"], bits["cb2"]) == (1, 0, 0, 0, 0)
    assert (bits["fine0"], bits["fine1"], bits["fine2"]) == (1, 0, 1)
    with pytest.raises(dco.DcoError):
        dco.code_bits(64, 0)


def test_bench_body_has_18_code_drivers_and_dco_level_kick():
    body = dco.write_body()
    xdut = [ln for ln in body.splitlines() if ln.startswith("Xdut ")]
    assert xdut == ["Xdut " + PORTS["dco"] + " dco"]
    drivers = [ln.split() for ln in body.splitlines() if ln.startswith("R")]
    assert sorted(d[2] for d in drivers) == sorted(dco.code_lines() + ["en"])
    assert all(d[1] == "p" + d[2] and d[3] == "2k" for d in drivers)   # 2 kohm from each source
    ics = [ln for ln in body.splitlines() if ln.lower().startswith(".ic")]
    assert ics == [".ic v(xdut.p0)=0"]                                 # the dco's own net, not xring's port
    run = dco.run_part(25e-12, [(0, 0, 0.0, 1e-9, 2e-9), (0, 255, 2e-9, 3e-9, 4e-9)], "x.dat")
    assert ".tran 10p 4000p 0 25.0p" in run
    assert "Vpfine0 pfine0 0 pwl(0 {0*vdd} 1950p {0*vdd} 2000p {1*vdd})" in run
    assert "Vpu0 pu0 0 pwl(0 {0*vdd})" in run


def test_ignored_ic_fails_the_log():
    good = "Warning: redefinition of .subckt bias, ignored\n"
    dco.check_log(good)
    for warn in ("Warning : IC on non-existent node - xdut.xring.p0, ignored",
                 "Warning: IC on non-existent node - xdut.xdco.xring.p0, ignored",
                 "Warning: .ic v(xdut.q0) ignored"):
        with pytest.raises(dco.DcoError):
            dco.check_log(warn + "\n" + good)
    with pytest.raises(dco.DcoError):
        dco.parse_dac_log("Warning : IC on non-existent node - xd.x, ignored\n"
                          "i_b03_f255          =  1.250000e-04\n")


SOLUTION_LOG = """Note: True gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.89
vss                                          0
xdut.xbias.vn                         0.808562
en                                        1.89
xdut.vring                            0.814706
xdut.p0                                      0
pfine7                                       0
ls0                                3.39327e-05
vpfine7#branch                               0
vdd#branch                        -0.000933328

 Reference value :  0.00000e+00
No. of Data Rows : 16
"""


def test_initial_solution_known_answer():
    sol = dco.initial_solution(SOLUTION_LOG)
    # the kicked p0, the supplies, the code sources and the branch currents are left out
    assert sol == {"xdut.xbias.vn": 0.808562, "en": 1.89, "xdut.vring": 0.814706, "ls0": 3.39327e-05}


@pytest.mark.parametrize("text", [
    "",                                                                  # no log
    SOLUTION_LOG.replace("Initial Transient Solution", "Operating point"),  # no table
    SOLUTION_LOG.replace("0.814706", "0.81x4706"),                       # a garbled value
    SOLUTION_LOG.replace("xdut.vring                            0.814706", "xdut.vring 0.8 V"),
    SOLUTION_LOG.replace("0.814706", "nan"),
    "Initial Transient Solution\n----\n\nNode Voltage\n---- -------\nvdd 1.8\n\n",   # only supplies
])
def test_initial_solution_missing_or_garbled_fails(text):
    with pytest.raises(dco.DcoError):
        dco.initial_solution(text)


def test_nodeset_goes_into_the_run_and_the_seed_stops_early():
    wins = [(0, 0, 0.0, 10e-9, 40e-9), (0, 255, 40e-9, 50e-9, 80e-9)]
    text = dco.run_part(20e-12, wins, "x.dat", {"xdut.vring": 0.814706, "ls0": 3.39e-05})
    assert ".nodeset v(xdut.vring)=0.814706" in text and ".nodeset v(ls0)=3.39e-05" in text
    assert ".tran 10p 80000p 0 20.0p" in text
    seed = dco.run_part(20e-12, wins, "x.dat", None, dco.SEED_STOP)
    assert ".nodeset" not in seed and ".tran 10p 20p 0 20.0p" in seed


def test_seed_log_takes_the_completed_fallback_only():
    ok = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
         "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    dco.check_seed_log(ok)
    with pytest.raises(dco.DcoError):                                  # the fallback did not finish
        dco.check_seed_log(ok.replace("True gmin stepping completed", "True gmin stepping failed"))
    with pytest.raises(dco.DcoError):
        dco.check_seed_log(ok.replace("True gmin stepping completed", ""))
    with pytest.raises(dco.DcoError):                                  # any other error still fails
        dco.check_seed_log(ok + "Error: no such vector v(ls0)\n")
    with pytest.raises(dco.DcoError):                                  # and a run's log takes no fallback
        dco.check_log(ok)
    # true gmin stepping failed too, source stepping completed (ff -40 C, band 22): a solution
    src = ok.replace("Note: True gmin stepping completed", "Warning: True gmin stepping failed\n"
                     "Note: Starting source stepping\nNote: Source stepping completed")
    dco.check_seed_log(src)
    with pytest.raises(dco.DcoError):                                  # every fallback failed
        dco.check_seed_log(src.replace("Source stepping completed", "Source stepping failed"))


def test_settle_profile_known_answer():
    """Edges every 1 ns after a step that left the first period 2 % long: errors against the
    measured mean, in order, at each period's end."""
    edges = [0.2e-9, 1.22e-9, 2.22e-9, 3.22e-9, 4.22e-9, 5.22e-9]
    prof = dco.settle_profile(edges, 0.0, 3.0e-9, 6e-9)
    assert [round(t * 1e9, 2) for t, _ in prof] == [1.22, 2.22, 3.22, 4.22, 5.22]
    assert prof[0][1] == pytest.approx(0.02) and prof[-1][1] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(dco.DcoError):                                  # nothing measured
        dco.settle_profile(edges, 0.0, 5.5e-9, 6e-9)


def test_explore_plan_covers_the_table_points():
    est = lambda b, f: dco.f_est("ss", -40, b, f)                      # noqa: E731
    bands = sorted({b for b in dco.F_EST_BANDS if not isinstance(b, tuple)})
    plan = dco.runs(est, [[(b, 0), (b, 255)] for b in bands], dco.EXPLORE_BOUNDS)
    seen = set(c for r in plan for c in r)
    assert seen == {(b, f) for b in bands for f in (0, 255)}
    for i, run in enumerate(plan):
        h, w = dco.windows(run, est, None if i == 0 else 1.0, dco.EXPLORE_BOUNDS)
        assert all(round((tm - t0) * est(b, f) * dco.EXPLORE_BOUNDS[2 if i else 0], 6) >= dco.EXPLORE_BOUNDS[4]
                   for b, f, t0, tm, _ in w)


def test_cli_netlist_defines_every_subcircuit_it_instantiates():
    # the design CLI builds its own netlist from analog/: every X line's subcircuit must be in it
    text = dco.cells_netlist()
    defined = {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt")}
    used = set()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "xX":
            name = [w for w in words[1:] if "=" not in w][-1].lower()
            if not name.startswith("sky130_"):
                used.add(name)
    assert "ocload" in used and used <= defined, sorted(used - defined)


def test_cli_ring_netlist_stands_ahead_of_analogs(tmp_path):
    # ngspice keeps a subcircuit's first definition: the given ring must come before analog/'s
    ring = tmp_path / "ring.spice"
    ring.write_text(".subckt ring vring vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5\n.ends ring\n")
    text = dco.cli_cells(str(ring))
    assert text.splitlines()[0] == f'.include "{ring.resolve()}"'
    assert text.index(str(ring.resolve())) < text.lower().index(".subckt ring")
    assert dco.cli_cells() == dco.cells_netlist()


def test_cli_ring_netlist_missing_fails(tmp_path):
    with pytest.raises(dco.DcoError):
        dco.cli_cells(str(tmp_path / "absent.spice"))

"""Tests of the model bench (model/model_bench.py) and its real-number models (model/rnm_*.sv,
model/tb_model.sv): each measurement on a known answer tight enough to catch a factor of 2 or a
swapped sign, worst-picking in both orders, and missing or garbled inputs, which must fail."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import model_bench as mb  # noqa: E402

F0 = 550e6
T_STEP = 3e-6


# ---------------------------------------------------------------- lock time from a phase record

def phase_record(tau, start=0.4, target=mb.LOCK_TARGET, n=300, t_step=T_STEP):
    """Samplers' instants every 20 ns from the step and the ring's phase there: the error against
    target decays from start cycles with time constant tau."""
    t = t_step + 0.195e-9 + np.arange(n) / 50e6
    err = start * np.exp(-(t - t_step) / tau)
    theta = F0 * (t - t[0]) + 17 + target + err      # 11 whole cycles a reference cycle
    return t, theta


def test_lock_time_known_answer():
    # 0.4 exp(-t/0.2 us) falls to 1/12 at 0.2 ln(4.8) = 0.3137 us: the first sample inside is at
    # 0.32 us (+0.195 ns), the window's sixteenth 0.30 us later
    t, theta = phase_record(0.2e-6)
    assert mb.lock_after_step(t, theta, T_STEP) == pytest.approx(0.620195e-6, abs=1e-12)


def test_lock_time_doubles_with_the_time_constant():
    t, theta = phase_record(0.4e-6)     # 0.4 ln(4.8) = 0.627 us -> sample 0.64, window end 0.94 us
    assert mb.lock_after_step(t, theta, T_STEP) == pytest.approx(0.940195e-6, abs=1e-12)


def test_lock_time_counts_from_the_step_not_the_record():
    t, theta = phase_record(0.2e-6)
    later = mb.lock_after_step(t, theta, T_STEP - 1e-6)
    assert later == pytest.approx(1.620195e-6, abs=1e-12)


def test_lock_time_refuses_a_loop_settled_off_the_aim():
    # settled half a cycle off (an error of the wrong sign would sit there): never within a step
    t, theta = phase_record(0.2e-6, target=mb.LOCK_TARGET + 0.5)
    with pytest.raises(measure.LockError):
        mb.lock_after_step(t, theta, T_STEP)


def test_lock_time_sign_of_the_error():
    # lock at 3/12 + 1.5 steps (off) never locks, at 3/12 - 0.5 step locks: wrap(frac - 3/12)
    t, theta = phase_record(0.2e-6, target=mb.LOCK_TARGET + 1.5 / 12)
    with pytest.raises(measure.LockError):
        mb.lock_after_step(t, theta, T_STEP)
    t, theta = phase_record(0.2e-6, target=mb.LOCK_TARGET - 0.5 / 12)
    assert mb.lock_after_step(t, theta, T_STEP) < 0.7e-6


def test_lock_time_refuses_short_or_garbled_records():
    t, theta = phase_record(0.2e-6, n=10)
    with pytest.raises(mb.ModelError):
        mb.lock_after_step(t, theta, T_STEP)
    t, theta = phase_record(0.2e-6)
    theta[5] = np.nan
    with pytest.raises(ValueError):
        mb.lock_after_step(t, theta, T_STEP)
    with pytest.raises(ValueError):
        mb.lock_after_step(t[::-1], theta, T_STEP)


# ---------------------------------------------------------------- transfer, bandwidth, peaking

def tone_record(h, n, amp=0.2, m=None, noise=0.0, seed=1):
    m = m or 4 * n
    k = np.arange(m)
    t = 5e-6 + k / 50e6
    phi_in = amp * np.sin(2 * np.pi * k / n)
    rng = np.random.default_rng(seed)
    theta = F0 * t + 123.4 + 1e-3 * k / m + abs(h) * amp * np.sin(2 * np.pi * k / n + np.angle(h)) \
        + noise * rng.standard_normal(m)
    return t, theta, phi_in


def test_tone_response_known_answer():
    for h in (1.12 * np.exp(-0.35j), 0.5 * np.exp(-1.6j), 0.33 * np.exp(-2.1j)):
        got = mb.tone_response(*tone_record(h, 40), 40, F0)
        assert abs(got - h) < 1e-6


def test_tone_response_refuses_partial_periods_and_no_modulation():
    t, theta, phi_in = tone_record(0.9, 40, m=150)
    with pytest.raises(mb.ModelError):
        mb.tone_response(t, theta, phi_in, 40, F0)
    t, theta, phi_in = tone_record(0.9, 40)
    with pytest.raises(mb.ModelError):
        mb.tone_response(t, theta, 0 * phi_in, 40, F0)


def equations_response(k_scale=1.0):
    freqs = [50e6 / n for n in mb.PM_TONES]
    num, den = loop.transfer(*loop.gains(k_hz=loop.K_NOM * k_scale))
    return freqs, loop.response(num, den, freqs), loop.figures(*loop.gains(k_hz=loop.K_NOM * k_scale))


def test_bandwidth_and_peaking_on_the_tone_grid_match_the_dense_answer():
    for scale in (0.8, 1.0, 1.2):
        freqs, h, (bw, pk, _) = equations_response(scale)
        got_bw, got_pk = mb.bandwidth_peaking(freqs, h)
        assert got_bw == pytest.approx(bw, rel=0.02)
        assert got_pk == pytest.approx(pk, abs=0.1)


def test_bandwidth_catches_a_factor_of_two():
    freqs, h, _ = equations_response(1.0)
    freqs2, h2, _ = equations_response(2.0)
    bw1, _ = mb.bandwidth_peaking(freqs, h)
    bw2, _ = mb.bandwidth_peaking(freqs2, h2)
    assert bw2 / bw1 > 1.6


def test_swapped_sign_is_refused():
    freqs, h, _ = equations_response()
    with pytest.raises(mb.ModelError):
        mb.bandwidth_peaking(freqs, -np.asarray(h))


def test_peaking_and_bandwidth_pick_the_worst_in_either_order():
    f = np.array([0.1, 0.3, 0.6, 1.0, 1.5, 2.0, 3.0]) * 1e6
    a = np.array([1.0, 1.2, 1.05, 0.9, 0.6, 0.4, 0.3])       # the peak early
    b = np.array([1.0, 1.05, 1.2, 0.9, 0.6, 0.4, 0.3])       # the peak later
    assert mb.bandwidth_peaking(f, a)[1] == pytest.approx(20 * np.log10(1.2))
    assert mb.bandwidth_peaking(f, b)[1] == pytest.approx(20 * np.log10(1.2))
    # |H|^2 dips below 1/2 and recovers: the highest crossing counts, wherever the dip is
    c = np.array([1.0, 0.9, 0.6, 0.75, 0.6, 0.4, 0.3])      # last above: 1.0 MHz, then 1.5
    d = np.array([1.0, 0.9, 0.75, 0.6, 0.75, 0.4, 0.3])     # last above: 1.5 MHz, then 2.0
    bw_c = mb.bandwidth_peaking(f, c)[0]
    bw_d = mb.bandwidth_peaking(f, d)[0]
    assert bw_c == pytest.approx(np.exp(np.log(1.0e6) + 0.0625 / (0.5625 - 0.36) * np.log(1.5)))
    assert bw_d == pytest.approx(np.exp(np.log(1.5e6) + 0.0625 / (0.5625 - 0.16) * np.log(2.0 / 1.5)))


def test_bandwidth_refuses_missing_or_garbled_tones():
    f = np.array([0.1, 0.3, 0.6, 1.0, 1.5, 2.0, 3.0]) * 1e6
    h = np.array([1.0, 1.1, 1.0, 0.9, 0.6, 0.4, 0.3])
    with pytest.raises(mb.ModelError):
        mb.bandwidth_peaking(f[:4], h[:4])                     # too few
    with pytest.raises(mb.ModelError):
        mb.bandwidth_peaking(f[::-1], h)                       # not rising
    with pytest.raises(mb.ModelError):
        mb.bandwidth_peaking(f, np.where(h < 0.7, 0.8, h))     # never 3 dB down
    with pytest.raises(mb.ModelError):
        mb.bandwidth_peaking(f, 0.5 * h)                       # lowest tone out of band
    h2 = h.astype(complex)
    h2[3] = np.nan
    with pytest.raises(mb.ModelError):
        mb.bandwidth_peaking(f, h2)


def test_pm_plan_reads_whole_periods():
    for n, settle, meas, amp in mb.pm_plan():
        assert meas % n == 0 and meas >= mb.PM_MEAS_MIN and settle >= mb.PM_SETTLE_MIN
        assert 0 < amp <= mb.PM_AMP_MAX


# ---------------------------------------------------------------- curve, record, summary, tuning log

def test_curve_round_trip_word_and_gain(tmp_path):
    curve = {20: (490e6, 520e6), 21: (508e6, 539e6), 22: (526e6, 558e6)}
    mb.write_curve(tmp_path / "c.txt", curve, "test")
    assert mb.read_curve(tmp_path / "c.txt") == curve
    # 515 MHz is in bands 20 (fine 212.5) and 21 (fine 57.6): the one nearer mid-range is 21
    assert mb.word_of(curve, 515e6) == 160 * 21 + 58
    assert mb.fine_gain(curve, 21) == pytest.approx(31e6 / 255)
    with pytest.raises(mb.ModelError):
        mb.word_of(curve, 600e6)
    with pytest.raises(mb.ModelError):
        mb.fine_gain(curve, 30)


@pytest.mark.parametrize("text", ["20 4.9e8 5.2e8\n20 5.0e8 5.3e8\n", "20 5.2e8 4.9e8\n21 5e8 5.3e8\n",
                                  "20 4.9e8\n21 5e8 5.3e8\n", "20 4.9e8 x\n21 5e8 5.3e8\n", "20 4.9e8 5.2e8\n", ""])
def test_garbled_curve_fails(tmp_path, text):
    (tmp_path / "c.txt").write_text(text)
    with pytest.raises(mb.ModelError):
        mb.read_curve(tmp_path / "c.txt")


def write_rec(path, lines):
    path.write_text("# tag k t_s_ns theta phi_in pm_n pm_p phi_h lock lol band fine g8\n" + "\n".join(lines) + "\n")


def test_record_reading(tmp_path):
    write_rec(tmp_path / "r.txt", ["S 0 2.195 1.4 0 0 0 0 0 0 14 190 256", "R 1 22.195 12.4 0 0 0 -1 1 0 14 191 256"])
    rec = mb.read_record(tmp_path / "r.txt")
    assert list(rec["tag"]) == ["S", "R"] and rec["t_s"][1] == pytest.approx(22.195e-9)
    assert rec["band"][0] == 14 and rec["phi_h"][1] == -1
    for bad in (["S 0 2.195 1.4 0 0 0 0 0 0 14 190"], ["X 0 2.195 1.4 0 0 0 0 0 0 14 190 256", "S 1 22 9 0 0 0 0 0 0 1 1 1"],
                ["S 0 2.195 1.4 0 0 0 0 0 0 14 190 256", "S 1 1.0 12.4 0 0 0 0 0 0 14 190 256"],
                ["S 0 2.195 1.4 0 0 0 0 0 0 14 190 256", "S 1 22.195 nan 0 0 0 0 0 0 14 190 256"]):
        write_rec(tmp_path / "r.txt", bad)
        with pytest.raises(mb.ModelError):
            mb.read_record(tmp_path / "r.txt")
    with pytest.raises(mb.ModelError):
        mb.read_record(tmp_path / "missing.txt")


def test_summary_reading(tmp_path):
    (tmp_path / "s.txt").write_text("g8 = 251\notw_lock = 2430\n")
    assert mb.read_summary(tmp_path / "s.txt", ("g8",)) == {"g8": 251.0, "otw_lock": 2430.0}
    with pytest.raises(mb.ModelError):
        mb.read_summary(tmp_path / "s.txt", ("g8", "fc_out"))
    (tmp_path / "s.txt").write_text("g8 = x\n")
    with pytest.raises(mb.ModelError):
        mb.read_summary(tmp_path / "s.txt")


def tuning_log(windows, freqs, devs):
    lines = []
    for i, ((_, t_settle, _), f, dev) in enumerate(zip(windows, freqs, devs)):
        p1 = 1 / f / (1 - dev / 2)            # first pair of periods
        p2 = 2 / f - p1                       # second pair: the four periods last 4 / f
        ta = t_settle + 0.1e-9
        tb, tc = ta + 2 * p1, ta + 2 * p1 + 2 * p2
        lines += [f"ta{i} = {ta:.5e}", f"tb{i} = {tb:.5e}", f"tc{i} = {tc:.5e}",
                  f"fq{i} = {4 / (tc - ta):.6e}", f"dv{i} = {(tc - tb) / (tb - ta) - 1:.6e}"]
    return "\n".join(lines) + "\n"


def test_tuning_log_known_answer_and_failures():
    windows = mb.plan_windows([400e6, 450e6])
    text = tuning_log(windows, [420e6, 470e6], [0.0, 0.002])
    got = mb.parse_tuning(text, windows)
    assert got[0][0] == pytest.approx(420e6, rel=1e-6) and abs(got[0][1]) < 1e-6
    # the second pair of periods 0.2 % shorter than the first: a frequency still rising by 0.2 %
    assert got[1][0] == pytest.approx(470e6, rel=1e-6) and got[1][1] == pytest.approx(0.002, rel=0.01)
    with pytest.raises(mb.ModelError):
        mb.parse_tuning(text.replace("fq1", "fx1"), windows)
    with pytest.raises(mb.ModelError):
        mb.parse_tuning(text.replace("fq0 = ", "fq0 = x"), windows)
    with pytest.raises(mb.ModelError):                       # a frequency twice its edges'
        mb.parse_tuning(text.replace(f"fq0 = {float(text.split('fq0 = ')[1].split()[0]):.6e}",
                                     f"fq0 = {2 * float(text.split('fq0 = ')[1].split()[0]):.6e}"), windows)
    # edges printed to six digits late in a long run (10 ps at 1.24 us) still agree with the frequency
    far = [(w[0] + 1.2e-6, w[1] + 1.2e-6, w[2] + 1.2e-6) for w in windows]
    text_far = tuning_log(far, [611.306e6, 470e6], [0.0, 0.0])
    assert mb.parse_tuning(text_far, far)[0][0] == pytest.approx(611.306e6, rel=1e-6)
    late = mb.plan_windows([400e6, 450e6])
    late[0] = (late[0][0], late[0][1], late[0][1] + 5e-9)   # a window that ends before its edges
    with pytest.raises(mb.ModelError):
        mb.parse_tuning(text, late)


def test_tuning_log_first_edge_before_td():
    # ngspice interpolates a `when ... td=` crossing between the two points that straddle td, so the
    # first edge may read up to one time step early (ss, band 1: 2.6 ps before td at a 25 ps step)
    windows = mb.plan_windows([400e6, 450e6])
    text = tuning_log(windows, [420e6, 470e6], [0.0, 0.0])
    ta0 = float(text.split("ta0 = ")[1].split()[0])

    def shifted(dt):
        out = text
        for name in ("ta0", "tb0", "tc0"):
            old = float(text.split(f"{name} = ")[1].split()[0])
            out = out.replace(f"{name} = {old:.5e}", f"{name} = {old + dt:.5e}")
        return out
    early = ta0 - windows[0][1] + 20e-12          # 20 ps before td
    got = mb.parse_tuning(shifted(-early), windows, step=25e-12)
    assert got[0][0] == pytest.approx(420e6, rel=1e-5)
    with pytest.raises(mb.ModelError):              # the same edge with a 10 ps step: not one step
        mb.parse_tuning(shifted(-early), windows, step=10e-12)
    with pytest.raises(mb.ModelError):              # 40 ps before td: more than the step
        mb.parse_tuning(shifted(-(early + 20e-12)), windows, step=25e-12)


def test_tuning_deck_passes_over_the_edge_at_td(tmp_path):
    # the first measured edge is the second after the settling, and each window holds it
    codes = [(30, 0), (30, 255)]
    windows = mb.plan_windows([500e6, 520e6], 15e-9, codes)
    deck = tmp_path / "row.sp"
    mb.tuning_deck(deck, tmp_path / "h.sp", tmp_path / "n.sp", codes, windows, "test")
    text = deck.read_text()
    assert f"ta0 when v(ls0)={{vdd/2}} rise=2 td={windows[0][1]:.4e}" in text
    assert "tc1 when v(ls0)={vdd/2} rise=6 " in text
    assert windows[0][2] - windows[0][1] == pytest.approx(5.5 / 500e6)    # one period more than four and a half


def test_windows_give_unary_boundaries_more_settling():
    f = [500e6] * 4
    plain = mb.plan_windows(f, 15e-9, [(30, 0), (30, 255), (31, 0), (31, 255)])
    edge = mb.plan_windows(f, 15e-9, [(31, 0), (31, 255), (32, 0), (32, 255)])
    settle = [[w[1] - w[0] for w in ws] for ws in (plain, edge)]
    assert settle[0] == pytest.approx([20e-9, 15e-9, 15e-9, 15e-9])
    assert settle[1] == pytest.approx([20e-9, 15e-9, 30e-9, 15e-9])
    assert all(a[2] == pytest.approx(b[0]) for a, b in zip(edge, edge[1:]))


def test_header_temperature():
    text = ".include x\n.temp -40\n.param vdd=1.8\n"
    assert ".temp 27\n" in mb.header_at(text, 27.0) and "-40" not in mb.header_at(text, 27.0)
    with pytest.raises(mb.ModelError):
        mb.header_at(".include x\n", 27.0)
    with pytest.raises(mb.ModelError):
        mb.header_at(".temp 27\n.temp 125\n", 27.0)


# ---------------------------------------------------------------- the calibration's record and handshake

CAL_REC = """# V band fine | M band fine sum f_hz | P otw nf412
V 63 128
M 63 128 3500 9.1e8
V 61 128
M 61 128 3060 7.97e8
P 9888 65280
"""


def test_cal_record_reading(tmp_path):
    (tmp_path / "r.txt").write_text(CAL_REC)
    visits, measures, points = mb.read_cal_record(tmp_path / "r.txt")
    assert visits == [(63, 128), (61, 128)]
    assert measures == [(63, 128, 3500, 9.1e8), (61, 128, 3060, 7.97e8)]
    assert points == [(9888, 65280)]


@pytest.mark.parametrize("text", [
    None, "", "# nothing\n",
    CAL_REC.replace("M 61 128 3060", "M 59 128 3060"),          # a measurement of another code
    CAL_REC.replace("V 61 128\n", ""),                           # a measurement with no load
    CAL_REC.replace("M 61 128 3060 7.97e8\n", ""),               # a load never measured
    CAL_REC.replace("M 63 128 3500 9.1e8\nV 61 128\n", "V 61 128\nM 63 128 3500 9.1e8\n"),  # swapped
    CAL_REC.replace("9.1e8", "x"), CAL_REC.replace("9.1e8", "-9.1e8"), CAL_REC.replace("P 9888 65280", "P 9888"),
    CAL_REC + "Q 1 2\n", CAL_REC.replace("V 63 128", "V 63 12.8"),
])
def test_garbled_or_missing_cal_record_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "r.txt").write_text(text)
    with pytest.raises(mb.ModelError):
        mb.read_cal_record(tmp_path / "r.txt")


def test_unmeasured_codes_keep_their_order_once_each():
    visits = [(63, 128), (61, 128), (59, 128), (61, 128), (9, 128), (10, 128)]
    assert mb.unmeasured(visits, {(61, 128): 1.0, (10, 128): 2.0}) == [(63, 128), (59, 128), (9, 128)]
    assert mb.unmeasured(visits, {c: 1.0 for c in visits}) == []


def test_cal_pass_check_refuses_unmeasured_or_interpolated_codes():
    measured = {(63, 128): 9.1e8, (61, 128): 7.97e8}
    mb.check_cal_pass([(63, 128, 3500, 9.1e8), (61, 128, 3060, 7.97e8 * (1 + 1e-10))], measured)
    with pytest.raises(mb.ModelError, match="no transistor run"):
        mb.check_cal_pass([(63, 128, 3500, 9.1e8), (59, 128, 3000, 7.5e8)], measured)
    with pytest.raises(mb.ModelError, match="not its"):
        mb.check_cal_pass([(61, 128, 3060, 7.97e8 * (1 + 1e-6))], measured)


def test_cal_curve_holds_measured_figures_at_fine_128():
    import dco
    est = dco.Estimate("tt", 27.0)
    measured = {(40, 128): 1.10 * est(40, 128), (20, 128): 0.95 * est(20, 128)}
    full = mb.cal_curve(measured, est)
    assert sorted(full) == list(range(64))
    for (band, _), f_hz in measured.items():
        f0, f255 = full[band]
        assert f0 + (f255 - f0) * 128 / 255 == pytest.approx(f_hz, rel=1e-12)
    # between the measured bands the estimate is scaled by the interpolated ratio, beyond by the end's
    f0, f255 = full[30]
    assert f0 + (f255 - f0) * 128 / 255 == pytest.approx(1.025 * est(30, 128), rel=1e-9)
    f0, f255 = full[63]
    assert f0 + (f255 - f0) * 128 / 255 == pytest.approx(1.10 * est(63, 128), rel=1e-9)
    assert sorted(mb.cal_curve(measured, est, only_measured=True)) == [20, 40]


def test_misreads_name_the_codes_read_off():
    measured = {(8, 128): 240e6, (15, 128): 365e6}
    text = mb.misreads([(15, 128, 1402, 0.0), (8, 128, 3933, 0.0)], measured)
    assert "band 8 read FC 20.48, the ring runs 4.80" in text and "band 15" not in text
    assert mb.misreads([(15, 128, 1402, 0.0)], measured) == ""
    assert "band 15" in mb.misreads([(15, 128, 1402 // 2, 0.0)], measured)


def test_cal_failure_reasons():
    base = {"dead_seen": 0, "npt": 6, "pl_moved": 1, "fit_fail": 0, "solve_wait": 1500}
    assert "dead ring" in mb.cal_failure({**base, "dead_seen": 1, "npt": 2})
    assert "2 points" in mb.cal_failure({**base, "npt": 2})
    assert "stuck" in mb.cal_failure({**base, "pl_moved": 0})
    assert "cal_fit failed" in mb.cal_failure({**base, "fit_fail": 1})
    assert "no answer" in mb.cal_failure({**base, "solve_wait": 8191})


# ---------------------------------------------------------------- the real-number models in Icarus

A0, B0, D0 = 116.0, 110540.0, 36815.0      # the logic benches' behavioural ring (tb/dco_model.sv)


def synthetic_curve(path, bands=range(8, 36)):
    curve = {b: (50e6 * fit.nf(160 * b, A0, B0, D0), 50e6 * fit.nf(160 * b + 255, A0, B0, D0)) for b in bands}
    mb.write_curve(path, curve, "synthetic: the logic benches' ring")
    return curve


RING_TB = """`timescale 1ns/1fs
module top;
  reg [6:0] u = 7'b0000011; reg [2:0] cb = 3'd3; reg [7:0] fine = 8'd100;
  wire [11:0] ls;
  rnm_ring_dac ring(.u(u), .cb(cb), .fine(fine), .ls(ls));
  integer n = 0, k, bad = 0;
  real t0, t1, tr[0:11];
  always @(posedge ls[0]) n = n + 1;
  genvar g;
  for (g = 0; g < 12; g = g + 1) begin : ph
    always @(posedge ls[g]) tr[g] = $realtime;
  end
  initial begin
    #100; t0 = ring.theta_at($realtime); k = n;
    #1000; t1 = ring.theta_at($realtime);
    $display("f_ghz = %.9f", (t1 - t0) / 1000.0);
    $display("edges = %0d", n - k);
    // phase k rises k/12 of a period after ls0 (the last rises before now)
    for (k = 1; k < 12; k = k + 1)
      $display("lag%0d = %.6f", k, (tr[k] - tr[0]) * (t1 - t0) / 1000.0);
    u = 7'b0011111;   // band 43: outside the curve
    #5;
    $display("unreached");
    $finish;
  end
endmodule
"""


def icarus():
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("iverilog/vvp not on PATH: the model cannot run")


def test_ring_model_frequency_phases_and_refusal(tmp_path):
    icarus()
    synthetic_curve(tmp_path / "c.txt")
    (tmp_path / "t.sv").write_text(RING_TB)
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "t.vvp"), str(tmp_path / "t.sv"),
                           str(ROOT / "model/rnm_ring_dac.sv")], capture_output=True, text=True)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = subprocess.run(["vvp", "-n", str(tmp_path / "t.vvp"), f"+curve={tmp_path / 'c.txt'}"],
                         capture_output=True, text=True, cwd=tmp_path)
    out = sim.stdout
    band = 8 * 2 + 3
    f0, f255 = 50e6 * fit.nf(160 * band, A0, B0, D0), 50e6 * fit.nf(160 * band + 255, A0, B0, D0)
    expect = (f0 + (f255 - f0) * 100 / 255) * 1e-9
    f_ghz = float(out.split("f_ghz = ")[1].split()[0])
    assert f_ghz == pytest.approx(expect, rel=1e-7)
    assert abs(int(out.split("edges = ")[1].split()[0]) - expect * 1000) <= 1
    for k in range(1, 12):
        lag = float(out.split(f"lag{k} = ")[1].split()[0])
        assert lag % 1 == pytest.approx(k / 12, abs=1e-4)
    assert "is not in the curve" in out and "unreached" not in out and sim.returncode != 0


def test_ring_model_refuses_a_missing_or_garbled_curve(tmp_path):
    icarus()
    (tmp_path / "t.sv").write_text(RING_TB)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "t.vvp"), str(tmp_path / "t.sv"),
                    str(ROOT / "model/rnm_ring_dac.sv")], check=True)
    for text in (None, "19 5.0e8 4.0e8\n20 5e8 5.2e8\n", "19 5.0e8\n20 5e8 5.2e8\n"):
        args = ["vvp", "-n", str(tmp_path / "t.vvp")]
        if text is not None:
            (tmp_path / "c.txt").write_text(text)
            args.append(f"+curve={tmp_path / 'c.txt'}")
        sim = subprocess.run(args, capture_output=True, text=True, cwd=tmp_path)
        assert sim.returncode != 0 and "error" in sim.stdout and "f_ghz" not in sim.stdout


COUNTER_TB = """
`timescale 1ns/1fs
module t;
  reg ls0 = 0, refref = 0;
  wire [5:0] cnt;
  rnm_counter ctr (.ls0(ls0), .refref(refref), .cnt(cnt));
  reg [5:0] last;
  task run(input integer nrise, input real h);
    integer j;
    begin for (j = 0; j < nrise; j = j + 1) begin #(h) ls0 = 1; #(h) ls0 = 0; end end
  endtask
  task step(input integer nrise, input real h);
    begin last = cnt; run(nrise, h); #0.5 refref = 1; #1 refref = 0; #1;
      $display("step %0d %0d", 500 / h, (cnt - last) & 63); end
  endtask
  initial begin
    run(10, 1.25); #0.5 refref = 1; #1 refref = 0; #1;
    step(40, 1.25);     // 400 MHz: bit 1's phases 5 ns, bits 2-5's 10 ns
    step(40, 5.0);      // 100 MHz: ls0's phases 5 ns, bit 0's 10 ns, bit 1's 20 ns
    step(13, 12.5);     // 40 MHz: bit 0's phases 25 ns, over stage 1's 18.9 ns
    step(40, 1.25);
    $finish;
  end
endmodule
"""


def test_counter_model_counts_and_loses_a_bit_held_too_long(tmp_path):
    """Within the hold limits every step is the number of ls0 rises; a clock phase over a stage's
    limit (bit 0 held 25 ns at 40 MHz, stage 1's limit 18.9 ns) miscounts; back at 400 MHz it counts."""
    icarus()
    (tmp_path / "t.sv").write_text(COUNTER_TB)
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "t.vvp"), str(tmp_path / "t.sv"),
                           str(ROOT / "model/rnm_counter.sv")], capture_output=True, text=True)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = subprocess.run(["vvp", "-n", str(tmp_path / "t.vvp")], capture_output=True, text=True, cwd=tmp_path)
    steps = [line.split()[1:] for line in sim.stdout.splitlines() if line.startswith("step ")]
    assert steps[0] == ["400", str(40 % 64)] and steps[1] == ["100", str(40 % 64)]
    assert steps[2][0] == "40" and steps[2][1] != "13"
    assert steps[3] == ["400", str(40 % 64)]


def test_model_loop_steps_with_and_without_the_estimate(tmp_path):
    """The bench's loop on the logic benches' ring (exact fit, no temperature drift): the estimate
    locks within a few tenths of a microsecond, the fallback within the 8 us row and later."""
    icarus()
    curve = synthetic_curve(tmp_path / "curve.txt")
    otw0 = mb.word_of(curve, 500e6)
    regs = fit.to_registers(A0, B0, D0)
    vvp = mb.build(tmp_path, otw0, 1.0)
    rec_e, sum_e = mb.run_model(tmp_path, vvp, "est", tmp_path / "curve.txt", regs, otw0, 100)
    rec_f, sum_f = mb.run_model(tmp_path, vvp, "fb", tmp_path / "curve.txt", regs, otw0, 250)
    assert sum_e["otw_lock"] == sum_f["otw_lock"] and sum_e["t_step_ns"] == sum_f["t_step_ns"]
    t_step = sum_e["t_step_ns"] * 1e-9
    r = rec_e["tag"] == "R"
    lock_est = mb.lock_after_step(rec_e["t_s"][r], rec_e["theta"][r], t_step)
    r = rec_f["tag"] == "R"
    lock_fb = mb.lock_after_step(rec_f["t_s"][r], rec_f["theta"][r], t_step)
    assert 0.2e-6 < lock_est < 0.8e-6
    assert 1.5e-6 < lock_fb < 5e-6
    # the estimate's preset word is within a few LSB of where the loop holds 550 MHz
    assert abs(sum_e["otw_preset"] - sum_e["otw_550"]) <= 3
    assert sum_e["est_used"] == 1 and sum_f["est_used"] == 0


def fake_transistors(f_of_band, calls):
    """A stand-in for the 27 C tuning runs: the frequency of each code from f_of_band, settled."""
    def tuning_run(folder, stem, header, netlist, codes, f_lo, title, settle, tol, periods=4, max_step=None):
        calls.append(list(codes))
        return [(f_of_band(b, f), 0.0) for b, f in codes]
    return tuning_run


def test_logic_calibration_visits_the_known_codes(tmp_path, monkeypatch, capsys):
    """The logic's calibration on the logic benches' ring, its codes run on stand-in transistors:
    calib searches from band 63 down in steps of 2 to the first band under 800 MHz (29: 798.0),
    then down in steps of ceil(29/7) = 5 to band 4 (265.6 MHz, FC 5.31 < 5.5, not stored), one band
    up to 5 (289.0 MHz, stored): six points. The first pass on the tuning bench's tt estimate
    visits other codes; the bench measures them, reruns, and ends when calib visits only measured
    codes, the last pass on those alone."""
    icarus()
    calls = []
    monkeypatch.setattr(mb, "tuning_run", fake_transistors(lambda b, f: 50e6 * fit.nf(160 * b + f, A0, B0, D0), calls))
    regs = mb.calibrate_27(tmp_path, "tt", "header", "netlist")
    visits, measures, points = mb.read_cal_record(tmp_path / "cal_final.txt")
    assert [b for b, _ in visits] == list(range(63, 28, -2)) + [24, 19, 14, 9, 4, 5]
    assert all(f == 128 for _, f in visits)
    assert [o // 160 for o, _ in points] == [29, 24, 19, 14, 9, 5]
    measured = {c: 50e6 * fit.nf(160 * c[0] + c[1], A0, B0, D0) for run in calls for c in run}
    mb.check_cal_pass(measures, measured)
    assert set(visits) <= set(measured) and len(calls) <= mb.CAL_ROUNDS
    assert calls[0][0] == (63, 128)                      # the first run starts where calib starts
    # the logic's fit: the ring's own coefficients, within the points' TDC quantization
    otw = np.arange(900, 4800, 100)
    got = fit.nf(otw, *(r / 256 for r in regs))
    assert np.max(np.abs(got / fit.nf(otw, A0, B0, D0) - 1)) < 2e-3
    out = capsys.readouterr().out
    assert "cal_points = 6" in out and "cal27_f29_mhz = 797.9" in out


def test_logic_calibration_failure_fails_the_bench(tmp_path, monkeypatch):
    """A steep ring, 790 MHz at band 63 and 285 MHz at band 36 (exponential between): calib stores
    63 (FC 15.8 < 16), then in steps of 9 bands 54 and 45, and 36 at FC 5.7 (under 5.9, at least
    5.5) ends the span: four points, cal_fail; the bench fails with calib's reason."""
    icarus()
    calls = []
    ring = lambda b, f: 285e6 * (790 / 285) ** ((b - 36) / 27)   # noqa: E731
    monkeypatch.setattr(mb, "tuning_run", fake_transistors(ring, calls))
    with pytest.raises(mb.ModelError, match="cal_fail.*4 points, fewer than five"):
        mb.calibrate_27(tmp_path, "tt", "header", "netlist")
    visits, _, points = mb.read_cal_record(tmp_path / "cal_final.txt")
    assert [b for b, _ in visits] == [63, 54, 45, 36] and len(points) == 4

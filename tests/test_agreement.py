"""Tests of the model-against-transistors comparison (model/agreement.py, loop.model_err_pct):
known answers, the larger of the two shares picked in either order, garbled or missing inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import agreement  # noqa: E402
import fit  # noqa: E402
import run  # noqa: E402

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
    assert agreement.model_preset(rec, 0.195e-9) == pytest.approx((2.28 + 220) * 1e-9)
    assert agreement.model_preset(rec, 0.390e-9) == pytest.approx((2.28 + 220 - 0.195) * 1e-9)
    (tmp_path / "r.txt").write_text("\n".join(lines[:5] + ["5 102.475 60.3 0 0 27"]) + "\n")
    with pytest.raises(agreement.AgreementError):
        agreement.read_agree_record(tmp_path / "r.txt")
    with pytest.raises(agreement.AgreementError):
        agreement.read_agree_record(tmp_path / "none.txt")
    (tmp_path / "r.txt").write_text("\n".join(line.replace(" 1 0 27", " 0 0 27") for line in lines) + "\n")
    with pytest.raises(agreement.AgreementError):
        agreement.model_preset(agreement.read_agree_record(tmp_path / "r.txt"), 0.195e-9)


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


def curve_wave(f_of_t, t_stop=184e-9, dt=1e-12, vdd=1.8):
    """A curve run's record: the samplers' clock rising at 2.3 ns + k 20 ns, ls0 a sine whose
    instantaneous frequency is f_of_t(t) (Hz), ls6 its complement."""
    t = np.arange(0.0, t_stop, dt)
    phase = np.cumsum(f_of_t(t)) * dt
    ck = np.where(((t - 2.3e-9) % 20e-9) < 10e-9, vdd, 0.0) * (t >= 2.3e-9)
    # soften the clock's edges to 20 ps ramps, as crossings() reads interpolated values
    ck = np.convolve(ck, np.ones(20) / 20, mode="same")
    return {"time": t, "v(xdut.xpc.ck)": ck, "v(xdut.ls0)": vdd / 2 * (1 + np.sin(2 * np.pi * phase)),
            "v(xdut.ls6)": vdd / 2 * (1 - np.sin(2 * np.pi * phase))}


def test_code_frequency_known_answer():
    # the first cycle after the kick runs slow; from 22 ns the ring holds 591.5 MHz
    wave = curve_wave(lambda t: np.where(t < 20e-9, 580e6, 591.5e6))
    f, dev = agreement.code_frequency(wave, 1.8)
    assert f == pytest.approx(591.5e6, rel=2e-5)
    assert dev == pytest.approx(0.0, abs=5e-5)
    # a frequency modulated at the reference rate still reads its mean over whole cycles
    wave = curve_wave(lambda t: 591.5e6 + 20e6 * np.cos(2 * np.pi * 50e6 * (t - 2.3e-9)))
    f, _ = agreement.code_frequency(wave, 1.8)
    assert f == pytest.approx(591.5e6, rel=2e-5)


def test_code_frequency_settling_sign_and_short_record():
    # rising through the window: the last cycle is faster than the first, dev > 0, and the reverse
    rising = agreement.code_frequency(curve_wave(lambda t: 590e6 + 2e6 * t / 184e-9), 1.8)[1]
    falling = agreement.code_frequency(curve_wave(lambda t: 592e6 - 2e6 * t / 184e-9), 1.8)[1]
    assert rising > 5e-4 and falling < -5e-4
    with pytest.raises(agreement.AgreementError):
        agreement.code_frequency(curve_wave(lambda t: 591.5e6 + 0 * t, t_stop=170e-9), 1.8)


def test_before_preset_known_answer():
    t_pre = 0.2e-6 + 2.475e-9
    t, ph = stepped_phase(t_pre, 590e6, 600e6, 0.1e-6)
    start = agreement.before_preset(t, ph, t_pre)
    assert start.size == agreement.BEFORE_CYCLES and start == pytest.approx(590e6, rel=1e-9)
    with pytest.raises(agreement.AgreementError):
        agreement.before_preset(t, ph, t[3])


def test_curve_deck_holds_the_code(tmp_path):
    nodeset = {"xdut.xdco.vbp": 0.823827, "xdut.xdco.xdac.vcas": 0.455464}
    deck = agreement.curve_deck(tmp_path, "h.spice", "cells.spice", "kit.sp", 26, 70, nodeset).read_text()
    levels = {line.split()[0][3:]: line.split()[3] for line in deck.splitlines() if line.startswith("Vq_")}
    # band 26: u0-u2 on (26 >> 3 = 3), cb = 26 & 7 = 2; fine 70 = 0b01000110
    high = {"u0", "u1", "u2", "cb1", "fine1", "fine2", "fine6"}
    assert len(levels) == 18 and {n for n, v in levels.items() if v == "{vdd}"} == high
    assert all(levels[n] == "0" for n in levels if n not in high)
    assert "bamtune_analog" in deck and "wrdata curve.dat" in deck and "d_cosim" not in deck
    tran = [line for line in deck.splitlines() if line.startswith(".tran")][0].split()
    assert float(tran[2]) == pytest.approx(agreement.CURVE_SETTLE + agreement.CURVE_CYCLES / FREF + 5e-9)
    assert float(tran[4]) == pytest.approx(33e-12)


def test_seed_raises_gmin_and_the_run_keeps_the_default(tmp_path, monkeypatch):
    # design review U3: gmin 1e-10 in the seed alone, at every temperature; the run starts its DC
    # point from the seed's node voltages and carries no gmin of its own
    nodeset = {"xdut.xdco.vbp": 0.823827, "xdut.xdco.xdac.vcas": 0.455464}
    for temp in ("-40", "27"):
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
        seed = agreement.seed_deck(tmp_path, "h.sp", "n.sp", "k.sp", 22, 0).read_text().splitlines()
        assert ".options gmin=1e-10" in seed and seed[-1] == ".end"
        assert seed[-2].split()[:3] == [".tran", "10p", "2.0000e-11"]
        deck = agreement.curve_deck(tmp_path, "h.sp", "n.sp", "k.sp", 22, 0, nodeset).read_text().splitlines()
        assert [line for line in deck if line.startswith(".option")] == [run.SPICE_OPTIONS]
        assert ".nodeset v(xdut.xdco.vbp)=0.823827" in deck and ".nodeset v(xdut.xdco.xdac.vcas)=0.455464" in deck
        assert deck[-2].startswith(".tran") and deck[-1] == ".end"
        held = [line for line in seed if line.startswith("Vq_")]
        assert held == [line for line in deck if line.startswith("Vq_")] and len(held) == 18
    with pytest.raises(agreement.AgreementError):               # no DC point to start from
        agreement.curve_deck(tmp_path, "h.sp", "n.sp", "k.sp", 22, 0, {})


SEED_LOG = """Note: Starting true gmin stepping
Note: True gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.89
vdig                                      1.89
vss                                          0
fref_src                                     0
xdut.xdco.vbp                         0.823348
xdut.xdco.xdac.vcas                   0.453108
xdut.xdco.p0                                 0
u0                                        1.89
q_u0                                      1.89
vq_u0#branch                                 0

Reference value :  0.00000e+00
"""


def test_seed_solution_keeps_the_circuit_and_drops_what_the_deck_holds():
    got = agreement.seed_solution(SEED_LOG)
    assert got == {"xdut.xdco.vbp": 0.823348, "xdut.xdco.xdac.vcas": 0.453108, "u0": 1.89}
    with pytest.raises(agreement.AgreementError):               # no solution: the seed failed
        agreement.seed_solution(SEED_LOG.replace("Initial Transient Solution", "Transient solution failed"))
    with pytest.raises(agreement.AgreementError):               # a garbled line
        agreement.seed_solution(SEED_LOG.replace("0.453108", "0.45 3108"))


LOOP_BIAS = (0.823827, 0.455464)


def write_record(path, names, bias, t0=0.0):
    """A wrdata record (one time column, its vectors' names) whose first row holds the DC bias."""
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = []
    for t in (t0, t0 + 1e-11, t0 + 2e-11):
        values = {name: 0.9 for name in names}
        values.update(zip(("v(xdut.xdco.vbp)", "v(xdut.xdco.xdac.vcas)"), bias))
        rows.append(" ".join(f"{x:.12e}" for x in [t, *(values[name] for name in names if name in values)]))
    path.write_text(" ".join(["time", *names]) + "\n" + "\n".join(rows) + "\n")
    return path


def loop_wave(tmp_path, bias=LOOP_BIAS, names=("v(fref)", "v(xdut.xdco.vbp)", "v(xdut.xdco.xdac.vcas)")):
    from measure import read_wrdata
    return read_wrdata(write_record(tmp_path / "loop.dat", list(names), bias), list(names))


def curve_runs(folder, offsets):
    """Curve records of bands 22 and 23, fine 0 and 255, each the loop's bias plus its (dvbp, dvcas)."""
    for (band, fine), (dvbp, dvcas) in offsets.items():
        write_record(agreement.curve_record(folder, band, fine), agreement.CURVE_VECTORS,
                     (LOOP_BIAS[0] + dvbp, LOOP_BIAS[1] + dvcas))
    return {22: (560e6, 594e6), 23: (588e6, 622e6)}


CODES = [(22, 0), (22, 255), (23, 0), (23, 255)]


def test_curve_bias_equal_records_pass(tmp_path):
    curve = curve_runs(tmp_path, {code: (0.0, 0.0) for code in CODES})
    got = agreement.curve_bias(tmp_path, curve, loop_wave(tmp_path))
    assert got == pytest.approx({"curve_dc_vbp_uv": 0.0, "curve_dc_vcas_mv": 0.0}, abs=1e-6)


@pytest.mark.parametrize("dvbp", [60e-6, -60e-6])
def test_curve_bias_one_run_off_in_vbp_fails(tmp_path, dvbp):
    offsets = {code: (0.0, 0.0) for code in CODES}
    offsets[23, 255] = (dvbp, 0.0)
    with pytest.raises(agreement.AgreementError, match="vbp"):
        agreement.curve_bias(tmp_path, curve_runs(tmp_path, offsets), loop_wave(tmp_path))


@pytest.mark.parametrize("dvcas", [0.25e-3, -0.25e-3])
def test_curve_bias_one_run_off_in_vcas_fails(tmp_path, dvcas):
    offsets = {code: (0.0, 0.0) for code in CODES}
    offsets[22, 0] = (0.0, dvcas)
    with pytest.raises(agreement.AgreementError, match="vcas"):
        agreement.curve_bias(tmp_path, curve_runs(tmp_path, offsets), loop_wave(tmp_path))


@pytest.mark.parametrize("first, second", [(10e-6, -30e-6), (-30e-6, 10e-6), (30e-6, -10e-6), (-10e-6, 30e-6)])
def test_curve_bias_reports_the_largest_difference_with_its_sign(tmp_path, first, second):
    offsets = {code: (0.0, 0.0) for code in CODES}
    offsets[22, 0] = (first, first * 3)
    offsets[23, 255] = (second, second * 3)
    got = agreement.curve_bias(tmp_path, curve_runs(tmp_path, offsets), loop_wave(tmp_path))
    worst = first if abs(first) > abs(second) else second
    assert got["curve_dc_vbp_uv"] == pytest.approx(worst * 1e6, abs=1e-3)
    assert got["curve_dc_vcas_mv"] == pytest.approx(worst * 3e3, abs=1e-6)


def test_curve_bias_refuses_missing_or_garbled_inputs(tmp_path):
    curve = curve_runs(tmp_path, {code: (0.0, 0.0) for code in CODES})
    wave = loop_wave(tmp_path)
    # the loop's record without the bias vectors
    with pytest.raises(agreement.AgreementError):
        agreement.curve_bias(tmp_path, curve, loop_wave(tmp_path / "bare", names=("v(fref)", "v(xdut.xdco.vbp)")))
    # a curve record that lacks a vector
    path = agreement.curve_record(tmp_path, 23, 0)
    write_record(path, agreement.CURVE_VECTORS[:-1], LOOP_BIAS)
    with pytest.raises(agreement.AgreementError):
        agreement.curve_bias(tmp_path, curve, wave)
    # a curve record missing
    path.unlink()
    with pytest.raises(agreement.AgreementError):
        agreement.curve_bias(tmp_path, curve, wave)
    # a record whose first row is not the DC point
    write_record(path, agreement.CURVE_VECTORS, LOOP_BIAS, t0=1e-9)
    with pytest.raises(agreement.AgreementError):
        agreement.curve_bias(tmp_path, curve, wave)
    # a DC point that is not a number
    write_record(path, agreement.CURVE_VECTORS, (float("nan"), LOOP_BIAS[1]))
    with pytest.raises(agreement.AgreementError):
        agreement.curve_bias(tmp_path, curve, wave)
    # no curve runs at all
    with pytest.raises(agreement.AgreementError):
        agreement.curve_bias(tmp_path, {}, wave)


def test_from_loop_checks_the_bias_before_the_model(tmp_path, monkeypatch):
    names = ["v(fref)", "v(xdut.xdco.vbp)", "v(xdut.xdco.xdac.vcas)"]
    write_record(tmp_path / "loop.dat", names, LOOP_BIAS)
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    monkeypatch.setattr(agreement, "compare", lambda *args: {"model_err_pct": 12.5})
    offsets = {code: (0.0, 0.0) for code in CODES}
    offsets[22, 255] = (20e-6, -0.1e-3)
    curve = curve_runs(tmp_path, offsets)
    got = agreement.from_loop(tmp_path, curve, {}, {"t_preset_us": 0.2, "lock_us": 1.0, "stage_delay_ps": 70.0}, names, 0.75, 2.7e-6, 65e-12)
    assert got == pytest.approx({"model_err_pct": 12.5, "curve_dc_vbp_uv": 20.0, "curve_dc_vcas_mv": -0.1}, abs=1e-6)

    def never(*args):
        raise AssertionError("the model ran on a curve off the loop's bias")
    monkeypatch.setattr(agreement, "compare", never)
    offsets[22, 255] = (60e-6, 0.0)
    with pytest.raises(agreement.AgreementError):
        agreement.from_loop(tmp_path, curve_runs(tmp_path, offsets), {}, {"t_preset_us": 0.2, "lock_us": 1.0, "stage_delay_ps": 70.0},
                            names, 0.75, 2.7e-6, 65e-12)


@pytest.mark.parametrize("body, args", [("loop.sp", []), ("loop_curve.sp", ["curve"])])
def test_loop_bodies_are_their_generators(body, args):
    import subprocess
    root = Path(__file__).resolve().parents[1]
    done = subprocess.run([sys.executable, str(root / "benches/gen_loop.py"), *args], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == (root / "benches" / body).read_text()


def clock_wave(delay, n_cycles=6, dt=1e-12, vdd=1.8):
    """fref rising at 2.2525 ns + k 20 ns and pc's ck `delay` after it, 20 ps ramps."""
    t = np.arange(0.0, n_cycles * 20e-9, dt)

    def square(t0):
        x = np.where(((t - t0) % 20e-9) < 10e-9, vdd, 0.0) * (t >= t0)
        return np.convolve(x, np.ones(20) / 20, mode="same")
    return {"time": t, "v(fref)": square(2.2525e-9), "v(xdut.xpc.ck)": square(2.2525e-9 + delay)}


def test_clock_delay_known_answer_and_refusals():
    assert agreement.clock_delay(clock_wave(137.7e-12), 1.8) == pytest.approx(137.7e-12, abs=0.5e-12)
    assert agreement.clock_delay(clock_wave(300e-12), 1.8) == pytest.approx(300e-12, abs=0.5e-12)
    wave = clock_wave(137.7e-12)
    wave["v(xdut.xpc.ck)"] = np.zeros_like(wave["time"])          # no sampler clock
    with pytest.raises(agreement.AgreementError):
        agreement.clock_delay(wave, 1.8)
    with pytest.raises(agreement.AgreementError):                  # ck more than half a period late
        agreement.clock_delay(clock_wave(12e-9), 1.8)

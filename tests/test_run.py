"""Tests of the loop bench's figures (model/run.py loop_figures, preset_edge, loop_registers,
fit_window, code_bits, log_faults) on synthetic waveforms and logs with known answers; the
simulations themselves run under signoff."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402
import run  # noqa: E402

NAMES = ["time"] + run.LOOP_VECTORS
T_PRE = 0.182e-6          # the synthetic record's preset edge (edge 10 of a 50 MHz square from 2 ns)


def square(t, t_first, period, high=1.8):
    """A square wave whose rising edges sit at t_first + k period, falling half a period later."""
    return high * (((t - t_first) % period) < period / 2) * (t >= t_first)


def write_record(folder, settle_tau=0.2e-6, start_error=0.4, t_pre=T_PRE + 0.1e-9, i_vdd=-6e-3, ck_delay=110e-12,
                 target=run.LOCK_FRACTION, t_end=None, line_delay=None, wobble=0.0, adc_duty=0.5, drop=None,
                 decide=0.0, wrong=(), codes=None, lock_flag=1e-6, drift_hz=0.0, stage=0.0):
    """ls0 at 600 MHz whose phase at the samplers' instant (fref rising + ck_delay) decays from
    start_error cycles to `target` with time constant settle_tau after the preset edge, plus a
    tone of `wobble` cycles and ten reference periods from the preset on; the preset marker rises
    at t_pre. The lines are sines about vdd/2 (crossings exact to well under 1 ps on the 20 ps
    grid); line k lags ls0 by k/12 cycle and line_delay[k] seconds; clk_adc has duty adc_duty at
    vdd/2. The latches' outputs pl[k] hold ls[k] > ls[k+6] as it stands `decide` seconds after each ck
    rise (latch 0 inverted in the cycles listed in `wrong`); the code lines hold codes(t) (a whole
    number, the lines in CODE_LINES order, bit 0 first; 0 when not given); the logic's lock flag
    rises at lock_flag; the isolating stages' outputs bl[k] are the lines inverted and `stage`
    seconds later. drop: a vector left out of the record."""
    t_end = run.T_STOP if t_end is None else t_end
    t = np.arange(0, t_end, 20e-12)
    fref = square(t, 2e-9, 20e-9)
    ck = square(t, 2e-9 + ck_delay, 20e-9)
    t_s = t - ck_delay                                      # so that the phase is exact at ck's edges
    err = start_error * np.where(t_s > T_PRE, np.exp(-np.maximum(t_s - T_PRE, 0) / settle_tau), 1.0)
    err += wobble * np.sin(2 * np.pi * np.maximum(t_s - T_PRE, 0) / 200e-9)
    ph = (600e6 + drift_hz) * (t - 2e-9 - ck_delay) + target + err
    ls0 = 0.9 + 0.9 * np.sin(2 * np.pi * ph)
    offset = np.sin(np.pi * (adc_duty - 0.5))               # high for adc_duty of each period
    clk_adc = 0.9 + 0.8 * (np.sin(2 * np.pi * ph) + offset)
    lclk = square(t, 2.28e-9, 20e-9)
    delay = line_delay or {}
    lines = [0.9 + 0.9 * np.sin(2 * np.pi * (ph - k / 12 - 600e6 * delay.get(k, 0.0))) for k in range(1, 12)]
    cols = [t, fref, lclk, ck, ls0, clk_adc, np.full_like(t, i_vdd), np.full_like(t, -1e-4), 1.8 * (t > lock_flag),
            1.8 * (t > t_pre), *lines]
    every = [ls0, *lines]
    inst = 2e-9 + ck_delay + decide + 20e-9 * np.arange(int(t_end / 20e-9) + 1)
    inst = inst[inst < t_end]
    held = np.searchsorted(inst, t, side="right") - 1        # the decision in force at each point
    for k in range(12):
        at = np.interp(inst, t, every[k] - every[(k + 6) % 12]) > 0
        if k == 0:
            at[list(wrong)] ^= True
        cols.append(np.where(held >= 0, 1.8 * at[np.maximum(held, 0)], 0.0))
    word = np.zeros_like(t, dtype=np.int64) if codes is None else codes(t).astype(np.int64)
    cols += [1.8 * ((word >> bit) & 1) for bit in range(len(run.CODE_LINES))]
    cols += [np.full_like(t, 0.82), np.full_like(t, 0.45)]   # vbp, vcas
    cols.append(cols[NAMES.index("v(pl0)")])                  # tcheck: ls0 high, as latch 0 decides
    cols += [0.9 - 0.9 * np.sin(2 * np.pi * (ph - k / 12 - 600e6 * (delay.get(k, 0.0) + stage))) for k in range(12)]
    names = list(NAMES)
    if drop is not None:
        cols.pop(names.index(drop))
        names.remove(drop)
    np.savetxt(folder / "loop.dat", np.column_stack(cols), header=" ".join(names), comments="")


@pytest.fixture
def vdd(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_known_lock_time_power_and_preset(tmp_path, vdd):
    write_record(tmp_path)
    fig = run.loop_figures(tmp_path)
    # error 0.4 exp(-t/0.2us) falls to 1/12 at 0.2 ln(4.8) = 0.314 us: the samples at 0.32 us and
    # 15 more cycles end the window at 0.62 us (plus ck's 110 ps)
    assert 0.615 < fig["lock_us"] < 0.625
    assert abs(fig["power_mw"] - (6e-3 + 1e-4) * 1.8 * 1e3) < 0.01
    assert abs(fig["t_preset_us"] - T_PRE * 1e6) < 0.001
    assert fig["spur_dbc"] < -35
    assert fig["reversals"] == 0 and fig["reversal_max_ps"] == 0


def test_sampled_lines_in_lock_equal_spacing(tmp_path, vdd):
    write_record(tmp_path)
    fig = run.loop_figures(tmp_path)
    # sines on a 20 ps grid: every crossing within a fraction of a picosecond
    assert fig["lock_spacing_pct"] < 0.5 and fig["line_kick_pp_ps"] < 2


def test_one_late_line_in_lock(tmp_path, vdd):
    base = run.loop_figures((write_record(tmp_path), tmp_path)[1])["lock_spacing_pct"]
    write_record(tmp_path, line_delay={3: 60e-12})
    # ls3 60 ps late: spacings 2->3 and 3->4 off by +-60/138.9 = 0.432 of a step, rms over 12 = 17.6 %
    late = run.loop_figures(tmp_path)["lock_spacing_pct"]
    assert 15 < late < 20 and late > base + 8


def locked_samples(fig, settle_tau=0.2e-6, start_error=0.4, ck_delay=110e-12, wobble=0.0):
    """write_record's phase error in steps at the samplers' edges from the lock window's last one."""
    t_lock = (fig["t_preset_us"] + fig["lock_us"]) * 1e-6
    t_s = 2e-9 + 20e-9 * np.arange(200)
    t_s = t_s[(t_s + ck_delay > t_lock - 10e-9) & (t_s + ck_delay < run.T_STOP - 2e-9)]
    err = start_error * np.exp(-(t_s - T_PRE) / settle_tau) + wobble * np.sin(2 * np.pi * (t_s - T_PRE) / 200e-9)
    return 12 * err


def test_locked_phase_rms_and_peak_to_peak_known(tmp_path, vdd):
    write_record(tmp_path)
    fig = run.loop_figures(tmp_path)
    want = locked_samples(fig)                              # the decay's tail: 0.046 rms, 0.216 pp
    assert fig["lock_phase_rms_steps"] == pytest.approx(np.std(want), abs=0.002)
    assert fig["lock_phase_pp_steps"] == pytest.approx(np.ptp(want), abs=0.004)
    # a tone of 0.02 cycles: 0.24 / sqrt(2) = 0.170 steps rms, 0.24 x 2 x sin(0.4 pi) = 0.457 pp
    write_record(tmp_path, settle_tau=0.03e-6, wobble=0.02)
    fig = run.loop_figures(tmp_path)
    want = locked_samples(fig, settle_tau=0.03e-6, wobble=0.02)
    assert 0.16 < fig["lock_phase_rms_steps"] < 0.18 and 0.44 < fig["lock_phase_pp_steps"] < 0.47
    assert fig["lock_phase_rms_steps"] == pytest.approx(np.std(want), abs=0.002)
    assert fig["lock_phase_pp_steps"] == pytest.approx(np.ptp(want), abs=0.004)


def test_locked_phase_is_about_its_mean(tmp_path, vdd):
    # settled half a step from the aim: the same rms and peak to peak, not half a step
    write_record(tmp_path, target=run.LOCK_FRACTION + 0.5 / 12)
    fig = run.loop_figures(tmp_path)
    want = locked_samples(fig)
    assert fig["lock_phase_rms_steps"] == pytest.approx(np.std(want), abs=0.002)
    assert fig["lock_phase_pp_steps"] == pytest.approx(np.ptp(want), abs=0.004)


@pytest.mark.parametrize("delays", [{8: 60e-12, 4: 30e-12}, {8: 30e-12, 4: 60e-12}, {8: -60e-12}, {3: 60e-12}])
def test_pair_window_is_the_worst_pairs(tmp_path, vdd, delays):
    # line k late by d: its pair (k mod 6) stands on one side for d after every edge; early: the other side
    write_record(tmp_path, line_delay=delays)
    assert run.loop_figures(tmp_path)["pair_window_ps"] == pytest.approx(60, abs=0.5)


def test_pair_window_of_complementary_lines_is_zero(tmp_path, vdd):
    write_record(tmp_path)
    assert run.loop_figures(tmp_path)["pair_window_ps"] < 0.5


@pytest.mark.parametrize("duty", [0.556, 0.444])
def test_adc_duty_from_its_own_line(tmp_path, vdd, duty):
    write_record(tmp_path, adc_duty=duty)
    assert run.loop_figures(tmp_path)["adc_duty_pct"] == pytest.approx(100 * duty, abs=0.05)


def test_every_printed_figure_is_measured(tmp_path, vdd):
    write_record(tmp_path)
    fig = run.loop_figures(tmp_path)
    assert set(run.LOOP_PRINTED) <= set(fig) and len(set(run.LOOP_PRINTED)) == len(run.LOOP_PRINTED)
    assert all(np.isfinite(fig[name]) for name in run.LOOP_PRINTED)


@pytest.mark.parametrize("name", ["v(clk_adc)", "v(xdut.ls7)"])
def test_a_missing_vector_fails(tmp_path, vdd, name):
    write_record(tmp_path, drop=name)
    with pytest.raises(ValueError):
        run.loop_figures(tmp_path)


def test_slower_settling_locks_later(tmp_path, vdd):
    write_record(tmp_path, settle_tau=0.4e-6)
    assert 0.92 < run.loop_figures(tmp_path)["lock_us"] < 0.96     # 0.4 ln(4.8) + 0.3 = 0.93


def test_phase_is_read_at_the_samplers_instant(tmp_path, vdd):
    # ck 0.75 ns after fref is 0.45 of a 600 MHz period: read at fref, the loop would be 5.4 steps off
    write_record(tmp_path, ck_delay=0.75e-9)
    assert 0.615 < run.loop_figures(tmp_path)["lock_us"] < 0.63


@pytest.mark.parametrize("shift, locks", [(1.2, True), (-1.2, False)])
def test_phase_is_read_at_latch_zeros_pair_crossing(tmp_path, vdd, shift, locks):
    # ls0 settles 1.2 steps off the aim at its own vdd/2 crossing; ls6 0.8 of a step late moves the
    # pair crossing, where latch 0 decides, 0.4 of a step later, so the latch reads 0.8 steps off
    # (locks) or, with the loop 1.2 steps the other way, 1.6 (never locks)
    step = 1 / 12
    write_record(tmp_path, target=run.LOCK_FRACTION + shift * step, line_delay={6: 0.8 * step / 600e6})
    if locks:
        assert 0.92 < run.loop_figures(tmp_path)["lock_us"] < 0.96    # 0.2 ln(0.4 / (0.2 / 12)) + 0.3 = 0.94
    else:
        assert "lock_us" not in run.loop_figures(tmp_path)


def test_a_loop_settled_away_from_the_aimed_phase_never_locks(tmp_path, vdd):
    # settled at R_R's 3/12 instead of (3 + PSTEP)/12: six steps off the aim
    write_record(tmp_path, target=0.25)
    fig = run.loop_figures(tmp_path)
    # no lock time, and every other figure read over the record's last microsecond
    assert "lock_us" not in fig and set(run.LOOP_PRINTED) - set(fig) == {"lock_us"}
    assert fig["lock_phase_rms_steps"] < 0.01 and fig["pair_window_ps"] < 0.5 and fig["spur_dbc"] < -35


def test_a_short_record_fails(tmp_path, vdd):
    write_record(tmp_path, t_end=T_PRE + 2.3e-6)
    with pytest.raises(run.BenchError):
        run.loop_figures(tmp_path)


def test_a_supply_sign_swap_fails(tmp_path, vdd):
    write_record(tmp_path, i_vdd=+6e-3)
    with pytest.raises(ValueError):
        run.loop_figures(tmp_path)


def test_missing_or_garbled_record_fails(tmp_path, vdd):
    with pytest.raises(ValueError):
        run.loop_figures(tmp_path)
    (tmp_path / "loop.dat").write_text(" ".join(NAMES) + "\n0 1 2\nx y z\n")
    with pytest.raises(ValueError):
        run.loop_figures(tmp_path)


def test_no_preset_marker_fails(tmp_path, vdd):
    write_record(tmp_path, t_pre=10e-6)
    with pytest.raises(run.BenchError):
        run.loop_figures(tmp_path)


def test_preset_edge_is_the_edge_before_the_marker():
    t = np.arange(0, 100e-9, 10e-12)
    tref = np.array([2e-9, 22e-9, 42e-9, 62e-9])
    assert run.preset_edge(t, 1.8 * (t > 42.1e-9), tref, 1.8) == 42e-9
    assert run.preset_edge(t, 1.8 * (t > 22.1e-9), tref, 1.8) == 22e-9
    with pytest.raises(run.BenchError):      # a marker 15 ns after an edge is not that edge's
        run.preset_edge(t, 1.8 * (t > 57e-9), tref, 1.8)


REV = "Error: time reversal ({}->{}) in Icarus Shim VPI!"


def test_reversals_are_read_counted_and_bounded(tmp_path, vdd):
    write_record(tmp_path)
    # two reversals away from the reference edges (7.0 and 17.1 ns past them), 15 and 30 ps long
    log = "\n".join(["ngspice", REV.format("1.0900e-06", "1.089985e-06"), "x", REV.format("1.7091e-06", "1.70907e-06")])
    fig = run.loop_figures(tmp_path, log)
    assert fig["reversals"] == 2
    assert abs(fig["reversal_max_ps"] - 30) < 0.01


@pytest.mark.parametrize("line", [REV.format("1.0820e-06", "1.08199e-06"),     # at a rising edge (1.082 us)
                                  REV.format("1.0920e-06", "1.09199e-06"),     # at a falling edge
                                  REV.format("1.08230e-06", "1.08228e-06"),    # at the logic's clock edge
                                  REV.format("1.0900e-06", "1.08996e-06")])    # 40 ps: over the largest step (33)
def test_a_reversal_at_an_edge_or_too_long_fails(tmp_path, vdd, line):
    write_record(tmp_path)
    with pytest.raises(ValueError):
        run.loop_figures(tmp_path, line)


def test_log_faults():
    assert run.log_faults("Note: ok\nrusage\n") == []
    assert run.log_faults("Warning : IC on non-existent node - xdut.xring.p0, ignored")
    assert run.log_faults("Error: no such vector")
    assert run.log_faults("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    rev = REV.format("1e-6", "0.99e-6")
    assert run.log_faults(rev) == [rev]
    assert run.log_faults(rev, reversals_allowed=True) == []
    assert run.log_faults("Warning: redefinition of .subckt bias, ignored") == []


def test_code_bits_segmented_dac():
    bits = run.code_bits(29, 200)          # 29 = 3 unary units of 8 + 5 (cb 101)
    assert [bits[f"u{k}"] for k in range(7)] == [1, 1, 1, 0, 0, 0, 0]
    assert [bits[f"cb{k}"] for k in range(3)] == [1, 0, 1]
    assert sum(bits[f"fine{k}"] << k for k in range(8)) == 200
    top = run.code_bits(63, 255)
    assert all(top[name] == 1 for name in run.CODE_LINES)
    assert not any(run.code_bits(0, 0).values())
    assert list(bits) == list(run.CODE_LINES)
    for bad in [(64, 0), (-1, 0), (3, 256), (2.5, 0)]:
        with pytest.raises(run.dco.DcoError):
            run.code_bits(*bad)


def test_reset_codes_follow_code_map():
    # rtl/code_map.sv: band = clamp(floor((otw - 48) / 160), 0, 63), fine = otw - 160 band
    assert run.reset_codes(4470) == (27, 150)            # the ff start word of the CI run
    assert run.reset_codes(3110) == (19, 70)             # tb/tb_cosim.sv's WORD: fine 70, u 0000011, cb 3
    assert run.reset_codes(47) == (0, 47) and run.reset_codes(0) == (0, 0)
    assert run.reset_codes(207) == (0, 207) and run.reset_codes(208) == (1, 48)
    assert run.reset_codes(10335) == (63, 255)
    for bad in (-1, 10336, 4470.5, None):
        with pytest.raises((run.BenchError, TypeError)):
            run.reset_codes(bad)


def test_start_ic_holds_each_code_line_at_the_reset_codes():
    lines = run.start_ic(4470)                            # band 27 = 3 unary units + cb 011, fine 150
    assert [ln.split("(")[1].split(")")[0] for ln in lines] == list(run.CODE_LINES)
    high = {ln.split("(")[1].split(")")[0] for ln in lines if ln.endswith("={vdd}")}
    low = {ln.split("(")[1].split(")")[0] for ln in lines if ln.endswith("=0")}
    assert high == {"u0", "u1", "u2", "cb0", "cb1", "fine1", "fine2", "fine4", "fine7"}
    assert high | low == set(run.CODE_LINES) and not high & low
    assert all(ln.startswith(".ic v(") for ln in lines)
    assert run.start_ic(4471) != lines                    # fine 151: fine0 rises
    with pytest.raises(run.BenchError):
        run.start_ic(20000)


def test_loop_deck_starts_at_the_start_codes(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "kit_cells", lambda path: path)
    deck = run.loop_deck(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 4470).read_text()
    body = deck.split(".options")[0]
    assert all(line in body for line in run.start_ic(4470))
    assert ".ic v(xdut.xdco.p0)=0" in body                 # the ring's kick stays


def test_start_word_lies_ten_mhz_below_by_the_fits_slope():
    a, b, d = 116.0, 110540.0, 36815.0                       # 150 MHz at code 0, 130 kHz/LSB at 600 MHz
    points = [(band, 128, 50e6 * fit.nf(160 * band + 128, a, b, d)) for band in range(8, 45, 3)]
    regs = run.loop_registers(points)
    f_start = 50e6 * fit.nf(regs["start"], a, b, d)
    assert abs(regs["word"] - fit.inverse(12, a, b, d)) < 0.5
    assert abs(regs["k_hz_per_lsb"] - 50e6 * fit.slope(regs["word"], a, b, d)) < 1
    assert 9.8e6 < 600e6 - f_start < 10.2e6


def test_fit_window_keeps_the_range_and_needs_four_points():
    points = [(b, 128, f) for b, f in zip(range(8, 30, 3), (250e6, 320e6, 390e6, 460e6, 530e6, 600e6, 680e6, 950e6))]
    assert [p[2] for p in run.fit_window(points)] == [390e6, 460e6, 530e6, 600e6, 680e6]
    with pytest.raises(run.BenchError):
        run.fit_window(points[:4])


def test_phase_is_read_at_the_aperture(tmp_path, vdd):
    # the latches decide 1.3 steps after the samplers' clock: a record settled 1.3 steps below the
    # aim at ck sits on the aim at the decision instant and locks as the undelayed record does
    step = 1 / 12
    late = 1.3 * step / 600e6
    write_record(tmp_path, target=run.LOCK_FRACTION - 1.3 * step)
    fig = run.loop_figures(tmp_path, aperture=late)
    assert 0.615 < fig["lock_us"] < 0.625
    # read at ck instead, the same record never comes within a step of the aim
    assert "lock_us" not in run.loop_figures(tmp_path)
    # read twice as late, it sits 1.3 steps above the aim: no lock either
    assert "lock_us" not in run.loop_figures(tmp_path, aperture=2 * late)
    with pytest.raises(ValueError):
        run.loop_figures(tmp_path, aperture=np.inf)


def test_logic_lock_flag_time(tmp_path, vdd):
    write_record(tmp_path, lock_flag=0.9e-6)
    assert run.loop_figures(tmp_path)["lock_flag_us"] == pytest.approx((0.9e-6 - T_PRE) * 1e6, abs=0.002)
    write_record(tmp_path, lock_flag=1.5e-6)
    assert run.loop_figures(tmp_path)["lock_flag_us"] == pytest.approx((1.5e-6 - T_PRE) * 1e6, abs=0.002)
    write_record(tmp_path, lock_flag=9.0)                  # never rises: no figure
    assert "lock_flag_us" not in run.loop_figures(tmp_path)


def test_code_mismatch_counts_disagreeing_cycles(tmp_path, vdd):
    # latches that decide at the reading instant agree; latch 0 inverted in three cycles disagrees in
    # those three (its pair is far from its boundary there: ls0 settles 0.25 of a cycle from ls6's)
    write_record(tmp_path)
    assert run.loop_figures(tmp_path)["code_mismatch"] == 0
    write_record(tmp_path, wrong=(40, 60, 80))
    assert run.loop_figures(tmp_path)["code_mismatch"] == 3
    # latches that decide 0.6 of a step after the instant the bench reads disagree near every
    # boundary the phase crosses on its way in
    write_record(tmp_path, decide=0.6 / 12 / 600e6)
    assert run.loop_figures(tmp_path, aperture=0.0)["code_mismatch"] > 0
    assert run.loop_figures(tmp_path, aperture=0.6 / 12 / 600e6)["code_mismatch"] == 0
    # read at the run's own instant: the latches' 83.3 ps (0.6 of a step), and no disagreement
    fig = run.loop_figures(tmp_path)
    assert fig["aperture_ps"] == pytest.approx(0.6 / 12 / 600e6 * 1e12, abs=fig["aperture_bracket_ps"] / 2 + 0.5)
    assert fig["aperture_bracket_ps"] < 10 and fig["code_mismatch"] == 0


def test_reading_in_the_latches_inputs_frame(tmp_path, vdd):
    # isolating stages 40 ps late: the latches that decide on the lines at ck decide where their
    # inputs cross 40 ps after ck; read there the loop is the stage-free record's, and the stages'
    # delay reads 40 ps (twice it, or its sign turned, would not)
    base = run.loop_figures((write_record(tmp_path), tmp_path)[1])
    write_record(tmp_path, stage=40e-12)
    fig = run.loop_figures(tmp_path, aperture=40e-12)
    assert fig["stage_delay_ps"] == pytest.approx(40.0, abs=0.5)
    assert fig["lock_us"] == pytest.approx(base["lock_us"], abs=0.05e-3)     # the instants 40 ps later
    assert fig["code_mismatch"] == 0
    assert run.loop_figures(tmp_path, aperture=0.0)["code_mismatch"] > 0


def test_plateau_counts_held_cycles_on_the_reference(tmp_path, vdd):
    # the synthetic loop settles onto exactly 600 MHz with a held code: a plateau from the end of the
    # decay to the record's end (about 2.2 us / 20 ns, less the decay's cycles above 1 kHz)
    write_record(tmp_path, settle_tau=0.05e-6)
    long = run.loop_figures(tmp_path)["plateau_cycles"]
    assert long > 80
    # the same with the fine code toggling every reference cycle: no cycle holds its code
    write_record(tmp_path, settle_tau=0.05e-6, codes=lambda t: ((t - 2.28e-9) // 20e-9) % 2)
    assert run.loop_figures(tmp_path)["plateau_cycles"] == 0
    # a ring 5 kHz off 600 MHz with its code held is no plateau (the decay passes through 600 MHz
    # in one cycle at most); 0.5 kHz off is
    write_record(tmp_path, settle_tau=0.05e-6, drift_hz=5e3)
    assert run.loop_figures(tmp_path)["plateau_cycles"] <= 1
    write_record(tmp_path, settle_tau=0.05e-6, drift_hz=-0.5e3)
    assert run.loop_figures(tmp_path)["plateau_cycles"] > 80

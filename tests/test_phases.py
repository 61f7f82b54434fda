"""Tests of the phases bench's figures (model/phases.py) on synthetic records with known answers;
the simulations themselves run under signoff. One test runs ngspice on two kit devices to show
that the header's seed reaches the kit's mismatch."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402
import phases  # noqa: E402

VDD = 1.8


def triangle_lines(f_hz, t_end, late=None, step_frac=1 / 250):
    """Twelve lines at f_hz, ls[k] k T/12 after ls0, as triangle waves (linear, so the interpolated
    rising crossing at vdd/2 is exact): rising through vdd/2 at k T/12 + late[k] + m T."""
    period = 1 / f_hz
    t = np.arange(0, t_end, period * step_frac)
    late = late or {}
    wave = {"time": t}
    for k in range(12):
        x = ((t - k * period / 12 - late.get(k, 0.0)) / period + 0.25) % 1   # 0.5 at the rising crossing
        wave[f"v(ls{k})"] = VDD * np.where(x < 0.5, 2 * x, 2 - 2 * x) * 1.0
    return wave


def test_equal_lines_give_zero():
    wave = triangle_lines(600e6, 30e-9)
    fig = phases.spacing_figures(wave, VDD, 600e6)
    assert fig["err_pct"] < 1e-6
    assert abs(fig["f_hz"] / 600e6 - 1) < 1e-9
    assert fig["steps"] >= 200
    # the window: from the third ls0 rise (at 3 T: the record starts on a crossing), twelve periods
    t0, t1 = fig["window_ns"]
    assert t0 == pytest.approx(3 / 600e6 * 1e9, rel=1e-6) and t1 - t0 == pytest.approx(20.0, rel=1e-6)


def test_short_record_fails():
    with pytest.raises(phases.PhasesError, match="fewer than the window"):
        phases.spacing_figures(triangle_lines(600e6, 20e-9), VDD, 600e6)


def test_one_late_line_known_rms():
    """ls5 late by 5 ps at 600 MHz: spacings 4->5 and 5->6 are +-5 ps of T/12 = 138.9 ps, so the
    rms over twelve is sqrt(2/12) x 3.6 % = 1.470 %."""
    wave = triangle_lines(600e6, 30e-9, late={5: 5e-12})
    fig = phases.spacing_figures(wave, VDD, 600e6)
    step = 1 / 600e6 / 12
    assert fig["err_pct"] == pytest.approx(100 * np.sqrt(2 / 12) * 5e-12 / step, rel=1e-3)
    lines = fig["line_err_pct"]
    assert lines[4] == pytest.approx(100 * 5e-12 / step, rel=1e-3)      # ls4 -> ls5 longer
    assert lines[5] == pytest.approx(-100 * 5e-12 / step, rel=1e-3)     # ls5 -> ls6 shorter
    assert np.all(np.abs(np.delete(lines, [4, 5])) < 1e-6)


def test_late_line_scales_with_period():
    """The same 5 ps at 400 MHz is 2/3 of the 600 MHz figure (a share of T/12)."""
    at400 = phases.spacing_figures(triangle_lines(400e6, 30e-9, late={5: 5e-12}), VDD, 400e6)
    at600 = phases.spacing_figures(triangle_lines(600e6, 30e-9, late={5: 5e-12}), VDD, 600e6)
    assert at400["err_pct"] == pytest.approx(at600["err_pct"] * 400 / 600, rel=1e-3)


def test_too_few_steps_fail():
    wave = triangle_lines(600e6, 30e-9, step_frac=1 / 150)
    with pytest.raises(phases.PhasesError, match="time points a period"):
        phases.spacing_figures(wave, VDD, 600e6)


def test_dead_line_fails():
    wave = triangle_lines(600e6, 30e-9)
    wave["v(ls7)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        phases.spacing_figures(wave, VDD, 600e6)


def test_frequency_check():
    phases.check_frequency("600", 590e6, 600e6)           # 1.7 % off: holds
    phases.check_frequency("400", 411e6, 400e6)           # 2.75 % off: holds
    with pytest.raises(phases.PhasesError, match="3.3 % off"):
        phases.check_frequency("600", 580e6, 600e6)
    with pytest.raises(phases.PhasesError):
        phases.check_frequency("400", 413e6, 400e6)
    with pytest.raises(phases.PhasesError):
        phases.check_frequency("400", float("nan"), 400e6)


def test_corrected_word():
    # 585.8 MHz at word 4187, 598.0 at 4311 (98.4 kHz/LSB): 600 MHz is 20 LSB above the second
    assert phases.corrected_word(4187, 585.8e6, 4311, 598.0e6, 600e6) == 4331
    # the second word below the first (the same gain, the target between them)
    assert phases.corrected_word(4400, 606.9e6, 4300, 597.1e6, 600e6) == 4330
    with pytest.raises(phases.PhasesError, match="does not rise"):
        phases.corrected_word(4187, 585.8e6, 4311, 585.0e6, 600e6)
    with pytest.raises(phases.PhasesError, match="outside"):
        phases.corrected_word(4187, 585.8e6, 4311, 598.0e6, 2000e6)


def test_second_word():
    # 10 % slow at 100 kHz/LSB: 600 LSB up; a near miss still moves FIND_DW
    assert phases.second_word(4000, 540e6, 600e6, 100e3) == 4600
    assert phases.second_word(4000, 600.5e6, 600e6, 100e3) == 4000 - phases.FIND_DW
    assert phases.second_word(4000, 599.9e6, 600e6, 100e3) == 4000 + phases.FIND_DW
    with pytest.raises(phases.PhasesError, match="outside"):
        phases.second_word(100, 600e6, 300e6, 100e3)
    # the curve's gain near 600 MHz at tt 27 C is some 60-200 kHz/LSB, positive
    g = phases.curve_gain("tt", 27.0, 4330, 600e6)
    assert 50e3 < g < 250e3


def test_find_end_before_the_reference_falls():
    # the measured periods end before the reference's first falling edge (12 ns), even at FIND_SLOW
    assert phases.find_end(400e6) < 12e-9 and phases.find_end(600e6) < phases.find_end(400e6)
    assert phases.find_end(400e6) - phases.FIND_SETTLE >= (phases.FIND_PERIODS + 1) / (phases.FIND_SLOW * 400e6) - 1e-15


def ramp_wave(f_hz, t_end, dt=5e-12):
    t = np.arange(0, t_end, dt)
    x = (f_hz * t + 0.25) % 1
    return {"time": t, "v(ls0)": VDD * np.where(x < 0.5, 2 * x, 2 - 2 * x)}


def test_find_frequency():
    assert phases.find_frequency(ramp_wave(590e6, phases.find_end(600e6)), VDD, 600e6) == pytest.approx(590e6, rel=1e-4)
    # 60 ps steps: 28 points a period at 590 MHz, under the 50 that frequency asks
    with pytest.raises(phases.PhasesError, match="time points a period"):
        phases.find_frequency(ramp_wave(590e6, phases.find_end(600e6), dt=60e-12), VDD, 600e6)
    t = np.arange(0, phases.find_end(600e6), 5e-12)
    with pytest.raises(phases.PhasesError, match="ring does not run"):
        phases.find_frequency({"time": t, "v(ls0)": np.zeros_like(t)}, VDD, 600e6)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "space600.dat", [f"v(ls{k})" for k in range(12)])
    bad = tmp_path / "space400.dat"
    bad.write_text("time v(ls0)\n0 0.1\n1e-12 nan-ish\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(bad, ["v(ls0)"])
    short = tmp_path / "find600.dat"
    short.write_text("time v(ls0) v(ls1)\n0 0 0\n1e-12 1 1\n")   # two lines, one expected
    with pytest.raises(ValueError):
        measure.read_wrdata(short, ["v(ls0)"])


HEADER_ON = "* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.option seed=3 method=trap\n"
HEADER_OFF = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 method=trap\n"


def test_mismatch_state():
    assert phases.mismatch_state(HEADER_ON, "3") == 1
    assert phases.mismatch_state(HEADER_OFF, "") == 0
    with pytest.raises(phases.PhasesError, match="must draw"):
        phases.mismatch_state(HEADER_OFF, "3")             # a sample with mismatch off
    with pytest.raises(phases.PhasesError, match="must draw"):
        phases.mismatch_state(HEADER_ON, "")               # mismatch with no sample
    with pytest.raises(phases.PhasesError, match="does not seed"):
        phases.mismatch_state(HEADER_ON, "4")              # the header's seed is another sample's
    with pytest.raises(phases.PhasesError, match="nowhere"):
        phases.mismatch_state("* no switch\n", "")


def test_deck_takes_seed_and_switch_from_the_header(tmp_path):
    """The deck sets no seed or mismatch switch of its own, and no command resets or reparses the
    circuit (a reparse would draw the mismatch again): both come from the header, once."""
    header, netlist, kit = tmp_path / "h.spice", tmp_path / "c.spice", tmp_path / "k.sp"
    text = phases.bench_deck(tmp_path, header, netlist, kit, 2500, VDD).read_text()
    assert text.split("\n")[1] == f'.include "{header}"'
    commands = phases.find_commands("400", 0, 2500, 400e6, phases.FIND_FAST, VDD)
    commands += phases.space_commands("600", 4330, 600e6, 600e6, VDD)
    for line in text.split("\n") + commands:
        assert not re.search(r"^\s*(\.param|\.options?|set|option)\b.*\b(seed|rndseed|mc_mm_switch)\b", line, re.I)
        assert not re.match(r"\s*(reset|source|alterparam|setseed)\b", line, re.I)


def test_commands_steps_and_codes():
    """The spacing transient's largest step is at most T/200 of its target; the find's at most T/50
    of FIND_FAST times the target; the codes are the word's, at vdd."""
    space = phases.space_commands("600", 4330, 600e6, 600e6, VDD)
    (tran,) = [c for c in space if c.startswith("tran ")]
    assert float(tran.split()[4]) <= 1 / 600e6 / 200
    # the third ls0 edge and twelve periods after it fit even 3 % below the target
    assert float(tran.split()[2]) >= (2 + 12) / (0.97 * 600e6)
    for name, bit in phases.word_bits(4330).items():
        assert f"alter vc_{name} dc={bit * VDD:g}" in space
    (tran,) = [c for c in phases.find_commands("400", 0, 2500, 400e6, phases.FIND_FAST, VDD) if c.startswith("tran ")]
    assert float(tran.split()[4]) <= 1 / (phases.FIND_FAST * 400e6) / 50


def test_ring_figures_split_ring_and_shifters():
    """Ring nodes exact, one shifter 4 ps slower: the ring's share is zero, the lines' error is the
    one late line's, and the shifters' delay spread is 4 ps x sqrt(11)/12."""
    f = 600e6
    period = 1 / f
    wave = triangle_lines(f, 32e-9, late={k: 100e-12 for k in range(12)} | {7: 104e-12})
    ring = triangle_lines(f, 32e-9)
    wave.update({f"v(xdut.{phases.RING[k]})": (1.2 / VDD) * ring[f"v(ls{k})"] for k in range(12)})
    wave["v(xdut.vring)"] = np.full_like(wave["time"], 1.2)
    fig = phases.spacing_figures(wave, VDD, f)
    ring_fig = phases.ring_figures(wave, fig["window_ns"], fig["period"], fig["edges"])
    assert ring_fig["ring_err_pct"] < 1e-6
    assert fig["err_pct"] == pytest.approx(100 * np.sqrt(2 / 12) * 4e-12 / (period / 12), rel=1e-3)
    assert ring_fig["ls_delay_ps"][7] == pytest.approx(104, rel=1e-4)
    assert ring_fig["ls_delay_sd_ps"] == pytest.approx(4 * np.sqrt(11) / 12, rel=1e-3)


def test_batch_faults():
    assert phases.batch_faults("No. of Data Rows : 508\nv(b) = 1\n") == []
    assert phases.batch_faults("bogus: no such command available in ngspice\n")
    assert phases.batch_faults("Error: unknown subckt: x1 a b foo\n")
    assert phases.batch_faults("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


def kit_header(seed, switch):
    """The kit's files as signoff's tt header includes them, with the seed and switch given."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined"
    if not kit.is_dir():
        pytest.fail(f"the kit's combined models are not at {kit}: set PDK_ROOT")
    files = [f"continuous/{f}.spice" for f in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom",
                                               "models_global", "models_fet")] + ["corners/tt.spice"]
    return "\n".join([f".param MC_MM_SWITCH={switch}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                      ".param process_mc_factor=1", ".param mismatch_factor=1",
                      *[f".include {kit / f}" for f in files], f".option seed={seed}"])


def draw(tmp_path, seed, switch):
    """Drain voltages of two equal kit nfets at 10 kohm, once before and once after alterparam and reset."""
    deck = tmp_path / f"draw_{seed}_{switch}.sp"
    deck.write_text("\n".join([
        "* two equal devices", kit_header(seed, switch), ".param dummy=0", "V1 vdd 0 1.8", "Vg g 0 0.6",
        "XM1 d1 g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1",
        "XM2 d2 g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1", "R1 vdd d1 10k", "R2 vdd d2 10k",
        ".control", "op", "print v(d1) v(d2)", "alterparam dummy=1", "reset", "op", "print v(d1) v(d2)",
        ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    values = [float(line.split("=")[1]) for line in done.stdout.split("\n") if line.startswith("v(d")]
    if done.returncode or len(values) != 4:
        pytest.fail(f"ngspice did not print four drain voltages: {done.stdout[-500:]}")
    return values


def test_seed_reaches_the_kit_mismatch(tmp_path):
    """With MC_MM_SWITCH=1 two equal devices differ, two seeds draw differently, and alterparam and
    reset keep the draw (the spacing run's second transient is the same sample); with 0 they match."""
    a, b, off = draw(tmp_path, 3, 1), draw(tmp_path, 4, 1), draw(tmp_path, 3, 0)
    assert abs(a[0] - a[1]) > 1e-4 and abs(a[0] - b[0]) > 1e-4
    assert a[:2] == a[2:] and b[:2] == b[2:]
    assert off[0] == off[1]


def test_plausible_gain():
    """Sample 9 of the tt run: 379.1 MHz at 2495 (band 15) and 381.5 at 2678 (band 16), 13 kHz/LSB
    against the curve's 114: a band boundary that steps back, so another find transient is asked."""
    assert not phases.plausible_gain((2495, 379.1e6), (2678, 381.5e6), 114e3)
    assert phases.plausible_gain((2495, 379.1e6), (2678, 400.0e6), 114e3)
    assert not phases.plausible_gain((2495, 379.1e6), (2535, 400.0e6), 114e3)      # 523 kHz/LSB: a jump
    assert not phases.plausible_gain((2678, 381.5e6), (2495, 379.1e6 + 30e6), 114e3)  # falls with the word


def test_spacing_transient_holds_a_late_first_edge():
    """The spacing transient lasts the settling edges, the window and one period more, at the
    slowest frequency allowed: a first rise almost a period late still leaves the window whole."""
    f = 600e6
    cmds = phases.space_commands("600", 4300, f, f, 1.8)
    t_end = float(next(c for c in cmds if c.startswith("tran")).split()[2])
    need = (phases.SETTLE_EDGES + phases.window_periods(f) + 0.99) / (phases.PERIOD_MARGIN * f)
    assert t_end >= need


# ---------------------------------------------------------------- the latches' boundaries (pair crossings)
RISE, FALL, FALL_DELAY = 60e-12, 120e-12, 10e-12


def shifter_lines(f_hz, t_end, fall_late=None, rise_late=None):
    """Twelve lines as the shifters give them: ls[k] starts rising at k T/12 + rise_late[k] over RISE,
    and starts falling half a period after its rise plus FALL_DELAY + fall_late[k], over FALL. The
    grid holds every corner, so interpolation is exact. Latch k's boundary (ls[k] up through
    ls[k+6]'s fall) lies at k T/12 + 43.33 ps: (1 + FALL_DELAY/FALL) / (1/RISE + 1/FALL); the
    same-side window is FALL_DELAY + FALL/2 - RISE/2 = +40 ps (both above)."""
    period = 1 / f_hz
    fall_late, rise_late = fall_late or {}, rise_late or {}
    cycles = np.arange(-1, int(t_end * f_hz) + 2)
    corners, lines = [], {}
    for k in range(12):
        r = k * period / 12 + rise_late.get(k, 0.0) + cycles * period
        f = r - rise_late.get(k, 0.0) + period / 2 + FALL_DELAY + fall_late.get(k, 0.0)
        tc = np.column_stack([r, r + RISE, f, f + FALL]).ravel()
        vc = np.tile([0.0, VDD, VDD, 0.0], cycles.size)
        lines[k] = (tc, vc)
        corners.append(tc)
    t = np.union1d(np.arange(0, t_end, period / 250), np.concatenate(corners))
    t = t[(t >= 0) & (t < t_end)]
    wave = {"time": t}
    wave.update({f"v(ls{k})": np.interp(t, *lines[k]) for k in range(12)})
    return wave


def pair_read(wave, f_hz):
    fig = phases.spacing_figures(wave, VDD, f_hz)
    fig.update(phases.pair_figures(wave, VDD, fig))
    return fig


def test_pairs_of_equal_lines():
    fig = pair_read(shifter_lines(600e6, 30e-9), 600e6)
    assert fig["pair_err_pct"] < 1e-6 and fig["err_pct"] < 1e-6
    assert fig["window_ps"] == pytest.approx(40.0, abs=1e-3)
    start = fig["window_ns"][0] * 1e-9 - RISE / 2          # ls0's rise starts half its ramp before vdd/2
    assert fig["pair_edges"][0][0] - start == pytest.approx((1 + FALL_DELAY / FALL) / (1 / RISE + 1 / FALL), abs=1e-16)
    for rise, fall in fig["windows"]:                 # twelve events a boundary over one reference period
        assert rise.size == fall.size == 12 and np.all(rise > 0) and np.all(fall > 0)


def test_a_late_falling_edge_moves_the_boundary_only_in_the_pair_reading():
    """ls7 falls 12 ps late: latch 1's boundary (ls1 up through ls7) moves by 12 x RISE/(RISE + FALL)
    = 4 ps, boundaries 0->1 and 1->2 are +-4 ps of T/12 (rms sqrt(2/12) of it); the rising crossings
    do not move, so the lines' figure stays at zero. The window of that event grows to 52 ps."""
    f = 600e6
    step = 1 / f / 12
    fig = pair_read(shifter_lines(f, 30e-9, fall_late={7: 12e-12}), f)
    assert fig["err_pct"] < 1e-6
    assert fig["pair_err_pct"] == pytest.approx(100 * np.sqrt(2 / 12) * 4e-12 / step, rel=1e-6)
    assert fig["pair_line_err_pct"][0] == pytest.approx(100 * 4e-12 / step, rel=1e-6)
    assert fig["pair_line_err_pct"][1] == pytest.approx(-100 * 4e-12 / step, rel=1e-6)
    assert fig["window_ps"] == pytest.approx(52.0, abs=1e-3) and fig["window_pair"] == 1
    assert np.all(np.abs(np.delete(fig["pair_line_err_pct"], [0, 1])) < 1e-6)


def test_a_late_rise_opens_a_window_below_and_the_worst_pair_wins_either_way():
    """ls2 rises 100 ps late (its fall unchanged): at latch 2's boundary the falling ls8 crosses vdd/2
    60 ps before ls2 does (-60 ps, both below); latch 8's window stays +40 ps. ls10 falling 25 ps
    late opens pair 4's to +65 ps, the worst; falling 5 ps late (+45 ps), pair 2's -60 ps is."""
    f = 600e6
    fig = pair_read(shifter_lines(f, 30e-9, rise_late={2: 100e-12}, fall_late={10: 25e-12}), f)
    rise, fall = fig["windows"][2]
    assert np.all(rise == pytest.approx(-60e-12, abs=1e-16)) and np.all(fall == pytest.approx(40e-12, abs=1e-16))
    assert fig["window_ps"] == pytest.approx(65.0, abs=1e-3) and fig["window_pair"] == 4
    fig = pair_read(shifter_lines(f, 30e-9, rise_late={2: 100e-12}, fall_late={10: 5e-12}), f)
    assert fig["window_ps"] == pytest.approx(60.0, abs=1e-3) and fig["window_pair"] == 2


def test_pair_reading_refuses_a_missing_dead_or_garbled_line():
    f = 600e6
    wave = shifter_lines(f, 30e-9)
    fig = phases.spacing_figures(wave, VDD, f)
    missing = {k: v for k, v in wave.items() if k != "v(ls9)"}
    with pytest.raises(phases.PhasesError, match="lacks ls9"):
        phases.pair_figures(missing, VDD, fig)
    dead = dict(wave, **{"v(ls9)": np.zeros_like(wave["time"])})
    with pytest.raises(ValueError):
        phases.pair_figures(dead, VDD, fig)
    garbled = dict(wave, **{"v(ls4)": wave["v(ls4)"][:-3]})
    with pytest.raises(ValueError):
        phases.pair_figures(garbled, VDD, fig)
    # ls0 and ls6 swapped: latch 0's boundary falls half a period from ls0's rising edges
    swapped = dict(wave, **{"v(ls0)": wave["v(ls6)"], "v(ls6)": wave["v(ls0)"]})
    with pytest.raises(phases.PhasesError, match="does not follow"):
        phases.pair_figures(swapped, VDD, fig)


# ---------------------------------------------------------------- the latches' inputs (the isolating stages' outputs)
ISO_FALL, ISO_RISE, ISO_RAMP = 50e-12, 80e-12, 60e-12


def stage_lines(f_hz, t_end, iso_fall_late=None, iso_rise_late=None, **shifters):
    """shifter_lines and each line's isolating stage: bl[k] starts falling ISO_FALL after ls[k] starts
    rising (plus iso_fall_late[k]) and starts rising ISO_RISE after ls[k] starts falling (plus
    iso_rise_late[k]), both over ISO_RAMP. From vdd/2 to vdd/2 the stage's delays are 50 ps both ways.
    Latch k's boundary (bl[k+6] up through bl[k]) lies at k T/12 + 100 ps from ls0's rise start:
    (FALL_DELAY + ISO_RISE + ISO_FALL + ISO_RAMP) / 2; its same-side window is
    ISO_FALL - FALL_DELAY - ISO_RISE = -40 ps (both below: bl[k+6] rises late)."""
    period = 1 / f_hz
    wave = shifter_lines(f_hz, t_end, **shifters)
    fall_late, rise_late = iso_fall_late or {}, iso_rise_late or {}
    s_fall, s_rise = shifters.get("fall_late") or {}, shifters.get("rise_late") or {}
    cycles = np.arange(-2, int(t_end * f_hz) + 2)
    outs, corners = {}, []
    for k in range(12):
        r = k * period / 12 + s_rise.get(k, 0.0) + cycles * period           # ls[k] starts rising
        f = r - s_rise.get(k, 0.0) + period / 2 + FALL_DELAY + s_fall.get(k, 0.0)   # ls[k] starts falling
        down = r + ISO_FALL + fall_late.get(k, 0.0)
        up = f + ISO_RISE + rise_late.get(k, 0.0)
        tc = np.column_stack([down, down + ISO_RAMP, up, up + ISO_RAMP]).ravel()
        outs[k] = (tc, np.tile([VDD, 0.0, 0.0, VDD], cycles.size))
        corners.append(tc)
    t = np.union1d(wave["time"], np.concatenate(corners))
    t = t[(t >= 0) & (t < t_end)]
    old = wave
    wave = {"time": t}
    wave.update({name: np.interp(t, old["time"], v) for name, v in old.items() if name != "time"})
    wave.update({f"v(xpc.bl{k})": np.interp(t, *outs[k]) for k in range(12)})
    return wave


def latch_read(wave, f_hz):
    fig = pair_read(wave, f_hz)
    fig.update(phases.latch_figures(wave, VDD, fig, fig))
    return fig


def test_latch_inputs_of_equal_stages():
    fig = latch_read(stage_lines(600e6, 30e-9), 600e6)
    assert fig["latch_err_pct"] < 1e-6 and fig["iso_err_pct"] < 1e-6 and fig["pair_err_pct"] < 1e-6
    start = fig["window_ns"][0] * 1e-9 - RISE / 2
    assert fig["latch_edges"][0][0] - start == pytest.approx(100e-12, abs=1e-16)
    assert fig["latch_edges"][7][0] - start == pytest.approx(7 / 600e6 / 12 + 100e-12, abs=1e-16)
    assert fig["latch_window_ps"] == pytest.approx(40.0, abs=1e-3)
    for rise, fall in fig["latch_windows"]:
        assert rise.size == fall.size == 12
        assert np.all(rise == pytest.approx(-40e-12, abs=1e-16)) and np.all(fall == pytest.approx(-40e-12, abs=1e-16))
    assert np.all(fig["iso_fall_ps"] == pytest.approx(50.0, abs=1e-6))
    assert np.all(fig["iso_rise_ps"] == pytest.approx(50.0, abs=1e-6))
    assert fig["iso_fall_sd_ps"] < 1e-6 and fig["iso_rise_sd_ps"] < 1e-6
    assert fig["window_ps"] == pytest.approx(40.0, abs=1e-3)       # the lines' own pairs as before


def test_a_slow_stage_moves_its_own_boundary_only_at_the_latches():
    """Stage 7's output falls 8 ps late: boundary 7 (bl1 up through bl7) moves by half of it, 4 ps, so
    boundaries 6->7 and 7->8 are +-4 ps of T/12; boundary 1 (bl7 rising) stays. The lines' pairs do
    not move, so the whole of it is the stages' share. The stage's falling delay is 58 ps: the
    falling spread is 8 ps x sqrt(11)/12, the rising none. A factor of 2 or a swapped edge fails."""
    f = 600e6
    step = 1 / f / 12
    fig = latch_read(stage_lines(f, 30e-9, iso_fall_late={7: 8e-12}), f)
    assert fig["pair_err_pct"] < 1e-6 and fig["err_pct"] < 1e-6
    assert fig["latch_err_pct"] == pytest.approx(100 * np.sqrt(2 / 12) * 4e-12 / step, rel=1e-6)
    assert fig["latch_line_err_pct"][6] == pytest.approx(100 * 4e-12 / step, rel=1e-6)
    assert fig["latch_line_err_pct"][7] == pytest.approx(-100 * 4e-12 / step, rel=1e-6)
    assert np.all(np.abs(np.delete(fig["latch_line_err_pct"], [6, 7])) < 1e-6)
    assert fig["iso_err_pct"] == pytest.approx(fig["latch_err_pct"], rel=1e-9)
    assert fig["iso_fall_ps"][7] == pytest.approx(58.0, abs=1e-6)
    assert fig["iso_fall_sd_ps"] == pytest.approx(8 * np.sqrt(11) / 12, rel=1e-6)
    assert fig["iso_rise_sd_ps"] < 1e-6
    # stage 7's rising output 8 ps late moves boundary 1 instead (bl7 up through bl1), by the same 4 ps
    fig = latch_read(stage_lines(f, 30e-9, iso_rise_late={7: 8e-12}), f)
    assert fig["latch_line_err_pct"][0] == pytest.approx(100 * 4e-12 / step, rel=1e-6)
    assert fig["latch_line_err_pct"][1] == pytest.approx(-100 * 4e-12 / step, rel=1e-6)
    assert fig["iso_rise_sd_ps"] == pytest.approx(8 * np.sqrt(11) / 12, rel=1e-6) and fig["iso_fall_sd_ps"] < 1e-6


def test_a_late_line_reaches_the_latches_through_its_stage():
    """ls7 falls 12 ps late: at the lines' pair latch 1's boundary moves 4 ps (RISE/(RISE + FALL) of it),
    at the latches bl7 rises 12 ps late and, the two stage ramps equal, the boundary moves 6 ps. The
    stages' share is the difference, 2 ps at boundaries 0->1 and 1->2, while their delays are equal."""
    f = 600e6
    step = 1 / f / 12
    fig = latch_read(stage_lines(f, 30e-9, fall_late={7: 12e-12}), f)
    assert fig["pair_line_err_pct"][0] == pytest.approx(100 * 4e-12 / step, rel=1e-6)
    assert fig["latch_line_err_pct"][0] == pytest.approx(100 * 6e-12 / step, rel=1e-6)
    assert fig["latch_line_err_pct"][1] == pytest.approx(-100 * 6e-12 / step, rel=1e-6)
    assert fig["iso_line_err_pct"][0] == pytest.approx(100 * 2e-12 / step, rel=1e-6)
    assert fig["iso_err_pct"] == pytest.approx(100 * np.sqrt(2 / 12) * 2e-12 / step, rel=1e-6)
    assert fig["iso_fall_sd_ps"] < 1e-6 and fig["iso_rise_sd_ps"] < 1e-6


def test_the_worst_latch_window_wins_either_way():
    """Stage 3's output rising 5 ps late opens boundary 9's window to -45 ps, stage 4's 15 ps late
    boundary 10's to -55 ps: pair 4 is the worst; with the lateness swapped, pair 3."""
    f = 600e6
    fig = latch_read(stage_lines(f, 30e-9, iso_rise_late={3: 5e-12, 4: 15e-12}), f)
    assert fig["latch_window_ps"] == pytest.approx(55.0, abs=1e-3) and fig["latch_window_pair"] == 4
    rise, fall = fig["latch_windows"][3]
    assert np.all(rise == pytest.approx(-40e-12, abs=1e-16)) and np.all(fall == pytest.approx(-45e-12, abs=1e-16))
    fig = latch_read(stage_lines(f, 30e-9, iso_rise_late={3: 15e-12, 4: 5e-12}), f)
    assert fig["latch_window_ps"] == pytest.approx(55.0, abs=1e-3) and fig["latch_window_pair"] == 3


def test_latch_reading_refuses_a_missing_dead_swapped_or_garbled_input():
    f = 600e6
    wave = stage_lines(f, 30e-9)
    fig = pair_read(wave, f)
    missing = {k: v for k, v in wave.items() if k != "v(xpc.bl4)"}
    with pytest.raises(phases.PhasesError, match="lacks xpc.bl4"):
        phases.latch_figures(missing, VDD, fig, fig)
    dead = dict(wave, **{"v(xpc.bl10)": np.zeros_like(wave["time"])})
    with pytest.raises(ValueError):
        phases.latch_figures(dead, VDD, fig, fig)
    garbled = dict(wave, **{"v(xpc.bl2)": wave["v(xpc.bl2)"][:-3]})
    with pytest.raises(ValueError):
        phases.latch_figures(garbled, VDD, fig, fig)
    swapped = dict(wave, **{"v(xpc.bl0)": wave["v(xpc.bl6)"], "v(xpc.bl6)": wave["v(xpc.bl0)"]})
    with pytest.raises(phases.PhasesError, match="does not follow"):
        phases.latch_figures(swapped, VDD, fig, fig)
    # a stage that does not invert (its output follows the line) has no falling output after a rise in reach
    follower = dict(wave, **{"v(xpc.bl5)": wave["v(ls5)"]})
    with pytest.raises((phases.PhasesError, ValueError)):
        phases.latch_figures(follower, VDD, fig, fig)


def test_the_deck_saves_the_latches_inputs():
    space = phases.space_commands("600", 4330, 600e6, 600e6, VDD)
    saves = " ".join(c for c in space if c.startswith("save ") or c.startswith("wrdata "))
    for k in range(12):
        assert saves.count(f"v(xpc.bl{k})") == 2
    assert phases.LATCH_PAIRS[0] == ("xpc.bl6", "xpc.bl0") and phases.LATCH_PAIRS[5] == ("xpc.bl11", "xpc.bl5")


def test_printed_names_read_the_latches():
    """err* are the latches' boundaries, ls_pair_err* the lines' pairs, window* the lines' own windows:
    every figure distinct, so a swapped key fails."""
    keys = [key for _, key in phases.PRINTED if key]
    figures = {label: {key: float(i + 1 + 100 * j) for i, key in enumerate(keys)} for j, label in enumerate(("400", "600"))}
    figures["400"]["f_hz"], figures["600"]["f_hz"] = 401e6, 598e6
    out = dict(phases.printed(figures, [("400", 2054, 400e6), ("600", 3566, 600e6)]))
    assert len(out) == 2 * len(phases.PRINTED)
    assert out["err400_pct"] == figures["400"]["latch_err_pct"] and out["err600_pct"] == figures["600"]["latch_err_pct"]
    assert out["ls_pair_err600_pct"] == figures["600"]["pair_err_pct"]
    assert out["line_err400_pct"] == figures["400"]["err_pct"]
    assert out["window600_ps"] == figures["600"]["window_ps"]
    assert out["latch_window600_ps"] == figures["600"]["latch_window_ps"]
    assert out["iso_err400_pct"] == figures["400"]["iso_err_pct"]
    assert out["f400_mhz"] == pytest.approx(401.0) and out["word600"] == 3566
    with pytest.raises(KeyError):
        phases.printed({"400": {}}, [("400", 2054, 400e6)])

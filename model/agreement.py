"""The model against the transistors on the loop bench's start (loop.model_err_pct; design review O4).

The loop bench (model/run.py loop) runs the whole loop on transistors from codes 10 MHz below its
own 600 MHz word with half a period of phase error. Here the same logic wrapper with the same
parameters (rtl/bamtune_cosim.sv) runs closed around the real-number models (model/tb_agree.sv)
at the same corner. Their ring+DAC curve is measured as the loop runs it (design review S6): fine 0
and fine 255 of every band from one below the start word's to one above the 600 MHz word's, each
code held from its own DC operating point in the loop's own analog level, reference, drivers and
time step (benches/loop_curve.sp, the logic left out), and read like the loop, from the phase at
the samplers' instants over whole reference cycles. These runs go beside the transistor loop. Each
starts its DC point from its seed's (the same deck, gmin raised, a few steps) and runs at the
default gmin, as the loop deck does; the bench checks that every curve run's DC vbp and vcas are
the loop deck's (design review U3).

Both runs are read at the same instant after the reference, where the latches decide (design
review U1): the transistor loop at the rising crossings of the samplers' driven clock (pc's ck,
printed as ck_delay_ps after fref) plus the loop's own latches' decision instant (the loop bench's
loop.aperture_ps), in the frame of latch 0's own inputs, where bl6 comes up through bl0 (T1); the model's
samplers, on ideal lines, at fref plus the same sum less the isolating stages' delay in the loop
(bl's pair crossing after ls's, printed as stage_delay_ps): its T_AP, printed as model_t_ap_ps.

Each per-cycle frequency is taken from its phase increments between those instants, less its own
final frequency (the mean of its last FINAL_CYCLES cycles); both records are timed from their own
preset edge. The figure, as the limits define it: the largest per-cycle difference of the two
deviations as a share of the step (the transistor run's own frequency step, from the cycles before
the preset to the final frequency), or the lock-time difference as a share of the transistors'
lock time, whichever is larger.
"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

import dco  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402

FREF = 50e6
THETA0 = 0.37                        # the ring model's default start phase (model/rnm_ring_dac.sv)
FINAL_CYCLES = 25                    # cycles whose mean frequency is each run's final frequency
BEFORE_CYCLES = 4                    # cycles before the preset whose mean is the start frequency
CURVE_VECTORS = ["v(fref)", "v(xdut.xpc.ck)", "v(xdut.ls0)", "v(xdut.ls6)",   # what a curve run records
                 "v(xdut.xdco.vbp)", "v(xdut.xdco.xdac.vcas)"]
CURVE_SETTLE = 22e-9                 # s from the DC point: the first reference edge and one cycle
                                     # (the ring starts from its kick in the first)
CURVE_CYCLES = 8                     # reference cycles read a code: single cycles scatter by about
                                     # 0.15 % at a held code (the samplers' kick follows the pattern
                                     # they latch as the phase slides past fref)
CURVE_TOL = 3e-3                     # the two halves of them agree within 0.3 %: a ring still
                                     # starting, not that scatter
# A curve run's DC point (design review U3): at ff -40 C the held code's operating point failed every
# fallback at the default gmin, and ngspice's transient operating point then ran for over 80 minutes
# (band 22 fine 0, CI run of 488162f). Each run's seed, the same deck with gmin 1e-10 stopped after
# SEED_STOP, finds it (ff band 22: true gmin stepping, 7 s); the run starts its DC point there and
# converges at the default gmin in a few Newton steps. gmin 1e-10 through the whole run had left
# vbp 0.48 mV low at ff (its leak through the vbp filter) and the curve 0.8 % fast.
SEED_GMIN = 1e-10
SEED_STOP = 20e-12
HELD_NODES = re.compile(r"^(vdd|vdig|vss|fref_src|q_\w+|xdut\.xdco\.p0)$", re.I)   # sources, the kick
# the DC bias that every curve run shares with the loop deck: vector, tolerance (V), figure, its unit
BIAS = (("v(xdut.xdco.vbp)", 50e-6, "curve_dc_vbp_uv", 1e6),
        ("v(xdut.xdco.xdac.vcas)", 0.2e-3, "curve_dc_vcas_mv", 1e3))
LOGIC = ["bamtune_cosim.sv", "bamtune_logic.sv", "regs.sv", "sequencer.sv", "calib.sv", "cal_fit.sv", "tcpc.sv", "phase_detect.sv",
         "loop_filter.sv", "code_map.sv", "lock_detect.sv"]
MODELS = ["tb_agree.sv", "rnm_ring_dac.sv", "rnm_pc.sv", "rnm_edge_det.sv", "rnm_counter.sv"]


class AgreementError(ValueError):
    """The comparison could not be made: no figure."""


def curve_from_fit(a, b, d, words):
    """{band: (f0, f255)} of the rational fit over the bands that hold the words, one band more
    either side."""
    lo = max(0, int(min(words)) // 160 - 1)
    hi = min(63, int(max(words)) // 160 + 1)
    out = {}
    for band in range(lo, hi + 1):
        f0, f255 = (FREF * float(fit.nf(160 * band + fine, a, b, d)) for fine in (0, 255))
        if not 0 < f0 < f255:
            raise AgreementError(f"the fit does not rise across band {band}")
        out[band] = (f0, f255)
    return out


def curve_lines(header, netlist, kit, band, fine, title):
    """The deck of a curve run up to its simulator options: the loop's analog level at one held
    code (its 18 code sources)."""
    import run  # noqa: E402  (the loop bench's code lines)
    bits = run.code_bits(band, fine)
    lines = [f"* bamtune loop bench: the model's curve at band {band}, fine {fine}, {title} (model/agreement.py)",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "analog/bamtune_analog.sp"}"',
             f'.include "{kit}"', (ROOT / "benches/loop_curve.sp").read_text(),
             "* ---- the held code ----"]
    return lines + [f"Vq_{name} q_{name} 0 " + ("{vdd}" if bits[name] else "0") for name in run.CODE_LINES]


def seed_deck(folder, header, netlist, kit, band, fine):
    """A curve run's seed: its deck stopped after SEED_STOP with gmin SEED_GMIN, whose operating
    point (the log's initial transient solution) the run starts from."""
    import run  # noqa: E402  (the loop bench's options)
    deck = Path(folder) / f"seed_{dco.name_of(band, fine)}.sp"
    lines = curve_lines(header, netlist, kit, band, fine, "its seed (the operating point)")
    lines += [run.SPICE_OPTIONS, f".options gmin={SEED_GMIN:.0e}", f".tran 10p {SEED_STOP:.4e}", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    return deck


def curve_deck(folder, header, netlist, kit, band, fine, nodeset):
    """A curve run's deck: the loop's analog level at one code held from its DC point, at the
    loop's own options (the default gmin); the DC point starts from nodeset ({node: V}, the seed's)."""
    import run  # noqa: E402  (the loop bench's options and time step)
    if not nodeset:
        raise AgreementError(f"curve run band {band} fine {fine}: no operating point to start from")
    deck = Path(folder) / f"curve_{dco.name_of(band, fine)}.sp"
    lines = curve_lines(header, netlist, kit, band, fine, "held from its DC point")
    lines += [f"* ---- the DC point starts from the seed's (gmin {SEED_GMIN:.0e}) and converges at the default gmin ----"]
    lines += [f".nodeset v({node})={value:.6g}" for node, value in nodeset.items()]
    # the last instant lies up to half a nanosecond past the last whole cycle (fref's and ck's
    # delays), and an ls0 rise must follow it: 5 ns more
    t_stop = CURVE_SETTLE + CURVE_CYCLES / FREF + 5e-9
    lines += [run.SPICE_OPTIONS, f".tran 10p {t_stop:.4e} 0 {run.MAX_STEP:.3e}", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    return deck


def seed_solution(text):
    """{node: V} of a seed's log as the run's .nodeset: its initial transient solution (dco's
    reading) less the nodes the deck itself holds, its sources' and the ring's kicked p0."""
    try:
        solution = dco.initial_solution(text)
    except dco.DcoError as err:
        raise AgreementError(f"the seed's operating point: {err}") from err
    return {node: v for node, v in solution.items() if not HELD_NODES.match(node)}


def code_frequency(wave, vdd, t_settle=CURVE_SETTLE, cycles=CURVE_CYCLES):
    """(f_hz, settle_dev) of a curve run: the mean frequency over `cycles` whole reference cycles
    from the first samplers' instant after t_settle, from the output's phase there (as the loop is
    read); settle_dev is the second half's mean frequency over the first half's, less one."""
    t, phase = transistor_record(wave, vdd)
    after = np.nonzero(t > t_settle)[0]
    if cycles < 2 or after.size < cycles + 1:
        raise AgreementError(f"a curve run holds {after.size} samplers' instants after {t_settle * 1e9:.1f} ns, "
                             f"not {cycles + 1}")
    t, phase = t[after[:cycles + 1]], phase[after[:cycles + 1]]
    half = cycles // 2

    def mean(i, j):
        return (phase[j] - phase[i]) / (t[j] - t[i])
    return mean(0, cycles), mean(cycles - half, cycles) / mean(0, half) - 1


def curve_record(folder, band, fine):
    """Where a curve run of the loop bench's run folder keeps its record."""
    return Path(folder) / "curve" / dco.name_of(band, fine) / "curve.dat"


def measured_curve(folder, header, netlist, kit, regs):
    """{band: (f0, f255)} from curve runs at the corner: fine 0 and 255 of the bands that hold the
    start and the 600 MHz words, one more either side, each code from its own DC point (its seed's,
    converged at the default gmin)."""
    import run  # noqa: E402
    bands = sorted(curve_from_fit(regs["a"], regs["b"], regs["d"], (regs["start"], regs["word"])))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    got = {}
    for band in bands:
        for fine in (0, 255):
            record = curve_record(folder, band, fine)
            where = record.parent
            where.mkdir(parents=True, exist_ok=True)
            try:
                text = run.run_ngspice(seed_deck(where, header, netlist, kit, band, fine), where / "seed.log")
                record.unlink()                         # the seed's few steps are not the record
                deck = curve_deck(where, header, netlist, kit, band, fine, seed_solution(text))
                run.run_ngspice(deck, where / "curve.log")
            except (RuntimeError, OSError) as err:     # the runner's BenchError
                raise AgreementError(f"curve run band {band} fine {fine}: {err}") from err
            f, dev = code_frequency(measure.read_wrdata(record, CURVE_VECTORS), vdd)
            if not abs(dev) <= CURVE_TOL:
                raise AgreementError(f"curve run band {band} fine {fine} not settled: {dev:+.3%} between the "
                                     f"halves of its cycles")
            got[band, fine] = f
    return {band: (got[band, 0], got[band, 255]) for band in bands}


def dc_bias(wave, what):
    """{vector: V} of BIAS at a record's first row, its DC operating point (time 0)."""
    try:
        if wave["time"][0] != 0:
            raise AgreementError(f"{what} does not start at its DC point (time {wave['time'][0]:.3e} s)")
        bias = {name: float(wave[name][0]) for name, _, _, _ in BIAS}
    except (KeyError, IndexError) as err:
        raise AgreementError(f"{what} lacks the vector {err}") from err
    if not all(np.isfinite(v) for v in bias.values()):
        raise AgreementError(f"{what} holds no finite DC bias: {bias}")
    return bias


def curve_bias(folder, curve, loop_wave):
    """{curve_dc_vbp_uv, curve_dc_vcas_mv}: of every curve run (fine 0 and 255 of each band of
    curve), its DC vbp and vcas less the loop deck's (loop_wave, its record), the difference of the
    largest size with its sign. A run beyond 50 uV or 0.2 mV, a missing or garbled record or a
    missing vector raises: the model's curve would not run on the loop's bias (design review U3)."""
    if not curve:
        raise AgreementError("no curve runs to check against the loop deck's bias")
    loop = dc_bias(loop_wave, "the loop's record")
    worst = {name: (0.0, None) for name, _, _, _ in BIAS}
    for band in sorted(curve):
        for fine in (0, 255):
            what = f"the curve record of band {band} fine {fine}"
            try:
                wave = measure.read_wrdata(curve_record(folder, band, fine), CURVE_VECTORS)
            except ValueError as err:
                raise AgreementError(f"{what}: {err}") from err
            for name, value in dc_bias(wave, what).items():
                if abs(value - loop[name]) > abs(worst[name][0]):
                    worst[name] = (value - loop[name], (band, fine))
    for name, tol, _, _ in BIAS:
        diff, code = worst[name]
        if not abs(diff) <= tol:
            raise AgreementError(f"the curve run of band {code[0]} fine {code[1]}: its DC {name} is {diff * 1e6:+.1f} uV "
                                 f"off the loop deck's {loop[name]:.6f} V (at most {tol * 1e6:.0f} uV)")
    return {figure: worst[name][0] * unit for name, _, figure, unit in BIAS}


def run_model(folder, curve, params, tau_ns, cycles, t_ap, theta0=None):
    """Compile and run tb_agree on a curve with the loop bench's wrapper parameters, its samplers'
    instant t_ap (s after fref) and the ring's start phase theta0 (output cycles at its start);
    the record."""
    import model_bench
    folder = Path(folder)
    model_bench.write_curve(folder / "agree_curve.txt", curve, "the model run's ring+DAC curve")
    out = folder / "tb_agree.vvp"
    flags = [f"-Ptb_agree.{name}={params[name]}" for name in
             ("FCW", "A", "B", "D", "OTW_LOCK", "FC_OUT", "PSTEP", "SETTLE", "RESET_OTW")]
    cmd = (["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-s", "tb_agree", f"-Ptb_agree.TAU_NS={tau_ns:.4f}",
            f"-Ptb_agree.CYCLES={int(cycles)}", f"-Ptb_agree.T_AP={t_ap * 1e9:.6f}", "-o", str(out)] + flags
           + [str(ROOT / "model" / f) for f in MODELS] + [str(ROOT / "rtl" / f) for f in LOGIC])
    done = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "tb_agree_build.log").write_text(done.stdout)
    if done.returncode != 0:
        raise AgreementError(f"the model run does not compile; see {folder / 'tb_agree_build.log'}")
    rec = folder / "agree_rec.txt"
    log = folder / "agree.log"
    with open(log, "w") as fh:
        args = ["vvp", "-n", str(out), f"+rec={rec}", f"+curve={folder / 'agree_curve.txt'}"]
        if theta0 is not None:
            args.append(f"+theta0={theta0:.9f}")
        done = subprocess.run(args, cwd=folder, stdout=fh, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "error" in text.lower() or "$finish called" not in text:
        raise AgreementError(f"the model run failed; see {log}")
    return read_agree_record(rec)


def read_agree_record(path):
    """{k, t_s (s), theta, pre, lock, band, fine} from tb_agree's record; raises on a garbled one."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
        data = np.array([[float(x) for x in row] for row in rows])
    except (OSError, ValueError) as err:
        raise AgreementError(f"the model's record {path} is missing or garbled: {err}") from err
    if data.ndim != 2 or data.shape[0] < 8 or data.shape[1] != 7 or not np.all(np.isfinite(data)):
        raise AgreementError(f"the model's record {path} is garbled")
    names = ("k", "t_s", "theta", "pre", "lock", "band", "fine")
    out = {name: data[:, i] for i, name in enumerate(names)}
    out["t_s"] = out["t_s"] * 1e-9
    if np.any(np.diff(out["t_s"]) <= 0) or np.any(np.diff(out["theta"]) <= 0):
        raise AgreementError("the model's record does not rise")
    return out


def model_preset(rec, t_ap):
    """The model's preset edge: the reference edge just before the marker is first seen set (the
    marker is set on the load edge, and the record reads it at the samplers' instant t_ap after it)."""
    on = np.nonzero(rec["pre"] > 0.5)[0]
    if not on.size:
        raise AgreementError("the model never preset")
    return rec["t_s"][on[0]] - t_ap


def deviation(t, phase, t_preset, before=BEFORE_CYCLES, final=FINAL_CYCLES):
    """(t - t_preset at each cycle's end, per-cycle frequency less the final one, step):
    the per-cycle frequency from phase increments between the instants t; final is the mean of the
    last `final` cycles, the step that final less the mean of the `before` cycles ending at the preset."""
    t, phase = measure._series(t, phase)
    f = np.diff(phase) / np.diff(t)
    t_end = t[1:]
    if np.count_nonzero(t_end > t_preset) < final + 8:
        raise AgreementError("too few cycles after the preset")
    f_final = f[-final:].mean()
    return t_end - t_preset, f - f_final, f_final - before_preset(t, phase, t_preset, before).mean()


def before_preset(t, phase, t_preset, before=BEFORE_CYCLES):
    """The per-cycle frequencies of the `before` cycles that end at or before the preset."""
    t, phase = measure._series(t, phase)
    f = np.diff(phase) / np.diff(t)
    f = f[t[1:] <= t_preset]
    if f.size < before:
        raise AgreementError("too few cycles before the preset")
    return f[-before:]


def model_err_pct(t_tr, dev_tr, step, lock_tr, t_md, dev_md, lock_md):
    """max(largest per-cycle difference / step, |lock_md - lock_tr| / lock_tr) in %, both records
    from their own preset (only the cycles after it are compared)."""
    if not (np.isfinite(lock_tr) and lock_tr > 0 and np.isfinite(lock_md) and lock_md > 0):
        raise AgreementError("a lock time is missing")
    a, b = t_tr > 0, t_md > 0
    per_cycle = measure.freq_deviation_error(t_tr[a], dev_tr[a], t_md[b], dev_md[b], step)
    return max(per_cycle, 100 * abs(lock_md - lock_tr) / lock_tr), per_cycle


def transistor_record(wave, vdd, aperture=0.0):
    """(instants, phase there) of a curve run: pc's ck rising plus `aperture`, the phase counted
    from the lines' pair crossings where ls0 comes up through ls6 (measure.latch_frame_phase)."""
    return measure.latch_frame_phase(wave["time"], wave["v(xdut.xpc.ck)"], wave["v(xdut.ls0)"], wave["v(xdut.ls6)"],
                                     vdd / 2, aperture)


def latch_record(wave, vdd, aperture):
    """(decision instants, phase there) of the loop's record as the loop bench reads it: pc's ck
    rising plus `aperture`, the phase counted from latch 0's own inputs, where bl6 comes up through
    bl0 (design review U1)."""
    return measure.latch_frame_phase(wave["time"], wave["v(xdut.xpc.ck)"], wave["v(xdut.xpc.bl6)"],
                                     wave["v(xdut.xpc.bl0)"], vdd / 2, aperture)


def clock_delay(wave, vdd):
    """The samplers' driven clock (pc's ck) after fref, both rising through vdd/2, mean over the
    record (s): where the transistor loop is read, after the reference."""
    t = wave["time"]
    tref = measure.crossings(t, wave["v(fref)"], vdd / 2, "rise")
    tck = measure.crossings(t, wave["v(xdut.xpc.ck)"], vdd / 2, "rise")
    if tref.size < 2 or tck.size < 2:
        raise AgreementError("the record holds too few reference or sampler clock edges")
    lag = tck[np.searchsorted(tck, tref[0]):][:tref.size] - tref[:tck.size - np.searchsorted(tck, tref[0])]
    if lag.size < 2 or not np.all((lag > 0) & (lag < 0.5 / FREF)):
        raise AgreementError("the sampler clock does not follow each reference edge within half a period")
    return float(lag.mean())


def realign_phase(t, phase, t_preset):
    """The output's phase (cycles, fraction) at the first samplers' instant after the realignment
    edge, one reference period after the preset edge."""
    after = np.nonzero(t > t_preset + 0.5 / FREF)[0]
    if not after.size:
        raise AgreementError("no sample after the realignment")
    return phase[after[0]] - np.floor(phase[after[0]])


def compare(folder, curve, params, corner, lock_fraction, wave, vdd, t_preset_tr, lock_tr_s, t_stop, aperture,
            t_stage):
    """The loop bench's model_err_pct and the figures behind it.

    The same start: the logic realigns R_R to the phase it reads at the realignment, so the first
    correction depends on where in its cycle the output is then (up to half a step of phase code,
    a few MHz of proportional kick with the gear). The model runs once, and again with its ring's
    start phase moved by the difference of the two phases at that instant."""
    tau_ns = dco.Estimate(corner, 27.0).tau(params["FCW"] * FREF) * 1e9
    cycles = int(np.ceil(t_stop * FREF)) + 1
    t_tr, ph_tr = latch_record(wave, vdd, aperture)
    t_ck = clock_delay(wave, vdd)
    # the model's samplers decide where the transistors' do, on its ideal lines: the latches'
    # inputs lag their lines by the isolating stage (t_stage, the loop bench's stage_delay_ps)
    t_ap = t_ck + aperture - t_stage
    target = realign_phase(t_tr, ph_tr, t_preset_tr)
    rec = run_model(folder, curve, params, tau_ns, cycles, t_ap)
    first = realign_phase(rec["t_s"], rec["theta"], model_preset(rec, t_ap))
    theta0 = THETA0 + float(measure.wrap(target - first))
    rec = run_model(folder, curve, params, tau_ns, cycles, t_ap, theta0)
    t_pre_md = model_preset(rec, t_ap)
    t_md, ph_md = rec["t_s"], rec["theta"]
    if abs(measure.wrap(realign_phase(t_md, ph_md, t_pre_md) - target)) > 0.01:
        raise AgreementError("the model's phase at the realignment is not the transistors'")
    errors = measure.wrap(ph_md - np.floor(ph_md) - lock_fraction)
    keep = t_md > t_pre_md
    lock_md = measure.lock_time(t_md[keep], errors[keep], step=1 / 12, window=16, t_start=t_pre_md)
    x_tr, dev_tr, step = deviation(t_tr, ph_tr, t_preset_tr)
    x_md, dev_md, _ = deviation(t_md, ph_md, t_pre_md)
    np.savetxt(Path(folder) / "agreement.txt",
               np.column_stack([x_md, dev_md, np.interp(x_md, x_tr, dev_tr)]),
               header="t_from_preset_s model_dev_hz transistor_dev_hz (the loop's start, per cycle)")
    err, per_cycle = model_err_pct(x_tr, dev_tr, step, lock_tr_s, x_md, dev_md, lock_md)
    start_tr, start_md = before_preset(t_tr, ph_tr, t_preset_tr), before_preset(t_md, ph_md, t_pre_md)
    return {"model_err_pct": err, "model_dev_err_pct": per_cycle, "model_lock_us": lock_md * 1e6,
            "model_step_mhz": step / 1e6, "model_realign_phase": target, "ck_delay_ps": t_ck * 1e12,
            "model_t_ap_ps": t_ap * 1e12,
            "model_start_err_pct": 100 * (start_md.mean() / start_tr.mean() - 1),
            "start_scatter_pct": 100 * start_tr.std() / abs(step)}


def from_loop(folder, curve, params, figures, names, lock_fraction, t_stop, aperture):
    """The loop bench's call: its folder (loop.dat), the model's curve (measured_curve), the
    wrapper's parameters (build_logic), its figures (lock_us, t_preset_us, stage_delay_ps), the waveform's vector
    names, the phase it aims at, its stop time and the latches' decision instant after ck (s).
    Corner and supply from signoff's environment. Before the model runs, every curve run's DC bias
    is checked against the loop deck's (curve_bias), whose figures join compare()'s."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise AgreementError("SIGNOFF_CORNER is not set; run under signoff")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    wave = measure.read_wrdata(Path(folder) / "loop.dat", names)
    bias = curve_bias(folder, curve, wave)
    return {**compare(folder, curve, params, corner, lock_fraction, wave, vdd, figures["t_preset_us"] * 1e-6,
                      figures["lock_us"] * 1e-6, t_stop, aperture, figures["stage_delay_ps"] * 1e-12), **bias}

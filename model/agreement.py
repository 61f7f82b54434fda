"""The model against the transistors on the loop bench's start (loop.model_err_pct; design review O4).

The loop bench (model/run.py loop) runs the whole loop on transistors from codes 10 MHz below its
own 600 MHz word with half a period of phase error. Here the same logic wrapper with the same
parameters (rtl/bamtune_cosim.sv) runs closed around the real-number models (model/tb_agree.sv)
at the same corner. Their ring+DAC curve comes from a short tuning run of this bench at the same
corner (the model bench's tuning deck, model/model_bench.py): fine 0 and fine 255 of every band
from one below the start word's to one above the 600 MHz word's, so that the model runs on the
measured fine gain of the bands the loop visits (the loop bench's own fit run has fine 128 of
every third band only).

Both runs are read at the samplers' instants: the transistor loop at the rising crossings of the
samplers' driven clock (pc's ck), the model at fref + T_AP. Each per-cycle frequency is taken from
its phase increments between those instants, less its own final frequency (the mean of its last
FINAL_CYCLES cycles); both records are timed from their own preset edge. The figure, as the limits
define it: the largest per-cycle difference of the two deviations as a share of the step (the
transistor run's own frequency step, from the cycles before the preset to the final frequency),
or the lock-time difference as a share of the transistors' lock time, whichever is larger.
"""

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

import dco  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402

FREF = 50e6
T_AP = 0.195e-9                      # the model's samplers' instant after fref (model/rnm_pc.sv)
THETA0 = 0.37                        # the ring model's default start phase (model/rnm_ring_dac.sv)
FINAL_CYCLES = 25                    # cycles whose mean frequency is each run's final frequency
TUNE_PERIODS = 8                     # ls0 periods measured a code of the model's tuning run: at
                                     # tt, four (two pairs) read band 26's fine 255 0.28 % apart in
                                     # one run and within 0.1 % in another with 5 ns less settling;
                                     # eight halve that scatter in the fine gain, for eight codes
BEFORE_CYCLES = 4                    # cycles before the preset whose mean is the start frequency
LOGIC = ["bamtune_cosim.sv", "bamtune_logic.sv", "regs.sv", "sequencer.sv", "calib.sv", "cal_fit.sv", "tcpc.sv",
         "phase_detect.sv",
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


def measured_curve(folder, header, netlist, regs):
    """{band: (f0, f255)} from a short tuning run at the corner: fine 0 and 255 of the bands that
    hold the start and the 600 MHz words, one more either side (windows sized by the fit)."""
    import model_bench
    bands = sorted(curve_from_fit(regs["a"], regs["b"], regs["d"], (regs["start"], regs["word"])))
    codes = [(band, fine) for band in bands for fine in (0, 255)]
    f_lo = [model_bench.TUNE_SLOW * FREF * float(fit.nf(160 * band + fine, regs["a"], regs["b"], regs["d"])) for band, fine in codes]
    got = model_bench.tuning_run(Path(folder), "agree_tune", Path(header).read_text(), netlist, codes, f_lo,
                                 f"fine 0 and 255 of bands {bands[0]}-{bands[-1]} for the model run",
                                 model_bench.TUNE_SETTLE_ROW, model_bench.TUNE_TOL_ROW, TUNE_PERIODS)
    return {band: (got[2 * i][0], got[2 * i + 1][0]) for i, band in enumerate(bands)}


def run_model(folder, curve, params, tau_ns, cycles, theta0=None):
    """Compile and run tb_agree on a curve with the loop bench's wrapper parameters (and the
    ring's start phase theta0, output cycles at its start); the record."""
    import model_bench
    folder = Path(folder)
    model_bench.write_curve(folder / "agree_curve.txt", curve, "the model run's ring+DAC curve")
    out = folder / "tb_agree.vvp"
    flags = [f"-Ptb_agree.{name}={params[name]}" for name in
             ("FCW", "A", "B", "D", "OTW_LOCK", "FC_OUT", "PSTEP", "SETTLE", "RESET_OTW")]
    cmd = (["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-s", "tb_agree", f"-Ptb_agree.TAU_NS={tau_ns:.4f}",
            f"-Ptb_agree.CYCLES={int(cycles)}", "-o", str(out)] + flags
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


def model_preset(rec):
    """The model's preset edge: the reference edge just before the marker is first seen set (the
    marker is set on the load edge, and the record reads it at the samplers' instant after it)."""
    on = np.nonzero(rec["pre"] > 0.5)[0]
    if not on.size:
        raise AgreementError("the model never preset")
    return rec["t_s"][on[0]] - T_AP


def deviation(t, phase, t_preset, before=BEFORE_CYCLES, final=FINAL_CYCLES):
    """(t - t_preset at each cycle's end, per-cycle frequency less the final one, step):
    the per-cycle frequency from phase increments between the instants t; final is the mean of the
    last `final` cycles, the step that final less the mean of the `before` cycles ending at the preset."""
    t, phase = measure._series(t, phase)
    f = np.diff(phase) / np.diff(t)
    t_end = t[1:]
    if np.count_nonzero(t_end > t_preset) < final + 8 or np.count_nonzero(t_end <= t_preset) < before:
        raise AgreementError("too few cycles around the preset or after it")
    f_final = f[-final:].mean()
    f_start = f[t_end <= t_preset][-before:].mean()
    return t_end - t_preset, f - f_final, f_final - f_start


def model_err_pct(t_tr, dev_tr, step, lock_tr, t_md, dev_md, lock_md):
    """max(largest per-cycle difference / step, |lock_md - lock_tr| / lock_tr) in %, both records
    from their own preset (only the cycles after it are compared)."""
    if not (np.isfinite(lock_tr) and lock_tr > 0 and np.isfinite(lock_md) and lock_md > 0):
        raise AgreementError("a lock time is missing")
    a, b = t_tr > 0, t_md > 0
    per_cycle = measure.freq_deviation_error(t_tr[a], dev_tr[a], t_md[b], dev_md[b], step)
    return max(per_cycle, 100 * abs(lock_md - lock_tr) / lock_tr), per_cycle


def transistor_record(wave, vdd):
    """(samplers' instants, ls0 phase there) of the transistor loop's waveforms (model/run.py's)."""
    t = wave["time"]
    tsamp = measure.crossings(t, wave["v(xdut.xpc.ck)"], vdd / 2, "rise")
    tvar = measure.crossings(t, wave["v(xdut.ls0)"], vdd / 2, "rise")
    keep = (tsamp > tvar[0]) & (tsamp < tvar[-1])
    return tsamp[keep], measure.cycle_phases(tsamp[keep], tvar)


def realign_phase(t, phase, t_preset):
    """The output's phase (cycles, fraction) at the first samplers' instant after the realignment
    edge, one reference period after the preset edge."""
    after = np.nonzero(t > t_preset + 0.5 / FREF)[0]
    if not after.size:
        raise AgreementError("no sample after the realignment")
    return phase[after[0]] - np.floor(phase[after[0]])


def compare(folder, curve, params, corner, lock_fraction, wave, vdd, t_preset_tr, lock_tr_s, t_stop):
    """The loop bench's model_err_pct and the figures behind it.

    The same start: the logic realigns R_R to the phase it reads at the realignment, so the first
    correction depends on where in its cycle the output is then (up to half a step of phase code,
    a few MHz of proportional kick with the gear). The model runs once, and again with its ring's
    start phase moved by the difference of the two phases at that instant."""
    tau_ns = dco.Estimate(corner, 27.0).tau(params["FCW"] * FREF) * 1e9
    cycles = int(np.ceil(t_stop * FREF)) + 1
    t_tr, ph_tr = transistor_record(wave, vdd)
    target = realign_phase(t_tr, ph_tr, t_preset_tr)
    rec = run_model(folder, curve, params, tau_ns, cycles)
    first = realign_phase(rec["t_s"], rec["theta"], model_preset(rec))
    theta0 = THETA0 + float(measure.wrap(target - first))
    rec = run_model(folder, curve, params, tau_ns, cycles, theta0)
    t_pre_md = model_preset(rec)
    if abs(measure.wrap(realign_phase(rec["t_s"], rec["theta"], t_pre_md) - target)) > 0.01:
        raise AgreementError("the model's phase at the realignment is not the transistors'")
    errors = measure.wrap(rec["theta"] - np.floor(rec["theta"]) - lock_fraction)
    keep = rec["t_s"] > t_pre_md
    lock_md = measure.lock_time(rec["t_s"][keep], errors[keep], step=1 / 12, window=16, t_start=t_pre_md)
    x_tr, dev_tr, step = deviation(t_tr, ph_tr, t_preset_tr)
    x_md, dev_md, _ = deviation(rec["t_s"], rec["theta"], t_pre_md)
    np.savetxt(Path(folder) / "agreement.txt",
               np.column_stack([x_md, dev_md, np.interp(x_md, x_tr, dev_tr)]),
               header="t_from_preset_s model_dev_hz transistor_dev_hz (the loop's start, per cycle)")
    err, per_cycle = model_err_pct(x_tr, dev_tr, step, lock_tr_s, x_md, dev_md, lock_md)
    return {"model_err_pct": err, "model_dev_err_pct": per_cycle, "model_lock_us": lock_md * 1e6,
            "model_step_mhz": step / 1e6, "model_realign_phase": target}


def from_loop(folder, regs, params, figures, names, lock_fraction, t_stop):
    """The loop bench's call: its folder (loop.dat), registers (model/run.py loop_registers), the
    wrapper's parameters (build_logic), its figures (lock_us, t_preset_us), the waveform's vector
    names, the phase it aims at and its stop time. Corner and supply from signoff's environment."""
    import os
    corner = os.environ.get("SIGNOFF_CORNER")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not corner or not header or not netlist:
        raise AgreementError("SIGNOFF_CORNER, _HEADER and _NETLIST are not set; run under signoff")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    wave = measure.read_wrdata(Path(folder) / "loop.dat", names)
    try:
        curve = measured_curve(folder, header, netlist, regs)
    except RuntimeError as err:                     # the tuning run's ModelError
        raise AgreementError(str(err)) from err
    return compare(folder, curve, params, corner, lock_fraction, wave, vdd, figures["t_preset_us"] * 1e-6,
                   figures["lock_us"] * 1e-6, t_stop)

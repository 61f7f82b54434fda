"""The model bench of bamtune: the real logic closed around real-number models fitted at the corner.

    python3 model/run.py model      (under signoff: SIGNOFF_HEADER, _NETLIST, _DIR, _CORNER, _TEMP)

At the corner and temperature signoff gives (the row's temperature), on transistors:
  1. the logic's own calibration at 27 C (same process and supply; the header's .temp set to 27):
     the logic (rtl/calib.sv, rtl/cal_fit.sv) at power-up with coef_valid 0 on the ring model,
     stepping its codes (fine 128; bands from 63 down), measuring FC with the counter and phase
     converter models and solving with cal_fit. Every code it measures is a transistor figure: a
     first pass on the tuning bench's 27 C estimate tells which codes calib visits, those are run on
     transistors at 27 C, and the calibration is rerun on the measured figures (the estimate scaled
     to them elsewhere) until it visits only measured codes (at most CAL_ROUNDS transistor runs),
     then once more on a curve of the measured codes alone, which must repeat it. A calibration
     that fails (cal_fail: coef_valid 0 at its end) fails the bench with calib's reason. a, b, d
     are read from the logic's registers and carried to the row's run, loaded through the
     registers with coef_valid as the SoC restores them;
  2. a short tuning run at the row's temperature: fine 0 and fine 255 of every band around
     500-550 MHz there, the curve of the ring+DAC model (model/rnm_ring_dac.sv).
Then in Icarus (model/tb_model.sv: rtl/bamtune_logic.sv with model/rnm_ring_dac.sv, rnm_pc.sv,
rnm_edge_det.sv, rnm_counter.sv; the ring's settling time constant from the tuning bench's table,
the phase converter's, edge detector's and counter's delays from their block benches at tt, latch
offsets and phase spacing ideal: each file says where its figures come from):
  3. a fallback lock at 500 MHz (FCW 10) from the row curve's own 500 MHz word, then the step to
     550 MHz (FCW 11) with the estimate, and from the same last lock without it (est_dis): lock
     time of each from the phase record (|error| within a phase step for 16 reference cycles, from
     the control-word change to the end of that window, holding to the end of the record);
  4. after the estimate's preset (gain trim applied, gear over), the reference phase-modulated one
     tone at a time: the closed loop's transfer from reference phase to output phase by lock-in,
     its -3 dB bandwidth and its peaking; beside them g K_measured / K_nom (design review O3),
     K_measured the row curve's fine gain in the band where the loop holds 550 MHz, g the logic's
     gain trim at that preset.

Prints "name = number" lines (model.lock_est_us, lock_fallback_us, bw_mhz, peaking_db, gk_ratio
and the figures behind them); any failed simulation or measurement exits non-zero.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import cpu  # noqa: E402  (the core-minute account)
import dco  # noqa: E402  (the code lines and the tuning bench's frequency and settling estimates)
import fit  # noqa: E402
import measure  # noqa: E402

FREF = 50e6
FCW_LAST, FCW_STEP = 10, 11          # the last lock at 500 MHz, the step to 550 MHz
K_NOM = 130e3                        # Hz a fine LSB: the gains' design point (rtl/tcpc.sv K_NOM_HZ)
LOCK_TARGET = 3 / 12                 # R_R's fraction after a realignment, PSTEP 0: where the loop
                                     # holds ls0 at the samplers' instant
CAL_FINE = 128                       # calib measures every band at fine 128 (rtl/calib.sv)
CAL_OTW_FIRST = 160 * 63 + CAL_FINE  # its first code, band 63: the calibration build's reset codes,
                                     # so that the settle before it runs on a measured code too
CAL_ROUNDS = 3                       # transistor runs of newly visited codes before the bench gives up
CAL_MATCH = 1e-8                     # the ring model's frequency at a measured code: its transistor
                                     # figure to the curve file's 16 digits
CAL_SUMMARY = ("cal_cycles", "coef_valid", "a8", "b8", "d8", "otw_lock", "fc_out", "npt", "dead_seen",
               "pl_moved", "fit_fail", "solve_wait")
ROW_SPAN = (0.85 * 500e6, 1.15 * 550e6)   # the bands planned at the row's temperature
ROW_COVER = (480e6, 575e6)           # what the measured curve must reach beyond 500 and 550 MHz
TUNE_MAX_STEP = 25e-12               # the tuning runs' largest step: 50 a cycle at 800 MHz
TUNE_SETTLE_CAL = 20e-9              # s after each code step of the 27 C run (steps of 5 bands: at
                                     # tt, band 40 -> 45 still moved by 0.47 % between the second
                                     # and the third pair of periods after 8 ns)
TUNE_SETTLE_ROW = 15e-9              # s after each code step of the row run (1.6 and 0.6 bands):
                                     # 15 ns left 0.017 % at worst at tt 27 C; 10 ns left 0.101 %
                                     # at tt -40 C (band 34, fine 255)
TUNE_BOUNDARY = 15e-9                # s more where a unary unit turns on (band 8k, fine 0): at tt
                                     # -40 C band 32's fine 0 read 0.096 % apart after 15 ns, every
                                     # other code within 0.042 % (the tuning bench gives the same
                                     # boundary one more cycle: its drain swings)
TUNE_FIRST = 20e-9                   # s for the first code (the ring's start from the kick)
TUNE_PERIODS = 4                     # periods measured a code, two pairs for the settling check
TUNE_SKIP = 1                        # rising edges after the settling passed over before the first
                                     # measured one: an edge that straddles td reads several ps off
                                     # (ff 125 C, band 11 fine 255: the first pair of periods 8 ps
                                     # long, 0.24 % against 0.2 %; design failures, entry 78)
TUNE_SLOW = 0.7                      # windows are sized for this share of the planned frequency
                                     # (tt 125 C, band 13 ran more than 15 % below the tuning
                                     # bench's estimate of the temperature factor)
TUNE_TOL_CAL = 3e-3                  # the two pairs of a window's periods agree within 0.3 % (the
                                     # fit's own bound is 1 %)
TUNE_TOL_ROW = 2e-3                  # and within 0.2 % at the row's temperature: at tt -40 C band
                                     # 34's fine 255 read 0.10 % after 10 ns and 0.14 % after 15 ns
                                     # (not a settling: the numerical spread of a pair of periods at
                                     # 25 ps steps); the fine gain, a difference of about 6 % across
                                     # a band, then holds within about 3 %
REC_EST, REC_FB = 300, 600           # reference cycles recorded after the step (6 and 12 us)
PM_ERR = 2.5 / 12                    # the phase error each tone aims at: 2.5 phase steps
PM_AMP_MAX = 1.0                     # and its largest reference modulation, one output cycle
PM_TONES = (400, 200, 125, 100, 80, 64, 56, 50, 44, 40, 36, 32, 29, 26, 24, 22, 20, 17, 14, 11, 8)
PM_SETTLE_MIN = 100                  # reference cycles before a tone is read (the loop's transient)
PM_MEAS_MIN = 300                    # reference cycles read a tone, whole periods
LOGIC = ["bamtune_logic.sv", "regs.sv", "sequencer.sv", "calib.sv", "cal_fit.sv", "tcpc.sv",
         "phase_detect.sv", "loop_filter.sv", "code_map.sv", "lock_detect.sv"]
MODELS = ["tb_model.sv", "rnm_ring_dac.sv", "rnm_pc.sv", "rnm_edge_det.sv", "rnm_counter.sv"]
SPICE_OPTIONS = ".options method=trap klu reltol=3e-3"   # the loop bench's fit run (model/run.py)
FIGURES = ("lock_est_us", "lock_fallback_us", "bw_mhz", "peaking_db", "gk_ratio")


class ModelError(RuntimeError):
    """A simulation or measurement of the model bench failed: no figure may be taken from it."""


# ---------------------------------------------------------------------------------------------
# measurements (product code; tests/test_model.py)

def read_record(path):
    """The model's record (model/tb_model.sv) as a dict of arrays: tag (str), k, t_s (s), theta,
    phi_in, pm_n, pm_p, phi_h, lock, lol, band, fine, g8. Raises on a missing, empty or garbled file."""
    names = ("k", "t_s", "theta", "phi_in", "pm_n", "pm_p", "phi_h", "lock", "lol", "band", "fine", "g8")
    tags, rows = [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise ModelError(f"cannot read the record {path}: {err}") from err
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 1 + len(names) or words[0] not in ("S", "R", "P"):
            raise ModelError(f"garbled record line: {line!r}")
        try:
            rows.append([float(x) for x in words[1:]])
        except ValueError as err:
            raise ModelError(f"garbled record line: {line!r}") from err
        tags.append(words[0])
    if len(rows) < 2:
        raise ModelError(f"the record {path} holds {len(rows)} lines")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError("the record holds a non-finite value")
    out = {"tag": np.array(tags)}
    out.update({name: data[:, i] for i, name in enumerate(names)})
    out["t_s"] = out["t_s"] * 1e-9
    if np.any(np.diff(out["t_s"]) <= 0) or np.any(np.diff(out["theta"]) <= 0):
        raise ModelError("the record's times or phases do not rise")
    return out


def read_summary(path, needed=()):
    """{name: float} from "name = value" lines; raises on a garbled line or a missing name."""
    out = {}
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise ModelError(f"cannot read the summary {path}: {err}") from err
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not m:
            raise ModelError(f"garbled summary line: {line!r}")
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError as err:
            raise ModelError(f"garbled summary line: {line!r}") from err
    missing = [name for name in needed if name not in out]
    if missing:
        raise ModelError(f"the summary lacks {missing}")
    return out


def lock_after_step(t_s, theta, t_step, target=LOCK_TARGET, step=1 / 12, window=16):
    """Lock time (s) from the control-word change at t_step: the phase error at the samplers'
    instants t_s is wrap(frac(theta) - target) output cycles, and lock ends the first 16-cycle
    window within one phase step after which it never leaves (measure.lock_time)."""
    t_s, theta = measure._series(t_s, theta)
    errors = measure.wrap(theta - np.floor(theta) - target)
    keep = t_s >= t_step
    if np.count_nonzero(keep) < window:
        raise ModelError("fewer than 16 samples after the step")
    return measure.lock_time(t_s[keep], errors[keep], step=step, window=window, t_start=t_step)


def tone_response(t_s, theta, phi_in, n, f_out):
    """The closed loop's response H at one tone of period n reference cycles: the output's excess
    phase psi = theta - f_out t_s against the reference's phase phi_in (output cycles), each fitted
    over the same samples (whole periods) by least squares to c0 + c1 k + p sin + q cos; the
    constant and the slope take the output's arbitrary phase and any frequency offset.
    H = (p_out + j q_out) / (p_in + j q_in)."""
    t_s, theta, phi_in = measure._series(t_s, theta, phi_in)
    if int(n) != n or n < 4:
        raise ModelError(f"tone period {n} is not a whole number of at least 4 cycles")
    m = t_s.size
    if m < n or m % int(n):
        raise ModelError(f"{m} samples are not whole periods of {n}")
    k = np.arange(m)
    w = 2 * np.pi * k / n
    basis = np.column_stack([np.ones(m), k / m, np.sin(w), np.cos(w)])
    psi = theta - f_out * t_s
    psi = psi - psi[0]
    (_, _, p_o, q_o), *_ = np.linalg.lstsq(basis, psi, rcond=None)
    (_, _, p_i, q_i), *_ = np.linalg.lstsq(basis, phi_in, rcond=None)
    if np.hypot(p_i, q_i) <= 1e-6:
        raise ModelError(f"no reference modulation in the tone of period {n}")
    return complex(p_o, q_o) / complex(p_i, q_i)


def bandwidth_peaking(freqs, h):
    """(-3 dB bandwidth Hz, peaking dB) of a closed loop from its measured response h at freqs.

    Bandwidth: the highest measured frequency with |H|^2 >= 1/2, and the crossing between it and
    the next point, interpolated in |H|^2 against log f. Peaking: the largest |H| in dB (0 for
    none). Refuses: fewer than 5 points, frequencies not rising, a lowest point that is not in
    the band (|H| outside 0.8-1.25 or its phase beyond 30 degrees: a swapped sign or a loop not
    locked), no point below -3 dB, or no point above it."""
    f = np.asarray(freqs, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 5:
        raise ModelError("need at least 5 tones, one response each")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))) or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("tone frequencies must be positive, finite and rising")
    if not 0.8 <= abs(h[0]) <= 1.25 or abs(np.angle(h[0], deg=True)) > 30:
        raise ModelError(f"the lowest tone is not in the loop's band: H = {h[0]:.3f}")
    h2 = np.abs(h) ** 2
    above = np.nonzero(h2 >= 0.5)[0]
    if above.size == 0 or above[-1] == f.size - 1:
        raise ModelError("|H| does not fall 3 dB below the highest tone")
    i = above[-1]
    x0, x1 = np.log(f[i]), np.log(f[i + 1])
    x = x0 + (h2[i] - 0.5) / (h2[i] - h2[i + 1]) * (x1 - x0)
    return float(np.exp(x)), float(10 * np.log10(max(h2.max(), 1.0)))


def pm_response(rec, plan, f_out):
    """[(f_tone Hz, H), ...] from the record's P lines and the tone plan [(n, settle, meas, amp), ...]."""
    out = []
    for n, settle, meas, _ in plan:
        sel = (rec["tag"] == "P") & (rec["pm_n"] == n) & (rec["pm_p"] >= settle) & (rec["pm_p"] < settle + meas)
        if np.count_nonzero(sel) != meas:
            raise ModelError(f"tone {n}: {np.count_nonzero(sel)} samples recorded, {meas} planned")
        out.append((FREF / n, tone_response(rec["t_s"][sel], rec["theta"][sel], rec["phi_in"][sel], n, f_out)))
    return out


def pm_plan(tones=PM_TONES):
    """[(n, settle, meas, amplitude), ...]: each tone settles max(PM_SETTLE_MIN, n) cycles and is
    read over whole periods, at least PM_MEAS_MIN cycles. Its amplitude (output cycles) sizes the
    phase error to PM_ERR: the phase detector quantizes to a phase step, and a tone whose error
    stays within a step or two sees the quantizer's large-signal gain (a relay's, well above 1) in
    place of its slope, which damps the measured loop (at a fixed two steps the tones below the
    band read 0.3 dB of peaking where the same loop's equations give 1.1). The stimulus is sized
    from the design point's equations (model/loop.py at K_nom), |1 - H| at the tone; the response
    itself is measured. Capped at PM_AMP_MAX."""
    import loop
    num, den = loop.transfer(*loop.gains())
    out = []
    for n in tones:
        err = abs(1 - loop.response(num, den, FREF / n))
        amp = min(PM_AMP_MAX, PM_ERR / max(err, 1e-6))
        out.append((n, max(PM_SETTLE_MIN, n), n * int(np.ceil(PM_MEAS_MIN / n)), amp))
    return out


# ---------------------------------------------------------------------------------------------
# the curve of the ring+DAC model

def read_curve(path):
    """{band: (f0_hz, f255_hz)} from a curve file; raises on a garbled line or a band twice."""
    out = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            band, f0, f255 = int(words[0]), float(words[1]), float(words[2])
        except (IndexError, ValueError) as err:
            raise ModelError(f"garbled curve line: {line!r}") from err
        if len(words) != 3 or not 0 <= band < 64 or not 0 < f0 < f255 or band in out:
            raise ModelError(f"garbled curve line: {line!r}")
        out[band] = (f0, f255)
    if len(out) < 2:
        raise ModelError("the curve holds fewer than 2 bands")
    return out


def write_curve(path, curve, title):
    with open(path, "w") as fh:
        fh.write(f"# {title}\n# band f0_hz f255_hz (ls0 at fine 0 and fine 255)\n")
        for band in sorted(curve):
            fh.write(f"{band} {curve[band][0]:.9e} {curve[band][1]:.9e}\n")


def word_of(curve, f_hz):
    """The tuning word whose frequency on the curve is f_hz, in the band where f_hz sits nearest
    the middle of the fine range; raises when no band holds it."""
    best = None
    for band, (f0, f255) in curve.items():
        if f0 <= f_hz <= f255:
            fine = (f_hz - f0) / (f255 - f0) * 255
            if best is None or abs(fine - 127.5) < abs(best[1] - 127.5):
                best = (band, fine)
    if best is None:
        raise ModelError(f"no band of the curve holds {f_hz / 1e6:.1f} MHz")
    return 160 * best[0] + int(round(best[1]))


def fine_gain(curve, band):
    """Hz a fine LSB in a band of the curve."""
    if band not in curve:
        raise ModelError(f"band {band} is not in the curve")
    f0, f255 = curve[band]
    return (f255 - f0) / 255


# ---------------------------------------------------------------------------------------------
# the logic's calibration on the ring model (tb_model.sv +mode=cal)

def read_cal_record(path):
    """(visits [(band, fine)], measures [(band, fine, sum, f_hz)], points [(otw, nf412)]) from the
    calibration's record (model/tb_model.sv, +mode=cal). Each load must be followed by the
    measurement of that same code, in order; raises on a missing, empty or garbled record."""
    visits, measures, points = [], [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as err:
        raise ModelError(f"cannot read the calibration record {path}: {err}") from err
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        size = {"V": 3, "M": 5, "P": 3}.get(words[0])
        if size is None or len(words) != size:
            raise ModelError(f"garbled calibration record line: {line!r}")
        try:
            ints = [int(w) for w in words[1:4 if words[0] == "M" else 3]]
            f_hz = float(words[4]) if words[0] == "M" else None
        except ValueError as err:
            raise ModelError(f"garbled calibration record line: {line!r}") from err
        if words[0] == "V":
            if len(visits) != len(measures):
                raise ModelError(f"calib loaded a code before measuring the last one: {line!r}")
            visits.append(tuple(ints))
        elif words[0] == "M":
            if not (f_hz > 0 and np.isfinite(f_hz)):
                raise ModelError(f"garbled calibration record line: {line!r}")
            if len(measures) != len(visits) - 1 or visits[-1] != tuple(ints[:2]):
                raise ModelError(f"a measurement of a code not loaded just before: {line!r}")
            measures.append((ints[0], ints[1], ints[2], f_hz))
        else:
            points.append(tuple(ints))
    if not visits:
        raise ModelError(f"the calibration record {path} holds no code")
    if len(measures) != len(visits) or any((b, f) != v for (b, f, _, _), v in zip(measures, visits)):
        raise ModelError("the calibration's measurements are not of the codes it loaded, one each in order")
    return visits, measures, points


def unmeasured(visits, measured):
    """The codes of visits (in their first order, once each) that measured does not hold."""
    out = []
    for code in visits:
        if code not in measured and code not in out:
            out.append(code)
    return out


def cal_curve(measured, est, only_measured=False):
    """{band: (f0, f255)} for the calibration's run: a measured band holds its transistor figure at
    fine 128 exactly (calib visits no other fine code), with a fine range the tuning bench's
    estimate gives; the other bands (only_measured False) the estimate, scaled by the ratio of the
    measured figures to it, interpolated in band between the nearest measured bands."""
    meas = {b: f for (b, fine), f in measured.items() if fine == CAL_FINE}
    known = sorted(meas)
    ratios = [meas[b] / est(b, CAL_FINE) for b in known]
    out = {}
    for band in (known if only_measured else range(64)):
        ratio = float(np.interp(band, known, ratios)) if known else 1.0
        f128 = meas[band] if band in meas else ratio * est(band, CAL_FINE)
        width = ratio * (est(band, 255) - est(band, 0))
        f0 = f128 - width * CAL_FINE / 255
        out[band] = (f0, f0 + width)
    return out


def write_cal_curve(path, curve, title):
    with open(path, "w") as fh:
        fh.write(f"# {title}\n# band f0_hz f255_hz: a measured band's fine 128 is its transistor figure\n")
        for band in sorted(curve):
            fh.write(f"{band} {curve[band][0]:.15e} {curve[band][1]:.15e}\n")


def cal_failure(summ):
    """The reason the logic's calibration failed, from its summary (coef_valid 0 at its end)."""
    if summ["dead_seen"]:
        return "calib saw a dead ring (count unchanged on two consecutive cycles)"
    if summ["npt"] < 5:
        return f"calib stored {summ['npt']:.0f} points, fewer than five"
    if not summ["pl_moved"]:
        return "calib saw the latches stuck"
    if summ["fit_fail"]:
        return "cal_fit failed on the points"
    if summ["solve_wait"] >= 8191:
        return "cal_fit gave no answer within 8191 cycles"
    return "calib cleared coef_valid for no reason the summary shows"


def misreads(measures, measured, tol=0.02):
    """The codes whose FC the calibration read more than tol from the ring's frequency, as text
    (empty when none): the counter latches an old count below about 270 MHz, where refref comes
    after the falling-edge capture."""
    bad = [f"band {band} read FC {total / (12 * 16):.2f}, the ring runs {measured[(band, fine)] / FREF:.2f}"
           for band, fine, total, _ in measures
           if (band, fine) in measured and abs(total / (12 * 16) / (measured[(band, fine)] / FREF) - 1) > tol]
    return ("; codes misread: " + ", ".join(bad)) if bad else ""


def run_cal(folder, vvp, curve, tag):
    """One calibration run of the logic on the ring model: (visits, measures, points, summary)."""
    rec, summ = folder / f"cal_{tag}.txt", folder / f"cal_{tag}_sum.txt"
    args = ["vvp", "-n", str(vvp), f"+curve={curve}", f"+rec={rec}", f"+sum={summ}", "+mode=cal"]
    log = folder / f"cal_{tag}.log"
    with open(log, "w") as fh:
        done = subprocess.run(args, cwd=folder, stdout=fh, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "error" in text.lower() or "$finish called" not in text:
        raise ModelError(f"the calibration run ({tag}) failed; see {log}")
    return (*read_cal_record(rec), read_summary(summ, CAL_SUMMARY))


def check_cal_pass(measures, measured, tol=CAL_MATCH):
    """Every code the calibration measured ran at its transistor figure: raises otherwise."""
    for band, fine, _, f_ring in measures:
        if (band, fine) not in measured:
            raise ModelError(f"the calibration measured band {band} fine {fine}, which no transistor run holds")
        if abs(f_ring / measured[(band, fine)] - 1) > tol:
            raise ModelError(f"the ring model ran band {band} fine {fine} at {f_ring:.6e} Hz, not its "
                             f"transistor figure {measured[(band, fine)]:.6e} Hz")


# ---------------------------------------------------------------------------------------------
# transistor tuning runs

def header_at(text, temp):
    """The corner's header with its one .temp line set to temp."""
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise ModelError(f"the header holds {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def tuning_deck(path, header, netlist, codes, windows, title, periods=TUNE_PERIODS, max_step=TUNE_MAX_STEP):
    """A short tuning run: ls0's frequency at each (band, fine) of codes, held for windows[i] =
    (t_start, t_settle, t_end) seconds; the dco level loaded as in the loop bench's fit run
    (model/run.py): 2 kohm code drivers with 50 ps edges, each phase line its latch's input and
    10 fF, the second outputs (lt0, lt3, lt9, lsadc) 12 fF each."""
    lines_ = dco.code_lines()
    deck = [f"* bamtune model bench: {title}", f'.include "{header}"', f'.include "{netlist}"',
            f'.include "{ROOT / "analog/dco.sp"}"',
            "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ren vdd en 2k",
            dco.dut_line(lines_), *dco.second_output_loads()]
    for name in lines_:
        levels = [dco.code_bits(band, fine)[name] for band, fine in codes]
        pts = [f"0 {{{levels[0]}*vdd}}"]
        for i in range(1, len(levels)):
            if levels[i] != levels[i - 1]:
                t = windows[i][0]
                pts += [f"{t - 50e-12:.4e} {{{levels[i - 1]}*vdd}}", f"{t:.4e} {{{levels[i]}*vdd}}"]
        deck += [f"Vc_{name} pc_{name} 0 PWL(" + " ".join(pts) + ")", f"Rc_{name} pc_{name} {name} 2k"]
    for k in range(12):
        deck += [f"XL{k} vss ls{k} vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1",
                 f"CL{k} ls{k} vss 10f"]
    deck += [".ic v(xdut.p0)=0", SPICE_OPTIONS, f".tran 10p {windows[-1][2]:.4e} 0 {max_step:.3e}"]
    half = periods // 2
    # ngspice prints a measure to six digits (1 ps at 200 ns): the frequency and the settling ratio
    # are computed inside ngspice from its full-precision edge times ("Design failures", entry 22)
    for i, (_, t_settle, _) in enumerate(windows):
        first = 1 + TUNE_SKIP
        deck += [f".meas tran ta{i} when v(ls0)={{vdd/2}} rise={first} td={t_settle:.4e}",
                 f".meas tran tb{i} when v(ls0)={{vdd/2}} rise={first + half} td={t_settle:.4e}",
                 f".meas tran tc{i} when v(ls0)={{vdd/2}} rise={first + 2 * half} td={t_settle:.4e}",
                 f".meas tran fq{i} param='{2 * half}/(tc{i}-ta{i})'",
                 f".meas tran dv{i} param='(tc{i}-tb{i})/(tb{i}-ta{i})-1'"]
    deck.append(".end")
    Path(path).write_text("\n".join(deck) + "\n")


def plan_windows(f_lo, settle_time=TUNE_SETTLE_ROW, codes=None, periods=TUNE_PERIODS):
    """(t_start, t_settle, t_end) for codes whose least frequencies are f_lo (Hz): settling (and
    TUNE_BOUNDARY more at a code (8k, 0) after another code), then TUNE_SKIP periods passed over and
    TUNE_PERIODS measured at f_lo, and half a period to spare."""
    out, t = [], 0.0
    for i, f in enumerate(f_lo):
        settle = max(TUNE_FIRST, settle_time) if i == 0 else settle_time
        if i > 0 and codes is not None and codes[i][0] % 8 == 0 and codes[i][1] == 0:
            settle += TUNE_BOUNDARY
        end = t + settle + (TUNE_SKIP + periods + 0.5) / f
        out.append((t, t + settle, end))
        t = end
    return out


def parse_tuning(text, windows, periods=TUNE_PERIODS, step=TUNE_MAX_STEP):
    """[(f_hz, settle_dev), ...] from a tuning run's log: f from TUNE_PERIODS periods (fq), settle_dev
    the relative difference of the second half's periods from the first's (dv), both computed by
    ngspice. The edges (ta, tb, tc, printed to six digits) must lie in order inside the window; the
    first may lie up to one time step (step, the run's largest) before the window's td: ngspice
    reported one 2.6 ps early at a 25 ps step, read as its crossing interpolated between the two
    points that straddle td (design failures, entry 76)."""
    out = []
    for i, (_, t_settle, t_end) in enumerate(windows):
        vals = {}
        for name in ("ta", "tb", "tc", "fq", "dv"):
            found = re.findall(rf"^\s*{name}{i}\s*=\s*(\S+)", text, re.M)
            if not found:
                raise ModelError(f"the tuning run measured no {name}{i} (code {i})")
            try:
                vals[name] = float(found[-1])
            except ValueError as err:
                raise ModelError(f"the tuning run's {name}{i} is garbled: {found[-1]!r}") from err
        ta, tb, tc, fq = vals["ta"], vals["tb"], vals["tc"], vals["fq"]
        unit = 10.0 ** (np.floor(np.log10(abs(tc))) - 5) if tc > 0 else 1e-12   # six printed digits
        tol = 2e-12 + unit
        if not (t_settle - step - tol <= ta < tb < tc <= t_end + tol):
            raise ModelError(f"code {i}: edges {ta:.4e} {tb:.4e} {tc:.4e} do not fit its window "
                             f"{t_settle:.4e}-{t_end:.4e}")
        if not (fq > 0 and abs(fq * (tc - ta) / (2 * (periods // 2)) - 1) < 2 * unit / (tc - ta) + 1e-4):
            raise ModelError(f"code {i}: frequency {fq} does not agree with its edges")
        out.append((fq, -vals["dv"]))
    return out


def tuning_run(folder, stem, header_text, netlist, codes, f_lo, title, settle_time, tol, periods=TUNE_PERIODS,
               max_step=TUNE_MAX_STEP):
    """Run a tuning deck; [(f_hz, settle_dev)] a code; fails on a window not settled within tol.
    periods: ls0 periods measured a code (two equal halves for the settling check); max_step: the
    transient's largest step."""
    import run  # noqa: E402  (ngspice runner and log checks of the benches)
    header = folder / f"{stem}_header.sp"
    header.write_text(header_text)
    windows = plan_windows(f_lo, settle_time, codes, periods)
    deck = folder / f"{stem}.sp"
    tuning_deck(deck, header, netlist, codes, windows, title, periods, max_step)
    try:
        text = run.run_ngspice(deck, folder / f"{stem}.log")
    except run.BenchError as err:
        raise ModelError(str(err)) from err
    got = parse_tuning(text, windows, periods, max_step)
    bad = [(c, dev) for c, (_, dev) in zip(codes, got) if abs(dev) > tol]
    if bad:
        raise ModelError(f"{stem}: windows not settled within {tol:.1%}: {bad[:3]}")
    return got


# ---------------------------------------------------------------------------------------------
# the bench

def row_bands(corner, temp, a, b, d):
    """Bands to measure at the row's temperature: the 27 C fit scaled by the tuning bench's
    estimate of the temperature factor at each code, those within ROW_SPAN and one more either side."""
    cold, warm = dco.Estimate(corner, temp), dco.Estimate(corner, 27.0)

    def pred(band, fine):
        return FREF * float(fit.nf(160 * band + fine, a, b, d)) * cold(band, fine) / warm(band, fine)

    inside = [band for band in range(64) if pred(band, 255) >= ROW_SPAN[0] and pred(band, 0) <= ROW_SPAN[1]]
    if not inside:
        raise ModelError("no band is planned within 425-630 MHz at this temperature")
    bands = list(range(max(0, inside[0] - 1), min(63, inside[-1] + 1) + 1))
    return bands, pred


def say(name, value):
    if value is None or not np.isfinite(value):
        raise ModelError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


def build(folder, reset_otw, tau_ns, stem="tb_model"):
    out = folder / f"{stem}.vvp"
    cmd = (["iverilog", "-g2012", f"-I{ROOT / 'rtl'}", "-s", "tb_model",
            f"-Ptb_model.RESET_OTW={reset_otw}", f"-Ptb_model.TAU_NS={tau_ns:.4f}", "-o", str(out)]
           + [str(ROOT / "model" / f) for f in MODELS] + [str(ROOT / "rtl" / f) for f in LOGIC])
    done = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{stem}_build.log").write_text(done.stdout)
    if done.returncode != 0 or not out.is_file():
        raise ModelError(f"the model does not compile; see {folder / f'{stem}_build.log'}")
    return out


def run_model(folder, vvp, mode, curve, regs, otw0, rec_cycles, plan=None):
    rec, summ = folder / f"rec_{mode}.txt", folder / f"sum_{mode}.txt"
    args = ["vvp", "-n", str(vvp), f"+curve={curve}", f"+rec={rec}", f"+sum={summ}", f"+mode={mode}",
            f"+a8={regs[0]}", f"+b8={regs[1]}", f"+d8={regs[2]}", f"+otw0={otw0}", f"+rec_cycles={rec_cycles}"]
    if plan:
        pmf = folder / "pm_plan.txt"
        pmf.write_text("# n settle meas (reference cycles) amplitude (output cycles)\n"
                       + "".join(f"{n} {s} {m} {amp:.6f}\n" for n, s, m, amp in plan))
        args.append(f"+pm={pmf}")
    log = folder / f"model_{mode}.log"
    with open(log, "w") as fh:
        done = subprocess.run(args, cwd=folder, stdout=fh, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or "error" in text.lower() or "$finish called" not in text:
        raise ModelError(f"the model run ({mode}) failed; see {log}")
    return read_record(rec), read_summary(summ, ("t_step_ns", "otw_lock", "fc_out", "g8", "band_550", "otw_preset"))


def calibrate_27(folder, corner, header27, netlist):
    """The logic's calibration at power-up (coef_valid 0) on the ring model at 27 C; the codes it
    visits are run on transistors at 27 C and the calibration rerun on their figures until it
    visits only measured codes (at most CAL_ROUNDS transistor runs). The first pass's curve is the
    tuning bench's 27 C estimate; each later pass holds the measured codes and, elsewhere, the
    estimate scaled to them. A last pass on a curve of the measured codes alone must visit the
    same codes. Returns the registers a, b, d (8 fractional bits) read from the logic after it;
    fails when the calibration fails (coef_valid 0), with calib's reason."""
    est = dco.Estimate(corner, 27.0)
    tau_ns = est.tau(FCW_LAST * FREF) * 1e9
    vvp = build(folder, CAL_OTW_FIRST, tau_ns, stem="tb_cal")
    measured, runs, n_pass = {}, 0, 0
    while True:
        n_pass += 1
        curve = cal_curve(measured, est)
        write_cal_curve(folder / f"cal_curve_{n_pass}.txt", curve,
                        f"ls0 at {corner} 27 C: {len(measured)} codes measured, the rest estimated (pass {n_pass})")
        visits, measures, points, summ = run_cal(folder, vvp, folder / f"cal_curve_{n_pass}.txt", f"pass{n_pass}")
        new = unmeasured(visits, measured)
        if not new:
            break
        if runs == CAL_ROUNDS:
            raise ModelError(f"after {runs} transistor runs the calibration still visits unmeasured codes: {new[:4]}")
        runs += 1
        codes = sorted(new, reverse=True)
        f_plan = [float(np.mean(curve[bb])) for bb, _ in codes]
        # calib's search runs the ring up to 1.3 GHz (band 63 at ff): 50 steps a cycle there (at
        # ff, 25 ps steps read band 59's two pairs of periods 0.77 % apart, its neighbours 0.003 %)
        got = tuning_run(folder, f"cal27_{runs}", header27, netlist, codes, [TUNE_SLOW * f for f in f_plan],
                         f"the codes calib visits at 27 C (run {runs})", TUNE_SETTLE_CAL, TUNE_TOL_CAL,
                         max_step=min(TUNE_MAX_STEP, 1 / (50 * 1.1 * max(f_plan))))
        measured.update({code: f for code, (f, _) in zip(codes, got)})
    # the last pass: the curve holds the measured codes alone, so the ring model refuses any other
    write_cal_curve(folder / "cal_curve.txt", cal_curve(measured, est, only_measured=True),
                    f"ls0 at {corner} 27 C, transistors (model bench tuning runs), measured codes only")
    last = run_cal(folder, vvp, folder / "cal_curve.txt", "final")
    if last[0] != visits or last[3] != summ:
        raise ModelError("the calibration on the measured codes alone did not repeat the pass before it")
    visits, measures, points, summ = last
    check_cal_pass(measures, measured)
    say("cal_transistor_runs", runs)
    say("cal_passes", n_pass + 1)
    say("cal_codes_visited", len(visits))
    say("cal_codes_measured", len(measured))
    say("cal_cycles", summ["cal_cycles"])
    if not summ["coef_valid"]:
        raise ModelError(f"the logic's calibration at 27 C failed (cal_fail): {cal_failure(summ)}"
                         f"{misreads(measures, measured)}")
    if len(points) != summ["npt"] or len(points) < 5:
        raise ModelError(f"the record holds {len(points)} points, calib counted {summ['npt']:.0f}")
    regs = tuple(int(summ[k]) for k in ("a8", "b8", "d8"))
    a, b, d = (r / 2 ** fit.FRAC_BITS for r in regs)
    otw = np.array([o for o, _ in points], float)
    f_pt = np.array([measured[(int(o) // 160, int(o) % 160)] for o in otw])
    nf_logic = np.array([nf for _, nf in points], float) / 2 ** fit.LOGIC_NF_FRAC
    for o, f_hz in zip(otw, f_pt):
        say(f"cal27_f{int(o) // 160}_mhz", f_hz / 1e6)
    say("cal_points", len(points))
    say("cal_f_lo_mhz", f_pt.min() / 1e6)
    say("cal_f_hi_mhz", f_pt.max() / 1e6)
    say("cal_tdc_err_pct", 100 * float(np.max(np.abs(nf_logic * FREF / f_pt - 1))))
    say("cal_residual_pct", 100 * float(np.max(np.abs(fit.nf(otw, a, b, d) * FREF / f_pt - 1))))
    say("cal_a8", regs[0])
    say("cal_b8", regs[1])
    say("cal_d8", regs[2])
    say("cal_otw_lock", summ["otw_lock"])
    say("cal_fc_out", summ["fc_out"] / 256)
    return regs


def bench_model():
    import run  # noqa: E402
    header_path, netlist, folder = run.env_path("SIGNOFF_HEADER"), run.env_path("SIGNOFF_NETLIST"), run.workdir()
    corner, temp = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    if not corner or temp is None:
        raise ModelError("SIGNOFF_CORNER and SIGNOFF_TEMP are not set; run under signoff")
    temp = float(temp)
    header_text = header_path.read_text()
    header_at(header_text, temp)                       # the header holds one .temp line
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    # 1. the logic's own calibration at 27 C on the ring model, every code it measures a transistor
    #    figure of this bench's 27 C runs
    a8, b8, d8 = calibrate_27(folder, corner, header_at(header_text, 27.0), netlist)
    regs = (a8, b8, d8)
    a, b, d = (r / 2 ** fit.FRAC_BITS for r in regs)

    # 2. the ring+DAC curve at the row's temperature
    bands, pred = row_bands(corner, temp, a, b, d)
    codes = [(band, fine) for band in bands for fine in (0, 255)]
    # below dco.COLD_C the row run takes the tuning bench's cold steps a cycle at its fastest code: at
    # 72 the cascoded DAC's trapezoidal ringing moved band 38's periods by 0.26 % at ss -40 C
    # (design failures, entries 69, 71)
    row_step = TUNE_MAX_STEP if temp >= dco.COLD_C else min(
        TUNE_MAX_STEP, 1 / (dco.STEPS_COLD * 1.1 * max(pred(bb, ff) for bb, ff in codes)))
    got = tuning_run(folder, "row", header_text, netlist, codes, [TUNE_SLOW * pred(bb, ff) for bb, ff in codes],
                     f"fine 0 and 255 of bands {bands[0]}-{bands[-1]} at {temp:g} C", TUNE_SETTLE_ROW, TUNE_TOL_ROW,
                     max_step=row_step)
    curve = {band: (got[2 * i][0], got[2 * i + 1][0]) for i, band in enumerate(bands)}
    settle_worst = max(abs(dev) for _, dev in got)
    f_lo, f_hi = min(v[0] for v in curve.values()), max(v[1] for v in curve.values())
    if f_lo > ROW_COVER[0] or f_hi < ROW_COVER[1]:
        raise ModelError(f"the row curve spans {f_lo / 1e6:.1f}-{f_hi / 1e6:.1f} MHz, not "
                         f"{ROW_COVER[0] / 1e6:.0f}-{ROW_COVER[1] / 1e6:.0f}")
    write_curve(folder / "curve.txt", curve, f"ls0 at {corner} {temp:g} C, transistors (model bench tuning run)")
    say("row_f_lo_mhz", f_lo / 1e6)
    say("row_f_hi_mhz", f_hi / 1e6)
    say("tune_settle_worst_pct", 100 * settle_worst)

    # 3. the model: last lock at 500 MHz, the step with and without the estimate
    otw0 = word_of(curve, FCW_LAST * FREF)
    # The ring model's settling time constant after a code step is the tuning bench's table
    # (model/dco.py TAU_1G, from its exploration runs on these cells: "The oscillator (dco): design
    # notes", section Tuning bench), not re-measured here.
    tau_ns = dco.Estimate(corner, temp).tau(FCW_STEP * FREF) * 1e9
    vvp = build(folder, otw0, tau_ns)
    plan = pm_plan()
    rec_e, sum_e = run_model(folder, vvp, "est", folder / "curve.txt", regs, otw0, REC_EST, plan)
    rec_f, sum_f = run_model(folder, vvp, "fb", folder / "curve.txt", regs, otw0, REC_FB)
    for key in ("otw_lock", "fc_out", "t_step_ns"):
        if sum_e[key] != sum_f[key]:
            raise ModelError(f"the two runs do not step from the same last lock ({key}: {sum_e[key]} and {sum_f[key]})")
    t_step = sum_e["t_step_ns"] * 1e-9
    rows_e = rec_e["tag"] == "R"
    rows_f = rec_f["tag"] == "R"
    lock_est = lock_after_step(rec_e["t_s"][rows_e], rec_e["theta"][rows_e], t_step)
    lock_fb = lock_after_step(rec_f["t_s"][rows_f], rec_f["theta"][rows_f], t_step)

    # 4. bandwidth and peaking after gain trim, by phase modulation of the reference
    resp = pm_response(rec_e, plan, FCW_STEP * FREF)
    np.savetxt(folder / "transfer.txt", np.array([[f, abs(h), np.angle(h, deg=True)] for f, h in resp]),
               header="f_hz abs_h arg_h_deg (model, phase modulation of the reference after the 550 MHz preset)")
    bw, peaking = bandwidth_peaking([f for f, _ in resp], [h for _, h in resp])
    g = sum_e["g8"] / 256
    k_meas = fine_gain(curve, int(sum_e["band_550"]))

    say("otw_start", otw0)
    say("otw_lock_500", sum_e["otw_lock"])
    say("otw_preset_est", sum_e["otw_preset"])
    say("otw_550", sum_e.get("otw_550", np.nan))
    say("preset_err_lsb", sum_e["otw_preset"] - sum_e.get("otw_550", np.nan))
    say("tau_ns", tau_ns)
    say("lock_est_us", lock_est * 1e6)
    say("lock_fallback_us", lock_fb * 1e6)
    say("g", g)
    say("k_meas_hz_per_lsb", k_meas)
    say("gk_ratio", g * k_meas / K_NOM)
    say("bw_mhz", bw / 1e6)
    say("peaking_db", peaking)
    return 0


def main():
    """The bench's entry (model/run.py model): 0 when every figure was printed, 1 on any failure."""
    try:
        bench_model()
    except (ModelError, ValueError, fit.FitError, dco.DcoError, RuntimeError) as failure:
        print(f"bench model failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        code = main()
    finally:
        cpu.report()          # the run's core-minutes, whether it passed or failed
    sys.exit(code)

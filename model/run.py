#!/usr/bin/env python3
"""The one script of bamtune's benches: measures the blocks at a corner and runs the loop.

    python3 model/run.py dco     tuning curves of the oscillator at the corner (transistors)
    python3 model/run.py loop    the whole loop on transistors, the logic co-simulated in Icarus

signoff runs it as a command bench with SIGNOFF_HEADER (kit models, .temp, .param vdd),
SIGNOFF_NETLIST (the leaf cells' schematics), SIGNOFF_DIR (this run's folder) and SIGNOFF_CORNER,
_VDD and _TEMP set. It prints only "name = number" lines on stdout; every simulation log stays in
SIGNOFF_DIR. Any failed simulation or measurement ends it with a non-zero exit.

The loop bench (the specification's lock on transistors, the design review's O4, R1, R2, U1):
  1. the latches' decision instant at this corner on a short deck (model/aperture.py): a pair
     crossing moved past the phase converter's clock until its latches' decision flips, read
     where the latches' own inputs cross, at tight tolerances (printed as deck_aperture_ps; the
     loop's own latches, simulated at the loop's tolerances, decide 8-15 ps later, so the loop is
     read at the instant its own decisions give, step 6);
  2. a short tuning run of the oscillator at this corner gives f(OTW) at a few codes;
  3. the rational fit of that curve (model/fit.py) gives the logic's coefficients, the 600 MHz word
     and the start word, 10 MHz below it by the fit's own slope at that word;
  4. the logic is compiled for d_cosim with those registers as its reset values (fallback relock
     from the start word, gain trim from the fit's slope, a phase step of half an output period at
     the preset);
  5. benches/loop.sp runs with every analog block as transistors, from the DC operating point with
     the start word's codes on the DAC's code lines (design review R3: an .ic on each line holds
     it at the code that the logic's reset gives; d_cosim's outputs are zero at the operating point
     and for the first picosecond, then the same codes arrive through the 2 kohm drivers);
  6. the loop's latches' own decision instant (every decision against its inputs' crossing);
     lock time (phase at that instant against the phase the logic aims at), the
     logic's own lock flag, reference spur and power are measured from the waveforms
     (model/measure.py), and every time reversal of the co-simulation is read and bounded; from
     lock on, the locked phase's rms and peak to peak, the pairs' largest same-side window and the
     ADC clock's duty (design review T1, T6); over the record, the lines' kick, the longest plateau
     on the reference and the latches' code against their inputs (U1, U2). With no lock window the
     bench prints all but the lock time, read over the record's last microsecond;
  7. after a lock, the model's curve runs and the model from the same start (model/agreement.py).
Every step runs in this one process, one after the other: the bench takes one core.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import cpu  # noqa: E402  (the core-minute account)
import dco  # noqa: E402  (the tuning bench)
import fit  # noqa: E402  (the rational fit and the estimate)
import measure  # noqa: E402  (waveform measurements)

FREF = 50e6
FCW_LOOP = 12                 # the loop bench locks at 600 MHz
START_BELOW_HZ = 10e6         # the start word lies 10 MHz below the 600 MHz word (O4, R1)
PSTEP_HALF_PERIOD = 6         # six phase steps = half an output period of phase error
LOCK_FRACTION = (3 + PSTEP_HALF_PERIOD) / 12   # R_R's fraction 3/12 plus PSTEP: where the loop
                              # holds ls0 at the samplers' instant (design review R1)
SETTLE_CYCLES = 2             # the bias wait before the preset hold (the bias has its own bench)
T_PRESET = 0.21e-6            # the preset edge: reset at the first fref edge (2 ns), SETTLE_CYCLES,
                              # the seven hold cycles (rtl/sequencer.sv): edge 11, 0.202 us
T_AFTER = 2.0e-6 + 25 / FREF  # the limits: at least 24 reference cycles past 2 us from the preset
T_STOP = T_PRESET + T_AFTER
MAX_STEP = 33e-12             # the loop deck's largest time step: 50 a cycle at 600 MHz (a 60 ps step
                              # pulled the ring onto whole numbers of steps: "Design failures")
FIT_MAX_STEP = 25e-12         # the fit run's: 50 a cycle at 800 MHz, above its highest point
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__conb_1")
STDCELLS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(RuntimeError):
    """A simulation or measurement that failed: the bench exits non-zero."""


def env_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise BenchError(f"{name} is not set to a file; run under signoff (signoff sim or run)")
    return Path(value)


def workdir():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise BenchError("SIGNOFF_DIR is not set; run under signoff")
    path = Path(value)
    path.mkdir(parents=True, exist_ok=True)
    return path


def kit_cells(path):
    """The few kit standard cells that the benches use as drivers, copied out of the kit's netlist."""
    text, out, keep = STDCELLS.read_text().split("\n"), [], False
    for line in text:
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            keep = words[1] in KIT_CELLS
        if keep:
            out.append(line)
        if words[:1] == [".ends"]:
            keep = False
    if sum(line.startswith(".subckt") for line in out) != len(KIT_CELLS):
        raise BenchError(f"could not find {KIT_CELLS} in {STDCELLS}")
    path.write_text("* kit standard cells used as drivers, from sky130_fd_sc_hd\n" + "\n".join(out) + "\n")
    return path


def say(name, value):
    if value is None or not np.isfinite(value):
        raise BenchError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


# ---------------------------------------------------------------------------------------------
def bench_dco():
    header, netlist, folder = env_path("SIGNOFF_HEADER"), env_path("SIGNOFF_NETLIST"), workdir()
    # The leaf cells come from signoff's netlist; the level dco.sp above them from the project.
    cells = folder / "cells_and_dco.sp"
    cells.write_text(f'* the leaf cells, then the dco level\n.include "{netlist}"\n.include "{ROOT / "analog/dco.sp"}"\n')
    corner, temp = os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP")
    if not corner or not temp:
        raise BenchError("SIGNOFF_CORNER and SIGNOFF_TEMP are not set; run under signoff")
    result = dco.measure(header, cells, folder / "dco", corner, float(temp))
    dco.write_curve(folder / "dco" / "curve.txt", result["curve"])
    for name in dco.FIGURES:
        say(name, result[name])
    return result


# ---------------------------------------------------------------------------------------------
FIT_BANDS = tuple(range(8, 45, 3))   # codes for the loop's fit: across 380-630 MHz at every corner
FIT_FINE = 128
FIT_WINDOW = 22e-9                   # s a code: 5 ns to settle, then four ls0 periods at >= 250 MHz


# The code lines of the oscillator in the dco level's port order, and a code's levels on them: the
# tuning bench's own mapping (model/dco.py), so that the fit run drives the DAC as the tuning bench does.
CODE_LINES = tuple(dco.code_lines())
code_bits = dco.code_bits

# Simulator settings of the loop bench and its fit run (one set, so that the fit describes the
# oscillator the loop runs): at a 60 ps largest step, reltol 3e-3 cut the loop deck's rejected
# steps from 274 to 40 in its first 40 ns and its time by about a quarter, and the loop at tt
# without bypass kept the fine gain the tuning bench gives (90.6 kHz/LSB in the loop, 89.8 in the
# tuning run at reltol 1e-3); at 25 ps, reltol 1e-3 and 3e-3 agree to 1 kHz at bands 30 and 38.
# No bypass: with bypass=1 the same loop saw a fine gain of 66 kHz/LSB and a drift of 1.4-2 MHz/us
# at fixed codes, and never locked ("Design failures"). xtrtol 7 keeps ngspice from the truncation
# tolerance of 1 it sets for XSPICE decks.
SPICE_OPTIONS = ".options method=trap klu xtrtol=7 reltol=3e-3"


def fit_deck(folder, header, netlist):
    """A short tuning run for the loop's coefficients: ls0 frequency at FIT_BANDS, fine mid-code.

    The codes come through the same 2 kohm source resistance as in the loop bench, from PWL
    sources with 50 ps edges; the phase lines carry the loop's loads, and the second outputs (the
    taps lt0, lt3, lt9 and the ADC clock lsadc) 12 fF each (bamtune_analog is not used: only the
    oscillator is measured here).
    """
    lines = ["* bamtune loop bench: short tuning run for the fit (model/run.py)",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "analog/dco.sp"}"',
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ren vdd en 2k",
             dco.dut_line(CODE_LINES), *dco.second_output_loads()]

    def pwl(levels):
        pts = [f"0 {{{levels[0]}*vdd}}"]
        for i in range(1, len(levels)):
            if levels[i] != levels[i - 1]:
                t = i * FIT_WINDOW
                pts += [f"{t - 50e-12:.4e} {{{levels[i - 1]}*vdd}}", f"{t:.4e} {{{levels[i]}*vdd}}"]
        return "PWL(" + " ".join(pts) + ")"

    for name in CODE_LINES:
        levels = [code_bits(band, FIT_FINE)[name] for band in FIT_BANDS]
        lines += [f"Vc_{name} pc_{name} 0 " + pwl(levels), f"Rc_{name} pc_{name} {name} 2k"]
    for k in range(12):
        lines += [f"XL{k} vss ls{k} vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1",
                  f"CL{k} ls{k} vss 10f"]
    lines += [".ic v(xdut.p0)=0", SPICE_OPTIONS, f".tran 10p {len(FIT_BANDS) * FIT_WINDOW:.4e} 0 {FIT_MAX_STEP:.3e}"]
    for i, band in enumerate(FIT_BANDS):
        t = i * FIT_WINDOW + 5e-9
        lines += [f".meas tran ta{band} when v(ls0)={{vdd/2}} rise=1 td={t:.4e}",
                  f".meas tran tb{band} when v(ls0)={{vdd/2}} rise=5 td={t:.4e}",
                  f".meas tran fit_f{band} param='4/(tb{band}-ta{band})'"]
    lines.append(".end")
    deck = folder / "fit.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def fit_points(folder, header, netlist):
    """(band, fine, f_hz) at FIT_BANDS from the short tuning run; any failed measure fails."""
    text = run_ngspice(fit_deck(folder, header, netlist), folder / "fit.log")
    points = []
    for band in FIT_BANDS:
        found = [line.split("=")[1].split()[0] for line in text.split("\n") if line.strip().lower().startswith(f"fit_f{band} ")]
        if not found:
            raise BenchError(f"the fit run measured no frequency at band {band}; see {folder / 'fit.log'}")
        value = float(found[-1])
        if not np.isfinite(value) or value <= 0:
            raise BenchError(f"the fit run gave {value} Hz at band {band}")
        points.append((band, FIT_FINE, value))
    freqs = [f for _, _, f in points]
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise BenchError(f"the fit run's frequencies do not rise with the code: {freqs}")
    return points


def fit_window(points, low=350e6, high=900e6):
    """The points the loop's fit uses: those around its 380-630 MHz range (the curve bends below)."""
    inside = [point for point in points if low <= point[2] <= high]
    if len(inside) < 4:
        raise BenchError(f"only {len(inside)} fit points lie within {low / 1e6:.0f}-{high / 1e6:.0f} MHz")
    return inside


# ---------------------------------------------------------------------------------------------
def loop_registers(points):
    """Coefficients, the 600 MHz word and the start word from the tuning points of this corner.

    The start word lies START_BELOW_HZ below the 600 MHz word by the fit's own slope there:
    START_BELOW_HZ / (fref NF'(word)) LSB (design review R1; 75 LSB was 6.4 MHz at tt)."""
    otw = np.array([160 * band + fine for band, fine, _ in points], float)
    nf = np.array([f for _, _, f in points], float) / FREF
    a, b, d = fit.fit(otw, nf)
    word = fit.inverse(FCW_LOOP, a, b, d)
    if not 0 < word < 63 * 160 + 255:
        raise BenchError(f"600 MHz is outside the tuning range at this corner (word {word:.1f})")
    k_hz = FREF * float(fit.slope(word, a, b, d))
    if not k_hz > 0:
        raise BenchError(f"the fit's slope at the 600 MHz word is {k_hz} Hz/LSB")
    start = int(round(word - START_BELOW_HZ / k_hz))
    if not 0 <= start < word:
        raise BenchError(f"the start word {start} is outside the tuning range")
    ra, rb, rd = fit.to_registers(a, b, d)
    return {"a": a, "b": b, "d": d, "word": word, "start": start, "k_hz_per_lsb": k_hz,
            "ra": ra, "rb": rb, "rd": rd}


def build_logic(folder, regs):
    """The logic for d_cosim, its registers' reset values set to this run's (no register writes)."""
    params = {
        "FCW": FCW_LOOP, "EST_DIS": 1, "COEF_VALID": 1, "A": regs["ra"], "B": regs["rb"], "D": regs["rd"],
        "OTW_LOCK": regs["start"], "FC_OUT": FCW_LOOP * 256, "PSTEP": PSTEP_HALF_PERIOD, "SETTLE": SETTLE_CYCLES,
        "RESET_OTW": regs["start"]
    }
    flags = " ".join(f"-Pbamtune_cosim.{name}={value}" for name, value in params.items())
    out = folder / "bamtune_cosim.vvp"
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "cosim", f"PARAMS={flags}", f"OUT={out}"],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "logic_build.log").write_text(done.stdout)
    if done.returncode != 0 or not out.is_file():
        raise BenchError(f"the logic did not compile for d_cosim; see {folder / 'logic_build.log'}")
    return params


def log_faults(text, reversals_allowed=False):
    """The lines of an ngspice log that void its run.

    Errors, aborts and a time step too small; a start kick or other initial condition on a node
    that does not exist (ngspice ignores it and the ring starts from numerical noise: design
    review R9). The Icarus shim's time reversals are errors too, unless the caller reads and
    bounds them itself (reversals_allowed)."""
    bad = []
    for line in text.split("\n"):
        low = line.strip().lower()
        if measure.REVERSAL_TEXT in low:
            if not reversals_allowed:
                bad.append(line.strip())
        elif (low.startswith(("error", "fatal")) or "simulation(s) aborted" in low or "timestep too small" in low
              or "non-existent node" in low or ("ic" in low.split() and "ignored" in low)):
            bad.append(line.strip())
    return bad


def run_ngspice(deck, log, reversals_allowed=False):
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    bad = log_faults(text, reversals_allowed)
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed ({done.returncode}): {bad[:2]}; see {log}")
    return text


def reset_codes(otw):
    """(band, fine) that the logic's reset gives for the tuning word otw: rtl/code_map.sv's
    RESET_BAND = clamp(floor((otw - 48) / 160), 0, 63), RESET_FINE = otw - 160 RESET_BAND."""
    if int(otw) != otw or not 0 <= otw <= 63 * 160 + 255:
        raise BenchError(f"the tuning word {otw} is not a whole word in 0..{63 * 160 + 255}")
    otw = int(otw)
    band = 0 if otw < 48 else min((otw - 48) // 160, 63)
    return band, otw - 160 * band


def start_ic(otw):
    """The operating point's code lines (design review R3): an .ic on each of the DAC's code lines at
    the level that the logic's reset codes for otw give, so that the loop starts from the DC
    operating point at those codes and not at code zero (d_cosim's outputs are zero there)."""
    bits = code_bits(*reset_codes(otw))
    return [f".ic v({name})=" + ("{vdd}" if bits[name] else "0") for name in CODE_LINES]


def loop_deck(folder, header, netlist, start_word):
    """The corner's header, the leaf cells (signoff's netlist first, so that its cells stand where a
    level above includes a cell again), the analog level, the kit driver cells, the bench body and
    the operating point's code lines at the start word's codes (start_ic)."""
    body = (ROOT / "benches/loop.sp").read_text()
    deck = folder / "loop.sp"
    deck.write_text("\n".join([
        "* bamtune loop on transistors: the logic co-simulated in Icarus (benches/loop.sp)",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "analog/bamtune_analog.sp"}"',
        f'.include "{kit_cells(folder / "kit_cells.sp")}"',
        body,
        "* ---- the operating point at the start word's codes (design review R3): each code line held",
        "* through the DC solution at the level of the logic's reset codes, released at t = 0 ----",
        *start_ic(start_word),
        SPICE_OPTIONS,
        f".tran 10p {T_STOP:.4e} 0 {MAX_STEP:.3e}",
        ".end",
    ]) + "\n")
    return deck


LOOP_VECTORS = ["v(fref)", "v(lclk)", "v(xdut.xpc.ck)", "v(xdut.ls0)", "v(clk_adc)", "i(vdd)", "i(vdig)", "v(q_lock)", "v(q_pre)",
                *[f"v(xdut.ls{k})" for k in range(1, 12)],   # every sampled line (design review S3)
                *[f"v(pl{k})" for k in range(12)],           # the latches' code (design review U1)
                *[f"v(q_{name})" for name in CODE_LINES],    # the codes the logic drives (U2's plateaus)
                "v(xdut.xdco.vbp)", "v(xdut.xdco.xdac.vcas)",  # the bias at the operating point (U3)
                "v(tcheck)",                                 # the half cycle the logic is told (L1)
                *[f"v(xdut.xpc.bl{k})" for k in range(12)]]  # the latches' own inputs (U1)


LOOP_PRINTED = ("aperture_ps", "aperture_bracket_ps", "lock_us", "lock_flag_us", "spur_dbc", "power_mw", "t_preset_us", "reversals", "reversal_max_ps",
                "lock_spacing_pct", "line_kick_pp_ps", "ls0_kick_pp_ps", "plateau_cycles", "code_mismatch",
                "tcheck_mismatch", "tcheck_aperture_ps",
                "lock_phase_rms_steps", "lock_phase_pp_steps", "pair_window_ps", "adc_duty_pct", "stage_delay_ps")
                # loop_figures' figures that the bench prints, in this order (lock_us only where it locks)
PLATEAU_HZ = 1e3              # a cycle within 1 kHz of twelve reference periods, its code held: the
                              # ring held onto the reference (design review U2)
BOUNDARY_STEPS = 0.1          # code_mismatch judges a latch only this far from its boundary (U1)
NO_LOCK_TAIL = 1e-6           # with no lock window, the other figures come from the record's last us


def loop_figures(folder, log_text="", aperture=None):
    """Lock time, reference spur, power, the co-simulation's time reversals and the locked loop's
    phase, plateaus, pair windows and ADC clock duty from the loop's waveforms (loop.dat) and log.

    The phase error is read where the latches decide (design review R1, U1): at the rising
    crossings of the samplers' driven clock (pc's ck) plus the decision instant, in the frame of
    latch 0's own inputs (where bl6 comes up through bl0, behind the isolating stages; T1), against
    LOCK_FRACTION, the phase the logic aims at after the preset's phase step. Lock
    time runs from the preset's fref edge (the edge before the logic's preset marker rises); the
    logic's own lock flag is timed from the same edge. The decision instant is the run's own: every
    decision of the twelve latches against the crossing of its inputs nearest its clock
    (measure.decision_instant, printed as aperture_ps with its bracket), unless `aperture` (s) is
    given. The record must last 2 us and 24 reference
    cycles past it. From the end of the lock window on (with no lock window: over the record's
    last microsecond, and lock_us is left out): the phase error's rms about its mean and peak to
    peak in phase steps, the largest same-side window of the pairs ls[k], ls[k+6] and clk_adc's
    duty at vdd/2 (T1, T6). Over the whole record from the preset: the longest plateau (cycles in
    a row within PLATEAU_HZ of twelve reference periods, the code held; U2) and the cycles in
    which a latch's decision disagrees with its inputs at the instant, away from its boundary
    (U1), and the isolating stages' delay (latch 0's inputs' pair crossing after its lines')."""
    wave = measure.read_wrdata(folder / "loop.dat", LOOP_VECTORS)
    t = wave["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    tref = measure.crossings(t, wave["v(fref)"], vdd / 2, "rise")
    t_preset = preset_edge(t, wave["v(q_pre)"], tref, vdd)
    if t[-1] - t_preset < 2e-6 + 24 / FREF:
        raise BenchError(f"the record ends {(t[-1] - t_preset) * 1e6:.3f} us after the preset: the limits ask for "
                         f"24 reference cycles past 2 us")
    # the latches' own instant: each decision, read 5 ns after its clock (it holds to the next),
    # against its inputs' crossing (latch k: bl[k+6] against bl[k])
    pairs = [(wave[f"v(xdut.xpc.bl{(k + 6) % 12})"], wave[f"v(xdut.xpc.bl{k})"]) for k in range(12)]
    rises = measure.crossings(t, wave["v(xdut.xpc.ck)"], vdd / 2, "rise")
    rises = rises[rises + 5e-9 < t[-1]]
    own = np.column_stack([np.interp(rises + 5e-9, t, wave[f"v(pl{k})"]) > vdd / 2 for k in range(12)])
    instant, lo, hi, _ = measure.decision_instant(t, rises, pairs, own)
    aperture = instant if aperture is None else aperture
    inst, phase = measure.latch_frame_phase(t, wave["v(xdut.xpc.ck)"], wave["v(xdut.xpc.bl6)"],
                                            wave["v(xdut.xpc.bl0)"], vdd / 2, aperture)
    out_stage = measure.pair_delay(t, (wave["v(xdut.ls0)"], wave["v(xdut.ls6)"]),
                                   (wave["v(xdut.xpc.bl6)"], wave["v(xdut.xpc.bl0)"]))
    keep = inst > t_preset
    inst, phase = inst[keep], phase[keep]
    errors = measure.wrap(phase - np.floor(phase) - LOCK_FRACTION)
    np.savetxt(folder / "phase_error.txt", np.column_stack([inst, errors]), header="t_s phase_error_cycles")
    out = {"t_preset_us": t_preset * 1e6, "stage_delay_ps": out_stage * 1e12, "aperture_ps": aperture * 1e12,
           "aperture_bracket_ps": (hi - lo) * 1e12}
    try:
        lock = measure.lock_time(inst, errors, step=1 / 12, window=16, t_start=t_preset)
        t_lock = t_preset + lock
        out["lock_us"] = lock * 1e6
        t_from = t_lock - 0.5 / FREF            # the lock window's last sample
    except measure.LockError as miss:
        print(f"loop: {miss}; the other figures are read over the record's last microsecond", file=sys.stderr)
        t_lock = t_from = t[-1] - NO_LOCK_TAIL
    try:
        out["lock_flag_us"] = measure.flag_time(t, wave["v(q_lock)"], vdd / 2, t_preset) * 1e6
    except measure.LockError as miss:
        print(f"loop: the logic's lock flag: {miss}", file=sys.stderr)
    n_ref = int((t[-1] - t_lock) * FREF) - 1
    if n_ref < 16:
        # a lock too late for sixteen cycles after it: the other figures over the last microsecond
        print(f"loop: only {n_ref} reference cycles after lock; the other figures are read over the "
              f"record's last microsecond", file=sys.stderr)
        t_lock = t_from = t[-1] - NO_LOCK_TAIL
        n_ref = int(NO_LOCK_TAIL * FREF) - 1
    t0 = t[-1] - n_ref / FREF
    out["spur_dbc"] = measure.spur_dbc(t, wave["v(clk_adc)"], FCW_LOOP * FREF, FREF, t0, n_ref, kmax=11)
    out["power_mw"] = (measure.power_mw(t, wave["i(vdd)"], vdd, t0, t[-1])
                       + measure.power_mw(t, wave["i(vdig)"], vdd, t0, t[-1]))
    # the logic acts on its clock's edges (lclk); the IP's fref edges are held to the same bound
    clock = [measure.crossings(t, wave[name], vdd / 2, edge) for name in ("v(fref)", "v(lclk)") for edge in ("rise", "fall")]
    out["reversals"], longest = measure.check_reversals(measure.read_reversals(log_text),
                                                        np.sort(np.concatenate(clock)), MAX_STEP)
    out["reversal_max_ps"] = longest * 1e12
    # the twelve sampled lines from t0: spacing, and each line's period at each place of the
    # reference cycle (the samplers' kick at their instant, design review S3, U2)
    period = 1 / (FCW_LOOP * FREF)
    lines = [measure.crossings(t, wave[f"v(xdut.ls{k})"], vdd / 2, "rise") for k in range(12)]
    lines = [e[(e >= t0) & (e <= t[-1])] for e in lines]
    out["lock_spacing_pct"] = measure.rms_spacing_pct(lines, period)
    kick = [measure.period_modulation_pp(e, tref, period) * 1e12 for e in lines]
    out["line_kick_pp_ps"], out["ls0_kick_pp_ps"] = max(kick), kick[0]
    # plateaus: the code in force over each cycle, read halfway between two instants
    codes = measure.code_words(t, [wave[f"v(q_{name})"] for name in CODE_LINES], vdd / 2,
                               (inst[:-1] + inst[1:]) / 2)
    out["plateau_cycles"] = measure.longest_plateau(inst, phase, codes, FCW_LOOP * FREF, PLATEAU_HZ)
    # the latches' decisions, read 5 ns after the instant (they hold to the next), against their
    # own inputs (latch k: bl[k+6] against bl[k]); and tcheck, which names the half cycle (ls0
    # high) and must decide at the same instant as latch 0 (L1): its disagreements with latch 0's
    # inputs there, and its own instant in the same frame
    judged = inst[inst + 5e-9 < t[-1]]
    decided = np.column_stack([np.interp(judged + 5e-9, t, wave[f"v(pl{k})"]) > vdd / 2 for k in range(12)])
    margin = BOUNDARY_STEPS * period / 12
    out["code_mismatch"], _ = measure.code_mismatch(t, pairs, judged, decided, margin)
    told = np.interp(judged + 5e-9, t, wave["v(tcheck)"]) > vdd / 2
    out["tcheck_mismatch"], _ = measure.code_mismatch(t, pairs[:1], judged, told[:, None], margin)
    told = np.interp(rises + 5e-9, t, wave["v(tcheck)"]) > vdd / 2
    try:
        out["tcheck_aperture_ps"] = measure.decision_instant(t, rises, pairs[:1], told[:, None])[0] * 1e12
    except ValueError as miss:
        print(f"loop: no instant for tcheck: {miss}", file=sys.stderr)
    # from lock on (or the last microsecond): the locked phase (T6), the pairs' same-side window
    # and the ADC clock's duty on its own line (T1)
    out["lock_phase_rms_steps"], out["lock_phase_pp_steps"] = measure.locked_phase_steps(inst, errors, t_from)
    out["pair_window_ps"] = measure.worst_pair_window(t, [wave[f"v(xdut.ls{k})"] for k in range(12)], vdd / 2,
                                                      t_lock)[0] * 1e12
    out["adc_duty_pct"] = measure.duty_pct(t, wave["v(clk_adc)"], vdd / 2, t_lock)
    return out


def preset_edge(t, marker, tref, vdd):
    """The preset's fref edge: the last reference rising edge before the logic's marker rises (the
    marker is set by the sequencer's load, on that edge)."""
    rises = measure.crossings(t, marker, vdd / 2, "rise")
    if not len(rises):
        raise BenchError("the logic never preset (its preset marker never rose)")
    before = tref[tref < rises[0]]
    if not len(before):
        raise BenchError("the preset marker rose before the first reference edge")
    if rises[0] - before[-1] > 0.5 / FREF:
        raise BenchError("the preset marker rose more than half a reference period after an edge")
    return before[-1]


def bench_loop():
    header, netlist, folder = env_path("SIGNOFF_HEADER"), env_path("SIGNOFF_NETLIST"), workdir()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    import aperture  # the latches' decision instant at this corner (model/aperture.py, design review U1)
    # the deck's figure is printed beside the loop's own instant, which the loop is read at; a deck
    # that fails leaves its figures out and says why, and the loop goes on
    try:
        deck = aperture.measure(folder / "aperture", header, netlist, vdd)
    except (ValueError, BenchError) as failure:
        print(f"bench loop: no aperture deck figures: {failure}", file=sys.stderr)
        deck = {}
    for name in ("aperture_ps", "aperture_spread_ps", "aperture_line_ps", "stage_delay_ps"):
        if name in deck:
            say(name.replace("aperture", "deck_aperture") if name.startswith("aperture") else "deck_" + name,
                deck[name])
    points = fit_points(folder, header, netlist)
    for band, _, f_hz in points:
        say(f"fit_f{band}_mhz", f_hz / 1e6)
    regs = loop_registers(fit_window(points))
    say("word_600", regs["word"])
    say("start_word", regs["start"])
    say("k_hz_per_lsb", regs["k_hz_per_lsb"])
    params = build_logic(folder, regs)
    deck = loop_deck(folder, header, netlist, regs["start"])
    text = run_ngspice(deck, folder / "loop.log", reversals_allowed=True)
    figures = loop_figures(folder, text)
    for name in LOOP_PRINTED:
        if name in figures:
            say(name, figures[name])
    if "lock_us" not in figures:
        print("bench loop: no lock window, so no lock time and no model agreement; the other figures stand",
              file=sys.stderr)
        return
    # the model from the same start (model/agreement.py): its curve runs, one after the other on
    # this run's one core, then the model run (model_err_pct)
    import agreement
    try:
        curve = agreement.measured_curve(folder, header, netlist, folder / "kit_cells.sp", regs)
        model = agreement.from_loop(folder, curve, params, figures, LOOP_VECTORS, LOCK_FRACTION, T_STOP,
                                    figures["aperture_ps"] * 1e-12)
    except agreement.AgreementError as failure:
        # no model figure, so model_agreement fails at this corner; the transistors' figures stand
        print(f"bench loop: no model agreement: {failure}", file=sys.stderr)
        return
    for name, value in model.items():
        say(name, value)


def main(argv):
    if argv[1:] == ["model"]:   # the model bench: model/model_bench.py
        import model_bench
        return model_bench.main()
    if len(argv) != 2 or argv[1] not in ("dco", "loop"):
        print("usage: model/run.py dco|loop", file=sys.stderr)
        return 2
    try:
        {"dco": bench_dco, "loop": bench_loop}[argv[1]]()
    except (BenchError, ValueError, RuntimeError, fit.FitError) as failure:
        print(f"bench {argv[1]} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        code = main(sys.argv)
    finally:
        cpu.report()          # the run's core-minutes, whether it passed or failed
    sys.exit(code)

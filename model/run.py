#!/usr/bin/env python3
"""The one script of bamtune's benches: measures the blocks at a corner and runs the loop.

    python3 model/run.py dco     tuning curves of the oscillator at the corner (transistors)
    python3 model/run.py loop    the whole loop on transistors, the logic co-simulated in Icarus

signoff runs it as a command bench with SIGNOFF_HEADER (kit models, .temp, .param vdd),
SIGNOFF_NETLIST (the leaf cells' schematics), SIGNOFF_DIR (this run's folder) and SIGNOFF_CORNER,
_VDD and _TEMP set. It prints only "name = number" lines on stdout; every simulation log stays in
SIGNOFF_DIR. Any failed simulation or measurement ends it with a non-zero exit.

The loop bench (the specification's lock on transistors, the design review's O4):
  1. the dco tuning bench at this corner gives f(OTW);
  2. the rational fit of that curve (model/fit.py) gives the logic's coefficients, the 600 MHz word
     and the start word 75 LSB below it;
  3. the logic is compiled for d_cosim with those registers (fallback relock from the start word,
     gain trim from the fit's slope, a phase step of half an output period at the preset);
  4. benches/loop.sp runs with every analog block as transistors;
  5. lock time, reference spur and power are measured from the waveforms (model/measure.py).
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import dco  # noqa: E402  (the tuning bench)
import fit  # noqa: E402  (the rational fit and the estimate)
import measure  # noqa: E402  (waveform measurements)

FREF = 50e6
FCW_LOOP = 12                 # the loop bench locks at 600 MHz
START_BELOW_LSB = 75          # about 10 MHz below the 600 MHz word at 130 kHz/LSB (O4)
PSTEP_HALF_PERIOD = 6         # six phase steps = half an output period of phase error
T_STOP = 3.0e-6               # the preset comes about 0.44 us in (register writes, settle);
                              # then at least 24 reference cycles past 2 us
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__conb_1")
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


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
    result = dco.measure(header, cells, folder / "dco")
    for name in ("fmin_mhz", "fmax_mhz", "overlap_pct", "coarse_step_min_lsb", "coarse_step_max_lsb", "k_hz_per_lsb"):
        if name in result:
            say(name, result[name])
    return result


# ---------------------------------------------------------------------------------------------
FIT_BANDS = tuple(range(8, 45, 3))   # codes for the loop's fit: across 380-630 MHz at every corner
FIT_FINE = 128
FIT_WINDOW = 22e-9                   # s a code: 5 ns to settle, then four ls0 periods at >= 250 MHz


def fit_deck(folder, header, netlist):
    """A short tuning run for the loop's coefficients: ls0 frequency at FIT_BANDS, fine mid-code.

    The codes come through the same 2 kohm source resistance as in the loop bench, from PWL
    sources with 50 ps edges; the phase lines carry the loop's loads (bamtune_analog is not used:
    only the oscillator is measured here).
    """
    ths = " ".join(f"therm{k}" for k in range(63))
    fis = " ".join(f"fine{k}" for k in range(8))
    lss = " ".join(f"ls{k}" for k in range(12))
    lines = ["* bamtune loop bench: short tuning run for the fit (model/run.py)",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "analog/dco.sp"}"',
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ren vdd en 2k",
             f"Xdut vdd vss en {ths} {fis} {lss} dco"]

    def pwl(levels):
        pts = [f"0 {{{levels[0]}*vdd}}"]
        for i in range(1, len(levels)):
            if levels[i] != levels[i - 1]:
                t = i * FIT_WINDOW
                pts += [f"{t - 50e-12:.4e} {{{levels[i - 1]}*vdd}}", f"{t:.4e} {{{levels[i]}*vdd}}"]
        return "PWL(" + " ".join(pts) + ")"

    for k in range(63):
        lines += [f"Vt{k} pt{k} 0 " + pwl([1 if band > k else 0 for band in FIT_BANDS]), f"Rt{k} pt{k} therm{k} 2k"]
    for k in range(8):
        lines += [f"Vf{k} pf{k} 0 " + pwl([(FIT_FINE >> k) & 1 for _ in FIT_BANDS]), f"Rf{k} pf{k} fine{k} 2k"]
    for k in range(12):
        lines += [f"XL{k} vss ls{k} vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1",
                  f"CL{k} ls{k} vss 10f"]
    lines += [".ic v(xdut.xring.p0)=0", ".options method=trap klu", f".tran 20p {len(FIT_BANDS) * FIT_WINDOW:.4e} 0 60p"]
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
    """Coefficients, the 600 MHz word and the start word from the tuning points of this corner."""
    otw = np.array([160 * band + fine for band, fine, _ in points], float)
    nf = np.array([f for _, _, f in points], float) / FREF
    a, b, d = fit.fit(otw, nf)
    word = fit.inverse(FCW_LOOP, a, b, d)
    if not 0 < word < 63 * 160 + 255:
        raise BenchError(f"600 MHz is outside the tuning range at this corner (word {word:.1f})")
    start = int(round(word)) - START_BELOW_LSB
    ra, rb, rd = fit.to_registers(a, b, d)
    return {"a": a, "b": b, "d": d, "word": word, "start": start, "ra": ra, "rb": rb, "rd": rd}


def build_logic(folder, regs):
    params = {
        "FCW": FCW_LOOP, "EST_DIS": 1, "COEF_VALID": 1, "A": regs["ra"], "B": regs["rb"], "D": regs["rd"],
        "OTW_LOCK": regs["start"], "FC_OUT": FCW_LOOP, "PSTEP": PSTEP_HALF_PERIOD, "SETTLE": 2,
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


def run_ngspice(deck, log):
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=stream, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    bad = [line for line in text.split("\n") if line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "Timestep too small" in line]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed ({done.returncode}): {bad[:2]}; see {log}")
    return text


def loop_deck(folder, header, netlist):
    body = (ROOT / "benches/loop.sp").read_text()
    deck = folder / "loop.sp"
    deck.write_text("\n".join([
        "* bamtune loop on transistors: the logic co-simulated in Icarus (benches/loop.sp)",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "analog/dco.sp"}"',
        f'.include "{ROOT / "analog/pc.sp"}"',
        f'.include "{ROOT / "analog/bamtune_analog.sp"}"',
        f'.include "{kit_cells(folder / "kit_cells.sp")}"',
        f".param tstop={T_STOP}",
        body,
    ]) + "\n")
    return deck


def loop_figures(folder, t_preset_guess=None):
    """Lock time, reference spur and power from the loop's waveforms."""
    names = ["v(fref)", "v(xdut.ls0)", "v(clk_adc)", "i(vdd)", "i(vdig)", "v(q_lock)", "v(q_pre)"]
    wave = measure.read_wrdata(folder / "loop.dat", names)
    t = wave["time"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    tref = measure.crossings(t, wave["v(fref)"], vdd / 2, "rise")
    tvar = measure.crossings(t, wave["v(xdut.ls0)"], vdd / 2, "rise")
    t_preset = preset_edge(t, wave["v(q_pre)"], tref, vdd)
    keep = (tref > t_preset) & (tref < tvar[-1])
    errors = measure.phase_error(tref[keep], tvar, f_target=0.25)
    lock = measure.lock_time(tref[keep], errors, step=1 / 12, window=16, t_start=t_preset)
    t_lock = t_preset + lock
    n_ref = int((t[-1] - t_lock) * FREF) - 1
    if n_ref < 16:
        raise BenchError(f"only {n_ref} reference cycles after lock: too few for the spur")
    t0 = t[-1] - n_ref / FREF
    spur = measure.spur_dbc(t, wave["v(clk_adc)"], FCW_LOOP * FREF, FREF, t0, n_ref, kmax=11)
    power = measure.power_mw(t, wave["i(vdd)"], vdd, t0, t[-1]) + measure.power_mw(t, wave["i(vdig)"], vdd, t0, t[-1])
    np.savetxt(folder / "phase_error.txt", np.column_stack([tref[keep][: len(errors)], errors]), header="t_s phase_error_cycles")
    return {"lock_us": lock * 1e6, "spur_dbc": spur, "power_mw": power, "t_preset_us": t_preset * 1e6}


def preset_edge(t, marker, tref, vdd):
    """The fref edge of the preset: the logic's marker rises one reference edge after it."""
    rises = measure.crossings(t, marker, vdd / 2, "rise")
    if not len(rises):
        raise BenchError("the logic never preset (its preset marker never rose)")
    before = tref[tref < rises[0]]
    if len(before) < 2:
        raise BenchError("the preset marker rose before two reference edges")
    return before[-2]


def bench_loop():
    header, netlist, folder = env_path("SIGNOFF_HEADER"), env_path("SIGNOFF_NETLIST"), workdir()
    points = fit_points(folder, header, netlist)
    for band, _, f_hz in points:
        say(f"fit_f{band}_mhz", f_hz / 1e6)
    regs = loop_registers(fit_window(points))
    say("word_600", regs["word"])
    say("start_word", regs["start"])
    build_logic(folder, regs)
    deck = loop_deck(folder, header, netlist)
    run_ngspice(deck, folder / "loop.log")
    figures = loop_figures(folder)
    for name in ("lock_us", "spur_dbc", "power_mw", "t_preset_us"):
        say(name, figures[name])


def main(argv):
    if len(argv) != 2 or argv[1] not in ("dco", "loop"):
        print("usage: model/run.py dco|loop", file=sys.stderr)
        return 2
    try:
        {"dco": bench_dco, "loop": bench_loop}[argv[1]]()
    except (BenchError, ValueError, fit.FitError, dco.DcoError if hasattr(dco, "DcoError") else BenchError) as failure:
        print(f"bench {argv[1]} failed: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

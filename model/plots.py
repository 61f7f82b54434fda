#!/usr/bin/env python3
"""Writes the datasheet's plots from a loop bench run folder (model/run.py loop).

    python3 model/plots.py RUN_FOLDER OUT_FOLDER [LABEL]

lock_LABEL.png: phase error of ls0 at each reference edge (in phase steps, T/12) and the frequency
of each reference cycle, against time from the preset, with the one-step lock window.
tuning_LABEL.png: the fit run's points and the rational fit the logic was given.
Both name their run in the title. Needs matplotlib (a design-time tool, not used by CI).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402


def main(argv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder, out = Path(argv[1]), Path(argv[2])
    label = argv[3] if len(argv) > 3 else folder.name
    names = ["v(fref)", "v(xdut.ls0)", "v(clk_adc)", "i(vdd)", "i(vdig)", "v(q_lock)", "v(q_pre)"]
    wave = measure.read_wrdata(folder / "loop.dat", names)
    t = wave["time"]
    vdd = float(np.max(wave["v(fref)"]))
    tref = measure.crossings(t, wave["v(fref)"], vdd / 2, "rise")
    tvar = measure.crossings(t, wave["v(xdut.ls0)"], vdd / 2, "rise")
    t_preset = run.preset_edge(t, wave["v(q_pre)"], tref, vdd)
    keep = (tref > t_preset) & (tref < tvar[-1])
    err = measure.phase_error(tref[keep], tvar, f_target=0.25) * 12
    freq = measure.per_cycle_frequency(tref[keep], tvar) / 1e6

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    x = (tref[keep] - t_preset) * 1e6
    ax1.plot(x[: len(err)], err, ".-", ms=3)
    ax1.axhspan(-1, 1, color="0.85")
    ax1.set_ylabel("phase error (steps)")
    ax2.plot(x[1: len(freq) + 1], freq, ".-", ms=3)
    ax2.set_ylabel("f (MHz)")
    ax2.set_xlabel("time from the preset (us)")
    fig.suptitle(f"bamtune loop on transistors (schematic), {label}", fontsize=10)
    fig.tight_layout()
    fig.savefig(out / f"lock_{label}.png", dpi=80)

    text = (folder / "fit.log").read_text()
    points = []
    for band in run.FIT_BANDS:
        found = [line.split("=")[1].split()[0] for line in text.split("\n") if line.strip().lower().startswith(f"fit_f{band} ")]
        points.append((band, run.FIT_FINE, float(found[-1])))
    inside = run.fit_window(points)
    x = np.array([160 * b + f for b, f, _ in points], float)
    y = np.array([f for _, _, f in points]) / 1e6
    a, b, d = fit.fit(np.array([160 * b_ + f for b_, f, _ in inside], float), np.array([f for _, _, f in inside]) / run.FREF)
    xs = np.linspace(x.min(), x.max(), 200)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.plot(x, y, "o", label="fit run (schematic)")
    ax.plot(xs, fit.nf(xs, a, b, d) * run.FREF / 1e6, "-", label="rational fit given to the logic")
    ax.axhspan(380, 630, color="0.9")
    ax.set_xlabel("OTW = 160 band + fine")
    ax.set_ylabel("f (MHz)")
    ax.legend(fontsize=8)
    ax.set_title(f"bamtune tuning, {label}", fontsize=10)
    fig.tight_layout()
    fig.savefig(out / f"tuning_{label}.png", dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

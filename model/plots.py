#!/usr/bin/env python3
"""Writes the datasheet's plots from the folders of a signoff run.

    python3 model/plots.py lock LOOP_FOLDER OUT_FOLDER LABEL     (a loop bench run: model/run.py loop)
    python3 model/plots.py curves SIGNOFF_FOLDER OUT_FOLDER LABEL (build/signoff/bamtune of a whole run)

lock_LABEL.png: phase error of ls0 at each reference edge (in phase steps, T/12) and the frequency
of each reference cycle, against time from the preset, with the one-step lock window.
fit_LABEL.png: the loop's fit run points and the rational fit the logic was given.
curves_LABEL.png: the tuning bench's six cases (spec/dco/<corner>_temp_<t>/dco/curve.txt): each
band's frequency at fine 0 and fine 255, against the band, with the 380-630 MHz range shaded.
Each names its run (LABEL) in the title. Needs matplotlib (a design-time tool, not used by CI).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
import measure  # noqa: E402
import run  # noqa: E402


def read_curve(path):
    """{(band, fine): f_hz} from a tuning bench's curve.txt; a garbled line fails."""
    points = {}
    for line in Path(path).read_text().split("\n"):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"{path}: unparsed line: {line!r}")
        points[(int(words[1]), int(words[2]))] = float(words[3])
    if not points:
        raise ValueError(f"{path}: no points")
    return points


def plot_curves(folder, out, label, plt):
    cases = sorted(Path(folder).glob("spec/dco/*_temp_*/dco/curve.txt"))
    if len(cases) != 6:
        raise SystemExit(f"expected the tuning bench's six cases under {folder}/spec/dco, found {len(cases)}")
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for path in cases:
        name = path.parent.parent.name.replace("_temp_", " ") + " C"
        pts = read_curve(path)
        for fine, style in ((0, "-"), (255, "--")):
            bands = sorted(b for b, f in pts if f == fine)
            line, = ax.plot(bands, [pts[(b, fine)] / 1e6 for b in bands], style, lw=1,
                            label=name if fine == 0 else None,
                            color=None if fine == 0 else ax.lines[-1].get_color())
    ax.axhspan(380, 630, color="0.9")
    ax.set_xlabel("band (fine 0 solid, fine 255 dashed)")
    ax.set_ylabel("f (MHz)")
    ax.legend(fontsize=7, ncol=2)
    ax.set_title(f"bamtune tuning curves, transistors (schematic), {label}", fontsize=9)
    fig.tight_layout()
    fig.savefig(Path(out) / f"curves_{label}.png", dpi=80)


def main(argv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if len(argv) != 5 or argv[1] not in ("lock", "curves"):
        raise SystemExit(__doc__)
    folder, out, label = Path(argv[2]), Path(argv[3]), argv[4]
    if argv[1] == "curves":
        plot_curves(folder, out, label, plt)
        return 0
    wave = measure.read_wrdata(folder / "loop.dat", run.LOOP_VECTORS)
    t = wave["time"]
    vdd = float(np.max(wave["v(fref)"]))
    tref = measure.crossings(t, wave["v(fref)"], vdd / 2, "rise")
    tvar = measure.crossings(t, wave["v(xdut.ls0)"], vdd / 2, "rise")
    t_preset = run.preset_edge(t, wave["v(q_pre)"], tref, vdd)
    # the bench's own record: the phase error at the samplers' instant against the aimed phase
    rec = np.loadtxt(folder / "phase_error.txt", ndmin=2)
    err = rec[:, 1] * 12
    keep = (tref > t_preset) & (tref < tvar[-1])
    freq = measure.per_cycle_frequency(tref[keep], tvar) / 1e6

    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    x = (rec[:, 0] - t_preset) * 1e6
    xf = (tref[keep] - t_preset) * 1e6
    ax1.plot(x, err, ".-", ms=3)
    ax1.axhspan(-1, 1, color="0.85")
    ax1.set_ylabel("phase error (steps)")
    ax2.plot(xf[1: len(freq) + 1], freq, ".-", ms=3)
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
    ax.set_title(f"bamtune loop fit run (schematic), {label}", fontsize=10)
    fig.tight_layout()
    fig.savefig(out / f"fit_{label}.png", dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

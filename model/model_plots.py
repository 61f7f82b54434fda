#!/usr/bin/env python3
"""Writes the model bench's plots from its run folders (model/model_bench.py).

    python3 model/model_plots.py OUT_FOLDER LABEL=RUN_FOLDER [LABEL=RUN_FOLDER ...]

model_lock.png: phase error at the samplers' instant (phase steps) after the 500 -> 550 MHz step,
with the estimate and in fallback, one panel a run, with the one-step lock band.
model_transfer.png: the closed loop's |H| from reference phase to output phase, measured by phase
modulation of the reference after the estimate's preset, one curve a run.
Each names its runs (the model: real logic, real-number blocks fitted to transistor tuning runs).
Needs matplotlib (a design-time tool, not used by CI).
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_bench as mb  # noqa: E402


def main(argv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(argv[1])
    runs = [arg.split("=", 1) for arg in argv[2:]]
    if not runs or any(len(r) != 2 for r in runs):
        print(__doc__, file=sys.stderr)
        return 2
    fig, axes = plt.subplots(len(runs), 1, figsize=(6.4, 1.9 * len(runs) + 0.6), sharex=True, squeeze=False)
    for ax, (label, folder) in zip(axes[:, 0], runs):
        folder = Path(folder)
        for mode, name in (("est", "estimate"), ("fb", "fallback")):
            rec = mb.read_record(folder / f"rec_{mode}.txt")
            summ = mb.read_summary(folder / f"sum_{mode}.txt", ("t_step_ns",))
            sel = rec["tag"] == "R"
            t = (rec["t_s"][sel] - summ["t_step_ns"] * 1e-9) * 1e6
            err = 12 * mb.measure.wrap(rec["theta"][sel] - np.floor(rec["theta"][sel]) - mb.LOCK_TARGET)
            lock = mb.lock_after_step(rec["t_s"][sel], rec["theta"][sel], summ["t_step_ns"] * 1e-9) * 1e6
            ax.plot(t, err, lw=0.9, label=f"{name}: lock {lock:.2f} us")
        ax.axhspan(-1, 1, color="0.9")
        ax.set_ylabel("steps")
        ax.set_title(f"{label}", fontsize=9)
        ax.legend(fontsize=7, loc="upper right")
        ax.set_xlim(0, 6)
    axes[-1, 0].set_xlabel("time from the FCW write 10 -> 11 (us)")
    fig.suptitle("model bench: phase error at the samplers' instant (model)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out / "model_lock.png", dpi=90)

    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for label, folder in runs:
        data = np.loadtxt(Path(folder) / "transfer.txt")
        f, h = data[:, 0], data[:, 1]
        bw, pk = mb.bandwidth_peaking(f, h * np.exp(1j * np.radians(data[:, 2])))
        ax.semilogx(f / 1e6, 20 * np.log10(h), marker=".", lw=0.9, label=f"{label}: {bw / 1e6:.2f} MHz, {pk:.2f} dB")
    ax.set_xticks([0.1, 0.2, 0.5, 1, 2, 5])
    ax.set_xticklabels(["0.1", "0.2", "0.5", "1", "2", "5"])
    ax.axhline(-3, color="0.6", lw=0.6)
    ax.axvspan(1.125, 1.875, color="0.93")
    ax.set_xlabel("reference phase modulation (MHz)")
    ax.set_ylabel("|H| (dB)")
    ax.legend(fontsize=7)
    ax.set_title("model bench: closed loop after gain trim, 550 MHz (model)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out / "model_transfer.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

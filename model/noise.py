"""Bias and DAC noise referred to output jitter, from the .noise of benches/dac_noise.sp.

The deck's .noise gives the DAC's output current noise at the 600 MHz code as one amplitude
spectrum a noise generator (A/rtHz, one-sided). Each generator belongs to the bias (Xb), the DAC
(Xd) or the bench (the code buffers); a share's current noise is the sum of its generators' powers

    S_I(f) = sum_k i_k(f)^2                                          A^2/Hz

The oscillator turns current into frequency with K_I = df/dI at the code (Hz/A), and frequency
noise into phase noise as an integral does:

    S_f(f)   = K_I^2 S_I(f)                                          Hz^2/Hz
    S_phi(f) = S_f(f) / f^2                                          rad^2/Hz

The loop is type II: from the oscillator's own phase to the output it passes

    H(s)     = (2 zeta w_n s + w_n^2) / (s^2 + 2 zeta w_n s + w_n^2),   w_n = 2 pi f_n
    1 - H(s) = s^2 / (s^2 + 2 zeta w_n s + w_n^2)

with zeta set by the closed loop's peaking and f_n by its -3 dB bandwidth. The jitter is

    sigma_t  = sqrt( integral_{f_lo}^{f_hi} S_phi(f) |1 - H(j 2 pi f)|^2 df ) / (2 pi f_0)

over 10 kHz - 25 MHz at f_0 = 600 MHz. Bias and DAC shares are independent generators, so the
DAC-plus-bias figure adds their integrals.

CLI: python3 model/noise.py [--run] [--spectra FILE] [--ki HZ_PER_A]; prints `name = value`.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

F0 = 600e6  # Hz, the output frequency the jitter is read at
F_LO, F_HI = 10e3, 25e6  # Hz, the jitter band
LOOP_BW = 1.45e6  # Hz, the closed loop's -3 dB bandwidth (model/loop.py design point, 1.445 MHz)
LOOP_PEAK_DB = 1.1  # dB, the closed loop's peaking (model/loop.py design point, 1.13 dB)
# K_I at the 600 MHz code, tt 27 C: the tuning bench's fine gain there, 100 kHz/LSB (the loop's
# fit), over the fine LSB current at that code, 0.0788 uA (benches/dac_noise.sp: 426.2 uA over
# its 5408 U).
K_I = 100e3 / 0.0788e-6  # Hz/A

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "dac_noise.sp"
SPECTRA = "dac_noise_spectra.txt"
SHARES = {"xb": "bias", "xd": "dac"}


class NoiseError(ValueError):
    """A missing, empty or garbled .noise record, or a run that did not give one."""


# ---------------------------------------------------------------- the loop


def loop_zeta(peak_db):
    """zeta of the type-II loop whose |H| peaks by peak_db (bisection; peaking falls with zeta)."""
    if not 0 < peak_db < 6:
        raise ValueError("peaking must lie in (0, 6) dB")
    x = np.logspace(-2, 2, 40001)  # f / f_n

    def peak(z):
        return 20 * np.log10(np.max(np.abs(h_closed(x, 1.0, z))))

    lo, hi = 0.2, 20.0
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if peak(mid) > peak_db else (lo, mid)
    return 0.5 * (lo + hi)


def loop_fn(bw, zeta):
    """f_n of the type-II loop whose |H|^2 = 1/2 at bw: w_3dB / w_n = sqrt(b + sqrt(b^2 + 1)),
    b = 1 + 2 zeta^2."""
    b = 1 + 2 * zeta**2
    return bw / math.sqrt(b + math.sqrt(b * b + 1))


def h_closed(f, fn, zeta):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    wn = 2 * np.pi * fn
    return (2 * zeta * wn * s + wn**2) / (s**2 + 2 * zeta * wn * s + wn**2)


def vco_transfer(f, fn, zeta):
    """|1 - H(j 2 pi f)|^2: how much of the oscillator's own phase noise reaches the output."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    wn = 2 * np.pi * fn
    return np.abs(s**2 / (s**2 + 2 * zeta * wn * s + wn**2)) ** 2


# ---------------------------------------------------------------- referral


def jitter_s(f, s_i, k_i=K_I, f0=F0, f_lo=F_LO, f_hi=F_HI, bw=LOOP_BW, peak_db=LOOP_PEAK_DB):
    """rms jitter (s) of current noise s_i (A^2/Hz on frequencies f, Hz) through K_I and the loop.

    The spectrum is read as a power law between its points (straight in log-log) on 2000 points a
    decade; the record must span the band.
    """
    f, s_i = _spectrum(f, s_i)
    if not (k_i > 0 and f0 > 0 and 0 < f_lo < f_hi):
        raise ValueError("need K_I > 0, f0 > 0 and 0 < f_lo < f_hi")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise NoiseError(f"spectrum spans {f[0]:.3g}-{f[-1]:.3g} Hz, not the band {f_lo:.3g}-{f_hi:.3g} Hz")
    zeta = loop_zeta(peak_db)
    fn = loop_fn(bw, zeta)
    g = np.logspace(math.log10(f_lo), math.log10(f_hi), int(2000 * math.log10(f_hi / f_lo)) + 1)
    floor = np.finfo(float).tiny
    s_g = np.exp(np.interp(np.log(g), np.log(f), np.log(np.maximum(s_i, floor))))
    s_f = k_i**2 * s_g
    s_phi = s_f / g**2 * vco_transfer(g, fn, zeta)
    return math.sqrt(np.trapezoid(s_phi, g)) / (2 * math.pi * f0)


def _spectrum(f, s):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.size < 2 or s.shape != f.shape:
        raise NoiseError("spectrum is empty or its columns differ in length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise NoiseError("spectrum holds a non-finite value")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("frequencies are not positive and strictly increasing")
    if np.any(s < 0) or not np.any(s > 0):
        raise NoiseError("spectrum is negative or all zero")
    return f, s


# ---------------------------------------------------------------- reading the .noise record


def read_spectra(path):
    """(f, {name: amplitude}) from ngspice's `wrdata ... all` of the noise1 plot (wr_vecnames,
    wr_singlescale): one header row of names, then one row a frequency."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no .noise record")
    lines = [ln.split() for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two frequencies")
    names = lines[0]
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: not a noise1 record (no frequency or onoise_spectrum column)")
    try:
        rows = np.array([[float(x) for x in ln] for ln in lines[1:]])
    except ValueError as e:
        raise NoiseError(f"{path}: unreadable number ({e})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise NoiseError(f"{path}: rows and header differ in width")
    cols = {}
    for k, n in enumerate(names):
        cols.setdefault(n, rows[:, k])
    return cols.pop("frequency"), cols


def device_totals(cols):
    """{device: amplitude} of each noise generator's total. ngspice writes, per device, its total
    (onoise_<dev> or onoise.<dev>) and its parts (<total>.id, <total>_thermal, ...): a column
    is a part when the name up to its last '.' or '_' is another column."""
    names = [n for n in cols if n.startswith(("onoise_", "onoise.")) and n != "onoise_spectrum"]
    present = set(names)
    out = {}
    for n in names:
        parts = [n[: i] for i in (n.rfind("."), n.rfind("_")) if i > len("onoise")]
        if any(p in present for p in parts):
            continue
        out[n[len("onoise") + 1:]] = cols[n]
    if not out:
        raise NoiseError("the record has no per-device noise contributions")
    return out


def shares(f, cols, tol=0.01):
    """{share: S_I (A^2/Hz)} for bias, dac and bench; the shares' sum must give onoise_spectrum."""
    total = cols.get("onoise_spectrum")
    if total is None:
        raise NoiseError("no onoise_spectrum")
    _spectrum(f, total)
    out = {"bias": np.zeros_like(f), "dac": np.zeros_like(f), "bench": np.zeros_like(f)}
    for dev, amp in device_totals(cols).items():
        # the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise: ngspice writes nan
        if not np.all(np.isfinite(amp)) or np.any(amp < 0):
            raise NoiseError(f"{dev}: negative or non-finite noise (a fully-on kit switch?)")
        m = re.match(r"[a-z]+\.([^.]+)\.", dev)
        share = SHARES.get(m.group(1), "bench") if m else "bench"
        out[share] = out[share] + amp**2
    err = np.max(np.abs(sum(out.values()) / total**2 - 1))
    if err > tol:
        raise NoiseError(f"the devices' noise sums to onoise_spectrum only within {100 * err:.2f} %")
    return out


# ---------------------------------------------------------------- running the deck


def run_deck(deck=DECK, out_dir=ROOT / "build" / "noise"):
    """Run the .noise deck in its own folder (its includes are relative to it); move its record
    and log to out_dir. Refuses a run that failed, or that used KLU (which breaks .noise)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    rec = deck.parent / SPECTRA
    rec.unlink(missing_ok=True)
    log = out_dir / (deck.stem + ".log")
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=fh,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise NoiseError(f"ngspice exited {done.returncode}; see {log}")
    for bad in ("Error", "error:", "aborted", "singular"):
        if bad in text:
            raise NoiseError(f"ngspice reported '{bad}'; see {log}")
    if "Using SPARSE" not in text or "Using KLU" in text:
        raise NoiseError(f"the run did not use the sparse solver (KLU breaks .noise); see {log}")
    if not rec.is_file():
        raise NoiseError(f"the deck wrote no {SPECTRA}; see {log}")
    dst = out_dir / SPECTRA
    rec.replace(dst)
    return dst, text


def op_figures(text):
    """`name = value` lines that the deck prints at its operating point."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", action="store_true", help="run benches/dac_noise.sp first")
    ap.add_argument("--spectra", default=str(ROOT / "build" / "noise" / SPECTRA))
    ap.add_argument("--ki", type=float, default=K_I, help="K_I, Hz/A")
    a = ap.parse_args(argv)
    path = Path(a.spectra)
    if a.run:
        path, text = run_deck()
        for k, v in op_figures(text).items():
            print(f"{k} = {v:.6g}")
    f, cols = read_spectra(path)
    s = shares(f, cols)
    ps = {k: jitter_s(f, v, k_i=a.ki) * 1e12 for k, v in s.items() if np.any(v > 0)}
    if "bias" not in ps or "dac" not in ps:
        raise NoiseError("the record holds no bias or no DAC generators")
    zeta = loop_zeta(LOOP_PEAK_DB)
    print(f"k_i_mhz_per_ua = {a.ki / 1e12:.4g}")
    print(f"loop_zeta = {zeta:.4g}")
    print(f"loop_fn_mhz = {loop_fn(LOOP_BW, zeta) / 1e6:.4g}")
    for k in ("bias", "dac", "bench"):
        if k in ps:
            print(f"{k}_ps = {ps[k]:.4g}")
    print(f"bias_node_ps = {ps['bias']:.4g}")
    print(f"dac_bias_ps = {math.sqrt(ps['bias'] ** 2 + ps['dac'] ** 2):.4g}")
    for fp in (1e4, 1e5, 1e6, 1e7):
        k = int(np.argmin(np.abs(f - fp)))
        print(f"s_i_pa_rthz_{fp:.0e}".replace("+0", "").replace("+", "")
              + f" = bias {math.sqrt(s['bias'][k]) * 1e12:.4g} dac {math.sqrt(s['dac'][k]) * 1e12:.4g}"
              f" (at {f[k]:.4g} Hz)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, ValueError) as e:
        print(f"noise: {e}", file=sys.stderr)
        sys.exit(1)

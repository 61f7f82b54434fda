"""Known-answer tests of model/noise.py: white frequency noise through the type-II loop has a closed
form, tight enough to catch a factor of 2; a missing, empty or garbled .noise record must raise."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import noise  # noqa: E402


def white_jitter(s_i, k_i, f0, zeta, fn):
    """Closed form over 0..inf: integral of S_f / f^2 |1 - H|^2 df = pi S_f / (4 zeta f_n)."""
    return math.sqrt(math.pi * k_i**2 * s_i / (4 * zeta * fn)) / (2 * math.pi * f0)


def test_loop_has_the_asked_bandwidth_and_peaking():
    zeta = noise.loop_zeta(1.1)
    fn = noise.loop_fn(1.45e6, zeta)
    f = np.logspace(3, 9, 60001)
    h2 = np.abs(noise.h_closed(f, fn, zeta)) ** 2
    assert 10 * math.log10(h2.max()) == pytest.approx(1.1, abs=0.01)
    assert f[np.nonzero(h2 >= 0.5)[0][-1]] == pytest.approx(1.45e6, rel=1e-3)
    # the oscillator's transfer is the complement: small in band, 1 far above
    assert noise.vco_transfer(1e4, fn, zeta) < 1e-6
    assert noise.vco_transfer(1e9, fn, zeta) == pytest.approx(1, rel=1e-4)


@pytest.mark.parametrize("s_i", [1e-22, 4e-22])
def test_white_current_noise_gives_the_closed_form(s_i):
    """1 Hz - 1 THz holds the whole integral: within 0.5 %, so a factor of 2 (or sqrt 2) fails."""
    k_i, f0 = 1.25e12, 600e6
    f = np.logspace(0, 12, 241)
    got = noise.jitter_s(f, np.full_like(f, s_i), k_i=k_i, f0=f0, f_lo=1.0, f_hi=1e12)
    zeta = noise.loop_zeta(noise.LOOP_PEAK_DB)
    want = white_jitter(s_i, k_i, f0, zeta, noise.loop_fn(noise.LOOP_BW, zeta))
    assert got == pytest.approx(want, rel=5e-3)


def test_white_noise_in_the_jitter_band():
    """10 kHz - 25 MHz: the closed form less the tail above 25 MHz, where |1 - H| is 1."""
    s_i, k_i = 1e-22, 1.25e12
    f = np.logspace(3, 8, 101)
    got = noise.jitter_s(f, np.full_like(f, s_i), k_i=k_i)
    zeta = noise.loop_zeta(noise.LOOP_PEAK_DB)
    full = white_jitter(s_i, k_i, noise.F0, zeta, noise.loop_fn(noise.LOOP_BW, zeta))
    tail = k_i**2 * s_i / noise.F_HI
    want = math.sqrt(full**2 - tail / (2 * math.pi * noise.F0) ** 2)
    assert got == pytest.approx(want, rel=5e-3)
    # 3.7 ps for 10 pA/rtHz at 1.25 MHz/uA, by hand: pi 156 Hz^2/Hz / (4 1.085 554 kHz) = 2.0e-4 rad^2
    assert 3.5e-12 < got < 3.9e-12


def test_a_power_law_spectrum_is_read_between_points():
    """1/f^2 current noise on a coarse grid against the same on a fine grid."""
    f_coarse, f_fine = np.logspace(3, 8, 21), np.logspace(3, 8, 2001)
    a = noise.jitter_s(f_coarse, 1e-12 / f_coarse**2)
    b = noise.jitter_s(f_fine, 1e-12 / f_fine**2)
    assert a == pytest.approx(b, rel=1e-3)


def test_spectrum_must_span_the_band():
    f = np.logspace(5, 8, 31)
    with pytest.raises(noise.NoiseError):
        noise.jitter_s(f, np.full_like(f, 1e-22))


@pytest.mark.parametrize("bad", ["nan", "negative", "zero", "unsorted", "short"])
def test_garbled_spectrum_raises(bad):
    f = np.logspace(3, 8, 51)
    s = np.full_like(f, 1e-22)
    if bad == "nan":
        s[7] = np.nan
    elif bad == "negative":
        s[7] = -1e-22
    elif bad == "zero":
        s[:] = 0
    elif bad == "unsorted":
        f[[3, 4]] = f[[4, 3]]
    else:
        f, s = f[:1], s[:1]
    with pytest.raises(noise.NoiseError):
        noise.jitter_s(f, s)


# ---------------------------------------------------------------- the record


def write_record(path, f, cols):
    names = ["frequency"] + list(cols)
    rows = [" ".join(names)]
    for k, fk in enumerate(f):
        rows.append(" ".join(f"{v:.8e}" for v in [fk] + [cols[n][k] for n in cols]))
    path.write_text("\n".join(rows) + "\n")


def record(f):
    """ngspice's naming: MOSFETs onoise.<dev> with parts .id, .1overf; resistors onoise_<dev>
    with parts _thermal. Bias 3 and 4 pA (5 pA), DAC 12 pA, bench 1 pA: white."""
    one = np.ones_like(f)
    cols = {}
    for dev, a in [("m.xb.xm1.msky130_fd_pr__nfet_01v8", 3e-12), ("m.xd.xmb.msky130_fd_pr__pfet_01v8", 12e-12),
                   ("m.xbhi.x1.msky130_fd_pr__nfet_01v8", 1e-12)]:
        cols["onoise." + dev] = a * one
        cols["onoise." + dev + ".id"] = a * 0.8 * one
        cols["onoise." + dev + ".1overf"] = a * 0.6 * one
    cols["onoise_r.xb.xrf.x0.rbody"] = 4e-12 * one
    cols["onoise_r.xb.xrf.x0.rbody_thermal"] = 4e-12 * one
    cols["inoise_spectrum"] = one
    cols["onoise_spectrum"] = math.sqrt(9 + 144 + 1 + 16) * 1e-12 * one
    return cols


def test_record_splits_into_bias_dac_and_bench(tmp_path):
    f = np.logspace(3, 8, 11)
    write_record(tmp_path / "r.txt", f, record(f))
    g, cols = noise.read_spectra(tmp_path / "r.txt")
    assert np.allclose(g, f)
    devs = noise.device_totals(cols)
    assert sorted(devs) == sorted(["m.xb.xm1.msky130_fd_pr__nfet_01v8", "m.xd.xmb.msky130_fd_pr__pfet_01v8",
                                   "m.xbhi.x1.msky130_fd_pr__nfet_01v8", "r.xb.xrf.x0.rbody"])
    s = noise.shares(g, cols)
    assert np.allclose(s["bias"], 25e-24) and np.allclose(s["dac"], 144e-24) and np.allclose(s["bench"], 1e-24)
    # the DAC share is 12/5 of the bias share in jitter, as in amplitude
    assert noise.jitter_s(g, s["dac"]) / noise.jitter_s(g, s["bias"]) == pytest.approx(12 / 5, rel=1e-6)


def test_main_prints_the_figures(tmp_path, capsys):
    f = np.logspace(3, 8, 11)
    write_record(tmp_path / "r.txt", f, record(f))
    assert noise.main(["--spectra", str(tmp_path / "r.txt")]) == 0
    out = dict(ln.split(" = ", 1) for ln in capsys.readouterr().out.splitlines())
    bias, dac = float(out["bias_node_ps"]), float(out["dac_bias_ps"])
    assert dac == pytest.approx(bias * 13 / 5, rel=2e-3)  # sqrt(25 + 144) / 5


def test_missing_record_raises(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectra(tmp_path / "none.txt")


@pytest.mark.parametrize("bad", ["empty", "no_total", "text", "width", "no_devices", "sum", "nan_device"])
def test_garbled_record_raises(tmp_path, bad):
    f = np.logspace(3, 8, 11)
    cols = record(f)
    p = tmp_path / "r.txt"
    if bad == "empty":
        p.write_text("")
    elif bad == "no_total":
        del cols["onoise_spectrum"]
        write_record(p, f, cols)
    elif bad == "text":
        write_record(p, f, cols)
        p.write_text(p.read_text().replace("e-12", "e-1x", 1))
    elif bad == "width":
        write_record(p, f, cols)
        lines = p.read_text().splitlines()
        lines[3] = " ".join(lines[3].split()[:-1])
        p.write_text("\n".join(lines) + "\n")
    elif bad == "no_devices":
        write_record(p, f, {"inoise_spectrum": cols["inoise_spectrum"], "onoise_spectrum": cols["onoise_spectrum"]})
    elif bad == "sum":
        cols["onoise_spectrum"] = 2 * cols["onoise_spectrum"]
        write_record(p, f, cols)
    else:  # a device whose noise power was negative: ngspice writes its amplitude as nan
        cols["onoise.m.xd.xmb.msky130_fd_pr__pfet_01v8"][4] = np.nan
        write_record(p, f, cols)
    with pytest.raises(noise.NoiseError):
        g, c = noise.read_spectra(p)
        noise.shares(g, c)

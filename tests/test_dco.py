"""Tests of the dco tuning bench's parsing and figures (model/dco.py) on made-up tables."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import dco  # noqa: E402


def table(f0=150e6, k=130e3, step=160, special=None):
    """Linear made-up curves: f(b, fine) = f0 + k (b step + fine); special = {b: step into b+1}."""
    special = special or {}
    out, base = {}, f0
    for b in range(64):
        for fine in (0, 64, 128, 192, 255):
            out[(b, fine)] = base + k * fine
        base += k * special.get(b, step)
    return out


def test_known_answer_uniform():
    r = dco.figures(table())
    assert r["fmin_mhz"] == pytest.approx(150.0)
    assert r["fmax_mhz"] == pytest.approx((150e6 + 130e3 * (63 * 160 + 255)) / 1e6)
    assert r["overlap_pct"] == pytest.approx((255 - 160) / 255 * 100)   # 37.25 %
    assert r["coarse_step_min_lsb"] == pytest.approx(160)
    assert r["coarse_step_max_lsb"] == pytest.approx(160)
    assert r["k_hz_per_lsb"] == pytest.approx(130e3)
    # 600 MHz = 150 MHz + 130 kHz x 3461.5: band 20 (3200..3455) ends short, band 21 holds it
    # at fine 101.5, band 20 not at all (3455 < 3461.5)
    assert r["band_600"] == 21


def test_k_is_not_off_by_a_factor():
    r = dco.figures(table(k=260e3))
    assert r["k_hz_per_lsb"] == pytest.approx(260e3)
    assert r["coarse_step_min_lsb"] == pytest.approx(160)


@pytest.mark.parametrize("bad_band", [3, 50])
def test_least_overlap_and_largest_step_found_in_either_place(bad_band):
    r = dco.figures(table(special={bad_band: 205, 60 - bad_band: 150}))
    assert r["overlap_pct"] == pytest.approx((255 - 205) / 255 * 100)   # 19.6 %
    assert r["coarse_step_max_lsb"] == pytest.approx(205)
    assert r["coarse_step_min_lsb"] == pytest.approx(150)


def test_missing_point_fails():
    t = table()
    del t[(63, 255)]
    with pytest.raises(dco.DcoError):
        dco.figures(t)


def test_non_monotonic_fine_fails():
    t = table()
    t[(10, 255)] = t[(10, 0)] - 1e6          # a swapped edge or sign
    with pytest.raises(dco.DcoError):
        dco.figures(t)


def test_band_going_backwards_fails():
    t = table()
    for fine in (0, 64, 128, 192, 255):
        t[(30, fine)] = t[(29, fine)] - 5e6
    with pytest.raises(dco.DcoError):
        dco.figures(t)


def test_600_outside_range_fails():
    with pytest.raises(dco.DcoError):
        dco.figures(table(f0=700e6))


def _log(windows, fs, drop=None, fail=None):
    lines = ["Circuit: * bamtune dco tuning bench", ""]
    for (b, fine, _, tm, _), f in zip(windows, fs):
        n = dco.name_of(b, fine)
        if n == drop:
            continue
        ta = tm + 0.1e-9
        lines.append(f"ta_{n}              =  {ta:.6e}")
        lines.append(f"tb_{n}              =  {ta + 1 / f:.6e}")
        lines.append(f"f_{n}               =  {f:.6e}")
    if fail:
        lines.append(f" .meas tran {fail} when v(ls0)=0.9 rise=2 td=1e-9 failed!")
    return "\n".join(lines) + "\n"


def small_windows():
    return [(0, 0, 0.0, 4e-9, 20e-9), (0, 255, 20e-9, 21.2e-9, 35e-9)]


def test_parse_known_answer():
    w = small_windows()
    got = dco.parse_log(_log(w, [150e6, 180e6]), w)
    assert got[(0, 0)] == pytest.approx(150e6, rel=1e-6)
    assert got[(0, 255)] == pytest.approx(180e6, rel=1e-5)


def test_parse_missing_measure_fails():
    w = small_windows()
    with pytest.raises(dco.DcoError):
        dco.parse_log(_log(w, [150e6, 180e6], drop="b00_f255"), w)


def test_parse_failed_measure_fails():
    w = small_windows()
    with pytest.raises(dco.DcoError):
        dco.parse_log(_log(w, [150e6, 180e6], fail="tb_b00_f255"), w)


def test_parse_real_log_rounding_passes():
    # lines as ngspice printed them (6 digits): f from unrounded edges, 7.7 ps off the rounded ones
    w = [(31, 255, 1.0650e-06, 1.0662e-06, 1.0700e-06)]
    text = ("ta_b31_f255         =   1.06700e-06\ntb_b31_f255         =   1.06861e-06\n"
            "f_b31_f255          =  6.24099e+08\n")
    assert dco.parse_log(text, w)[(31, 255)] == pytest.approx(624.099e6)
    # the first edge interpolated 6 ps before td is accepted, 60 ps is not
    w = [(20, 128, 8.66e-07, 8.73e-07, 8.808e-07)]
    ok = "ta_b20_f128 = 8.72994e-07\ntb_b20_f128 = 8.76938e-07\nf_b20_f128 = 2.53564e+08\n"
    assert dco.parse_log(ok, w)[(20, 128)] == pytest.approx(253.564e6)
    with pytest.raises(dco.DcoError):
        dco.parse_log(ok.replace("8.72994e-07", "8.72940e-07").replace("2.53564e+08", "2.50144e+08"), w)


def test_parse_edge_outside_window_fails():
    w = small_windows()
    with pytest.raises(dco.DcoError):          # 60 MHz: the second edge falls past 20 ns
        dco.parse_log(_log(w, [60e6, 180e6]), w)


def test_parse_frequency_not_matching_edges_fails():
    w = small_windows()
    text = _log(w, [150e6, 180e6]).replace("f_b00_f255               =  1.800000e+08",
                                            "f_b00_f255               =  3.600000e+08")
    assert "3.600000e+08" in text
    with pytest.raises(dco.DcoError):
        dco.parse_log(text, w)


def test_parse_error_line_and_garbage_fail():
    w = small_windows()
    with pytest.raises(dco.DcoError):
        dco.parse_log("Error: no such vector ls0\n" + _log(w, [150e6, 180e6]), w)
    with pytest.raises(dco.DcoError):
        dco.parse_log("", w)
    with pytest.raises(dco.DcoError):
        dco.parse_log("ta_b00_f000 = banana\n", w)


def test_bench_body_is_current():
    assert dco.BENCH.read_text() == dco.write_body(), "run python3 model/dco.py --write-bench"


def test_schedule_covers_every_band_end_in_order():
    w = dco.schedule()
    codes = [(b, f) for b, f, *_ in w]
    for b in range(64):
        assert (b, 0) in codes and (b, 255) in codes
    assert all(t0 < tm < t1 for _, _, t0, tm, t1 in w)
    assert all(a[4] == pytest.approx(b[2]) for a, b in zip(w, w[1:]))


def dac_table(unit=0.08e-6, coarse=160, special=None):
    special = special or {}
    cur, base = {}, 480 * unit
    for b in range(64):
        fines = range(256) if b == 20 else (0, 255)
        for f in fines:
            cur[(b, f)] = base + f * unit
        base += special.get(b, coarse) * unit
    return cur


def test_dac_known_answer():
    r = dco.dac_figures(dac_table())
    assert r["lsb_ua"] == pytest.approx(0.08)
    assert r["coarse_lsb_min"] == pytest.approx(160)
    assert r["coarse_lsb_max"] == pytest.approx(160)
    assert r["dnl_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert r["nonmono_coarse"] == 0 and r["nonmono_fine"] == 0


@pytest.mark.parametrize("b", [2, 60])
def test_dac_worst_coarse_step_either_place(b):
    r = dco.dac_figures(dac_table(special={b: 150, 62 - b: 170}))
    assert r["coarse_lsb_min"] == pytest.approx(150)
    assert r["coarse_lsb_max"] == pytest.approx(170)


def test_dac_fine_dnl_and_non_monotonic():
    c = dac_table()
    c[(20, 128)] = c[(20, 127)] - 0.5 * 0.08e-6     # the MSB step goes backwards by half an LSB
    for f in range(129, 256):
        c[(20, f)] = c[(20, 128)] + (f - 128) * 0.08e-6
    c[(20, 255)] = c[(20, 0)] + 255 * 0.08e-6 - 1.5 * 0.08e-6
    r = dco.dac_figures(c)
    assert r["nonmono_fine"] == 1
    assert r["dnl_max_lsb"] > 1.4


def test_dac_missing_point_and_bad_log_fail():
    c = dac_table()
    del c[(20, 77)]
    with pytest.raises(dco.DcoError):
        dco.dac_figures(c)
    with pytest.raises(dco.DcoError):
        dco.parse_dac_log("")
    with pytest.raises(dco.DcoError):
        dco.parse_dac_log(" .meas tran i_b00_f000 avg i(vld) failed!\n")


def test_dac_log_parse():
    got = dco.parse_dac_log("i_b03_f255          =  1.250000e-04 from=  1e-08 to=  2e-08\n"
                            "i_b20_f000_r        = -3.0e-05 from=  1e-08 to=  2e-08\n")
    assert got[(3, 255)] == pytest.approx(1.25e-4)
    assert got[(20, 0)] == pytest.approx(-3.0e-5)


def test_dac_boundary_steps_reported():
    r = dco.dac_figures(dac_table(special={23: 171, 47: 152}))
    assert r["boundary_lsb_max"] == pytest.approx(171)
    assert r["boundary_lsb_min"] == pytest.approx(152)
    r = dco.dac_figures(dac_table(special={12: 171}))          # 12 -> 13: not a boundary
    assert r["boundary_lsb_max"] == pytest.approx(160)
    assert r["coarse_lsb_max"] == pytest.approx(171)


# ---------------------------------------------------------------- the segmented code (R3)

PORTS = {
    "dac": "vdd vss vbp u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 "
           "fine7 vring",
    "dco": "vdd vss en u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 "
           "fine7 ls0 ls1 ls2 ls3 ls4 ls5 ls6 ls7 ls8 ls9 ls10 ls11",
    "bamtune_analog": "vdd vss en fref u0 u1 u2 u3 u4 u5 u6 cb0 cb1 cb2 fine0 fine1 fine2 fine3 "
                      "fine4 fine5 fine6 fine7 cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 pl0 pl1 pl2 pl3 pl4 "
                      "pl5 pl6 pl7 pl8 pl9 pl10 pl11 tcheck clk_adc",
}


@pytest.mark.parametrize("cell", sorted(PORTS))
def test_cell_ports(cell):
    text = (dco.ROOT / "analog" / f"{cell}.sp").read_text()
    heads = [ln.split() for ln in text.splitlines() if ln.lower().startswith(".subckt")]
    ports = [h[2:] for h in heads if h[1] == cell]
    assert ports == [PORTS[cell].split()]


def test_code_bits_map_bands():
    assert dco.code_lines() == PORTS["dac"].split()[3:-1]
    for b in range(64):
        bits = dco.code_bits(b, 0)
        u = [bits[f"u{k}"] for k in range(7)]
        assert u == sorted(u, reverse=True)                 # thermometer: u0 first
        assert sum(u) == b >> 3
        assert sum(bits[f"cb{k}"] << k for k in range(3)) == b & 7
        assert 8 * sum(u) + (b & 7) == b
    assert all(v == 0 for v in dco.code_bits(0, 0).values())
    assert all(v == 1 for v in dco.code_bits(63, 255).values())
    bits = dco.code_bits(8, 5)
    assert (bits["u0"], bits["u1"], bits["cb0"], bits["cb1"], bits["cb2"]) == (1, 0, 0, 0, 0)
    assert (bits["fine0"], bits["fine1"], bits["fine2"]) == (1, 0, 1)
    with pytest.raises(dco.DcoError):
        dco.code_bits(64, 0)


def test_bench_body_has_18_code_buffers_and_dco_level_kick():
    body = dco.write_body()
    xdut = [ln for ln in body.splitlines() if ln.startswith("Xdut ")]
    assert xdut == ["Xdut " + PORTS["dco"] + " dco"]
    bufs = [ln for ln in body.splitlines() if ln.startswith("Xb") and "sky130_fd_sc_hd__buf_2" in ln]
    assert len(bufs) == 18 + 1                                   # the code lines and en
    ics = [ln for ln in body.splitlines() if ln.lower().startswith(".ic")]
    assert ics == [".ic v(xdut.p0)=0"]                          # the dco's own net, not xring's port


def test_ignored_ic_fails_the_log():
    w = small_windows()
    good = _log(w, [150e6, 180e6])
    assert dco.parse_log("Warning: redefinition of .subckt bias, ignored\n" + good, w)
    for warn in ("Warning : IC on non-existent node - xdut.xring.p0, ignored",
                 "Warning: IC on non-existent node - xdut.xdco.xring.p0, ignored",
                 "Warning: .ic v(xdut.q0) ignored"):
        with pytest.raises(dco.DcoError):
            dco.parse_log(warn + "\n" + good, w)
    with pytest.raises(dco.DcoError):
        dco.parse_dac_log("Warning : IC on non-existent node - xd.x, ignored\n"
                          "i_b03_f255          =  1.250000e-04\n")

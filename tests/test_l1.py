"""Tests of model/l1_sweep.py: the decode and the jump check on made-up records."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import l1_sweep as l1  # noqa: E402

VDD = 1.8
FPH = 600e6


def ideal_bits(f, n_before):
    """Bits a perfect detector gives with ls0 at phase f at fref rising, n_before ls0 rises before."""
    tcheck = 1 if f < 0.5 else 0
    cnt = (n_before + 2) % 64
    pl = [1 if ((f - k / 12.0) % 1.0) < 0.5 else 0 for k in range(12)]
    return [tcheck] + [(cnt >> k) & 1 for k in range(6)] + pl


def printout(bit_rows, ffr=50e6, fph=FPH, extra=""):
    """An ngspice printout as benches/l1_sweep.sp writes it, from rows of bits."""
    lines = []
    for n, bits in enumerate(bit_rows):
        volts = " ".join(("1.8" if b else "0.001") for b in bits)
        lines.append(f"l1rec {n} {n * 20e-9 + 1e-9:.6E} {n * 20e-9:.6E} {volts}")
    lines += [f"l1_vdd = {VDD}", f"l1_fph = {fph}", f"l1_ffr = {ffr}", extra, "l1done"]
    return "\n".join(lines)


def sweep_rows(f0, df, ncyc, fcw=12, n0=100):
    """Ideal records for ls0's phase walking from f0 by df a reference cycle."""
    rows = []
    total = n0 + f0
    for _ in range(ncyc):
        f = total % 1.0
        rows.append(ideal_bits(f, int(total // 1.0)))
        total += fcw + df
    return rows


# ---------------------------------------------------------------- decode: known answers
def test_decode_first_half():
    # f = 0.30: ls1..ls3 high, ls4, ls5 low: m = 3; 10 rises before: cnt = 12
    t, cnt, m, phi = l1.decode(ideal_bits(0.30, 10))
    assert (t, cnt, m) == (1, 12, 3)
    assert phi == pytest.approx(12 * 10 + 3 + 0.5)


def test_decode_second_half():
    # f = 0.80: tcheck 0, ls7..ls9 high, ls10, ls11 low: m = 6 + 3 = 9
    t, cnt, m, phi = l1.decode(ideal_bits(0.80, 10))
    assert (t, m) == (0, 9)
    assert phi == pytest.approx(12 * 10 + 9.5)


def test_decode_every_code():
    for code in range(12):
        f = (code + 0.5) / 12
        _, _, m, _ = l1.decode(ideal_bits(f, 5))
        assert m == code


def test_decode_wraps_modulo_768():
    # cnt = 1 (N = 63): 12 (1 - 2) + m + 1/2 wraps to 768 - 12 + 0.5 + m
    _, cnt, m, phi = l1.decode(ideal_bits(0.02, 63))
    assert cnt == 1 and m == 0
    assert phi == pytest.approx(768 - 12 + 0.5)


def test_decode_uses_only_the_named_half():
    # tcheck = 1 names pl[5:1]; garbage in pl[11:7] and pl0, pl6 must not count
    bits = ideal_bits(0.30, 10)
    for k in (0, 6, 7, 8, 9, 10, 11):
        bits[7 + k] = 1
    assert l1.decode(bits)[2] == 3


# ---------------------------------------------------------------- jump check
def test_ideal_sweep_across_rise_passes():
    rows = sweep_rows(0.95, 2e-12 * FPH, 60)     # 2 ps a cycle across the ls0 rise
    res = l1.analyse(printout(rows, ffr=1 / (20e-9 + 2e-12)), warmup=0)
    assert res["expected"] == pytest.approx(144.0144, abs=1e-3)
    assert res["max_jump"] < 1.0
    assert res["cycles"] == 59


def test_ideal_sweep_across_fall_passes():
    rows = sweep_rows(0.45, 2e-12 * FPH, 60)
    res = l1.analyse(printout(rows, ffr=1 / (20e-9 + 2e-12)), warmup=0)
    assert res["max_jump"] < 1.0


def test_count_off_by_one_is_a_12_step_jump():
    rows = sweep_rows(0.985, 2e-12 * FPH, 20)
    # cycle 10 miscounts by one: the L1 failure
    b = rows[10]
    cnt = sum(x << k for k, x in enumerate(b[1:7]))
    cnt = (cnt + 1) % 64
    b[1:7] = [(cnt >> k) & 1 for k in range(6)]
    res = l1.analyse(printout(rows, ffr=1 / (20e-9 + 2e-12)), warmup=0)
    assert res["max_jump"] == pytest.approx(12, abs=0.05)


def test_wrong_half_is_caught():
    rows = sweep_rows(0.985, 2e-12 * FPH, 20)
    rows[12][0] ^= 1          # tcheck flipped, count and phases left alone
    res = l1.analyse(printout(rows, ffr=1 / (20e-9 + 2e-12)), warmup=0)
    assert res["max_jump"] > 5


def test_factor_of_two_in_fcw_is_caught():
    # records advance by FCW 12 while the deck says 1.2 GHz (FCW 24), and the reverse
    rows = sweep_rows(0.95, 0.01, 12, fcw=12)
    assert l1.analyse(printout(rows, fph=1.2e9), warmup=0)["max_jump"] > 100
    rows = sweep_rows(0.95, 0.01, 12, fcw=24)
    assert l1.analyse(printout(rows, fph=600e6), warmup=0)["max_jump"] > 100


def test_backward_sweep_sign_is_caught():
    # a phase moving the wrong way: records reversed give dPhi = -144
    rows = list(reversed(sweep_rows(0.985, 2e-12 * FPH, 20)))
    res = l1.analyse(printout(rows, ffr=1 / (20e-9 + 2e-12)), warmup=0)
    assert res["max_jump"] > 100


def test_worst_is_found_in_both_orders():
    big, small = 2.0, 0.5
    for order in ((big, small), (small, big)):
        phis = [10.0]
        for e in order:
            phis.append(phis[-1] + 144 + e)
        errs = l1.jumps(phis, 144.0)
        assert max(abs(e) for e in errs) == pytest.approx(2.0)
    errs = l1.jumps([10.0, 10.0 + 144 - 3, 10.0 + 288 - 3 + 1], 144.0)
    assert errs == pytest.approx([-3.0, 1.0])


def test_jump_wraps_modulo_768():
    errs = l1.jumps([700.5, (700.5 + 144) % 768], 144.0)
    assert errs == pytest.approx([0.0])


# ---------------------------------------------------------------- bad inputs must fail
def test_garbled_level_fails():
    rows = sweep_rows(0.95, 2e-12 * FPH, 10)
    text = printout(rows).replace("l1rec 4 ", "l1rec 4 ", 1)
    lines = text.splitlines()
    parts = lines[4].split()
    parts[10] = "0.9"                  # a mid-rail cnt bit
    lines[4] = " ".join(parts)
    with pytest.raises(l1.L1Error):
        l1.analyse("\n".join(lines), warmup=0)


def test_short_record_fails():
    rows = sweep_rows(0.95, 2e-12 * FPH, 10)
    lines = printout(rows).splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    with pytest.raises(l1.L1Error):
        l1.analyse("\n".join(lines), warmup=0)


def test_unreadable_record_fails():
    rows = sweep_rows(0.95, 2e-12 * FPH, 10)
    lines = printout(rows).splitlines()
    lines[3] = lines[3].replace("1.8", "x.8", 1)
    with pytest.raises(l1.L1Error):
        l1.analyse("\n".join(lines), warmup=0)


def test_missing_record_fails():
    rows = sweep_rows(0.95, 2e-12 * FPH, 10)
    lines = [ln for ln in printout(rows).splitlines() if not ln.startswith("l1rec 5 ")]
    with pytest.raises(l1.L1Error):
        l1.analyse("\n".join(lines), warmup=0)


def test_unfinished_run_fails():
    rows = sweep_rows(0.95, 2e-12 * FPH, 10)
    text = printout(rows).replace("l1done", "")
    with pytest.raises(l1.L1Error):
        l1.analyse(text, warmup=0)


def test_empty_printout_fails():
    with pytest.raises(l1.L1Error):
        l1.analyse("", warmup=0)


def test_missing_constant_fails():
    rows = sweep_rows(0.95, 2e-12 * FPH, 10)
    text = printout(rows).replace("l1_ffr", "l1_xxx")
    with pytest.raises(l1.L1Error):
        l1.analyse(text, warmup=0)


def test_sweep_that_misses_the_edge_fails():
    rows = sweep_rows(0.20, 2e-12 * FPH, 20)       # stays inside the first half
    with pytest.raises(l1.L1Error):
        l1.analyse(printout(rows), warmup=0)


def test_main_exit_codes(tmp_path):
    good = tmp_path / "good.log"
    good.write_text(printout(sweep_rows(0.985, 2e-12 * FPH, 30), ffr=1 / (20e-9 + 2e-12)))
    assert l1.main(["--from-log", str(good)]) == 0
    rows = sweep_rows(0.985, 2e-12 * FPH, 30)
    rows[15][0] ^= 1
    bad = tmp_path / "bad.log"
    bad.write_text(printout(rows, ffr=1 / (20e-9 + 2e-12)))
    assert l1.main(["--from-log", str(bad)]) == 1
    broken = tmp_path / "broken.log"
    broken.write_text("l1rec 0 1e-9\n")
    assert l1.main(["--from-log", str(broken)]) == 2
    assert l1.main(["--from-log", str(tmp_path / "absent.log")]) == 2


def test_make_deck_sets_corner_and_edge():
    with open(l1.DECK) as fh:
        text = fh.read()
    deck = l1.make_deck(text, "ff", 1, fph="1.5e9", ncyc="40", tofs="150p")
    assert ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff" in deck
    assert ".param vdd=1.89" in deck and ".temp -40" in deck
    assert "edge=1" in deck and "fph=1.5e9" in deck and "ncyc=40" in deck and "tofs=150p" in deck
    with pytest.raises(l1.L1Error):
        l1.make_deck("* empty deck\n.end\n", "tt", 0)

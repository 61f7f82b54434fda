"""The estimator bench (tb/run_estimator.py): its case reader, its reader of the Icarus output,
its judge and figures on known answers, planted worst cases in both orders, garbled or missing
input that must fail, the whole bench on the design, and a planted slip in a copy of rtl/ that it
must catch."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))
import run_estimator as est  # noqa: E402
from model import fit  # noqa: E402

MEASURED = ROOT / "tests" / "cases" / "estimator" / "measured_tt_m40.txt"
# a curve with known words: NF = (116 x + 110540)/(x + 36815), the behavioural ring
RING = (116 * 256, 110540 * 256, 36815 * 256)


# ---- cases ----------------------------------------------------------------------------------
def test_measured_case_reads_and_names_its_run():
    title, otw, y = est.read_measured(MEASURED)
    assert title == "tt -40 C"
    assert otw[0] == 160 * 16 + 128 and len(otw) == 8
    assert y[0] == 24213 and y[0] / 4096 == pytest.approx(5.911458, abs=2e-4)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("clean-clone CI run of commit cd00ef5", "some run"),           # header
    lambda t: t.replace("2688 2.829950e+08", "2689 2.829950e+08"),                    # code != 160 b + 128
    lambda t: t.replace(" 24213\n", " 24313\n"),                                      # y412 != 4096 nf
    lambda t: t.replace(" 24213\n", " x\n"),                                          # garbled
    lambda t: "\n".join(t.splitlines()[:8]) + "\n",                                   # only 3 points
])
def test_measured_case_garbled_fails(tmp_path, edit):
    bad = tmp_path / "measured_bad.txt"
    bad.write_text(edit(MEASURED.read_text()))
    with pytest.raises(est.BenchError):
        est.read_measured(bad)


def test_a_missing_measured_curve_fails(tmp_path):
    for path in sorted(MEASURED.parent.glob("measured_*.txt"))[:5]:
        shutil.copy(path, tmp_path)
    with pytest.raises(est.BenchError):
        est.build_cases(tmp_path)


def test_cases_cover_what_the_bench_promises():
    cases = est.build_cases()
    fitted = [c for c in cases if c.must_fit is True]
    failing = [c for c in cases if c.must_fit is False]
    either = [c for c in cases if c.must_fit is None]
    assert len(either) == 2 + est.RING_DRAWS + est.RANDOM_DRAWS
    # the random draws reach both verdicts
    assert {c.ref is None for c in either} == {True, False}
    assert sum(c.name.startswith("measured") and "more noise" not in c.name for c in fitted) == 12
    assert all(len(c.otw) >= 5 for c in fitted)
    # every reason of a fail is reached by the cases that must fail
    assert {c.ref_why for c in failing} == {fit.WHY_POINTS, fit.WHY_SINGULAR, fit.WHY_REGISTER,
                                            fit.WHY_SLOPE, fit.WHY_POLE, fit.WHY_RESIDUAL}
    assert all(c.ref is not None for c in fitted)
    # every fitted case is estimated for all twenty control-word changes at k_T = 1
    for c in fitted:
        pairs = {(f, fo) for f, fo, _ in c.ests}
        assert len(pairs) == 20, c.name


# ---- the reference of the estimate ------------------------------------------------------------
def test_tcpc_reference_known_words():
    # the ring's 500 MHz word is 2430.283 and its 550 MHz word 2804.048 (tb/dco_model.sv). A lock
    # on 2430 runs 0.283 LSB low, so k_T = 10/NF(2430) and the 550 MHz word moves by about
    # -0.283 (11/10) K(500)/K(550) = -0.318 LSB; a lock on 2804 moves the 500 MHz word by -0.043.
    failed, word, raw = est.tcpc_reference(RING, 11, 10, 2430)
    assert not failed and raw == pytest.approx(2804.048 - 0.318, abs=0.01) and word == raw
    failed, word, raw = est.tcpc_reference(RING, 10, 11, 2804)
    assert not failed and raw == pytest.approx(2430.283 - 0.043, abs=0.01)
    assert est.tcpc_reference(None, 11, 10, 2430) == (True, 2430, 2430)


def test_tcpc_reference_clamps_and_fails_as_tcpc_does():
    failed, word, raw = est.tcpc_reference(RING, 12, 8, 9000)     # hot ring: far past the top code
    assert not failed and word == est.OTW_MAX and raw > est.OTW_MAX
    a8, b8, _ = RING
    assert est.tcpc_reference((a8, b8, 100 * 256), 11, 10, 2430)[0]   # slope a d - b <= 0
    assert est.tcpc_reference((12 * 256, 110 * 256, 10 * 256), 12, 8, 3000)[0]   # NF_EST beyond a


# ---- the reader of the bench's output ---------------------------------------------------------
GOOD = ("FIT 0 0 0 1 2 3 100 1 2 3\nEST 0 11 10 2430 2804 0 1\nFIT 1 1 2 0 0 0 50 0 0 0\n"
        "EST 1 10 12 3000 3000 1 0\nEND 2\n")


def test_parse_output_known_answer():
    fits, ests, proto = est.parse_output(GOOD, 2)
    assert fits == {0: (0, 0, 1, 2, 3, 100, 1, 2, 3), 1: (1, 2, 0, 0, 0, 50, 0, 0, 0)}
    assert ests == {0: [(11, 10, 2430, 2804, 0, 1)], 1: [(10, 12, 3000, 3000, 1, 0)]}
    assert proto == []
    assert est.parse_output(GOOD + "PROTO 1 busy with done\n", 2)[2] == ["PROTO 1 busy with done"]


@pytest.mark.parametrize("text", [
    "",                                                        # nothing
    GOOD.replace("END 2\n", ""),                               # no END
    GOOD.replace("END 2", "END 3"),                            # a case left out
    GOOD.replace("FIT 1 1 2 0 0 0 50 0 0 0\n", ""),            # a fit left out
    GOOD.replace("FIT 0 0 0 1 2 3 100 1 2 3", "FIT 0 0 0 1 2 3 100"),   # short line
    GOOD.replace("EST 0 11 10 2430 2804 0 1", "EST 0 11 10 2430 28O4 0 1"),   # garbled number
    GOOD + "FIT 0 0 0 1 2 3 100 1 2 3\n",                      # after END
    GOOD.replace("FIT 1", "FIT 0"),                            # fitted twice
    "warning: something\n" + GOOD,                             # a line it cannot read
])
def test_parse_output_garbled_or_missing_fails(text):
    with pytest.raises(est.BenchError):
        est.parse_output(text, 2)


# ---- the judge, on known answers --------------------------------------------------------------
def ring_case(name="ring"):
    codes = est.codes_between(116.0, 110540.0, 36815.0, 5.9, 15.8, 8)
    case = est.Case(name, codes, est.sampled(116.0, 110540.0, 36815.0, codes), True)
    est.reference(case)
    return case


def fake_output(case, offsets=None, fit_line=None):
    """What a right RTL prints for the case, with word offsets planted at given estimates."""
    fits = {0: fit_line or (0, 0) + case.ref + (2000,) + case.ref}
    rows = []
    for k, (f, fo, lk) in enumerate(case.ests):
        failed, word, _ = est.tcpc_reference(case.ref, f, fo, lk)
        rows.append((f, fo, lk, int(round(word)) + (offsets or {}).get(k, 0), int(failed), int(not failed)))
    return fits, {0: rows}


def test_judge_right_rtl_has_no_failure_and_half_an_lsb():
    case = ring_case()
    fits, ests = fake_output(case)
    failures, worst, report = est.judge([case], fits, ests, [])
    assert failures == 0 and worst <= 0.5 and "ok" in report[0]


def test_judge_measures_a_planted_word_error():
    case = ring_case()
    _, word, _ = est.tcpc_reference(case.ref, *case.ests[7])
    fits, ests = fake_output(case, {7: 3})
    failures, worst, _ = est.judge([case], fits, ests, [])
    assert failures == 1 and worst == pytest.approx(abs(int(round(word)) + 3 - word))
    fits, ests = fake_output(case, {7: -2})               # the other sign
    failures, worst, _ = est.judge([case], fits, ests, [])
    assert failures == 1 and worst == pytest.approx(abs(int(round(word)) - 2 - word))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_judge_worst_of_two_cases_in_both_orders(order):
    cases = [ring_case("a"), ring_case("b")]
    planted = [{3: 2}, {5: 7}]                               # case b holds the worst word, 7 LSB
    outputs = [fake_output(c, p) for c, p in zip(cases, planted)]
    cases = [cases[i] for i in order]
    outputs = [outputs[i] for i in order]
    fits = {k: out[0][0] for k, out in enumerate(outputs)}
    ests = {k: out[1][0] for k, out in enumerate(outputs)}
    failures, worst, _ = est.judge(cases, fits, ests, [])
    assert failures == 2 and 6.5 <= worst <= 7.5


def test_judge_counts_a_coefficient_slip_and_a_verdict_slip():
    case = ring_case()
    a8, b8, d8 = case.ref
    fits, ests = fake_output(case, fit_line=(0, 0, a8 + 1, b8, d8, 2000, a8 + 1, b8, d8))
    assert est.judge([case], fits, ests, [])[0] == 1
    fits, ests = fake_output(case, fit_line=(1, fit.WHY_RESIDUAL, 0, 0, 0, 2000, a8, b8, d8))
    assert est.judge([case], fits, ests, [])[0] == 1


def test_judge_holds_the_coefficients_behind_a_fail():
    codes = est.codes_between(116.0, 110540.0, 36815.0, 5.9, 15.8, 8)
    y = est.sampled(116.0, 110540.0, 36815.0, codes)
    y[4] = int(round(y[4] * 1.03))
    case = est.Case("one point off", codes, y, False)
    est.reference(case)
    assert case.ref is None and case.ref_why == fit.WHY_RESIDUAL and case.ref_regs is not None
    ra, rb, rd = case.ref_regs
    row = (case.ests[0][0], case.ests[0][1], case.ests[0][2], case.ests[0][2], 1, 0)
    good = {0: (1, fit.WHY_RESIDUAL, 0, 0, 0, 1500, ra, rb, rd)}
    assert est.judge([case], good, {0: [row]}, [])[0] == 0
    for slip in ((ra, rb, rd + 1), (ra - 1, rb, rd)):
        bad = {0: (1, fit.WHY_RESIDUAL, 0, 0, 0, 1500) + slip}
        assert est.judge([case], bad, {0: [row]}, [])[0] == 1
    shown = {0: (1, fit.WHY_RESIDUAL, ra, rb, rd, 1500, ra, rb, rd)}     # outputs must read 0 on a fail
    assert est.judge([case], shown, {0: [row]}, [])[0] == 1


def test_judge_a_fit_that_must_fail_and_does_not():
    case = ring_case()
    case.must_fit = False                                   # the reference fits it: a bad case
    fits, ests = fake_output(case)
    assert est.judge([case], fits, ests, [])[0] == 1


def test_judge_a_missing_estimate_and_a_broken_handshake():
    case = ring_case()
    fits, ests = fake_output(case)
    ests[0] = ests[0][:-1]
    assert est.judge([case], fits, ests, [])[0] == 1
    fits, ests = fake_output(case)
    assert est.judge([case], fits, ests, ["PROTO 0 busy with done"])[0] == 1


def test_judge_counts_a_reset_fault():
    case = ring_case()
    fits, ests = fake_output(case)
    assert est.judge([case], fits, ests, ["PROTO -1 outputs after reset: busy x"])[0] == 1
    with pytest.raises(est.BenchError):
        est.parse_output("PROTO\n" + GOOD, 2)


def test_judge_wrong_cal_fail_is_a_failure():
    case = ring_case()
    fits, ests = fake_output(case)
    f, fo, lk, word, _, _ = ests[0][0]
    ests[0][0] = (f, fo, lk, lk, 1, 0)                      # tcpc fell back where (6) holds
    assert est.judge([case], fits, ests, [])[0] == 1


# ---- the bench itself -------------------------------------------------------------------------
def run_bench(tmp_path, rtl=ROOT / "rtl"):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not on PATH: the estimator bench cannot run"
    env_dir = tmp_path / "run"
    env_dir.mkdir()
    code = ("import sys; sys.path.insert(0, %r); import run_estimator as e; from pathlib import Path; "
            "sys.exit(e.main(Path(%r)))" % (str(ROOT / "tb"), str(rtl)))
    res = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(env_dir), "PATH": __import__("os").environ["PATH"]})
    return res, env_dir


def test_bench_on_the_design(tmp_path):
    res, folder = run_bench(tmp_path)
    assert res.returncode == 0, res.stdout + res.stderr
    lines = res.stdout.splitlines()
    assert len(lines) == 2 and lines[0] == "failures = 0", res.stdout
    assert lines[1].startswith("otw_err_lsb = ") and float(lines[1].split()[-1]) <= 1.0
    log = (folder / "estimator.log").read_text()
    assert "fit latency" in log and log.count(" ok") >= 30


def test_bench_catches_a_planted_cofactor_sign(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl, ignore=shutil.ignore_patterns("build"))
    src = rtl / "cal_fit.sv"
    old = "6'd14: rom = mac(I_KEEP, 1, 0, P_SX,   R_SYY, R_C12);"
    text = src.read_text()
    assert text.count(old) == 1, "the planted slip no longer applies"
    src.write_text("// DELIBERATE TEST BUG: planted by tests/test_estimator.py\n"
                   + text.replace(old, "6'd14: rom = mac(I_KEEP, 0, 0, P_SX,   R_SYY, R_C12);"))
    res, _ = run_bench(tmp_path, rtl)
    assert res.returncode == 0, res.stdout + res.stderr
    assert int(res.stdout.splitlines()[0].split()[-1]) >= 20, res.stdout


def test_bench_that_cannot_compile_prints_no_figure(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl, ignore=shutil.ignore_patterns("build"))
    (rtl / "cal_fit.sv").write_text("// DELIBERATE TEST BUG: planted by tests/test_estimator.py\nmodule cal_fit(;\n")
    res, _ = run_bench(tmp_path, rtl)
    assert res.returncode != 0 and res.stdout == "", res.stdout

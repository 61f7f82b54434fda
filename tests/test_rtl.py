"""Runs the logic benches of bamtune (Icarus) and the half-period timing check (yosys + OpenSTA).

Each bench prints "N passed, M failed" and exits non-zero on a failure; a bench that does not
compile, does not run or prints no summary fails here. Planted faults (a patch applied to a copy of
rtl/, never to the design) show that the benches catch what they are for, and the d_cosim build
refuses parameters that the logic cannot hold.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
TB = ROOT / "tb"
LOGIC = ["bamtune_logic.sv", "regs.sv", "sequencer.sv", "calib.sv", "cal_fit.sv", "tcpc.sv", "phase_detect.sv",
         "loop_filter.sv", "code_map.sv", "lock_detect.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)


def parse_summary(text):
    """(passed, failed) from a bench's output; raises if the summary is missing or garbled."""
    found = SUMMARY.findall(text)
    if len(found) != 1:
        raise ValueError(f"expected one 'N passed, M failed' line, found {len(found)}")
    passed, failed = (int(x) for x in found[0])
    if passed + failed == 0:
        raise ValueError("summary counts no check")
    return passed, failed


def figure(text, name):
    """The number printed as 'name = number'; raises if absent."""
    m = re.search(rf"^{re.escape(name)} = (-?[0-9.]+)$", text, re.M)
    if not m:
        raise ValueError(f"no figure {name}")
    return float(m.group(1))


def run_bench(tmp_path, top, files, rtl=RTL, args=()):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog/vvp not on PATH: the logic benches cannot run"
    out = tmp_path / f"{top}.vvp"
    comp = subprocess.run([iverilog, "-g2012", "-DBAMTUNE_TRACE", f"-I{rtl}", "-s", top, "-o", str(out)]
                          + [str(f) for f in files], capture_output=True, text=True)
    assert comp.returncode == 0, comp.stdout + comp.stderr
    sim = subprocess.run([vvp, "-n", str(out)] + list(args), capture_output=True, text=True,
                         cwd=tmp_path)
    return sim.returncode, sim.stdout + sim.stderr


def logic_files(rtl=RTL):
    return [rtl / f for f in LOGIC]


# ---- the summary parser itself ---------------------------------------------------------------
def test_parse_summary_known_answers():
    assert parse_summary("x\n3 passed, 0 failed\n") == (3, 0)
    assert parse_summary("PASS a\n1 passed, 2 failed\n") == (1, 2)
    assert figure("lock_est_us = 0.440\n", "lock_est_us") == pytest.approx(0.44)


@pytest.mark.parametrize("text", ["", "3 passed\n", "3 passed, 0 failed\n4 passed, 0 failed\n",
                                  "0 passed, 0 failed\n", "three passed, 0 failed\n"])
def test_parse_summary_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        parse_summary(text)


def test_figure_missing_fails():
    with pytest.raises(ValueError):
        figure("lock_est_us = \n", "lock_est_us")


# ---- benches -------------------------------------------------------------------------------
def test_reset_bench(tmp_path):
    rc, out = run_bench(tmp_path, "tb_reset", [TB / "tb_reset.sv", TB / "dco_model.sv"] + logic_files())
    assert parse_summary(out)[1] == 0, out
    assert figure(out, "unknown_outputs") == 0, out
    assert rc == 0, out


def test_loop_bench(tmp_path):
    rc, out = run_bench(tmp_path, "tb_loop", [TB / "tb_loop.sv", TB / "dco_model.sv"] + logic_files())
    passed, failed = parse_summary(out)
    assert failed == 0 and passed >= 12, out
    assert 0 < figure(out, "lock_est_us") <= 2.5, out
    assert 0 < figure(out, "lock_fallback_us") <= 8.0, out
    assert rc == 0, out


def test_tcpc_bench(tmp_path):
    rc, out = run_bench(tmp_path, "tb_tcpc", [TB / "tb_tcpc.sv", RTL / "tcpc.sv"])
    assert parse_summary(out)[1] == 0, out
    assert figure(out, "otw_err_lsb") <= 1, out
    assert rc == 0, out


def test_code_map_bench(tmp_path):
    rc, out = run_bench(tmp_path, "tb_code_map", [TB / "tb_code_map.sv", RTL / "code_map.sv"])
    passed, failed = parse_summary(out)
    assert failed == 0 and passed == 5, out
    assert rc == 0, out


def cosim_files(rtl=RTL):
    return [TB / "tb_cosim.sv", TB / "dco_model.sv", rtl / "bamtune_cosim.sv"] + logic_files(rtl)


def test_cosim_bench_and_trace(tmp_path):
    trace = tmp_path / "trace.txt"
    rc, out = run_bench(tmp_path, "tb_cosim", cosim_files(), args=[f"+trace={trace}"])
    assert parse_summary(out)[1] == 0, out
    assert rc == 0, out
    # SETTLE = 2: the release is edge 1, settle ends at edge 4, seven hold edges, the preset at edge 11
    assert figure(out, "cosim_preset_edge") == 11, out
    assert figure(out, "cosim_realign_edge") == 12, out
    lines = trace.read_text().splitlines()
    assert lines[0].split() == ["#", "time_ps", "phi_h", "otw", "band", "fine", "lock", "lol", "g8"]
    rows = [list(map(int, ln.split())) for ln in lines[1:]]
    assert len(rows) >= 200 and all(len(r) == 8 for r in rows)
    assert all(b > a for a, b in zip((r[0] for r in rows), (r[0] for r in rows[1:])))
    assert all(r[2] == 160 * r[3] + r[4] for r in rows)


def make_cosim(tmp_path, params):
    out = tmp_path / "cosim.vvp"
    res = subprocess.run(["make", "-C", str(RTL), "cosim", f"OUT={out}", f"PARAMS={params}"],
                         capture_output=True, text=True)
    return res, out


@pytest.mark.parametrize("params", [
    "-Pbamtune_cosim.FCW=11 -Pbamtune_cosim.PSTEP=-3",
    "-Pbamtune_cosim.FCW=12 -Pbamtune_cosim.PSTEP=6 -Pbamtune_cosim.OTW_LOCK=4600 -Pbamtune_cosim.RESET_OTW=4600",
    # FC_OUT in 4.8 (R8): 11.75 cycles, as the loop bench's run passes 256 * FCW
    "-Pbamtune_cosim.FCW=12 -Pbamtune_cosim.FC_OUT=3008 -Pbamtune_cosim.FC_HOLD=0",
])
def test_cosim_make_target(tmp_path, params):
    res, out = make_cosim(tmp_path, params)
    assert res.returncode == 0, res.stdout + res.stderr
    assert out.exists() and out.stat().st_size > 0
    text = out.read_text(errors="replace")
    # one 20-bit input and one 21-bit output port (the Icarus shim's limit is 32 bits a port),
    # and no system task in what ngspice loads
    assert re.search(r'\.port_info 0 /INPUT 20 "din";', text), text[:2000]
    assert re.search(r'\.port_info 1 /OUTPUT 21 "dout";', text), text[:2000]
    assert not re.search(r'\$(display|fopen|fdisplay|fstrobe|value\$plusargs|error|fatal)', text)


@pytest.mark.parametrize("params", ["-Pbamtune_cosim.FCW=13", "-Pbamtune_cosim.OTW_LOCK=12000",
                                    "-Pbamtune_cosim.EST_DIS=2", "-Pbamtune_cosim.FC_HOLD=2"])
def test_cosim_make_target_refuses_bad_parameters(tmp_path, params):
    res, out = make_cosim(tmp_path, params)
    assert res.returncode != 0 and not out.exists(), res.stdout + res.stderr


# ---- planted faults (patches applied to a copy of rtl/) --------------------------------------
def patched_rtl(tmp_path, fname, old, new):
    dst = tmp_path / "rtl"
    shutil.copytree(RTL, dst, ignore=shutil.ignore_patterns("build"))
    f = dst / fname
    text = f.read_text()
    assert text.count(old) == 1, f"the planted fault no longer applies to {fname}"
    f.write_text("// DELIBERATE TEST BUG: planted by tests/test_rtl.py\n" + text.replace(old, new))
    return dst


def test_reset_bench_catches_a_missing_reset(tmp_path):
    rtl = patched_rtl(tmp_path, "lock_detect.sv",
                      "lock <= 1'b0; lol <= 1'b0; good <= 5'd0; bad_p <= 1'b0;",
                      "lock <= 1'b0; good <= 5'd0; bad_p <= 1'b0;")
    rc, out = run_bench(tmp_path, "tb_reset", [TB / "tb_reset.sv", TB / "dco_model.sv"] + logic_files(rtl),
                        rtl=rtl)
    assert figure(out, "unknown_outputs") > 0, out
    assert rc != 0 and parse_summary(out)[1] > 0, out


def patch_file_rtl(tmp_path, patch):
    """A copy of rtl/ with a planted fault's patch (tests/faults/) applied; the patch's own first lines
    say it is a deliberate test bug."""
    text = patch.read_text()
    assert text.startswith("This is a deliberate test bug"), patch
    dst = tmp_path / "rtl"
    shutil.copytree(RTL, dst, ignore=shutil.ignore_patterns("build"))
    res = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert res.returncode == 0, f"the planted fault no longer applies: {res.stdout}{res.stderr}"
    return dst


def test_loop_bench_catches_a_count_select_off_by_one(tmp_path):
    # the filter's count select one delta off (tests/faults/filter_count_select.patch)
    rtl = patch_file_rtl(tmp_path, ROOT / "tests/faults/filter_count_select.patch")
    rc, out = run_bench(tmp_path, "tb_loop", [TB / "tb_loop.sv", TB / "dco_model.sv"] + logic_files(rtl),
                        rtl=rtl)
    assert rc != 0 and parse_summary(out)[1] > 0, out
    assert "FAIL fast path" in out, out


def test_loop_bench_catches_a_phase_row_slip(tmp_path):
    # the phase error's lower count term 16 l in place of 24 l
    rtl = patched_rtl(tmp_path, "phase_detect.sv",
                      "wire [7:0] l_sub = {1'b0, l, 4'd0} + {2'b0, l, 3'd0} + {3'd0, m_l, 1'b0};",
                      "wire [7:0] l_sub = {1'b0, l, 4'd0} + {3'd0, m_l, 1'b0};")
    rc, out = run_bench(tmp_path, "tb_loop", [TB / "tb_loop.sv", TB / "dco_model.sv"] + logic_files(rtl),
                        rtl=rtl)
    assert rc != 0 and parse_summary(out)[1] > 0, out
    assert "FAIL phase error" in out, out


def test_code_map_bench_catches_a_shifted_unary_code(tmp_path):
    rtl = patched_rtl(tmp_path, "code_map.sv", "unary[k] = (k < n);", "unary[k] = (k <= n);")
    rc, out = run_bench(tmp_path, "tb_code_map", [TB / "tb_code_map.sv", rtl / "code_map.sv"], rtl=rtl)
    assert rc != 0 and parse_summary(out)[1] > 0, out


@pytest.mark.parametrize("find, patch, says", [
    # the marker set one edge late, at the realignment instead of the preset (load) edge
    ("if (u_logic.load) pre <= 1'b1;", "if (u_logic.realign) pre <= 1'b1;", "FAIL pre rises at the load edge"),
    # cb and u swapped in the output vector: the ring sees other codes than the logic holds
    ("{pre, lol, lock, fine, u, cb}", "{pre, lol, lock, fine, cb, u}", "FAIL dout = {pre, lol, lock, fine, u, cb}"),
])
def test_cosim_bench_catches_a_wrapper_slip(tmp_path, find, patch, says):
    rtl = patched_rtl(tmp_path, "bamtune_cosim.sv", find, patch)
    rc, out = run_bench(tmp_path, "tb_cosim", cosim_files(rtl), rtl=rtl, args=[f"+trace={tmp_path / 't.txt'}"])
    assert rc != 0 and parse_summary(out)[1] > 0, out
    assert says in out, out


# ---- O5, S2: the half-period path ---------------------------------------------------------------
def test_half_period_sta():
    for tool in ("yosys", "sta", "make"):
        assert shutil.which(tool), f"{tool} not on PATH: the half-period check cannot run"
    res = subprocess.run(["make", "-C", str(ROOT / "flow" / "sta")], capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": "/tmp"})
    log = ROOT / "flow" / "sta" / "build" / "sta.log"
    assert log.exists(), res.stdout + res.stderr
    text = log.read_text()
    assert "falling edge-triggered flip-flop" in text.split("Startpoint:", 1)[1].splitlines()[0]
    # the count's arrival is constrained (9.7 ns after fref rises), not zero
    assert re.search(r"^\s*9\.700\s+9\.700 . input external delay$", text, re.M), text
    figure(text, "capture_slack_ns")
    assert figure(text, "half_period_slack_ns") >= 1.5, text
    assert res.returncode == 0, res.stdout + res.stderr


# ---- the logic bench (tb/tb_logic.sv, tb/run_logic.py) -------------------------------------
CURVES = [ROOT / "tests/cases/dco_tt_m40.txt", ROOT / "tests/cases/dco_tt_125.txt"]


def logic_bench_files(rtl=RTL):
    return [TB / "tb_logic.sv", TB / "dco_model.sv"] + logic_files(rtl)


def run_logic_bench(tmp_path, rtl=RTL, curves=CURVES):
    return run_bench(tmp_path, "tb_logic", logic_bench_files(rtl), rtl=rtl,
                     args=[f"+cold={curves[0]}", f"+hot={curves[1]}"])


def test_logic_bench(tmp_path):
    rc, out = run_logic_bench(tmp_path)
    passed, failed = parse_summary(out)
    assert figure(out, "failures") == failed, out
    assert rc == 0, out
    # every case the logic bench holds is there and passed: calibration, walks, refusal, request, change
    # straight after calibration, wake-up, the 205 LSB step, the five calibrations that fail, old counts
    # below the counter's range, the count off the filter's candidates, X
    for case in ["A calibration at power-up ends", "A TDC", "A cal_fit holds every point", "B estimate FCW 12 -> 8", "B fallback FCW 11 -> 12",
                 "C FCW 13 refused", "C FCW 7 refused", "D FCW 9 straight after a requested calibration",
                 "E FCW 9 straight after the power-up calibration", "F wake-up: FC_OUT measured afresh",
                 "F wake-up at FCW 11 after 10 C", "G 205 LSB step", "H1 dead ring", "H2 ls0 stuck",
                 "H3 flat curve", "H4 residual over bound", "H5 latches stuck", "H6 old counts below 270 MHz",
                 "I 125 C curve", "J count 10 high for one cycle", "J count 10 low for one cycle",
                 "K fine dither at I = ", "L1 cal at 125 C, wake-up at -40 C, FCW 10",
                 "L2 cal at -40 C, FCW 10 written in lock, wake-up at 125 C, FCW 8", "X unknown output bits"]:
        assert re.search(rf"^PASS {re.escape(case)}", out, re.M), f"{case}\n{out}"
    assert len(re.findall(r"^PASS B estimate", out, re.M)) == 20
    assert len(re.findall(r"^PASS B fallback", out, re.M)) == 20
    # the fine dither at four held fractions, 0, 1, 93 and 255/256 (design review U4)
    assert len(re.findall(r"^PASS K fine dither at I = \d+ \+ (0|1|93|255)/256: ", out, re.M)) == 4
    assert failed == 0, out


@pytest.mark.parametrize("curve", ["ff_m40", "ff_125", "ss_m40", "ss_125", "tt_m40", "tt_125"])
def test_calibration_on_each_measured_curve(tmp_path, curve):
    """Case A of the logic bench (calibration at power-up, R7) on each of the tuning bench's six
    curves (clean-clone CI run of commit cd00ef5, schematic): at least five points from near 16
    cycles down past 6, each within the TDC's 1/192 cycle, cal_fit holding them all, and four
    control-word changes with the estimate locked within 2.5 us."""
    path = ROOT / "tests/cases" / f"dco_{curve}.txt"
    rc, out = run_bench(tmp_path, "tb_logic", logic_bench_files(), args=[f"+cold={path}", f"+hot={path}", "+cal_only"])
    passed, failed = parse_summary(out)
    assert rc == 0 and failed == 0 and passed >= 11, out
    m = re.search(r"^PASS A (\d+) points from NF ([0-9.]+) down to ([0-9.]+)", out, re.M)
    assert m and int(m.group(1)) >= 5 and float(m.group(2)) >= 14.5 and float(m.group(3)) <= 6.0, out


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_wake_up_after_any_move(tmp_path, corner):
    """The logic bench's wake-up matrix (+wake_only) on the tuning bench's -40 C and 125 C curves of
    one corner, old counts on: calibration at -40, 27 and 125 C, lock at FCW 12, with and without an
    FCW 10 write in lock; each saved state woken at -40, 27 and 125 C to FCW 8, 10 and 12 (54
    wake-ups): the preset within 3 % and lock within 10 us of the settle's end."""
    cold, hot = (ROOT / "tests/cases" / f"dco_{corner}_{t}.txt" for t in ("m40", "125"))
    rc, out = run_bench(tmp_path, "tb_logic", logic_bench_files(), args=[f"+cold={cold}", f"+hot={hot}", "+wake_only"])
    passed, failed = parse_summary(out)
    assert len(re.findall(r"^(PASS|FAIL) M cal at ", out, re.M)) == 54, out
    assert len(re.findall(r"^(PASS|FAIL) M calibration at ", out, re.M)) == 6, out
    assert rc == 0 and failed == 0, out


def test_logic_bench_refuses_a_missing_curve(tmp_path):
    rc, out = run_logic_bench(tmp_path, curves=[tmp_path / "none.txt", CURVES[1]])
    assert rc != 0 and "cannot open" in out, out
    with pytest.raises(ValueError):
        parse_summary(out)


def test_logic_bench_refuses_a_garbled_curve(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("# band fine f_hz\n0 0 4.3e7\n0 255 six\n")
    rc, out = run_logic_bench(tmp_path, curves=[bad, CURVES[1]])
    assert rc != 0 and "dco_model" in out, out


def load_run_logic():
    import importlib.util
    spec = importlib.util.spec_from_file_location("run_logic", TB / "run_logic.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_run_logic_counts_known_answers_and_refusals():
    rl = load_run_logic()
    assert rl.counts("PASS a\nFAIL b\nPASS c\n2 passed, 1 failed\n", "t") == (2, 1)
    assert rl.counts("PASS a\n1 passed, 0 failed\n", "t") == (1, 0)
    for text in ["PASS a\n", "PASS a\n2 passed, 0 failed\n", "FAIL a\n0 passed, 0 failed\n",
                 "PASS a\n1 passed, 0 failed\n1 passed, 0 failed\n", "PASS a\nFAIL b\n2 passed, 0 failed\n"]:
        with pytest.raises(rl.BenchError):
            rl.counts(text, "t")
    assert rl.one_figure("failures = 3\n", "failures", "t") == 3
    for text in ["", "failures = x\n", "failures = 1\nfailures = 2\n"]:
        with pytest.raises(rl.BenchError):
            rl.one_figure(text, "failures", "t")


def test_run_logic_fails_without_a_curve(tmp_path, monkeypatch, capsys):
    rl = load_run_logic()
    monkeypatch.setattr(rl, "CURVES", [tmp_path / "none.txt", CURVES[1]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert rl.main() != 0
    out = capsys.readouterr()
    assert "failures =" not in out.out and "missing the measured curve" in out.err


@pytest.mark.parametrize("find, patch, says", [
    # the TDC's phase difference taken backwards (a swapped sign): every point's FC is wrong
    ("wire [10:0] dv_raw = {1'b0, v_now} - {1'b0, v_q};", "wire [10:0] dv_raw = {1'b0, v_q} - {1'b0, v_now};",
     "FAIL A TDC"),
    # a factor of 2 in FC's scale
    ("wire [15:0] nf12 = div3({sum[11:0], 6'd0} + 19'd1);", "wire [15:0] nf12 = div3({sum[10:0], 7'd0} + 19'd1);",
     "FAIL A TDC"),
    # the window opened without the sample's latency: the first cycles summed are the previous code's
    ("localparam integer W0 = 3 + SET;", "localparam integer W0 = 2;", "FAIL A TDC"),
    # the count test during calibration left out: a dead ring is found only after many codes
    ("if (same && dz1) dead_seen <= 1'b1;", "if (1'b0) dead_seen <= 1'b1;", "FAIL H1 dead ring"),
    # the count test carried across a code load: an old count at a below-range code's last edge and
    # one at the next code's first read as a dead ring
    ("code_fine <= 8'd128;\n      cy <= 6'd0; sum <= 14'd0; dz1 <= 1'b0;", "code_fine <= 8'd128;\n      cy <= 6'd0; sum <= 14'd0;",
     "FAIL H6 old counts below 270 MHz"),
    # the solve started on the edge that stores the last point (cal_fit drops that point)
    ("st <= C_SOLVE; tout <= 13'd0;          // start one edge after the last point",
     "st <= C_SOLVE; tout <= 13'd1; fit_start <= 1'b1;", "FAIL A cal_fit holds every point"),
    # the wake-up measurement's pair thrown away
    ("pair_ld <= 1'b1; otw_val <= code_otw;", "pair_ld <= 1'b0; otw_val <= code_otw;", "FAIL F wake-up: FC_OUT measured afresh"),
    # a wake-up reading of 16 cycles or more taken as valid: FC_OUT's 4.8 wraps
    ("wire        w_ok    = w_agree && (sum >= W_MIN) && (sum < W_TOP);",
     "wire        w_ok    = w_agree && (sum >= W_MIN);", "FAIL L2 cal at -40 C"),
    # the wake-up measured once, never again at the estimate's word
    ("if (est_used && !(w_ok && kt_near)) load_word(est_otw, est_band, est_fine);",
     "if (1'b0) load_word(est_otw, est_band, est_fine);", "FAIL L1 cal at 125 C"),
])
def test_logic_bench_catches_a_calib_slip(tmp_path, find, patch, says):
    rtl = patched_rtl(tmp_path, "calib.sv", find, patch)
    rc, out = run_logic_bench(tmp_path, rtl=rtl)
    assert parse_summary(out)[1] > 0 and figure(out, "failures") > 0, out
    assert says in out, out


def test_wake_matrix_catches_old_counts_taken_as_valid(tmp_path):
    # the wake-up's per-cycle steps not compared: an old count below the counter's range is read as
    # a valid reading (which wake-ups read one depends on the old counts' phase, so the matrix at tt)
    rtl = patched_rtl(tmp_path, "calib.sv", "wire        w_agree = (dv_hi - dv_lo) <= SPREAD[9:0];",
                      "wire        w_agree = 1'b1;")
    cold, hot = (ROOT / "tests/cases" / f"dco_tt_{t}.txt" for t in ("m40", "125"))
    rc, out = run_bench(tmp_path, "tb_logic", logic_bench_files(rtl), rtl=rtl,
                        args=[f"+cold={cold}", f"+hot={hot}", "+wake_only"])
    assert parse_summary(out)[1] > 0 and re.search(r"^FAIL M cal at ", out, re.M), out


def test_logic_bench_catches_calibration_codes_ignored(tmp_path):
    # the codes' load path takes the preset word during a calibration (calib's codes never act)
    rtl = patched_rtl(tmp_path, "bamtune_logic.sv", "wire [5:0]  band_ldw  = code_ld ? code_band : band_p;",
                      "wire [5:0]  band_ldw  = band_p;")
    rc, out = run_logic_bench(tmp_path, rtl=rtl)
    assert parse_summary(out)[1] > 0, out

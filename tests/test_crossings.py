# ---------------------------------------------------------------------------------------------
# test_crossings: header swap, log reading and rows of model/crossings.py
# ---------------------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import crossings as x  # noqa: E402

DECK = """* bench
* Corner header (swap for another corner): kit section, vdd, temperature.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.param ftop=1.5e9
.include ../analog/ring.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vdd vdd 0 {vdd}
.end
"""

OUTBUF_LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
No. of Data Rows : 5000
outbuf_f_mhz = 602.8
outbuf_rise_ps = 112.5
outbuf_fall_ps = 98.25
outbuf_duty_pct = 49.1
outbuf_in_duty_pct = 48.8
outbuf_delay_ps = 301
outbuf_power_mw = 0.71
outbuf_bench: pass
"""

BIAS_LOG = """ meas tran ten when v(en)=0.9 rise=1
vbp_end = 8.200000e-01
i_off_ua = 5.000000e-03
i_dac_ua = 2.937000e+02
t_start_ns = 9.900000e+02
t_bypass_ns = 1.100000e+03
p_bias_mw = 1.650000e-01
"""

# the counter bench's log (benches/counter_check.sp) as ngspice-45 prints it, ftop 870 MHz
COUNTER_LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
vb                  =  1.710000e+00
counter_check: f_hz 4E+08 cycle 1 cnt 9 step 8
counter_check: f_hz 4E+08 cycle 1 rise_ps 4000 fall_ps 5250 refref_ps 5644.9 next_ps 6500
counter_check: f_hz 4E+08 cycle 2 cnt 17 step 8
counter_check: f_hz 4E+08 cycle 2 rise_ps 4000 fall_ps 5250 refref_ps 5644.9 next_ps 6500
counter_check: f_hz 4E+08 refref_delay_ps 394.9 ripple_ps 449.57 window_ps 1644.9
counter_check: f_hz 6E+08 cycle 1 cnt 12 step 12
counter_check: f_hz 6E+08 cycle 1 rise_ps 2400 fall_ps 3233.33 refref_ps 3624.53 next_ps 4066.67
counter_check: f_hz 6E+08 cycle 2 cnt 24 step 12
counter_check: f_hz 6E+08 cycle 2 rise_ps 2400 fall_ps 3233.33 refref_ps 3624.53 next_ps 4066.67
counter_check: f_hz 6E+08 refref_delay_ps 391.2 ripple_ps 437.03 window_ps 1224.53
counter_check: f_hz 8.7E+08 cycle 1 cnt 17 step 17
counter_check: f_hz 8.7E+08 cycle 1 rise_ps 1100 fall_ps 1674.72 refref_ps 2055.83 next_ps 2249.43
counter_check: f_hz 8.7E+08 cycle 2 cnt 35 step 18
counter_check: f_hz 8.7E+08 cycle 2 rise_ps 1300 fall_ps 1874.72 refref_ps 2255.83 next_ps 2449.43
counter_check: f_hz 8.7E+08 refref_delay_ps 381.11 ripple_ps 429.93 window_ps 955.83
ftop_mhz = 870
ripple_top_ps = 429.93
window_top_ps = 955.83
failures = 0
"""

# the lvlshift bench's log (benches/lvlshift.sp), ls0 switching at the low current (sw_low = 1)
LVLSHIFT_LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
vr_low              =  9.365192e-01 from=  1.000000e-07 to=  1.600000e-07
vr_low = 9.365192e-01
ls_hi_low = 1.703123e+00
ls_lo_low = -1.78352e-03
p_ls_low_mw = 1.661732e-01
sw_low = 1.000000e+00
f_low_mhz = 5.457964e+01
tdr_low = 1.971200e-09
tdf_low = 1.897100e-09
win_low_ps = 8.490000e+01
f_f600_mhz = 5.952594e+02
vr_f600 = 1.194123e+00
ls_hi_f600 = 1.701080e+00
ls_lo_f600 = -1.68303e-02
tdr_f600 = 2.472000e-10
tdf_f600 = 3.307000e-10
win_f600_ps = 8.315000e+01
p_ls_f600_mw = 1.502637e+00
window_ps = 8.315000e+01
f_top_mhz = 1.161069e+03
vr_top = 1.401417e+00
ls_hi_top = 1.699547e+00
ls_lo_top = -2.41919e-02
tdr_top = 1.646100e-10
tdf_top = 2.642100e-10
win_top_ps = 9.951000e+01
p_ls_top_mw = 2.940523e+00
"""
LOW_TIMING_LINES = ("f_low_mhz", "tdr_low", "tdf_low", "win_low_ps")


def held_low(log=LVLSHIFT_LOG):
    """The log of a run where ls0 held at the low current: sw_low = 0, no low-case timing."""
    keep = [ln for ln in log.splitlines() if not ln.startswith(LOW_TIMING_LINES)]
    return "\n".join(keep).replace("sw_low = 1.000000e+00", "sw_low = 0.000000e+00").replace(
        "ls_hi_low = 1.703123e+00", "ls_hi_low = 9.100000e-01") + "\n"


def test_header_swap_replaces_the_corner_header_only():
    out = x.swap_header(DECK, ".include \"/kit/x.spice\"\n.temp -40\n.param vdd=1.71\n", "/repo/benches",
                        {"ftop": 8e8})
    lines = out.splitlines()
    assert not any(l.startswith(".lib") for l in lines)
    assert lines.count(".temp -40") == 1 and ".temp 27" not in lines
    assert lines.count(".param vdd=1.71") == 1 and ".param vdd=1.8" not in lines
    assert ".param ftop=8e+08" in lines
    assert '.include "/repo/analog/ring.sp"' in lines
    assert ".include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in lines
    assert "Vdd vdd 0 {vdd}" in lines
    # the header comes where the .lib line stood, before the deck's own includes
    assert lines.index('.include "/kit/x.spice"') < lines.index('.include "/repo/analog/ring.sp"')


@pytest.mark.parametrize("bad", [
    DECK.replace(".temp 27\n", ""),                                  # no temperature
    DECK.replace(".param vdd=1.8\n", ".param vdd=1.8\n.param vdd=1.8\n"),   # two supplies
    DECK.replace(".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n", ""),
])
def test_header_swap_refuses_a_deck_without_exactly_one_header(bad):
    with pytest.raises(x.CrossError):
        x.swap_header(bad, "* h\n", "/repo/benches")


def test_header_swap_refuses_an_unknown_parameter():
    with pytest.raises(x.CrossError):
        x.swap_header(DECK, "* h\n", "/repo/benches", {"fph": 6e8})


def test_headers_cross_the_passives_against_the_transistors():
    c, d, a = x.corner_header("c"), x.corner_header("d"), x.corner_header("a")
    assert "parameters_fet_ff.spice" in c and "parameters_res_high.spice" in c and "parameters_cap_high.spice" in c
    assert "rescap/res_high__cap_high.spice" in c and "corners/ff.spice" in c
    assert "parameters_fet_ss.spice" in d and "parameters_res_low.spice" in d and "rescap/res_low__cap_low__lin" in d
    assert ".temp 125" in c and ".temp -40" in d and ".param vdd=1.71" in c
    assert "parameters_fet_ss.spice" in a and "parameters_res_high.spice" in a and ".temp -40" in a
    assert "parameters_fet_tt" not in a + c + d and "res_nom" not in a + c + d


def test_known_logs_give_known_figures():
    fig, fails = x.read_run("outbuf", OUTBUF_LOG, 0)
    assert fails == []
    assert fig["outbuf_rise_ps"] == 112.5 and fig["outbuf_duty_pct"] == 49.1 and fig["outbuf_power_mw"] == 0.71
    assert fig["outbuf_f_mhz"] == 602.8 and fig["outbuf_in_duty_pct"] == 48.8
    fig, fails = x.read_run("bias", BIAS_LOG, 0)
    assert fails == []
    assert fig["t_start_ns"] == 990.0 and fig["p_bias_mw"] == pytest.approx(0.165) and fig["i_off_ua"] == 0.005
    fig, fails = x.read_run("counter", COUNTER_LOG, 0)
    assert fails == []
    assert fig["steps_400"] == "8" and fig["steps_600"] == "12" and fig["steps_870"] == "17/18"
    assert fig["ripple_ps_870"] == 429.93 and fig["window_ps_870"] == 955.83 and fig["refref_delay_ps_400"] == 394.9
    assert fig["ripple_ps_400"] == 449.57 and fig["window_ps_400"] == 1644.9       # not another frequency's
    assert fig["setup_ps_870"] == pytest.approx(955.83 - 429.93, abs=0.01)           # refref - rise - ripple
    assert fig["hold_ps_870"] == pytest.approx(2249.43 - 2055.83, abs=0.01)          # next rise - refref
    assert fig["hold_ps_400"] == pytest.approx(855.1, abs=0.01)
    assert fig["failures"] == 0 and fig["ftop_mhz"] == 870 and "fail_lines" not in fig
    fig, fails = x.read_run("lvlshift", LVLSHIFT_LOG, 0)
    assert fails == []
    assert fig["tdr_f600"] == pytest.approx(247.2e-12) and fig["tdf_f600"] == pytest.approx(330.7e-12)
    assert fig["window_ps"] == pytest.approx(83.15) and fig["win_top_ps"] == pytest.approx(99.51)
    assert fig["vr_low"] == pytest.approx(0.9365192) and fig["sw_low"] == 1 and fig["f_low_mhz"] == pytest.approx(54.57964)


def test_rows_judge_the_budgets():
    fig, _ = x.read_run("outbuf", OUTBUF_LOG, 0)
    assert [r[2] for r in x.judge("outbuf", "a", fig, {})] == ["pass", "pass", "pass"]
    fig["outbuf_rise_ps"] = 2 * 112.5
    fig["outbuf_duty_pct"] = 44.0
    verdicts = [r[2] for r in x.judge("outbuf", "a", fig, {})]
    assert verdicts == ["miss", "pass", "miss"]
    fig, _ = x.read_run("bias", BIAS_LOG, 0)
    assert [r[2] for r in x.judge("bias", "a", fig, {})][:2] == ["pass", "pass"]
    fig["t_start_ns"] *= 2
    assert x.judge("bias", "a", fig, {})[0][2] == "miss"
    fig, _ = x.read_run("counter", COUNTER_LOG, 0)
    rows = x.judge("counter", "a", fig, {"_ftop": 870e6})
    assert [r[2] for r in rows] == ["pass"] * 4
    assert rows[0][1].startswith("0 (steps 400 MHz: 8, 600 MHz: 12, 870 MHz: 17/18)")
    assert [r[1] for r in rows[1:]] == ["setup 1195 ps, hold 855 ps (ripple 450 ps)",
                                        "setup 788 ps, hold 442 ps (ripple 437 ps)",
                                        "setup 526 ps, hold 194 ps (ripple 430 ps)"]


def lvl_rows(fig, case="a", imin=28.9):
    return {r[0].split(":")[0]: r for r in x.judge("lvlshift", case, fig, {"dac": {"i_min_ua": imin}})}


def test_lvlshift_rail_to_rail_at_the_case_supply():
    fig, _ = x.read_run("lvlshift", LVLSHIFT_LOG, 0)
    rows = [r for r in x.judge("lvlshift", "d", fig, {"dac": {"i_min_ua": 46.9}}) if r[0].startswith("rail")]
    assert [r[2] for r in rows] == ["pass"] * 3               # 1.70 V over 0.95 x 1.71 V
    assert "at vring 0.937 V" in rows[0][1]
    fig["ls_hi_f600"] = 1.70 / 2
    fig["ls_lo_top"] = 0.1                                    # over 0.05 x 1.71 V
    rows = [r for r in x.judge("lvlshift", "d", fig, {"dac": {"i_min_ua": 46.9}}) if r[0].startswith("rail")]
    assert [r[2] for r in rows] == ["pass", "miss", "miss"]


def test_lvlshift_low_case_above_the_lowest_code_is_not_shown():
    fig, _ = x.read_run("lvlshift", LVLSHIFT_LOG, 0)
    low = [r for r in x.judge("lvlshift", "a", fig, {"dac": {"i_min_ua": 28.9}}) if r[0].startswith("rail")][0]
    assert low[2].startswith("miss: not shown down to the lowest code's 28.9 uA")   # 40 uA above it
    low = [r for r in x.judge("lvlshift", "a", fig, {"dac": {"i_min_ua": 40.6}}) if r[0].startswith("rail")][0]
    assert low[2] == "pass"                                                          # 40 uA below it


def test_lvlshift_held_low_judged_against_the_lowest_code():
    fig, fails = x.read_run("lvlshift", held_low(), 0)
    assert fails == [] and fig["sw_low"] == 0 and "win_low_ps" not in fig
    low = [r for r in x.judge("lvlshift", "b", fig, {"dac": {"i_min_ua": 68.1}}) if r[0].startswith("rail")][0]
    assert low[2].startswith("n/a: not switching below the used codes") and "68.1" in low[2]
    low = [r for r in x.judge("lvlshift", "a", fig, {"dac": {"i_min_ua": 28.9}}) if r[0].startswith("rail")][0]
    assert low[2].startswith("miss") and "within the used codes" in low[2]      # 40 uA is a used code's
    low = [r for r in x.judge("lvlshift", "a", fig, {}) if r[0].startswith("rail")][0]
    assert low[2].startswith("miss")                                            # nothing to place it against
    fig["ls_hi_low"] = 1.70                                                     # switching: pass on levels alone
    low = [r for r in x.judge("lvlshift", "a", fig, {"dac": {"i_min_ua": 68.1}}) if r[0].startswith("rail")][0]
    assert low[2] == "pass"


def test_lvlshift_window_row_and_the_delays():
    fig, _ = x.read_run("lvlshift", LVLSHIFT_LOG, 0)
    rows = x.judge("lvlshift", "a", fig, {"dac": {"i_min_ua": 28.9}})
    win = [r for r in rows if r[0].startswith("same-side window of")][0]
    assert win[1] == "83.2 ps" and win[2] == "miss" and "595.3 MHz" in win[0]
    fig["window_ps"] = fig["win_f600_ps"] = 10.0
    assert [r for r in x.judge("lvlshift", "a", fig, {}) if r[0].startswith("same-side window of")][0][2] == "pass"
    fig["window_ps"] = 2 * 10.5                                                 # just over 20 ps
    assert [r for r in x.judge("lvlshift", "a", fig, {}) if r[0].startswith("same-side window of")][0][2] == "miss"
    fig["window_ps"], fig["f_f600_mhz"] = 10.0, 641.1                           # 6.9 % off 600 MHz
    assert [r for r in x.judge("lvlshift", "a", fig, {}) if r[0].startswith("same-side window of")][0][2] == \
        "miss: not read at 600 MHz"
    fig["f_f600_mhz"] = 571.0                                                   # 4.8 % under: stands for it
    assert [r for r in x.judge("lvlshift", "a", fig, {}) if r[0].startswith("same-side window of")][0][2] == "pass"
    d = [r for r in rows if r[0].startswith("ls0 after the p0 - n0 crossing") and r[0].endswith("f600 case")][0]
    assert d[1] == "247.2 / 330.7 ps (falling +83.5 ps)"                         # rising first
    p = [r for r in rows if r[0].startswith("12 lvlshift")][0]
    assert p[1] == "1.503 mW at 595.3 MHz, 1.71 V"


@pytest.mark.parametrize("text", [
    LVLSHIFT_LOG.replace("window_ps = 8.315000e+01\n", ""),                     # the window row's figure
    LVLSHIFT_LOG.replace("tdf_f600 = 3.307000e-10\n", ""),
    LVLSHIFT_LOG.replace("p_ls_top_mw = 2.940523e+00\n", ""),
    LVLSHIFT_LOG.replace("win_low_ps = 8.490000e+01\n", ""),                    # switched, no timing
    LVLSHIFT_LOG.replace("sw_low = 1.000000e+00", "sw_low = 0.000000e+00"),      # held, yet timing printed
    LVLSHIFT_LOG.replace("sw_low = 1.000000e+00", "sw_low = 5.000000e-01"),
    LVLSHIFT_LOG.replace("window_ps = 8.315000e+01", "window_ps = 8.3e+01x"),    # garbled
    LVLSHIFT_LOG.replace("ls_lo_top = -2.41919e-02", "ls_lo_top = nan-ish"),
    LVLSHIFT_LOG.replace("ls_lo_top = -2.41919e-02", "ls_lo_top = nan"),
    LVLSHIFT_LOG.replace("window_ps = 8.315000e+01", "window_ps = 4.000000e+00"),  # not f600's window
    held_low().replace("sw_low = 0.000000e+00\n", ""),
])
def test_lvlshift_missing_or_garbled_figure_fails(text):
    fig, fails = x.read_run("lvlshift", text, 0)
    assert fails


def test_ring_rows_read_the_dac_currents():
    fig = {}
    for i in x.RING_MA:
        for k in ("z", "c"):
            fig[f"f_{k}_{i}u_mhz"] = 1.0 * i        # 1 MHz a uA
            fig[f"vr_{k}_{i}u"] = 1.0
    rows = x.judge("ring", "a", fig, {"dac": {"i_max_ua": 850.0, "i_min_ua": 38.0}})
    top = [r for r in rows if r[0].startswith("top code")][0]
    assert top[1] == "850" and top[2] == "pass"
    rows = x.judge("ring", "a", fig, {"dac": {"i_max_ua": 700.0, "i_min_ua": 38.0}})
    assert [r for r in rows if r[0].startswith("top code")][0][2] == "miss"
    rows = x.judge("ring", "b", fig, {"dac": {"i_max_ua": 850.0, "i_min_ua": 38.0}})
    assert [r for r in rows if r[0].startswith("lowest code")][0][2] == "pass"     # 50 MHz bound
    assert x.counter_ftop(fig, {"i_max_ua": 851.0}) == pytest.approx(860e6)
    assert x.counter_ftop(fig, {"i_max_ua": 1319.0}) == pytest.approx(1320e6)     # 10 % past 1200 uA
    with pytest.raises(x.CrossError, match="1453 uA is outside"):
        x.counter_ftop(fig, {"i_max_ua": 1453.0})                               # the counter is not run


def test_interpolation_known_answer():
    assert x.interp([0, 10, 20], [0, 100, 300], 15) == pytest.approx(200)
    assert x.interp([0, 10, 20], [0, 100, 300], 25) is None


@pytest.mark.parametrize("block,text,rc", [
    ("outbuf", "", 0),                                                   # empty log
    ("outbuf", OUTBUF_LOG.replace("outbuf_bench: pass\n", ""), 0),       # no pass line
    ("outbuf", OUTBUF_LOG.replace("outbuf_bench: pass", "outbuf_bench: FAIL duty 44 %"), 1),
    ("outbuf", OUTBUF_LOG.replace("outbuf_fall_ps = 98.25\n", ""), 0),  # a figure missing
    ("outbuf", OUTBUF_LOG.replace("outbuf_f_mhz = 602.8\n", ""), 0),    # the line's frequency missing
    ("outbuf", OUTBUF_LOG.replace("outbuf_rise_ps = 112.5", "outbuf_rise_ps = #!garbled"), 0),
    ("bias", BIAS_LOG + " meas tran ib avg i(vdb) from=3.8u to=4u failed!\n", 0),   # failed measure
    ("bias", BIAS_LOG + "Error: unknown subckt: xb\n", 0),                      # ngspice error
    ("bias", BIAS_LOG, 1),                                                      # non-zero exit
    ("bias", "\x00\x13garbage t_start_ns\n", 0),
    ("counter", COUNTER_LOG.split("counter_check: f_hz 8.7E+08 cycle 1")[0], 0),  # cut short
    ("counter", COUNTER_LOG.replace("failures = 0", "failures = 1"), 0),        # FAIL lines against the figure
    ("counter", "counter_check: FAIL f=4E+08 cycle 7 count step 40, expected 8 to 8\n" + COUNTER_LOG, 0),
    ("counter", COUNTER_LOG.replace("ftop_mhz = 870\n", ""), 0),                # a figure missing
    ("counter", COUNTER_LOG.replace("window_top_ps = 955.83", "window_top_ps = 9x5"), 0),   # garbled
    ("counter", COUNTER_LOG.replace("ripple_ps 437.03", "ripple_ps #"), 0),     # a garbled ripple line
    ("counter", COUNTER_LOG.replace("counter_check: f_hz 6E+08 cycle 2 cnt 24 step 12\n", "").replace(
        "counter_check: f_hz 6E+08 cycle 1 cnt 12 step 12\n", ""), 0),          # no steps at 600 MHz
    ("counter", COUNTER_LOG + "Error: no such vector tb5\n", 0),              # ngspice error
    ("counter", COUNTER_LOG + " meas tran tb5 when v(xcn.bit5)=0.855 cross=1 from=1.05e-08 failed!\n", 0),
    ("counter", COUNTER_LOG, 1),                                                # non-zero exit
    ("dac", "i_b00_f000 = 3.8e-05\n", 0),                                       # dac points missing
])
def test_a_missing_or_garbled_log_fails(block, text, rc):
    fig, fails = x.read_run(block, text, rc)
    assert fails


def test_a_self_checking_bench_may_probe_with_failed_measures():
    # edge_det measures a second refref pulse that must not exist; its own checks judge it
    log = (" meas tran r2 when v(refref)=0.18 rise=2 from=1e-08 to=2e-08 failed!\n"
           "Error: measure  r2  when(WHEN) : out of interval\n"
           "tcheck_high_cycles = 12 of 24\ntcheck_turn_on_f = 0.875  (sampling instant about 208 ps)\n"
           "refref_delay_min_ps = 270\nrefref_delay_max_ps = 282\nedge_det_bench: pass\n")
    fig, fails = x.read_run("edge_det", log, 0)
    assert fails == []
    assert fig["tcheck_high_cycles"] == 12 and fig["refref_delay_max_ps"] == 282
    fig, fails = x.read_run("bias", log, 0)        # a bench without its own checks: that is a failure
    assert any("failed measure: r2" in f for f in fails)


def test_ring_top_extrapolates_a_little_only():
    fig = {f"f_z_{i}u_mhz": 1.0 * i for i in x.RING_MA}
    assert x.ring_at(fig, 1250.0) == pytest.approx(1250.0)
    assert x.ring_at(fig, 1400.0) is None
    assert x.ring_at(fig, 40.0) is None


def test_ring_top_reads_the_currents_that_ran():
    fig = {f"f_z_{i}u_mhz": 1.0 * i for i in x.RING_MA[1:]}      # 50 uA failed its measure
    assert x.ring_at(fig, 850.0) == pytest.approx(850.0)
    assert x.ring_at(fig, 60.0) is None
    del fig["f_z_1200u_mhz"]
    assert x.ring_at(fig, 850.0) is None


def dac_log(step_lsb=160.0, lsb=0.08e-6, bump=None):
    """A dac bench log with every band at fine 0 and 255 and band 20's fine sweep: base 480 U."""
    lines = []
    for b in range(64):
        for f in (0, 255):
            i = (480 + step_lsb * b + f) * lsb
            lines.append(f"i_b{b:02d}_f{f:03d} = {i:.9e}")
    for f in range(256):
        i = (480 + step_lsb * 20 + f + (bump if bump is not None and f >= 128 else 0)) * lsb
        lines.append(f"i_b20_f{f:03d} = {i:.9e}")
    return "\n".join(lines) + "\n"


def test_dac_known_steps_and_a_non_monotonic_msb():
    fig, fails = x.read_run("dac", dac_log(), 0)
    assert fails == []
    assert fig["own_lsb_min"] == pytest.approx(160.0) and fig["own_lsb_max"] == pytest.approx(160.0)
    assert fig["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-6) and fig["nonmono_fine"] == 0
    assert [r[2] for r in x.judge("dac", "a", fig, {})][:4] == ["pass"] * 4
    fig, _ = x.read_run("dac", dac_log(step_lsb=2 * 160.0), 0)
    assert x.judge("dac", "a", fig, {})[3][2] == "miss"
    fig, _ = x.read_run("dac", dac_log(bump=-1.2), 0)        # fine 127 -> 128 falls by 0.2 LSB
    verdicts = [r[2] for r in x.judge("dac", "d", fig, {})]
    assert fig["nonmono_fine"] == 1 and verdicts[1:3] == ["miss", "miss"]


def test_counter_failures_and_margins_judged_from_its_figures():
    fails = "counter_check: FAIL f=8.7E+08 cycle 2 count step 35, expected 17 to 18\n"
    # a ripple of 931 ps leaves 955.83 - 931 = 24.83 ps of setup at 870 MHz: the margin's failure
    log = fails + COUNTER_LOG.replace("failures = 0", "failures = 1").replace(
        "ripple_ps 429.93 window_ps 955.83", "ripple_ps 931 window_ps 955.83")
    fig, run_fails = x.read_run("counter", log, 0)
    assert run_fails == [] and fig["failures"] == 2 and "count step 35" in fig["fail_lines"]
    assert "setup margin 24.8 ps" in fig["fail_lines"]
    rows = x.judge("counter", "c", fig, {"_ftop": 870e6})
    assert [r[2] for r in rows] == ["miss", "pass", "pass", "miss"]
    assert "count step 35" in rows[0][1]
    fig["setup_ps_870"] = 50.0                                                  # just in
    assert [r[2] for r in x.judge("counter", "c", fig, {"_ftop": 870e6})][-1] == "pass"
    fig["hold_ps_870"] = -0.5                                                   # refref after the next rise
    assert [r[2] for r in x.judge("counter", "c", fig, {"_ftop": 870e6})][-1] == "miss"
    rows = x.judge("counter", "c", fig, {"_ftop": 1.74e9})                      # ran at another ftop
    assert any(r[0] == "the deck ran at the case's ftop" and r[2] == "miss" for r in rows)
    # refref 200 ps later at 870 MHz: 6.4 ps after the next rise, a hold failure
    log = COUNTER_LOG.replace("refref_ps 2255.83", "refref_ps 2455.83")
    fig, run_fails = x.read_run("counter", log, 0)
    assert fig["failures"] == 1 and fig["hold_ps_870"] == pytest.approx(-6.4, abs=0.01)
    assert "hold margin -6.4 ps" in fig["fail_lines"]


def test_counter_deck_is_the_counter_bench_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    deck = x.make_deck("counter", "b", tmp_path, {"ftop": 1.46e9})
    lines = deck.splitlines()
    assert "* counter_check.sp: count steps, levels and capture edges at three frequencies" in lines
    assert ".param ftop=1.46e+09" in lines and ".param vdd=1.71" in lines and ".temp 125" in lines
    assert f'.include "{tmp_path / "cells.sp"}"' in lines
    cells = (tmp_path / "cells.sp").read_text()
    assert cells.count(".include") == 2 and "/analog/edge_det.sp" in cells and "/analog/counter.sp" in cells
    assert not any(ln.strip().startswith(".include") and "../analog/" in ln for ln in lines)
    with pytest.raises(x.CrossError):
        x.make_deck("counter", "b", tmp_path, None)                             # no ftop
    monkeypatch.chdir(tmp_path)                                                 # a relative run folder
    (tmp_path / "run").mkdir()
    deck = x.make_deck("counter", "b", Path("run"), {"ftop": 1.46e9})
    assert f'.include "{tmp_path / "run" / "cells.sp"}"' in deck.splitlines()


SA_LOG = """sa_latch_bench: FAIL r1 did not resolve within 10 ns
tres_r1""_ps = -1E+12
tres_r2""_ps = 420
tres_r3""_ps = 610
tres_r4""_ps = 700.5
latch o0 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o1 trip_up_mv = 5.02 trip_down_mv = -9.02 offset_mv = -2 hysteresis_mv = 14.04
latch o2 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o3 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o4 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o5 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o6 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o7 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o8 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o9 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o10 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o11 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o12 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o13 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o14 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o15 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
trip_up_mean_mv = 3.145
trip_down_mean_mv = -3.395
offset_mean_mv = -0.125
offset_sigma_mv = 0.5
hysteresis_mean_mv = 6.54
hysteresis_max_mv = 14.04
sa_latch_bench: FAIL hysteresis 14.04 mV, over two of the ramp's 1 mV steps
aperture_ps = 267.42
aperture_ck_ps = 64.5
sa_latch_bench: 2 failures
"""


def test_sa_latch_log_and_an_unresolved_latch():
    fig, fails = x.read_run("sa_latch", SA_LOG, 1)
    assert fig["tres_r1_ps"] == -1e12 and fig["tres_r4_ps"] == 700.5 and fig["hysteresis_mv_max"] == 14.04
    assert fig["aperture_ck_ps"] == 64.5 and fig["trip_down_mean_mv"] == -3.395
    assert any("did not resolve" in f for f in fails) and any("exited 1" in f for f in fails)
    assert any("hysteresis 14.04" in f for f in fails)
    rows = x.judge("sa_latch", "a", fig, {"_self_ok": False})
    assert rows[0][2] == "miss" and "r1" in rows[0][1]
    assert rows[1][0].startswith("the ramp's hysteresis") and rows[1][2] == "miss" and rows[1][1] == "14.04 mV"
    fig["tres_r1_ps"] = 300.0
    assert x.judge("sa_latch", "a", fig, {"_self_ok": True})[0][2] == "pass"
    fig["tres_r1_ps"] = 5200.0
    assert x.judge("sa_latch", "a", fig, {"_self_ok": True})[0][2] == "miss"
    fig["hysteresis_max_mv"] = 2.04
    assert x.judge("sa_latch", "a", fig, {"_self_ok": True})[1][2] == "pass"
    fig["hysteresis_max_mv"] = 3.04
    assert x.judge("sa_latch", "a", fig, {"_self_ok": True})[1][2] == "miss"


def test_sa_latch_log_missing_or_garbled():
    # a figure missing, or the per-latch lines disagreeing with the summary, fails the run
    _, fails = x.read_run("sa_latch", SA_LOG.replace("aperture_ck_ps = 64.5\n", ""), 1)
    assert any("aperture_ck_ps" in f for f in fails)
    _, fails = x.read_run("sa_latch", SA_LOG.replace("hysteresis_max_mv = 14.04", "hysteresis_max_mv = 6.04"), 1)
    assert any("hysteresis" in f and "lines" in f for f in fails)
    short = "\n".join(l for l in SA_LOG.splitlines() if not l.startswith("latch o15 "))
    _, fails = x.read_run("sa_latch", short, 1)
    assert any("15 latch hysteresis lines" in f for f in fails)


def test_headers_name_the_kit_through_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    h = x.corner_header("a")
    assert '.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"' in h
    assert "/nokit" not in h and "/opt" not in h
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(x.CrossError):
        x.corner_header("a")

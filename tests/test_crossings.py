# ---------------------------------------------------------------------------------------------
# test_crossings: header swap, log reading and rows of model/crossings.py
# ---------------------------------------------------------------------------------------------
import os
import sys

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

COUNTER_LOG = """f_mhz = 4e+08 cycle = 1 cnt = 10 step = 8 tcheck_v = 1.7
f_mhz = 4e+08 cycle = 2 cnt = 18 step = 8 tcheck_v = 1.7
refref_delay_ps = 290  refref_width_ps = 2400  at f = 4e+08
ripple_ps = 600  window_ps = 1540  at f = 4e+08
f_mhz = 6.3e+08 cycle = 1 cnt = 12 step = 12 tcheck_v = 0
f_mhz = 6.3e+08 cycle = 2 cnt = 25 step = 13 tcheck_v = 0
refref_delay_ps = 300  refref_width_ps = 1500  at f = 6.3e+08
ripple_ps = 1060  window_ps = 1093.7  at f = 6.3e+08
counter_bench: pass
"""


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
    assert fig["steps_400"] == "8" and fig["steps_630"] == "12/13"
    assert fig["ripple_ps_630"] == 1060 and fig["window_ps_630"] == 1093.7 and fig["refref_delay_ps_400"] == 290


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
    rows = x.judge("counter", "a", fig, {"_self_ok": True, "_ftop": 8e8})
    ripple = [r for r in rows if r[0].startswith("ripple")]
    assert [r[2] for r in ripple] == ["pass", "miss"]       # 1060 ps against 1093.7 - 50


def test_lvlshift_rail_to_rail_at_the_case_supply():
    fig = {}
    for k in x.LS_CASES:
        fig.update({f"f_{k}_mhz": 500, f"vr_{k}": 1.0, f"ls_hi_{k}": 1.70, f"ls_lo_{k}": 0.01,
                    f"tdr_{k}": 2e-10, f"tdf_{k}": 3e-10, f"p_ls_{k}_mw": 0.8})
    assert [r[2] for r in x.judge("lvlshift", "a", fig, {})][:3] == ["pass"] * 3
    fig["ls_hi_low"] = 1.70 / 2
    fig["ls_lo_top"] = 0.1
    assert [r[2] for r in x.judge("lvlshift", "a", fig, {})][:3] == ["miss", "pass", "miss"]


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
    ("counter", COUNTER_LOG.split("ripple")[0], 0),                             # cut short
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


def test_counter_ripple_read_over_a_period_is_judged_with_the_period():
    log = COUNTER_LOG.replace("ripple_ps = 1060  window_ps = 1093.7  at f = 6.3e+08",
                              "ripple_ps = 100  window_ps = 1093.7  at f = 6.3e+08")
    fig, _ = x.read_run("counter", log, 0)
    rows = [r for r in x.judge("counter", "a", fig, {"_self_ok": True}) if r[0].startswith("ripple")]
    assert rows[1][2] == "miss" and "1687" in rows[1][1]        # 100 + 1587 ps


SA_LOG = """sa_latch_bench: FAIL r1 did not resolve within 10 ns
tres_r1""_ps = -1E+12
tres_r2""_ps = 420
tres_r3""_ps = 610
tres_r4""_ps = 700.5
latch o0 trip_up_mv = 3.02 trip_down_mv = -3.02 offset_mv = 0 hysteresis_mv = 6.04
latch o1 trip_up_mv = 5.02 trip_down_mv = -9.02 offset_mv = -2 hysteresis_mv = 14.04
offset_mean_mv = -1
offset_sigma_mv = 1.41
aperture_ps = 267.42
sa_latch_bench: 1 failures
"""


def test_sa_latch_log_and_an_unresolved_latch():
    fig, fails = x.read_run("sa_latch", SA_LOG, 1)
    assert fig["tres_r1_ps"] == -1e12 and fig["tres_r4_ps"] == 700.5 and fig["hysteresis_mv_max"] == 14.04
    assert any("did not resolve" in f for f in fails) and any("exited 1" in f for f in fails)
    rows = x.judge("sa_latch", "a", fig, {"_self_ok": False})
    assert rows[0][2] == "miss" and "r1" in rows[0][1]
    fig["tres_r1_ps"] = 300.0
    assert x.judge("sa_latch", "a", fig, {"_self_ok": True})[0][2] == "pass"
    fig["tres_r1_ps"] = 5200.0
    assert x.judge("sa_latch", "a", fig, {"_self_ok": True})[0][2] == "miss"


def test_headers_name_the_kit_through_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    h = x.corner_header("a")
    assert '.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice"' in h
    assert "/nokit" not in h and "/opt" not in h
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(x.CrossError):
        x.corner_header("a")

# Half-period path check (design review O5, S2)

`make -C flow/sta` synthesises sta_top (phase_detect, loop_filter and code_map with their own
falling-edge capture flops and rising-edge code flops, the sequencer's controls from rising-edge
flops) with yosys onto sky130_fd_sc_hd at ss_100C_1v60 and times it in OpenSTA with a 20 ns fref
and a 5 % derate (half_period.sdc). The capture flops are negedge and the code flops posedge, so the
falling-to-rising paths are timed on half a period; the report's start point reads "falling
edge-triggered flip-flop". The analog inputs arrive as the design notes give them, timed from the
fref rising edge at which the ring is sampled: cnt 9.7 ns after it (the count's settling at 295
MHz; the calibration's points reach about 277 MHz, where it settles later), pl and tcheck 5 ns after it (the latches' resolution at ss). The check
prints three figures and fails on a negative half-period slack:

| figure | paths |
|---|---|
| `half_period_slack_ns` | launched by the capture flops on fref falling: phi_h, the codes, the registers of the count and code |
| `capture_slack_ns` | from cnt, pl and tcheck into the capture flops (their setup at fref falling) |
| `full_cycle_slack_ns` | launched by the rising-edge flops |

The kit has no 125 C Liberty: ss_100C_1v60 stands for the slow, hot corner. Netlists and logs go to
build/ (not kept).

Recipe: read_slang --keep-hierarchy (pd_fast, lf_fast and cm_fast, the half-period selects, adds,
clip and register mux, are kept as netlists of their own), synth -noalumacc -noabc, dfflibmap, abc
with "strash; dch; map; buffer -p; upsize; dnsize", no lpflow cells. abc maps the kept modules at a
1 ns target (FAST_PS), that is for depth alone, and the rest at 8.5 ns (TARGET_PS); mapped at
8.5 ns, the small fast modules met it alone and were mapped for area. abc sees each module against
a 5 fF load, so a signal that fans out in another module is decoded there. No sizing or buffering
beyond abc's: the flow's resizer is not run here, so the flops that fan out widely (the capture
flops, realign, the gains' sign bits) keep 1.4-2.5 ns from clock to output.

`make -C flow/sta full` synthesises the whole bamtune_logic (synth_full.tcl) and times it
(sta_full.tcl, the same constraints); it is an early look, not the flow. It prints the area of each
block and of the whole, full_cycle_slack_ns (rising-edge flops to rising-edge flops, and the inputs
other than rst_n to them), half_period_slack_ns, capture_slack_ns and the reset net's slack (one
unbuffered net here, printed and not taken), and fails when the whole is over 250 000 um2 or the
full cycle under +2 ns (design review S1).

Figures of `make o5` (yosys 0.69, OpenSTA 3.1.0, sky130_fd_sc_hd__ss_100C_1v60) on commit fb1b4e4
(branch s2, the half-period path of design review S2):

| figure | value | worst path |
|---|---|---|
| half_period_slack_ns | +2.437 | the captured count bit cnt[1] through the count select, the candidate mux, the 19-bit add and the clip into the fine register |
| full_cycle_slack_ns | +0.720 | from the gain's shift bit kp[0] through q's carry-save sum, the clamp, a candidate and the fast add into the fine register |
| capture_slack_ns | -0.087 | cnt[0] into its capture flop: 9.7 ns of arrival and 0.371 ns of setup against 10 ns |
| area | 71 138 um2 | |

On commit 7539cf2, with the Booth product and the carry-save tree on the half period and the
count's arrival at zero, the same check read -2.482, -0.922 and 49 829 um2. abc moves the
full-cycle figure by up to 0.8 ns between equivalent texts of the same logic (design failure 46).
The count's capture is the analog boundary's own miss, not the filter's: at 295 MHz the count
settles too close to fref falling, and at the calibration's lowest points (about 277 MHz) later
still (signoff/pending: o5_half_period).

Recipe of `make -C flow/sta full`: read_slang --keep-hierarchy, the blocks kept apart (area by
block), yosys's techmap with choices/han-carlson.v beside the standard map so that every $lcu is a
Han-Carlson prefix, then abc by block with "strash; dch; map; topo; buffer; upsize; dnsize": the
kept half-period modules at FAST_PS (1 ns), phase_detect, loop_filter, code_map, the sequencer, the
registers and lock_detect at 8.5 ns, tcpc at 12 ns, cal_fit, calib and the top at 17 ns. abc's
"buffer -p" and plain "buffer" both stop on a node without fanout in tcpc; "topo" first lets
"buffer" run. Figures (yosys 0.69, OpenSTA 3.1.0, ss_100C_1v60, 5 % derate) of `make -C flow/sta full` on
commit d9c1d44 (the logic after the S1 and S2 work):

| block | area (um2) |
|---|---|
| tcpc (change path) | 110 277 |
| tcpc_terms | 39 851 |
| cal_fit | 79 874 |
| loop_filter (with lf_fast 9 062) | 67 703 |
| phase_detect (with pd_fast 3 044) | 10 638 |
| calib | 19 273 |
| regs | 8 392 |
| sequencer | 6 230 |
| code_map (with cm_fast 149) | 1 746 |
| lock_detect, top | 1 072 |
| whole logic | 345 056 |

full_cycle_slack_ns = -1.966 (the register port's addr[0] through the sequencer's controls into
the filter; flop to flop -1.755, from a sequencer flop through the filter's candidates into
code_map's last-fine register), half_period_slack_ns = +2.429, capture_slack_ns = -0.087 (the
count's arrival, as above), reset_slack_ns = -64.2 (unbuffered). Over the budget in area and in the
full cycle: signoff/pending, logic_budget. The sequencer's controls (realign, int_en, codes_en)
are decoded from the register port's write in the same cycle; sta_top registers them, which is why
`make o5` reads its full cycle above zero and this recipe does not. A sequencer that acted on a
registered write (one edge later) was tried: the logic bench's fallback change 12 -> 8 then locked
in 8.12 us against 8 and a calibration request read busy one edge late; not kept.
`make -C flow/sta cal_fit` synthesises the calibration's fit unit alone (synth_cal_fit.tcl: its
106-bit adder as a Han-Carlson prefix adder from yosys's choices/han-carlson.v, then abc for delay
with buffering and sizing; until the S1 work the Han-Carlson map ran before any $lcu existed and
was not applied, so the figures below are yosys's own logarithmic $lcu map; it now runs beside the
standard map) and prints `cal_fit_reg_slack_ns`, the worst setup slack between its
flip-flops at ss_100C_1v60 with a 20 ns fref and a 5 % derate (paths from the unbuffered rst_n left
out; the flow buffers that net). Figures on the working tree (yosys 0.69, OpenSTA):
cal_fit_reg_slack_ns = 5.741, 76 159 um2. With the default mapping (ripple carry, abc without
buffering) the same unit missed by 17.6 ns: the flow must map wide adders as prefix adders.

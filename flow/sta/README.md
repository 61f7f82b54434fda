# Half-period path check (design review O5, S2)

`make -C flow/sta` synthesises sta_top (phase_detect, loop_filter and code_map with their own
falling-edge capture flops and rising-edge code flops, the sequencer's controls from rising-edge
flops) with yosys onto sky130_fd_sc_hd at ss_100C_1v60 and times it in OpenSTA with a 20 ns fref
and a 5 % derate (half_period.sdc). The capture flops are negedge and the code flops posedge, so the
falling-to-rising paths are timed on half a period; the report's start point reads "falling
edge-triggered flip-flop". The analog inputs arrive as the design notes give them, timed from the
fref rising edge at which the ring is sampled: cnt 9.7 ns after it (the count's settling at the
calibration's lowest point), pl and tcheck 5 ns after it (the latches' resolution at ss). The check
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

`make -C flow/sta full` runs the same recipe on the whole bamtune_logic as an early look at the
full-cycle paths and the area; it is not the flow.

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
The count's capture is the analog boundary's own miss, not the filter's: at the calibration's lowest
point the count settles too close to fref falling (signoff/pending: o5_half_period).

`make -C flow/sta full` maps the kept half-period modules with the rest at 8.5 ns and without
buffering, so its half-period paths are not this check's: on commit fb1b4e4 they read -3.442 ns
there (+2.221 ns with the kept modules mapped at FAST_PS as here, a change left to the whole
logic's own recipe).

`make -C flow/sta cal_fit` synthesises the calibration's fit unit alone (synth_cal_fit.tcl: its
106-bit adder as a Han-Carlson prefix adder from yosys's choices/han-carlson.v, then abc for delay
with buffering and sizing) and prints `cal_fit_reg_slack_ns`, the worst setup slack between its
flip-flops at ss_100C_1v60 with a 20 ns fref and a 5 % derate (paths from the unbuffered rst_n left
out; the flow buffers that net). Figures on the working tree (yosys 0.69, OpenSTA):
cal_fit_reg_slack_ns = 5.741, 76 159 um2. With the default mapping (ripple carry, abc without
buffering) the same unit missed by 17.6 ns: the flow must map wide adders as prefix adders.

# Half-period path check (design review O5)

`make -C flow/sta` synthesises sta_top (phase_detect, loop_filter and code_map with their own
falling-edge capture flops and rising-edge code flops, the sequencer's controls from rising-edge
flops) with yosys onto sky130_fd_sc_hd at ss_100C_1v60 and times it in OpenSTA with a 20 ns fref
and a 5 % derate (half_period.sdc). The capture flops are negedge and the code flops posedge, so the
falling-to-rising paths are timed on half a period; the report's start point reads "falling
edge-triggered flip-flop". It prints `half_period_slack_ns` (and `full_cycle_slack_ns` for the
rising-launched paths) and fails on a negative half-period slack. The kit has no 125 C Liberty:
ss_100C_1v60 stands for the slow, hot corner. Netlists and logs go to build/ (not kept).

Recipe: read_slang --keep-hierarchy (lf_fast and pd_fast, the carry-save sums of the fast path,
and cm_fast, the fine code's clip and register mux at its end, are kept as netlists of their own
so that abc maps them for depth alone), synth -noalumacc -noabc,
dfflibmap, abc with "strash; dch; map; buffer -p; upsize; dnsize" (the default delay script mapped a
24-bit add as a ripple chain, 12.7 ns), no lpflow cells. No sizing or buffering beyond abc's: the
flow's resizer is not run here.

`make -C flow/sta full` runs the same recipe on the whole bamtune_logic as an early look at the
full-cycle paths and the area; it is not the flow.

Figures of `make o5` on the working tree with the segmented coarse code (u[6:0], cb[2:0] in place of
the 63-bit thermometer; yosys 0.69, OpenSTA 3.1.0, sky130_fd_sc_hd__ss_100C_1v60):
half_period_slack_ns = -2.482, full_cycle_slack_ns = -0.922 (with the thermometer and the clip
mapped inside the top netlist: -2.664 and -1.402). The half-period path does not meet its budget
yet (negative slack), which tests/test_rtl.py lists as a failing test (test_half_period_sta).

`make -C flow/sta cal_fit` synthesises the calibration's fit unit alone (synth_cal_fit.tcl: its
106-bit adder as a Han-Carlson prefix adder from yosys's choices/han-carlson.v, then abc for delay
with buffering and sizing) and prints `cal_fit_reg_slack_ns`, the worst setup slack between its
flip-flops at ss_100C_1v60 with a 20 ns fref and a 5 % derate (paths from the unbuffered rst_n left
out; the flow buffers that net). Figures on the working tree (yosys 0.69, OpenSTA):
cal_fit_reg_slack_ns = 5.741, 76 159 um2. With the default mapping (ripple carry, abc without
buffering) the same unit missed by 17.6 ns: the flow must map wide adders as prefix adders.

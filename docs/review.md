# Review table: the design review of the plan, and a second review's cases

Each finding of the design review of the plan (findings O1-O5, L1-L3, B1-B3) and each case of the
second review of the plan, with the test or run that covers it in this project and its state.
States: **covered** (the named test or run exists and passes in CI), **covered, unmet** (it runs and
shows a miss, which stands in signoff/pending), **partly** (a part runs; what is missing is said),
**open** (waits for the part named).

## Design review of the plan

| id | finding, in short | test or run here | state |
|---|---|---|---|
| O1 | the first gains gave 1.79 MHz and 2.35 dB with the loop delay | `tests/test_loop.py`: model/loop.py, z-domain with the one-cycle delay and the RTL's gains, bandwidth and peaking at K x0.8, x1, x1.2 | see below |
| O2 | preset with R_R running at the new FCW piles up phase error | `tb/tb_loop.sv` case (a): phi_e within one cycle on the cycle after the preset (run by `tests/test_rtl.py`); lock_estimate row waits for the model bench | see below |
| O3 | gain trim left out the temperature factor | rtl tcpc computes K_est = fref FCW NF'(OTW_EST)/NF_EST; `tests/test_fit.py` (Python reference); the model bench's g K/K_nom print at ss 125 C and ff -40 C waits for the model | partly |
| O4 | model against transistors must compare a frequency step, not a phase step | the loop bench starts 75 LSB below its own 600 MHz word with half a period of phase error (model/run.py, benches/loop.sp); the model run on the same start waits for the real-number model | partly |
| O5 | the falling-to-rising filter path was 15-22 ns against 9.5 | `make o5` (flow/sta): synthesis of phase_detect, loop_filter and code_map and OpenSTA at ss_100C_1v60 with the half-period constraint | see below |
| L1 | fref on an ls0 edge: tcheck, refref's gate and latches 0/6 disagree | edge_det: tcheck alone picks chain A (ls3) or B (ls9), each away from t_r when it is used; refref half a period after the last count; `make sweeps` runs model/l1_sweep.py (fref across both ls0 edges in 2 ps steps at tt) | see below |
| L2 | dead, stuck or flat ring leaves g from a failed fit | rtl: cal_fail sets g = 1, g clamped, dead-ring restart and dead bit; `tb/tb_loop.sv` cases (f) and (g) | see below |
| L3 | band window without hysteresis; coarse step not 160 | code_map hysteresis [16, 240), coarse unit = 160 unit devices of the same mirror (analog/dac.sp); the dco bench prints the coarse step in fine LSB at every corner | see below |
| B1 | range at the binding corners | the dco bench at all three corners and both temperature ends (range rows) | see below |
| B2 | bias and DAC noise shared through vbp | RC low-pass on vbp with a start-up bypass in analog/bias.sp; the noise bench's .noise with and without it waits for the noise bench | partly |
| B3 | phase spacing at ss 600 MHz | level shifters and ring stages sized by Pelgrom arithmetic (comments in analog/lvlshift.sp, analog/ring.sp); the phases bench under mismatch waits | partly |

## Second review of the plan (cases)

| case | in short | here | state |
|---|---|---|---|
| 1 | integer lock is a dead zone with a limit cycle, not white quantization | phase_detect takes the variable phase at the quantizer's mid-point (m + 1/2), so lock straddles a phase edge and phi_e is never zero; the quantization term from the locked model's phase record waits for the noise bench | fixed in the logic; noise term open |
| 2 | after sleep the estimate uses a restored FC_OUT from another temperature | not built yet: the wake-up measurement of FC_OUT at OTW_LOCK within the preset cycles | open (pending) |
| 3 | code_map moves one band a cycle, so a large preset arrives late | the preset loads band and fine directly from OTW_EST and realigns R_R on the cycle those codes act; `tb/tb_loop.sv` case (d), FCW 8 to 12 and back | see below |

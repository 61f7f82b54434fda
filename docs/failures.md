# Design failures: cause and fix

Each entry is a failure met while building bamtune, with its cause and the fix (or the state, where
it is not fixed). Newest last within each part.

## The loop bench and co-simulation

1. **The co-simulated loop stalled at its first picoseconds.** ngspice 45 with the logic in d_cosim
   (Icarus, `simulation="ivlng"`) sat at t = 0.2 ps at full CPU with the logic's thread waiting in
   `next_advance_cb` and ngspice's in `step`. Cause: d_cosim's default treats the logic as
   irreversible, and ngspice rejected an early time step after the logic had seen it, which
   deadlocked the two. A design without a reset event ran, which hid it in small tests.
   Fix: `irreversible=0` on the d_cosim model (benches/gen_loop.py).
2. **The logic's trace file was never written under ngspice.** `$fopen`, `$display` and the other
   system tasks do nothing in the Icarus library that ngspice loads (the compiled design points at
   the command-line Icarus's system modules), so the wrapper's trace option opened nothing and, as
   written, would have ended the logic with `$finish`. Fix: the loop bench no longer asks for a
   trace; the wrapper puts out a `pre` marker bit that rises one reference edge after the first
   preset, and the bench times lock from the edge before it.
3. **Verilator through `ngspice vlnggen` could not take the logic.** The shim that vlnggen writes
   does not compile for a port wider than 64 bits (`VL_DATA` passed 5 arguments). The 74-bit output
   vector stays on Icarus.
4. **The transistor loop ran about three times too slowly for its 25-minute budget.** A first
   open-loop run at tt (fixed codes, 20 ns) took 32 s of analysis: the kit's MOSFETs each add
   about eight equations (5722 for some 670 devices), at about 36 ms a time point, 40 points a ns.
   Fixes so far: the 71 code lines leave the logic through a resistor standing for the driver
   cell's output resistance instead of 71 kit buffers (some 280 devices); KLU as the solver. The
   remaining time is recorded with the loop run (README, results).

## The logic

5. **Adders mapped as ripple chains.** Yosys's default abc script mapped the filter's adds as ripple
   chains (12.7 ns for a 24-bit add at ss_100C_1v60). Fix: the O5 target uses its own abc script
   (flow/sta/abc.constr and synth.tcl).
6. **abc sized the half-period path with the full-cycle logic.** It did not know the half period,
   so the fast sums were mapped as slowly as the full-cycle ones (-15 ns). Fix: the fast sums are
   modules of their own (`pd_fast`, `lf_fast`), synthesised and timed as such.
7. **The dead-ring test ran through the sequencer into the half-period path.** Fix: the count test
   is registered, so the restart acts one reference edge later.

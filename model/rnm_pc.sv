`timescale 1ns/1fs
// rnm_pc: real-number model of bamtune's phase converter (twelve StrongARM latches, pc.sp).
// Latch k compares ls[k] with ls[(k+6) mod 12] at its sampling instant and holds the result until
// the next: with complementary phases that is ls[k] at that instant,
//   pl[k] = ls[k] at (fref rising + T_AP + offset_k), shown T_RES later.
// T_AP: the latches' decision instant after fref. The loop bench's model run gives it the
// transistor loop's own (pc's ck delay plus the aperture deck's decision instant at the corner,
// design review U1); the model bench keeps 195 ps, the instant the L1 sweep measured at tt, 600 MHz.
// A constant sampling delay moves where the loop locks, not how it moves. Latch offsets are ideal
// (offset_k = 0). T_RES: the latch and its SR stage resolve within a few hundred ps; the logic
// reads pl on fref falling, 10 ns later, so its value does not matter while it is below that.
module rnm_pc #(
  parameter real T_AP  = 0.195,      // ns, sampling instant after fref rising
  parameter real T_RES = 0.30        // ns, decision to pl
) (
  input             fref,
  input      [11:0] ls,
  output reg [11:0] pl
);
  reg [11:0] s;
  initial pl = 12'd0;
  always @(posedge fref) begin
    #(T_AP) s = ls;
    pl <= #(T_RES) s;
  end
endmodule

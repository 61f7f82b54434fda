`timescale 1ns/1fs
// rnm_pc: real-number model of bamtune's phase converter (twelve StrongARM latches, pc.sp).
// Latch k compares ls[k] with ls[(k+6) mod 12] at its sampling instant and holds the result until
// the next: with complementary phases that is ls[k] at that instant,
//   pl[k] = ls[k] at (fref rising + T_AP + offset_k), shown T_RES later.
// T_AP is the sampling instant after fref's crossing that the L1 sweep measured on the latches at
// tt, 600 MHz: 0.117 T = 195 ps ("Phase detection: sa_latch, edge_det, counter, outbuf, pc",
// section Figures); it is not
// re-measured at the bench's corner, and a constant sampling delay moves where the loop locks,
// not how it moves. Latch offsets are ideal (offset_k = 0): the phases bench that draws the
// latches' and shifters' mismatch is not built yet, and a block run of the latch under mismatch
// is not made here. T_RES: the latch and its SR stage resolve within a few hundred ps; the logic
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

`timescale 1ns/1fs
// rnm_edge_det: real-number model of bamtune's edge detector (edge_det.sp).
//   tcheck: ls0 sampled at fref rising + T_TCH by a copy of the latch, shown T_RES later;
//   refref: one pulse a reference cycle, T_RR after the ls0 fall at (2.5 - f) T after fref
//   (f: ls0's phase at the sampling instant, T its period), i.e. the third ls0 fall after the
//   sampling instant when tcheck = 1 (ls0 high, f < 1/2) and the second when tcheck = 0: chain B
//   or A, picked by tcheck alone (design review L1).
// Delays: the tt figures of the block benches ("Phase detection: sa_latch, edge_det, counter,
// outbuf, pc", section Figures): tcheck's
// sampling instant 135 ps (ls0 rising) to 212 ps (falling), taken here as their mean, 0.17 ns;
// refref 274-282 ps after its ls0 fall at tt (about 355 ps at ss), 0.28 ns. They are not
// re-measured at the bench's corner.
module rnm_edge_det #(
  parameter real T_TCH = 0.17,       // ns, tcheck's sampling instant after fref rising
  parameter real T_RES = 0.30,       // ns, decision to tcheck
  parameter real T_RR  = 0.28,       // ns, ls0 fall to refref rising
  parameter real T_PW  = 0.30        // ns, refref pulse width
) (
  input      fref,
  input      ls0,
  output reg tcheck,
  output reg refref
);
  reg s;
  initial begin tcheck = 1'b0; refref = 1'b0; end
  always @(posedge fref) begin
    #(T_TCH) s = ls0;
    tcheck <= #(T_RES) s;
    repeat (s ? 3 : 2) @(negedge ls0);
    #(T_RR) refref = 1'b1;
    #(T_PW) refref = 1'b0;
  end
endmodule

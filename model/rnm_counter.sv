`timescale 1ns/1fs
// rnm_counter: real-number model of bamtune's counter (counter.sp): a 6-bit ripple count of ls0
// rising edges, latched on refref rising.
// The ripple settles T_RIP after an ls0 rise (the last bit's worst case: six TSPC stages); refref
// latches what has settled by then, and cnt shows it T_CAP later. A ripple slower than the half
// period plus refref's delay would latch an old count, as the circuit would. Delays: estimates
// from the block's design notes ("Phase detection: sa_latch, edge_det, counter, outbuf, pc",
// section Sizing arithmetic: the ripple must take less than T/2 + 290 ps - 50 ps at tt), not a
// run at the bench's corner.
module rnm_counter #(
  parameter real T_RIP = 0.35,       // ns, ls0 rise to the count settled
  parameter real T_CAP = 0.10        // ns, refref rise to cnt
) (
  input            ls0,
  input            refref,
  output reg [5:0] cnt
);
  reg [5:0] n = 6'd0, settled = 6'd0;
  initial cnt = 6'd0;
  always @(posedge ls0) begin
    n = n + 6'd1;
    settled <= #(T_RIP) n;
  end
  always @(posedge refref) cnt <= #(T_CAP) settled;
endmodule

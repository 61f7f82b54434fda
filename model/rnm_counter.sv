`timescale 1ns/1fs
// rnm_counter: real-number model of bamtune's counter (counter.sp): a 6-bit count of ls0 rising
// edges, latched on refref rising.
// The count settles T_RIP after an ls0 rise (stages 0 and 1 ripple, stages 2-5 switch together on
// w1); refref latches what has settled by then, and cnt shows it T_CAP later. A ripple slower than
// the half period plus refref's delay would latch an old count, as the circuit would. Delays:
// estimates from the block's design notes ("Phase detection: sa_latch, edge_det, counter, outbuf,
// pc", section Sizing arithmetic), not a run at the bench's corner.
// Hold limit: the toggle stages keep their state on dynamic nodes through each phase of their
// clock (ls0 for bit 0, bit 0 for bit 1, bit 1 for bits 2-5). A phase longer than the stage's
// limit loses the bit: the model flips it (bit 0, bit 1, or for stages 2-5 bit 5, the largest
// error), once a phase, checked at ls0's edges (refref needs ls0 edges too, so no capture falls
// between the loss and the check). Limits: the stages' shortest hold at ff, 1.89 V, 125 C (design
// notes, section Counter hold).
module rnm_counter #(
  parameter real T_RIP = 0.35,       // ns, ls0 rise to the count settled
  parameter real T_CAP = 0.10,       // ns, refref rise to cnt
  parameter real T_HOLD = 18.9,      // ns, stages 0 and 1 (counter_tspc): longest clock phase
  parameter real T_HOLD_W1 = 44.4    // ns, stages 2-5 (counter_tsph): longest phase of bit 1
) (
  input            ls0,
  input            refref,
  output reg [5:0] cnt
);
  reg [5:0] n = 6'd0, settled = 6'd0;
  reg started = 1'b0, lost0 = 1'b0, lost1 = 1'b0, lost2 = 1'b0;
  real t0 = 0.0, t1 = 0.0, t2 = 0.0;   // start of the current phase of each stage group's clock
  reg [5:0] prev;
  initial cnt = 6'd0;

  task check_hold;
    begin
      if (started) begin
        if (!lost0 && $realtime - t0 > T_HOLD) begin n[0] = ~n[0]; lost0 = 1'b1; end
        if (!lost1 && $realtime - t1 > T_HOLD) begin n[1] = ~n[1]; lost1 = 1'b1; end
        if (!lost2 && $realtime - t2 > T_HOLD_W1) begin n[5] = ~n[5]; lost2 = 1'b1; end
      end else begin
        started = 1'b1;
        t1 = $realtime;
        t2 = $realtime;
      end
      t0 = $realtime;
      lost0 = 1'b0;
    end
  endtask

  always @(posedge ls0) begin
    check_hold;
    prev = n;
    n = n + 6'd1;
    if (n[0] != prev[0]) begin t1 = $realtime; lost1 = 1'b0; end
    if (n[1] != prev[1]) begin t2 = $realtime; lost2 = 1'b0; end
    settled <= #(T_RIP) n;
  end
  always @(negedge ls0) begin
    check_hold;
    settled <= #(T_RIP) n;
  end
  always @(posedge refref) cnt <= #(T_CAP) settled;
endmodule

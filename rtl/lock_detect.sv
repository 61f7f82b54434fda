// lock_detect: lock after 16 consecutive cycles with |phi_h| <= 2 (one phase step); loss of lock
// when |phi_h| > 8 (four steps) on two consecutive cycles while locked. Any FCW write or preset
// clears lock (and lol); lol also clears at the next lock.
module lock_detect (
  input               fref,
  input               rst_n,
  input  signed [15:0] phi_h,
  input               valid,        // phi_h holds a tracking error
  input               clear,
  output reg          lock,
  output reg          lol
);
  reg [4:0] good;
  reg       bad_p;
  wire in_step = (phi_h >= -16'sd2) && (phi_h <= 16'sd2);
  wire out4    = (phi_h > 16'sd8) || (phi_h < -16'sd8);

  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      lock <= 1'b0; lol <= 1'b0; good <= 5'd0; bad_p <= 1'b0;
    end else if (clear || !valid) begin
      lock <= 1'b0; good <= 5'd0; bad_p <= 1'b0;
      if (clear) lol <= 1'b0;
    end else begin
      good  <= in_step ? ((good == 5'd16) ? 5'd16 : good + 5'd1) : 5'd0;
      bad_p <= out4;
      if (lock && out4 && bad_p) begin
        lock <= 1'b0; lol <= 1'b1; good <= 5'd0;
      end else if (!lock && in_step && good == 5'd15) begin
        lock <= 1'b1; lol <= 1'b0;
      end
    end
endmodule

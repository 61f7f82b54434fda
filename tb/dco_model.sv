`timescale 1ns/1ps
// dco_model: cycle-level behavioural ring, DAC, phase converter, edge detector and counter of
// bamtune, for the logic benches (real numbers).
//   f(OTW) = fref * k_T * (a0*OTW + b0)/(OTW + d0),  OTW = 160*band + fine (ideal DAC)
// The coarse DAC is segmented: each of the seven unary units u[k] adds 8 bands, the binary units
// cb[0], cb[1], cb[2] add 1, 2 and 4 bands, and the units' currents add:
//   band = 8*(u[0] + ... + u[6]) + cb.
// The default curve is near-linear and a little concave like a current-starved ring: 150 MHz at
// code 0, 130 kHz/LSB at 600 MHz (code 3185), 1.39 GHz at code 10335.
// The code registered at a fref rising edge acts from that edge; at each rising edge the phase
// theta (output cycles) gives, as the design notes ("Timing at the analog-logic boundary") define:
//   cnt = (floor(theta) + 2) mod 64, tcheck = frac < 1/2, pl[k] = ((frac - k/12) mod 1) < 1/2.
// Outputs change 1 ns after the edge; the logic captures them on the falling edge.
module dco_model (
  input             fref,
  input      [6:0]  u,
  input      [2:0]  cb,
  input      [7:0]  fine,
  output reg [5:0]  cnt,
  output reg [11:0] pl,
  output reg        tcheck
);
  real a0 = 116.0, b0 = 110540.0, d0 = 36815.0;   // the ring's curve (fref units)
  real k_T = 1.0;                                  // temperature factor
  real theta = 0.37;                               // phase, output cycles
  integer stuck = 0;                               // 1: counter and latches frozen (dead ring)
  integer code_prev = -1;
  real nf_last = 0.0;

  function automatic integer code_of(input [6:0] uu, input [2:0] c, input [7:0] f);
    integer k, b;
    begin
      b = c;
      for (k = 0; k < 7; k = k + 1) b = b + 8 * uu[k];
      code_of = 160 * b + f;
    end
  endfunction

  function automatic real nf(input integer otw);
    nf = k_T * (a0 * otw + b0) / (otw + d0);
  endfunction

  initial begin cnt = 6'd0; pl = 12'd0; tcheck = 1'b0; end

  always @(posedge fref) begin : step
    real fr, ph;
    integer k, n;
    #1;
    if (code_prev >= 0) begin
      nf_last = nf(code_prev);
      theta = theta + nf_last;
    end
    code_prev = code_of(u, cb, fine);
    if (!stuck) begin
      n  = $rtoi($floor(theta));
      fr = theta - n;
      cnt    = (n + 2) % 64;
      tcheck = (fr < 0.5);
      for (k = 0; k < 12; k = k + 1) begin
        ph = fr - k / 12.0;
        if (ph < 0.0) ph = ph + 1.0;
        pl[k] = (ph < 0.5);
      end
    end
  end
endmodule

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
//
// Measured curves (load_curve): instead of the formula, f(band, fine) from a tuning bench's table
// (lines "band fine f_hz"), linear in the fine code between the measured points of each band; two
// tables (cold and hot end) give a temperature in between as f = f_cold^(1-w) f_hot^w, w = the
// position of the temperature between the two ends (w_T), per code: the ring's k_T at each code
// moves as the two measured ends say. k_T still multiplies the result.
// Faults for the calibration's cases: stuck (counter and latches frozen: a dead ring), stuck_ls0
// (ls0 stuck: the counter, tcheck and latch 0 frozen, the other latches running), pl_stuck (the
// twelve latches frozen, the counter running), flat_nf > 0 (the frequency ignores the code),
// old_count (below 270 MHz the count shown on alternate cycles is the previous cycle's: a repeat).
// Disturbances for the filter's nearest-candidate case: jump (output cycles added to the phase at
// the next reference edge, once) and glitch (added to the count shown at the next edge, that edge
// only).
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
  integer stuck_ls0 = 0;                           // 1: ls0 stuck: counter, tcheck, pl[0] frozen
  integer pl_stuck = 0;                            // 1: the latches frozen, the counter running
  real flat_nf = 0.0;                              // > 0: NF regardless of the code
  integer old_count = 0;                           // 1: below 270 MHz, an old count on alternate cycles
  integer old_ph = 0;                              // alternation of the old count
  integer old_rep = 0;                             // old counts shown (each a repeat of the last count)
  real jump = 0.0;                                 // phase jump at the next edge, output cycles
  integer glitch = 0;                              // count offset at the next edge only
  integer use_table = 0;                           // 1: f from the measured table(s)
  integer have_hot = 0;
  real w_T = 0.0;                                  // 0: cold table, 1: hot table
  real ftab_c[0:16383], ftab_h[0:16383];           // f_hz at band*256 + fine
  integer code_prev = -1;
  real nf_last = 0.0;

  function automatic integer band_of(input [6:0] uu, input [2:0] c);
    integer k, b;
    begin
      b = c;
      for (k = 0; k < 7; k = k + 1) b = b + 8 * uu[k];
      band_of = b;
    end
  endfunction

  function automatic integer code_of(input [6:0] uu, input [2:0] c, input [7:0] f);
    integer k, b;
    begin
      b = c;
      for (k = 0; k < 7; k = k + 1) b = b + 8 * uu[k];
      code_of = 160 * b + f;
    end
  endfunction

  integer cur_b = 0, cur_f = 0;

  function automatic real nf(input integer otw);
    nf = k_T * (a0 * otw + b0) / (otw + d0);
  endfunction

  // NF at band b, fine f
  function automatic real nf_bf(input integer b, input integer f);
    real fc, fh;
    begin
      if (flat_nf > 0.0) nf_bf = flat_nf;
      else if (use_table) begin
        fc = ftab_c[b * 256 + f];
        fh = have_hot ? ftab_h[b * 256 + f] : fc;
        nf_bf = k_T * $exp((1.0 - w_T) * $ln(fc) + w_T * $ln(fh)) / 50.0e6;
      end else nf_bf = nf(160 * b + f);
    end
  endfunction

  // read a table "band fine f_hz" ('#' lines skipped) into the cold (hot = 0) or hot table; every
  // band needs fine 0 and 255, interior points are used where given
  task automatic load_curve(input string file, input integer hot);
    integer fd, b, f, k, n, r, lo, hi;
    real fz;
    reg [8*200-1:0] line;
    real pts[0:16383];
    reg  have[0:16383];
    begin
      for (k = 0; k < 16384; k = k + 1) have[k] = 1'b0;
      fd = $fopen(file, "r");
      if (fd == 0) begin $display("dco_model: error: cannot open %0s", file); $fatal(1, "dco_model: no curve"); end
      n = 0;
      while (!$feof(fd)) begin
        line = 0;
        r = $fgets(line, fd);
        if (r > 0 && line[8*r-1 -: 8] != "#") begin
          if ($sscanf(line, "%d %d %f", b, f, fz) == 3) begin
            if (b < 0 || b > 63 || f < 0 || f > 255 || fz <= 0.0) $fatal(1, "dco_model: bad line in %0s", file);
            pts[b * 256 + f] = fz; have[b * 256 + f] = 1'b1; n = n + 1;
          end else if (line[8*r-1 -: 8] != "\n") $fatal(1, "dco_model: unparsed line in %0s", file);
        end
      end
      $fclose(fd);
      for (b = 0; b < 64; b = b + 1) begin
        if (!have[b * 256] || !have[b * 256 + 255]) $fatal(1, "dco_model: band %0d lacks an end point in %0s", b, file);
        lo = 0;
        for (f = 1; f < 256; f = f + 1) if (have[b * 256 + f]) begin
          for (k = lo; k <= f; k = k + 1) begin
            fz = pts[b * 256 + lo] + (pts[b * 256 + f] - pts[b * 256 + lo]) * (k - lo) / (f - lo);
            if (hot) ftab_h[b * 256 + k] = fz; else ftab_c[b * 256 + k] = fz;
          end
          lo = f;
        end
      end
      if (hot) have_hot = 1; else use_table = 1;
    end
  endtask

  // shift every band above kb by df Hz (both tables): the L3 case's wide coarse step
  task automatic shift_above(input integer kb, input real df);
    integer k;
    for (k = (kb + 1) * 256; k < 16384; k = k + 1) begin
      ftab_c[k] = ftab_c[k] + df;
      if (have_hot) ftab_h[k] = ftab_h[k] + df;
    end
  endtask

  // shift every band by df Hz (both tables)
  task automatic shift_all(input real df);
    shift_above(-1, df);
  endtask

  // scale every band from kb up by x (both tables): a curve with a kink
  task automatic scale_from(input integer kb, input real x);
    integer k;
    for (k = kb * 256; k < 16384; k = k + 1) begin
      ftab_c[k] = ftab_c[k] * x;
      if (have_hot) ftab_h[k] = ftab_h[k] * x;
    end
  endtask

  initial begin cnt = 6'd0; pl = 12'd0; tcheck = 1'b0; end

  always @(posedge fref) begin : step
    real fr, ph;
    integer k, n;
    #1;
    if (code_prev >= 0) begin
      nf_last = nf_bf(cur_b, cur_f);
      theta = theta + nf_last + jump;
      jump = 0.0;
    end
    code_prev = code_of(u, cb, fine);
    cur_b = band_of(u, cb); cur_f = fine;
    if (!stuck) begin
      n  = $rtoi($floor(theta));
      fr = theta - n;
      if (!stuck_ls0) begin
        // below 270 MHz the count can come after the logic's capture: the last count stays shown
        if (old_count && nf_last * 50.0e6 < 270.0e6) old_ph = 1 - old_ph; else old_ph = 0;
        if (old_ph) old_rep = old_rep + 1;
        else cnt = ((n + 2 + glitch) % 64 + 64) % 64;
        glitch = 0;
        tcheck = (fr < 0.5);
      end
      if (!pl_stuck)
        for (k = 0; k < 12; k = k + 1) begin
          ph = fr - k / 12.0;
          if (ph < 0.0) ph = ph + 1.0;
          if (!(stuck_ls0 && k == 0)) pl[k] = (ph < 0.5);
        end
    end
  end
endmodule

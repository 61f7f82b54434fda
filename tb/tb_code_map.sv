`timescale 1ns/1ps
// tb_code_map: the segmented coarse code of code_map (the architecture, "Logic"; R3) against its
// known answers. u[k] = (k < band/8) for k = 0..6 and cb = band mod 8, so that the units add up to
// the band, 8*(u[0] + ... + u[6]) + cb = band.
//   reset: RESET_OTW = 3110 gives band 19, fine 70: u = 0000011, cb = 3
//   every band 0..63 loaded through the preset port: u, cb and the sum on the next edge, with
//   named answers at the ends and at the unary-binary boundary (band 7: u 0, cb 7; band 8: u 1,
//   cb 0; band 63: u 1111111, cb 7)
//   tracking across that boundary: fine leaving [16, 240) moves the band a cycle later, and u and
//   cb move on the same edge as the band (7 -> 8 -> 7)
//   dead-ring restart: back to RESET_OTW's codes
module tb_code_map;
  reg fref = 1'b0;
  always #10 fref = ~fref;
  reg               rst_n = 1'b1;
  reg signed [14:0] fine_raw = 15'sd128;
  reg               en = 1'b0, load = 1'b0, restart = 1'b0;
  reg        [5:0]  band_load = 6'd0;
  reg        [7:0]  fine_load = 8'd0;
  wire       [5:0]  band_next, band;
  wire       [7:0]  fine;
  wire       [6:0]  u;
  wire       [2:0]  cb;

  code_map #(.RESET_OTW(14'd3110)) dut (
    .fref(fref), .rst_n(rst_n), .fine_raw(fine_raw), .en(en), .load(load), .restart(restart),
    .band_load(band_load), .fine_load(fine_load), .band_next(band_next), .band(band), .fine(fine),
    .u(u), .cb(cb));

  integer passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin passed = passed + 1; $display("PASS %s", what); end
    else    begin failed = failed + 1; $display("FAIL %s", what); end
  endtask

  function automatic integer units(input [6:0] uu, input [2:0] c);
    integer k;
    begin
      units = c;
      for (k = 0; k < 7; k = k + 1) units = units + 8 * uu[k];
    end
  endfunction

  // drive on the falling edge, look after the rising edge
  task automatic edge_with(input bit l, input bit e, input bit r, input [5:0] bl, input [7:0] fl,
                           input integer fr);
    @(negedge fref);
    load = l; en = e; restart = r; band_load = bl; fine_load = fl; fine_raw = fr;
    @(posedge fref); #1;
  endtask

  integer b, bad, k;
  reg [6:0] u7, u8, u63;
  reg [2:0] c7, c8, c63;
  reg       same_edge;
  initial begin
    #1 rst_n = 1'b0;                                         // asynchronous reset
    #4;
    check(band == 6'd19 && fine == 8'd70 && u == 7'b0000011 && cb == 3'd3,
          $sformatf("reset codes of 3110: band %0d fine %0d u %b cb %0d (19, 70, 0000011, 3)", band, fine, u, cb));
    #20 rst_n = 1'b1;

    bad = 0;
    for (b = 0; b < 64; b = b + 1) begin
      edge_with(1'b1, 1'b0, 1'b0, b[5:0], 8'd100, 0);
      for (k = 0; k < 7; k = k + 1) if (u[k] !== (k < b / 8)) bad = bad + 1;
      if (cb !== b[2:0] || band !== b[5:0] || units(u, cb) != b) bad = bad + 1;
      if (b == 7)  begin u7 = u;  c7 = cb;  end
      if (b == 8)  begin u8 = u;  c8 = cb;  end
      if (b == 63) begin u63 = u; c63 = cb; end
    end
    check(bad == 0, $sformatf("bands 0..63 loaded: u = thermometer(band/8), cb = band mod 8 (%0d wrong)", bad));
    check(u7 == 7'b0000000 && c7 == 3'd7 && u8 == 7'b0000001 && c8 == 3'd0 &&
          u63 == 7'b1111111 && c63 == 3'd7,
          $sformatf("boundary: band 7 -> u %b cb %0d, band 8 -> u %b cb %0d, band 63 -> u %b cb %0d",
                    u7, c7, u8, c8, u63, c63));

    // tracking from band 7 across the unary-binary boundary and back
    edge_with(1'b1, 1'b0, 1'b0, 6'd7, 8'd200, 0);            // preset: band 7, fine 200
    edge_with(1'b0, 1'b1, 1'b0, 6'd0, 8'd0, 250);            // fine leaves [16, 240) upwards
    same_edge = (band == 6'd7 && u == 7'b0000000 && cb == 3'd7 && fine == 8'd250);
    edge_with(1'b0, 1'b1, 1'b0, 6'd0, 8'd0, 90);             // the band moves a cycle later
    same_edge = same_edge && (band == 6'd8 && u == 7'b0000001 && cb == 3'd0 && fine == 8'd90);
    edge_with(1'b0, 1'b1, 1'b0, 6'd0, 8'd0, 10);             // fine leaves downwards
    same_edge = same_edge && (band == 6'd8 && u == 7'b0000001 && cb == 3'd0);
    edge_with(1'b0, 1'b1, 1'b0, 6'd0, 8'd0, 170);
    same_edge = same_edge && (band == 6'd7 && u == 7'b0000000 && cb == 3'd7 && fine == 8'd170);
    check(same_edge, $sformatf("tracking 7 -> 8 -> 7: u and cb move with the band (now band %0d u %b cb %0d)",
                               band, u, cb));

    edge_with(1'b0, 1'b0, 1'b1, 6'd0, 8'd0, 0);              // dead-ring restart
    check(band == 6'd19 && fine == 8'd70 && u == 7'b0000011 && cb == 3'd3,
          $sformatf("restart: band %0d fine %0d u %b cb %0d (19, 70, 0000011, 3)", band, fine, u, cb));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_code_map: %0d failed", failed);
    $finish;
  end
endmodule

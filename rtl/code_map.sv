// code_map: tuning word -> coarse band and fine code, with hysteresis (L3), and the segmented
// coarse code of the DAC (R3).
//
// OTW = 160*band + fine. The band register is kept while fine = OTW - 160*band stays in [16, 240);
// when it leaves, the band moves by one a cycle later (and fine by -+160 with it, since the next
// fine is computed against the moved band), so the half-period path ends in a clip and a mux (O5).
// At a preset, band and fine are loaded directly from the preset word:
//   band = clamp(floor((OTW - 48)/160), 0, 63), fine = OTW - 160*band  (computed in tcpc),
// so a change of ten bands acts at once.
// The coarse DAC is segmented: seven unary units of 8 bands and binary units of 1, 2 and 4 bands,
//   u[k] = (k < band[5:3])  (k = 0..6, thermometer),   cb = band[2:0],
// so that band = 8*(u[0] + ... + u[6]) + cb. u and cb are registers of their own, loaded from the
// next band on the same edge as band, so the DAC sees flop outputs only.
module code_map #(parameter [13:0] RESET_OTW = 14'd4800) (
  input               fref,
  input               rst_n,
  input  signed [23:0] fine_raw,    // from loop_filter (half cycle)
  input               en,           // tracking: take the filter's fine code
  input               load,         // preset: take band_load/fine_load
  input               restart,      // dead ring: back to RESET_OTW's codes
  input         [5:0] band_load,
  input         [7:0] fine_load,
  output        [5:0] band_next,    // band of the next cycle (full cycle, to loop_filter)
  output reg    [5:0] band,
  output reg    [7:0] fine,
  output reg    [6:0] u,            // unary coarse units, 8 bands each (thermometer)
  output reg    [2:0] cb            // binary coarse units, 1, 2 and 4 bands
);
  localparam integer RB = (RESET_OTW < 48) ? 0 : ((RESET_OTW - 48) / 160 > 63) ? 63 : (RESET_OTW - 48) / 160;
  localparam [5:0] RESET_BAND = RB;
  localparam [7:0] RESET_FINE = RESET_OTW - 160 * RB;

  reg signed [23:0] fr_reg;         // last unclipped fine, for the band decision

  wire up   = (fr_reg >= 24'sd240) && (band != 6'd63);
  wire down = (fr_reg < 24'sd16) && (band != 6'd0);
  assign band_next = restart ? RESET_BAND : load ? band_load :
                     !en ? band : up ? band + 6'd1 : down ? band - 6'd1 : band;

  function automatic [6:0] unary(input [2:0] n);
    integer k;
    begin
      for (k = 0; k < 7; k = k + 1) unary[k] = (k < n);
    end
  endfunction

  // the fine register's next value: the filter's code clipped to [0, 255] when tracking
  wire       take       = en && !load && !restart;
  wire [7:0] fine_other = restart ? RESET_FINE : load ? fine_load : fine;
  wire [7:0] fine_next;
  cm_fast u_fast (.fine_raw(fine_raw), .take(take), .fine_other(fine_other), .fine_next(fine_next));

  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      band <= RESET_BAND; fine <= RESET_FINE;
      u <= unary(RESET_BAND[5:3]); cb <= RESET_BAND[2:0];
      fr_reg <= $signed({16'd0, RESET_FINE});
    end else begin
      band  <= band_next;
      u     <= unary(band_next[5:3]);
      cb    <= band_next[2:0];
      fine  <= fine_next;
      if (restart)   fr_reg <= $signed({16'd0, RESET_FINE});
      else if (load) fr_reg <= $signed({16'd0, fine_load});
      else if (en)   fr_reg <= fine_raw;
    end
endmodule

// cm_fast: the half-period end of code_map, the clip of the filter's fine code to [0, 255] and the
// fine register's input mux, kept as its own netlist so that synthesis maps it for depth alone
// (fine_raw arrives last; take and fine_other come from rising-edge registers).
(* keep_hierarchy *)
module cm_fast (
  input  signed [23:0] fine_raw,
  input                take,        // tracking: the next fine is the filter's, clipped
  input         [7:0]  fine_other,  // the next fine otherwise (reset, preset or held code)
  output        [7:0]  fine_next
);
  wire under = fine_raw[23];
  wire over  = |fine_raw[22:8];
  assign fine_next = !take ? fine_other : under ? 8'd0 : over ? 8'd255 : fine_raw[7:0];
endmodule

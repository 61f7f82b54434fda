// =================================================================================================
// code_map.sv: tuning word to band, fine and segmented coarse codes
// =================================================================================================
module code_map #(parameter [13:0] RESET_OTW = 14'd4800) (
  input               fref,
  input               rst_n,
  input  signed [14:0] fine_raw,    // from loop_filter (half cycle)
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

  // ---- band: kept while fine stays in [16, 240), moved by one a cycle after it leaves ---------
  reg signed [14:0] fr_reg;         // last unclipped fine, for the band decision

  wire up   = (fr_reg >= 15'sd240) && (band != 6'd63);
  wire down = (fr_reg < 15'sd16) && (band != 6'd0);
  assign band_next = restart ? RESET_BAND : load ? band_load :
                     !en ? band : up ? band + 6'd1 : down ? band - 6'd1 : band;

  function automatic [6:0] unary(input [2:0] n);
    integer k;
    begin
      for (k = 0; k < 7; k = k + 1) unary[k] = (k < n);
    end
  endfunction

  // ---- fine: the filter's code clipped to [0, 255] when tracking ------------------------------
  wire       take       = en && !load && !restart;
  wire [7:0] fine_other = restart ? RESET_FINE : load ? fine_load : fine;
  wire [7:0] fine_next;
  cm_fast u_fast (.fine_raw(fine_raw), .take(take), .fine_other(fine_other), .fine_next(fine_next));

  // ---- registers on fref rising; the DAC sees flop outputs only ------------------------------
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      band <= RESET_BAND; fine <= RESET_FINE;
      u <= unary(RESET_BAND[5:3]); cb <= RESET_BAND[2:0];
      fr_reg <= $signed({7'd0, RESET_FINE});
    end else begin
      band  <= band_next;
      u     <= unary(band_next[5:3]);
      cb    <= band_next[2:0];
      fine  <= fine_next;
      if (restart)   fr_reg <= $signed({7'd0, RESET_FINE});
      else if (load) fr_reg <= $signed({7'd0, fine_load});
      else if (en)   fr_reg <= fine_raw;
    end
endmodule

// -------------------------------------------------------------------------------------------------
// cm_fast: the fine code's clip and register mux
// -------------------------------------------------------------------------------------------------
(* keep_hierarchy *)
module cm_fast (
  input  signed [14:0] fine_raw,
  input                take,        // tracking: the next fine is the filter's, clipped
  input         [7:0]  fine_other,  // the next fine otherwise (reset, preset or held code)
  output        [7:0]  fine_next
);
  wire under = fine_raw[14];
  wire over  = |fine_raw[13:8];
  assign fine_next = !take ? fine_other : under ? 8'd0 : over ? 8'd255 : fine_raw[7:0];
endmodule

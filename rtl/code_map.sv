// code_map: tuning word -> coarse band (thermometer) and fine code, with hysteresis (L3).
//
// OTW = 160*band + fine. The band register is kept while fine = OTW - 160*band stays in [16, 240);
// when it leaves, the band moves by one a cycle later (and fine by -+160 with it, since the next
// fine is computed against the moved band), so the half-period path ends in a clip and a mux (O5).
// At a preset, band and fine are loaded directly from the preset word:
//   band = clamp(floor((OTW - 48)/160), 0, 63), fine = OTW - 160*band  (computed in tcpc),
// so a change of ten bands acts at once. therm[k] = (k < band) is a register of its own, so the
// DAC sees flop outputs only.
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
  output reg   [62:0] therm
);
  localparam integer RB = (RESET_OTW < 48) ? 0 : ((RESET_OTW - 48) / 160 > 63) ? 63 : (RESET_OTW - 48) / 160;
  localparam [5:0] RESET_BAND = RB;
  localparam [7:0] RESET_FINE = RESET_OTW - 160 * RB;

  reg signed [23:0] fr_reg;         // last unclipped fine, for the band decision

  wire up   = (fr_reg >= 24'sd240) && (band != 6'd63);
  wire down = (fr_reg < 24'sd16) && (band != 6'd0);
  assign band_next = restart ? RESET_BAND : load ? band_load :
                     !en ? band : up ? band + 6'd1 : down ? band - 6'd1 : band;

  function automatic [62:0] thermo(input [5:0] b);
    integer k;
    begin
      for (k = 0; k < 63; k = k + 1) thermo[k] = (k < b);
    end
  endfunction

  wire [7:0] fine_clip = fine_raw[23] ? 8'd0 : (|fine_raw[22:8]) ? 8'd255 : fine_raw[7:0];

  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      band <= RESET_BAND; fine <= RESET_FINE; therm <= thermo(RESET_BAND);
      fr_reg <= $signed({16'd0, RESET_FINE});
    end else begin
      band  <= band_next;
      therm <= thermo(band_next);
      if (restart) begin
        fine <= RESET_FINE; fr_reg <= $signed({16'd0, RESET_FINE});
      end else if (load) begin
        fine <= fine_load; fr_reg <= $signed({16'd0, fine_load});
      end else if (en) begin
        fine <= fine_clip; fr_reg <= fine_raw;
      end
    end
endmodule

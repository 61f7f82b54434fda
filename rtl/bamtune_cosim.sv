`timescale 1ps/1ps
// bamtune_cosim: bamtune_logic for ngspice's d_cosim (Icarus), with one input vector and one
// output vector, each within the Icarus shim's limit of 32 bits a port. Most significant bit first:
//   din  = {fref, tcheck, pl[11:0], cnt[5:0]}                 (din[19] = fref, din[0] = cnt[0])
//   dout = {pre, lol, lock, fine[7:0], u[6:0], cb[2:0]}         (dout[20] = pre, dout[0] = cb[0])
// u[6:0] drive the coarse DAC's seven unary units of 8 bands (thermometer), cb[2:0] its binary units
// of 1, 2 and 4 bands: band = 8*(u[0] + ... + u[6]) + cb, and the tuning word is 160*band + fine.
// For the first picosecond dout is all zero, so that d_cosim sees the reset codes arrive as a
// change: it passes on changes only, and a bit that never changed would stay at its start value of
// zero for the whole run.
//
// Reset and sequence. The logic is held in reset from the first picosecond to the first fref
// rising edge, and released there, once. Its registers take this wrapper's parameters as their
// reset values (FCW, CTRL, a, b, d, OTW_LOCK, FC_OUT, PSTEP, SETTLE), so the register port stays
// idle and nothing is written: after the release the sequencer runs settle (SETTLE cycles at
// RESET_OTW's codes) -> preset hold (seven edges) -> preset -> track by itself, and exactly one
// preset follows (from OTW_LOCK when EST_DIS = 1, with PSTEP applied at its realignment). With
// RESET_OTW = OTW_LOCK the codes do not move at that preset. Counting the release edge as the
// first fref rising edge, the sequencer leaves settle at edge SETTLE + 2 and loads the preset
// (load) at the seventh hold edge, edge SETTLE + 9; the realignment is the next edge. With
// SETTLE = 2: the preset at edge 11, ten reference edges after the release (SETTLE + 1 = 3 to
// leave settle, then seven of hold), and the realignment at edge 12, as the logic bench of this
// wrapper (tb_cosim) shows.
//
// pre is a bench marker, not a product output: it is set at the fref rising edge at which the
// sequencer's load is true (the preset edge, where the preset word, the gains and the codes are
// loaded) and stays high; it changes together with that edge's codes. The loop bench takes the
// fref rising edge just before pre rises as the preset's instant. Icarus under d_cosim runs
// without its system tasks, so the marker is how the bench learns of the preset.
//
// Parameters per run: iverilog -P bamtune_cosim.NAME=value. They are the registers' reset values
// (see regs for the register map) and the logic's own parameters:
//   FCW         control word, 8..12 (another value does not elaborate)
//   EST_DIS     1: preset from OTW_LOCK (fallback), 0: from the estimate of equation (6)
//   GEAR_DIS    1: no gear after the preset
//   COEF_VALID  1: a, b, d hold a fit (0: cal_fail, g = 1)
//   A, B, D     the fit's a, b, d, signed, 8 fractional bits (defaults: the fit of the behavioural
//               ring of the logic benches, a = 116.0, b = 110540.0, d = 36815.0)
//   OTW_LOCK    last locked word, 0..10335 (the preset word in fallback)
//   FC_OUT      output cycles a reference cycle at OTW_LOCK, unsigned 4.8 (3072 = 12.0)
//   FC_HOLD     1: FC_OUT is kept as given, not measured afresh at OTW_LOCK before the preset (the
//               wake-up measurement, R8); the loop bench keeps it (its preset at edge 11)
//   PSTEP       phase step in whole steps (T/12), added at the realignment
//   SETTLE      bias settle, reference cycles
//   RESET_OTW   the codes from reset until the preset (and after a dead-ring restart), 0..10335
//   K_NOM_HZ    nominal oscillator gain for the gain trim, Hz a fine LSB
//   TRACE       trace file name (Icarus benches only, below)
// Trace: built only for the Icarus benches (iverilog -DBAMTUNE_TRACE), never for d_cosim. With the
// plusarg +trace=FILE (or TRACE = "FILE"), one line per fref rising edge, after that edge's
// updates: time_ps phi_h otw band fine lock lol g8 (phi_h in half phase steps, otw = 160*band +
// fine, g8 = 256*g, the gain trim); the first line is a '#' header. Nothing is printed to stdout
// except on error.
module bamtune_cosim #(
  parameter [3:0]         FCW        = 4'd12,
  parameter               EST_DIS    = 1,
  parameter               GEAR_DIS   = 0,
  parameter               COEF_VALID = 1,
  parameter signed [31:0] A          = 32'sd29696,      // a = 116.0
  parameter signed [31:0] B          = 32'sd28298240,   // b = 110540.0
  parameter signed [31:0] D          = 32'sd9424640,    // d = 36815.0
  parameter [13:0]        OTW_LOCK   = 14'd4800,
  parameter [11:0]        FC_OUT     = 12'd3072,        // 12.0 in 4.8
  parameter               FC_HOLD    = 1,
  parameter signed [15:0] PSTEP      = 16'sd6,
  parameter [15:0]        SETTLE     = 16'd2,
  parameter [13:0]        RESET_OTW  = 14'd4800,
  parameter               K_NOM_HZ   = 130000,
  parameter               TRACE      = ""
) (
  input  [19:0] din,
  output [20:0] dout
);
  // parameters that the logic cannot hold do not elaborate (FCW is checked in regs)
  if ((EST_DIS != 0 && EST_DIS != 1) || (GEAR_DIS != 0 && GEAR_DIS != 1) ||
      (COEF_VALID != 0 && COEF_VALID != 1) || (FC_HOLD != 0 && FC_HOLD != 1)) begin : ctrl_out_of_range
    $error("bamtune_cosim: EST_DIS, GEAR_DIS, COEF_VALID and FC_HOLD are 0 or 1");
  end
  if ((OTW_LOCK > 14'd10335) || (RESET_OTW > 14'd10335)) begin : otw_out_of_range
    $error("bamtune_cosim: OTW_LOCK and RESET_OTW are tuning words, 0..10335");
  end

  wire        fref   = din[19];
  wire        tcheck = din[18];
  wire [11:0] pl     = din[17:6];
  wire [5:0]  cnt    = din[5:0];

  reg         rst_n = 1'b1;
  reg         rst_seen = 1'b0;
  wire [15:0] rdata;
  wire [6:0]  u;
  wire [2:0]  cb;
  wire [7:0]  fine;
  wire        lock, lol;

  bamtune_logic #(
    .RESET_OTW(RESET_OTW), .K_NOM_HZ(K_NOM_HZ), .FCW_RST(FCW), .EST_DIS_RST(EST_DIS[0]),
    .GEAR_DIS_RST(GEAR_DIS[0]), .COEF_VALID_RST(COEF_VALID[0]), .FC_HOLD_RST(FC_HOLD[0]), .A_RST(A), .B_RST(B), .D_RST(D),
    .OTW_LOCK_RST(OTW_LOCK), .FC_OUT_RST(FC_OUT), .PSTEP_RST(PSTEP), .SETTLE_RST(SETTLE)
  ) u_logic (
    .fref(fref), .rst_n(rst_n), .cnt(cnt), .pl(pl), .tcheck(tcheck), .we(1'b0), .addr(4'd0),
    .wdata(16'd0), .rdata(rdata), .u(u), .cb(cb), .fine(fine), .lock(lock), .lol(lol));

  // the preset marker: set at the edge where the sequencer loads the preset, held
  reg pre = 1'b0;
  always @(posedge fref) if (u_logic.load) pre <= 1'b1;

  assign dout = rst_seen ? {pre, lol, lock, fine, u, cb} : 21'd0;

  // reset from the first picosecond, released at the first fref rising edge
  initial begin
    #1 rst_n = 1'b0;
    rst_seen = 1'b1;
  end
  always @(posedge fref) if (rst_seen) rst_n <= 1'b1;

  // The trace uses Icarus's system tasks, which the library that ngspice loads does not have: a
  // design that calls them does not run there at all. So the trace is built only for the Icarus
  // benches (iverilog -DBAMTUNE_TRACE), never for d_cosim.
`ifdef BAMTUNE_TRACE
  // trace
  integer fd = 0;
  reg [1023:0] fname;
  initial begin
    if ($value$plusargs("trace=%s", fname)) fd = $fopen(fname, "w");
    else if (TRACE != "") fd = $fopen(TRACE, "w");
    if ((fd == 0) && ($test$plusargs("trace=") || TRACE != "")) begin
      $display("bamtune_cosim: error: cannot open the trace file");
      $finish;
    end
    if (fd != 0) $fdisplay(fd, "# time_ps phi_h otw band fine lock lol g8");
  end
  wire        [5:0]  tr_band = u_logic.band;
  wire        [13:0] tr_otw  = {tr_band, 7'd0} + {2'd0, tr_band, 5'd0} + {6'd0, fine};
  wire signed [15:0] tr_phi  = u_logic.phi_h;
  wire        [9:0]  tr_g8   = u_logic.g8;
  // ngspice ends the co-simulation without $finish, so each line is flushed as it is written.
  always @(posedge fref)
    if (fd != 0) begin
      $fstrobe(fd, "%0t %0d %0d %0d %0d %0d %0d %0d", $time, tr_phi, tr_otw, tr_band, fine, lock, lol, tr_g8);
      #1 $fflush(fd);
    end
`endif
endmodule

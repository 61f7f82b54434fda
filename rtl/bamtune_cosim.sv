`timescale 1ps/1ps
// bamtune_cosim: bamtune_logic for ngspice's d_cosim (Icarus): one input vector, and the output
// word in ports of at most 32 bits (the Icarus shim passes no more than 32 bits a port; a wider
// port leaves the outputs at zero, or stalls the run). In declaration order, each most significant
// bit first, the ports spell {pre, lol, lock, fine[7:0], therm[62:0]}.
//   din  = {fref, tcheck, pl[11:0], cnt[5:0]}      (din[19] = fref)
//   dout = {pre, lol, lock, fine[7:0], therm[62:0]} (dout[73] = pre)
// pre is a bench marker, not a product output: it rises at the fref edge of the first preset
// (the realignment, where phi_h first leaves zero) and stays high, so that the loop bench can
// time lock from that edge. Icarus under ngspice's d_cosim runs without its system tasks
// ($display, $fopen do nothing there), so the marker is how the bench learns of the preset.
// The logic is held in reset until the first fref rising edge. On the following edges the
// registers are written from the parameters over the register port, as the SoC would:
// CTRL, a, b, d, OTW_LOCK, FC_OUT, PSTEP, FCW, and SETTLE last. SETTLE ends the bias wait, so
// exactly one preset follows (from OTW_LOCK when EST_DIS = 1, with PSTEP applied at its
// realignment); with RESET_OTW = OTW_LOCK the codes do not move at that preset.
// Parameters per run: iverilog -P bamtune_cosim.NAME=value (A, B, D: the fit's a, b, d with 8
// fractional bits; the defaults are the fit of the behavioural ring in tb/tb_loop.sv).
// Trace: with the plusarg +trace=FILE (or the parameter TRACE = "FILE"), one line per fref rising
// edge, after that edge's updates: time_ps phi_h otw band fine lock lol g8 (phi_h in half phase
// steps, otw = 160*band + fine, g8 = 256*g, the gain trim); the first line is a '#' header.
// Nothing is printed to stdout except on error.
module bamtune_cosim #(
  parameter [3:0]         FCW        = 4'd12,
  parameter               EST_DIS    = 1,
  parameter               COEF_VALID = 1,
  parameter signed [31:0] A          = 32'sd29696,      // a = 116.0
  parameter signed [31:0] B          = 32'sd28298240,   // b = 110540.0
  parameter signed [31:0] D          = 32'sd9424640,    // d = 36815.0
  parameter [13:0]        OTW_LOCK   = 14'd4800,
  parameter [3:0]         FC_OUT     = 4'd12,
  parameter signed [15:0] PSTEP      = 16'sd6,
  parameter [15:0]        SETTLE     = 16'd2,
  parameter [13:0]        RESET_OTW  = 14'd4800,
  parameter               K_NOM_HZ   = 130000,
  parameter               TRACE      = ""
) (
  input  [19:0] din,
  output [10:0] dctl,
  output [30:0] dhi,
  output [31:0] dlo
);
  wire        fref   = din[19];
  wire        tcheck = din[18];
  wire [11:0] pl     = din[17:6];
  wire [5:0]  cnt    = din[5:0];

  reg         rst_n = 1'b1;
  reg         rst_seen = 1'b0;
  reg         released = 1'b0;
  reg         we = 1'b0;
  reg  [3:0]  addr = 4'd0;
  reg  [15:0] wdata = 16'd0;
  reg  [4:0]  step = 5'd0;
  wire [15:0] rdata;
  wire [62:0] therm;
  wire [7:0]  fine;
  wire        lock, lol;

  bamtune_logic #(.RESET_OTW(RESET_OTW), .K_NOM_HZ(K_NOM_HZ)) u_logic (
    .fref(fref), .rst_n(rst_n), .cnt(cnt), .pl(pl), .tcheck(tcheck), .we(we), .addr(addr),
    .wdata(wdata), .rdata(rdata), .therm(therm), .fine(fine), .lock(lock), .lol(lol));

  reg pre = 1'b0;
  always @(posedge fref) if (u_logic.phi_h != 16'sd0) pre <= 1'b1;
  // For the first picosecond the word is all zero, so that d_cosim sees the reset codes arrive as
  // a change: it passes on changes only, and a word that never changes would leave its outputs at
  // their start value of zero (the lowest code) for the whole run.
  wire [73:0] dout = rst_seen ? {pre, lol, lock, fine, therm} : 74'd0;
  assign {dctl, dhi, dlo} = dout;

  initial begin
    #1 rst_n = 1'b0;
    rst_seen = 1'b1;
  end

  // register writes on the edges after the release
  always @(posedge fref) begin
    if (!released) begin
      if (rst_seen) begin rst_n <= 1'b1; released <= 1'b1; end
    end else if (step <= 5'd12) begin
      step <= step + 5'd1;
      we   <= (step != 5'd12);
      case (step)
        5'd0:  begin addr <= 4'd1;  wdata <= {13'd0, COEF_VALID[0], 1'b0, EST_DIS[0]}; end
        5'd1:  begin addr <= 4'd2;  wdata <= A[15:0];  end
        5'd2:  begin addr <= 4'd3;  wdata <= A[31:16]; end
        5'd3:  begin addr <= 4'd4;  wdata <= B[15:0];  end
        5'd4:  begin addr <= 4'd5;  wdata <= B[31:16]; end
        5'd5:  begin addr <= 4'd6;  wdata <= D[15:0];  end
        5'd6:  begin addr <= 4'd7;  wdata <= D[31:16]; end
        5'd7:  begin addr <= 4'd8;  wdata <= {2'd0, OTW_LOCK}; end
        5'd8:  begin addr <= 4'd9;  wdata <= {12'd0, FC_OUT}; end
        5'd9:  begin addr <= 4'd10; wdata <= PSTEP; end
        5'd10: begin addr <= 4'd0;  wdata <= {12'd0, FCW}; end
        5'd11: begin addr <= 4'd11; wdata <= SETTLE; end
        default: begin addr <= 4'd0; wdata <= 16'd0; end
      endcase
    end
  end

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

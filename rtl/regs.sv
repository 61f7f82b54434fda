// regs: the register block of bamtune (16-bit, write on fref rising when we = 1; rdata combinational).
//   0 FCW[3:0] (8..12; other values refused, fcw_err)
//   1 CTRL: bit0 est_dis, bit1 gear_dis, bit2 coef_valid, bit3 cal_req (write 1: calibrate now;
//     reads 1 while a calibration or wake-up measurement runs), bit4 fc_hold (1: at a wake-up keep
//     FC_OUT as written, no remeasure)
//   2/3 a lo/hi   4/5 b lo/hi   6/7 d lo/hi  (signed, 8 fractional bits)
//   8 OTW_LOCK    9 FC_OUT (unsigned 4.8: output cycles a reference cycle at OTW_LOCK, R8)
//   10 PSTEP (signed steps)  11 SETTLE (cycles)
//   12 STATUS (read): bit0 lock, bit1 lol, bit2 cal_fail, bit3 dead, bit4 fcw_err, bit5 in_preset,
//      bit6 cal_busy
//   13 OTW now (read: 160*band + fine)   14 g (read, 8 fractional bits)   15 phi_h (read)
// An accepted FCW write while locked first saves OTW_LOCK := tcpc's lock snapshot of I_int (I_int
// itself when no snapshot of this lock exists yet) and FC_OUT := the old FCW (4.8: the loop held
// exactly FCW cycles a reference cycle while locked). coef_wr tells tcpc's terms unit that a, b or
// d change at this edge. The calibration (module calib)
// loads a, b, d with coef_valid, OTW_LOCK and FC_OUT at its end, or clears coef_valid when it
// fails; the wake-up measurement loads OTW_LOCK and FC_OUT. These take priority over a register
// write at the same edge.
// Reset values are parameters; the defaults are the product's (FCW 12, CTRL 0, a = b = d = 0,
// OTW_LOCK = RESET_OTW, FC_OUT 12.0, PSTEP 0, SETTLE 50). A nonzero PSTEP_RST is pending from reset,
// as a written PSTEP is, and acts at the first realignment. An FCW_RST outside 8..12 does not
// elaborate (the register never holds a refused word).
module regs #(
  parameter [13:0]        RESET_OTW      = 14'd4800,
  parameter [3:0]         FCW_RST        = 4'd12,
  parameter [0:0]         EST_DIS_RST    = 1'b0,
  parameter [0:0]         GEAR_DIS_RST   = 1'b0,
  parameter [0:0]         COEF_VALID_RST = 1'b0,
  parameter signed [31:0] A_RST          = 32'sd0,
  parameter signed [31:0] B_RST          = 32'sd0,
  parameter signed [31:0] D_RST          = 32'sd0,
  parameter [13:0]        OTW_LOCK_RST   = RESET_OTW,
  parameter [0:0]         FC_HOLD_RST    = 1'b0,
  parameter [11:0]        FC_OUT_RST     = 12'd3072,     // 12.0 in 4.8
  parameter signed [15:0] PSTEP_RST      = 16'sd0,
  parameter [15:0]        SETTLE_RST     = 16'd50
) (
  input               fref,
  input               rst_n,
  input               we,
  input         [3:0] addr,
  input        [15:0] wdata,
  output reg   [15:0] rdata,
  input               lock,
  input               lol,
  input               cal_fail,
  input               dead,
  input               in_preset,
  input               cal_busy,
  input               cal_coef_ld,  // from calib: a, b, d, coef_valid, OTW_LOCK, FC_OUT
  input               cal_coef_clr, // from calib: coef_valid := 0
  input               cal_pair_ld,  // from calib (wake-up): OTW_LOCK := cal_otw, FC_OUT := cal_fc
  input        [11:0] cal_fc,
  input        [13:0] cal_otw,
  input  signed [31:0] fit_a8,
  input  signed [31:0] fit_b8,
  input  signed [31:0] fit_d8,
  input        [13:0] i_int,
  input        [13:0] otw_now,
  input         [9:0] g8,
  input  signed [15:0] phi_h,
  input               pstep_clr,    // PSTEP applied this edge
  input               snap_valid,   // tcpc holds a snapshot of I_int taken in this lock
  input        [13:0] snap_otw,
  output reg    [3:0] fcw,
  output              fcw_wr,       // accepted FCW write at this edge
  output reg          est_dis,
  output reg          gear_dis,
  output reg          coef_valid,
  output reg          fc_hold,
  output              cal_req,      // calibrate now (write of CTRL with bit 3 set)
  output signed [31:0] a8,
  output signed [31:0] b8,
  output signed [31:0] d8,
  output reg   [13:0] otw_lock,
  output reg   [11:0] fc_out,
  output reg signed [15:0] pstep,
  output reg          pstep_pend,
  output reg   [15:0] settle,
  output reg          fcw_err,
  output              coef_wr       // a, b or d written or loaded at this edge
);
  if ((FCW_RST < 4'd8) || (FCW_RST > 4'd12)) begin : fcw_rst_out_of_range
    $error("regs: FCW_RST is outside 8..12");
  end

  reg [15:0] a_lo, a_hi, b_lo, b_hi, d_lo, d_hi;
  assign a8 = $signed({a_hi, a_lo});
  assign b8 = $signed({b_hi, b_lo});
  assign d8 = $signed({d_hi, d_lo});

  wire fcw_addr = we && (addr == 4'd0);
  wire fcw_ok   = (wdata >= 16'd8) && (wdata <= 16'd12);
  assign fcw_wr = fcw_addr && fcw_ok;
  assign cal_req = we && (addr == 4'd1) && wdata[3];
  assign coef_wr = (we && (addr >= 4'd2) && (addr <= 4'd7)) || cal_coef_ld;

  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      fcw <= FCW_RST; est_dis <= EST_DIS_RST; gear_dis <= GEAR_DIS_RST; coef_valid <= COEF_VALID_RST;
      fc_hold <= FC_HOLD_RST;
      a_lo <= A_RST[15:0]; a_hi <= A_RST[31:16]; b_lo <= B_RST[15:0]; b_hi <= B_RST[31:16];
      d_lo <= D_RST[15:0]; d_hi <= D_RST[31:16];
      otw_lock <= OTW_LOCK_RST; fc_out <= FC_OUT_RST; pstep <= PSTEP_RST;
      pstep_pend <= (PSTEP_RST != 16'sd0); settle <= SETTLE_RST; fcw_err <= 1'b0;
    end else begin
      if (pstep_clr) pstep_pend <= 1'b0;
      if (fcw_addr) begin
        fcw_err <= !fcw_ok;
        if (fcw_ok) begin
          fcw <= wdata[3:0];
          if (lock) begin otw_lock <= snap_valid ? snap_otw : i_int; fc_out <= {fcw, 8'd0}; end
        end
      end
      if (we)
        case (addr)
          4'd1:  begin est_dis <= wdata[0]; gear_dis <= wdata[1]; coef_valid <= wdata[2]; fc_hold <= wdata[4]; end
          4'd2:  a_lo <= wdata;
          4'd3:  a_hi <= wdata;
          4'd4:  b_lo <= wdata;
          4'd5:  b_hi <= wdata;
          4'd6:  d_lo <= wdata;
          4'd7:  d_hi <= wdata;
          4'd8:  otw_lock <= wdata[13:0];
          4'd9:  fc_out <= wdata[11:0];
          4'd10: begin pstep <= $signed(wdata); pstep_pend <= 1'b1; end
          4'd11: settle <= wdata;
          default: ;
        endcase
      if (cal_coef_ld) begin
        a_lo <= fit_a8[15:0]; a_hi <= fit_a8[31:16]; b_lo <= fit_b8[15:0]; b_hi <= fit_b8[31:16];
        d_lo <= fit_d8[15:0]; d_hi <= fit_d8[31:16]; coef_valid <= 1'b1;
        otw_lock <= cal_otw; fc_out <= cal_fc;
      end
      if (cal_coef_clr) coef_valid <= 1'b0;
      if (cal_pair_ld) begin otw_lock <= cal_otw; fc_out <= cal_fc; end
    end

  always @* begin
    case (addr)
      4'd0:  rdata = {12'd0, fcw};
      4'd1:  rdata = {11'd0, fc_hold, cal_busy, coef_valid, gear_dis, est_dis};
      4'd2:  rdata = a_lo;
      4'd3:  rdata = a_hi;
      4'd4:  rdata = b_lo;
      4'd5:  rdata = b_hi;
      4'd6:  rdata = d_lo;
      4'd7:  rdata = d_hi;
      4'd8:  rdata = {2'd0, otw_lock};
      4'd9:  rdata = {4'd0, fc_out};
      4'd10: rdata = pstep;
      4'd11: rdata = settle;
      4'd12: rdata = {9'd0, cal_busy, in_preset, fcw_err, dead, cal_fail, lol, lock};
      4'd13: rdata = {2'd0, otw_now};
      4'd14: rdata = {6'd0, g8};
      default: rdata = phi_h;
    endcase
  end
endmodule

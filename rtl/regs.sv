// regs: the register block of bamtune (16-bit, write on fref rising when we = 1; rdata combinational).
//   0 FCW[3:0] (8..12; other values refused, fcw_err)  1 CTRL: bit0 est_dis, bit1 gear_dis, bit2 coef_valid
//   2/3 a lo/hi   4/5 b lo/hi   6/7 d lo/hi  (signed, 8 fractional bits)
//   8 OTW_LOCK    9 FC_OUT     10 PSTEP (signed steps)  11 SETTLE (cycles)
//   12 STATUS (read): bit0 lock, bit1 lol, bit2 cal_fail, bit3 dead, bit4 fcw_err, bit5 in_preset
//   13 OTW now (read: 160*band + fine)   14 g (read, 8 fractional bits)   15 phi_h (read)
// An accepted FCW write while locked first saves OTW_LOCK := I_int and FC_OUT := the old FCW.
// Reset values are parameters; the defaults are the product's (FCW 12, CTRL 0, a = b = d = 0,
// OTW_LOCK = RESET_OTW, FC_OUT 12, PSTEP 0, SETTLE 50). A nonzero PSTEP_RST is pending from reset,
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
  parameter [3:0]         FC_OUT_RST     = 4'd12,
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
  input        [13:0] i_int,
  input        [13:0] otw_now,
  input         [9:0] g8,
  input  signed [15:0] phi_h,
  input               pstep_clr,    // PSTEP applied this edge
  output reg    [3:0] fcw,
  output              fcw_wr,       // accepted FCW write at this edge
  output reg          est_dis,
  output reg          gear_dis,
  output reg          coef_valid,
  output signed [31:0] a8,
  output signed [31:0] b8,
  output signed [31:0] d8,
  output reg   [13:0] otw_lock,
  output reg    [3:0] fc_out,
  output reg signed [15:0] pstep,
  output reg          pstep_pend,
  output reg   [15:0] settle,
  output reg          fcw_err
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

  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      fcw <= FCW_RST; est_dis <= EST_DIS_RST; gear_dis <= GEAR_DIS_RST; coef_valid <= COEF_VALID_RST;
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
          if (lock) begin otw_lock <= i_int; fc_out <= fcw; end
        end
      end
      if (we)
        case (addr)
          4'd1:  begin est_dis <= wdata[0]; gear_dis <= wdata[1]; coef_valid <= wdata[2]; end
          4'd2:  a_lo <= wdata;
          4'd3:  a_hi <= wdata;
          4'd4:  b_lo <= wdata;
          4'd5:  b_hi <= wdata;
          4'd6:  d_lo <= wdata;
          4'd7:  d_hi <= wdata;
          4'd8:  otw_lock <= wdata[13:0];
          4'd9:  fc_out <= wdata[3:0];
          4'd10: begin pstep <= $signed(wdata); pstep_pend <= 1'b1; end
          4'd11: settle <= wdata;
          default: ;
        endcase
    end

  always @* begin
    case (addr)
      4'd0:  rdata = {12'd0, fcw};
      4'd1:  rdata = {13'd0, coef_valid, gear_dis, est_dis};
      4'd2:  rdata = a_lo;
      4'd3:  rdata = a_hi;
      4'd4:  rdata = b_lo;
      4'd5:  rdata = b_hi;
      4'd6:  rdata = d_lo;
      4'd7:  rdata = d_hi;
      4'd8:  rdata = {2'd0, otw_lock};
      4'd9:  rdata = {12'd0, fc_out};
      4'd10: rdata = pstep;
      4'd11: rdata = settle;
      4'd12: rdata = {10'd0, in_preset, fcw_err, dead, cal_fail, lol, lock};
      4'd13: rdata = {2'd0, otw_now};
      4'd14: rdata = {6'd0, g8};
      default: rdata = phi_h;
    endcase
  end
endmodule

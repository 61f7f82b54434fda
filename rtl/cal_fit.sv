// cal_fit: the calibration's rational fit of bamtune (the architecture, "Logic", tcpc).
//
//   NF = (a*OTW + b)/(OTW + d), fitted by linearised least squares over up to 8 points
//   (OTW, NF): rows [OTW, 1, -NF], target NF*OTW.
//
// The points arrive as integers: x = OTW (14 bits) and Y = 4096*NF (unsigned 4.12, 16 bits). With
// them the rows [x, 1, -Y] and target x*Y solve for (4096 a, 4096 b, d), and every quantity up to
// the last division is an exact integer:
//   sums      Sx, Sxx, SY, SxY, SYY, SxxY, SxYY (Sxx < 2^31 ... SxYY < 2^49 for any 14-bit codes,
//             16-bit counts and n <= 8)
//   G = [[Sxx, Sx, -SxY], [Sx, n, -SY], [-SxY, -SY, SYY]],  h = [SxxY, SxY, -SxYY]
//   cofactors C11 = n SYY - SY^2, C12 = SY SxY - Sx SYY, C13 = n SxY - Sx SY,
//             C22 = Sxx SYY - SxY^2, C23 = Sxx SY - Sx SxY, C33 = Sxx n - Sx^2
//   D  = Sxx C11 + Sx C12 - SxY C13          (Gram determinant, 0 <= D < 2^69)
//   Da = SxxY C11 + SxY C12 - SxYY C13,  Db = SxxY C12 + SxY C22 - SxYY C23,
//   Dd = SxxY C13 + SxY C23 - SxYY C33       (|Db| < 2^102: the accumulator has 106 bits)
//   a8 = round(Da/(16 D)), b8 = round(Db/(16 D)), d8 = round(256 Dd/D), half away from zero.
// model/fit.py (fit_logic) is the same arithmetic in Python integers; the estimator bench holds
// the two to the same bits.
//
// fail (cal_fail), judged in this order, its reason held in `why` (model/fit.py WHY_*):
//   1 points:   fewer than 3 points, more than 8, or fewer than 3 distinct codes
//   2 singular: 2^24 D <= Sxx n SYY (the Gram determinant of the equilibrated columns <= 2^-24;
//               a flat curve or a dead ring's zero counts give D = 0)
//   3 register: a coefficient with |value| >= 2^31 (does not fit the registers)
//   4 slope:    a8 d8 - 256 b8 <= 0 (a d - b <= 0)
//   5 pole:     256 OTW + d8 <= 0 at a point (the pole at or above a point)
//   6 residual: 100 |4096 (a8 OTW + b8) - Y (256 OTW + d8)| > Y (256 OTW + d8) at a point (1 %)
//
// Datapath: one 106-bit adder/subtractor with an accumulator (ACC) and a shifted operand (MC),
// used as a radix-4 Booth multiplier (ACC +-= P*Q, two bits of P a cycle, adding 0, +-1 or +-2
// times MC and stopping at P's top bit), as a restoring divider (31 quotient bits a division) and
// for the sign tests; a 64-step program (the ROM below) sequences it, 9 multiply-accumulate steps
// a point for the sums and 9 for its residual. Latency from start to done, on the estimator
// bench's fitted cases: 1518 to 1657 reference cycles for 8 points (about 33 us at 50 MHz), 1182
// to 1244 for 5, 898 to 971 for 3, about 120 a point more; a fail comes sooner, at once for fewer
// than 3 or more than 8 points.
module cal_fit (
  input                fref,
  input                rst_n,
  input                clr,        // forget the points held (start of a calibration)
  input                pt_we,      // store one point this rising edge (up to 8 points)
  input         [13:0] pt_otw,     // its code, OTW = 160*band + fine
  input         [15:0] pt_nf,      // its measured NF, cycles a reference cycle, unsigned 4.12
  input                start,      // solve the points held (a pulse)
  output               busy,
  output               done,       // level: a result is held (cleared by clr or start)
  output               fail,       // with done: no fit (cal_fail)
  output signed [31:0] a8, b8, d8  // with done and !fail: the coefficients, 8 fractional bits
);
  localparam integer W = 106;       // accumulator: |Db| < 2^102, the divisor 16 D 2^31 < 2^104

  // ---- program: one step a word ---------------------------------------------------------------
  // kinds
  localparam [2:0] K_MAC = 3'd0, K_ABS = 3'd1, K_DIV = 3'd2, K_TEST = 3'd3, K_LOOP = 3'd4, K_END = 3'd5;
  // accumulator start of a MAC: zero, keep, or the destination's own value (dest += P*Q)
  localparam [1:0] I_ZERO = 2'd0, I_KEEP = 2'd1, I_LOAD = 2'd2;
  // P, the operand whose bits are stepped (only D8 may be negative)
  localparam [4:0] P_X = 5'd0, P_Y = 5'd1, P_N = 5'd2, P_SX = 5'd3, P_SXX = 5'd4, P_SY = 5'd5,
                   P_SXY = 5'd6, P_SYY = 5'd7, P_SXXY = 5'd8, P_SXYY = 5'd9, P_ONE = 5'd10,
                   P_K8 = 5'd11, P_K100 = 5'd12, P_K256 = 5'd13, P_K4096 = 5'd14, P_K2_24 = 5'd15,
                   P_D8 = 5'd16;
  // registers: Q operands and destinations
  localparam [4:0] R_X = 5'd0, R_Y = 5'd1, R_SX = 5'd2, R_SXX = 5'd3, R_SY = 5'd4, R_SXY = 5'd5,
                   R_SYY = 5'd6, R_SXXY = 5'd7, R_SXYY = 5'd8, R_C11 = 5'd9, R_C12 = 5'd10,
                   R_C13 = 5'd11, R_C22 = 5'd12, R_C23 = 5'd13, R_C33 = 5'd14, R_D = 5'd15,
                   R_T1 = 5'd16, R_T2 = 5'd17, R_T3 = 5'd18, R_A8 = 5'd19, R_B8 = 5'd20,
                   R_D8 = 5'd21, R_NONE = 5'd31;
  // tests: fail when ACC <= 0, ACC > 0, ACC >= 0, or no point lies strictly between the end codes
  localparam [1:0] T_LE0 = 2'd0, T_GT0 = 2'd1, T_GE0 = 2'd2, T_MID = 2'd3;
  // reasons (model/fit.py WHY_*)
  localparam [2:0] WHY_OK = 3'd0, WHY_POINTS = 3'd1, WHY_SINGULAR = 3'd2, WHY_REGISTER = 3'd3,
                   WHY_SLOPE = 3'd4, WHY_POLE = 3'd5, WHY_RESIDUAL = 3'd6;
  localparam [5:0] PC_ACCUM = 6'd0, PC_RESID = 6'd51;

  // word: kind[31:29] init[28:27] neg[26] absq/shift9[25] psel[24:20] qsel[19:15] dsel[14:10]
  //       why[9:7] test[6:5] | loop target[5:0]
  function automatic [31:0] mac(input [1:0] init, input neg, input absq, input [4:0] p, input [4:0] q,
                                input [4:0] d);
    mac = {K_MAC, init, neg, absq, p, q, d, 10'd0};
  endfunction
  function automatic [31:0] op(input [2:0] kind, input flag, input [4:0] d, input [2:0] why,
                               input [1:0] test, input [5:0] target);
    op = {kind, 2'd0, 1'b0, flag, 5'd0, 5'd0, d, why, test, 5'd0} | {26'd0, target};
  endfunction

  function automatic [31:0] rom(input [5:0] pc);
    case (pc)
      // sums, once a point (point i: x, Y)
      6'd0:  rom = mac(I_ZERO, 0, 0, P_X,    R_X,   R_T1);    // x^2
      6'd1:  rom = mac(I_LOAD, 0, 0, P_ONE,  R_T1,  R_SXX);   // Sxx += x^2
      6'd2:  rom = mac(I_LOAD, 0, 0, P_Y,    R_T1,  R_SXXY);  // SxxY += Y x^2
      6'd3:  rom = mac(I_ZERO, 0, 0, P_X,    R_Y,   R_T1);    // x Y
      6'd4:  rom = mac(I_LOAD, 0, 0, P_ONE,  R_T1,  R_SXY);   // SxY += x Y
      6'd5:  rom = mac(I_LOAD, 0, 0, P_Y,    R_T1,  R_SXYY);  // SxYY += x Y^2
      6'd6:  rom = mac(I_LOAD, 0, 0, P_Y,    R_Y,   R_SYY);   // SYY += Y^2
      6'd7:  rom = mac(I_LOAD, 0, 0, P_ONE,  R_X,   R_SX);    // Sx += x
      6'd8:  rom = mac(I_LOAD, 0, 0, P_ONE,  R_Y,   R_SY);    // SY += Y
      6'd9:  rom = op(K_LOOP, 0, R_NONE, WHY_OK, T_LE0, PC_ACCUM);
      6'd10: rom = op(K_TEST, 0, R_NONE, WHY_POINTS, T_MID, 6'd0);
      // cofactors of G (P is the narrower sum)
      6'd11: rom = mac(I_ZERO, 0, 0, P_N,    R_SYY, R_NONE);
      6'd12: rom = mac(I_KEEP, 1, 0, P_SY,   R_SY,  R_C11);   // n SYY - SY^2
      6'd13: rom = mac(I_ZERO, 0, 0, P_SY,   R_SXY, R_NONE);
      6'd14: rom = mac(I_KEEP, 1, 0, P_SX,   R_SYY, R_C12);   // SY SxY - Sx SYY
      6'd15: rom = mac(I_ZERO, 0, 0, P_N,    R_SXY, R_NONE);
      6'd16: rom = mac(I_KEEP, 1, 0, P_SX,   R_SY,  R_C13);   // n SxY - Sx SY
      6'd17: rom = mac(I_ZERO, 0, 0, P_SXX,  R_SYY, R_NONE);
      6'd18: rom = mac(I_KEEP, 1, 0, P_SXY,  R_SXY, R_C22);   // Sxx SYY - SxY^2
      6'd19: rom = mac(I_ZERO, 0, 0, P_SY,   R_SXX, R_NONE);
      6'd20: rom = mac(I_KEEP, 1, 0, P_SX,   R_SXY, R_C23);   // Sxx SY - Sx SxY
      6'd21: rom = mac(I_ZERO, 0, 0, P_N,    R_SXX, R_NONE);
      6'd22: rom = mac(I_KEEP, 1, 0, P_SX,   R_SX,  R_C33);   // Sxx n - Sx^2
      // determinant, and the singular test 2^24 D <= Sxx n SYY
      6'd23: rom = mac(I_ZERO, 0, 0, P_SXX,  R_C11, R_NONE);
      6'd24: rom = mac(I_KEEP, 0, 0, P_SX,   R_C12, R_NONE);
      6'd25: rom = mac(I_KEEP, 1, 0, P_SXY,  R_C13, R_D);     // D
      6'd26: rom = mac(I_ZERO, 0, 0, P_N,    R_SYY, R_T1);
      6'd27: rom = mac(I_ZERO, 0, 0, P_SXX,  R_T1,  R_NONE);
      6'd28: rom = mac(I_KEEP, 1, 0, P_K2_24, R_D,  R_NONE);  // Sxx n SYY - 2^24 D
      6'd29: rom = op(K_TEST, 0, R_NONE, WHY_SINGULAR, T_GE0, 6'd0);
      // a8 = round(Da / 16 D)
      6'd30: rom = mac(I_ZERO, 0, 0, P_SXXY, R_C11, R_NONE);
      6'd31: rom = mac(I_KEEP, 0, 0, P_SXY,  R_C12, R_NONE);
      6'd32: rom = mac(I_KEEP, 1, 0, P_SXYY, R_C13, R_NONE);  // Da
      6'd33: rom = op(K_ABS, 0, R_NONE, WHY_OK, T_LE0, 6'd0);
      6'd34: rom = mac(I_KEEP, 0, 0, P_K8,   R_D,   R_NONE);  // |Da| + 8 D
      6'd35: rom = op(K_DIV, 0, R_A8, WHY_REGISTER, T_LE0, 6'd0);
      // b8 = round(Db / 16 D)
      6'd36: rom = mac(I_ZERO, 0, 0, P_SXXY, R_C12, R_NONE);
      6'd37: rom = mac(I_KEEP, 0, 0, P_SXY,  R_C22, R_NONE);
      6'd38: rom = mac(I_KEEP, 1, 0, P_SXYY, R_C23, R_NONE);  // Db
      6'd39: rom = op(K_ABS, 0, R_NONE, WHY_OK, T_LE0, 6'd0);
      6'd40: rom = mac(I_KEEP, 0, 0, P_K8,   R_D,   R_NONE);
      6'd41: rom = op(K_DIV, 0, R_B8, WHY_REGISTER, T_LE0, 6'd0);
      // d8 = round(256 Dd / D)
      6'd42: rom = mac(I_ZERO, 0, 0, P_SXXY, R_C13, R_NONE);
      6'd43: rom = mac(I_KEEP, 0, 0, P_SXY,  R_C23, R_NONE);
      6'd44: rom = mac(I_KEEP, 1, 0, P_SXYY, R_C33, R_NONE);  // Dd
      6'd45: rom = op(K_ABS, 1, R_NONE, WHY_OK, T_LE0, 6'd0);  // 512 |Dd|
      6'd46: rom = mac(I_KEEP, 0, 0, P_ONE,  R_D,   R_NONE);  // 512 |Dd| + D
      6'd47: rom = op(K_DIV, 1, R_D8, WHY_REGISTER, T_LE0, 6'd0);
      // slope a8 d8 - 256 b8 > 0
      6'd48: rom = mac(I_ZERO, 0, 0, P_D8,   R_A8,  R_NONE);
      6'd49: rom = mac(I_KEEP, 1, 0, P_K256, R_B8,  R_NONE);
      6'd50: rom = op(K_TEST, 0, R_NONE, WHY_SLOPE, T_LE0, 6'd0);
      // pole and residual, once a point
      6'd51: rom = mac(I_ZERO, 0, 0, P_K256, R_X,   R_NONE);
      6'd52: rom = mac(I_KEEP, 0, 0, P_ONE,  R_D8,  R_T1);    // 256 x + d8
      6'd53: rom = op(K_TEST, 0, R_NONE, WHY_POLE, T_LE0, 6'd0);
      6'd54: rom = mac(I_ZERO, 0, 0, P_Y,    R_T1,  R_T2);    // Y (256 x + d8)
      6'd55: rom = mac(I_ZERO, 0, 0, P_X,    R_A8,  R_NONE);
      6'd56: rom = mac(I_KEEP, 0, 0, P_ONE,  R_B8,  R_T3);    // a8 x + b8
      6'd57: rom = mac(I_ZERO, 0, 0, P_K4096, R_T3, R_NONE);
      6'd58: rom = mac(I_KEEP, 1, 0, P_ONE,  R_T2,  R_T3);    // residual r
      6'd59: rom = mac(I_ZERO, 0, 1, P_K100, R_T3,  R_NONE);  // 100 |r|
      6'd60: rom = mac(I_KEEP, 1, 0, P_ONE,  R_T2,  R_NONE);  // 100 |r| - Y (256 x + d8)
      6'd61: rom = op(K_TEST, 0, R_NONE, WHY_RESIDUAL, T_GT0, 6'd0);
      6'd62: rom = op(K_LOOP, 0, R_NONE, WHY_OK, T_LE0, PC_RESID);
      default: rom = op(K_END, 0, R_NONE, WHY_OK, T_LE0, 6'd0);
    endcase
  endfunction

  // ---- points ---------------------------------------------------------------------------------
  reg [13:0] px [0:7];
  reg [15:0] py [0:7];
  reg  [3:0] npts;          // points held, 0..8
  reg        over;          // a ninth point was offered
  reg [13:0] xmin, xmax;    // end codes of the points held
  reg        mid;           // a point lies strictly between them (3 distinct codes)

  // ---- registers of the program ---------------------------------------------------------------
  reg [16:0] s_x;   reg [30:0] s_xx;  reg [18:0] s_y;   reg [32:0] s_xy;  reg [34:0] s_yy;
  reg [46:0] s_xxy; reg [48:0] s_xyy;
  reg signed [39:0] c11; reg signed [54:0] c12; reg signed [39:0] c13;
  reg signed [67:0] c22; reg signed [52:0] c23; reg signed [36:0] c33;
  reg signed [70:0] det;
  reg signed [39:0] t1;  reg signed [50:0] t2;  reg signed [61:0] t3;
  reg signed [31:0] ra, rb, rd;

  // ---- sequencer and datapath -----------------------------------------------------------------
  localparam [2:0] S_IDLE = 3'd0, S_FETCH = 3'd1, S_LOAD = 3'd2, S_RUN = 3'd3, S_ABS = 3'd4,
                   S_DIVCHK = 3'd5, S_DIVRUN = 3'd6;
  reg  [2:0] state;
  reg  [5:0] pc;
  reg  [2:0] idx;           // the point a per-point step works on
  reg        loaded;        // the I_LOAD start of this MAC is done
  reg        done_r, fail_r;
  reg  [2:0] why;
  reg signed [W-1:0] acc, mc;
  reg [49:0] mp;            // |P|, shifted right two bits a step
  reg        prev;          // the bit of P below mp[0] (radix-4 Booth)
  reg        sub;           // this MAC subtracts
  reg        qneg;          // sign of the value being divided (from K_ABS)
  reg  [4:0] cnt;           // quotient bits still to find
  reg [29:0] quo;           // quotient bits found (the last one joins at the sign step)

  wire [31:0] u      = rom(pc);
  wire  [2:0] u_kind = u[31:29];
  wire  [1:0] u_init = u[28:27];
  wire        u_neg  = u[26];
  wire        u_flag = u[25];
  wire  [4:0] u_p    = u[24:20];
  wire  [4:0] u_q    = u[19:15];
  wire  [4:0] u_d    = u[14:10];
  wire  [2:0] u_why  = u[9:7];
  wire  [1:0] u_test = u[6:5];
  wire  [5:0] u_tgt  = u[5:0];

  wire [13:0] cur_x = px[idx];
  wire [15:0] cur_y = py[idx];

  // Q: the register named by qsel, or by dsel while a MAC loads its destination
  wire  [4:0] rsel = (state == S_LOAD) ? u_d : u_q;
  reg signed [W-1:0] qv;
  always @* begin
    case (rsel)
      R_X:    qv = $signed({{(W-14){1'b0}}, cur_x});
      R_Y:    qv = $signed({{(W-16){1'b0}}, cur_y});
      R_SX:   qv = $signed({{(W-17){1'b0}}, s_x});
      R_SXX:  qv = $signed({{(W-31){1'b0}}, s_xx});
      R_SY:   qv = $signed({{(W-19){1'b0}}, s_y});
      R_SXY:  qv = $signed({{(W-33){1'b0}}, s_xy});
      R_SYY:  qv = $signed({{(W-35){1'b0}}, s_yy});
      R_SXXY: qv = $signed({{(W-47){1'b0}}, s_xxy});
      R_SXYY: qv = $signed({{(W-49){1'b0}}, s_xyy});
      R_C11:  qv = c11;
      R_C12:  qv = c12;
      R_C13:  qv = c13;
      R_C22:  qv = c22;
      R_C23:  qv = c23;
      R_C33:  qv = c33;
      R_D:    qv = det;
      R_T1:   qv = t1;
      R_T2:   qv = t2;
      R_T3:   qv = t3;
      R_A8:   qv = ra;
      R_B8:   qv = rb;
      R_D8:   qv = rd;
      default: qv = {W{1'b0}};
    endcase
  end

  // P: the stepped operand, as magnitude and sign
  reg [49:0] pv;
  reg        pneg;
  always @* begin
    pneg = 1'b0;
    case (u_p)
      P_X:     pv = {36'd0, cur_x};
      P_Y:     pv = {34'd0, cur_y};
      P_N:     pv = {46'd0, npts};
      P_SX:    pv = {33'd0, s_x};
      P_SXX:   pv = {19'd0, s_xx};
      P_SY:    pv = {31'd0, s_y};
      P_SXY:   pv = {17'd0, s_xy};
      P_SYY:   pv = {15'd0, s_yy};
      P_SXXY:  pv = {3'd0, s_xxy};
      P_SXYY:  pv = {1'd0, s_xyy};
      P_ONE:   pv = 50'd1;
      P_K8:    pv = 50'd8;
      P_K100:  pv = 50'd100;
      P_K256:  pv = 50'd256;
      P_K4096: pv = 50'd4096;
      P_K2_24: pv = 50'd1 << 24;
      P_D8:    begin pneg = rd[31]; pv = {18'd0, rd[31] ? -rd : rd}; end
      default: pv = 50'd0;
    endcase
  end

  // radix-4 Booth digit of P: bits {mp[1], mp[0], prev} give 0, +-1 or +-2 times MC
  wire [2:0] trip  = {mp[1:0], prev};
  wire       dzero = (trip == 3'b000) || (trip == 3'b111);
  wire       dtwo  = (trip == 3'b011) || (trip == 3'b100);
  wire       dneg  = mp[1];
  // the one adder: ACC +- MC, or +- 2 MC for a Booth digit of two
  wire                running = (state == S_RUN);
  wire signed [W-1:0] addend  = (running && dtwo) ? (mc <<< 1) : mc;
  wire                minus   = running ? (sub ^ dneg) : sub;
  wire signed [W-1:0] sum     = minus ? acc - addend : acc + addend;

  wire [3:0] npts_next = npts + 4'd1;
  wire       last_pt   = ({1'b0, idx} + 4'd1 >= npts);

  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      npts <= 4'd0; over <= 1'b0; xmin <= 14'h3fff; xmax <= 14'd0; mid <= 1'b0;
      state <= S_IDLE; pc <= 6'd0; idx <= 3'd0; loaded <= 1'b0;
      done_r <= 1'b0; fail_r <= 1'b0; why <= WHY_OK;
      acc <= {W{1'b0}}; mc <= {W{1'b0}}; mp <= 50'd0; prev <= 1'b0; sub <= 1'b0; qneg <= 1'b0;
      cnt <= 5'd0; quo <= 30'd0;
      s_x <= 0; s_xx <= 0; s_y <= 0; s_xy <= 0; s_yy <= 0; s_xxy <= 0; s_xyy <= 0;
      c11 <= 0; c12 <= 0; c13 <= 0; c22 <= 0; c23 <= 0; c33 <= 0; det <= 0;
      t1 <= 0; t2 <= 0; t3 <= 0; ra <= 0; rb <= 0; rd <= 0;
    end else if (clr) begin
      npts <= 4'd0; over <= 1'b0; xmin <= 14'h3fff; xmax <= 14'd0;
      state <= S_IDLE; done_r <= 1'b0; fail_r <= 1'b0; why <= WHY_OK;
    end else if (state == S_IDLE) begin
      if (start) begin
        done_r <= 1'b0; fail_r <= 1'b0; why <= WHY_OK;
        s_x <= 0; s_xx <= 0; s_y <= 0; s_xy <= 0; s_yy <= 0; s_xxy <= 0; s_xyy <= 0;
        mid <= 1'b0; idx <= 3'd0; pc <= PC_ACCUM; loaded <= 1'b0;
        if (over || npts < 4'd3) begin
          done_r <= 1'b1; fail_r <= 1'b1; why <= WHY_POINTS;
        end else state <= S_FETCH;
      end else if (pt_we) begin
        if (npts == 4'd8) over <= 1'b1;
        else begin
          px[npts[2:0]] <= pt_otw; py[npts[2:0]] <= pt_nf; npts <= npts_next;
          if (pt_otw < xmin) xmin <= pt_otw;
          if (pt_otw > xmax) xmax <= pt_otw;
        end
      end
    end else begin
      case (state)
        S_FETCH: case (u_kind)
          K_MAC: if (u_init == I_LOAD && !loaded) state <= S_LOAD;
                 else begin
                   if (u_init == I_ZERO) acc <= {W{1'b0}};
                   mc  <= qv;
                   mp  <= pv;
                   prev <= 1'b0;
                   sub <= u_neg ^ pneg ^ (u_flag & qv[W-1]);
                   loaded <= 1'b0;
                   state <= S_RUN;
                 end
          K_ABS: begin                              // mc <- ACC (x 512 on the flag), acc <- 0
                   qneg <= acc[W-1];
                   sub  <= acc[W-1];
                   mc   <= u_flag ? (acc <<< 9) : acc;
                   acc  <= {W{1'b0}};
                   state <= S_ABS;
                 end
          K_DIV: begin                              // divisor x 2^31: 16 D for a8, b8, 2 D for d8
                   mc  <= u_flag ? ($signed({{(W-71){1'b0}}, det}) <<< 32)
                                 : ($signed({{(W-71){1'b0}}, det}) <<< 35);
                   sub <= 1'b1;
                   state <= S_DIVCHK;
                 end
          K_TEST: begin
                   if ((u_test == T_LE0 && acc <= 0) || (u_test == T_GT0 && acc > 0) ||
                       (u_test == T_GE0 && acc >= 0) || (u_test == T_MID && !mid)) begin
                     done_r <= 1'b1; fail_r <= 1'b1; why <= u_why; state <= S_IDLE;
                   end else pc <= pc + 6'd1;
                 end
          K_LOOP: begin
                   if (cur_x != xmin && cur_x != xmax) mid <= 1'b1;
                   if (last_pt) begin idx <= 3'd0; pc <= pc + 6'd1; end
                   else begin idx <= idx + 3'd1; pc <= u_tgt; end
                 end
          default: begin                            // K_END: a fit
                   done_r <= 1'b1; fail_r <= 1'b0; why <= WHY_OK; state <= S_IDLE;
                 end
        endcase
        S_LOAD: begin acc <= qv; loaded <= 1'b1; state <= S_FETCH; end
        S_RUN: if (mp == 50'd0 && !prev) begin      // product done: write its destination
                 case (u_d)
                   R_SX:   s_x   <= acc[16:0];
                   R_SXX:  s_xx  <= acc[30:0];
                   R_SY:   s_y   <= acc[18:0];
                   R_SXY:  s_xy  <= acc[32:0];
                   R_SYY:  s_yy  <= acc[34:0];
                   R_SXXY: s_xxy <= acc[46:0];
                   R_SXYY: s_xyy <= acc[48:0];
                   R_C11:  c11   <= acc[39:0];
                   R_C12:  c12   <= acc[54:0];
                   R_C13:  c13   <= acc[39:0];
                   R_C22:  c22   <= acc[67:0];
                   R_C23:  c23   <= acc[52:0];
                   R_C33:  c33   <= acc[36:0];
                   R_D:    det   <= acc[70:0];
                   R_T1:   t1    <= acc[39:0];
                   R_T2:   t2    <= acc[50:0];
                   R_T3:   t3    <= acc[61:0];
                   R_A8:   ra    <= acc[31:0];
                   R_B8:   rb    <= acc[31:0];
                   R_D8:   rd    <= acc[31:0];
                   default: ;
                 endcase
                 pc <= pc + 6'd1;
                 state <= S_FETCH;
               end else begin
                 if (!dzero) acc <= sum;
                 mc   <= mc <<< 2;
                 prev <= mp[1];
                 mp   <= mp >> 2;
               end
        S_ABS: begin acc <= sum; pc <= pc + 6'd1; state <= S_FETCH; end
        S_DIVCHK: if (!sum[W-1]) begin              // quotient >= 2^31: not a register value
                    done_r <= 1'b1; fail_r <= 1'b1; why <= u_why; state <= S_IDLE;
                  end else begin
                    mc <= mc >>> 1; cnt <= 5'd30; quo <= 30'd0; state <= S_DIVRUN;
                  end
        S_DIVRUN: begin
                    if (cnt == 5'd0) begin                // last bit: sign the quotient
                      acc <= {W{1'b0}};                     // through the adder (S_RUN,
                      mc  <= $signed({{(W-31){1'b0}}, quo[29:0], !sum[W-1]});  // 1 x q)
                      mp  <= 50'd1;
                      prev <= 1'b0;
                      sub <= qneg;
                      state <= S_RUN;
                    end else begin
                      if (!sum[W-1]) acc <= sum;
                      quo <= {quo[29:0], !sum[W-1]};
                      mc  <= mc >>> 1;
                    end
                    cnt <= cnt - 5'd1;
                  end
        default: state <= S_IDLE;
      endcase
    end

  assign busy = (state != S_IDLE);
  assign done = done_r;
  assign fail = fail_r;
  assign a8 = (done_r && !fail_r) ? ra : 32'sd0;
  assign b8 = (done_r && !fail_r) ? rb : 32'sd0;
  assign d8 = (done_r && !fail_r) ? rd : 32'sd0;
endmodule

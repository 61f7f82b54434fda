// ==== tcpc: tuning-word estimate and gain trim ==================================================
module tcpc #(
  parameter K_NOM_HZ = 130000,
  parameter FREF_HZ = 50000000,
  // the registers' reset values, whose terms the unit holds from reset
  parameter signed [31:0] A_RST = 32'sd0,
  parameter signed [31:0] B_RST = 32'sd0,
  parameter signed [31:0] D_RST = 32'sd0,
  parameter [13:0]        L_RST = 14'd4800
) (
  input                fref,
  input                rst_n,
  input         [3:0]  fcw,
  input        [11:0]  fc_out,       // 4.8
  input        [13:0]  otw_lock,
  input  signed [31:0] a8,
  input  signed [31:0] b8,
  input  signed [31:0] d8,
  input                est_dis,
  input                coef_valid,
  input                coef_wr,      // a, b or d written or loaded at this edge
  input                snap_en,      // locked: the terms unit follows the integrator
  input        [13:0]  i_int,
  output       [13:0]  otw_p,        // preset word (OTW_EST, or OTW_LOCK in fallback)
  output        [5:0]  band_p,
  output        [7:0]  fine_p,
  output        [9:0]  g8,           // g with 8 fractional bits, 128..512
  output       [17:0]  kp_base,      // Kp16 = 16*alpha*g/2 as three signed powers of two
  output       [17:0]  ki_base,      // Ki256 = 256*beta*g/2
  output               cal_fail,
  output               est_used,     // the word is the estimate
  output               ready,        // the outputs hold the present inputs
  output               snap_valid,   // the terms hold a snapshot of this lock
  output       [13:0]  snap_otw,     // its word
  output               kt_near       // kT = FC_OUT/NF(OTW_LOCK) within 1 +- 1/16 (with ready)
);
  `include "bamtune_defs.svh"

  // fref/K_nom as a 10-bit mantissa: MC * 2^(EC - 9)
  localparam [63:0] C0S = (64'd1 * FREF_HZ << 20) / K_NOM_HZ;
  localparam integer C0_MSB = $clog2(C0S + 1) - 1;
  localparam [9:0]  MC = C0S >> (C0_MSB - 9);
  localparam integer EC = C0_MSB - 20;

  function automatic [6:0] msb54(input [53:0] x);
    integer i;
    begin
      msb54 = 7'd0;
      for (i = 0; i < 54; i = i + 1) if (x[i]) msb54 = i[6:0];
    end
  endfunction

  function automatic [22:0] g4(input [22:0] r, input [9:0] d, input integer i);   // g divide digit
    reg [22:0] s1, s2, s3;
    begin
      s1 = {13'd0, d} << (2 * i);
      s2 = {13'd0, d} << (2 * i + 1);
      s3 = ({13'd0, d} + {12'd0, d, 1'b0}) << (2 * i);
      if (r >= s3)      g4 = r - s3;
      else if (r >= s2) g4 = r - s2;
      else if (r >= s1) g4 = r - s1;
      else              g4 = r;
    end
  endfunction

  function automatic [1:0] g4q(input [22:0] r, input [9:0] d, input integer i);
    reg [22:0] s1, s2, s3;
    begin
      s1 = {13'd0, d} << (2 * i);
      s2 = {13'd0, d} << (2 * i + 1);
      s3 = ({13'd0, d} + {12'd0, d, 1'b0}) << (2 * i);
      g4q = (r >= s3) ? 2'd3 : (r >= s2) ? 2'd2 : (r >= s1) ? 2'd1 : 2'd0;
    end
  endfunction

  // ---- terms unit: rho = B/A, beta_a = a*rho, beta_b = b*rho, serial (43 cycles) ---------------
  wire [13:0]  t_l;
  wire [35:0]  t_ba;
  wire [33:0]  t_bb;
  wire [17:0]  t_rho;
  wire [17:0]  t_ns, t_na;
  wire         t_fail, t_fresh, t_gen, t_abd;
  tcpc_terms #(.A_RST(A_RST), .B_RST(B_RST), .D_RST(D_RST), .L_RST(L_RST)) u_terms (
    .fref(fref), .rst_n(rst_n), .a8(a8), .b8(b8), .d8(d8), .coef_wr(coef_wr), .otw_lock(otw_lock),
    .snap_en(snap_en), .i_int(i_int), .abd_ok(t_abd), .kl(t_l), .fresh(t_fresh), .gen(t_gen),
    .rho(t_rho), .ba(t_ba), .bb(t_bb), .ns(t_ns), .na(t_na), .fail(t_fail));

  wire terms_ok = t_abd && (t_l == otw_lock);
  assign snap_valid = t_abd && t_fresh && snap_en;
  assign snap_otw   = t_l;

  // ---- ready: the pipeline has held its inputs for six edges ---------------------------------
  wire [18:0] in_vec = {fcw, fc_out, est_dis, coef_valid, terms_ok, t_gen};
  reg  [18:0] in_prev;
  reg  [2:0]  age;
  wire        chg = (in_vec != in_prev);
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin in_prev <= 19'd0; age <= 3'd0; end
    else begin
      in_prev <= in_vec;
      age     <= chg ? 3'd0 : (age == 3'd7) ? age : age + 3'd1;
    end
  assign ready = (terms_ok || !coef_valid) && !chg && (age >= 3'd5);

  // ---- s1: num' = FCW*d - F*beta_b (18 fractional bits) at the change, den' = F*beta_a - FCW (32)
  // the next edge, on one multiplier; r = F*rho (26); FCW := F in fallback
  wire              use_est = !est_dis;
  wire signed [12:0] fs    = $signed({1'b0, fc_out});
  wire signed [35:0] mx    = chg ? $signed({{2{t_bb[33]}}, t_bb}) : $signed(t_ba);
  wire signed [48:0] pm    = fs * mx;
  wire signed [36:0] fd_w  = $signed({1'b0, fcw}) * d8;
  wire signed [47:0] weff  = use_est ? $signed({12'd0, fcw, 32'd0}) : $signed({12'd0, fc_out, 24'd0});
  wire signed [47:0] num_w = $signed({fd_w, 10'd0}) - pm;
  wire signed [47:0] den_w = pm - weff;
  wire        [29:0] r_w   = fc_out * t_rho;

  reg signed [47:0] num2, den2;
  reg        [29:0] r2;
  reg               est2, cv2, sf2;
  reg        [13:0] l2;
  reg        [17:0] ns2, na2;
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      num2 <= 48'sd0; den2 <= 48'sd0; r2 <= 30'd0; est2 <= 1'b0; cv2 <= 1'b0; sf2 <= 1'b1;
      l2 <= 14'd0; ns2 <= 18'd0; na2 <= 18'd0;
    end else begin
      if (chg) num2 <= num_w;
      if (!chg && age == 3'd0) den2 <= den_w;
      r2 <= r_w; est2 <= use_est; cv2 <= coef_valid;
      sf2 <= t_fail || !terms_ok; l2 <= otw_lock; ns2 <= t_ns; na2 <= t_na;
    end
  wire [30:0] tk2 = {1'b0, r2} + (31'd3 << 26);
  assign kt_near = (r2 >= (30'd15 << 22)) && (r2 <= (30'd17 << 22));

  // ---- s2: checks and normalisation ----------------------------------------------------------
  wire        fail_w = !cv2 || sf2 || (den2 <= 0) || (r2 == 30'd0);
  wire [6:0]  e_den  = msb54({6'd0, den2});
  wire [6:0]  sh     = (e_den > 7'd23) ? e_den - 7'd23 : 7'd0;
  wire [47:0] den_s  = den2 >> sh;
  wire signed [61:0] num_x = $signed({num2, 14'd0});                  // to den's 32 fractional bits
  wire [61:0] num_s  = num_x >>> sh;
  wire        neg_w  = num2[47];
  wire        ovf_w  = !neg_w && ((|num_s[61:39]) || (num_s[38:0] >= {den_s[23:0], 15'd0}));
  wire [17:0] nD = norm10({16'd0, den2});
  wire [17:0] nR = norm10({34'd0, r2});
  wire [17:0] nT = norm10({33'd0, tk2});

  reg [39:0] r3;
  reg [25:0] d13, d33;
  reg        fail3, neg3, ovf3, est3;
  reg [13:0] l3;
  reg [9:0]  mS3, mA3, mR3, mD3, mT3;
  reg [7:0]  eS3, eA3, eR3, eD3, eT3;
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      r3 <= 40'd0; d13 <= 26'd1; d33 <= 26'd3; fail3 <= 1'b1; neg3 <= 1'b0; ovf3 <= 1'b0; est3 <= 1'b0;
      l3 <= 14'd0; mS3 <= 10'd512; mA3 <= 10'd512; mR3 <= 10'd512; mD3 <= 10'd512; mT3 <= 10'd512;
      eS3 <= 8'd0; eA3 <= 8'd0; eR3 <= 8'd0; eD3 <= 8'd0; eT3 <= 8'd0;
    end else begin
      r3    <= {num_s[38:0], 1'b0};
      d13   <= {2'b00, den_s[23:0]};
      d33   <= {2'b00, den_s[23:0]} + {1'b0, den_s[23:0], 1'b0};
      fail3 <= fail_w; neg3 <= neg_w; ovf3 <= ovf_w; est3 <= est2; l3 <= l2;
      {eS3, mS3} <= ns2; {eA3, mA3} <= na2; {eR3, mR3} <= nR; {eD3, mD3} <= nD; {eT3, mT3} <= nT;
    end

  // ---- s3..s5: divide (OTW_EST), four digits a cycle on one unit, and g --------------------------
  // g = 4*sigma*A*r^2 / (den'^2 * (3 + r) * fref/K_nom); a mantissa m with msb index e stands for
  // m*2^(e-9), a product of two for n*2^(9 + carry)
  // divide: R' = 4*(R' - q*D*4^7), from R' = 2*num_s; the digits of floor(2*num_s/D), first first
  function automatic [43:0] dstep(input [41:0] r, input [41:0] d1, input [41:0] d3);   // {q, 4*rem}
    reg [41:0] d2, t;
    reg [1:0]  q;
    begin
      d2 = {d1[40:0], 1'b0};
      if (r >= d3)      begin q = 2'd3; t = r - d3; end
      else if (r >= d2) begin q = 2'd2; t = r - d2; end
      else if (r >= d1) begin q = 2'd1; t = r - d1; end
      else              begin q = 2'd0; t = r; end
      dstep = {q, t[39:0], 2'b00};
    end
  endfunction

  reg  [41:0] rq;
  reg  [15:0] q6;
  wire [41:0] d7  = {2'b00, d13[23:0], 16'd0} >> 2;             // D*4^7
  wire [41:0] d37 = {2'b00, d33[25:0], 14'd0};                  // 3*D*4^7
  wire [41:0] ru  = (age == 3'd2) ? {2'b00, r3} : rq;
  wire [43:0] u0  = dstep(ru, d7, d37);
  wire [43:0] u1  = dstep(u0[41:0], d7, d37);
  wire [43:0] u2  = dstep(u1[41:0], d7, d37);
  wire [43:0] u3  = dstep(u2[41:0], d7, d37);

  wire [19:0] p1 = mS3 * mA3;                    // sigma*A
  wire [19:0] p2 = mD3 * mD3;                    // den'^2
  wire [19:0] p5 = mR3 * mR3;                    // r^2
  wire [19:0] p6 = mT3 * MC;                     // (3 + r) * fref/K_nom
  reg [9:0]  n1_4, n2_4, n5_4, n6_4;
  reg signed [11:0] e1_4, e2_4, e5_4, e6_4;
  wire [19:0] p3 = n1_4 * n5_4;                  // sigma*A*r^2
  wire [19:0] p4 = n2_4 * n6_4;                  // den'^2*(3 + r)*fref/K_nom
  reg [9:0]  n3_5, n4_5;
  reg signed [11:0] e3_5, e4_5;
  // g mantissa ratio floor(n3 * 2^11 / n4), six radix-4 digits
  wire [22:0] gr0 = {2'b00, n3_5, 11'd0};
  wire [22:0] gr1 = g4(gr0, n4_5, 5);
  wire [22:0] gr2 = g4(gr1, n4_5, 4);
  wire [22:0] gr3 = g4(gr2, n4_5, 3);
  wire [22:0] gr4 = g4(gr3, n4_5, 2);
  wire [22:0] gr5 = g4(gr4, n4_5, 1);
  wire [11:0] gq  = {g4q(gr0, n4_5, 5), g4q(gr1, n4_5, 4), g4q(gr2, n4_5, 3),
                     g4q(gr3, n4_5, 2), g4q(gr4, n4_5, 1), g4q(gr5, n4_5, 0)};
  // g8 = gq * 2^(E3 - E4 + 14 - EC): sigma 24, A 8, r 26, den' 32 fractional bits
  wire [11:0] gq6 = gq;
  wire signed [11:0] gsh6 = e3_5 - e4_5 + 12'sd14 - EC;

  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      rq <= 42'd0; q6 <= 16'd0;
      n1_4 <= 10'd512; n2_4 <= 10'd512; n5_4 <= 10'd512; n6_4 <= 10'd512;
      e1_4 <= 12'sd0; e2_4 <= 12'sd0; e5_4 <= 12'sd0; e6_4 <= 12'sd0;
      n3_5 <= 10'd512; n4_5 <= 10'd512; e3_5 <= 12'sd0; e4_5 <= 12'sd0;
    end else begin
      // divide: digits 7-4 (age 2), 3-0 (age 3)
      if (age == 3'd2 || age == 3'd3) begin
        rq <= u3[41:0]; q6 <= {q6[7:0], u0[43:42], u1[43:42], u2[43:42], u3[43:42]};
      end
      // g: mantissa products (s3), their products (s4); the ratio in s6
      n1_4 <= p1[19] ? p1[19:10] : p1[18:9];
      n2_4 <= p2[19] ? p2[19:10] : p2[18:9];
      n5_4 <= p5[19] ? p5[19:10] : p5[18:9];
      n6_4 <= p6[19] ? p6[19:10] : p6[18:9];
      e1_4 <= $signed({4'd0, eS3}) + $signed({4'd0, eA3}) - 12'sd9 + $signed({11'd0, p1[19]});
      e2_4 <= $signed({4'd0, eD3}) + $signed({4'd0, eD3}) - 12'sd9 + $signed({11'd0, p2[19]});
      e5_4 <= $signed({4'd0, eR3}) + $signed({4'd0, eR3}) - 12'sd9 + $signed({11'd0, p5[19]});
      e6_4 <= $signed({4'd0, eT3}) + $signed({11'd0, p6[19]});
      n3_5 <= p3[19] ? p3[19:10] : p3[18:9];
      n4_5 <= p4[19] ? p4[19:10] : p4[18:9];
      e3_5 <= e1_4 + e5_4 + 12'sd9 + $signed({11'd0, p3[19]});
      e4_5 <= e2_4 + e6_4 + 12'sd9 + $signed({11'd0, p4[19]});
    end
  wire       fail6 = fail3;
  wire       neg6  = neg3;
  wire       ovf6  = ovf3;
  wire       est6  = est3;
  wire [13:0] l6   = l3;

  // ---- s6: the outputs, registered ----------------------------------------------------------
  wire [15:0] otw_r = ({1'b0, q6[15:1]}) + {15'd0, q6[0]};      // round half up: (q2 + 1) / 2
  wire [13:0] otw_e = neg6 ? 14'd0 : (ovf6 || otw_r > 16'd10335) ? 14'd10335 : otw_r[13:0];
  wire        eu_w  = est6 && !fail6;
  wire [13:0] ow_w  = eu_w ? otw_e : l6;

  // band = clamp(floor((OTW - 48)/160), 0, 63); floor(x/160) = (x*26215) >> 22 for x < 16384
  wire [13:0] x48  = (ow_w < 14'd48) ? 14'd0 : ow_w - 14'd48;
  wire [28:0] xm   = x48 * 15'd26215;
  wire [6:0]  bq   = xm[28:22];
  wire [5:0]  bd_w = (bq > 7'd63) ? 6'd63 : bq[5:0];
  wire [13:0] b160 = {bd_w, 7'd0} + {2'd0, bd_w, 5'd0};
  wire [13:0] fdif = ow_w - b160;
  wire [7:0]  fn_w = (fdif > 14'd255) ? 8'd255 : fdif[7:0];

  // g8 = gq * 2^gsh, clamped to [128, 512]; 1 on cal_fail
  wire [9:0] g_cl = (gsh6 >= 0) ? 10'd512 :
                    (gsh6 < -12'sd12) ? 10'd128 :
                    (((gq6 >> (-gsh6)) > 12'd512) ? 10'd512 :
                     ((gq6 >> (-gsh6)) < 12'd128) ? 10'd128 : (gq6 >> (-gsh6)));
  wire [9:0]  g_w   = fail6 ? 10'd256 : g_cl;

  reg [13:0] otw_q;
  reg [5:0]  band_q;
  reg [7:0]  fine_q;
  reg [9:0]  g_q;
  reg        fail_q, eu_q;
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      otw_q <= 14'd0; band_q <= 6'd0; fine_q <= 8'd0; g_q <= 10'd256;
      fail_q <= 1'b1; eu_q <= 1'b0;
    end else begin
      otw_q <= ow_w; band_q <= bd_w; fine_q <= fn_w; g_q <= g_w; fail_q <= fail6; eu_q <= eu_w;
    end
  assign otw_p    = otw_q;
  assign band_p   = band_q;
  assign fine_p   = fine_q;
  assign g8       = g_q;
  // the gains' terms from the registered g (a 7-input table each)
  wire [6:0]  kp16  = (g_q + 10'd4) >> 3;                         // 16 * alpha/2 * g = 32 g
  wire [18:0] ki_m  = g_q * 9'd369 + 19'd4096;                     // 256 * beta/2 * g = 11.52 g
  wire [6:0]  ki256 = {2'b00, ki_m[17:13]};
  assign kp_base  = csd3_near(kp16);
  assign ki_base  = csd3_near(ki256);
  assign cal_fail = fail_q;
  assign est_used = eu_q;
endmodule

// ==== tcpc_terms: the estimate's terms of the fit and the locked word ===========================
(* keep_hierarchy *)
module tcpc_terms #(
  parameter signed [31:0] A_RST = 32'sd0,
  parameter signed [31:0] B_RST = 32'sd0,
  parameter signed [31:0] D_RST = 32'sd0,
  parameter [13:0]        L_RST = 14'd4800
) (
  input                fref,
  input                rst_n,
  input  signed [31:0] a8,
  input  signed [31:0] b8,
  input  signed [31:0] d8,
  input                coef_wr,      // a, b or d written or loaded at this edge
  input        [13:0]  otw_lock,
  input                snap_en,
  input        [13:0]  i_int,
  output reg           abd_ok,       // the bank holds terms of the present a, b, d and of kl
  output reg   [13:0]  kl,
  output reg           fresh,        // kl is a snapshot of i_int taken in this lock
  output reg           gen,          // toggles at each commit
  output reg   [17:0]  rho,          // B/A, bits 31..14 of its 32 fractional bits
  output reg   [35:0]  ba,           // a*B/A, signed, 24 fractional bits
  output reg   [33:0]  bb,           // b*B/A, signed, 10 fractional bits
  output reg   [17:0]  ns,           // norm10 of sigma = ba - 1 (24 fractional bits)
  output reg   [17:0]  na,           // norm10 of A (8 fractional bits)
  output reg           fail          // A <= 0, B <= 0, NF(OTW_LOCK) outside 1..64, slope <= 0, overflow
);
  `include "bamtune_defs.svh"
  localparam [2:0] T_IDLE = 3'd0, T_MULA = 3'd1, T_CHK = 3'd2, T_DIV = 3'd3, T_MULB = 3'd4, T_END = 3'd5;

  // the terms of the reset values, as the unit computes them: {rho, ba, bb, ns, na, fail}
  function automatic [124:0] terms0(input signed [31:0] a, input signed [31:0] b, input signed [31:0] d,
                                    input [13:0] l);
    reg signed [63:0]  aa, bbv, rr, pa, pb, sg;
    reg                bd, ov;
    begin
      aa  = a * $signed({50'd0, l}) + b;
      bbv = $signed({42'd0, l, 8'd0}) + d;
      bd  = (aa <= 0) || (bbv <= 0) || (bbv >= aa) || ((bbv <<< 6) <= aa);
      rr  = bd ? 64'sd0 : (bbv <<< 32) / aa;
      pa  = a * rr;
      pb  = b * rr;
      ov  = ((pa >>> 51) != 0) && ((pa >>> 51) != -1);
      sg  = $signed({{28{pa[51]}}, pa[51:16]}) - 64'sd16777216;
      terms0 = {rr[31:14], pa[51:16], pb[63:30], norm10({28'd0, sg[35:0]}), norm10({16'd0, aa[47:0]}),
                bd || ov || (sg <= 0)};
    end
  endfunction
  localparam [124:0] T0 = terms0(A_RST, B_RST, D_RST, L_RST);

  reg [2:0]  st;
  reg [3:0]  n;
  reg [13:0] wl;
  reg        wsnap;
  reg signed [47:0] acc;             // A = a*L + b, then the remainder B - q*A
  reg signed [32:0] bw;              // B = 256*L + d
  reg        [49:0] da1;             // A for the divide
  reg        [31:0] q;               // rho, then its digits shifted out
  reg signed [35:0] pa_h, pb_h;      // high parts of a*rho, b*rho
  reg        [15:0] pa_l;            // low parts, the bits that the terms keep
  reg        [1:0]  pb_l;
  reg        [7:0]  wait_c;          // cycles since the last snapshot
  reg               bad;

  // a, b and d are read live: a write or load of one of them starts the run again
  wire signed [33:0] a3 = {{2{a8[31]}}, a8} + {a8[31], a8, 1'b0};   // 3a
  wire signed [33:0] b3 = {{2{b8[31]}}, b8} + {b8[31], b8, 1'b0};   // 3b
  wire [49:0] da3 = da1 + {da1[48:0], 1'b0};                         // 3A
  wire bank_reg = abd_ok && (kl == otw_lock);
  // start: the registers' word when the bank does not hold it; a snapshot when locked and due
  wire go_reg   = !snap_en && !bank_reg;
  wire go_snap  = snap_en && (wait_c == 8'hFF || !abd_ok || !fresh);
  // abandon: the inputs moved under a run
  wire moved    = (st != T_IDLE) && (coef_wr || (wsnap != snap_en) || (!wsnap && (otw_lock != wl)));

  // radix-4 digit of L, most significant first; of rho, least significant first
  wire [1:0]  dl  = wl[13 - 2 * n[2:0] -: 2];
  wire signed [47:0] ma = (dl == 2'd0) ? 48'sd0 : (dl == 2'd1) ? {{16{a8[31]}}, a8} :
                          (dl == 2'd2) ? {{15{a8[31]}}, a8, 1'b0} : {{14{a3[33]}}, a3};
  wire [1:0]  dr  = q[1:0];
  wire signed [35:0] mpa = (dr == 2'd0) ? 36'sd0 : (dr == 2'd1) ? {{4{a8[31]}}, a8} :
                           (dr == 2'd2) ? {{3{a8[31]}}, a8, 1'b0} : {{2{a3[33]}}, a3};
  wire signed [35:0] mpb = (dr == 2'd0) ? 36'sd0 : (dr == 2'd1) ? {{4{b8[31]}}, b8} :
                           (dr == 2'd2) ? {{3{b8[31]}}, b8, 1'b0} : {{2{b3[33]}}, b3};
  wire signed [35:0] sa  = pa_h + mpa;
  wire signed [35:0] sb  = pb_h + mpb;
  // divide step: 4R against A, 2A, 3A
  wire [49:0] r4v = {acc[47:0], 2'b00};
  wire [49:0] da2 = {da1[48:0], 1'b0};
  wire [1:0]  qd  = (r4v >= da3) ? 2'd3 : (r4v >= da2) ? 2'd2 : (r4v >= da1) ? 2'd1 : 2'd0;
  wire [49:0] rn  = (qd == 2'd3) ? r4v - da3 : (qd == 2'd2) ? r4v - da2 : (qd == 2'd1) ? r4v - da1 : r4v;
  // the products after the last step: a*rho >> 16 and b*rho >> 30 (rho with 32 fractional bits)
  wire signed [51:0] pfa = {pa_h, pa_l};
  wire signed [37:0] pfb = {pb_h, pb_l};
  wire signed [35:0] ba_w = pfa[35:0];
  wire signed [33:0] bb_w = pfb[33:0];
  wire        ovf_a = (pfa[51:35] != {17{1'b0}}) && (pfa[51:35] != {17{1'b1}});
  wire signed [35:0] sg_w = ba_w - 36'sd16777216;             // sigma = beta_a - 1

  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      st <= T_IDLE; n <= 4'd0; wl <= 14'd0; wsnap <= 1'b0;
      acc <= 48'sd0; bw <= 33'sd0; da1 <= 50'd0; q <= 32'd0;
      pa_h <= 36'sd0; pb_h <= 36'sd0; pa_l <= 16'd0; pb_l <= 2'd0; wait_c <= 8'hFF; bad <= 1'b0;
      abd_ok <= 1'b1; kl <= L_RST; fresh <= 1'b0; gen <= 1'b0;
      {rho, ba, bb, ns, na, fail} <= T0;
    end else begin
      if (!snap_en) begin wait_c <= 8'hFF; fresh <= 1'b0; end
      else if (wait_c != 8'hFF) wait_c <= wait_c + 8'd1;
      if (coef_wr) abd_ok <= 1'b0;
      if (coef_wr) st <= T_IDLE;                              // a, b, d take their new values now
      else if (st == T_IDLE || moved) begin
        if (go_reg || go_snap) begin
          wl <= snap_en ? i_int : otw_lock; wsnap <= snap_en;
          acc <= 48'sd0; n <= 4'd0; st <= T_MULA;
        end else st <= T_IDLE;
      end else
        case (st)
          T_MULA: begin                                       // 7 digits of L, then + b
            n <= n + 4'd1;
            if (n != 4'd7) acc <= (acc <<< 2) + ma;
            else begin
              acc <= acc + {{16{b8[31]}}, b8};
              bw  <= $signed({1'b0, wl, 8'd0}) + {d8[31], d8};
              st  <= T_CHK;
            end
          end
          T_CHK: begin                                        // A, B and NF(L) = A/B in (1, 64)
            bad <= (acc <= 0) || (bw <= 0) || ($signed({{15{bw[32]}}, bw}) >= acc)
                   || ($signed({{9{bw[32]}}, bw, 6'd0}) <= acc);
            da1 <= {2'b00, acc[47:0]};
            na  <= norm10({16'd0, acc});
            acc <= {{15{bw[32]}}, bw};
            n <= 4'd0; st <= T_DIV;
          end
          T_DIV: begin                                        // rho = B/A, 16 radix-4 digits
            acc <= rn[47:0];
            q   <= {q[29:0], qd};
            n   <= n + 4'd1;
            if (n == 4'd15) begin
              n <= 4'd0; pa_h <= 36'sd0; pb_h <= 36'sd0; st <= T_MULB;
            end
          end
          T_MULB: begin                                       // a*rho and b*rho, 16 digits each
            {pa_h, pa_l} <= {sa[35], sa[35], sa, pa_l[15:2]};
            {pb_h, pb_l} <= {sb[35], sb[35], sb};
            q  <= {2'b00, q[31:2]};
            if (n == 4'd0) rho <= q[31:14];
            n  <= n + 4'd1;
            if (n == 4'd15) st <= T_END;
          end
          T_END: begin
            kl <= wl; fresh <= wsnap && snap_en; abd_ok <= 1'b1; gen <= !gen;
            ba <= ba_w; bb <= bb_w;
            ns <= norm10({28'd0, sg_w});
            fail <= bad || ovf_a || (sg_w <= 0);
            if (wsnap) wait_c <= 8'd0;
            st <= T_IDLE;
          end
          default: st <= T_IDLE;
        endcase
    end
endmodule

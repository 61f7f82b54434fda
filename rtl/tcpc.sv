// tcpc: temperature-compensated tuning-word estimate and gain trim of bamtune.
//
// The fit (taken once at 27 C by the calibration, or loaded by registers): NF = (a*OTW + b)/(OTW + d),
// NF in output cycles per reference cycle; a, b, d signed 32-bit with 8 fractional bits (a8, b8, d8).
// FC_OUT is unsigned 4.8 (R8); FCW enters as FCW*256, so that numerator, denominator and FC_OUT*B
// all carry the same factor 256 (the word is their ratio; g takes 2^8 back in its exponent).
// Estimate, equation (6) of "A 2.23 ps RMS Jitter 3 us Fast Settling ADPLL using Temperature
// Compensation PLL Controller" (Okuno et al.), section III, with c = 1:
//   OTW_EST = (d*FCW*A - b*FC_OUT*B) / (-FCW*A + a*FC_OUT*B),  A = a*OTW_LOCK + b, B = OTW_LOCK + d
// Gain trim: K_est = fref*NF'(OTW_EST)*((1 - q) + q*kT), kT = FC_OUT/NF_LOCK, q = 1/4.
// The design review's O3 writes K_est = fref*kT*NF'(OTW_EST) (the gain scaled by the whole drift
// factor); this departs from it on measured evidence. The model bench on the schematic's transistor
// curves (the model, its run on commit 15790d0 at tt, ss, ff and -40/27/125 C) found the fine gain
// moving far less than the frequency: g K_measured/K_nom 0.79-0.81 at 125 C and 1.19-1.23 at
// -40 C with q = 1 (O3 asks 1 +- 5 %), bandwidth 1.099 MHz at ss and 1.986 at ff. On those runs'
// figures the gain follows kT^0.3 (K_measured/K_est 0.97-1.02), kT^0 leaves 0.90-1.12; the line
// (1 - q) + q*kT through kT = 1 with q = 1/4 stays within 2.3 % of kT^0.3 over kT 0.74-1.42 and
// gives K_measured/K_est 0.96-1.02 on the model runs' own kT (0.74-1.37), 0.99-1.05 on the
// tuning bench's estimates of kT (5/16: 0.96-1.00 and 0.97-1.03, no better, one adder more).
// q = 1/4 is one shift and two adds: 4*(1 - q + q*kT) = 3 + kT. The model bench with it, at tt,
// ss and ff, -40 to 125 C: g K/K_nom 0.955-1.017, bandwidth 1.539 (tt), 1.434 (ss) and 1.431 MHz
// (ff) ("bamtune design notes: interfaces and conventions", Logic, estimate and gain trim).
// With S = a*d - b, den = a*FC_OUT*B - FCW*A and FB = FC_OUT*B (so kT = FB/A and
// NF'(OTW_EST) = den^2/(FB^2*S)) this is exactly
//   K_est/fref = den^2 * (3*A + FB) / (4*A*FB^2*S),
//   g = K_nom/K_est = (K_nom/fref) * (A*FB) * (S*FB) / (den^2 * (3*A + FB)/4), clamped [0.5, 2].
// Fallback (est_dis) is the same arithmetic with FCW replaced by FC_OUT (then den = FC_OUT*S and
// K_est = fref*NF'(OTW_LOCK)*(3 + kT)/4), the word being OTW_LOCK itself.
// cal_fail: coef_valid = 0, S <= 0 (slope <= 0), A <= 0, FC_OUT*B <= 0, or den <= 0; then the
// word is OTW_LOCK and g = 1 (L2).
//
// The unit is a free-running pipeline: its outputs are valid six rising edges after its inputs
// (FCW, OTW_LOCK, FC_OUT, a, b, d, CTRL) last changed, and the sequencer loads them at the
// seventh edge after an FCW write (within seven reference cycles, the specification). Every stage
// is a rising-to-rising path:
//   s0 a*d, b*d (always)            s1 products with OTW_LOCK     s2 numerator, denominator, A, FB
//   s2 also T = 3*A + FB (the gain trim's temperature term, q = 1/4)
//   s3 normalise (24-bit divisor, 10-bit mantissas for g)
//   s4..s6 radix-4 restoring divide, 3+3+2 digits (OTW_EST to half an LSB); g: products
//          (A*FB, S*FB, den^2, T/c0), (A*FB*S*FB, den^2*T/c0), then divide
//   output (combinational): round, clamp, band and fine of the preset word, g -> Kp and Ki terms.
module tcpc #(parameter K_NOM_HZ = 130000, parameter FREF_HZ = 50000000) (
  input               fref,
  input               rst_n,
  input         [3:0] fcw,
  input        [11:0] fc_out,       // 4.8
  input        [13:0] otw_lock,
  input  signed [31:0] a8,
  input  signed [31:0] b8,
  input  signed [31:0] d8,
  input               est_dis,
  input               coef_valid,
  output       [13:0] otw_p,        // preset word (OTW_EST, or OTW_LOCK in fallback)
  output        [5:0] band_p,
  output        [7:0] fine_p,
  output        [9:0] g8,           // g with 8 fractional bits, 128..512
  output       [17:0] kp_base,      // Kp16 = 16*alpha*g/2 as three signed powers of two
  output       [17:0] ki_base,      // Ki256 = 256*beta*g/2
  output              cal_fail,
  output              est_used      // the word is the estimate
);
  `include "bamtune_defs.svh"

  // 1/c0 = fref/K_nom as a 10-bit mantissa: value = MC * 2^(EC - 9)
  localparam [63:0] C0S = (64'd1 * FREF_HZ << 20) / K_NOM_HZ;
  localparam integer C0_MSB = $clog2(C0S + 1) - 1;
  localparam [9:0]  MC = C0S >> (C0_MSB - 9);
  localparam integer EC = C0_MSB - 20;

  function automatic [17:0] norm10(input [127:0] x);   // {exponent[7:0], mantissa[9:0]}
    integer i;
    reg [7:0] e;
    reg [127:0] y;
    begin
      e = 8'd0;
      for (i = 0; i < 128; i = i + 1) if (x[i]) e = i[7:0];
      y = (e >= 9) ? (x >> (e - 9)) : (x << (9 - e));
      norm10 = {e, y[9:0]};
    end
  endfunction

  function automatic [6:0] msb80(input [79:0] x);
    integer i;
    begin
      msb80 = 7'd0;
      for (i = 0; i < 80; i = i + 1) if (x[i]) msb80 = i[6:0];
    end
  endfunction

  // one radix-4 restoring digit at weight 4^i: {q[1:0], remainder[39:0]}
  function automatic [41:0] r4(input [39:0] r, input [25:0] d1, input [25:0] d3, input integer i);
    reg [39:0] s1, s2, s3;
    begin
      s1 = {14'd0, d1} << (2 * i);
      s2 = {14'd0, d1} << (2 * i + 1);
      s3 = {14'd0, d3} << (2 * i);
      if (r >= s3)      r4 = {2'd3, r - s3};
      else if (r >= s2) r4 = {2'd2, r - s2};
      else if (r >= s1) r4 = {2'd1, r - s1};
      else              r4 = {2'd0, r};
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

  // ---- s0: products of the coefficients alone ------------------------------------------------
  reg signed [63:0] pad, pbd;
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin pad <= 64'sd0; pbd <= 64'sd0; end
    else begin pad <= a8 * d8; pbd <= b8 * d8; end

  // ---- s1: products with OTW_LOCK ------------------------------------------------------------
  reg signed [79:0] padl1;
  reg signed [47:0] al1, bl1;
  reg signed [65:0] s1_s;
  reg        [13:0] l1;
  wire signed [14:0] lsg = $signed({1'b0, otw_lock});
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin padl1 <= 80'sd0; al1 <= 48'sd0; bl1 <= 48'sd0; s1_s <= 66'sd0; l1 <= 14'd0; end
    else begin
      padl1 <= pad * lsg;
      al1   <= a8 * lsg;
      bl1   <= b8 * lsg;
      s1_s  <= pad - ({{34{b8[31]}}, b8} <<< 8);
      l1    <= otw_lock;
    end

  // ---- s2: numerator and denominator of (6), A and FC_OUT*B ----------------------------------
  wire              use_est = !est_dis;
  wire       [11:0] f1 = use_est ? {fcw, 8'd0} : fc_out;               // 4.8
  wire signed [12:0] f1s = $signed({1'b0, f1});
  wire signed [12:0] fos = $signed({1'b0, fc_out});
  wire signed [95:0] num_w = f1s * ({{16{padl1[79]}}, padl1} + {{32{pbd[63]}}, pbd})
                           - fos * (({{48{bl1[47]}}, bl1} <<< 8) + {{32{pbd[63]}}, pbd});
  wire signed [47:0] a_w  = al1 + {{16{b8[31]}}, b8};
  wire signed [39:0] b_w  = $signed({26'd0, l1} <<< 8) + {{8{d8[31]}}, d8};
  wire signed [79:0] den_w = fos * (({{32{al1[47]}}, al1} <<< 8) + {{16{pad[63]}}, pad})
                           - f1s * ({{32{a_w[47]}}, a_w} <<< 8);
  wire signed [52:0] fb_w = fos * {{13{b_w[39]}}, b_w};
  // T = 3*A + FB in FB's scale (FB carries 2^16, A 2^8): 768*A + FB. Both are positive unless
  // cal_fail, which then sets g = 1 whatever T is.
  wire signed [58:0] t_w  = ({{11{a_w[47]}}, a_w} <<< 9) + ({{11{a_w[47]}}, a_w} <<< 8)
                          + {{6{fb_w[52]}}, fb_w};

  reg signed [95:0] num2;
  reg signed [79:0] den2;
  reg signed [47:0] a2;
  reg signed [52:0] fb2;
  reg signed [58:0] tk2;
  reg signed [65:0] s2_s;
  reg        [13:0] l2;
  reg               cv2, est2;
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      num2 <= 96'sd0; den2 <= 80'sd0; a2 <= 48'sd0; fb2 <= 53'sd0; tk2 <= 59'sd0; s2_s <= 66'sd0; l2 <= 14'd0;
      cv2 <= 1'b0; est2 <= 1'b0;
    end else begin
      num2 <= num_w; den2 <= den_w; a2 <= a_w; fb2 <= fb_w; tk2 <= t_w; s2_s <= s1_s; l2 <= l1;
      cv2 <= coef_valid; est2 <= use_est;
    end

  // ---- s3: checks and normalisation ----------------------------------------------------------
  wire        fail_w = !cv2 || (s2_s <= 0) || (a2 <= 0) || (fb2 <= 0) || (den2 <= 0);
  wire [6:0]  e_den  = msb80(den2);
  wire [6:0]  sh     = (e_den > 7'd23) ? e_den - 7'd23 : 7'd0;
  wire [79:0] den_s  = den2 >> sh;
  wire [95:0] num_s  = num2 >>> sh;
  wire        neg_w  = num2[95];
  wire        ovf_w  = !neg_w && ((|num_s[95:39]) || (num_s[38:0] >= {den_s[23:0], 15'd0}));
  wire [17:0] nA = norm10({80'd0, a2});
  wire [17:0] nF = norm10({75'd0, fb2});
  wire [17:0] nS = norm10({62'd0, s2_s});
  wire [17:0] nD = norm10({48'd0, den2});
  wire [17:0] nT = norm10({69'd0, tk2});

  reg [39:0] r3;
  reg [25:0] d13, d33;
  reg        fail3, neg3, ovf3, est3;
  reg [13:0] l3;
  reg [9:0]  mA3, mF3, mS3, mD3, mT3;
  reg [7:0]  eA3, eF3, eS3, eD3, eT3;
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      r3 <= 40'd0; d13 <= 26'd1; d33 <= 26'd3; fail3 <= 1'b1; neg3 <= 1'b0; ovf3 <= 1'b0; est3 <= 1'b0;
      l3 <= 14'd0; mA3 <= 10'd512; mF3 <= 10'd512; mS3 <= 10'd512; mD3 <= 10'd512; mT3 <= 10'd512;
      eA3 <= 8'd0; eF3 <= 8'd0; eS3 <= 8'd0; eD3 <= 8'd0; eT3 <= 8'd0;
    end else begin
      r3    <= {num_s[38:0], 1'b0};
      d13   <= {2'b00, den_s[23:0]};
      d33   <= {2'b00, den_s[23:0]} + {1'b0, den_s[23:0], 1'b0};
      fail3 <= fail_w; neg3 <= neg_w; ovf3 <= ovf_w; est3 <= est2; l3 <= l2;
      {eA3, mA3} <= nA; {eF3, mF3} <= nF; {eS3, mS3} <= nS; {eD3, mD3} <= nD; {eT3, mT3} <= nT;
    end

  // ---- s4..s6: divide (OTW_EST) and the gain products/divide ---------------------------------
  wire [41:0] t7 = r4(r3, d13, d33, 7);
  wire [41:0] t6 = r4(t7[39:0], d13, d33, 6);
  wire [41:0] t5 = r4(t6[39:0], d13, d33, 5);
  wire [19:0] p1 = mA3 * mF3;
  wire [19:0] p2 = mD3 * mD3;
  wire [19:0] p5 = mS3 * mF3;
  wire [19:0] p6 = mT3 * MC;

  reg [39:0] r4r;
  reg [5:0]  q4;
  reg [25:0] d14, d34;
  reg        fail4, neg4, ovf4, est4;
  reg [13:0] l4;
  reg [9:0]  n1_4, n2_4, n5_4, n6_4;
  reg signed [10:0] e1_4, e2_4, e5_4, e6_4;
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      r4r <= 40'd0; q4 <= 6'd0; d14 <= 26'd1; d34 <= 26'd3; fail4 <= 1'b1; neg4 <= 1'b0; ovf4 <= 1'b0;
      est4 <= 1'b0; l4 <= 14'd0; n1_4 <= 10'd512; n2_4 <= 10'd512; n5_4 <= 10'd512; n6_4 <= 10'd512;
      e1_4 <= 11'sd0; e2_4 <= 11'sd0; e5_4 <= 11'sd0; e6_4 <= 11'sd0;
    end else begin
      r4r <= t5[39:0]; q4 <= {t7[41:40], t6[41:40], t5[41:40]};
      d14 <= d13; d34 <= d33; fail4 <= fail3; neg4 <= neg3; ovf4 <= ovf3; est4 <= est3; l4 <= l3;
      n1_4 <= p1[19] ? p1[19:10] : p1[18:9];
      n2_4 <= p2[19] ? p2[19:10] : p2[18:9];
      e1_4 <= $signed({3'd0, eA3}) + $signed({3'd0, eF3}) + $signed({10'd0, p1[19]});
      e2_4 <= $signed({3'd0, eD3}) + $signed({3'd0, eD3}) + $signed({10'd0, p2[19]});
      n5_4 <= p5[19] ? p5[19:10] : p5[18:9];
      n6_4 <= p6[19] ? p6[19:10] : p6[18:9];
      e5_4 <= $signed({3'd0, eS3}) + $signed({3'd0, eF3}) + $signed({10'd0, p5[19]});
      e6_4 <= $signed({3'd0, eT3}) + $signed(EC) + $signed({10'd0, p6[19]});
    end

  wire [41:0] t4 = r4(r4r, d14, d34, 4);
  wire [41:0] t3 = r4(t4[39:0], d14, d34, 3);
  wire [41:0] t2 = r4(t3[39:0], d14, d34, 2);
  wire [19:0] p3 = n1_4 * n5_4;                  // A*FB * S*FB
  wire [19:0] p4 = n2_4 * n6_4;                  // den^2 * T/c0

  reg [39:0] r5;
  reg [11:0] q5;
  reg [25:0] d15, d35;
  reg        fail5, neg5, ovf5, est5;
  reg [13:0] l5;
  reg [9:0]  n3_5, n4_5;
  reg signed [10:0] e3_5, e4_5;
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      r5 <= 40'd0; q5 <= 12'd0; d15 <= 26'd1; d35 <= 26'd3; fail5 <= 1'b1; neg5 <= 1'b0; ovf5 <= 1'b0;
      est5 <= 1'b0; l5 <= 14'd0; n3_5 <= 10'd512; n4_5 <= 10'd512; e3_5 <= 11'sd0; e4_5 <= 11'sd0;
    end else begin
      r5 <= t2[39:0]; q5 <= {q4, t4[41:40], t3[41:40], t2[41:40]};
      d15 <= d14; d35 <= d34; fail5 <= fail4; neg5 <= neg4; ovf5 <= ovf4; est5 <= est4; l5 <= l4;
      n3_5 <= p3[19] ? p3[19:10] : p3[18:9];
      n4_5 <= p4[19] ? p4[19:10] : p4[18:9];
      e3_5 <= e1_4 + e5_4 + $signed({10'd0, p3[19]});
      e4_5 <= e2_4 + e6_4 + $signed({10'd0, p4[19]});
    end

  wire [41:0] t1 = r4(r5, d15, d35, 1);
  wire [41:0] t0 = r4(t1[39:0], d15, d35, 0);
  // g mantissa ratio r = floor(n3 * 2^11 / n4), 12 bits, six radix-4 digits
  wire [22:0] gr0 = {2'b00, n3_5, 11'd0};
  wire [22:0] gr1 = g4(gr0, n4_5, 5);
  wire [22:0] gr2 = g4(gr1, n4_5, 4);
  wire [22:0] gr3 = g4(gr2, n4_5, 3);
  wire [22:0] gr4 = g4(gr3, n4_5, 2);
  wire [22:0] gr5 = g4(gr4, n4_5, 1);
  wire [11:0] gq  = {g4q(gr0, n4_5, 5), g4q(gr1, n4_5, 4), g4q(gr2, n4_5, 3),
                     g4q(gr3, n4_5, 2), g4q(gr4, n4_5, 1), g4q(gr5, n4_5, 0)};

  reg [15:0] q6;
  reg        fail6, neg6, ovf6, est6;
  reg [13:0] l6;
  reg [11:0] gq6;
  reg signed [10:0] gsh6;
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      q6 <= 16'd0; fail6 <= 1'b1; neg6 <= 1'b0; ovf6 <= 1'b0; est6 <= 1'b0; l6 <= 14'd0;
      gq6 <= 12'd2048; gsh6 <= -11'sd3;
    end else begin
      q6 <= {q5, t1[41:40], t0[41:40]};
      fail6 <= fail5; neg6 <= neg5; ovf6 <= ovf5; est6 <= est5; l6 <= l5;
      gq6 <= gq;
      gsh6 <= e3_5 - e4_5 + 11'sd7;                // -3, +8 for the scales of A, FB, S and den, +2 for T/4
    end

  // ---- output (combinational from s6) --------------------------------------------------------
  wire [15:0] otw_r = ({1'b0, q6[15:1]}) + {15'd0, q6[0]};      // round half up: (q2 + 1) / 2
  wire [13:0] otw_e = neg6 ? 14'd0 : (ovf6 || otw_r > 16'd10335) ? 14'd10335 : otw_r[13:0];
  assign est_used = est6 && !fail6;
  assign cal_fail = fail6;
  assign otw_p    = est_used ? otw_e : l6;

  // band = clamp(floor((OTW - 48)/160), 0, 63); floor(x/160) = (x*26215) >> 22 for x < 16384
  wire [13:0] x48  = (otw_p < 14'd48) ? 14'd0 : otw_p - 14'd48;
  wire [28:0] xm   = x48 * 15'd26215;
  wire [6:0]  bq   = xm[28:22];
  assign band_p = (bq > 7'd63) ? 6'd63 : bq[5:0];
  wire [13:0] b160 = {band_p, 7'd0} + {2'd0, band_p, 5'd0};
  wire [13:0] fdif = otw_p - b160;
  assign fine_p = (fdif > 14'd255) ? 8'd255 : fdif[7:0];

  // g8 = gq * 2^gsh, clamped to [128, 512]; 1 on cal_fail
  wire [9:0] g_cl = (gsh6 >= 0) ? 10'd512 :
                    (gsh6 < -11'sd12) ? 10'd128 :
                    (((gq6 >> (-gsh6)) > 12'd512) ? 10'd512 :
                     ((gq6 >> (-gsh6)) < 12'd128) ? 10'd128 : (gq6 >> (-gsh6)));
  assign g8 = fail6 ? 10'd256 : g_cl;
  wire [6:0]  kp16  = (g8 + 10'd4) >> 3;                          // 16 * alpha/2 * g = 32 g
  wire [18:0] ki_m  = g8 * 9'd369 + 19'd4096;                      // 256 * beta/2 * g = 11.52 g
  wire [6:0]  ki256 = {2'b00, ki_m[17:13]};
  assign kp_base = csd3_near(kp16);
  assign ki_base = csd3_near(ki256);
endmodule

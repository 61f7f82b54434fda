// =================================================================================================
// loop_filter.sv: type-II filter with power-of-two gains
// =================================================================================================
module loop_filter #(parameter [13:0] RESET_OTW = 14'd4800) (
  input                fref,
  input                rst_n,
  input         [5:0]  cnt_f,       // from phase_detect: captured count (half cycle)
  input         [11:0] pl_f,        // captured latches (half cycle)
  input                tch_f,       // captured tcheck (half cycle)
  input         [5:0]  cnt_prev,    // from phase_detect: count of the cycle before (full cycle)
  input         [3:0]  m_prev,      // from phase_detect: phase code of the cycle before (full cycle)
  input         [3:0]  fcw_r,       // from phase_detect: FCW_R (full cycle)
  input                realign,
  input                step_now,    // this edge adds 2*pstep to the phase error
  input  signed [15:0] pstep,
  input                int_en,      // integrate this edge
  input                load,        // preset: I := otw_load (fraction cleared)
  input                restart,     // dead ring: I := RESET_OTW
  input         [13:0] otw_load,
  input         [17:0] kp,          // Kp16 terms (gear applied)
  input         [8:0]  kpv,         // Kp16 value (gear applied)
  input         [17:0] ki,          // Ki256 terms (gear applied)
  input  signed [15:0] phi_h,
  input         [5:0]  band_next,   // from code_map (full cycle)
  output signed [14:0] fine_raw,    // OTW - 160*band before the clip (half cycle)
  output        [13:0] i_int
);
  `include "bamtune_defs.svh"
  localparam [21:0] I_MAX = 22'd10335 << 8;
  localparam WX = 32;               // 16 q, with the integrator's 8 fractional bits
  localparam ND = 8;                // count candidates for delta = -ND..+ND
  localparam NC = 2 * ND + 1;

  reg [21:0] i_acc;                 // integrator, 14.8 unsigned
  assign i_int = i_acc[21:8];

  // ---- integrator (full cycle) ---------------------------------------------------------------
  wire signed [31:0] di    = int_en ? csd_mul({{16{phi_h[15]}}, phi_h}, ki) : 32'sd0;
  wire signed [31:0] s_sum = $signed({10'd0, i_acc}) + di;                 // S, 8 fractional bits
  wire [21:0] i_int_upd    = (s_sum < 0) ? 22'd0 : (s_sum > $signed({10'd0, I_MAX})) ? I_MAX : s_sum[21:0];
  wire [21:0] i_next       = restart ? {RESET_OTW, 8'd0} : load ? {otw_load, 8'd0} : i_int_upd;

  always @(posedge fref or negedge rst_n)
    if (!rst_n) i_acc <= {RESET_OTW, 8'd0};
    else        i_acc <= i_next;

  // ---- multiples of the proportional gain (full cycle) ---------------------------------------
  // mult[n] = 2 n Kp16, n = 0..11
  wire [12*16-1:0] mult;
  genvar d;
  generate
    for (d = 0; d < 12; d = d + 1) begin : g_mult
      assign mult[16*d +: 16] = d * {6'd0, kpv, 1'b0};
    end
  endgenerate

  // ---- X = 16 q = S - frac(S) + 256 carry + 16 Kp16 pc - 40960 band_next (full cycle) --------
  // pc = phi_h + 2 m_prev [+ 2 pstep] in tracking, 5 [+ 2 pstep] at a realignment. Every product is
  // a sum of shifted copies; a negative copy is written ~y, and its +1 is counted in x_c (in t for Ki's).
  function automatic [WX-1:0] shifted(input [WX-1:0] x, input [5:0] t, input [2:0] pre, input en);
    reg [WX-1:0] y;
    begin
      y = (x << pre) << t[3:0];
      shifted = !(en && t[5]) ? {WX{1'b0}} : t[4] ? ~y : y;
    end
  endfunction

  function automatic [2*WX-1:0] csa(input [WX-1:0] a, input [WX-1:0] b, input [WX-1:0] c);  // {carry, sum}
    csa = {((a & b) | (a & c) | (b & c)) << 1, a ^ b ^ c};
  endfunction

  function automatic [3:0] neg(input [17:0] t, input en);   // negative enabled copies of a gain
    neg = {3'd0, en && t[5] && t[4]} + {3'd0, en && t[11] && t[10]} + {3'd0, en && t[17] && t[16]};
  endfunction

  wire [WX-1:0] ph   = {{16{phi_h[15]}}, phi_h};
  wire [WX-1:0] st   = {{15{pstep[15]}}, pstep, 1'b0};
  wire [WX-1:0] x_i  = {10'd0, i_acc};
  wire [WX-1:0] x_d0 = shifted(ph, ki[5:0],   3'd0, int_en);
  wire [WX-1:0] x_d1 = shifted(ph, ki[11:6],  3'd0, int_en);
  wire [WX-1:0] x_d2 = shifted(ph, ki[17:12], 3'd0, int_en);

  // ---- fine dither: first-order sigma-delta of S's eight fractional bits (full cycle) ---------
  // S's operands leave their low bytes to t = the low bytes + r = 256 (carries) + r_next; X takes
  // t's carries at 2^8, so the code is whole(S) + carry + floor(P).
  reg  [7:0]  sd_r;
  wire [10:0] sd_t    = {3'd0, x_i[7:0]} + {3'd0, x_d0[7:0]} + {3'd0, x_d1[7:0]} + {3'd0, x_d2[7:0]}
                      + {7'd0, neg(ki, int_en)} + {3'd0, sd_r};
  wire [7:0]  sd_next = sd_t[7:0];

  always @(posedge fref or negedge rst_n)
    if (!rst_n)               sd_r <= 8'd0;
    else if (restart || load) sd_r <= 8'd0;
    else                      sd_r <= sd_next;

  wire [WX-1:0] x_p0 = shifted(ph, kp[5:0],   3'd4, !realign);
  wire [WX-1:0] x_p1 = shifted(ph, kp[11:6],  3'd4, !realign);
  wire [WX-1:0] x_p2 = shifted(ph, kp[17:12], 3'd4, !realign);
  wire [WX-1:0] x_s0 = shifted(st, kp[5:0],   3'd4, step_now);
  wire [WX-1:0] x_s1 = shifted(st, kp[11:6],  3'd4, step_now);
  wire [WX-1:0] x_s2 = shifted(st, kp[17:12], 3'd4, step_now);
  wire [WX-1:0] x_m  = realign ? {14'd0, kpv, 4'd0} + {12'd0, kpv, 6'd0}        // 16 x 5 Kp16
                               : {12'd0, mult[16*m_prev +: 16], 4'd0};          // 16 x 2 Kp16 m_prev
  wire [WX-1:0] x_b1 = ~{11'd0, band_next, 15'd0};
  wire [WX-1:0] x_b2 = ~{13'd0, band_next, 13'd0};
  wire [WX-1:0] x_c  = {21'd0, sd_t[10:8], 4'd0, neg(kp, !realign) + neg(kp, step_now) + 4'd2};

  // fourteen operands to two, then one add
  wire [WX-1:0]   w_i  = {x_i[WX-1:8],  8'd0};
  wire [WX-1:0]   w_d0 = {x_d0[WX-1:8], 8'd0};
  wire [WX-1:0]   w_d1 = {x_d1[WX-1:8], 8'd0};
  wire [WX-1:0]   w_d2 = {x_d2[WX-1:8], 8'd0};
  wire [2*WX-1:0] a1 = csa(w_i,  w_d0, w_d1);
  wire [2*WX-1:0] a2 = csa(w_d2, x_p0, x_p1);
  wire [2*WX-1:0] a3 = csa(x_p2, x_s0, x_s1);
  wire [2*WX-1:0] a4 = csa(x_s2, x_b1, x_b2);
  wire [2*WX-1:0] b1 = csa(a1[WX-1:0], a1[2*WX-1:WX], a2[WX-1:0]);
  wire [2*WX-1:0] b2 = csa(a2[2*WX-1:WX], a3[WX-1:0], a3[2*WX-1:WX]);
  wire [2*WX-1:0] b3 = csa(a4[WX-1:0], a4[2*WX-1:WX], x_m);
  wire [2*WX-1:0] c1 = csa(b1[WX-1:0], b1[2*WX-1:WX], b2[WX-1:0]);
  wire [2*WX-1:0] c2 = csa(b2[2*WX-1:WX], b3[WX-1:0], b3[2*WX-1:WX]);
  wire [2*WX-1:0] e1 = csa(c1[WX-1:0], c1[2*WX-1:WX], c2[WX-1:0]);
  wire [2*WX-1:0] e2 = csa(e1[WX-1:0], e1[2*WX-1:WX], c2[2*WX-1:WX]);
  wire [2*WX-1:0] e3 = csa(e2[WX-1:0], e2[2*WX-1:WX], x_c);
  wire [WX-1:0]   xs = e3[WX-1:0] + e3[2*WX-1:WX];
  wire [WX-5:0]   q  = xs[WX-1:4];

  // ---- count candidates (full cycle) ---------------------------------------------------------
  // q clamped to [-2^17, 2^17] keeps the clip and the band decision (8 kp24 + 22 Kp16 < 2^17 - 2^12)
  wire        q_high    = !q[WX-5] && (|q[WX-6:17]);
  wire        q_low     = q[WX-5] && !(&q[WX-6:17]);
  wire [18:0] q_clamped = q_high ? 19'sd131072 : q_low ? -19'sd131072 : q[18:0];
  wire [18:0] kp24      = realign ? 19'd0 : {6'd0, kpv, 4'd0} + {7'd0, kpv, 3'd0};
  wire [NC*19-1:0] cand;
  generate
    for (d = 0; d < NC; d = d + 1) begin : g_cand
      assign cand[19*d +: 19] = q_clamped - (d - ND) * kp24;
    end
  endgenerate

  // ---- twelve phase-code terms (full cycle) --------------------------------------------------
  // -2 Kp16 m in tracking; at a realignment Kp16 (24 - 2 m) for m >= 6
  wire [12*16-1:0] term;
  generate
    for (d = 0; d < 12; d = d + 1) begin : g_term
      if (d < 6) begin : g_low
        assign term[16*d +: 16] = -mult[16*d +: 16];
      end else begin : g_high
        assign term[16*d +: 16] = realign ? mult[16*(12-d) +: 16] : -mult[16*d +: 16];
      end
    end
  endgenerate

  // ---- count bounds (full cycle) -------------------------------------------------------------
  // delta = (cnt - cnt_prev) mod 64 - FCW_R; the end candidates take every delta beyond them
  wire [5:0] cnt_expect = cnt_prev + {2'd0, fcw_r};
  wire [5:0] cnt_lo     = cnt_expect - ND;
  wire [5:0] cnt_hi     = cnt_expect + ND - 1;
  wire [(NC-2)*6-1:0] cnt_mid;
  generate
    for (d = 0; d < NC - 2; d = d + 1) begin : g_mid
      assign cnt_mid[6*d +: 6] = cnt_expect + d - (ND - 1);
    end
  endgenerate

  // ---- half period ---------------------------------------------------------------------------
  lf_fast #(.ND(ND)) u_fast (
    .cnt_c(cnt_f), .pl_c(pl_f), .tch(tch_f), .cnt_p(cnt_prev), .cnt_lo(cnt_lo), .cnt_hi(cnt_hi),
    .wrap_lo(cnt_lo < cnt_prev), .wrap_hi(cnt_hi < cnt_prev), .cnt_mid(cnt_mid), .cand(cand),
    .term(term), .fine_raw(fine_raw));
endmodule

// -------------------------------------------------------------------------------------------------
// lf_fast: one-hot selects and the fine code's one addition
// -------------------------------------------------------------------------------------------------
(* keep_hierarchy *)
module lf_fast #(parameter ND = 8) (
  input  [5:0]             cnt_c,
  input  [11:0]            pl_c,
  input                    tch,
  input  [5:0]             cnt_p, cnt_lo, cnt_hi,
  input                    wrap_lo, wrap_hi,   // [cnt_p, cnt_lo] and [cnt_p, cnt_hi] wrap past 63
  input  [(2*ND-1)*6-1:0]  cnt_mid,            // the counts at delta = -(ND-1)..ND-1
  input  [(2*ND+1)*19-1:0] cand,
  input  [12*16-1:0]       term,
  output signed [14:0]     fine_raw
);
  localparam NC = 2 * ND + 1;

  // ---- count select --------------------------------------------------------------------------
  wire ge_prev = (cnt_c >= cnt_p);
  wire le_lo   = (cnt_c <= cnt_lo);
  wire le_hi   = (cnt_c <= cnt_hi);
  wire [NC-1:0] dsel;
  assign dsel[0]      = wrap_lo ? (ge_prev || le_lo) : (ge_prev && le_lo);
  assign dsel[NC - 1] = !(wrap_hi ? (ge_prev || le_hi) : (ge_prev && le_hi));
  genvar i;
  generate
    for (i = 0; i < NC - 2; i = i + 1) begin : g_d
      assign dsel[i + 1] = (cnt_c == cnt_mid[6*i +: 6]);
    end
  endgenerate

  // ---- phase-code select (tcheck picks the half last) ----------------------------------------
  wire [2:0] pop_a = {2'b00, pl_c[1]} + {2'b00, pl_c[2]} + {2'b00, pl_c[3]} + {2'b00, pl_c[4]} + {2'b00, pl_c[5]};
  wire [2:0] pop_b = {2'b00, pl_c[7]} + {2'b00, pl_c[8]} + {2'b00, pl_c[9]} + {2'b00, pl_c[10]} + {2'b00, pl_c[11]};
  reg  [15:0] term_a, term_b;
  integer k;
  always @* begin
    term_a = 16'd0;
    term_b = 16'd0;
    for (k = 0; k < 6; k = k + 1) begin
      term_a = term_a | ({16{pop_a == k}} & term[16*k +: 16]);
      term_b = term_b | ({16{pop_b == k}} & term[16*(k+6) +: 16]);
    end
  end
  wire [15:0] term_sel = tch ? term_a : term_b;

  // ---- one addition --------------------------------------------------------------------------
  reg [18:0] cand_sel;
  integer j;
  always @* begin
    cand_sel = 19'd0;
    for (j = 0; j < NC; j = j + 1) cand_sel = cand_sel | ({19{dsel[j]}} & cand[19*j +: 19]);
  end
  wire [18:0] fr16 = cand_sel + {{3{term_sel[15]}}, term_sel};
  assign fine_raw = fr16[18:4];
endmodule

// loop_filter: type-II filter of bamtune, gains as sums of at most three signed powers of two.
//
//   OTW[k] = floor(S[k] + Kp*phi_h[k]),  S[k] = I[k-1] + Ki*phi_h[k-1],  I[k] = clamp(S[k], 0, 10335)
// Kp = alpha*g/2 and Ki = beta*g/2 per half step (Kp16 = 16*Kp, Ki256 = 256*Ki); alpha = 4.0 and
// beta = 0.09 LSB a step at K_nom (the architecture, "Logic"): at g = 1, Kp16 = 32, Ki256 = 12.
// The integrator takes the error of the cycle before (a full-cycle path, O5) and holds at its rails
// (anti-windup: 0 and 10335, 8 fractional bits); the proportional sum takes S before the clamp,
// which differs from I only while I sits at a rail. Only the fine code is on the half-period path:
//   16*fine_raw = Q_j - 24*Kp16*s - 2*Kp16*m        (s, m, j from phase_detect)
//   Q_j = floor(S/16) + Kp16*pc - 2560*band - 1536*Kp16*j,  j = 0, 1, 2   (full cycle, three copies)
// The fast sum is a radix-4 Booth product of the signed count s by -24*Kp16 (three partial products
// chosen from precomputed multiples), the selected Q_j, and -2*Kp16*m as one -2*Kp16 for each
// latch bit that tcheck picks plus -12*Kp16 when tcheck = 0 (no popcount on the path); these are
// reduced by carry-save adders to one carry-propagate add and the clip in code_map.
// At a realignment the count term is off, j = 0, and the tcheck = 0 term is +12*Kp16 (-2m + 24).
module loop_filter #(parameter [13:0] RESET_OTW = 14'd4800) (
  input               fref,
  input               rst_n,
  input  signed [18:0] pc,          // from phase_detect (full cycle)
  input         [5:0] cnt_f,        // from phase_detect (half cycle)
  input         [3:0] m_f,          // (the benches' reference; the sum uses hb_f and tch_f)
  input         [4:0] hb_f,         // from phase_detect (half cycle): the five latches tcheck picks
  input               tch_f,        // captured tcheck
  input         [1:0] j_f,
  input               realign,
  input               int_en,       // integrate this edge
  input               load,         // preset: I := otw_load (fraction cleared)
  input               restart,      // dead ring: I := RESET_OTW
  input         [13:0] otw_load,
  input         [17:0] kp,          // Kp16 terms (gear applied)
  input         [8:0]  kpv,         // Kp16 value (gear applied)
  input         [17:0] ki,          // Ki256 terms (gear applied)
  input  signed [15:0] phi_h,
  input         [5:0] band_next,    // from code_map (full cycle)
  output signed [23:0] fine_raw,    // OTW - 160*band, before clipping (half cycle)
  output        [13:0] i_int
);
  `include "bamtune_defs.svh"
  localparam [21:0] I_MAX = 22'd10335 << 8;
  localparam W = 28;

  function automatic [2*W-1:0] csa(input [W-1:0] a, input [W-1:0] b, input [W-1:0] c);  // {carry, sum}
    csa = {((a & b) | (a & c) | (b & c)) << 1, a ^ b ^ c};
  endfunction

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

  // ---- Q_j (full cycle) ----------------------------------------------------------------------
  wire signed [W-1:0] kp_pc = csd_mul({{13{pc[18]}}, pc}, kp);
  wire signed [W-1:0] q0 = (s_sum >>> 4) + kp_pc
                           - $signed({{(W-17){1'b0}}, band_next, 11'd0}) - $signed({{(W-15){1'b0}}, band_next, 9'd0});
  wire signed [W-1:0] k1536 = $signed({{(W-19){1'b0}}, kpv, 10'd0}) + $signed({{(W-18){1'b0}}, kpv, 9'd0});
  wire signed [W-1:0] q1 = q0 - k1536;
  wire signed [W-1:0] q2 = q0 - (k1536 <<< 1);

  // Booth multiples of -24*Kp16 (zero at a realignment)
  wire signed [W-1:0] k24  = realign ? {W{1'b0}} :
                             $signed({{(W-13){1'b0}}, kpv, 4'd0}) + $signed({{(W-12){1'b0}}, kpv, 3'd0});
  wire signed [W-1:0] nk1  = -k24;
  wire signed [W-1:0] nk2  = -(k24 <<< 1);
  wire signed [W-1:0] pk2  = k24 <<< 1;

  // phase code term -2*Kp16*m, m = popcount(hb) + 6*(!tcheck): each latch bit adds -2*Kp16, and
  // !tcheck adds -12*Kp16 (+12*Kp16 at a realignment, where the code is -2m + 24 for m >= 6)
  wire signed [W-1:0] kv   = $signed({{(W-9){1'b0}}, kpv});
  wire signed [W-1:0] n2k  = -(kv <<< 1);
  wire signed [W-1:0] k12  = (kv <<< 3) + (kv <<< 2);
  wire signed [W-1:0] toff = realign ? k12 : -k12;

  // ---- half-period part ----------------------------------------------------------------------
  wire [W-1:0] fr16;
  lf_fast #(.W(W)) u_fast (
    .cnt_f(cnt_f), .hb_f(hb_f), .tch_f(tch_f), .j_f(j_f), .q0(q0), .q1(q1), .q2(q2), .k24(k24),
    .pk2(pk2), .nk1(nk1), .nk2(nk2), .n2k(n2k), .toff(toff), .fr16(fr16));
  assign fine_raw = fr16[W-1:4];
endmodule

// lf_fast: the half-period sum of loop_filter, kept as its own netlist so that synthesis maps it
// for depth alone (its inputs other than cnt_f, m_f, j_f come from rising-edge registers).
(* keep_hierarchy *)
module lf_fast #(parameter W = 28) (
  input  [5:0]   cnt_f,
  input  [4:0]   hb_f,
  input          tch_f,
  input  [1:0]   j_f,
  input  [W-1:0] q0, q1, q2,
  input  [W-1:0] k24, pk2, nk1, nk2,
  input  [W-1:0] n2k, toff,
  output [W-1:0] fr16
);
  function automatic [2*W-1:0] csa(input [W-1:0] a, input [W-1:0] b, input [W-1:0] c);  // {carry, sum}
    csa = {((a & b) | (a & c) | (b & c)) << 1, a ^ b ^ c};
  endfunction

  // one radix-4 Booth partial product: digit = -2*b2 + b1 + b0 of the multiplier s, times the
  // multiplicand -24*Kp16 (n1 = -24*Kp16, n2 = -48*Kp16, k1 = +24*Kp16, k2 = +48*Kp16)
  function automatic [W-1:0] booth(input [2:0] bits, input [W-1:0] k1, input [W-1:0] k2,
                                   input [W-1:0] n1, input [W-1:0] n2);
    case (bits)
      3'b001, 3'b010: booth = n1;
      3'b011:         booth = n2;
      3'b100:         booth = k2;
      3'b101, 3'b110: booth = k1;
      default:        booth = {W{1'b0}};
    endcase
  endfunction

  wire [6:0]   sx   = {cnt_f, 1'b0};
  wire [W-1:0] pp0  = booth(sx[2:0], k24, pk2, nk1, nk2);
  wire [W-1:0] pp1  = booth(sx[4:2], k24, pk2, nk1, nk2) << 2;
  wire [W-1:0] pp2  = booth(sx[6:4], k24, pk2, nk1, nk2) << 4;
  wire [W-1:0] mb0  = hb_f[0] ? n2k : {W{1'b0}};
  wire [W-1:0] mb1  = hb_f[1] ? n2k : {W{1'b0}};
  wire [W-1:0] mb2  = hb_f[2] ? n2k : {W{1'b0}};
  wire [W-1:0] mb3  = hb_f[3] ? n2k : {W{1'b0}};
  wire [W-1:0] mb4  = hb_f[4] ? n2k : {W{1'b0}};
  wire [W-1:0] mt   = tch_f ? {W{1'b0}} : toff;
  wire [W-1:0] qsel = (j_f == 2'd2) ? q2 : (j_f == 2'd1) ? q1 : q0;

  // carry-save tree, ten operands; qsel (after the count compare) enters last
  wire [2*W-1:0] a = csa(pp0, pp1, pp2);
  wire [2*W-1:0] b = csa(mb0, mb1, mb2);
  wire [2*W-1:0] c = csa(mb3, mb4, mt);
  wire [2*W-1:0] d = csa(a[W-1:0], a[2*W-1:W], b[W-1:0]);
  wire [2*W-1:0] e = csa(b[2*W-1:W], c[W-1:0], c[2*W-1:W]);
  wire [2*W-1:0] f = csa(d[W-1:0], d[2*W-1:W], e[W-1:0]);
  wire [2*W-1:0] g = csa(f[W-1:0], f[2*W-1:W], e[2*W-1:W]);
  wire [2*W-1:0] h = csa(g[W-1:0], g[2*W-1:W], qsel);
  assign fr16 = h[W-1:0] + h[2*W-1:W];
endmodule

// phase_detect: the phase error of bamtune in half phase steps (T/24), accumulated incrementally.
//
// cnt, pl and tcheck are captured on fref FALLING ("bamtune design notes", "Timing at the analog-logic
// boundary"); the error is registered on fref rising, so the capture-to-register paths have half
// a reference period (O5). Per reference cycle:
//   m     = tcheck ? popcount(pl[5:1]) : 6 + popcount(pl[11:7])     (L1: tcheck alone picks the half)
//   v     = 12*cnt + m                                                (variable phase, steps, mod 768)
//   phi_h <- sat16(phi_h + 24*FCW_R - 2*((v - v_prev) mod 768) [+ 2*PSTEP once])
// The quantiser is mid-rise (variable phase = m + 1/2 steps), so phi_h is odd and never 0 in lock.
// At a realignment R_R := R_V rounded to a whole cycle plus 3/12:
//   phi_h <- (m < 6 ? 5 - 2m : 29 - 2m) [+ 2*PSTEP]      (= 2*(3-m)-1 or 2*(15-m)-1)
// Short half-period path: with the count read as a signed 6-bit s (cnt = s + 64*cnt[5]),
//   phi_next = pc - 1536*j - 24*s - 2*m,   j = (cnt < cnt_prev) + cnt[5]  (0..2, the unwrap)
// where pc = phi_h + cr [+ 2*PSTEP] comes from rising-edge registers (cr = 24*FCW_R + 2*v_prev).
// At a realignment: pc = 5 [+ 2*PSTEP], j = 0, no count term, and -2m + 24*(m >= 6).
// loop_filter uses the same split (j, s, m) for the fine code.
module phase_detect (
  input               fref,
  input               rst_n,
  input        [5:0]  cnt,
  input        [11:0] pl,
  input               tcheck,
  input               realign,      // this rising edge realigns R_R and switches FCW_R to fcw
  input               step_now,     // this rising edge adds 2*pstep
  input        [3:0]  fcw,          // control word to switch to at the realignment
  input signed [15:0] pstep,        // phase step, whole steps
  output signed [18:0] pc,          // full-cycle part of phi_next (to loop_filter)
  output       [5:0]  cnt_f,        // fast: captured count
  output       [3:0]  m_f,          // fast: phase code
  output       [4:0]  hb_f,         // fast: the five latch bits tcheck picks (m = popcount + 6*!tcheck)
  output              tch_f,        // fast: captured tcheck
  output       [1:0]  j_f,          // fast: unwrap index (0 at a realignment)
  output              dz,           // count unchanged since the last cycle (dead-ring test, L2)
  output reg signed [15:0] phi_h,   // phase error, half steps
  output reg   [3:0]  fcw_r,        // control word the reference accumulator runs at
  output reg          primed        // a previous sample exists
);
  // ---- capture on fref falling ---------------------------------------------------------------
  reg [5:0]  cnt_c;
  reg [11:0] pl_c;
  reg        tcheck_c;
  reg        cap_valid;
  always @(negedge fref or negedge rst_n)
    if (!rst_n) begin
      cnt_c <= 6'd0; pl_c <= 12'd0; tcheck_c <= 1'b0; cap_valid <= 1'b0;
    end else begin
      cnt_c <= cnt; pl_c <= pl; tcheck_c <= tcheck; cap_valid <= 1'b1;
    end

  // ---- decode (half cycle) -------------------------------------------------------------------
  wire [4:0] half = tcheck_c ? pl_c[5:1] : pl_c[11:7];
  wire [2:0] pop  = {2'b00, half[0]} + {2'b00, half[1]} + {2'b00, half[2]} + {2'b00, half[3]} + {2'b00, half[4]};
  wire [3:0] m    = tcheck_c ? {1'b0, pop} : 4'd6 + {1'b0, pop};

  reg  [5:0] cnt_p;
  reg signed [11:0] cr;            // 24*FCW_R + 2*v_prev
  wire       wrap = (cnt_c < cnt_p);
  assign cnt_f = cnt_c;
  assign m_f   = m;
  assign hb_f  = half;
  assign tch_f = tcheck_c;
  assign j_f   = realign ? 2'd0 : ({1'b0, wrap} + {1'b0, cnt_c[5]});
  assign dz    = (cnt_c == cnt_p);

  // ---- full-cycle part -----------------------------------------------------------------------
  wire signed [18:0] step2 = step_now ? {{2{pstep[15]}}, pstep, 1'b0} : 19'sd0;
  assign pc = realign ? (19'sd5 + step2) : ({{3{phi_h[15]}}, phi_h} + {{7{cr[11]}}, cr} + step2);

  // ---- phi_next (half cycle) -----------------------------------------------------------------
  // -x = ~x + 1: the two +1 of the count terms are folded into the precomputed pc copies.
  wire [19:0] pc0 = {pc[18], pc} + 20'sd2;
  wire [19:0] pc1 = pc0 - 20'sd1536;
  wire [19:0] pc2 = pc0 - 20'sd3072;
  wire signed [15:0] phi_sat;
  pd_fast u_fast (.pc0(pc0), .pc1(pc1), .pc2(pc2), .j_f(j_f), .cnt_c(cnt_c), .m(m), .realign(realign),
                  .tcheck_c(tcheck_c), .phi_sat(phi_sat));

  // cr for the next cycle: 24*FCW_R(next) + 2*(12*cnt + m)
  wire [3:0]  fcw_next = realign ? fcw : fcw_r;
  wire [11:0] cr_next  = {3'd0, fcw_next, 4'd0} + {4'd0, fcw_next, 3'd0} + {1'b0, cnt_c, 4'd0}
                         + {2'b0, cnt_c, 3'd0} + {7'd0, m, 1'b0};

  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      phi_h <= 16'sd0; cnt_p <= 6'd0; cr <= 12'sd0; primed <= 1'b0; fcw_r <= 4'd12;
    end else if (cap_valid) begin
      cnt_p  <= cnt_c;
      cr     <= $signed(cr_next);
      primed <= 1'b1;
      if (primed || realign) phi_h <= phi_sat;   // the first sample only stores cnt and m
      fcw_r  <= fcw_next;
    end
endmodule

// pd_fast: the half-period sum of phase_detect, kept as its own netlist so that synthesis maps it
// for depth alone: phi_next = pc - 1536*j - 16*s - 8*s + lphi(m), carry-save then one add, saturated.
(* keep_hierarchy *)
module pd_fast (
  input  [19:0]        pc0, pc1, pc2,   // pc + 2, pc + 2 - 1536, pc + 2 - 3072
  input  [1:0]         j_f,
  input  [5:0]         cnt_c,
  input  [3:0]         m,
  input                realign,
  input                tcheck_c,
  output signed [15:0] phi_sat
);
  wire [19:0] psel = (j_f == 2'd2) ? pc2 : (j_f == 2'd1) ? pc1 : pc0;
  wire [19:0] sg   = realign ? 20'd0 : {{14{cnt_c[5]}}, cnt_c};
  wire [19:0] n16  = ~(sg << 4);
  wire [19:0] n8   = ~(sg << 3);
  wire [19:0] lphi = (realign && !tcheck_c) ? 20'd24 - {15'd0, m, 1'b0} : 20'd0 - {15'd0, m, 1'b0};
  wire [19:0] c1s  = psel ^ n16 ^ n8;
  wire [19:0] c1c  = ((psel & n16) | (psel & n8) | (n16 & n8)) << 1;
  wire [19:0] c2s  = c1s ^ c1c ^ lphi;
  wire [19:0] c2c  = ((c1s & c1c) | (c1s & lphi) | (c1c & lphi)) << 1;
  wire [19:0] phi_new = c2s + c2c;
  wire        ovf     = (phi_new[19:15] != 5'b00000) && (phi_new[19:15] != 5'b11111);
  assign phi_sat = ovf ? (phi_new[19] ? -16'sd32768 : 16'sd32767) : phi_new[15:0];
endmodule

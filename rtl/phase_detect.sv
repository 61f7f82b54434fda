// =================================================================================================
// phase_detect.sv: phase error from the captured count and latches
// =================================================================================================
module phase_detect (
  input                fref,
  input                rst_n,
  input         [5:0]  cnt,
  input         [11:0] pl,
  input                tcheck,
  input                realign,     // this rising edge realigns R_R and switches FCW_R to fcw
  input                step_now,    // this rising edge adds 2*pstep
  input         [3:0]  fcw,         // control word to switch to at the realignment
  input  signed [15:0] pstep,       // phase step, whole steps
  output        [5:0]  cnt_f,       // captured count (to calib)
  output        [3:0]  m_f,         // phase code (to calib)
  output        [4:0]  hb_f,        // the five latch bits that tcheck picks (to calib)
  output               tch_f,       // captured tcheck (to calib)
  output        [11:0] pl_f,        // captured latches (to loop_filter)
  output        [5:0]  cnt_prev,    // count of the cycle before (to loop_filter)
  output        [3:0]  m_prev,      // phase code of the cycle before (to loop_filter)
  output               dz,          // count unchanged since the last cycle (dead-ring test, L2)
  output reg signed [15:0] phi_h,   // phase error, half steps
  output reg    [3:0]  fcw_r,       // control word the reference accumulator runs at
  output reg           primed       // a previous sample exists
);
  // ---- capture on fref falling ----------------------------------------------------------------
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

  // ---- phase code ----------------------------------------------------------------------------
  wire [4:0] half = tcheck_c ? pl_c[5:1] : pl_c[11:7];
  wire [2:0] pop  = {2'b00, half[0]} + {2'b00, half[1]} + {2'b00, half[2]} + {2'b00, half[3]} + {2'b00, half[4]};
  wire [3:0] m    = tcheck_c ? {1'b0, pop} : 4'd6 + {1'b0, pop};

  reg [5:0] cnt_p;
  reg [3:0] m_p;
  assign cnt_f    = cnt_c;
  assign m_f      = m;
  assign hb_f     = half;
  assign tch_f    = tcheck_c;
  assign pl_f     = pl_c;
  assign cnt_prev = cnt_p;
  assign m_prev   = m_p;
  assign dz       = (cnt_c == cnt_p);

  // ---- count rows of phi_next (full cycle) ---------------------------------------------------
  // P = phi_h + 24 (FCW_R + cnt_prev) + 2 m_prev [+ 2 PSTEP]; row k = P - 192 k - 1536 (k < h_prev),
  // row 8 = P - 192 h_prev - 1536 (upper count bits as before, lower ones wrapped)
  wire signed [19:0] step2     = step_now ? {{3{pstep[15]}}, pstep, 1'b0} : 20'sd0;
  wire signed [19:0] ph        = {{4{phi_h[15]}}, phi_h};
  wire signed [19:0] m2p       = {15'd0, m_p, 1'b0};
  wire        [6:0]  adv       = {3'd0, fcw_r} + {1'b0, cnt_p};
  wire signed [19:0] p_base    = ph + m2p + step2 + $signed({9'd0, adv, 4'd0}) + $signed({10'd0, adv, 3'd0});
  wire        [2:0]  h_prev    = cnt_p[5:3];
  wire        [7:0]  h_prev_oh = 8'd1 << h_prev;
  wire signed [19:0] h_realign = 20'sd17 + step2;            // every row at a realignment
  wire signed [19:0] h_wrap    = p_base - $signed({11'd0, h_prev, 6'd0}) - $signed({10'd0, h_prev, 7'd0}) - 20'sd1536;

  // a row is {hi1, lo1, hi0, lo0, (U - 1)[7:0], U[7:0], B} for H = 256 U + B: hi0 and lo0 say that U
  // lies above or below the error's upper byte [-128, 127], hi1 and lo1 the same of U - 1
  function automatic [27:0] row_of(input signed [19:0] h);
    reg signed [11:0] u_byte, u_less;
    begin
      u_byte = h[19:8];
      u_less = u_byte - 12'sd1;
      row_of = {u_byte > 12'sd128, u_byte < -12'sd127, u_byte > 12'sd127, u_byte < -12'sd128,
                u_less[7:0], u_byte[7:0], h[7:0]};
    end
  endfunction

  wire [9*28-1:0] rows;
  genvar k;
  generate
    for (k = 0; k < 8; k = k + 1) begin : g_row
      wire signed [19:0] h = p_base - 20'sd192 * k - ((k < h_prev) ? 20'sd1536 : 20'sd0);
      assign rows[28*k +: 28] = row_of(realign ? h_realign : h);
    end
  endgenerate
  assign rows[28*8 +: 28] = row_of(realign ? h_realign : h_wrap);

  // ---- half period ---------------------------------------------------------------------------
  wire signed [15:0] phi_sat;
  pd_fast u_fast (
    .cnt_c(cnt_c), .pl_c(pl_c), .tch(tcheck_c), .realign(realign), .h_prev_oh(h_prev_oh),
    .l_prev(cnt_p[2:0]), .rows(rows), .phi_sat(phi_sat));

  // ---- registers on fref rising --------------------------------------------------------------
  wire [3:0] fcw_next = realign ? fcw : fcw_r;
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      phi_h <= 16'sd0; cnt_p <= 6'd0; m_p <= 4'd0; primed <= 1'b0; fcw_r <= 4'd12;
    end else if (cap_valid) begin
      cnt_p  <= cnt_c;
      m_p    <= m;
      primed <= 1'b1;
      if (primed || realign) phi_h <= phi_sat;   // the first sample only stores cnt and m
      fcw_r  <= fcw_next;
    end
endmodule

// -------------------------------------------------------------------------------------------------
// pd_fast: the phase error's row select and one subtraction
// -------------------------------------------------------------------------------------------------
(* keep_hierarchy *)
module pd_fast (
  input  [5:0]         cnt_c,
  input  [11:0]        pl_c,
  input                tch,
  input                realign,
  input  [7:0]         h_prev_oh,   // the previous count's upper three bits, one-hot
  input  [2:0]         l_prev,      // the previous count's lower three bits
  input  [9*28-1:0]    rows,
  output signed [15:0] phi_sat
);
  // ---- row of the upper count bits -----------------------------------------------------------
  wire [7:0]  h_oh = 8'd1 << cnt_c[5:3];
  wire        lt   = (cnt_c[2:0] < l_prev);
  reg  [27:0] r;
  integer k;
  always @* begin
    r = (|(h_oh & h_prev_oh) && lt) ? rows[28*8 +: 28] : 28'd0;
    for (k = 0; k < 8; k = k + 1)
      if (h_oh[k] && !(h_prev_oh[k] && lt)) r = r | rows[28*k +: 28];
  end

  // ---- phi_next = H - L, saturated -----------------------------------------------------------
  // L = 24 l + 2 m in tracking, 2 (popcount + 6 tcheck) at a realignment
  wire [2:0] pop_a = {2'b00, pl_c[1]} + {2'b00, pl_c[2]} + {2'b00, pl_c[3]} + {2'b00, pl_c[4]} + {2'b00, pl_c[5]};
  wire [2:0] pop_b = {2'b00, pl_c[7]} + {2'b00, pl_c[8]} + {2'b00, pl_c[9]} + {2'b00, pl_c[10]} + {2'b00, pl_c[11]};
  wire [2:0] pop   = tch ? pop_a : pop_b;
  wire [2:0] l     = realign ? 3'd0 : cnt_c[2:0];
  wire [3:0] m_l   = {1'b0, pop} + ((tch ^ !realign) ? 4'd6 : 4'd0);
  wire [7:0] l_sub = {1'b0, l, 4'd0} + {2'b0, l, 3'd0} + {3'd0, m_l, 1'b0};
  wire [8:0] low   = {1'b0, r[7:0]} - {1'b0, l_sub};
  wire       b     = low[8];
  wire [7:0] upper = b ? r[23:16] : r[15:8];
  wire       hi    = b ? r[27] : r[25];
  wire       lo    = b ? r[26] : r[24];
  assign phi_sat = hi ? 16'sd32767 : lo ? -16'sd32768 : {upper, low[7:0]};
endmodule

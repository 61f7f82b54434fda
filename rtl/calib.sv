// calib: the calibration and the wake-up measurement of bamtune (the architecture, "Logic", tcpc
// and sequencer; design review R7, R8, L2). One clock, fref rising edges.
//
// The time-to-digital converter is the counter with the phase converter: the variable phase
// v = 12*cnt + m (phase steps, modulo 768) is sampled once a reference cycle, and over M cycles
// the sum of (v - v_prev) mod 768 is 12*M*FC to one step, so FC = cycles a reference cycle has a
// resolution of 1/(12 M). cnt, m, tcheck and the five latch bits that tcheck picks come from
// phase_detect's falling-edge capture (its existing outputs: phase_detect and its half-period path,
// the one the O5 check times, are unchanged) and are registered here on the rising edge first (a
// bare flop on the half-period path; the arithmetic is all rising-to-rising). calib raises code_ld
// at an edge X (cy cleared there); code_map loads the code at X+1 and it acts from X+1; that first
// whole cycle [X+1, X+2] is captured after X+2, registered at X+3 and summed at X+4, where cy is 3:
// the window starts W0 = 3 + SET edges after X, SET being the cycles of settling (the logic bench's
// TDC check passes with W0 = 3 and fails with W0 = 2, the previous code's last cycle).
//
// Calibration (go_cal): the ring runs at codes 160*band + 128 (mid-band fine code).
//   search: from band 63 down in steps of 2, M = 16 cycles each, until FC < 16 (the fit's 4.12
//           input holds FC < 16, 800 MHz): that band is the first point, near the top of the
//           words that 380-630 MHz needs at both temperature ends (about 295-790 MHz at 27 C, R7);
//   store:  then down in steps of ceil(band_top/7) bands, so that at most eight points reach band
//           0 whatever the curve (the tuning bench's six curves put 295 MHz at 27 C between 0.16
//           and 0.35 of the top point's band: the step may not assume where the span ends), each
//           point stored in cal_fit, until FC < 5.9 (295 MHz): that point is stored too
//           if FC >= 5.5 (the count is valid above about 270 MHz); a reading not below the last
//           point's is a count from below that range (an old count) and is taken as too low;
//           if it is lower, the bands above
//           it are measured one at a time, up to the last point stored, and the first with
//           FC >= 5.5 is stored. At most eight points.
//   solve:  at least five points, then cal_fit solves; on a fit, a, b, d are loaded with
//           coef_valid, and OTW_LOCK, FC_OUT take the last point's code and FC (4.8), so that a
//           preset straight after calibration uses the calibration's own temperature factor (R8);
//           two edges later (tcpc's coefficient products need eight edges before the preset,
//           which comes seven after end) the calibration ends.
//   fail:   fewer than five points, cal_fit's fail, no answer from cal_fit within 8191 cycles
//           (its latency is 1182-1657 cycles for 5-8 points),
//           a dead ring (count unchanged on two consecutive cycles of one code: a stuck ring or a
//           stuck ls0; below the counter's range an old count can repeat once, never twice),
//           or latches stuck (over the whole calibration, no two consecutive cycles with the same
//           tcheck and different latch bits: stuck latches give one pattern for each value of
//           tcheck, a running ring at several codes gives many): coef_valid is cleared
//           (cal_fail, the estimate off, g = 1 at the preset: L2), OTW_LOCK and FC_OUT keep their
//           values, and the calibration ends. Nothing waits without a bound.
// Wake-up (go_wake): the codes go to OTW_LOCK and FC is measured over M = 8 cycles (at least
//   seven, the second review's case 2) after SET cycles of settling. The reading is valid when its
//   eight per-cycle steps agree within SPREAD phase steps (below the counter's range an old count
//   makes them disagree) and FC lies in [5.5, 16) (the calibration's lowest bound, and FC_OUT's
//   4.8). OTW_LOCK := the word and FC_OUT := FC, or 5.5 (too slow, or disagreeing steps)
//   or 15.996 (16 or more). Unless the reading is valid and within FCW/16 of FCW, calib waits for
//   tcpc's estimate from the new pair and, unless the reading is valid and its kT within 1 +- 1/16
//   (tcpc's kt_near), measures again at the estimate's word (design notes, start-up); at most
//   P_WAKE measurements, the last pair stays. One measurement with the estimate off (est_dis) or
//   when tcpc's estimate fails. A dead ring leaves OTW_LOCK and FC_OUT as they were (the
//   tracking's dead-ring restart deals with it).
module calib #(
  parameter integer SET    = 2,       // settling cycles after the codes act (a few: the DAC and vring)
  parameter integer M_CAL  = 16,      // cycles a calibration point is measured over
  parameter integer M_WAKE = 8,      // cycles FC_OUT is measured over at a wake-up
  parameter integer P_WAKE = 6,      // measurements at most at a wake-up
  parameter integer SPREAD = 3       // phase steps the per-cycle steps of a valid reading agree within
) (
  input               fref,
  input               rst_n,
  input               go_cal,         // start a calibration (pulse)
  input               go_wake,        // start the wake-up measurement (pulse)
  input        [13:0] otw_lock,
  input         [5:0] cnt_f,          // from phase_detect's falling-edge capture
  input         [3:0] m_f,
  input         [4:0] hb_f,           // the five latch bits that tcheck picks
  input               tch_f,          // captured tcheck
  // the wake-up's estimate (tcpc) and control word
  input         [3:0] fcw,
  input               est_dis,
  input               est_ready,      // tcpc's outputs hold the present registers
  input               est_used,       // its word is the estimate
  input        [13:0] est_otw,
  input         [5:0] est_band,       // the band and fine code it loads as
  input         [7:0] est_fine,
  input               kt_near,        // its pair's kT within 1 +- 1/16
  // the fit unit (cal_fit)
  output reg          fit_clr,
  output reg          pt_we,
  output reg   [13:0] pt_otw,
  output reg   [15:0] pt_nf,          // 4.12
  output reg          fit_start,
  input               fit_busy,
  input               fit_done,
  input               fit_fail,
  // codes
  output reg          code_ld,        // load code_otw (band, fine) at this edge
  output reg   [13:0] code_otw,
  output reg    [5:0] code_band,
  output reg    [7:0] code_fine,
  // results, to regs and the sequencer
  output              busy,
  output reg          coef_ld,        // a, b, d := the fit's, coef_valid := 1, OTW_LOCK, FC_OUT := otw_val, fc_val
  output reg          coef_clr,       // coef_valid := 0 (cal_fail)
  output reg          pair_ld,        // OTW_LOCK := otw_val, FC_OUT := fc_val (wake-up)
  output reg   [11:0] fc_val,         // 4.8
  output reg   [13:0] otw_val,
  output reg          done            // the calibration or measurement ends at this edge (pulse)
);
  // Band of a tuning word as a preset loads it: clamp(floor((OTW - 48)/160), 0, 63), with
  // floor(x/160) = (x*26215) >> 22 for x < 16384 (the same arithmetic as tcpc's preset word).
  function automatic [5:0] otw_band(input [13:0] otw);
    reg [13:0] x;
    reg [28:0] xm;
    begin
      x  = (otw < 14'd48) ? 14'd0 : otw - 14'd48;
      xm = x * 15'd26215;
      otw_band = (xm[28:22] > 7'd63) ? 6'd63 : xm[27:22];
    end
  endfunction

  // Fine code of a tuning word in the band otw_band gives: OTW - 160*band, clipped to 255.
  function automatic [7:0] otw_fine(input [13:0] otw, input [5:0] band);
    reg [13:0] f;
    begin
      f = otw - ({band, 7'd0} + {2'd0, band, 5'd0});
      otw_fine = (f > 14'd255) ? 8'd255 : f[7:0];
    end
  endfunction

  localparam [2:0] C_IDLE = 3'd0, C_MEAS = 3'd1, C_SOLVE = 3'd2, C_WAIT = 3'd3, C_EST = 3'd4;
  localparam integer W0 = 3 + SET;
  localparam [13:0] S_TOP  = 14'd12 * M_CAL * 16;            // FC < 16
  localparam [13:0] S_LO   = (14'd12 * M_CAL * 59) / 10 + 1;  // FC >= 5.9 (295 MHz)
  localparam [13:0] S_MIN  = (14'd12 * M_CAL * 55) / 10;      // FC >= 5.5 (275 MHz)
  localparam [13:0] W_MIN  = (14'd12 * M_WAKE * 55) / 10;     // wake-up: FC >= 5.5
  localparam [13:0] W_TOP  = 14'd12 * M_WAKE * 16;            // wake-up: FC < 16 (FC_OUT's 4.8)

  // ---- the time-to-digital converter ----------------------------------------------------------
  reg  [5:0]  cnt_r, cnt_q;
  reg  [3:0]  m_r;
  reg  [4:0]  hb_r, hb_q;
  reg         tch_r, tch_q;
  reg  [9:0]  v_q;
  wire [9:0]  v_now = {cnt_r, 3'd0} + {1'b0, cnt_r, 2'd0} + {6'd0, m_r};    // 12*cnt + m
  wire [10:0] dv_raw = {1'b0, v_now} - {1'b0, v_q};
  wire [9:0]  dv = dv_raw[10] ? dv_raw[9:0] + 10'd768 : dv_raw[9:0];       // (v - v_prev) mod 768
  wire        same = (cnt_r == cnt_q);

  // floor(x/3) for x < 2^19
  function automatic [18:0] div3(input [18:0] x);
    reg [38:0] p;
    begin
      p = x * 20'd349526;
      div3 = p[38:20];
    end
  endfunction

  reg  [2:0]  st;
  reg         wake;                   // this run is the wake-up measurement
  reg  [5:0]  cy;                     // edges since the code load
  reg  [13:0] sum;
  reg         dz1, dead_seen, pl_mv;
  reg  [6:0]  band;                   // band being measured
  reg  [3:0]  step;
  reg         srch, refined;
  reg  [3:0]  npt;
  reg  [6:0]  lastb;                  // band of the last point stored
  reg  [13:0] last_otw;
  reg  [15:0] last_nf;
  reg  [13:0] last_sum;               // the last point's sum: a lower band must read less
  reg  [12:0] tout;
  reg  [1:0]  wt;
  reg  [2:0]  wk_n;                   // wake-up: measurements before this one
  reg  [9:0]  dv_lo, dv_hi;           // the window's least and largest per-cycle step
  reg  [7:0]  ewt;                    // wake-up: cycles waited for the estimate

  assign busy = (st != C_IDLE);
  wire [5:0]  m_len = wake ? M_WAKE[5:0] : M_CAL[5:0];
  wire        in_win = (cy >= W0[5:0]) && (cy < W0[5:0] + m_len);
  wire        at_end = (cy == W0[5:0] + m_len);
  wire [15:0] nf12 = div3({sum[11:0], 6'd0} + 19'd1);                     // 4096*sum/(12*16), rounded
  wire [11:0] fcw8 = div3({2'd0, sum[10:0], 3'd0} + 19'd1);               // 256*sum/(12*8), rounded
  wire [11:0] stp12 = ({6'd0, band[5:0]} + 12'd6) * 12'd37;               // ceil(band_top/7) = (b + 6)*37 >> 8, b <= 63
  wire [3:0]  stp   = (stp12[11:8] == 4'd0) ? 4'd1 : stp12[11:8];
  wire [13:0] otw_b = {band[5:0], 7'd0} + {2'd0, band[5:0], 5'd0} + 14'd128;
  // wake-up reading (sum and steps held until the next load): steps that agree, FC in [5.5, 16),
  // FC within FCW/16 of FCW (|sum - 96 FCW| <= 6 FCW)
  wire        w_agree = (dv_hi - dv_lo) <= SPREAD[9:0];
  wire        w_fast  = w_agree && (sum >= W_TOP);
  wire        w_ok    = w_agree && (sum >= W_MIN) && (sum < W_TOP);
  wire [13:0] w_aim   = {3'd0, fcw, 7'd0} - {5'd0, fcw, 5'd0};                 // 96 FCW
  wire [13:0] w_tol   = {7'd0, fcw, 3'd0} - {9'd0, fcw, 1'b0};                 // 6 FCW
  wire        w_near  = w_ok && (sum + w_tol >= w_aim) && (sum <= w_aim + w_tol);
  wire [11:0] w_fc    = w_ok ? fcw8 : w_fast ? 12'hFFF : 12'd1408;             // 1408: 5.5

  task automatic load_band(input [6:0] b);
    begin
      band <= b; code_ld <= 1'b1;
      code_otw <= {b[5:0], 7'd0} + {2'd0, b[5:0], 5'd0} + 14'd128;
      code_band <= b[5:0]; code_fine <= 8'd128;
      cy <= 6'd0; sum <= 14'd0; dz1 <= 1'b0;
    end
  endtask

  task automatic load_word(input [13:0] w, input [5:0] b, input [7:0] f);
    begin
      st <= C_MEAS; code_ld <= 1'b1; code_otw <= w; code_band <= b; code_fine <= f;
      cy <= 6'd0; sum <= 14'd0; dz1 <= 1'b0; dv_lo <= 10'h3FF; dv_hi <= 10'd0;
    end
  endtask

  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      cnt_r <= 6'd0; cnt_q <= 6'd0; m_r <= 4'd0; hb_r <= 5'd0; hb_q <= 5'd0; tch_r <= 1'b0; tch_q <= 1'b0; v_q <= 10'd0;
      st <= C_IDLE; wake <= 1'b0; cy <= 6'd0; sum <= 14'd0; dz1 <= 1'b0; dead_seen <= 1'b0;
      pl_mv <= 1'b0; band <= 7'd0; lastb <= 7'd0; step <= 4'd1; srch <= 1'b0; refined <= 1'b0; npt <= 4'd0;
      last_otw <= 14'd0; last_nf <= 16'd0; last_sum <= 14'd0; tout <= 13'd0; wt <= 2'd0;
      fit_clr <= 1'b0; pt_we <= 1'b0; pt_otw <= 14'd0; pt_nf <= 16'd0; fit_start <= 1'b0;
      code_ld <= 1'b0; code_otw <= 14'd0; code_band <= 6'd0; code_fine <= 8'd0;
      coef_ld <= 1'b0; coef_clr <= 1'b0; pair_ld <= 1'b0; fc_val <= 12'd0; otw_val <= 14'd0;
      done <= 1'b0; wk_n <= 3'd0; dv_lo <= 10'h3FF; dv_hi <= 10'd0; ewt <= 8'd0;
    end else begin
      cnt_r <= cnt_f; m_r <= m_f; hb_r <= hb_f; tch_r <= tch_f;
      cnt_q <= cnt_r; hb_q <= hb_r; tch_q <= tch_r; v_q <= v_now;
      fit_clr <= 1'b0; pt_we <= 1'b0; fit_start <= 1'b0; code_ld <= 1'b0;
      coef_ld <= 1'b0; coef_clr <= 1'b0; pair_ld <= 1'b0; done <= 1'b0;
      case (st)
        C_IDLE:
          if (go_cal) begin
            st <= C_MEAS; wake <= 1'b0; fit_clr <= 1'b1; srch <= 1'b1; refined <= 1'b0;
            npt <= 4'd0; pl_mv <= 1'b0; dead_seen <= 1'b0; dz1 <= 1'b0;
            load_band(7'd63);
          end else if (go_wake) begin
            wake <= 1'b1; wk_n <= 3'd0; dead_seen <= 1'b0;
            load_word(otw_lock, otw_band(otw_lock), otw_fine(otw_lock, otw_band(otw_lock)));
          end
        C_MEAS: begin : meas
          reg [6:0] nb;
          reg       fin, keep;
          cy <= cy + 6'd1;
          if (cy >= 6'd1) begin
            dz1 <= same;
            if (same && dz1) dead_seen <= 1'b1;
            if (tch_r == tch_q && hb_r != hb_q) pl_mv <= 1'b1;
          end
          if (in_win) begin
            sum <= sum + {4'd0, dv};
            if (dv < dv_lo) dv_lo <= dv;
            if (dv > dv_hi) dv_hi <= dv;
          end
          if (at_end) begin
            if (wake) begin
              // wake-up: the pair from M_WAKE cycles at code_otw; again at tcpc's estimate unless near
              if (dead_seen) begin st <= C_IDLE; done <= 1'b1; end
              else begin
                pair_ld <= 1'b1; otw_val <= code_otw; fc_val <= w_fc;
                if (w_near || est_dis || wk_n == P_WAKE[2:0] - 3'd1) begin st <= C_IDLE; done <= 1'b1; end
                else begin st <= C_EST; ewt <= 8'd0; wk_n <= wk_n + 3'd1; end
              end
            end else if (dead_seen) begin
              coef_clr <= 1'b1; st <= C_IDLE; done <= 1'b1;             // dead ring: cal_fail
            end else begin
              fin = 1'b0; keep = 1'b0; nb = band;
              if (srch) begin
                if (sum < S_TOP) begin
                  keep = 1'b1; srch <= 1'b0;
                  step <= stp;
                  nb = band - {3'd0, stp};
                end else nb = band - 7'd2;
              end else if (sum >= S_LO && sum < last_sum && !refined) begin
                keep = 1'b1; nb = band - {3'd0, step};
              end else if (sum >= S_MIN && sum < last_sum) begin
                keep = 1'b1; fin = 1'b1;                                // the span's low end
              end else if (band + 7'd1 < lastb) begin
                // too low, or a count read at or above the last point's from a lower band: below
                // the counter's range (under about 260 MHz refref can come after the falling-edge
                // capture and the count is an old one; at ff 27 C band 3, 213 MHz, read FC 20.33):
                // one band up
                refined <= 1'b1; nb = band + 7'd1;
              end else fin = 1'b1;
              if (keep) begin
                pt_we <= 1'b1; pt_otw <= otw_b; pt_nf <= nf12;
                last_otw <= otw_b; last_nf <= nf12; last_sum <= sum; npt <= npt + 4'd1; lastb <= band;
                if (npt + 4'd1 == 4'd8) fin = 1'b1;
              end
              if (nb[6]) fin = 1'b1;                                    // below band 0
              if (fin) begin
                if ((npt + {3'd0, keep}) < 4'd5 || !pl_mv) begin
                  coef_clr <= 1'b1; st <= C_IDLE; done <= 1'b1;         // too few points, or pl stuck
                end else begin
                  st <= C_SOLVE; tout <= 13'd0;          // start one edge after the last point
                end
              end else load_band(nb);
            end
          end
        end
        C_SOLVE: begin
          tout <= tout + 13'd1;
          if (tout == 13'd0) fit_start <= 1'b1;
          else if (tout >= 13'd2 && fit_done && !fit_busy) begin
            if (fit_fail) begin coef_clr <= 1'b1; st <= C_IDLE; done <= 1'b1; end
            else begin
              coef_ld <= 1'b1; otw_val <= last_otw;
              fc_val <= (last_nf[15:4] == 12'hFFF) ? 12'hFFF : last_nf[15:4] + {11'd0, last_nf[3]};
              st <= C_WAIT; wt <= 2'd0;
            end
          end else if (tout == 13'd8191) begin
            coef_clr <= 1'b1; st <= C_IDLE; done <= 1'b1;               // no answer: cal_fail
          end
        end
        C_WAIT: begin
          wt <= wt + 2'd1;
          if (wt == 2'd1) begin st <= C_IDLE; done <= 1'b1; end
        end
        C_EST: begin
          // tcpc's ready falls within two edges of the pair's load and rises with the estimate
          if (ewt != 8'hFF) ewt <= ewt + 8'd1;
          if (ewt >= 8'd2 && est_ready) begin
            if (est_used && !(w_ok && kt_near)) load_word(est_otw, est_band, est_fine);
            else begin st <= C_IDLE; done <= 1'b1; end
          end else if (ewt == 8'hFF) begin st <= C_IDLE; done <= 1'b1; end
        end
        default: st <= C_IDLE;
      endcase
    end
endmodule

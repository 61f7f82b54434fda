// sequencer: reset -> settle -> (calibrate or wake-up measurement) -> preset -> track, the preset
// hold, gear, and the dead-ring restart.
//
// settle: SETTLE cycles for the bias (codes at RESET_OTW's). Then (module calib runs the codes):
//   coefficients not valid (coef_valid = 0): calibration (go_cal), until calib's done;
//   coefficients valid and fc_hold = 0 (a wake-up: the SoC restored a, b, d, OTW_LOCK and FC_OUT
//   during the settle): FC_OUT measured afresh at OTW_LOCK (go_wake, R8), until calib's done;
//   coefficients valid and fc_hold = 1: straight to the preset hold, as before (the transistor loop
//   bench's wrapper, whose registers are loaded at reset).
// A calibration on request (CTRL bit 3, cal_req) starts from hold or track the same way. FCW writes
// during a calibration are taken by regs and the preset that follows uses them. Then, as after every accepted FCW
// write in hold or track, the preset hold: seven rising edges in which I and the codes are frozen
// and R_R keeps the old FCW while tcpc computes; at the seventh edge I := preset word (fraction
// cleared), band and fine are loaded directly and the gains in force (Kp, Ki, g) are loaded; at the
// next edge, when those codes have acted for one cycle, R_R is realigned and switches to the new
// FCW (O2), PSTEP is added if pending, and tracking starts. Gear (alpha x2, beta x4) holds for 63
// cycles from the preset unless gear_dis (the architecture planned 40: from the loop bench's start,
// 75 LSB low with half a period of error, 40 cycles left the slow pole of the zeta 1.1 loop to
// finish the lock, 2.14 us after the realignment in tb/tb_cosim.sv; 63 cycles gave 1.30 us). Dead ring (L2): count unchanged on two consecutive cycles
// in track -> codes and I to RESET_OTW, back to settle; the third time, the dead state (until reset).
// The count test is registered first, so the restart acts one edge later and no half-period path
// runs through the sequencer.
module sequencer (
  input               fref,
  input               rst_n,
  input               fcw_wr,
  input        [15:0] settle,
  input               dz,
  input               pstep_pend,
  input               gear_dis,
  input        [17:0] kp_base,      // from tcpc (valid at the preset edge)
  input        [17:0] ki_base,
  input         [9:0] g8_new,
  input               cal_fail_new,
  input               est_ready,    // tcpc's outputs hold the present registers
  input               coef_valid,   // a, b, d hold a fit: no calibration at power-up
  input               fc_hold,      // at a wake-up, keep FC_OUT as written (no remeasure)
  input               cal_req,      // calibrate now (a register write)
  input               cal_done,     // calib ends at this edge
  output              go_cal,       // start a calibration (to calib)
  output              go_wake,      // start the wake-up measurement (to calib)
  output              cal_busy,
  output              load,         // preset edge
  output              realign,      // realignment edge
  output              restart,      // dead-ring restart edge
  output              int_en,
  output              codes_en,
  output              step_now,
  output reg          trk,          // phi_h holds a tracking error
  output              in_preset,
  output              dead,
  output reg   [17:0] kp,           // gains in force (gear applied)
  output reg    [8:0] kpv,          // value of kp
  output reg   [17:0] ki,
  output reg    [9:0] g8,
  output reg          cal_fail
);
  `include "bamtune_defs.svh"
  localparam [2:0] S_SETTLE = 3'd0, S_HOLD = 3'd1, S_TRACK = 3'd2, S_DEAD = 3'd3, S_CAL = 3'd4;

  reg [2:0]  state;
  reg [2:0]  t;
  reg [15:0] settle_cnt;
  reg        realign_r, dz_r, dz_p;   // dz registered, and the cycle before (dead ring acts a cycle later)
  reg [1:0]  tries;
  reg [5:0]  gear_cnt;
  reg [17:0] kp_b, ki_b;

  wire in_track = (state == S_TRACK);
  wire dead_ev  = in_track && trk && dz_r && dz_p && !fcw_wr && !cal_req;
  wire settled  = (state == S_SETTLE) && (settle_cnt >= settle);
  assign load      = (state == S_HOLD) && (t == 3'd7) && est_ready && !fcw_wr && !cal_req;
  assign realign   = in_track && realign_r && !fcw_wr && !cal_req;
  assign restart   = dead_ev;
  assign int_en    = in_track && !realign_r && !fcw_wr && !dead_ev && !cal_req;
  assign codes_en  = in_track && !fcw_wr && !dead_ev && !cal_req;
  assign step_now  = pstep_pend && (realign || (in_track && trk && !fcw_wr));
  assign in_preset = (state == S_HOLD) || (in_track && realign_r);
  assign dead      = (state == S_DEAD);
  wire   req_ok    = cal_req && ((state == S_HOLD) || in_track);
  assign go_cal    = (settled && !coef_valid) || req_ok;
  assign go_wake   = settled && coef_valid && !fc_hold;
  assign cal_busy  = (state == S_CAL);

  wire [5:0]  gear_nx = load ? (gear_dis ? 6'd0 : 6'd63) :
                        (in_track && gear_cnt != 6'd0) ? gear_cnt - 6'd1 : gear_cnt;
  wire [17:0] kp_bn   = load ? kp_base : kp_b;
  wire [17:0] ki_bn   = load ? ki_base : ki_b;
  wire [17:0] kp_nx   = (gear_nx != 6'd0) ? csd_shift(kp_bn, 2'd1) : kp_bn;
  wire [31:0] kpv_nx  = csd_value(kp_nx);

  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      state <= S_SETTLE; t <= 3'd0; settle_cnt <= 16'd0; realign_r <= 1'b0; dz_r <= 1'b0; dz_p <= 1'b0;
      tries <= 2'd0; gear_cnt <= 6'd0; trk <= 1'b0;
      kp_b <= csd3_near(7'd32); ki_b <= csd3_near(7'd12);
      kp <= csd3_near(7'd32); ki <= csd3_near(7'd12); g8 <= 10'd256; cal_fail <= 1'b0;
      kpv <= 9'd32;
    end else begin
      dz_r     <= dz && in_track && trk;
      dz_p     <= dz_r;
      gear_cnt <= gear_nx;
      kp_b     <= kp_bn;
      ki_b     <= ki_bn;
      kp       <= kp_nx;
      kpv      <= kpv_nx[8:0];
      ki       <= (gear_nx != 6'd0) ? csd_shift(ki_bn, 2'd2) : ki_bn;
      if (load) begin g8 <= g8_new; cal_fail <= cal_fail_new; end
      case (state)
        S_SETTLE: begin
          if (settle_cnt != 16'hFFFF) settle_cnt <= settle_cnt + 16'd1;
          if (settled) begin
            if (go_cal || go_wake) state <= S_CAL;
            else begin state <= S_HOLD; t <= 3'd1; end
          end
        end
        S_CAL:
          if (cal_done) begin state <= S_HOLD; t <= 3'd1; end
        S_HOLD: begin
          if (req_ok)          state <= S_CAL;
          else if (fcw_wr)     t <= 3'd1;
          else if (t == 3'd7) begin
            if (est_ready) begin state <= S_TRACK; realign_r <= 1'b1; end
          end
          else                 t <= t + 3'd1;
        end
        S_TRACK: begin
          realign_r <= 1'b0;
          if (req_ok) begin
            state <= S_CAL; trk <= 1'b0;
          end else if (fcw_wr) begin
            state <= S_HOLD; t <= 3'd1; trk <= 1'b0;
          end else if (dead_ev) begin
            trk <= 1'b0;
            tries <= tries + 2'd1;
            if (tries == 2'd2) state <= S_DEAD;
            else begin state <= S_SETTLE; settle_cnt <= 16'd0; end
          end else if (realign_r) begin
            trk <= 1'b1;
          end
        end
        default: ;                  // S_DEAD: stays until reset
      endcase
    end
endmodule

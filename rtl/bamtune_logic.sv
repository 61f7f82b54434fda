// bamtune_logic: the logic of bamtune, one clock (fref, 50 MHz).
// Blocks: regs, sequencer, calib (calibration and wake-up measurement) with cal_fit (the fit),
// tcpc (estimate and gain trim), phase_detect, loop_filter, code_map, lock_detect. During a
// calibration or wake-up measurement calib loads the codes through the preset's load path of
// loop_filter and code_map (I and the codes together); the sequencer's own load (gains, g,
// cal_fail) acts at the preset alone.
// Phase data are captured on fref falling; the tuning word and codes are registered on fref rising
// (the half-period path, O5). rst_n: active low, asynchronous assert, synchronous release; every
// flop that feeds an output is reset asynchronously.
module bamtune_logic #(
  parameter [13:0]        RESET_OTW      = 14'd4800,
  parameter               K_NOM_HZ       = 130000,
  // reset values of the registers (module regs); the defaults are the product's
  parameter [3:0]         FCW_RST        = 4'd12,
  parameter [0:0]         EST_DIS_RST    = 1'b0,
  parameter [0:0]         GEAR_DIS_RST   = 1'b0,
  parameter [0:0]         COEF_VALID_RST = 1'b0,
  parameter signed [31:0] A_RST          = 32'sd0,
  parameter signed [31:0] B_RST          = 32'sd0,
  parameter signed [31:0] D_RST          = 32'sd0,
  parameter [13:0]        OTW_LOCK_RST   = RESET_OTW,
  parameter [0:0]         FC_HOLD_RST    = 1'b0,
  parameter [11:0]        FC_OUT_RST     = 12'd3072,     // 12.0 in 4.8
  parameter signed [15:0] PSTEP_RST      = 16'sd0,
  parameter [15:0]        SETTLE_RST     = 16'd50
) (
  input         fref,
  input         rst_n,
  input  [5:0]  cnt,
  input  [11:0] pl,
  input         tcheck,
  input         we,
  input  [3:0]  addr,
  input  [15:0] wdata,
  output [15:0] rdata,
  output [6:0]  u,             // coarse DAC: unary units of 8 bands (thermometer)
  output [2:0]  cb,            // coarse DAC: binary units of 1, 2 and 4 bands
  output [7:0]  fine,
  output        lock,
  output        lol
);
  wire        fcw_wr, est_dis, gear_dis, coef_valid, pstep_pend, fcw_err;
  wire [3:0]  fcw, fcw_r;
  wire [11:0] fc_out;
  wire        fc_hold, cal_req, go_cal, go_wake, cal_busy, cal_done, cal_unit_busy;
  wire        fit_clr, pt_we, fit_start, fit_busy, fit_done, fit_fail;
  wire [13:0] pt_otw, cal_otw, code_otw;
  wire [15:0] pt_nf;
  wire signed [31:0] fit_a8, fit_b8, fit_d8;
  wire        code_ld, cal_coef_ld, cal_coef_clr, cal_pair_ld;
  wire [11:0] cal_fc;
  wire [5:0]  code_band;
  wire [7:0]  code_fine;
  wire signed [31:0] a8, b8, d8;
  wire [13:0] otw_lock, i_int, otw_p;
  wire signed [15:0] pstep, phi_h;
  wire [15:0] settle;
  wire        load, realign, restart, int_en, codes_en, step_now, trk, in_preset, dead;
  wire [17:0] kp, ki, kp_base, ki_base;
  wire [9:0]  g8, g8_new;
  wire        cal_fail, cal_fail_new, est_used, est_ready, snap_valid, kt_near;
  wire [13:0] snap_otw;
  wire        coef_wr;
  wire [5:0]  cnt_f;
  wire [3:0]  m_f;
  wire [4:0]  hb_f;
  wire        tch_f;
  wire [11:0] pl_f;
  wire [5:0]  cnt_prev;
  wire [3:0]  m_prev;
  wire [8:0]  kpv;
  wire        dz, primed;
  wire signed [14:0] fine_raw;
  wire [5:0]  band, band_next, band_trk, band_p;
  wire [7:0]  fine_p;

  wire [13:0] otw_now = {band, 7'd0} + {2'd0, band, 5'd0} + {6'd0, fine};

  regs #(
    .RESET_OTW(RESET_OTW), .FCW_RST(FCW_RST), .EST_DIS_RST(EST_DIS_RST), .GEAR_DIS_RST(GEAR_DIS_RST),
    .COEF_VALID_RST(COEF_VALID_RST), .FC_HOLD_RST(FC_HOLD_RST), .A_RST(A_RST), .B_RST(B_RST), .D_RST(D_RST),
    .OTW_LOCK_RST(OTW_LOCK_RST), .FC_OUT_RST(FC_OUT_RST), .PSTEP_RST(PSTEP_RST), .SETTLE_RST(SETTLE_RST)
  ) u_regs (
    .fref(fref), .rst_n(rst_n), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
    .lock(lock), .lol(lol), .cal_fail(cal_fail), .dead(dead), .in_preset(in_preset),
    .cal_busy(cal_busy), .cal_coef_ld(cal_coef_ld), .cal_coef_clr(cal_coef_clr), .cal_pair_ld(cal_pair_ld),
    .cal_fc(cal_fc), .cal_otw(cal_otw), .fit_a8(fit_a8), .fit_b8(fit_b8), .fit_d8(fit_d8),
    .i_int(i_int), .otw_now(otw_now), .g8(g8), .phi_h(phi_h), .pstep_clr(step_now),
    .snap_valid(snap_valid), .snap_otw(snap_otw),
    .fcw(fcw), .fcw_wr(fcw_wr), .est_dis(est_dis), .gear_dis(gear_dis), .coef_valid(coef_valid),
    .fc_hold(fc_hold), .cal_req(cal_req),
    .a8(a8), .b8(b8), .d8(d8), .otw_lock(otw_lock), .fc_out(fc_out), .pstep(pstep),
    .pstep_pend(pstep_pend), .settle(settle), .fcw_err(fcw_err), .coef_wr(coef_wr));

  sequencer u_seq (
    .fref(fref), .rst_n(rst_n), .fcw_wr(fcw_wr), .settle(settle), .dz(dz), .pstep_pend(pstep_pend),
    .gear_dis(gear_dis), .kp_base(kp_base), .ki_base(ki_base), .g8_new(g8_new),
    .cal_fail_new(cal_fail_new), .est_ready(est_ready), .coef_valid(coef_valid), .fc_hold(fc_hold), .cal_req(cal_req),
    .cal_done(cal_done), .go_cal(go_cal), .go_wake(go_wake), .cal_busy(cal_busy), .load(load), .realign(realign), .restart(restart),
    .int_en(int_en), .codes_en(codes_en), .step_now(step_now), .trk(trk), .in_preset(in_preset),
    .dead(dead), .kp(kp), .kpv(kpv), .ki(ki), .g8(g8), .cal_fail(cal_fail));

  calib u_cal (
    .fref(fref), .rst_n(rst_n), .go_cal(go_cal), .go_wake(go_wake), .otw_lock(otw_lock),
    .cnt_f(cnt_f), .m_f(m_f), .hb_f(hb_f), .tch_f(tch_f), .fcw(fcw), .est_dis(est_dis), .est_ready(est_ready),
    .est_used(est_used), .est_otw(otw_p), .est_band(band_p), .est_fine(fine_p), .kt_near(kt_near), .fit_clr(fit_clr), .pt_we(pt_we), .pt_otw(pt_otw),
    .pt_nf(pt_nf), .fit_start(fit_start), .fit_busy(fit_busy), .fit_done(fit_done),
    .fit_fail(fit_fail), .code_ld(code_ld), .code_otw(code_otw), .code_band(code_band),
    .code_fine(code_fine), .busy(cal_unit_busy), .coef_ld(cal_coef_ld), .coef_clr(cal_coef_clr),
    .pair_ld(cal_pair_ld), .fc_val(cal_fc), .otw_val(cal_otw), .done(cal_done));

  cal_fit u_fit (
    .fref(fref), .rst_n(rst_n), .clr(fit_clr), .pt_we(pt_we), .pt_otw(pt_otw), .pt_nf(pt_nf),
    .start(fit_start), .busy(fit_busy), .done(fit_done), .fail(fit_fail), .a8(fit_a8), .b8(fit_b8),
    .d8(fit_d8));

  // the codes' load path: the preset's word, or calib's code during a calibration
  wire        cm_load   = load || code_ld;
  wire [13:0] otw_ldw   = code_ld ? code_otw : otw_p;
  wire [5:0]  band_ldw  = code_ld ? code_band : band_p;
  wire [7:0]  fine_ldw  = code_ld ? code_fine : fine_p;

  tcpc #(.K_NOM_HZ(K_NOM_HZ), .A_RST(A_RST), .B_RST(B_RST), .D_RST(D_RST), .L_RST(OTW_LOCK_RST)) u_tcpc (
    .fref(fref), .rst_n(rst_n), .fcw(fcw), .fc_out(fc_out), .otw_lock(otw_lock),
    .a8(a8), .b8(b8), .d8(d8), .est_dis(est_dis), .coef_valid(coef_valid), .coef_wr(coef_wr), .snap_en(lock), .i_int(i_int),
    .ready(est_ready), .snap_valid(snap_valid), .snap_otw(snap_otw), .kt_near(kt_near), .otw_p(otw_p), .band_p(band_p), .fine_p(fine_p), .g8(g8_new), .kp_base(kp_base),
    .ki_base(ki_base), .cal_fail(cal_fail_new), .est_used(est_used));

  phase_detect u_pd (
    .fref(fref), .rst_n(rst_n), .cnt(cnt), .pl(pl), .tcheck(tcheck), .realign(realign),
    .step_now(step_now), .fcw(fcw), .pstep(pstep), .cnt_f(cnt_f), .m_f(m_f), .hb_f(hb_f), .tch_f(tch_f), .pl_f(pl_f), .cnt_prev(cnt_prev),
    .m_prev(m_prev), .dz(dz), .phi_h(phi_h), .fcw_r(fcw_r), .primed(primed));

  loop_filter #(.RESET_OTW(RESET_OTW)) u_lf (
    .fref(fref), .rst_n(rst_n), .cnt_f(cnt_f), .pl_f(pl_f), .tch_f(tch_f), .cnt_prev(cnt_prev), .m_prev(m_prev),
    .fcw_r(fcw_r), .realign(realign), .step_now(step_now), .pstep(pstep),
    .int_en(int_en), .load(cm_load), .restart(restart), .otw_load(otw_ldw), .kp(kp), .kpv(kpv), .ki(ki),
    .phi_h(phi_h), .band_next(band_trk), .fine_raw(fine_raw), .i_int(i_int));

  code_map #(.RESET_OTW(RESET_OTW)) u_cm (
    .fref(fref), .rst_n(rst_n), .fine_raw(fine_raw), .en(codes_en), .load(cm_load), .restart(restart),
    .band_load(band_ldw), .fine_load(fine_ldw), .band_next(band_next), .band_trk(band_trk), .band(band), .fine(fine),
    .u(u), .cb(cb));

  lock_detect u_ld (
    .fref(fref), .rst_n(rst_n), .phi_h(phi_h), .valid(trk), .clear(fcw_wr || load), .lock(lock),
    .lol(lol));
endmodule

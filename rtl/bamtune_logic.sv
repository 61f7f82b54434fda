// bamtune_logic: the logic of bamtune, one clock (fref, 50 MHz).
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
  parameter [3:0]         FC_OUT_RST     = 4'd12,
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
  wire [3:0]  fcw, fc_out, fcw_r;
  wire signed [31:0] a8, b8, d8;
  wire [13:0] otw_lock, i_int, otw_p;
  wire signed [15:0] pstep, phi_h;
  wire [15:0] settle;
  wire        load, realign, restart, int_en, codes_en, step_now, trk, in_preset, dead;
  wire [17:0] kp, ki, kp_base, ki_base;
  wire [9:0]  g8, g8_new;
  wire        cal_fail, cal_fail_new, est_used;
  wire signed [18:0] pc;
  wire [5:0]  cnt_f;
  wire [3:0]  m_f;
  wire [4:0]  hb_f;
  wire        tch_f;
  wire [1:0]  j_f;
  wire [8:0]  kpv;
  wire        dz, primed;
  wire signed [23:0] fine_raw;
  wire [5:0]  band, band_next, band_p;
  wire [7:0]  fine_p;

  wire [13:0] otw_now = {band, 7'd0} + {2'd0, band, 5'd0} + {6'd0, fine};

  regs #(
    .RESET_OTW(RESET_OTW), .FCW_RST(FCW_RST), .EST_DIS_RST(EST_DIS_RST), .GEAR_DIS_RST(GEAR_DIS_RST),
    .COEF_VALID_RST(COEF_VALID_RST), .A_RST(A_RST), .B_RST(B_RST), .D_RST(D_RST),
    .OTW_LOCK_RST(OTW_LOCK_RST), .FC_OUT_RST(FC_OUT_RST), .PSTEP_RST(PSTEP_RST), .SETTLE_RST(SETTLE_RST)
  ) u_regs (
    .fref(fref), .rst_n(rst_n), .we(we), .addr(addr), .wdata(wdata), .rdata(rdata),
    .lock(lock), .lol(lol), .cal_fail(cal_fail), .dead(dead), .in_preset(in_preset),
    .i_int(i_int), .otw_now(otw_now), .g8(g8), .phi_h(phi_h), .pstep_clr(step_now),
    .fcw(fcw), .fcw_wr(fcw_wr), .est_dis(est_dis), .gear_dis(gear_dis), .coef_valid(coef_valid),
    .a8(a8), .b8(b8), .d8(d8), .otw_lock(otw_lock), .fc_out(fc_out), .pstep(pstep),
    .pstep_pend(pstep_pend), .settle(settle), .fcw_err(fcw_err));

  sequencer u_seq (
    .fref(fref), .rst_n(rst_n), .fcw_wr(fcw_wr), .settle(settle), .dz(dz), .pstep_pend(pstep_pend),
    .gear_dis(gear_dis), .kp_base(kp_base), .ki_base(ki_base), .g8_new(g8_new),
    .cal_fail_new(cal_fail_new), .load(load), .realign(realign), .restart(restart),
    .int_en(int_en), .codes_en(codes_en), .step_now(step_now), .trk(trk), .in_preset(in_preset),
    .dead(dead), .kp(kp), .kpv(kpv), .ki(ki), .g8(g8), .cal_fail(cal_fail));

  tcpc #(.K_NOM_HZ(K_NOM_HZ)) u_tcpc (
    .fref(fref), .rst_n(rst_n), .fcw(fcw), .fc_out(fc_out), .otw_lock(otw_lock),
    .a8(a8), .b8(b8), .d8(d8), .est_dis(est_dis), .coef_valid(coef_valid),
    .otw_p(otw_p), .band_p(band_p), .fine_p(fine_p), .g8(g8_new), .kp_base(kp_base),
    .ki_base(ki_base), .cal_fail(cal_fail_new), .est_used(est_used));

  phase_detect u_pd (
    .fref(fref), .rst_n(rst_n), .cnt(cnt), .pl(pl), .tcheck(tcheck), .realign(realign),
    .step_now(step_now), .fcw(fcw), .pstep(pstep), .pc(pc), .cnt_f(cnt_f), .m_f(m_f), .hb_f(hb_f), .tch_f(tch_f), .j_f(j_f), .dz(dz),
    .phi_h(phi_h), .fcw_r(fcw_r), .primed(primed));

  loop_filter #(.RESET_OTW(RESET_OTW)) u_lf (
    .fref(fref), .rst_n(rst_n), .pc(pc), .cnt_f(cnt_f), .m_f(m_f), .hb_f(hb_f), .tch_f(tch_f), .j_f(j_f), .realign(realign),
    .int_en(int_en), .load(load), .restart(restart), .otw_load(otw_p), .kp(kp), .kpv(kpv), .ki(ki),
    .phi_h(phi_h), .band_next(band_next), .fine_raw(fine_raw), .i_int(i_int));

  code_map #(.RESET_OTW(RESET_OTW)) u_cm (
    .fref(fref), .rst_n(rst_n), .fine_raw(fine_raw), .en(codes_en), .load(load), .restart(restart),
    .band_load(band_p), .fine_load(fine_p), .band_next(band_next), .band(band), .fine(fine),
    .u(u), .cb(cb));

  lock_detect u_ld (
    .fref(fref), .rst_n(rst_n), .phi_h(phi_h), .valid(trk), .clear(fcw_wr || load), .lock(lock),
    .lol(lol));
endmodule

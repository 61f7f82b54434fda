// =================================================================================================
// sta_top.sv: the half-period path's blocks with registered controls
// =================================================================================================
module sta_top (
  input         fref,
  input         rst_n,
  input  [5:0]  cnt,
  input  [11:0] pl,
  input         tcheck,
  input         realign_i, step_now_i, int_en_i, load_i, restart_i, codes_en_i,
  input  [3:0]  fcw_i,
  input  [15:0] pstep_i,
  input  [13:0] otw_load_i,
  input  [17:0] kp_i, ki_i,
  input  [8:0]  kpv_i,
  input  [5:0]  band_load_i,
  input  [7:0]  fine_load_i,
  output [6:0]  u,
  output [2:0]  cb,
  output [7:0]  fine,
  output [5:0]  band,
  output [15:0] phi_h,
  output [13:0] i_int
);
  reg        realign, step_now, int_en, load, restart, codes_en;
  reg [3:0]  fcw;
  reg [15:0] pstep;
  reg [13:0] otw_load;
  reg [17:0] kp, ki;
  reg [8:0]  kpv;
  reg [5:0]  band_load;
  reg [7:0]  fine_load;
  always @(posedge fref or negedge rst_n)
    if (!rst_n) begin
      realign <= 0; step_now <= 0; int_en <= 0; load <= 0; restart <= 0; codes_en <= 0; fcw <= 0;
      pstep <= 0; otw_load <= 0; kp <= 0; ki <= 0; kpv <= 0; band_load <= 0; fine_load <= 0;
    end else begin
      realign <= realign_i; step_now <= step_now_i; int_en <= int_en_i; load <= load_i;
      restart <= restart_i; codes_en <= codes_en_i; fcw <= fcw_i; pstep <= pstep_i;
      otw_load <= otw_load_i; kp <= kp_i; ki <= ki_i; kpv <= kpv_i; band_load <= band_load_i; fine_load <= fine_load_i;
    end

  wire [5:0]  cnt_f;
  wire [3:0]  m_f;
  wire [4:0]  hb_f;
  wire        tch_f;
  wire [11:0] pl_f;
  wire [5:0]  cnt_prev;
  wire [3:0]  m_prev;
  wire        dz, primed;
  wire [3:0]  fcw_r;
  wire signed [14:0] fine_raw;
  wire [5:0]  band_next;
  wire signed [15:0] phi;
  assign phi_h = phi;

  phase_detect u_pd (
    .fref(fref), .rst_n(rst_n), .cnt(cnt), .pl(pl), .tcheck(tcheck), .realign(realign),
    .step_now(step_now), .fcw(fcw), .pstep(pstep), .cnt_f(cnt_f), .m_f(m_f), .hb_f(hb_f), .tch_f(tch_f), .pl_f(pl_f), .cnt_prev(cnt_prev), .m_prev(m_prev), .dz(dz),
    .phi_h(phi), .fcw_r(fcw_r), .primed(primed));
  loop_filter u_lf (
    .fref(fref), .rst_n(rst_n), .cnt_f(cnt_f), .pl_f(pl_f), .tch_f(tch_f), .cnt_prev(cnt_prev), .m_prev(m_prev),
    .fcw_r(fcw_r), .realign(realign), .step_now(step_now), .pstep(pstep),
    .int_en(int_en), .load(load), .restart(restart), .otw_load(otw_load), .kp(kp), .kpv(kpv), .ki(ki),
    .phi_h(phi), .band_next(band_next), .fine_raw(fine_raw), .i_int(i_int));
  code_map u_cm (
    .fref(fref), .rst_n(rst_n), .fine_raw(fine_raw), .en(codes_en), .load(load), .restart(restart),
    .band_load(band_load), .fine_load(fine_load), .band_next(band_next), .band(band), .fine(fine),
    .u(u), .cb(cb));
endmodule

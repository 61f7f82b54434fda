`timescale 1ns/1ps
// tb_loop: bamtune_logic closed around the behavioural ring of tb/dco_model.sv (self-checking).
// Cases (each prints PASS or FAIL):
//   (a) O2: on the cycle after every preset, |phi_h| <= 24 (within one output cycle)
//   (b) 500 -> 550 MHz (FCW 10 -> 11) with the estimate, exact coefficients, k_T = 1: lock <= 2.5 us
//   (c) the same in fallback (est_dis): lock <= 8 us
//   (d) FCW 8 -> 12 and 12 -> 8 with the estimate: lock <= 2.5 us each
//   (e) held in lock 200 cycles: no lol, lock stays
//   (f) cal_fail (coef_valid = 0): g = 1 and a fallback lock <= 8 us
//   (g) dead ring (counter and latches stuck): codes back to RESET_OTW's, restart, dead bit after
//       3 tries, no unknown output
//   (h) 500 -> 550 MHz with the estimate at k_T = 0.93 (fit at k_T = 1, last lock at 0.93): <= 2.5 us
//   (i) FCW 13 refused: FCW unchanged, fcw_err set
//   fast path: at every tracking edge the fine code equals its defining formula from the registers,
//     with the count's advance moved to the nearest candidate when it is more than 8 off FCW_R
//   phase error: at every edge phi_h equals its defining formula from the captured count and latches
//   segments: at every edge the coarse code is the band's, u[k] = (k < band/8) and cb = band mod 8
// Lock time: from the rising edge that writes FCW to the sample that ends the first 16-cycle
// window with |phi_h| <= 2 half steps (one phase step), tracking.
module tb_loop;
  localparam real TREF = 20.0;
  reg fref = 1'b0;
  always #(TREF / 2) fref = ~fref;

  reg         rst_n = 1'b0;
  reg         we = 1'b0;
  reg  [3:0]  addr = 4'd0;
  reg  [15:0] wdata = 16'd0;
  wire [15:0] rdata;
  wire [6:0]  dac_u;
  wire [2:0]  dac_cb;
  wire [7:0]  fine;
  wire        lock, lol;
  wire [5:0]  cnt;
  wire [11:0] pl;
  wire        tcheck;

  bamtune_logic #(.RESET_OTW(14'd3185)) u (
    .fref(fref), .rst_n(rst_n), .cnt(cnt), .pl(pl), .tcheck(tcheck), .we(we), .addr(addr),
    .wdata(wdata), .rdata(rdata), .u(dac_u), .cb(dac_cb), .fine(fine), .lock(lock), .lol(lol));
  dco_model dco (.fref(fref), .u(dac_u), .cb(dac_cb), .fine(fine), .cnt(cnt), .pl(pl), .tcheck(tcheck));

  integer passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin passed = passed + 1; $display("PASS %s", what); end
    else    begin failed = failed + 1; $display("FAIL %s", what); end
  endtask

  real t_wr;
  task automatic wr(input [3:0] a, input [15:0] d);
    @(negedge fref); we = 1'b1; addr = a; wdata = d;
    @(posedge fref); t_wr = $realtime; #2; we = 1'b0;
  endtask

  // O2 monitor: phi_h on the cycle after each realignment
  // (armed only for presets from an exact estimate: fallback and a changed temperature start
  // farther off by design)
  integer o2_n = 0, o2_bad = 0, o2_worst = 0;
  reg o2_on = 1'b0;
  reg prev_realign = 1'b0;
  always @(posedge fref) begin : o2mon
    reg r_now;
    r_now = u.realign;
    #2;
    if (prev_realign && o2_on && u.cal_fail == 1'b0) begin
      o2_n = o2_n + 1;
      if ((u.phi_h > 24) || (u.phi_h < -24)) o2_bad = o2_bad + 1;
      if ((u.phi_h > o2_worst) || (-u.phi_h > o2_worst)) o2_worst = (u.phi_h < 0) ? -u.phi_h : u.phi_h;
    end
    prev_realign = r_now;
  end

  // fast-path monitor: at every edge that takes the filter's fine code,
  // fine = clip(floor((S + r - r')/16 + Kp16*phi)/16 - 160*band), S = I + Ki*phi_h of the cycle before,
  // r and r' = (S + r) mod 256 the fine dither's residual before and after the edge (1/256 LSB),
  // phi = phi_h; when the count advanced by FCW_R + delta with |delta| > 8 (outside the candidates)
  // the filter takes the nearest candidate: phi = phi_h + 24*(delta -+ 8) for that edge
  integer fp_n = 0, fp_bad = 0, fp_near = 0;
  always @(posedge fref) begin : fpmon
    reg en_b, re_b;
    integer s_b, kp_b, fr16, fexp, band_a, phi_a, c, cp, f, dl, dc;
    en_b = u.codes_en; s_b = u.u_lf.s_sum + u.u_lf.sd_r - u.u_lf.sd_next; kp_b = u.kpv; re_b = u.realign;
    c = u.cnt_f; cp = u.cnt_prev; f = u.fcw_r;
    dl = (c - cp + 64) % 64 - f;
    dc = re_b ? dl : (dl < -8) ? -8 : (dl > 8) ? 8 : dl;
    #2;
    if (en_b === 1'b1) begin
      phi_a = u.phi_h + 24 * (dl - dc); band_a = u.band;
      fr16 = ((s_b >= 0) ? s_b / 16 : -((-s_b + 15) / 16)) + kp_b * phi_a - 2560 * band_a;
      fexp = (fr16 >= 0) ? fr16 / 16 : -((-fr16 + 15) / 16);
      fexp = (fexp < 0) ? 0 : (fexp > 255) ? 255 : fexp;
      fp_n = fp_n + 1;
      if (dc != dl) fp_near = fp_near + 1;
      if (fexp != fine) begin
        fp_bad = fp_bad + 1;
        if (fp_bad <= 5) $display("  fast path: t=%0.0f fine %0d, expected %0d (delta %0d)", $realtime, fine, fexp, dl);
      end
    end
  end

  // phase-error monitor: at every edge that updates phi_h, from the captured count and latches,
  // phi_h = sat16(phi_h + 24*FCW_R - 24*d - 2*m + 2*m_prev [+ 2*PSTEP]), d = (cnt - cnt_prev) mod 64,
  // m = popcount of the five latches tcheck picks (+6 when tcheck = 0); at a realignment
  // phi_h = sat16(5 - 2*m + 24*(m >= 6) [+ 2*PSTEP])
  integer pe_n = 0, pe_bad = 0, pe_jump = 0;
  always @(posedge fref) begin : pemon
    reg go, re_b;
    integer k, m, c, cp, f, mp, ph, ps, d, pexp;
    go = u.u_pd.cap_valid && (u.primed || u.realign); re_b = u.realign;
    m = 0;
    for (k = 1; k < 6; k = k + 1) m = m + (u.tch_f ? u.pl_f[k] : u.pl_f[k + 6]);
    if (!u.tch_f) m = m + 6;
    c = u.cnt_f; cp = u.cnt_prev; f = u.fcw_r; mp = u.m_prev; ph = u.phi_h; ps = u.pstep;
    d = (c - cp + 64) % 64;
    pexp = re_b ? 5 - 2 * m + ((m >= 6) ? 24 : 0) : ph + 24 * f - 24 * d - 2 * m + 2 * mp;
    if (u.step_now) pexp = pexp + 2 * ps;
    pexp = (pexp > 32767) ? 32767 : (pexp < -32768) ? -32768 : pexp;
    if (go && !re_b && (d - f > 8 || d - f < -8)) pe_jump = pe_jump + 1;
    #2;
    if (go === 1'b1) begin
      pe_n = pe_n + 1;
      if (u.phi_h != pexp) begin
        pe_bad = pe_bad + 1;
        if (pe_bad <= 5) $display("  phase error: t=%0.0f phi_h %0d, expected %0d", $realtime, u.phi_h, pexp);
      end
    end
  end

  // segment monitor: the coarse DAC code against the band register at every edge
  integer seg_n = 0, seg_bad = 0, seg_lo = 63, seg_hi = 0;
  always @(posedge fref) begin : segmon
    integer k, b;
    reg ok;
    #2;
    b = u.band;
    ok = (dac_cb == b[2:0]);
    for (k = 0; k < 7; k = k + 1) if (dac_u[k] !== (k < b / 8)) ok = 1'b0;
    seg_n = seg_n + 1;
    if (!ok) seg_bad = seg_bad + 1;
    if (b < seg_lo) seg_lo = b;
    if (b > seg_hi) seg_hi = b;
  end

  // lol monitor
  integer lol_edges = 0;
  always @(posedge lol) lol_edges = lol_edges + 1;

  // run until the first 16-cycle window in one step; t_us < 0 if none within maxc cycles
  task automatic run_lock(input integer maxc, output real t_us);
    integer c, good;
    good = 0; t_us = -1.0;
    for (c = 0; c < maxc && t_us < 0.0; c = c + 1) begin
      @(posedge fref); #2;
      if (u.trk && (u.phi_h >= -2) && (u.phi_h <= 2)) good = good + 1; else good = 0;
      if (good == 16) t_us = ($realtime - 2.0 - TREF - t_wr) / 1000.0;
    end
  endtask

  task automatic cycles(input integer n);
    repeat (n) @(posedge fref);
    #2;
  endtask

  function automatic integer q8(input real x);
    q8 = $rtoi(x * 256.0 + ((x < 0) ? -0.5 : 0.5));
  endfunction

  task automatic wr_coef(input real a, input real b, input real d);
    integer ia, ib, id;
    ia = q8(a); ib = q8(b); id = q8(d);
    wr(4'd2, ia[15:0]); wr(4'd3, ia[31:16]);
    wr(4'd4, ib[15:0]); wr(4'd5, ib[31:16]);
    wr(4'd6, id[15:0]); wr(4'd7, id[31:16]);
  endtask

  function automatic integer unknown_outputs();
    integer k, n;
    n = 0;
    for (k = 0; k < 7; k = k + 1)  if (dac_u[k] !== 1'b0 && dac_u[k] !== 1'b1) n = n + 1;
    for (k = 0; k < 3; k = k + 1)  if (dac_cb[k] !== 1'b0 && dac_cb[k] !== 1'b1) n = n + 1;
    for (k = 0; k < 8; k = k + 1)  if (fine[k] !== 1'b0 && fine[k] !== 1'b1) n = n + 1;
    for (k = 0; k < 16; k = k + 1) if (rdata[k] !== 1'b0 && rdata[k] !== 1'b1) n = n + 1;
    if (lock !== 1'b0 && lock !== 1'b1) n = n + 1;
    if (lol !== 1'b0 && lol !== 1'b1) n = n + 1;
    unknown_outputs = n;
  endfunction

  real t_est, t_fb, t_d1, t_d2, t_f, t_h, t0;
  integer k, lol0, tries_seen, resets_seen, xo;
  initial begin
    #31 rst_n = 1'b1;
    // fit = the ring's curve (exact), coefficients valid, last lock 600 MHz at code 3185
    wr(4'd1, 16'h0004);
    wr_coef(dco.a0, dco.b0, dco.d0);
    wr(4'd8, 16'd3185); wr(4'd9, 16'd3072);   // FC_OUT 12.0 (4.8)
    wr(4'd0, 16'd10);
    o2_on = 1'b1;
    wr(4'd11, 16'd2);                                       // end of the bias wait: first preset
    run_lock(400, t0);
    check(t0 >= 0.0, $sformatf("start-up lock at 500 MHz (%.2f us after SETTLE)", t0));
    cycles(40);

    // (b) 500 -> 550 MHz with the estimate
    wr(4'd0, 16'd11);
    run_lock(400, t_est);
    check(t_est >= 0.0 && t_est <= 2.5, $sformatf("(b) 500->550 MHz estimate lock %.3f us <= 2.5", t_est));
    $display("lock_est_us = %.3f", t_est);
    cycles(40);

    // (c) fallback: back to 500 MHz, then 500 -> 550 MHz with est_dis
    o2_on = 1'b0;
    wr(4'd1, 16'h0005);
    wr(4'd0, 16'd10);
    run_lock(1000, t0);
    cycles(40);
    wr(4'd0, 16'd11);
    run_lock(1000, t_fb);
    check(t_fb >= 0.0 && t_fb <= 8.0, $sformatf("(c) 500->550 MHz fallback lock %.3f us <= 8", t_fb));
    $display("lock_fallback_us = %.3f", t_fb);
    cycles(40);

    // (d) 8 -> 12 -> 8 with the estimate
    wr(4'd1, 16'h0004);
    o2_on = 1'b1;
    wr(4'd0, 16'd8);
    run_lock(400, t0);
    cycles(40);
    wr(4'd0, 16'd12);
    run_lock(400, t_d1);
    check(t_d1 >= 0.0 && t_d1 <= 2.5, $sformatf("(d) FCW 8->12 estimate lock %.3f us <= 2.5", t_d1));
    cycles(40);
    wr(4'd0, 16'd8);
    run_lock(400, t_d2);
    check(t_d2 >= 0.0 && t_d2 <= 2.5, $sformatf("(d) FCW 12->8 estimate lock %.3f us <= 2.5", t_d2));

    // (e) held in lock 200 cycles
    cycles(20);
    lol0 = lol_edges;
    begin : held
      integer lost;
      lost = 0;
      for (k = 0; k < 200; k = k + 1) begin
        @(posedge fref); #2;
        if (!lock) lost = lost + 1;
      end
      check(lol_edges == lol0 && lost == 0 && !lol,
            $sformatf("(e) 200 cycles in lock: lol events %0d, cycles without lock %0d", lol_edges - lol0, lost));
    end

    // (h) temperature: the ring 7 % slow, fit still the 27 C one; last lock at 500 MHz at this temperature
    dco.k_T = 0.93;
    o2_on = 1'b0;
    wr(4'd0, 16'd10);
    run_lock(1000, t0);
    cycles(40);
    o2_on = 1'b1;
    wr(4'd0, 16'd11);
    run_lock(400, t_h);
    check(t_h >= 0.0 && t_h <= 2.5, $sformatf("(h) 500->550 MHz estimate at k_T = 0.93: lock %.3f us <= 2.5", t_h));
    cycles(20);
    dco.k_T = 1.0;
    o2_on = 1'b0;
    wr(4'd0, 16'd10);
    run_lock(1000, t0);
    cycles(40);

    // (i) FCW 13 refused
    wr(4'd0, 16'd13);
    #1;
    addr = 4'd0; #1;
    begin : refuse
      reg [15:0] f;
      f = rdata;
      addr = 4'd12; #1;
      check(f == 16'd10 && rdata[4] && lock, $sformatf("(i) FCW 13 refused: FCW %0d, fcw_err %0d, lock kept %0d", f, rdata[4], lock));
    end

    // (f) cal_fail: coefficients not valid
    wr(4'd1, 16'h0000);
    wr(4'd0, 16'd11);
    run_lock(1000, t_f);
    addr = 4'd12; #1;
    check(rdata[2] == 1'b1 && u.g8 == 10'd256 && t_f >= 0.0 && t_f <= 8.0,
          $sformatf("(f) cal_fail %0d, g = %.3f, fallback lock %.3f us <= 8", rdata[2], u.g8 / 256.0, t_f));

    // (g) dead ring
    dco.stuck = 1;
    resets_seen = 0; xo = 0;
    for (k = 0; k < 2000 && !u.dead; k = k + 1) begin
      @(posedge fref); #2;
      if (u.restart === 1'b1) resets_seen = resets_seen + 1;
      xo = xo + unknown_outputs();
    end
    cycles(3);
    addr = 4'd12; #1;
    check(u.dead && rdata[3] && xo == 0 && u.band == 6'd19 && u.fine == 8'd145 && !lock,
          $sformatf("(g) dead bit %0d after %0d cycles, codes at RESET_OTW %0d, unknown output bits %0d",
                    rdata[3], k, 160 * u.band + u.fine, xo));

    check(fp_n > 1000 && fp_bad == 0,
          $sformatf("fast path: fine code = clip(whole(S) + carry + floor(Kp*phi_h) - 160*band) at %0d of %0d edges (the nearest candidate at %0d, |delta| > 8)",
                    fp_n - fp_bad, fp_n, fp_near));
    check(pe_n > 1000 && pe_bad == 0,
          $sformatf("phase error: phi_h from the captured count and latches at %0d of %0d edges (%0d with |delta| > 8)",
                    pe_n - pe_bad, pe_n, pe_jump));
    check(seg_n > 1000 && seg_bad == 0,
          $sformatf("segments: u = thermometer(band/8), cb = band mod 8 at %0d of %0d edges (bands %0d..%0d)",
                    seg_n - seg_bad, seg_n, seg_lo, seg_hi));
    // (a) O2 over every preset of this run
    check(o2_n >= 5 && o2_bad == 0,
          $sformatf("(a) O2: %0d estimate presets, worst |phi_h| %0d half steps on the cycle after (<= 24)", o2_n, o2_worst));
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_loop: %0d failed", failed);
    $finish;
  end
endmodule

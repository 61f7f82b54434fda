`timescale 1ns/1ps
// tb_logic: the logic bench (signoff bench `logic`, figure `failures`): bamtune_logic with the
// product's reset values, closed around the behavioural ring of tb/dco_model.sv carrying the tuning
// curve measured at tt (tests/cases/dco_tt_m40.txt, -40 C, and dco_tt_125.txt, 125 C: clean-clone
// CI run of commit cd00ef5, tuning bench, schematic; no 27 C case was run, so the ring calibrates
// on the -40 C curve, and a temperature between the two ends is f_cold^(1-w) f_hot^w at each code).
// Run with +cold=FILE +hot=FILE (+cal_only: case A and four control-word changes on the cold
// curve alone, for the calibration on each measured curve; +wake_only: the wake-up matrix of case
// L on the given curves, for each corner). Each case prints PASS or FAIL; the last lines are
// "failures = N" and "P passed, F failed". A case that fails stays in and is counted.
// Cases:
//   A  calibration at power-up (no register written): points, TDC against the ring, the pair
//      OTW_LOCK/FC_OUT from the last point, the preset at FCW 12 and its lock
//   B  every change between FCW 8..12 (20 ordered pairs, one walk) with the estimate and in
//      fallback: lock within 2.5 us and 8 us (the specification's rows 2 and 3)
//   C  FCW 13 and 7 refused with fcw_err, FCW and lock kept; a valid write clears fcw_err
//   D  calibration on request (CTRL bit 3) while locked, and a control-word change straight after
//   E  power-up calibration and a control-word change straight after it, before any lock (R8)
//   F  wake-up after 10 C of drift: registers restored during the bias settle, FC_OUT measured
//      afresh at OTW_LOCK over at least 7 cycles, the preset from it, lock
//   G  a 205 LSB coarse step at the target's band edge (L3): lock in both modes
//   H  calibrations that can't succeed (L2): dead ring, ls0 stuck (both end in the dead bit),
//      flat curve, residual over bound (a 10 % kink), latches stuck: cal_fail, g = 1, fallback,
//      no hang
//   H6 old counts below 270 MHz (dco_model's old_count) on a curve whose walk climbs through them:
//      an old count repeats once, never twice, so no dead ring; the fit, a lock
//   I  calibration at power-up on the 125 C curve and its lock at FCW 12
//   J  the count off the filter's candidates (|delta| > 8) in lock at FCW 12: the count 10 high,
//      then 10 low, for one cycle; phi_h exact, the fine code by the nearest candidate, lock again
//   K  the fine dither (design review U4): at FCW 12, the integrator held at four values whose
//      fractions are 0, 1, 93 and 255/256, no integration and no proportional term: over 256 edges
//      the code stays within [whole part, whole part + 1] and its mean equals the integrator to
//      1/256 LSB; released, the loop locks again
//   L  wake-ups after the die has moved across the range, as the design notes' start-up section
//      has the SoC restore a, b, d, coef_valid and OTW_LOCK: L1 calibration at 125 C, lock at FCW
//      12, wake-up at -40 C to FCW 10; L2 calibration at -40 C, lock at FCW 12, FCW 10 in lock,
//      wake-up at 125 C to FCW 8; old counts on: the preset within 3 % and lock within 10 us of
//      the settle's end. +wake_only: calibration at -40, 27 and 125 C, with and without the FCW
//      write in lock, each woken at -40, 27 and 125 C to FCW 8, 10 and 12 (54 wake-ups)
//   X  no unknown output bit at any edge after a reset release, through every case
// Lock time: from the rising edge that writes FCW (or that ends the calibration or wake-up
// measurement) to the sample that ends the first 16-cycle window with |phi_h| <= 2 half steps.
module tb_logic;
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

  bamtune_logic u (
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

  task automatic rd(input [3:0] a, output [15:0] d);
    @(negedge fref); addr = a; #1; d = rdata;
  endtask

  task automatic cycles(input integer n);
    repeat (n) @(posedge fref);
    #2;
  endtask

  // ---- monitors ------------------------------------------------------------------------------
  integer xo = 0, x_edges = 0;
  reg released = 1'b0;
  always @(posedge fref) begin : xmon
    integer k, n;
    #3;
    if (released) begin
      n = 0;
      for (k = 0; k < 7; k = k + 1)  if (dac_u[k] !== 1'b0 && dac_u[k] !== 1'b1) n = n + 1;
      for (k = 0; k < 3; k = k + 1)  if (dac_cb[k] !== 1'b0 && dac_cb[k] !== 1'b1) n = n + 1;
      for (k = 0; k < 8; k = k + 1)  if (fine[k] !== 1'b0 && fine[k] !== 1'b1) n = n + 1;
      for (k = 0; k < 16; k = k + 1) if (rdata[k] !== 1'b0 && rdata[k] !== 1'b1) n = n + 1;
      if (lock !== 1'b0 && lock !== 1'b1) n = n + 1;
      if (lol !== 1'b0 && lol !== 1'b1) n = n + 1;
      xo = xo + n; x_edges = x_edges + 1;
    end
  end

  // calibration points as calib hands them to cal_fit, against the ring at that code
  integer npt = 0, tdc_bad = 0, last_pt_otw = -1;
  real tdc_worst = 0.0, first_nf = 0.0, last_nf = 0.0;
  always @(posedge fref) begin : ptmon
    real meas, truth, e;
    if (u.pt_we === 1'b1) begin
      meas = u.pt_nf / 4096.0;
      truth = dco.nf_bf(u.pt_otw / 160, u.pt_otw % 160);
      e = meas - truth; if (e < 0.0) e = -e;
      if (e > tdc_worst) tdc_worst = e;
      if (e > 1.0 / 192.0 + 1.0 / 8192.0) tdc_bad = tdc_bad + 1;
      if (npt == 0) first_nf = meas;
      last_nf = meas; last_pt_otw = u.pt_otw; npt = npt + 1;
      $display("  point %0d: code %0d (band %0d) NF %.5f, ring %.5f", npt, u.pt_otw, u.pt_otw / 160, meas, truth);
    end
  end

  // presets: the word, its frequency error against the control word, the pair it used
  integer presets = 0, pre_word = 0, pre_fcw = 0, pre_lock_w = 0, pre_fc = 0;
  reg     pre_est = 1'b0;
  real    pre_err = 0.0;
  always @(posedge fref) begin : premon
    if (u.load === 1'b1) begin
      presets = presets + 1;
      pre_word = u.otw_p; pre_fcw = u.fcw; pre_est = u.est_used;
      pre_lock_w = u.otw_lock; pre_fc = u.fc_out;
      pre_err = 100.0 * (dco.nf_bf(u.band_p, u.fine_p) / u.fcw - 1.0);
    end
  end

  // cycles of the last calibration, from the sequencer's go_cal to calib's done
  integer cal_c = 0, cal_len = -1;
  reg     cal_on = 1'b0;
  always @(posedge fref) begin
    if (u.go_cal === 1'b1) begin cal_on = 1'b1; cal_c = 0; end
    else if (cal_on) cal_c = cal_c + 1;
    if (cal_on && u.cal_done === 1'b1) begin cal_on = 1'b0; cal_len = cal_c; end
  end

  // solves started in cal_fit
  integer solves = 0;
  always @(posedge fref) if (u.fit_start === 1'b1) solves = solves + 1;

  // calibration or wake-up measurement ends (calib's done)
  integer cal_ends = 0;
  real t_cal_end = 0.0;
  always @(posedge fref) if (u.cal_done === 1'b1) begin cal_ends = cal_ends + 1; t_cal_end = $realtime; end

  // calibration windows: the lowest code visited, old counts in windows read as below the range,
  // the window whose count test ended the calibration (dead_end, its band) and how it read
  integer vis_lo = -1, rep0 = 0, rep_low = 0, low_wins = 0, dead_low = 0, dead_end = -1;
  reg     dead_end_low = 1'b0;
  always @(posedge fref) begin : winmon
    reg ending, flag, low;
    integer b;
    ending = (u.u_cal.st == 3'd1) && !u.u_cal.wake && u.u_cal.at_end;
    flag = u.u_cal.dead_seen; b = u.u_cal.band;
    // calib's reading below the counter's range: neither a search point nor one it stores
    low = !u.u_cal.srch && !(u.u_cal.sum >= u.u_cal.S_LO && u.u_cal.sum < u.u_cal.last_sum && !u.u_cal.refined)
          && !(u.u_cal.sum >= u.u_cal.S_MIN && u.u_cal.sum < u.u_cal.last_sum);
    #3;
    if (u.code_ld === 1'b1 && u.u_cal.st == 3'd1 && !u.u_cal.wake && (vis_lo < 0 || u.code_otw < vis_lo))
      vis_lo = u.code_otw;
    if (ending) begin
      if (low) begin
        low_wins = low_wins + 1; rep_low = rep_low + dco.old_rep - rep0;
        if (flag) dead_low = dead_low + 1;
      end
      if (flag && u.u_cal.st == 3'd0) begin dead_end = b; dead_end_low = low; end
      rep0 = dco.old_rep;
    end
  end

  // ---- helpers -------------------------------------------------------------------------------
  task automatic run_lock(input integer maxc, input real t0, output real t_us);
    integer c, good;
    good = 0; t_us = -1.0;
    for (c = 0; c < maxc && t_us < 0.0; c = c + 1) begin
      @(posedge fref); #2;
      if (u.trk && (u.phi_h >= -2) && (u.phi_h <= 2)) good = good + 1; else good = 0;
      if (good == 16) t_us = ($realtime - 2.0 - TREF - t0) / 1000.0;
    end
  endtask

  task automatic power_up();
    @(negedge fref); rst_n = 1'b0; released = 1'b0;
    cycles(3);
    npt = 0; tdc_bad = 0; tdc_worst = 0.0; cal_ends = 0; solves = 0;
    @(negedge fref); rst_n = 1'b1;
    @(posedge fref); #3 released = 1'b1;
  endtask

  // wait for the end of a calibration (calib's done); ok = 0 if none within maxc cycles
  task automatic wait_cal(input integer maxc, output bit ok);
    integer c, n0;
    n0 = cal_ends; ok = 1'b0;
    for (c = 0; c < maxc && !ok; c = c + 1) begin
      @(posedge fref); #2;
      if (cal_ends != n0) ok = 1'b1;
    end
  endtask

  function automatic integer q8(input real x);
    q8 = $rtoi(x * 256.0 + ((x < 0) ? -0.5 : 0.5));
  endfunction

  // band and fine that a word is loaded as (the preset's and the wake-up's arithmetic)
  function automatic integer wband(input integer w);
    wband = (w < 48) ? 0 : ((w - 48) / 160 > 63) ? 63 : (w - 48) / 160;
  endfunction

  function automatic real absr(input real x);
    absr = (x < 0.0) ? -x : x;
  endfunction


  // ---- the wake-up after the die has moved (case L, +wake_only) ------------------------------
  // wake-up measurements (calib's windows at the wake-up, each at_end), counted from the reset
  integer wake_meas = 0;
  always @(posedge fref) if (u.u_cal.st == 3'd1 && u.u_cal.wake && u.u_cal.at_end) wake_meas = wake_meas + 1;

  reg [15:0] sv [2:8];                // what the SoC reads before sleep: a, b, d (2-7), OTW_LOCK (8)
  // power-up with the product's reset values at w_T = wc, the calibration, lock at FCW 12 and, with
  // fin > 0, an FCW write of fin in lock; then the SoC reads a, b, d and OTW_LOCK
  task automatic cal_and_save(input real wc, input integer fin, output bit ok);
    real    tl;
    integer j;
    reg [15:0] v;
    dco.w_T = wc;
    power_up();
    wait_cal(12000, ok);
    run_lock(1000, t_cal_end, tl);
    ok = ok && (tl >= 0.0) && (u.coef_valid === 1'b1);
    cycles(40);
    if (fin > 0) begin
      wr(4'd0, fin[15:0]);
      run_lock(1000, t_wr, tl);
      ok = ok && (tl >= 0.0);
      cycles(40);
    end
    for (j = 2; j < 9; j = j + 1) begin rd(j[3:0], v); sv[j] = v; end
  endtask

  // sleep, the die at w_T = ww, a wake-up: a, b, d, OTW_LOCK and coef_valid restored during the
  // bias settle as the SoC read them, and FCW fw written; lock from the settle's end
  task automatic wake_up(input real ww, input integer fw, output bit ok, output real t_l);
    integer j;
    real    tw, ts;
    @(negedge fref); rst_n = 1'b0; released = 1'b0;
    dco.w_T = ww;
    cycles(20);
    npt = 0; cal_ends = 0; wake_meas = 0;
    @(negedge fref); rst_n = 1'b1;
    @(posedge fref); #3 released = 1'b1;
    for (j = 2; j < 9; j = j + 1) wr(j[3:0], sv[j]);
    wr(4'd0, fw[15:0]);
    wr(4'd1, 16'h0004);
    @(posedge fref); #2;
    tw = $realtime;
    while (u.go_wake !== 1'b1 && $realtime < tw + 2000.0) begin @(posedge fref); #2; end
    ts = $realtime - 2.0;
    wait_cal(4000, ok);
    ok = ok && (npt == 0);
    run_lock(4000, ts, t_l);
  endtask

  // one wake-up, its line: the preset within 3 % of FCW (the pair within FCW/16 of it) and lock
  // within 10 us of the settle's end (at most six measurements of about 1.3 us, then the
  // estimate's 2.5 us)
  task automatic wake_line(input string tag, input real wc, input integer fin, input real ww, input integer fw);
    bit  ok;
    real tl, truth;
    integer wl;
    string wr_in_lock;
    wr_in_lock = "";
    if (fin > 0) wr_in_lock = $sformatf(", FCW %0d written in lock", fin);
    wake_up(ww, fw, ok, tl);
    wl = u.otw_lock;
    truth = dco.nf_bf(wband(wl), wl - 160 * wband(wl));
    check(ok && absr(pre_err) <= 3.0 && tl >= 0.0 && tl <= 10.0,
          $sformatf("%0s cal at %.0f C%0s, wake-up at %.0f C, FCW %0d: OTW_LOCK %0d restored, %0d measurements, pair %0d / FC_OUT %.4f (ring %.4f), preset word %0d (error %.3f %% <= 3), g %.3f, lock %.3f us from the settle's end <= 10",
                    tag, -40.0 + 165.0 * wc, wr_in_lock,
                    -40.0 + 165.0 * ww, fw, sv[8], wake_meas, wl, u.fc_out / 256.0, truth, pre_word, pre_err,
                    u.g8 / 256.0, tl));
  endtask

  // X, the figure and the summary; the end of every run
  task automatic finish_bench(input integer min_edges);
    check(xo == 0 && x_edges > min_edges, $sformatf("X unknown output bits after reset: %0d over %0d edges", xo, x_edges));
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  endtask

  string cold, hot;
  integer k, walk [0:20];
  real t_l, t0, worst_est, worst_fb, worst_err;
  reg [15:0] r, ra[2:7], rw, rs;
  bit ok;
  integer fails_walk_est, fails_walk_fb, kb, ffine, wake_c0;

  initial begin
    if (!$value$plusargs("cold=%s", cold) || !$value$plusargs("hot=%s", hot)) begin
      $display("tb_logic: error: give +cold=FILE and +hot=FILE (the measured tt curves)");
      $fatal(1, "tb_logic: no curve");
    end
    dco.load_curve(cold, 0);
    dco.load_curve(hot, 1);
    walk = '{12, 8, 9, 8, 10, 8, 11, 8, 12, 9, 10, 9, 11, 9, 12, 10, 11, 10, 12, 11, 12};

    // +wake_only: the wake-up matrix on the given curves (tests/test_rtl.py, each corner):
    // calibration at -40, 27 and 125 C, lock at FCW 12, with and without an FCW 10 write in lock;
    // wake-ups at -40, 27 and 125 C to FCW 8, 10 and 12, old counts on
    if ($test$plusargs("wake_only")) begin : wake_matrix
      integer ic, iv, iw, jf, fin;
      real    wts [0:2];
      integer fws [0:2];
      bit     okc;
      wts = '{0.0, 67.0 / 165.0, 1.0};
      fws = '{8, 10, 12};
      dco.old_count = 1;
      for (ic = 0; ic < 3; ic = ic + 1)
        for (iv = 0; iv < 2; iv = iv + 1) begin
          fin = (iv == 0) ? 0 : 10;
          cal_and_save(wts[ic], fin, okc);
          if (fin > 0) check(okc, $sformatf("M calibration at %.0f C, lock at FCW 12, then FCW 10 in lock", -40.0 + 165.0 * wts[ic]));
          else check(okc, $sformatf("M calibration at %.0f C and lock at FCW 12", -40.0 + 165.0 * wts[ic]));
          for (iw = 0; iw < 3; iw = iw + 1)
            for (jf = 0; jf < 3; jf = jf + 1)
              wake_line("M", wts[ic], fin, wts[iw], fws[jf]);
        end
      finish_bench(0);
    end

    // ---- A: calibration at power-up ---------------------------------------------------------
    power_up();
    wait_cal(12000, ok);
    check(ok, $sformatf("A calibration at power-up ends (%0d cycles after the release)",
                        $rtoi(($realtime - 2.0) / TREF) - 3));
    rd(4'd1, r);
    check(r[2] === 1'b1, $sformatf("A coefficients loaded: coef_valid %0d, a = %.3f, b = %.1f, d = %.1f",
                                   r[2], $signed(u.a8) / 256.0, $signed(u.b8) / 256.0, $signed(u.d8) / 256.0));
    check(npt >= 5 && first_nf >= 14.5 && first_nf < 16.0 && last_nf <= 6.0,
          $sformatf("A %0d points from NF %.3f down to %.3f (the span 295-790 MHz at 27 C is 5.9-15.8)",
                    npt, first_nf, last_nf));
    check(npt >= 5 && tdc_bad == 0, $sformatf("A TDC: every point of %0d within 1/(12 M) = 1/192 cycle of the ring (worst %.5f)", npt, tdc_worst));
    check(u.u_fit.npts == npt, $sformatf("A cal_fit holds every point calib stored: %0d of %0d", u.u_fit.npts, npt));
    check(u.otw_lock == last_pt_otw && (u.fc_out - q8(last_nf)) <= 1 && (q8(last_nf) - u.fc_out) <= 1,
          $sformatf("A OTW_LOCK %0d, FC_OUT %.4f from the last point (code %0d, NF %.4f)",
                    u.otw_lock, u.fc_out / 256.0, last_pt_otw, last_nf));
    t0 = t_cal_end;
    run_lock(1000, t0, t_l);
    check(t_l >= 0.0 && t_l <= 2.5 && pre_est && absr(pre_err) <= 1.0 && !u.cal_fail,
          $sformatf("A preset at FCW %0d from the estimate: word %0d, frequency error %.3f %%, lock %.3f us after the calibration",
                    pre_fcw, pre_word, pre_err, t_l));
    cycles(40);

    // +cal_only: case A on the given curve, then the first four changes of the walk with the
    // estimate (the calibration on each of the tuning bench's curves, tests/test_rtl.py)
    if ($test$plusargs("cal_only")) begin
      for (k = 1; k < 5; k = k + 1) begin
        wr(4'd0, walk[k]);
        t0 = t_wr;
        run_lock(1000, t0, t_l);
        check(t_l >= 0.0 && t_l <= 2.5 && pre_est,
              $sformatf("B estimate FCW %0d -> %0d: preset error %.3f %%, lock %.3f us <= 2.5", walk[k-1], walk[k], pre_err, t_l));
        cycles(30);
      end
      finish_bench(0);
    end

    // ---- B: every change between FCW 8..12, with the estimate and in fallback ---------------
    worst_est = 0.0; worst_fb = 0.0; worst_err = 0.0; fails_walk_est = 0; fails_walk_fb = 0;
    for (k = 1; k < 21; k = k + 1) begin
      wr(4'd0, walk[k]);
      t0 = t_wr;
      run_lock(1000, t0, t_l);
      if (absr(pre_err) > worst_err) worst_err = absr(pre_err);
      check(t_l >= 0.0 && t_l <= 2.5 && pre_est,
            $sformatf("B estimate FCW %0d -> %0d: preset error %.3f %%, lock %.3f us <= 2.5", walk[k-1], walk[k], pre_err, t_l));
      if (t_l > worst_est || t_l < 0.0) worst_est = (t_l < 0.0) ? 99.0 : t_l;
      cycles(30);
    end
    $display("  B estimate: worst lock %.3f us, worst preset error %.3f %%", worst_est, worst_err);
    wr(4'd1, 16'h0005);                                   // est_dis, coef_valid
    for (k = 1; k < 21; k = k + 1) begin
      wr(4'd0, walk[k]);
      t0 = t_wr;
      run_lock(2000, t0, t_l);
      check(t_l >= 0.0 && t_l <= 8.0 && !pre_est,
            $sformatf("B fallback FCW %0d -> %0d: lock %.3f us <= 8", walk[k-1], walk[k], t_l));
      if (t_l > worst_fb || t_l < 0.0) worst_fb = (t_l < 0.0) ? 99.0 : t_l;
      cycles(30);
    end
    $display("  B fallback: worst lock %.3f us", worst_fb);
    wr(4'd1, 16'h0004);

    // ---- C: FCW outside 8..12 refused --------------------------------------------------------
    wr(4'd0, 16'd10);
    run_lock(1000, t_wr, t_l);
    cycles(20);
    wr(4'd0, 16'd13);
    rd(4'd0, r); rd(4'd12, rs);
    check(r == 16'd10 && rs[4] && lock, $sformatf("C FCW 13 refused: FCW %0d, fcw_err %0d, lock kept %0d", r, rs[4], lock));
    wr(4'd0, 16'd7);
    rd(4'd0, r); rd(4'd12, rs);
    check(r == 16'd10 && rs[4] && lock, $sformatf("C FCW 7 refused: FCW %0d, fcw_err %0d, lock kept %0d", r, rs[4], lock));
    wr(4'd0, 16'd10);
    rd(4'd12, rs);
    check(!rs[4], $sformatf("C a valid FCW write clears fcw_err (%0d)", rs[4]));
    run_lock(1000, t_wr, t_l);
    cycles(20);

    // ---- D: calibration on request, and a control-word change straight after it ------------
    npt = 0; tdc_bad = 0; tdc_worst = 0.0;
    wr(4'd1, 16'h000C);                                  // coef_valid, cal_req
    rd(4'd12, rs);
    check(rs[6] === 1'b1, $sformatf("D calibration on request: cal_busy %0d", rs[6]));
    wait_cal(12000, ok);
    @(negedge fref); we = 1'b1; addr = 4'd0; wdata = 16'd9;   // FCW 9 at the edge after the end
    @(posedge fref); t_wr = $realtime; #2; we = 1'b0;
    t0 = t_wr;
    run_lock(1000, t0, t_l);
    check(ok && npt >= 5 && tdc_bad == 0 && pre_fcw == 9 && pre_lock_w == last_pt_otw && pre_est &&
          absr(pre_err) <= 1.0 && t_l >= 0.0 && t_l <= 2.5,
          $sformatf("D FCW 9 straight after a requested calibration: preset from code %0d (last point %0d), FC_OUT %.4f, error %.3f %%, lock %.3f us",
                    pre_lock_w, last_pt_otw, pre_fc / 256.0, pre_err, t_l));
    cycles(20);

    // ---- E: power-up, and a control-word change straight after the calibration (R8) -------
    power_up();
    wait_cal(12000, ok);
    @(negedge fref); we = 1'b1; addr = 4'd0; wdata = 16'd9;
    @(posedge fref); t_wr = $realtime; #2; we = 1'b0;
    t0 = t_wr;
    run_lock(1000, t0, t_l);
    check(ok && pre_fcw == 9 && pre_lock_w == last_pt_otw && pre_lock_w != 4800 && pre_est &&
          absr(pre_err) <= 1.0 && t_l >= 0.0 && t_l <= 2.5,
          $sformatf("E FCW 9 straight after the power-up calibration: preset from code %0d, FC_OUT %.4f (not the reset pair 4800, 12), error %.3f %%, lock %.3f us",
                    pre_lock_w, pre_fc / 256.0, pre_err, t_l));
    cycles(20);

    // ---- F: wake-up after 10 C of drift ----------------------------------------------------
    wr(4'd0, 16'd10);
    run_lock(1000, t_wr, t_l);
    cycles(40);
    for (k = 2; k < 8; k = k + 1) rd(k[3:0], ra[k]);
    rd(4'd13, rw);                                        // the locked word, saved by the SoC
    @(negedge fref); rst_n = 1'b0; released = 1'b0;     // sleep
    dco.w_T = 10.0 / 165.0;                               // 10 C warmer (-40 -> -30 C)
    cycles(20);
    npt = 0; cal_ends = 0;
    @(negedge fref); rst_n = 1'b1;
    @(posedge fref); #3 released = 1'b1;
    for (k = 2; k < 8; k = k + 1) wr(k[3:0], ra[k]);     // the SoC restores during the bias settle
    wr(4'd8, rw);
    wr(4'd9, 16'd2560);                                   // FC_OUT as before sleep: 10.0
    wr(4'd0, 16'd11);                                     // and the new mode's control word
    wr(4'd1, 16'h0004);
    @(posedge fref); #2;
    while (u.go_wake !== 1'b1 && $realtime < t_wr + 2000.0) begin @(posedge fref); #2; end
    wake_c0 = $rtoi($realtime / TREF);
    t0 = $realtime - 2.0;
    wait_cal(200, ok);
    begin : wake_checks
      real truth, stale;
      truth = dco.nf_bf(wband(rw), rw - 160 * wband(rw));
      @(posedge fref); #2;
      check(ok && npt == 0 && u.u_cal.M_WAKE >= 7 && absr(u.fc_out / 256.0 - truth) <= 1.0 / 96.0 + 1.0 / 512.0,
            $sformatf("F wake-up: FC_OUT measured afresh at OTW_LOCK %0d over %0d cycles: %.4f, ring %.4f (10.0 before sleep)",
                      rw, u.u_cal.M_WAKE, u.fc_out / 256.0, truth));
      while (u.load !== 1'b1 && $realtime < t0 + 1000.0) begin @(posedge fref); #2; end
      $display("  wake-up: the preset %0d cycles after the end of the bias settle", $rtoi($realtime / TREF) - wake_c0);
      run_lock(1000, t0, t_l);
      stale = 100.0 * (truth / 10.0 - 1.0);
      check(pre_est && pre_fcw == 11 && absr(pre_err) <= 1.0 && t_l >= 0.0 && t_l <= 2.5,
            $sformatf("F wake-up at FCW 11 after 10 C: preset error %.3f %% (a stale FC_OUT is %.2f %% off), lock %.3f us from the settle's end",
                      pre_err, stale, t_l));
    end
    dco.w_T = 0.0;
    cycles(20);

    // ---- G: a 205 LSB coarse step at the target's band edge (L3) ---------------------------
    // target 550 MHz (FCW 11): the band kb where it sits highest in the fine range [16, 240)
    kb = -1;
    for (k = 0; k < 64; k = k + 1) begin
      ffine = $rtoi(255.0 * (11.0 - dco.nf_bf(k, 0)) / (dco.nf_bf(k, 255) - dco.nf_bf(k, 0)));
      if (ffine >= 16 && ffine < 240) kb = k;
    end
    // the whole curve moved so that 550 MHz sits at band kb's fine 215, and the bands above kb
    // moved so that band kb+1 starts where band kb has fine 205: a coarse step of 205 LSB, the
    // target 10 LSB above band kb+1's start (its fine code there below 16: the band goes down)
    dco.shift_all(50.0e6 * (11.0 - dco.nf_bf(kb, 215)));
    dco.shift_above(kb, 50.0e6 * (dco.nf_bf(kb, 205) - dco.nf_bf(kb + 1, 0)));
    ffine = $rtoi(255.0 * (11.0 - dco.nf_bf(kb, 0)) / (dco.nf_bf(kb, 255) - dco.nf_bf(kb, 0)));
    $display("  G: 550 MHz at band %0d fine %0d; band %0d starts at band %0d's fine 205", kb, ffine, kb + 1, kb);
    power_up();
    wait_cal(12000, ok);
    wr(4'd0, 16'd10);
    run_lock(1000, t_wr, t_l);
    cycles(40);
    wr(4'd0, 16'd11);
    run_lock(1000, t_wr, t_l);
    check(ok && u.coef_valid && pre_est && t_l >= 0.0 && t_l <= 2.5,
          $sformatf("G 205 LSB step at band %0d/%0d: 500 -> 550 MHz with the estimate, error %.3f %%, lock %.3f us <= 2.5",
                    kb, kb + 1, pre_err, t_l));
    cycles(40);
    wr(4'd1, 16'h0005);
    wr(4'd0, 16'd10);
    run_lock(2000, t_wr, t_l);
    cycles(40);
    wr(4'd0, 16'd11);
    run_lock(2000, t_wr, t_l);
    check(!pre_est && t_l >= 0.0 && t_l <= 8.0,
          $sformatf("G 205 LSB step: 500 -> 550 MHz in fallback, lock %.3f us <= 8", t_l));
    wr(4'd1, 16'h0004);
    dco.load_curve(cold, 0);
    dco.load_curve(hot, 1);

    // ---- H: calibrations that can't succeed ------------------------------------------------
    // H1 dead ring, H2 ls0 stuck: the dead bit (L2), g = 1, no hang
    for (k = 0; k < 2; k = k + 1) begin : dead_cases
      integer c;
      if (k == 0) dco.stuck = 1; else dco.stuck_ls0 = 1;
      power_up();
      for (c = 0; c < 5000 && !u.dead; c = c + 1) begin @(posedge fref); #2; end
      rd(4'd12, rs);
      check(rs[3] && rs[2] && u.g8 == 10'd256 && !u.coef_valid && cal_ends >= 1 && solves == 0 && cal_len >= 0 && cal_len <= 30,
            $sformatf("H%0d %s: dead bit %0d after %0d cycles, cal_fail %0d, g = %.3f, calibrations ended %0d, the last by the count test after %0d cycles (fits started %0d)",
                      k + 1, (k == 0) ? "dead ring" : "ls0 stuck", rs[3], c, rs[2], u.g8 / 256.0, cal_ends, cal_len, solves));
      dco.stuck = 0; dco.stuck_ls0 = 0;
    end
    // H3 flat curve (518.5 MHz at every code)
    dco.flat_nf = 10.37;
    power_up();
    wait_cal(12000, ok);
    cycles(30);
    rd(4'd12, rs);
    // every band below the first point reads the same count, which calib refuses (a lower band
    // must read less): too few points, no fit started (the fit unit's own singular verdict on a
    // flat curve is the estimator bench's case)
    check(ok && rs[2] && !u.coef_valid && u.g8 == 10'd256 && !pre_est && u.trk && npt < 5 && solves == 0,
          $sformatf("H3 flat curve: %0d points (each lower band refused), fits started %0d, cal_fail %0d, g = %.3f, fallback from word %0d, tracking %0d",
                    npt, solves, rs[2], u.g8 / 256.0, pre_word, u.trk));
    dco.flat_nf = 0.0;
    // H4 residual over bound: bands 26 to 33 4 % faster (a bump no rational fits, as wide as the
    // calibration's step so that a point lands on it, inside the span and below the 600 MHz word;
    // the fallback crosses it to lock at FCW 12)
    dco.scale_from(26, 1.04);
    dco.scale_from(34, 1.0 / 1.04);
    power_up();
    wait_cal(12000, ok);
    t0 = t_cal_end;
    run_lock(2000, t0, t_l);
    rd(4'd12, rs);
    check(ok && npt >= 5 && rs[2] && !u.coef_valid && u.g8 == 10'd256 && !pre_est && t_l >= 0.0 && t_l <= 8.0 && u.u_fit.why == 6,
          $sformatf("H4 residual over bound (bands 26-33 4 %% fast): %0d points, the fit's verdict %0d (6: residual), cal_fail %0d, g = %.3f, fallback lock at FCW 12 %.3f us <= 8",
                    npt, u.u_fit.why, rs[2], u.g8 / 256.0, t_l));
    dco.load_curve(cold, 0);
    dco.load_curve(hot, 1);
    // H5 latches stuck, counter running
    dco.pl_stuck = 1;
    power_up();
    wait_cal(12000, ok);
    cycles(30);
    rd(4'd12, rs);
    check(ok && rs[2] && !u.coef_valid && u.g8 == 10'd256 && !pre_est && solves == 0,
          $sformatf("H5 latches stuck: cal_fail %0d by the latch test (fits started %0d), g = %.3f, fallback", rs[2], solves, u.g8 / 256.0));
    dco.pl_stuck = 0;
    // H6 old counts below 270 MHz: the formula curve 20 % slow stores band 9 at FC 6.09 and steps
    // to band 3 (194 MHz), so the walk climbs bands 3-7 (194-268 MHz), where a count can repeat,
    // to store band 8 (FC 5.73); then FCW 12 -> 10 with the estimate
    begin : old_counts
      integer xo0;
      real f_lo;
      string why;
      dco.use_table = 0; dco.k_T = 0.80; dco.old_count = 1;
      xo0 = xo; vis_lo = -1; rep0 = dco.old_rep; rep_low = 0; low_wins = 0; dead_low = 0; dead_end = -1;
      power_up();
      wait_cal(12000, ok);
      rd(4'd1, r);
      f_lo = (vis_lo < 0) ? 0.0 : 50.0 * dco.nf_bf(vis_lo / 160, vis_lo % 160);
      run_lock(1000, t_cal_end, t_l);
      cycles(40);
      wr(4'd0, 16'd10);
      run_lock(1000, t_wr, t_l);
      why = "";
      if (dead_end >= 0)
        why = $sformatf("; cal_fail by the count test in band %0d's window, read %0s", dead_end,
                        dead_end_low ? "below the range" : "in range");
      else if (!ok || r[2] !== 1'b1 || u.cal_fail) why = "; the calibration ended in cal_fail";
      else if (npt < 5 || tdc_bad != 0) why = "; too few points, or a misread one stored";
      else if (f_lo >= 270.0) why = "; the walk visited no code below 270 MHz";
      else if (rep_low == 0) why = "; no old count repeated in a window read as below the range";
      else if (xo != xo0) why = "; unknown output bits";
      else if (!(pre_est && absr(pre_err) <= 1.0 && t_l >= 0.0 && t_l <= 2.5)) why = "; no lock with the estimate";
      check(why == "",
            $sformatf("H6 old counts below 270 MHz: coef_valid %0d, %0d points (NF %.3f to %.3f), lowest code %0d (band %0d, %.1f MHz), %0d old counts in %0d windows read below the range (%0d with the count test's flag), FCW 12 -> 10 with the estimate: error %.3f %%, lock %.3f us <= 2.5%s",
                      r[2], npt, first_nf, last_nf, vis_lo, vis_lo / 160, f_lo, rep_low, low_wins, dead_low, pre_err, t_l, why));
      dco.old_count = 0; dco.k_T = 1.0; dco.use_table = 1;
    end

    // ---- I: calibration at power-up on the 125 C curve ---------------------------------------
    dco.w_T = 1.0;
    power_up();
    wait_cal(12000, ok);
    t0 = t_cal_end;
    run_lock(1000, t0, t_l);
    check(ok && u.coef_valid && npt >= 5 && tdc_bad == 0 && u.u_fit.npts == npt && pre_est && absr(pre_err) <= 1.0 && t_l >= 0.0 && t_l <= 2.5,
          $sformatf("I 125 C curve: %0d points (NF %.3f to %.3f), preset error %.3f %%, lock %.3f us after the calibration",
                    npt, first_nf, last_nf, pre_err, t_l));
    dco.w_T = 0.0;

    // ---- J: the count off its candidates (design review S2) ----------------------------------
    // Locked at FCW 12 on the -40 C curve, the count is shown 10 high, then 10 low, for one cycle
    // each time: it advances by FCW_R + delta with delta = +10 and then -10 (or -10, +10), outside
    // the filter's candidates (delta = -8..+8), so the fine code takes the nearest one on those
    // edges, while phi_h stays exact at every edge; the loop locks again within 2.5 us.
    begin : jump_cases
      integer jc, c, good, near, pe_n, pe_bad, fp_bad, lols, dl, dmax;
      reg     lol_p;
      integer cn, cp, f, mp, ph, ps, m, k, d, pexp, dc, sb, kb, bd, fr16, fexp;
      reg     go, re_b, en_b;
      real    t_j, t_rel;
      string  what;
      wr(4'd0, 16'd12);
      run_lock(1000, t_wr, t_l);
      cycles(40);
      for (jc = 0; jc < 2; jc = jc + 1) begin
        what = (jc == 0) ? "count 10 high for one cycle" : "count 10 low for one cycle";
        @(negedge fref);
        dco.glitch = (jc == 0) ? 10 : -10;
        t_j = $realtime + TREF / 2;
        lols = 0; lol_p = lol; near = 0; pe_n = 0; pe_bad = 0; fp_bad = 0; good = 0; t_rel = -1.0; dmax = 0;
        for (c = 0; c < 200 && t_rel < 0.0; c = c + 1) begin
          // before the edge: the captured count and latches, the registers
          @(negedge fref); #5;
          go = u.u_pd.cap_valid && (u.primed || u.realign); re_b = u.realign; en_b = u.codes_en;
          m = 0;
          for (k = 1; k < 6; k = k + 1) m = m + (u.tch_f ? u.pl_f[k] : u.pl_f[k + 6]);
          if (!u.tch_f) m = m + 6;
          cn = u.cnt_f; cp = u.cnt_prev; f = u.fcw_r; mp = u.m_prev; ph = u.phi_h; ps = u.pstep;
          d = (cn - cp + 64) % 64; dl = d - f;
          if (dl > dmax || -dl > dmax) dmax = (dl < 0) ? -dl : dl;
          pexp = re_b ? 5 - 2 * m + ((m >= 6) ? 24 : 0) : ph + 24 * f - 24 * d - 2 * m + 2 * mp;
          if (u.step_now) pexp = pexp + 2 * ps;
          pexp = (pexp > 32767) ? 32767 : (pexp < -32768) ? -32768 : pexp;
          dc = re_b ? dl : (dl < -8) ? -8 : (dl > 8) ? 8 : dl;
          sb = u.u_lf.s_sum + u.u_lf.sd_r - u.u_lf.sd_next; kb = u.kpv;
          @(posedge fref); #2;
          // after the edge: phi_h exact; the fine code from phi_h with delta moved to the nearest candidate
          ph = u.phi_h;
          if (go) begin
            pe_n = pe_n + 1;
            if (ph != pexp) pe_bad = pe_bad + 1;
          end
          if (en_b) begin
            if (dc != dl) near = near + 1;
            ph = u.phi_h; bd = u.band;
            fr16 = ((sb >= 0) ? sb / 16 : -((-sb + 15) / 16)) + kb * (ph + 24 * (dl - dc)) - 2560 * bd;
            fexp = (fr16 >= 0) ? fr16 / 16 : -((-fr16 + 15) / 16);
            fexp = (fexp < 0) ? 0 : (fexp > 255) ? 255 : fexp;
            if (fexp != fine) fp_bad = fp_bad + 1;
          end
          if (lol && !lol_p) lols = lols + 1;
          lol_p = lol;
          if (u.trk && (ph >= -2) && (ph <= 2)) good = good + 1; else good = 0;
          if (good == 16) t_rel = ($realtime - 2.0 - TREF - t_j) / 1000.0;
        end
        check(near >= 1 && pe_n > 0 && pe_bad == 0 && fp_bad == 0 && t_rel >= 0.0 && t_rel <= 2.5,
              $sformatf("J %0s at FCW 12: largest |delta| %0d, the nearest candidate at %0d edges, phi_h exact at %0d of %0d edges, fine code by its formula (%0d wrong), lol events %0d, lock again %.3f us <= 2.5",
                        what, dmax, near, pe_n - pe_bad, pe_n, fp_bad, lols, t_rel));
        cycles(40);
      end
    end

    // ---- K: the fine dither at a held integrator (design review U4) ---------------------------
    // Locked at FCW 12: the integrator held (no integration, proportional gain 0) at its whole
    // part W plus a fraction f/256. Over 256 edges the code OTW = 160 band + fine stays within
    // [W, W + 1] and its mean is W + f/256 to 1/256 LSB; then the loop is let go and locks again
    // (within 20 us: with no proportional term the phase drifted for 259 cycles).
    begin : dither_cases
      integer fi, fr, w, c, otw, lo, hi, sum;
      real    err;
      integer fracs [0:3];
      fracs = '{0, 1, 93, 255};
      for (fi = 0; fi < 4; fi = fi + 1) begin
        fr = fracs[fi];
        w = u.i_int;
        @(negedge fref);
        force u.int_en = 1'b0; force u.kp = 18'd0; force u.kpv = 9'd0;
        u.u_lf.i_acc = {w[13:0], fr[7:0]};                // held: S = I with no integration
        cycles(3);
        lo = 1 << 20; hi = -1; sum = 0;
        for (c = 0; c < 256; c = c + 1) begin
          @(posedge fref); #2;
          otw = 160 * u.band + fine;
          if (otw < lo) lo = otw;
          if (otw > hi) hi = otw;
          sum = sum + otw;
        end
        err = (sum - 256.0 * w - fr) / 256.0;
        @(negedge fref);
        release u.int_en; release u.kp; release u.kpv;
        run_lock(1000, $realtime, t_l);
        check(lo >= w && hi <= w + 1 && absr(err) <= 1.0 / 256.0 && t_l >= 0.0,
              $sformatf("K fine dither at I = %0d + %0d/256: code %0d..%0d, mean %.5f, off the integrator by %.5f LSB (<= 1/256), lock again %.3f us",
                        w, fr, lo, hi, sum / 256.0, err, t_l));
        cycles(20);
      end
    end

    // ---- L: wake-ups after the die has moved across the whole range --------------------------
    // L1: calibration at power-up at 125 C, lock at FCW 12, sleep; the wake-up at -40 C to FCW 10
    // with a, b, d, coef_valid and OTW_LOCK restored as read. L2: calibration at -40 C, lock at
    // FCW 12, FCW 10 written in lock, sleep; the wake-up at 125 C to FCW 8. Old counts on.
    begin : wake_moves
      bit okc;
      dco.old_count = 1;
      cal_and_save(1.0, 0, okc);
      check(okc, "L1 calibration at 125 C and lock at FCW 12");
      wake_line("L1", 1.0, 0, 0.0, 10);
      cal_and_save(0.0, 10, okc);
      check(okc, "L2 calibration at -40 C, lock at FCW 12, FCW 10 in lock");
      wake_line("L2", 0.0, 10, 1.0, 8);
      dco.old_count = 0; dco.w_T = 0.0;
    end

    // ---- X: no unknown output ----------------------------------------------------------------
    finish_bench(10000);
  end
endmodule

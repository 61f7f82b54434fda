`timescale 1ns/1ps
// tb_tcpc: the estimate and gain trim of tcpc against equation (6) and the gain formula
// (K_est = fref NF'(word) (3/4 + kT/4), kT = FC_OUT/NF_LOCK; tcpc's header) evaluated in double
// precision on the same (8-fractional-bit) coefficients. Known answers: the ring curve of
// tb/dco_model.sv (its 500, 550, 400 and 600 MHz words), curves of other shapes, FCW = FC_OUT
// (must return OTW_LOCK), fallback (word = OTW_LOCK, g from the slope there), and invalid fits
// (coef_valid = 0, slope <= 0, a denominator <= 0: cal_fail, g = 1). FC_OUT is unsigned 4.8 (R8):
// integer values, and fractional ones as a wake-up measures them (9.71 cycles at the 500 MHz word
// after the ring drifted, a remeasure over 8 cycles with its 1/96-cycle steps, and the top of the
// range, 15.996), both with the estimate and in fallback. Limits: word within
// 1 LSB of the rounded reference; g within 1.5 % (it is quantised afterwards to three signed
// powers of two). Prints otw_err_lsb and g_err_pct.
module tb_tcpc;
  reg fref = 1'b0;
  always #10 fref = ~fref;
  reg rst_n = 1'b0;
  reg  [3:0]  fcw = 4'd12;
  reg  [11:0] fc_out = 12'd3072;                // 4.8
  reg  [13:0] otw_lock = 14'd3185;
  reg  signed [31:0] a8 = 0, b8 = 0, d8 = 0;
  reg  est_dis = 1'b0, coef_valid = 1'b1, coef_wr = 1'b0;
  wire [13:0] otw_p;
  wire [5:0]  band_p;
  wire [7:0]  fine_p;
  wire [9:0]  g8;
  wire [17:0] kp_base, ki_base;
  wire        cal_fail, est_used, ready, snap_valid;
  wire [13:0] snap_otw;

  tcpc dut (.fref(fref), .rst_n(rst_n), .fcw(fcw), .fc_out(fc_out), .otw_lock(otw_lock), .a8(a8),
            .b8(b8), .d8(d8), .est_dis(est_dis), .coef_valid(coef_valid), .otw_p(otw_p), .band_p(band_p),
            .fine_p(fine_p), .g8(g8), .kp_base(kp_base), .ki_base(ki_base), .cal_fail(cal_fail),
            .est_used(est_used), .coef_wr(coef_wr), .snap_en(1'b0), .i_int(14'd0), .ready(ready), .snap_valid(snap_valid),
            .snap_otw(snap_otw));

  // the same unit with the ring's fit and OTW_LOCK 2430 as its reset values: its terms from reset
  wire [13:0] otw_r0;
  wire        ready_r0;
  tcpc #(.A_RST(32'sd29696), .B_RST(32'sd28298240), .D_RST(32'sd9424640), .L_RST(14'd2430)) dut_r0 (
    .fref(fref), .rst_n(rst_n), .fcw(4'd11), .fc_out(12'd2560), .otw_lock(14'd2430), .a8(32'sd29696),
    .b8(32'sd28298240), .d8(32'sd9424640), .est_dis(1'b0), .coef_valid(1'b1), .coef_wr(1'b0), .snap_en(1'b0), .i_int(14'd0),
    .otw_p(otw_r0), .band_p(), .fine_p(), .g8(), .kp_base(), .ki_base(), .cal_fail(), .est_used(),
    .ready(ready_r0), .snap_valid(), .snap_otw());

  integer passed = 0, failed = 0, worst_otw = 0, n_terms = 0, worst_terms = 0;
  real worst_g = 0.0;
  task automatic check(input bit ok, input string what);
    if (ok) begin passed = passed + 1; $display("PASS %s", what); end
    else    begin failed = failed + 1; $display("FAIL %s", what); end
  endtask

  function automatic integer q8(input real x);
    q8 = $rtoi(x * 256.0 + ((x < 0) ? -0.5 : 0.5));
  endfunction

  // one case: load, wait seven edges (the sequencer's preset edge), compare
  task automatic run(input string name, input real a, input real b, input real d, input integer lk,
                     input real fo, input integer f, input bit dis, input bit valid, input bit expect_fail);
    real aq, bq, dq, A, B, S, den, num, otw_ref, g_ref, kest, foq;
    integer oref, band_ref, err;
    real gerr;
    aq = q8(a) / 256.0; bq = q8(b) / 256.0; dq = q8(d) / 256.0; foq = q8(fo) / 256.0;
    // the fit and the locked word first (the terms unit), then the change: FCW and FC_OUT alone
    @(negedge fref);
    a8 = q8(a); b8 = q8(b); d8 = q8(d); otw_lock = lk; est_dis = dis; coef_valid = valid;
    fcw = (f == 12) ? 4'd8 : 4'd12; fc_out = 12'd3072; coef_wr = 1'b1;
    @(posedge fref); #1 coef_wr = 1'b0;
    n_terms = 1;
    while (!ready && n_terms < 200) begin @(posedge fref); #1; n_terms = n_terms + 1; end
    if (n_terms > worst_terms) worst_terms = n_terms;
    check(ready, $sformatf("%s: terms ready %0d edges after the fit and OTW_LOCK", name, n_terms));
    @(negedge fref);
    fc_out = q8(fo); fcw = f;
    repeat (7) @(posedge fref);
    #1;
    check(ready, $sformatf("%s: outputs ready within seven edges of the change", name));
    A = aq * lk + bq; B = lk + dq; S = aq * dq - bq;
    if (dis) den = aq * foq * B - foq * A; else den = aq * foq * B - f * A;
    num = dis ? 0.0 : dq * f * A - bq * foq * B;
    if (expect_fail) begin
      check(cal_fail && g8 == 10'd256 && otw_p == lk && !est_used,
            $sformatf("%s: cal_fail %0d, g8 %0d, word %0d (OTW_LOCK %0d)", name, cal_fail, g8, otw_p, lk));
    end else begin
      otw_ref = dis ? lk : num / den;
      oref = $rtoi(otw_ref + 0.5);
      if (oref < 0) oref = 0;
      if (oref > 10335) oref = 10335;
      // K_est / fref = NF'(word) ((1 - q) + q kT), q = 1/4, kT = FC_OUT B / A, NF' = den^2/((FC_OUT B)^2 S)
      kest = den * den / (foq * B * foq * B * S) * (0.75 + 0.25 * foq * B / A);
      g_ref = (130000.0 / 50.0e6) / kest;
      if (g_ref < 0.5) g_ref = 0.5;
      if (g_ref > 2.0) g_ref = 2.0;
      err = (otw_p > oref) ? otw_p - oref : oref - otw_p;
      gerr = 100.0 * (g8 / 256.0 - g_ref) / g_ref;
      if (gerr < 0) gerr = -gerr;
      if (err > worst_otw) worst_otw = err;
      if (gerr > worst_g) worst_g = gerr;
      band_ref = (oref < 48) ? 0 : ((oref - 48) / 160 > 63) ? 63 : (oref - 48) / 160;
      check(!cal_fail && err <= 1 && gerr <= 1.5 && band_p == band_ref && 160 * band_p + fine_p == otw_p,
            $sformatf("%s: word %0d (reference %.3f), band %0d fine %0d, g %.4f (reference %.4f)",
                      name, otw_p, otw_ref, band_p, fine_p, g8 / 256.0, g_ref));
    end
  endtask

  initial begin
    #25 rst_n = 1'b1;
    repeat (7) @(posedge fref);
    #1 check(ready_r0 && dut_r0.u_terms.st == 3'd0,
             $sformatf("reset values' terms: ready seven edges after the release, no run (word %0d)", otw_r0));
    // the behavioural ring's curve: 600 MHz at 3185, 500 MHz at 2430.28, 550 at 2804.05, 400 at 1703.5
    run("ring 600 -> 500 MHz", 116.0, 110540.0, 36815.0, 3185, 12, 10, 0, 1, 0);
    run("ring 500 -> 550 MHz", 116.0, 110540.0, 36815.0, 2430, 10, 11, 0, 1, 0);
    check({dut.u_terms.rho, dut.u_terms.ba, dut.u_terms.bb, dut.u_terms.ns, dut.u_terms.na, dut.u_terms.fail}
          === {dut_r0.u_terms.rho, dut_r0.u_terms.ba, dut_r0.u_terms.bb, dut_r0.u_terms.ns, dut_r0.u_terms.na,
               dut_r0.u_terms.fail} && ready_r0 && otw_r0 == otw_p,
          $sformatf("terms of the reset values equal the serial unit's (word %0d against %0d)", otw_r0, otw_p));
    run("ring 550 -> 500 MHz", 116.0, 110540.0, 36815.0, 2804, 11, 10, 0, 1, 0);
    run("ring 400 -> 600 MHz", 116.0, 110540.0, 36815.0, 1704, 8, 12, 0, 1, 0);
    run("ring 600 -> 400 MHz", 116.0, 110540.0, 36815.0, 3185, 12, 8, 0, 1, 0);
    run("ring FCW = FC_OUT", 116.0, 110540.0, 36815.0, 4321, 11, 11, 0, 1, 0);
    // other shapes: strongly concave, nearly linear, and small coefficients (paper-like scale)
    run("concave 500 -> 550 MHz", 40.0, 5000.0, 2500.0, 1900, 10, 11, 0, 1, 0);
    run("concave 600 -> 400 MHz", 40.0, 5000.0, 2500.0, 4100, 12, 8, 0, 1, 0);
    run("near-linear 450 -> 600 MHz", 900.0, 2700000.0, 700000.0, 2100, 9, 12, 0, 1, 0);
    run("small coefficients 11 -> 10", 1.11, 2.613, 31.27, 900, 11, 10, 0, 1, 0);
    run("hot ring, word clamped at 10335", 116.0, 110540.0, 36815.0, 9000, 8, 12, 0, 1, 0);
    // FC_OUT in 4.8 (R8): fractional values as the calibration and a wake-up measure them
    run("wake-up 9.71 at the 500 MHz word -> FCW 10", 116.0, 110540.0, 36815.0, 2430, 9.71, 10, 0, 1, 0);
    run("wake-up 9.71 at the 500 MHz word -> FCW 11", 116.0, 110540.0, 36815.0, 2430, 9.71, 11, 0, 1, 0);
    run("ring 3 % fast: 10.3125 -> FCW 8", 116.0, 110540.0, 36815.0, 2430, 10.3125, 8, 0, 1, 0);
    run("calibration's last point 5.8346 -> FCW 12", 116.0, 110540.0, 36815.0, 1400, 5.8346, 12, 0, 1, 0);
    run("top of 4.8, 15.996 -> FCW 9", 116.0, 110540.0, 36815.0, 6500, 15.996, 9, 0, 1, 0);
    run("concave, 11.4 -> FCW 9", 40.0, 5000.0, 2500.0, 3000, 11.4, 9, 0, 1, 0);
    run("fallback at 9.71", 116.0, 110540.0, 36815.0, 2430, 9.71, 11, 1, 1, 0);
    // fallback: the word is OTW_LOCK, g from the slope at OTW_LOCK
    run("fallback 500 -> 550 MHz", 116.0, 110540.0, 36815.0, 2430, 10, 11, 1, 1, 0);
    run("fallback concave", 40.0, 5000.0, 2500.0, 1900, 10, 11, 1, 1, 0);
    // fits that cannot be used
    run("coef_valid = 0", 116.0, 110540.0, 36815.0, 2430, 10, 11, 0, 0, 1);
    run("slope <= 0 (a*d = b)", 10.0, 1000.0, 100.0, 2430, 10, 11, 0, 1, 1);
    run("negative slope", 10.0, 2000.0, 100.0, 2430, 10, 11, 0, 1, 1);
    run("denominator of (6) <= 0 (NF_EST beyond a)", 12.5, 110.0, 10.0, 3000, 8, 12, 0, 1, 1);
    run("small coefficients 11 -> 12: NF_EST beyond a", 1.11, 2.613, 31.27, 900, 11, 12, 0, 1, 1);
    run("OTW_LOCK + d <= 0", 116.0, -500000.0, -20000.0, 3000, 12, 10, 0, 1, 1);
    $display("otw_err_lsb = %0d", worst_otw);
    $display("terms_edges = %0d", worst_terms);
    $display("g_err_pct = %.3f", worst_g);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_tcpc: %0d failed", failed);
    $finish;
  end
endmodule

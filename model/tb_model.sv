`timescale 1ns/1fs
// tb_model: the model bench's loop, run by model/model_bench.py. The real logic (rtl/bamtune_logic.sv)
// closed around the real-number models of the blocks (model/rnm_*.sv), in Icarus.
//
// +mode=cal: the logic's own calibration at power-up (the build's RESET_OTW the first code it
//   visits, band 63 fine 128). Reset and nothing written: coef_valid is 0, so after the settle the
//   sequencer starts calib, which steps the codes, measures FC with the counter and the phase
//   converter and solves with cal_fit. The record (+rec=FILE), one line an event:
//     V band fine          calib loads a code (the codes it visits, in order)
//     M band fine sum f_hz a measurement ends: the phase steps summed over its 16 cycles, and the
//                          frequency the ring model holds at that code then (its aim)
//     P otw nf             a point handed to cal_fit (NF in 4.12)
//   and at calib's end the summary (+sum=FILE): the registers read through the port (a, b, d,
//   OTW_LOCK, FC_OUT, CTRL's coef_valid) and calib's state behind a failure (points, dead ring,
//   latches seen moving, the fit's fail, the solve's wait). The run ends at calib's end, before the
//   preset that follows moves the codes off the calibration's. No end within 30000 cycles fails.
// Sequence of +mode=est and +mode=fb (register writes through the logic's port, as an SoC makes them):
//   reset; CTRL = coef_valid | est_dis; a, b, d (+a8 +b8 +d8: signed, 8 fractional bits; the
//   registers the logic's own calibration left at 27 C, +mode=cal); OTW_LOCK = +otw0 and
//   FC_OUT = 10.0 (4.8); FCW = 10; SETTLE = 2. coef_valid being set, the settle ends in the wake-up
//   measurement (FC_OUT measured at OTW_LOCK), not a calibration; the sequencer then presets from
//   OTW_LOCK (fallback) and the loop locks at 500 MHz by itself.
//   Once the logic's lock flag has held for HOLD cycles: CTRL = coef_valid (+mode=est) or
//   coef_valid | est_dis (+mode=fb), four cycles, then FCW = 11 (the step to 550 MHz, at t_step):
//   the register block saves OTW_LOCK := the lock snapshot of the integrator's word and FC_OUT := 10
//   on that write, as the logic does on every change made in lock. Both modes run the same sequence up to that
//   CTRL value, so they step from the same last lock.
//   +rec_cycles=N reference cycles are recorded after the step; then, with +pm=FILE, the reference
//   is phase-modulated, one line of FILE ("N settle_cycles meas_cycles amplitude") a tone: phase
//   phi_in(k) = amplitude * sin(2 pi (k - k0) / N) output cycles, the reference edge moved by
//   -phi_in / f_out (a reference that leads by phi_in).
// Record (+rec=FILE), one line a reference cycle, read at the samplers' instant (fref rising +
// the phase converter's T_AP):
//   tag k t_s_ns theta phi_in pm_n pm_p phi_h lock lol band fine g8
//   tag: S before the step, R after it, P under phase modulation; theta is the ring model's phase
//   (output cycles) at t_s; phi_in the reference's phase modulation at that edge (output cycles),
//   pm_n the tone's period in reference cycles (0: none) and pm_p the edge's place in the tone.
// Summary (+sum=FILE): "name = value" lines: the last lock and the step's preset.
// Any failure ($fatal, no lock at 500 MHz, lock lost before the step) ends the run non-zero.
module tb_model #(
  parameter [13:0] RESET_OTW = 14'd4800,   // the codes until the first preset: the start word
  parameter real   TAU_NS    = 1.0,        // the ring model's settling time constant
  parameter real   T_DAC_NS  = 0.10,
  parameter integer HOLD     = 100         // cycles in lock before the step
);
  localparam real TREF = 20.0;
  localparam real T_AP = 0.195;

  reg fref = 1'b0;
  reg rst_n = 1'b1;
  reg we = 1'b0;
  reg [3:0] addr = 4'd0;
  reg [15:0] wdata = 16'd0;
  wire [15:0] rdata;
  wire [6:0] dac_u;
  wire [2:0] dac_cb;
  wire [7:0] fine;
  wire lock, lol;
  wire [5:0] cnt;
  wire [11:0] pl, ls;
  wire tcheck, refref;

  bamtune_logic #(.RESET_OTW(RESET_OTW)) u (
    .fref(fref), .rst_n(rst_n), .cnt(cnt), .pl(pl), .tcheck(tcheck), .we(we), .addr(addr),
    .wdata(wdata), .rdata(rdata), .u(dac_u), .cb(dac_cb), .fine(fine), .lock(lock), .lol(lol));
  rnm_ring_dac #(.T_DAC(T_DAC_NS), .TAU(TAU_NS)) ring (.u(dac_u), .cb(dac_cb), .fine(fine), .ls(ls));
  rnm_pc #(.T_AP(T_AP)) pc (.fref(fref), .ls(ls), .pl(pl));
  rnm_edge_det ed (.fref(fref), .ls0(ls[0]), .tcheck(tcheck), .refref(refref));
  rnm_counter ctr (.ls0(ls[0]), .refref(refref), .cnt(cnt));

  // ---- the reference, with phase modulation ---------------------------------------------------
  integer kref = 0;                 // index of the current (last) rising edge
  integer pm_n = 0, pm_k0 = 0;
  real pm_amp = 0.0;
  real f_out = 0.55;                // GHz: the output frequency the modulation is scaled by
  real phi_now = 0.0;               // phi_in at the current edge
  integer n_now = 0, p_now = 0;     // the tone (N) of the current edge and its place in the tone
  initial begin : refgen
    real t_nom, ph;
    forever begin
      t_nom = 2.0 + TREF * kref;
      ph = (pm_n > 0) ? pm_amp * $sin(2.0 * 3.14159265358979323846 * (kref - pm_k0) / pm_n) : 0.0;
      #(t_nom - ph / f_out - $realtime);
      phi_now = ph; n_now = pm_n; p_now = kref - pm_k0;
      fref = 1'b1;
      #(TREF / 2) fref = 1'b0;
      kref = kref + 1;
    end
  end

  // ---- register writes -----------------------------------------------------------------------
  real t_wr;
  task automatic wr(input [3:0] a, input [15:0] d);
    @(negedge fref); we = 1'b1; addr = a; wdata = d;
    @(posedge fref); t_wr = $realtime; #2; we = 1'b0;
  endtask

  task automatic cycles(input integer n);
    repeat (n) @(posedge fref);
    #2;
  endtask

  // ---- the record --------------------------------------------------------------------------------
  integer fr = 0, fs = 0;
  reg [7:0] tag = "S";
  always @(posedge fref) begin : record
    integer k, n, pp;
    real ts, th, pin;
    k = kref; pin = phi_now; n = n_now; pp = p_now;
    #(T_AP);
    ts = $realtime;
    th = ring.theta_at(ts);
    if (fr != 0)
      $fdisplay(fr, "%s %0d %.6f %.9f %.9f %0d %0d %0d %0d %0d %0d %0d %0d", tag, k, ts, th, pin, n, pp,
                u.phi_h, lock, lol, u.band, fine, u.g8);
  end

  // the preset's word and gain, read in the cycle before the edge that loads them
  integer otw_p_last = -1, g8_new_last = -1, est_used_last = -1, cal_fail_last = -1;
  always @(negedge fref)
    if (u.load) begin
      otw_p_last = u.otw_p; g8_new_last = u.g8_new; est_used_last = u.est_used; cal_fail_last = u.cal_fail_new;
    end

  // ---- the sequence ------------------------------------------------------------------------------
  string mode, recf, sumf, pmf, line;
  integer a8, b8, d8, otw0, rec_cycles, c, fp, r, n_pm, n_settle, n_meas, ok;
  real t_lock500, t_step, amp;
  // ---- the calibration's record (+mode=cal) ---------------------------------------------------
  integer fc = 0;
  always @(negedge fref)
    if (fc != 0) begin
      // calib's registered outputs and state, read half a cycle before the edge that acts on them
      if (u.u_cal.code_ld && !u.u_cal.wake)
        $fdisplay(fc, "V %0d %0d", u.u_cal.code_band, u.u_cal.code_fine);
      if (u.u_cal.st == 3'd1 && !u.u_cal.wake && u.u_cal.at_end)
        $fdisplay(fc, "M %0d %0d %0d %.9e", u.band, fine, u.u_cal.sum, ring.f_t * 1e9);
      if (u.u_cal.pt_we)
        $fdisplay(fc, "P %0d %0d", u.u_cal.pt_otw, u.u_cal.pt_nf);
    end

  // a register read through the port (rdata is combinational)
  task automatic rd(input [3:0] a, output integer v);
    begin
      addr = a; #0.001;
      v = rdata;
    end
  endtask

  task automatic calibrate;
    integer n, done_seen, lo, hi, v;
    begin
      fc = $fopen(recf, "w");
      if (fc == 0) begin $display("tb_model: error: cannot write the record"); $fatal(1); end
      $fdisplay(fc, "# V band fine | M band fine sum f_hz | P otw nf412");
      #0.0001 rst_n = 1'b0;
      #30 rst_n = 1'b1;
      done_seen = 0;
      for (n = 0; n < 30000 && !done_seen; n = n + 1) begin
        @(posedge fref); #2;
        if (u.u_seq.state == 3'd4 && !u.u_cal.busy) done_seen = 1;   // calib ended at this edge
      end
      if (!done_seen) begin
        $display("tb_model: error: the calibration did not end within 30000 reference cycles"); $fatal(1);
      end
      @(negedge fref); #1;                                  // the record's last point (the edge of the end)
      $fdisplay(fs, "cal_cycles = %0d", n);
      rd(4'd1, v); $fdisplay(fs, "coef_valid = %0d", (v >> 2) & 1);
      rd(4'd2, lo); rd(4'd3, hi); $fdisplay(fs, "a8 = %0d", $signed({hi[15:0], lo[15:0]}));
      rd(4'd4, lo); rd(4'd5, hi); $fdisplay(fs, "b8 = %0d", $signed({hi[15:0], lo[15:0]}));
      rd(4'd6, lo); rd(4'd7, hi); $fdisplay(fs, "d8 = %0d", $signed({hi[15:0], lo[15:0]}));
      rd(4'd8, v); $fdisplay(fs, "otw_lock = %0d", v);
      rd(4'd9, v); $fdisplay(fs, "fc_out = %0d", v);
      $fdisplay(fs, "npt = %0d", u.u_cal.npt);
      $fdisplay(fs, "dead_seen = %0d", u.u_cal.dead_seen);
      $fdisplay(fs, "pl_moved = %0d", u.u_cal.pl_mv);
      $fdisplay(fs, "fit_fail = %0d", u.u_fit.fail);
      $fdisplay(fs, "solve_wait = %0d", u.u_cal.tout);
      $fclose(fc); fc = 0;
      $fclose(fs);
      $finish;
    end
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode) || (mode != "est" && mode != "fb" && mode != "cal")) begin
      $display("tb_model: error: +mode=est, +mode=fb or +mode=cal"); $fatal(1);
    end
    if (!$value$plusargs("rec=%s", recf) || !$value$plusargs("sum=%s", sumf)) begin
      $display("tb_model: error: +rec=FILE and +sum=FILE"); $fatal(1);
    end
    if (mode == "cal") begin
      fs = $fopen(sumf, "w");
      if (fs == 0) begin $display("tb_model: error: cannot write the summary"); $fatal(1); end
      calibrate;
      $display("tb_model: error: the run went on after the calibration"); $fatal(1);
    end
    if (!$value$plusargs("a8=%d", a8) || !$value$plusargs("b8=%d", b8) || !$value$plusargs("d8=%d", d8)
        || !$value$plusargs("otw0=%d", otw0)) begin
      $display("tb_model: error: +a8 +b8 +d8 +otw0"); $fatal(1);
    end
    if (!$value$plusargs("rec_cycles=%d", rec_cycles)) rec_cycles = 500;
    fr = $fopen(recf, "w");
    fs = $fopen(sumf, "w");
    if (fr == 0 || fs == 0) begin $display("tb_model: error: cannot write the record"); $fatal(1); end
    $fdisplay(fr, "# tag k t_s_ns theta phi_in pm_n pm_p phi_h lock lol band fine g8");

    #0.0001 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    wr(4'd1, 16'h0005);                                   // coef_valid, est_dis
    wr(4'd2, a8[15:0]); wr(4'd3, a8[31:16]);
    wr(4'd4, b8[15:0]); wr(4'd5, b8[31:16]);
    wr(4'd6, d8[15:0]); wr(4'd7, d8[31:16]);
    wr(4'd8, otw0[15:0]); wr(4'd9, 16'd2560);                // FC_OUT 10.0 in 4.8
    wr(4'd0, 16'd10);
    wr(4'd11, 16'd2);
    // the last lock at 500 MHz, in fallback from the start word
    ok = 0;
    for (c = 0; c < 1500 && !ok; c = c + 1) begin
      @(posedge fref); #2;
      if (lock) ok = 1;
    end
    if (!ok) begin
      $display("tb_model: error: no lock at 500 MHz within 1500 reference cycles"); $fatal(1);
    end
    t_lock500 = $realtime;
    for (c = 0; c < HOLD; c = c + 1) begin
      @(posedge fref); #2;
      if (!lock || lol) begin $display("tb_model: error: lock at 500 MHz lost"); $fatal(1); end
    end
    wr(4'd1, (mode == "est") ? 16'h0004 : 16'h0005);
    cycles(4);
    if (!lock) begin $display("tb_model: error: lock at 500 MHz lost before the step"); $fatal(1); end
    $fdisplay(fs, "band_500 = %0d", u.band);
    $fdisplay(fs, "fine_500 = %0d", fine);
    $fdisplay(fs, "g8_500 = %0d", u.g8);
    tag = "R";
    wr(4'd0, 16'd11);                                     // the step: 500 -> 550 MHz
    t_step = t_wr;
    $fdisplay(fs, "t_lock500_ns = %.6f", t_lock500);
    $fdisplay(fs, "t_step_ns = %.6f", t_step);
    $fdisplay(fs, "otw_lock = %0d", u.u_regs.otw_lock);
    $fdisplay(fs, "fc_out = %0d", u.u_regs.fc_out);
    for (c = 0; c < rec_cycles; c = c + 1) @(posedge fref);
    #2;
    $fdisplay(fs, "otw_preset = %0d", otw_p_last);
    $fdisplay(fs, "g8_preset = %0d", g8_new_last);
    $fdisplay(fs, "est_used = %0d", est_used_last);
    $fdisplay(fs, "cal_fail = %0d", cal_fail_last);
    $fdisplay(fs, "g8 = %0d", u.g8);
    $fdisplay(fs, "band_550 = %0d", u.band);
    $fdisplay(fs, "fine_550 = %0d", fine);
    $fdisplay(fs, "otw_550 = %0d", u.i_int);
    $fdisplay(fs, "lock_550 = %0d", lock);
    // phase modulation of the reference, a tone at a time
    if ($value$plusargs("pm=%s", pmf)) begin
      fp = $fopen(pmf, "r");
      if (fp == 0) begin $display("tb_model: error: cannot open %0s", pmf); $fatal(1); end
      tag = "P";
      f_out = 0.55;
      while (!$feof(fp)) begin
        r = $fgets(line, fp);
        if (r > 0 && line.len() > 1 && line[0] != "#") begin
          r = $sscanf(line, "%d %d %d %f", n_pm, n_settle, n_meas, amp);
          if (r != 4 || n_pm < 4 || n_settle < 0 || n_meas < n_pm || !(amp > 0.0) || amp > 1.0) begin
            $display("tb_model: error: garbled tone line: %0s", line); $fatal(1);
          end
          @(posedge fref);
          pm_k0 = kref + 1; pm_n = n_pm; pm_amp = amp;
          for (c = 0; c < n_settle + n_meas; c = c + 1) @(posedge fref);
          #(T_AP + 1.0);
        end
      end
      $fclose(fp);
      pm_n = 0;
      @(posedge fref); #(T_AP + 1.0);
      $fdisplay(fs, "pm_lol = %0d", lol);
    end
    $fdisplay(fs, "end_ns = %.6f", $realtime);
    $fclose(fr); fr = 0;
    $fclose(fs);
    $finish;
  end
endmodule

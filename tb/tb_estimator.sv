`timescale 1ns/1ps
// tb_estimator: the calibration's fit (cal_fit) and the estimate (tcpc) on the cases that
// tb/run_estimator.py writes, one case after another on the same two units, as the sequencer
// drives them: clr, the points one a cycle, a start pulse, then for each control-word change the
// unit's own coefficients into tcpc, OTW_LOCK until tcpc is ready, then FCW and FC_OUT and the word seven
// edges later.
//
// Input (+vectors=FILE), integers separated by blanks:
//   id npts nest   then npts pairs "otw y412", then nest triples "fcw fc_out otw_lock"
// Output, one line each, read by tb/run_estimator.py (nothing is judged here but the protocol):
//   FIT id fail why a8 b8 d8 cycles ra rb rd (cycles: start to done, rising edges; ra rb rd: the
//                                            unit's coefficient registers, held on a fail too)
//   EST id fcw fc_out otw_lock otw_p cal_fail est_used
//   PROTO id what                           (the handshake broke: busy, done or a time-out; id -1:
//                                            the outputs after reset, or no vectors)
//   END ncases
module tb_estimator;
  reg fref = 1'b0;
  always #10 fref = ~fref;
  reg rst_n = 1'b0;

  reg         clr = 1'b0, pt_we = 1'b0, start = 1'b0;
  reg  [13:0] pt_otw = 14'd0;
  reg  [15:0] pt_nf = 16'd0;
  wire        busy, done, fail;
  wire signed [31:0] a8, b8, d8;
  cal_fit u_fit (.fref(fref), .rst_n(rst_n), .clr(clr), .pt_we(pt_we), .pt_otw(pt_otw),
                 .pt_nf(pt_nf), .start(start), .busy(busy), .done(done), .fail(fail),
                 .a8(a8), .b8(b8), .d8(d8));

  reg  [3:0]  fcw = 4'd12;
  reg  [11:0] fc_out = 12'd3072;          // tcpc's FC_OUT is 4.8 (R8); the cases give whole cycles
  reg  [13:0] otw_lock = 14'd0;
  // the register block: the fit's coefficients are loaded into registers, and coef_wr marks the
  // edge that loads them, as regs gives it to tcpc
  reg  signed [31:0] a8_q = 0, b8_q = 0, d8_q = 0;
  always @(posedge fref) begin a8_q <= a8; b8_q <= b8; d8_q <= d8; end
  wire        coef_wr = (a8 != a8_q) || (b8 != b8_q) || (d8 != d8_q);
  wire [13:0] otw_p;
  wire [5:0]  band_p;
  wire [7:0]  fine_p;
  wire [9:0]  g8;
  wire [17:0] kp_base, ki_base;
  wire        cal_fail, est_used, ready, snap_valid;
  wire [13:0] snap_otw;
  tcpc u_tcpc (.fref(fref), .rst_n(rst_n), .fcw(fcw), .fc_out(fc_out), .otw_lock(otw_lock),
               .a8(a8_q), .b8(b8_q), .d8(d8_q), .est_dis(1'b0), .coef_valid(done && !fail),
               .otw_p(otw_p), .band_p(band_p), .fine_p(fine_p), .g8(g8), .kp_base(kp_base),
               .ki_base(ki_base), .cal_fail(cal_fail), .est_used(est_used), .coef_wr(coef_wr), .snap_en(1'b0),
               .i_int(14'd0), .ready(ready), .snap_valid(snap_valid), .snap_otw(snap_otw));

  localparam integer MAX_CYCLES = 20000;   // a hang guard, far above any fit's latency
  localparam integer MAX_TERMS  = 200;     // a hang guard, far above the terms unit's 49 edges
  integer fd, id, npts, nest, i, k, otw, y, f, fo, lk, cycles, ncases, got, tw;
  reg [8*256-1:0] path;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("PROTO -1 no +vectors=FILE");
      $finish(0);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("PROTO -1 cannot open the vectors");
      $finish(0);
    end
    ncases = 0;
    #35 rst_n = 1'b1;
    // after reset: idle, no result, every output bit known
    @(negedge fref);
    if (busy !== 1'b0 || done !== 1'b0 || fail !== 1'b0 || ^{a8, b8, d8} === 1'bx || {a8, b8, d8} !== 96'd0)
      $display("PROTO -1 outputs after reset: busy %b done %b fail %b a8 %h b8 %h d8 %h", busy, done, fail, a8, b8, d8);
    forever begin
      got = $fscanf(fd, "%d %d %d", id, npts, nest);
      if (got != 3) begin
        $display("END %0d", ncases);
        $finish(0);
      end
      // clr, then the points one a rising edge
      @(negedge fref); clr = 1'b1;
      @(negedge fref); clr = 1'b0;
      if (done) $display("PROTO %0d done held after clr", id);
      for (i = 0; i < npts; i = i + 1) begin
        got = $fscanf(fd, "%d %d", otw, y);
        if (got != 2) begin $display("PROTO %0d short point list", id); $finish(0); end
        pt_otw = otw; pt_nf = y; pt_we = 1'b1;
        @(negedge fref);
      end
      pt_we = 1'b0;
      start = 1'b1;
      @(negedge fref); start = 1'b0;
      cycles = 1;
      while (!done && cycles < MAX_CYCLES) begin
        @(negedge fref);
        cycles = cycles + 1;
      end
      if (!done) $display("PROTO %0d no done within %0d cycles", id, MAX_CYCLES);
      else if (busy) $display("PROTO %0d busy with done", id);
      $display("FIT %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", id, fail, u_fit.why, a8, b8, d8, cycles,
               u_fit.ra, u_fit.rb, u_fit.rd);
      for (k = 0; k < nest; k = k + 1) begin
        got = $fscanf(fd, "%d %d %d", f, fo, lk);
        if (got != 3) begin $display("PROTO %0d short estimate list", id); $finish(0); end
        // the locked word first (tcpc's terms unit), then the change: FCW and FC_OUT alone
        otw_lock = lk;
        #1 tw = 0;
        while (!ready && tw < MAX_TERMS) begin @(posedge fref); #1 tw = tw + 1; end
        if (!ready) $display("PROTO %0d terms not ready %0d edges after OTW_LOCK", id, MAX_TERMS);
        @(negedge fref);
        fcw = f; fc_out = fo * 256;
        repeat (7) @(posedge fref);
        #1 if (!ready) $display("PROTO %0d outputs not ready seven edges after the change", id);
        $display("EST %0d %0d %0d %0d %0d %0d %0d", id, f, fo, lk, otw_p, cal_fail, est_used);
        @(negedge fref);
      end
      // a start clears done until the next result
      ncases = ncases + 1;
    end
  end
endmodule

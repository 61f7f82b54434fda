`timescale 1ns/1ps
// tb_cosim: the d_cosim wrapper driven as ngspice would drive it (one input vector, one output
// vector), closed around the behavioural ring of tb/dco_model.sv, from the transistor loop's start
// (the architecture, O4): codes 75 LSB below the 600 MHz word, PSTEP = 6 (half an output period).
// Checks: no unknown output bit at any edge; exactly one preset, at which the codes do not move;
// phi_h after the realignment = the realigned error + 2*PSTEP; lock reached and held; trace lines.
// Run with +trace=FILE.
module tb_cosim;
  reg fref = 1'b0;
  always #10 fref = ~fref;
  wire [5:0]  cnt;
  wire [11:0] pl;
  wire        tcheck;
  wire [73:0] dout;
  wire [62:0] therm = dout[62:0];
  wire [7:0]  fine  = dout[70:63];
  wire        lock  = dout[71];
  wire        lol   = dout[72];

  bamtune_cosim #(.FCW(4'd12), .EST_DIS(1), .OTW_LOCK(14'd3110), .RESET_OTW(14'd3110), .FC_OUT(4'd12),
                  .PSTEP(16'sd6), .SETTLE(16'd2)) dut (.din({fref, tcheck, pl, cnt}), .dctl(dout[73:63]), .dhi(dout[62:32]), .dlo(dout[31:0]));
  dco_model dco (.fref(fref), .therm(therm), .fine(fine), .cnt(cnt), .pl(pl), .tcheck(tcheck));

  integer passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin passed = passed + 1; $display("PASS %s", what); end
    else    begin failed = failed + 1; $display("FAIL %s", what); end
  endtask

  integer presets = 0, xbits = 0, moved = 0, k, edges = 0, lock_edge = -1, lost = 0;
  integer m_at, phi_expect = 9999, phi_seen = 9999, realign_edge = -1;
  reg prev_realign = 1'b0;
  always @(posedge fref) begin : mon
    reg r_now;
    r_now = dut.u_logic.realign;
    if (dut.u_logic.load === 1'b1) presets = presets + 1;
    if (r_now === 1'b1) begin
      m_at = dut.u_logic.u_pd.m;
      phi_expect = ((m_at < 6) ? 5 - 2 * m_at : 29 - 2 * m_at) + 12;
    end
    #2;
    edges = edges + 1;
    for (k = 0; k < 73; k = k + 1) if (dout[k] !== 1'b0 && dout[k] !== 1'b1) xbits = xbits + 1;
    if (dut.u_logic.trk !== 1'b1 && (160 * dut.u_logic.band + fine) != 3110) moved = moved + 1;
    if (r_now === 1'b1) begin phi_seen = dut.u_logic.phi_h; realign_edge = edges; end
    if (lock === 1'b1 && lock_edge < 0) lock_edge = edges;
    if (lock_edge >= 0 && lock !== 1'b1) lost = lost + 1;
  end

  integer fd, n_lines, code;
  reg [8*200-1:0] line;
  reg [8*256-1:0] tfile;
  initial begin
    #1;
    if (dout[0] === 1'bx) xbits = xbits + 1;      // the first picosecond holds RESET_OTW's codes
    repeat (200) @(posedge fref);
    #5;
    check(xbits == 0, $sformatf("no unknown output bit (%0d seen)", xbits));
    check(presets == 1, $sformatf("exactly one preset (%0d)", presets));
    check(moved == 0, $sformatf("codes held at OTW_LOCK = RESET_OTW until tracking (%0d moves)", moved));
    check(phi_seen == phi_expect, $sformatf("realigned phi_h %0d = realigned error + 2*PSTEP %0d", phi_seen, phi_expect));
    // lock output rises two edges after the sample that ends the 16-cycle window
    check(lock_edge > 0 && lost == 0 && !lol,
          $sformatf("lock reached and held (%0d edges out of lock after it)", lost));
    $display("cosim_lock_from_realign_us = %.2f", (lock_edge - 2 - realign_edge) * 0.02);
    if ($value$plusargs("trace=%s", tfile)) begin
      $fflush();
      fd = $fopen(tfile, "r");
      n_lines = 0;
      while (!$feof(fd)) begin
        code = $fgets(line, fd);
        if (code > 0) n_lines = n_lines + 1;
      end
      $fclose(fd);
      check(n_lines >= 200, $sformatf("trace has %0d lines for %0d edges", n_lines, edges));
    end else begin
      check(1'b0, "run with +trace=FILE");
    end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_cosim: %0d failed", failed);
    $finish;
  end
endmodule

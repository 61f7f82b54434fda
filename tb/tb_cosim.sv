`timescale 1ns/1ps
// tb_cosim: the d_cosim wrapper driven as ngspice would drive it (one input vector, one output
// vector), closed around the behavioural ring of tb/dco_model.sv, from the transistor loop's start
// (the architecture, O4): codes 75 LSB below the 600 MHz word, PSTEP = 6 (half an output period),
// the registers loaded at reset from the wrapper's parameters, no register write (R1).
// Output vector: dout = {pre, lol, lock, fine[7:0], u[6:0], cb[2:0]}, dout[20] = pre.
// Checks:
//   no unknown output bit at any edge; every field of dout equal to the logic's own output at
//   every edge, and dout after reset equal to RESET_OTW's codes at the named bit positions
//   (3110: band 19, fine 70, u = 0000011, cb = 3);
//   exactly one preset (the sequencer's load), at edge SETTLE + 9 = 11 from the release edge
//   (edge 1), the realignment at edge 12;
//   pre (dout[20]) low before, set at the load edge itself and high from then on;
//   the codes read from dout at the preset word OTW_LOCK from the first picosecond until tracking;
//   phi_h after the realignment = the realigned error + 2*PSTEP;
//   lock reached and held; trace lines (run with +trace=FILE).
module tb_cosim;
  localparam integer SETTLE = 2;
  localparam integer WORD = 3110;
  reg fref = 1'b0;
  always #10 fref = ~fref;
  wire [5:0]  cnt;
  wire [11:0] pl;
  wire        tcheck;
  wire [20:0] dout;
  wire [2:0]  cb    = dout[2:0];
  wire [6:0]  u     = dout[9:3];
  wire [7:0]  fine  = dout[17:10];
  wire        lock  = dout[18];
  wire        lol   = dout[19];
  wire        pre   = dout[20];

  bamtune_cosim #(.FCW(4'd12), .EST_DIS(1), .OTW_LOCK(WORD), .RESET_OTW(WORD), .FC_OUT(12'd3072),
                  .PSTEP(16'sd6), .SETTLE(SETTLE)) dut (.din({fref, tcheck, pl, cnt}), .dout(dout));
  dco_model dco (.fref(fref), .u(u), .cb(cb), .fine(fine), .cnt(cnt), .pl(pl), .tcheck(tcheck));

  integer passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) begin passed = passed + 1; $display("PASS %s", what); end
    else    begin failed = failed + 1; $display("FAIL %s", what); end
  endtask

  function automatic integer word_of(input [6:0] uu, input [2:0] c, input [7:0] f);
    integer k, b;
    begin
      b = c;
      for (k = 0; k < 7; k = k + 1) b = b + 8 * uu[k];
      word_of = 160 * b + f;
    end
  endfunction

  // edges counted from the first fref rising edge (the release) as edge 1
  integer presets = 0, xbits = 0, moved = 0, k, edges = 0, lock_edge = -1, lost = 0;
  integer m_at, phi_expect = 9999, phi_seen = 9999, realign_edge = -1, load_edge = -1;
  integer pre_edge = -1, pre_drops = 0, pre_early = 0, writes = 0, fields_bad = 0;
  always @(posedge fref) begin : mon
    reg r_now, l_now, we_now;
    r_now  = dut.u_logic.realign;
    l_now  = dut.u_logic.load;
    we_now = dut.u_logic.we;
    if (r_now === 1'b1) begin
      m_at = dut.u_logic.u_pd.m;
      phi_expect = ((m_at < 6) ? 5 - 2 * m_at : 29 - 2 * m_at) + 12;
    end
    #2;
    edges = edges + 1;
    if (we_now !== 1'b0) writes = writes + 1;
    if (l_now === 1'b1) begin presets = presets + 1; if (load_edge < 0) load_edge = edges; end
    for (k = 0; k < 21; k = k + 1) if (dout[k] !== 1'b0 && dout[k] !== 1'b1) xbits = xbits + 1;
    if (dout[2:0] !== dut.u_logic.cb || dout[9:3] !== dut.u_logic.u || dout[17:10] !== dut.u_logic.fine ||
        dout[18] !== dut.u_logic.lock || dout[19] !== dut.u_logic.lol)
      fields_bad = fields_bad + 1;
    if (dut.u_logic.trk !== 1'b1 && word_of(u, cb, fine) != WORD) moved = moved + 1;
    if (r_now === 1'b1) begin phi_seen = dut.u_logic.phi_h; realign_edge = edges; end
    if (pre === 1'b1 && pre_edge < 0) pre_edge = edges;
    if (pre_edge >= 0 && pre !== 1'b1) pre_drops = pre_drops + 1;
    if (pre === 1'b1 && load_edge < 0) pre_early = pre_early + 1;
    if (lock === 1'b1 && lock_edge < 0) lock_edge = edges;
    if (lock_edge >= 0 && lock !== 1'b1) lost = lost + 1;
  end

  integer fd, n_lines, code;
  reg [20:0] dout_reset;
  reg [8*200-1:0] line;
  reg [8*256-1:0] tfile;
  initial begin
    #0; #0;
    if (dout !== 21'd0) xbits = xbits + 1;        // the first picosecond: all zero
    #1;
    if (^dout === 1'bx) xbits = xbits + 1;        // then the reset codes
    dout_reset = dout;
    if (word_of(u, cb, fine) != WORD || pre !== 1'b0) moved = moved + 1;
    repeat (200) @(posedge fref);
    #5;
    check(xbits == 0, $sformatf("no unknown output bit (%0d seen)", xbits));
    check(dout_reset === {1'b0, 1'b0, 1'b0, 8'd70, 7'b0000011, 3'd3} && fields_bad == 0,
          $sformatf("dout = {pre, lol, lock, fine, u, cb}: %b after reset; %0d edges with a field unlike the logic's",
                    dout_reset, fields_bad));
    check(writes == 0, $sformatf("no register write (%0d edges with we)", writes));
    check(presets == 1 && load_edge == SETTLE + 9 && realign_edge == load_edge + 1,
          $sformatf("exactly one preset (%0d): load at edge %0d (SETTLE + 9 = %0d), realignment at edge %0d",
                    presets, load_edge, SETTLE + 9, realign_edge));
    check(pre_edge == load_edge && pre_early == 0 && pre_drops == 0,
          $sformatf("pre rises at the load edge (edge %0d, load at %0d) and stays high (%0d drops)",
                    pre_edge, load_edge, pre_drops));
    check(moved == 0, $sformatf("codes at the preset word OTW_LOCK = RESET_OTW = %0d until tracking (%0d moves)",
                                WORD, moved));
    check(phi_seen == phi_expect, $sformatf("realigned phi_h %0d = realigned error + 2*PSTEP %0d", phi_seen, phi_expect));
    // lock output rises two edges after the sample that ends the 16-cycle window
    check(lock_edge > 0 && lost == 0 && !lol,
          $sformatf("lock reached and held (%0d edges out of lock after it)", lost));
    $display("cosim_preset_edge = %0d", load_edge);
    $display("cosim_realign_edge = %0d", realign_edge);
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

`timescale 1ns/1ps
// tb_reset: no unknown output after reset (Icarus, four-state). The analog inputs are unknown
// while reset is asserted (as they may be while the ring starts); reset is asserted with the clock
// stopped (asynchronous), then held over clock edges, then released; from then on the behavioural
// ring of tb/dco_model.sv drives the inputs. Every output bit (u, cb, fine, lock, lol, and rdata at
// all sixteen addresses) is checked at each of those points. Prints unknown_outputs = N.
// The registers read back the product's reset values after reset (the logic's defaults): FCW 12,
// CTRL 0, a = b = d = 0, OTW_LOCK = RESET_OTW (4800), FC_OUT 12.0 (3072 in 4.8), PSTEP 0, SETTLE 50.
module tb_reset;
  reg fref = 1'b0;
  reg run = 1'b0;
  always #10 if (run) fref = ~fref;

  reg         rst_n = 1'bx;
  reg         we = 1'b0;
  reg  [3:0]  addr = 4'd0;
  reg  [15:0] wdata = 16'd0;
  reg         drive = 1'b0;
  wire [15:0] rdata;
  wire [6:0]  dac_u;
  wire [2:0]  dac_cb;
  wire [7:0]  fine;
  wire        lock, lol;
  wire [5:0]  cnt_m;
  wire [11:0] pl_m;
  wire        tcheck_m;
  wire [5:0]  cnt    = drive ? cnt_m : 6'bx;
  wire [11:0] pl     = drive ? pl_m : 12'bx;
  wire        tcheck = drive ? tcheck_m : 1'bx;

  bamtune_logic u (
    .fref(fref), .rst_n(rst_n), .cnt(cnt), .pl(pl), .tcheck(tcheck), .we(we), .addr(addr),
    .wdata(wdata), .rdata(rdata), .u(dac_u), .cb(dac_cb), .fine(fine), .lock(lock), .lol(lol));
  dco_model dco (.fref(fref), .u(dac_u), .cb(dac_cb), .fine(fine), .cnt(cnt_m), .pl(pl_m), .tcheck(tcheck_m));

  integer unknown = 0, checks = 0, passed = 0, failed = 0;

  task automatic count_x(input string where);
    integer k, a, n;
    n = 0;
    for (k = 0; k < 7; k = k + 1)  if (dac_u[k] !== 1'b0 && dac_u[k] !== 1'b1) n = n + 1;
    for (k = 0; k < 3; k = k + 1)  if (dac_cb[k] !== 1'b0 && dac_cb[k] !== 1'b1) n = n + 1;
    for (k = 0; k < 8; k = k + 1)  if (fine[k] !== 1'b0 && fine[k] !== 1'b1) n = n + 1;
    if (lock !== 1'b0 && lock !== 1'b1) n = n + 1;
    if (lol !== 1'b0 && lol !== 1'b1) n = n + 1;
    for (a = 0; a < 16; a = a + 1) begin
      addr = a[3:0]; #0.01;
      for (k = 0; k < 16; k = k + 1) if (rdata[k] !== 1'b0 && rdata[k] !== 1'b1) n = n + 1;
    end
    addr = 4'd0;
    checks = checks + 1;
    if (n != 0) $display("  %0d unknown output bits %s", n, where);
    unknown = unknown + n;
  endtask

  // product reset values, addresses 0..11
  function automatic [15:0] reset_value(input integer a);
    case (a)
      0: reset_value = 16'd12;
      8: reset_value = 16'd4800;
      9: reset_value = 16'd3072;                 // FC_OUT 12.0 in 4.8
      11: reset_value = 16'd50;
      default: reset_value = 16'd0;
    endcase
  endfunction

  integer c, a, wrong;
  initial begin
    #1 rst_n = 1'b0;                 // asynchronous: the clock is stopped
    #1 count_x("after the asynchronous reset, clock stopped");
    wrong = 0;
    for (a = 0; a < 12; a = a + 1) begin
      addr = a[3:0]; #0.01;
      if (rdata !== reset_value(a)) begin
        wrong = wrong + 1;
        $display("  register %0d reads %0d after reset, %0d expected", a, rdata, reset_value(a));
      end
    end
    addr = 4'd0;
    run = 1'b1;
    repeat (4) @(posedge fref);
    #2 count_x("with the clock running in reset, inputs unknown");
    @(posedge fref); #1 rst_n = 1'b1; drive = 1'b1;
    for (c = 0; c < 120; c = c + 1) begin
      @(posedge fref); #2;
      count_x($sformatf("at edge %0d after the release", c));
    end
    $display("unknown_outputs = %0d", unknown);
    if (unknown == 0) begin passed = 1; $display("PASS no unknown output bit over %0d checks", checks); end
    else begin failed = 1; $display("FAIL %0d unknown output bits over %0d checks", unknown, checks); end
    if (checks < 100) begin failed = failed + 1; $display("FAIL only %0d checks ran", checks); end
    if (wrong == 0) begin passed = passed + 1; $display("PASS registers 0..11 at the product's reset values"); end
    else begin failed = failed + 1; $display("FAIL %0d registers away from the product's reset values", wrong); end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_reset: %0d failed", failed);
    $finish;
  end
endmodule

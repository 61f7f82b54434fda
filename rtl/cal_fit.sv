// cal_fit: the calibration's rational fit of bamtune (the architecture, "Logic", tcpc).
// Ports are fixed for the sequencer; the datapath follows in the next commits. Until then the
// unit answers every start with fail (cal_fail), so a calibration never uses an unchecked fit.
module cal_fit (
  input                fref,
  input                rst_n,
  input                clr,        // forget the points held (start of a calibration)
  input                pt_we,      // store one point this rising edge (up to 8 points)
  input         [13:0] pt_otw,     // its code, OTW = 160*band + fine
  input         [15:0] pt_nf,      // its measured NF, cycles a reference cycle, unsigned 4.12
  input                start,      // solve the points held (a pulse)
  output               busy,
  output               done,       // level: a result is held (cleared by clr or start)
  output               fail,       // with done: no fit (cal_fail)
  output signed [31:0] a8, b8, d8  // with done and !fail: the coefficients, 8 fractional bits
);
  reg done_r;
  always @(posedge fref or negedge rst_n)
    if (!rst_n) done_r <= 1'b0;
    else if (clr) done_r <= 1'b0;
    else if (start) done_r <= 1'b1;
  assign busy = 1'b0;
  assign done = done_r;
  assign fail = 1'b1;
  assign a8 = 32'sd0;
  assign b8 = 32'sd0;
  assign d8 = 32'sd0;
endmodule

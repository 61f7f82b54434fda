`timescale 1ns/1fs
// tb_agree: the loop bench's start on the model (design review O4; the limits' model_agreement).
// The same logic wrapper as the transistor loop (rtl/bamtune_cosim.sv) with the same parameters
// (registers at reset: FCW, fallback from OTW_LOCK = the start word, PSTEP half a period, SETTLE),
// closed around the real-number models (model/rnm_*.sv) with the curve of the loop bench's own
// tuning run (+curve=FILE). The reference rises at 2.28 ns + 20 k ns, where the transistor
// deck's buffered reference crosses vdd/2 at tt (benches/loop.sp, the logic's clock).
// Record (+rec=FILE), one line a reference cycle at the samplers' instant (fref + T_AP):
//   k t_s_ns theta pre lock band fine
module tb_agree #(
  parameter [3:0]         FCW       = 4'd12,
  parameter signed [31:0] A         = 32'sd29696,
  parameter signed [31:0] B         = 32'sd28298240,
  parameter signed [31:0] D         = 32'sd9424640,
  parameter [13:0]        OTW_LOCK  = 14'd4800,
  parameter [11:0]        FC_OUT    = 12'd3072,   // 12.0 in 4.8, as the wrapper takes it
  parameter signed [15:0] PSTEP     = 16'sd6,
  parameter [15:0]        SETTLE    = 16'd2,
  parameter [13:0]        RESET_OTW = 14'd4800,
  parameter real          TAU_NS    = 1.0,
  parameter integer       CYCLES    = 140,
  parameter real          T_AP      = 0.195     // ns, the samplers' instant after fref: the loop bench's ck delay plus its aperture
);
  reg fref = 1'b0;
  wire [11:0] ls, pl;
  wire [5:0] cnt;
  wire tcheck, refref;
  wire [20:0] dout;
  bamtune_cosim #(.FCW(FCW), .EST_DIS(1), .COEF_VALID(1), .A(A), .B(B), .D(D), .OTW_LOCK(OTW_LOCK),
                  .FC_OUT(FC_OUT), .PSTEP(PSTEP), .SETTLE(SETTLE), .RESET_OTW(RESET_OTW))
    u (.din({fref, tcheck, pl, cnt}), .dout(dout));
  wire [2:0] cb   = dout[2:0];
  wire [6:0] uu   = dout[9:3];
  wire [7:0] fine = dout[17:10];
  wire       lock = dout[18];
  wire       pre  = dout[20];
  rnm_ring_dac #(.TAU(TAU_NS), .T_START(0.01)) ring (.u(uu), .cb(cb), .fine(fine), .ls(ls));
  rnm_pc #(.T_AP(T_AP)) pc (.fref(fref), .ls(ls), .pl(pl));
  rnm_edge_det ed (.fref(fref), .ls0(ls[0]), .tcheck(tcheck), .refref(refref));
  rnm_counter ctr (.ls0(ls[0]), .refref(refref), .cnt(cnt));

  integer k = 0, fr = 0;
  string recf;
  initial begin
    if (!$value$plusargs("rec=%s", recf)) begin $display("tb_agree: error: +rec=FILE"); $fatal(1); end
    fr = $fopen(recf, "w");
    if (fr == 0) begin $display("tb_agree: error: cannot write %0s", recf); $fatal(1); end
    $fdisplay(fr, "# k t_s_ns theta pre lock band fine");
    for (k = 0; k < CYCLES; k = k + 1) begin
      #(2.28 + 20.0 * k - $realtime) fref = 1'b1;
      #(T_AP) $fdisplay(fr, "%0d %.6f %.9f %0d %0d %0d %0d", k, $realtime, ring.theta_at($realtime), pre, lock,
                        u.u_logic.band, fine);
      #(10.0 - T_AP) fref = 1'b0;
    end
    $fclose(fr);
    $finish;
  end
endmodule

// Reset test of the test controller in Icarus: every output must be known (0 or 1, never x or z)
// after each kind of reset, from flops that start unknown as silicon's do. Two controllers: one reset
// by RSTN (through the power-on reset's RSTI on the die), one by PD alone. Checks after each reset,
// after its release, after a frame, after PD from a test state, and after a partial frame. Prints
// "unknown_outputs = N": the output bits found x or z at the checks, and the check that saw them.
`timescale 1ns / 1ps
module tb_reset;
  localparam logic [11:0] KEY = 12'hA5C;
  localparam logic [15:0] STEP = {KEY, 4'd1};
  logic sclk = 0, sdi = 0, csn = 1, rstn = 1, pd = 0, pd2 = 0;
  logic [3:0] out1, out2;
  integer unknown = 0;

  test_ctrl #(.KEY(KEY)) by_rstn (.sclk, .sdi, .csn, .rstn, .pd,
      .sel_mon(out1[3]), .sel_det(out1[2]), .det_en(out1[1]), .det_zero(out1[0]));
  test_ctrl #(.KEY(KEY)) by_pd (.sclk, .sdi, .csn, .rstn(1'b1), .pd(pd2),
      .sel_mon(out2[3]), .sel_det(out2[2]), .det_en(out2[1]), .det_zero(out2[0]));

  task automatic check(input string when_);
    integer i, n;
    n = 0;
    for (i = 0; i < 4; i++) n += $isunknown(out1[i]) + $isunknown(out2[i]);
    if (n) $display("tb_reset: %0d unknown output bits %s (RSTN-reset %b, PD-reset %b)", n, when_, out1, out2);
    unknown += n;
  endtask

  `include "host_frame.svh"

  initial begin
    #10 rstn = 0;
    pd2 = 1;
    #20 check("during reset");
    rstn = 1;
    pd2 = 0;
    #30 check("after release");
    frame(STEP, 16);
    check("after a frame to BIAS");
    frame(STEP, 16);
    check("after a frame to DET_ZERO");
    pd = 1;
    pd2 = 1;
    #20 check("under PD from a test state");
    pd = 0;
    pd2 = 0;
    #30 frame(STEP, 10);
    check("after a partial frame");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule

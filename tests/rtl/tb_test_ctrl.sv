// Short self-checking Icarus run of the test controller: steps through the states, then a wrong
// key, a wrong command, a short, a long and an empty frame (and the frame after it), a frame whose 16th SCLK edge comes as
// CSN rises (the verdict is registered on that edge, too late for CSN: the frame counts as short),
// a reset followed by one frame (obeyed, R5), and PD during a test state (R7). Prints "tb_test_ctrl: N failures" and, when N is 0, "PASS".
`timescale 1ns / 1ps
module tb_test_ctrl;
  logic sclk = 0, sdi = 0, csn = 0, rstn = 1, pd = 0;
  logic sel_mon, sel_det, det_en, det_zero;
  integer failures = 0;
  localparam logic [11:0] KEY = 12'hA5C;

  test_ctrl #(.KEY(KEY)) dut (.*);

  `include "host_frame.svh"

  task automatic expect_outputs(input logic [3:0] want, input string what);
    if ({sel_mon, sel_det, det_en, det_zero} !== want) begin
      failures++;
      $display("FAIL %s: outputs %b, want %b", what, {sel_mon, sel_det, det_en, det_zero}, want);
    end
  endtask

  localparam logic [15:0] STEP = {KEY, 4'd1};

  // The controller has no initial values and starts unknown. A reset acts on edges in RTL, so the
  // run starts with an edge of CSN (bus going idle) and a reset pulse.
  initial begin
    #5 csn = 1;
    #5 rstn = 0;
    #100 rstn = 1;
    #30;
    expect_outputs(4'b0000, "after reset");
    frame(STEP, 16); expect_outputs(4'b1000, "BIAS");
    frame(STEP, 16); expect_outputs(4'b0111, "DET_ZERO");
    frame(STEP, 16); expect_outputs(4'b0110, "DET_RF");
    frame(STEP, 16); expect_outputs(4'b0000, "back to NORMAL");
    frame(STEP, 16); expect_outputs(4'b1000, "BIAS again");
    frame({KEY ^ 12'h001, 4'd1}, 16); expect_outputs(4'b0000, "wrong key");
    frame(STEP, 16);
    frame({KEY, 4'd2}, 16); expect_outputs(4'b0000, "wrong command");
    frame(STEP, 16);
    frame(STEP, 15); expect_outputs(4'b0000, "15-bit frame");
    frame(STEP, 16);
    frame(STEP, 17); expect_outputs(4'b0000, "17-bit frame");
    frame(STEP, 16);
    frame(STEP, 0); expect_outputs(4'b0000, "empty frame");
    frame(STEP, 16); expect_outputs(4'b1000, "frame after an empty frame obeyed");
    late_frame(STEP); expect_outputs(4'b0000, "16th edge as CSN rises");
    frame(STEP, 16); expect_outputs(4'b1000, "next frame obeyed");
    frame(STEP, 16); expect_outputs(4'b0111, "DET_ZERO before reset");
    rstn = 0; #1; expect_outputs(4'b0000, "RSTN low");
    #100 rstn = 1; #20;
    frame(STEP, 16); expect_outputs(4'b1000, "first frame after reset obeyed");
    pd = 1; #1; expect_outputs(4'b0000, "PD high");
    frame(STEP, 16); expect_outputs(4'b0000, "frame under PD ignored");
    pd = 0; #30;
    frame(STEP, 16); expect_outputs(4'b1000, "first frame after PD obeyed");
    $display("tb_test_ctrl: %0d failures", failures);
    if (failures == 0) $display("PASS");
    $finish;
  end
endmodule

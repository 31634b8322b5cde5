// Bench wrapper of the test controller for ngspice's d_cosim (Icarus): one input vector, one output
// vector. This is part of the bench, not of the product; the product is rtl/test_ctrl.sv.
//
//   din  = {alive, pd, rstn, csn, sdi, sclk}     alive: VDDD above the level where flops hold state
//   dout = {sel_mon, sel_det, det_en, det_zero}
//
// Power-up: silicon flops wake with random content once VDDD is high enough to hold state; only a
// reset defines them. RTL has no such moment (it starts unknown, and a cosimulated input's first
// edge at time zero would reset it for free). So at each rising edge of `alive` this wrapper loads
// the controller's flops with the next entry of WAKE, a test state chosen by the bench (the frame
// receiver as if a right frame had just ended), and only then
// lets the die's reset (RSTI, from the power-on reset) and PD reach the controller. While VDDD is
// dead the controller sees neither. A controller held in reset by a level at that moment resets;
// one whose reset is high keeps the test state it woke in.
`timescale 1ns / 1ps
module ctrl_cosim #(
    // wake states of the successive power-ups: DET_RF, DET_ZERO, BIAS, then DET_RF again
    parameter logic [7:0] WAKE = {2'd3, 2'd1, 2'd2, 2'd3}
) (
    input  logic [5:0] din,
    output logic [3:0] dout
);
  logic alive, gate, dead;
  assign alive = din[5];
  initial gate = 1'b0;
  // a power-up counts only from a dead supply: a wiggle of VDDD through the bridge's unknown band
  // (1 -> x -> 1) is no new power-up
  initial dead = 1'b1;
  integer wakes;
  initial wakes = 0;

  // The outputs reach d_cosim through 100 ps, the output cells' clock-to-output, inertial: a change
  // and its undoing within the same picosecond (loading the flops and resetting them at once) never
  // leaves, so d_cosim sees only where the flops settle. (Without it, d_cosim kept the old level.)
  logic [3:0] q;
  assign #0.1 dout = q;

  test_ctrl dut (
      .sclk(din[0]),
      .sdi(din[1]),
      .csn(din[2]),
      .rstn(gate ? din[3] : 1'b1),
      .pd(gate ? din[4] : 1'b0),
      .sel_mon(q[3]),
      .sel_det(q[2]),
      .det_en(q[1]),
      .det_zero(q[0])
  );

  logic [1:0] woke;
  always @(posedge alive) if (dead && alive === 1'b1) begin
    dead = 1'b0;
    woke = WAKE[2*(wakes%4)+:2];
    dut.sel_mon = (woke == 2'd1);
    dut.sel_det = (woke >= 2'd2);
    dut.det_en = (woke >= 2'd2);
    dut.det_zero = (woke == 2'd2);
    // the frame receiver wakes as if a right frame had just ended: its verdict set and this frame seen
    dut.opened = 1'b1;
    dut.seen = 1'b1;
    dut.count = 5'd16;
    dut.match = 1'b1;
    $display("ctrl_cosim: power-up %0d at %t, flops woke in state %0d", wakes, $realtime, woke);
    wakes = wakes + 1;
    #0.001 gate = 1'b1;
  end

  always @(negedge alive)
    if (alive === 1'b0) begin
      gate = 1'b0;
      dead = 1'b1;
    end
endmodule

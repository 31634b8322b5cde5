// nipmatchlna test controller.
//
// Serial frame (architecture, section Modes): CSN low, 16 bits on SDI, MSB first, taken on SCLK's
// rising edge (SCLK <= 10 MHz). Bits 15:4 are the fixed key, bits 3:0 the command (1 = step). When
// CSN rises, a frame of exactly 16 bits with the key and command 1 advances the state
// NORMAL -> BIAS -> DET_ZERO -> DET_RF -> NORMAL; any other frame (wrong key, wrong command, fewer or
// more than 16 bits, no SCLK edge at all) sets NORMAL.
//
// No clear or set switches on CSN's edges (design review F4): every path into the state register is
// a register-to-register path that static timing sees.
//   - CSN's falling edge toggles `opened`. The receiver, on SCLK, keeps in `seen` the value of
//     `opened` at its last edge; an edge that finds them unequal is the first of a new frame and
//     restarts the bit count and the key comparison (path opened -> receiver: CSN's lead before the
//     first SCLK edge). `opened` toggles only when the receiver has seen the last frame: after an
//     empty frame they stay unequal, so two toggles cannot cancel and hide the next frame from the
//     receiver (path seen -> opened: from the last SCLK edge to the next frame).
//   - The receiver compares each bit with the frame's word as it arrives (`match`: every bit so far
//     right), so the verdict is registered on the 16th SCLK edge as count 16 with match; a 17th edge
//     makes the count 17.
//   - CSN's rising edge takes the verdict into the state register only if the receiver has seen this
//     frame (seen == opened); a frame with no SCLK edge leaves them unequal and counts as wrong
//     (paths count, match, seen -> state: CSN's lag after the last SCLK edge; opened -> state: the
//     frame's length, CSN low).
//   Frame timing that the host keeps (datasheet): CSN falls at least 20 ns before the first SCLK
//   rising edge and rises at least 20 ns after the last; a frame whose CSN rises with its last edge
//   breaks the lag.
// Under power-down every flop leaks (about 20 nA each at fast_hot): the bit-serial comparison and a
// state held in the output register itself keep them to 12.
//
// Reset: RSTN low or PD high resets everything at once, asynchronously in assert and release, so the
// first frame after a reset is obeyed (R5, R7). On the die, RSTN arrives through the power-on reset,
// which holds it low while VDDD ramps. The design has no initial values: the flops start unknown,
// as silicon does, and only a reset defines them.
//
// Outputs are registered and one-hot in their selects: all 0 in NORMAL and after reset (R3).
//   state      sel_mon sel_det det_en det_zero
//   NORMAL        0       0      0       0
//   BIAS          1       0      0       0
//   DET_ZERO      0       1      1       1
//   DET_RF        0       1      1       0
`timescale 1ns / 1ps
module test_ctrl #(
    parameter logic [11:0] KEY = 12'hA5C
) (
    input  logic sclk,
    input  logic sdi,
    input  logic csn,
    input  logic rstn,
    input  logic pd,
    output logic sel_mon,
    output logic sel_det,
    output logic det_en,
    output logic det_zero
);
  localparam logic [1:0] NORMAL = 2'd0, BIAS = 2'd1, DET_ZERO = 2'd2, DET_RF = 2'd3;

  localparam logic [3:0] CMD_STEP = 4'd1;

  // one reset for every flop: RSTN low or PD high
  logic rst_n;
  assign rst_n = rstn & ~pd;

  // frame marker: toggles as CSN falls, unless the receiver has not yet seen the last frame
  logic opened, seen;
  always_ff @(negedge csn or negedge rst_n) begin
    if (!rst_n) opened <= 1'b0;
    else if (opened == seen) opened <= ~opened;
  end

  // Frame receiver on SCLK: the bit count, saturating at 17 so that any frame longer than 16 bits
  // stays "not 16", and whether every bit so far equals the frame's word (MSB first).
  localparam logic [15:0] WORD = {KEY, CMD_STEP};
  logic [4:0] count;
  logic match, first;
  assign first = (seen != opened);

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      seen  <= 1'b0;
      count <= 5'd0;
      match <= 1'b0;
    end else begin
      seen <= opened;
      if (first) begin
        count <= 5'd1;
        match <= (sdi == WORD[15]);
      end else begin
        count <= (count == 5'd17) ? 5'd17 : count + 5'd1;
        match <= match && (count < 5'd16) && (sdi == WORD[4'd15 - count[3:0]]);
      end
    end
  end

  // the frame that ends now was obeyed only if the receiver took exactly its 16 bits, all right
  logic step_ok;
  assign step_ok = (count == 5'd16) && match && (seen == opened);

  // The state is held in the output register itself, one-hot in its selects.
  logic [1:0] state, state_next;
  assign state = sel_mon ? BIAS : (sel_det ? (det_zero ? DET_ZERO : DET_RF) : NORMAL);

  always_comb begin
    state_next = NORMAL;
    if (step_ok) begin
      case (state)
        NORMAL:   state_next = BIAS;
        BIAS:     state_next = DET_ZERO;
        DET_ZERO: state_next = DET_RF;
        DET_RF:   state_next = NORMAL;
        default:  state_next = NORMAL;
      endcase
    end
  end

  always_ff @(posedge csn or negedge rst_n) begin
    if (!rst_n) begin
      sel_mon  <= 1'b0;
      sel_det  <= 1'b0;
      det_en   <= 1'b0;
      det_zero <= 1'b0;
    end else begin
      sel_mon  <= (state_next == BIAS);
      sel_det  <= (state_next == DET_ZERO) || (state_next == DET_RF);
      det_en   <= (state_next == DET_ZERO) || (state_next == DET_RF);
      det_zero <= (state_next == DET_ZERO);
    end
  end
endmodule

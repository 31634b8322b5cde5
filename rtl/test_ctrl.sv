// nipmatchlna test controller.
//
// Serial frame (architecture, section Modes): CSN low, 16 bits on SDI, MSB first, taken on SCLK's
// rising edge (SCLK <= 10 MHz). Bits 15:4 are the fixed key, bits 3:0 the command (1 = step). At the
// end of a frame (CSN rising) a whole frame of exactly 16 bits with the key and command 1 advances
// the state NORMAL -> BIAS -> DET_ZERO -> DET_RF -> NORMAL; any other frame (wrong key, wrong
// command, fewer or more than 16 bits) sets NORMAL.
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

  // Frame receiver, clocked by SCLK and cleared while CSN is high between frames. The bit count
  // saturates at 17 so that any frame longer than 16 bits stays "not 16".
  logic [15:0] shift;
  logic [4:0] count;
  logic frame_clear_n;
  assign frame_clear_n = rst_n & ~csn;

  always_ff @(posedge sclk or negedge frame_clear_n) begin
    if (!frame_clear_n) begin
      shift <= 16'd0;
      count <= 5'd0;
    end else begin
      shift <= {shift[14:0], sdi};
      if (count != 5'd17) count <= count + 5'd1;
    end
  end

  // The frame is judged when CSN rises: the receiver still holds its bits then, since its clear
  // follows the same edge.
  logic step_ok;
  assign step_ok = (count == 5'd16) && (shift == {KEY, CMD_STEP});

  logic [1:0] state, state_next;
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
      state    <= NORMAL;
      sel_mon  <= 1'b0;
      sel_det  <= 1'b0;
      det_en   <= 1'b0;
      det_zero <= 1'b0;
    end else begin
      state    <= state_next;
      sel_mon  <= (state_next == BIAS);
      sel_det  <= (state_next == DET_ZERO) || (state_next == DET_RF);
      det_en   <= (state_next == DET_ZERO) || (state_next == DET_RF);
      det_zero <= (state_next == DET_ZERO);
    end
  end
endmodule

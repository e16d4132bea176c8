`timescale 1ns / 1ps

// upper count bits and the hold timer, clocked by the prescaler's q3
// q3 falls on the carry out of the four prescaler bits, every 16 counts of the
// 2 GHz clock.
module count_extend #(
  parameter int WIDTH = 11
) (
  input  logic             cnt_q3,
  input  logic             rst_n,       // q3 domain reset
  input  logic             cnt_clr,
  input  logic             hold_req,
  output logic [WIDTH-1:0] upper,
  output logic             hold_timeout
);

  logic       count_rst_n;
  logic       hold_rst_n;
  logic [1:0] hold_carries;

  // Both clears come from the reference domain while the prescaler's gate is
  // closed and q3 stands still, so their release needs no synchronizer.
  assign count_rst_n = rst_n && !cnt_clr;
  assign hold_rst_n  = rst_n && hold_req;

  always_ff @(negedge cnt_q3 or negedge count_rst_n) begin
    if (!count_rst_n)
      upper <= '0;
    else
      upper <= upper + 1'b1;
  end

  // A hold lasts one reference period or 16 counts, so the third carry, at 48
  // counts, means the reference edge that should have released it is missing.
  always_ff @(negedge cnt_q3 or negedge hold_rst_n) begin
    if (!hold_rst_n) begin
      hold_carries <= 2'd0;
      hold_timeout <= 1'b0;
    end else begin
      if (hold_carries != 2'd3)
        hold_carries <= hold_carries + 2'd1;
      if (hold_carries == 2'd2)
        hold_timeout <= 1'b1;
    end
  end

endmodule

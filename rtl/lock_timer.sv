`timescale 1ns / 1ps

// calibration time limit, counted on the feedback clock
// The feedback clock runs whether or not the reference does. 1800 cycles are
// 14.4 us at 125 MHz, so the limit holds with the oscillator a few percent
// slow and still leaves the budgeted 12 us to a cold lock.
module lock_timer #(
  parameter int LIMIT = 1800
) (
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic restart,
  input  logic locked,
  input  logic lost,
  input  logic present,
  output logic expired
);

  logic [10:0] cycles;
  logic        seen;

  // A reference lost after it was seen pauses the count, which restarts
  // when the loop resumes. One that never came lets it run out.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycles  <= '0;
      seen    <= 1'b0;
      expired <= 1'b0;
    end else if (!run || restart) begin
      cycles  <= '0;
      seen    <= 1'b0;
      expired <= 1'b0;
    end else begin
      if (present)
        seen <= 1'b1;
      if (locked)
        cycles <= '0;
      else if (!expired && !(lost && seen)) begin
        cycles <= cycles + 11'd1;
        if (cycles == 11'(LIMIT - 1))
          expired <= 1'b1;
      end
    end
  end

endmodule

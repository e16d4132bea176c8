`timescale 1ns / 1ps

module sync_2ff #(
  parameter int              WIDTH       = 1,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0,
  parameter bit              FALLING     = 1'b0,
  parameter bit              HALF_CYCLE  = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;

  // first stage
  if (FALLING) begin : g_meta_falling
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n)
        meta <= RESET_VALUE;
      else
        meta <= d;
    end
  end else begin : g_meta_rising
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        meta <= RESET_VALUE;
      else
        meta <= d;
    end
  end

  // second stage
  // HALF_CYCLE clocks it on the other edge, which leaves the first stage half a
  // period to resolve and brings the output half a period earlier.
  if (FALLING != HALF_CYCLE) begin : g_q_falling
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n)
        q <= RESET_VALUE;
      else
        q <= meta;
    end
  end else begin : g_q_rising
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n)
        q <= RESET_VALUE;
      else
        q <= meta;
    end
  end

endmodule

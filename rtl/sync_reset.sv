`timescale 1ns / 1ps

// asserted at once, released on the second clock edge
module sync_reset #(
  parameter bit FALLING = 1'b0
) (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);

  logic stage;

  if (FALLING) begin : g_falling
    always_ff @(negedge clk or negedge arst_n) begin
      if (!arst_n) begin
        stage <= 1'b0;
        rst_n <= 1'b0;
      end else begin
        stage <= 1'b1;
        rst_n <= stage;
      end
    end
  end else begin : g_rising
    always_ff @(posedge clk or negedge arst_n) begin
      if (!arst_n) begin
        stage <= 1'b0;
        rst_n <= 1'b0;
      end else begin
        stage <= 1'b1;
        rst_n <= stage;
      end
    end
  end

endmodule

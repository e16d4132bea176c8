`timescale 1ns / 1ps

// quasi-static bus, each bit through two flops
// The output takes a value only after two equal samples in a row, so a write
// caught halfway through never reaches the destination.
module sync_bus #(
  parameter int               WIDTH       = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] staged;
  logic [WIDTH-1:0] staged_last;

  sync_2ff #(.WIDTH(WIDTH), .RESET_VALUE(RESET_VALUE)) sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (d),
    .q     (staged)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      staged_last <= RESET_VALUE;
      q           <= RESET_VALUE;
    end else begin
      staged_last <= staged;
      if (staged == staged_last)
        q <= staged;
    end
  end

endmodule

`timescale 1ns / 1ps

// one-cycle pulse from the source domain to a one-cycle pulse in the destination domain
// Pulses closer than three destination cycles merge.
module sync_toggle (
  input  logic src_clk,
  input  logic src_rst_n,
  input  logic pulse_in,
  input  logic dst_clk,
  input  logic dst_rst_n,
  output logic pulse_out
);

  logic toggle;
  logic toggle_sync;
  logic toggle_last;

  always_ff @(posedge src_clk or negedge src_rst_n) begin
    if (!src_rst_n)
      toggle <= 1'b0;
    else if (pulse_in)
      toggle <= !toggle;
  end

  sync_2ff sync (
    .clk   (dst_clk),
    .rst_n (dst_rst_n),
    .d     (toggle),
    .q     (toggle_sync)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n) begin
    if (!dst_rst_n)
      toggle_last <= 1'b0;
    else
      toggle_last <= toggle_sync;
  end

  assign pulse_out = toggle_sync ^ toggle_last;

endmodule

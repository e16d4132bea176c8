`timescale 1ns / 1ps

// reference watchdog, on the falling feedback edge
// The Gray count moves on the rising reference edge, so when locked the falling
// feedback edge samples it half a period away from its transitions. The
// synchronizer's second stage takes the rising edge, so that a loss is flagged
// three feedback periods after the first sample that missed an edge. That holds
// the flag within four reference periods down to a feedback clock of 100 MHz,
// which covers the whole band during the search.
module ref_watchdog (
  input  logic       fb_clk,
  input  logic       rst_n,         // fb domain reset, released on the falling edge
  input  logic       sample_rst_n,  // oscillator reset before its synchronizer
  input  logic [1:0] gray,
  input  logic       ref_alive,
  output logic       lost,
  output logic       present
);

  logic [1:0] gray_sync;
  logic [1:0] gray_last;
  logic       alive_sync;
  logic       primed;
  logic [1:0] misses;

  // sampling stages
  // These take the unsynchronized reset, so that they sample from the first
  // falling edge and a reference that never arrives is flagged within four
  // periods of the oscillator starting. Their reset is only released while the
  // oscillator is off, and only the first stage of each could then see a
  // changing input, which is what a synchronizer's first stage is for.
  sync_2ff #(.WIDTH(2), .FALLING(1'b1), .HALF_CYCLE(1'b1)) sync_gray_to_fb (
    .clk   (fb_clk),
    .rst_n (sample_rst_n),
    .d     (gray),
    .q     (gray_sync)
  );

  sync_2ff #(.FALLING(1'b1)) sync_alive_to_fb (
    .clk   (fb_clk),
    .rst_n (sample_rst_n),
    .d     (ref_alive),
    .q     (alive_sync)
  );

  // previous synchronized count, on the synchronizer's output edge
  always_ff @(posedge fb_clk or negedge sample_rst_n) begin
    if (!sample_rst_n)
      gray_last <= 2'b00;
    else
      gray_last <= gray_sync;
  end

  // two falling edges without a change
  // The first edge after reset compares against a reset value and only arms the
  // watchdog, unless the reference domain has not seen the enable.
  always_ff @(negedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      primed <= 1'b0;
      misses <= 2'd0;
      lost   <= 1'b0;
    end else if (!primed) begin
      primed <= 1'b1;
      if (!alive_sync) begin
        misses <= 2'd2;
        lost   <= 1'b1;
      end
    end else if (gray_sync != gray_last) begin
      misses <= 2'd0;
      lost   <= 1'b0;
    end else if (misses != 2'd2) begin
      misses <= misses + 2'd1;
      lost   <= misses == 2'd1;
    end
  end

  assign present = primed && !lost;

endmodule

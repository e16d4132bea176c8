`timescale 1ns / 1ps

// snapshot of a value in the data domain, taken on request from the request domain
// The data side writes its hold register and toggles the acknowledge on the same
// edge. The request side reads the hold register two flops after the toggle, when
// it has long been stable.
module sync_handshake #(
  parameter int WIDTH = 8
) (
  input  logic             req_clk,
  input  logic             req_rst_n,
  input  logic             request,
  output logic             busy,
  output logic             done,
  output logic [WIDTH-1:0] data_out,

  input  logic             data_clk,
  input  logic             data_rst_n,
  input  logic [WIDTH-1:0] data_in
);

  logic             req_toggle;
  logic             req_sync;
  logic             ack_toggle;
  logic             ack_sync;
  logic             ack_last;
  logic [WIDTH-1:0] hold;

  // request side
  assign busy = req_toggle != ack_last;
  assign done = ack_sync != ack_last;

  always_ff @(posedge req_clk or negedge req_rst_n) begin
    if (!req_rst_n) begin
      req_toggle <= 1'b0;
      ack_last   <= 1'b0;
      data_out   <= '0;
    end else begin
      ack_last <= ack_sync;
      if (done)
        data_out <= hold;
      if (request && !busy)
        req_toggle <= !req_toggle;
    end
  end

  sync_2ff sync_ack (
    .clk   (req_clk),
    .rst_n (req_rst_n),
    .d     (ack_toggle),
    .q     (ack_sync)
  );

  // data side
  sync_2ff sync_req (
    .clk   (data_clk),
    .rst_n (data_rst_n),
    .d     (req_toggle),
    .q     (req_sync)
  );

  always_ff @(posedge data_clk or negedge data_rst_n) begin
    if (!data_rst_n) begin
      ack_toggle <= 1'b0;
      hold       <= '0;
    end else if (req_sync != ack_toggle) begin
      ack_toggle <= req_sync;
      hold       <= data_in;
    end
  end

endmodule

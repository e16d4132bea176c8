`timescale 1ns / 1ps

// The cycle file holds one hex digit a cycle, the decision in bit 0 and the feedback edges of
// the period in bits 2:1. A history of lock (alternating decisions, one edge a cycle) comes
// first, and its length sets the phase of the 64-cycle windows against the run.
module supply_lock_tb;

  localparam int MAX_CYCLES = 4096;
  localparam int HISTORY    = 160;  // lock is declared 130 cycles after enable

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;  // each replay drives it low, an edge the reset needs
  logic       early = 1'b0;
  logic       count_request;
  logic       count_busy = 1'b0;
  logic       count_done = 1'b0;
  logic [7:0] count_value = '0;
  logic       locked;

  lock_detect detector (
    .clk             (clk),
    .rst_n           (rst_n),
    .enable          (1'b1),
    .early           (early),
    .sum_limit       (6'd16),
    .run_limit       (5'd17),
    .count_tolerance (2'd1),
    .count_request   (count_request),
    .count_busy      (count_busy),
    .count_done      (count_done),
    .count_value     (count_value),
    .locked          (locked)
  );

  logic [3:0] cycles [MAX_CYCLES];
  int         count;
  string      path;
  logic [7:0] edges;
  int         pending;
  logic [7:0] requested;

  // one reference cycle: decision and feedback edges of the period, then the clock edge
  // The handshake samples the request at the edge, as the detector samples busy and done,
  // and answers two edges later with the count at the request.
  task automatic step(input logic decision, input logic [1:0] fb_edges);
    logic request;
    early = decision;
    edges = edges + 8'(fb_edges);
    #4;
    request = count_request;
    clk = 1'b1;
    #0.1;
    count_done = 1'b0;
    if (pending == 1) begin
      count_value = requested;
      count_done  = 1'b1;
    end
    if (pending > 0) pending = pending - 1;
    if (request && pending == 0) begin
      requested = edges;
      pending   = 2;
    end
    count_busy = pending > 0;
    #3.9;
    clk = 1'b0;
  endtask

  initial begin
    string flags;
    if (!$value$plusargs("cycles=%s", path)) begin
      $display("error: no +cycles=FILE");
      $finish;
    end
    if (!$value$plusargs("count=%d", count) || count < 1 || count > MAX_CYCLES) begin
      $display("error: +count=N from 1 to %0d needed", MAX_CYCLES);
      $finish;
    end
    $readmemh(path, cycles, 0, count - 1);
    for (int k = 0; k < count; k++)
      if ($isunknown(cycles[k]) || cycles[k] > 4'd7) begin
        $display("error: cycle %0d of %s unreadable", k, path);
        $finish;
      end

    for (int phase = 0; phase < 64; phase++) begin
      rst_n = 1'b0;
      edges = '0;
      pending = 0;
      count_done = 1'b0;
      count_busy = 1'b0;
      count_value = '0;
      #8;
      rst_n = 1'b1;
      #8;
      for (int k = 0; k < HISTORY + phase; k++)
        step(1'(k % 2), 2'd1);
      if (locked !== 1'b1) begin
        $display("error: no lock after the history of phase %0d", phase);
        $finish;
      end
      flags = "";
      for (int k = 0; k < count; k++) begin
        step(cycles[k][0], cycles[k][2:1]);
        flags = {flags, locked ? "1" : "0"};
      end
      $display("phase %0d %s", phase, flags);
    end
    $display("done %0d", count);
    $finish;
  end

endmodule

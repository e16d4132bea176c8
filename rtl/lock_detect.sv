`timescale 1ns / 1ps

// lock detector over pairs of 64-cycle windows
// Lock is declared on the limits as given and, once declared, held while each window stays
// within twice them: a supply step in lock moves the edge 20 to 40 ps and runs the decisions
// one way for up to 20 cycles, which is no loss, while a loop that has really lost lock runs
// them one way for hundreds of cycles or slips the feedback count.
module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       early,
  input  logic [5:0] sum_limit,
  input  logic [4:0] run_limit,
  input  logic [1:0] count_tolerance,

  // feedback edge count through the handshake
  output logic       count_request,
  input  logic       count_busy,
  input  logic       count_done,
  input  logic [7:0] count_value,

  output logic       locked
);

  logic              active;
  logic [5:0]        cycle;
  logic signed [7:0] sum;
  logic [5:0]        run;
  logic              run_failed;
  logic              early_last;
  logic [1:0]        window_ok;
  logic [7:0]        snapshot [2];
  logic [1:0]        snapshots;

  // window result
  logic signed [7:0] sum_next;
  logic [5:0]        run_next;
  logic              run_failed_next;
  logic              window_good;
  logic [5:0]        run_bound;
  logic [6:0]        sum_bound;

  // the bounds follow the registered lock state alone, so early's path is unchanged
  assign run_bound = locked ? {run_limit, 1'b0} : {1'b0, run_limit};
  assign sum_bound = locked ? {sum_limit, 1'b0} : {1'b0, sum_limit};

  assign sum_next        = early ? sum + 8'sd1 : sum - 8'sd1;
  assign run_next        = (early != early_last || cycle == 6'd0 && !active) ? 6'd1
                         : (run == 6'd63) ? run : run + 6'd1;
  assign run_failed_next = run_failed || run_next >= run_bound;
  assign window_good     = !run_failed_next
                        && $signed({sum_next[7], sum_next}) <= $signed({2'b00, sum_bound})
                        && $signed({sum_next[7], sum_next}) >= -$signed({2'b00, sum_bound});

  // feedback count over the last two windows
  logic [7:0] edges;
  logic       count_good;

  assign edges      = count_value - snapshot[1];
  assign count_good = edges >= 8'd128 - {6'd0, count_tolerance}
                   && edges <= 8'd128 + {6'd0, count_tolerance};

  assign count_request = enable && (!active || cycle == 6'd63);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active     <= 1'b0;
      cycle      <= '0;
      sum        <= '0;
      run        <= '0;
      run_failed <= 1'b0;
      early_last <= 1'b0;
      window_ok  <= '0;
      snapshot[0] <= '0;
      snapshot[1] <= '0;
      snapshots  <= '0;
      locked     <= 1'b0;
    end else if (!enable) begin
      active     <= 1'b0;
      cycle      <= '0;
      sum        <= '0;
      run        <= '0;
      run_failed <= 1'b0;
      window_ok  <= '0;
      snapshots  <= '0;
      locked     <= 1'b0;
    end else begin
      active     <= 1'b1;
      early_last <= early;
      run        <= run_next;

      // window bookkeeping
      if (!active) begin
        cycle      <= 6'd1;
        sum        <= early ? 8'sd1 : -8'sd1;
        run_failed <= 1'b0;
      end else if (cycle == 6'd63) begin
        cycle      <= 6'd0;
        sum        <= '0;
        run_failed <= 1'b0;
        window_ok  <= {window_ok[0], window_good};
      end else begin
        cycle      <= cycle + 6'd1;
        sum        <= sum_next;
        run_failed <= run_failed_next;
      end

      // A snapshot still in flight at a window's end means the feedback clock
      // has stopped, so the count restarts.
      if (count_request && count_busy) begin
        snapshots <= '0;
        locked    <= 1'b0;
      end else if (count_done) begin
        snapshot[0] <= count_value;
        snapshot[1] <= snapshot[0];
        if (snapshots != 2'd2)
          snapshots <= snapshots + 2'd1;
        else
          locked <= window_ok == 2'b11 && count_good;
      end
    end
  end

endmodule

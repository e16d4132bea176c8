`timescale 1ns / 1ps

// lock detector over pairs of 64-cycle windows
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
  logic [4:0]        run;
  logic              run_failed;
  logic              early_last;
  logic [1:0]        window_ok;
  logic [7:0]        snapshot [2];
  logic [1:0]        snapshots;

  // window result
  logic signed [7:0] sum_next;
  logic [4:0]        run_next;
  logic              run_failed_next;
  logic              window_good;

  assign sum_next        = early ? sum + 8'sd1 : sum - 8'sd1;
  assign run_next        = (early != early_last || cycle == 6'd0 && !active) ? 5'd1
                         : (run == 5'd31) ? run : run + 5'd1;
  assign run_failed_next = run_failed || run_next >= run_limit;
  assign window_good     = !run_failed_next
                        && sum_next <= $signed({2'b00, sum_limit})
                        && sum_next >= -$signed({2'b00, sum_limit});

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

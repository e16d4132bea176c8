`timescale 1ns / 1ps

module loop_filter #(
  parameter int REVERSALS = 4,
  // tracking gear: a run of equal decisions longer than RUN_FREE doubles the integral step
  // each cycle, from 1/16 of a code up to 2^STEP_MAX sixteenths, and the reversal that ends
  // the run takes back UNDO_EIGHTHS eighths of what the run added beyond 1/16 a cycle
  parameter int RUN_FREE = 9,
  parameter int STEP_MAX = 4,
  parameter int UNDO_EIGHTHS = 5
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       start,
  input  logic       start_tracking,
  input  logic [6:0] preset,
  input  logic [3:0] kick,
  output logic [6:0] fine,
  output logic       tracking,
  output logic       acquiring,
  output logic       at_rail,
  output logic       rail_high,
  output logic [5:0] rail_cycles
);

  localparam logic [10:0] ACC_RESET = 11'(64 * 16);
  localparam logic [10:0] ACC_MAX   = 11'(127 * 16);

  logic [10:0] acc;  // fine code with four fractional bits
  logic [5:0]  cycle;
  logic [3:0]  kick_start;
  logic [11:0] sum;
  logic        early_last;
  logic [3:0]  reversals;
  logic        stepping;
  logic [3:0]  run;         // tracking: equal decisions in a row, saturating
  logic [2:0]  level;       // tracking: log2 of the integral step in sixteenths
  logic [9:0]  boost;       // tracking: sixteenths added beyond the base step in this run
  logic [9:0]  undo;
  logic [3:0]  run_for [2];
  logic [2:0]  level_for [2];
  logic [9:0]  boost_for [2];

  function automatic logic [6:0] rounded(input logic [10:0] value);
    return 7'((value + 11'd8) >> 4);
  endfunction

  // next values for either decision
  // early comes from the retiming flop on the falling reference edge, so it
  // only selects between results worked out for both of its values.
  logic [3:0]  kick_now;
  logic [10:0] acc_next_for [2];
  logic [6:0]  fine_kicked_for [2];
  logic [6:0]  fine_rounded_for [2];
  logic [11:0] sum_total_for [2];
  logic [6:0]  fine_mean_for [2];
  logic [10:0] acc_mean_for [2];

  assign kick_now = kick_start >> cycle[5:4];

  // run state after the last update
  // Both decisions' next states are registered and the last decision picks one, so that
  // early still selects only the accumulator and the code.
  assign run   = run_for[early_last];
  assign level = level_for[early_last];
  assign boost = boost_for[early_last];

  // The share of the run's boost taken back at a reversal. The phase crosses balance again
  // only once the integral has overshot the frequency it had to reach, by about half of
  // what a run of doubling steps added, and more for a short one.
  assign undo = 10'(({4'b0, boost} * 14'(UNDO_EIGHTHS)) >> 3);

  logic [3:0]  run_next_for [2];
  logic [2:0]  level_next_for [2];
  logic [9:0]  boost_next_for [2];

  for (genvar decision = 0; decision < 2; decision++) begin : g_decision
    logic signed [12:0] acc_step;
    logic signed [12:0] acc_sum;
    logic               same;
    logic [3:0]         run_next;
    logic [2:0]         level_next;
    logic [6:0]         track_step;
    logic signed [12:0] track_undo;
    logic [10:0]        boost_sum;
    logic [10:0]        acc_next;
    logic [6:0]         acc_code;
    logic signed [8:0]  kicked;
    logic [11:0]        sum_total;
    logic [10:0]        acc_mean;

    // tracking gear: the step grows along a run, and a reversal takes back part of its boost
    assign same       = (decision != 0) == early_last;
    assign run_next   = !same ? 4'd1 : (run == 4'd15) ? run : run + 4'd1;
    assign level_next = (!same || run < 4'(RUN_FREE)) ? 3'd0
                      : (level == 3'(STEP_MAX)) ? level : level + 3'd1;
    assign track_step = 7'd1 << level_next;
    assign track_undo = same ? 13'sd0 : early_last ? -$signed({3'b000, undo}) : $signed({3'b000, undo});
    assign boost_sum  = same ? {1'b0, boost} + {4'b0, track_step} - 11'd1 : 11'd0;

    assign run_next_for[decision]   = run_next;
    assign level_next_for[decision] = level_next;
    assign boost_next_for[decision] = boost_sum[10] ? 10'h3ff : boost_sum[9:0];

    // accumulator step and clamp
    assign acc_step = acquiring ? (decision ? 13'sd16 : -13'sd16)
                                : (decision ? $signed({6'b0, track_step}) : -$signed({6'b0, track_step}))
                                  + track_undo;
    assign acc_sum  = $signed({2'b00, acc}) + acc_step;
    assign acc_next = (acc_sum < 0) ? '0
                    : (acc_sum > $signed({2'b00, ACC_MAX})) ? ACC_MAX
                    : acc_sum[10:0];

    // acquisition code with the kick
    assign acc_code = acc_next[10:4];
    assign kicked   = decision ? $signed({2'b00, acc_code}) + $signed({5'b0, kick_now})
                               : $signed({2'b00, acc_code}) - $signed({5'b0, kick_now});

    // mean of the last 32 accumulator values, in sixteenths
    // The gear always lasts 64 updates, so the window is updates 33 to 64 and
    // a running sum replaces a history buffer.
    assign sum_total = sum + {5'b0, acc_code};
    assign acc_mean  = 11'((sum_total + 12'd1) >> 1);

    assign acc_next_for[decision]     = acc_next;
    assign fine_kicked_for[decision]  = (kicked < 0) ? '0
                                      : (kicked > 9'sd127) ? 7'd127
                                      : kicked[6:0];
    assign fine_rounded_for[decision] = rounded(acc_next);
    assign sum_total_for[decision]    = sum_total;
    assign acc_mean_for[decision]     = acc_mean;
    assign fine_mean_for[decision]    = rounded(acc_mean);
  end

  logic [10:0] acc_next;
  logic [6:0]  fine_kicked;
  logic [6:0]  fine_rounded;
  logic [11:0] sum_total;
  logic [10:0] acc_mean;
  logic [6:0]  fine_mean;

  assign acc_next     = acc_next_for[early];
  assign fine_kicked  = fine_kicked_for[early];
  assign fine_rounded = fine_rounded_for[early];
  assign sum_total    = sum_total_for[early];
  assign acc_mean     = acc_mean_for[early];
  assign fine_mean    = fine_mean_for[early];

  // The kick stays full until the decision has reversed REVERSALS times, and
  // only then steps down. A start far off winds the integral up, and the full
  // kick is what damps the orbits around the lock point that follow.
  assign stepping = (reversals >= 4'(REVERSALS));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc        <= ACC_RESET;
      fine       <= 7'd64;
      acquiring  <= 1'b0;
      tracking   <= 1'b0;
      cycle      <= '0;
      kick_start <= '0;
      sum        <= '0;
      early_last <= 1'b0;
      reversals  <= '0;
      run_for[0]   <= '0;
      run_for[1]   <= '0;
      level_for[0] <= '0;
      level_for[1] <= '0;
      boost_for[0] <= '0;
      boost_for[1] <= '0;
    end else if (start || start_tracking) begin
      acc        <= {preset, 4'b0};
      fine       <= preset;
      acquiring  <= start;
      tracking   <= !start;
      cycle      <= '0;
      kick_start <= kick;
      sum        <= '0;
      early_last <= early;
      reversals  <= '0;
      run_for[0]   <= '0;
      run_for[1]   <= '0;
      level_for[0] <= '0;
      level_for[1] <= '0;
      boost_for[0] <= '0;
      boost_for[1] <= '0;
    end else if (acquiring) begin
      early_last <= early;
      if (!stepping && early != early_last)
        reversals <= reversals + 4'd1;
      if (stepping)
        cycle <= cycle + 6'd1;
      if (cycle[5])
        sum <= sum_total;
      if (cycle == 6'd63) begin
        acc       <= acc_mean;
        fine      <= fine_mean;
        acquiring <= 1'b0;
        tracking  <= 1'b1;
      end else begin
        acc  <= acc_next;
        fine <= fine_kicked;
      end
    end else if (tracking) begin
      acc        <= acc_next;
      fine       <= fine_rounded;
      early_last <= early;
      run_for[0]   <= run_next_for[0];
      run_for[1]   <= run_next_for[1];
      level_for[0] <= level_next_for[0];
      level_for[1] <= level_next_for[1];
      boost_for[0] <= boost_next_for[0];
      boost_for[1] <= boost_next_for[1];
    end
  end

  // rail flags and completed cycles at the rail
  assign at_rail   = (acc == '0) || (acc == ACC_MAX);
  assign rail_high = (acc == ACC_MAX);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rail_cycles <= '0;
    else if (start || start_tracking || !at_rail || !(acquiring || tracking))
      rail_cycles <= '0;
    else if (rail_cycles != 6'd63)
      rail_cycles <= rail_cycles + 6'd1;
  end

endmodule

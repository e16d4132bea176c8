`timescale 1ns / 1ps

// lock_detect alone: lock declared on the given limits, held while each window stays
// within twice them, and lost beyond that
module lock_detect_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic       early = 1'b0;
  logic       count_request, count_done = 1'b0;
  logic [7:0] count_value = '0;
  logic       locked;

  int passed = 0;
  int failed = 0;

  always #4 clk = !clk;

  lock_detect dut (
    .clk             (clk),
    .rst_n           (rst_n),
    .enable          (enable),
    .early           (early),
    .sum_limit       (6'd16),
    .run_limit       (5'd17),
    .count_tolerance (2'd1),
    .count_request   (count_request),
    .count_busy      (1'b0),
    .count_done      (count_done),
    .count_value     (count_value),
    .locked          (locked)
  );

  // the feedback count answers each request a cycle later, 64 edges a window
  always @(posedge clk) begin
    count_done <= count_request;
    if (count_request)
      count_value <= count_value + 8'd64;
  end

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endtask

  // one window of decisions: a run of `run` early decisions, then a pattern of `ones` early
  // and `zeros` late decisions repeated, whose window sum is biased when they differ
  bit dropped;
  always @(negedge locked) dropped = 1'b1;

  task automatic window(input int run, input int ones = 2, input int zeros = 2);
    for (int n = 0; n < 64; n++) begin
      @(negedge clk);
      early = n < run || (n - run) % (ones + zeros) < ones;
    end
  endtask

  task automatic settle_locked();
    enable = 1'b0;
    @(negedge clk);
    enable = 1'b1;
    repeat (4) window(0);
    dropped = 1'b0;
  endtask

  initial begin
    #20 rst_n = 1'b1;

    settle_locked();
    check(locked, "limit cycle of runs of two: locked after four windows");

    // runs and sums between the limits and twice them, while locked
    window(24);
    repeat (3) window(0);
    check(locked && !dropped, "a run of 24 while locked holds lock (twice the limit of 17)");
    window(0, 4, 2);
    repeat (3) window(0);
    check(locked && !dropped, "a window sum of about 21 in runs of 4 while locked holds lock (twice the limit of 16)");

    // beyond twice the limits
    window(40);
    repeat (2) window(0);
    check(dropped, "a run of 40 while locked drops lock");
    repeat (3) window(0);
    check(locked, "and lock returns on the limit cycle");
    dropped = 1'b0;
    window(0, 5, 1);
    repeat (2) window(0);
    check(dropped, "a window sum of about 42 in runs of 5 while locked drops lock");

    // not locked: the limits as given
    enable = 1'b0;
    @(negedge clk);
    enable = 1'b1;
    repeat (6) window(20);
    check(!locked, "a run of 20 in every window: lock never declared");
    enable = 1'b0;
    @(negedge clk);
    enable = 1'b1;
    repeat (6) window(0, 4, 2);
    check(!locked, "a window sum of about 21 in runs of 4 in every window: lock never declared");

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed > 0);
  end

endmodule

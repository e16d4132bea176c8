`timescale 1ns / 1fs

module band_search_tb;

  localparam real   REF_NS    = 8.0;
  localparam real   PCLK_NS   = 20.0;
  localparam real   TARGET    = 4000.0;
  localparam int    REALIGN   = 4;
  localparam int    FAIL      = 8;

  logic        ref_clk = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        en, hold, cnt_en, cnt_clr;
  logic [5:0]  coarse;
  logic [6:0]  fine;
  logic [1:0]  postdiv_sel;
  logic        locked, ref_lost, cal_fail, calibrated;
  logic        fb_clk, early;
  logic [3:0]  cnt_q;

  always #(REF_NS / 2) ref_clk = !ref_clk;
  always #(PCLK_NS / 2) pclk = !pclk;

  hohlok_logic dut (.*);

  analog_stub analog (
    .ref_clk (ref_clk),
    .en      (en),
    .hold    (hold),
    .cnt_en  (cnt_en),
    .cnt_clr (cnt_clr),
    .coarse  (coarse),
    .fine    (fine),
    .fb_clk  (fb_clk),
    .cnt_q   (cnt_q),
    .early   (early)
  );

  `include "apb_tasks.svh"

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endtask

  // every window's count against an independent tally of 2 GHz edges
  localparam int SEARCH = 3;
  localparam int DECIDE = 4;

  longint edges_open;
  longint edges_tally;
  int     window_misses;
  int     windows_seen;
  int     last_trial;

  always @(posedge cnt_en) if (dut.control.state == SEARCH) begin
    edges_open = analog.edges;
    last_trial = coarse;
  end

  always @(negedge cnt_en) if (dut.control.state == SEARCH)
    edges_tally = analog.edges - edges_open;

  always @(posedge ref_clk) begin
    if (dut.control.state == SEARCH && dut.search.phase == DECIDE) begin
      windows_seen++;
      if (dut.search_count > edges_tally + 1 || dut.search_count + 1 < edges_tally) begin
        window_misses++;
        $display("  window %0d: count %0d, 2 GHz edges %0d", dut.search.step,
                 dut.search_count, edges_tally);
      end
    end
  end

  // one search from reset; result in the arguments
  task automatic search(input real f_zero, input real coarse_step, input int divider_start,
                        input real start_ns, output int final_coarse, output int final_fine,
                        output int count, output bit failed_search, output int trial);
    presetn = 1'b0;
    analog.f_zero_mhz      = f_zero;
    analog.coarse_step_mhz = coarse_step;
    analog.divider_start   = divider_start;
    analog.start_ns        = start_ns;
    window_misses = 0;
    windows_seen  = 0;
    repeat (4) @(posedge pclk);
    presetn = 1'b1;
    repeat (80) @(posedge ref_clk);

    // Every run enables on the same phase of pclk and the reference, so the
    // length of the run before it does not move the oscillator's start.
    #(2.0 * PCLK_NS * $ceil($realtime / (2.0 * PCLK_NS)) - $realtime);
    apb_write(8'h00, 32'h3);
    fork
      wait (dut.control.state == REALIGN || dut.control.state == FAIL);
      #15000;
    join_any
    disable fork;
    final_coarse  = dut.search_coarse;
    final_fine    = dut.search_fine;
    count         = dut.search_count;
    failed_search = dut.control.state == FAIL;
    trial         = last_trial;
    apb_write(8'h00, 32'h0);
  endtask

  function automatic real frequency(input real f_zero, input real coarse_step, input int c,
                                    input int f);
    return f_zero - coarse_step * c - 0.25 * f;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  initial begin
    int  c, f, n, trial;
    int  c0, f0, n0;
    bit  fail_flag;
    real f_zero;
    real error;
    real band;

    // bands across the range in half-band steps; the target band is where
    // 4.0 GHz sits with fine at 64
    for (int half = -6; half <= 132; half++) begin
      band   = half / 2.0;
      f_zero = TARGET + 16.0 + 12.0 * band;
      search(f_zero, 12.0, half % 16, 200.0 + 0.037 * half, c, f, n, fail_flag, trial);
      error = frequency(f_zero, 12.0, c, f) - TARGET;
      check(windows_seen == 6 && window_misses == 0,
            $sformatf("band %.1f: six windows, each count within one of the 2 GHz edges (%0d windows, %0d misses)",
                      band, windows_seen, window_misses));
      if (band >= -1.0 && band <= 64.0) begin
        check(!fail_flag && magnitude(error) <= 1.2,
              $sformatf("band %.1f: coarse %0d fine %0d, %.2f MHz from the target", band, c, f, error));
      end else begin
        check(fail_flag && (c == 0 || c == 63),
              $sformatf("band %.1f: cal_fail at a rail (coarse %0d, fail %0d)", band, c, fail_flag));
      end
      // the last window's count against the frequency of its trial code, 4.096 us at f/2
      check(magnitude(n - frequency(f_zero, 12.0, trial, 64) * 2.048) <= 2.5,
            $sformatf("band %.1f: last count %0d, expected %.1f", band, n,
                      frequency(f_zero, 12.0, trial, 64) * 2.048));
    end

    // the feedback divider's phase must not move the result
    // The proportional varactor follows the detector, whose decisions depend on
    // that phase, so it is held for these cases.
    analog.prop_enabled = 1'b0;
    f_zero = TARGET + 16.0 + 12.0 * 23.3;
    search(f_zero, 12.0, 0, 200.0, c0, f0, n0, fail_flag, trial);
    for (int phase = 1; phase < 16; phase++) begin
      search(f_zero, 12.0, phase, 200.0, c, f, n, fail_flag, trial);
      check(c == c0 && f == f0 && n == n0,
            $sformatf("divider phase %0d: coarse %0d fine %0d count %0d against %0d %0d %0d",
                      phase, c, f, n, c0, f0, n0));
    end

    // the 2 GHz phase moves the count by one at most
    for (int step = 1; step < 8; step++) begin
      search(f_zero, 12.0, 5, 200.0 + 0.0625 * step, c, f, n, fail_flag, trial);
      check(c == c0 && (n - n0 <= 1 && n0 - n <= 1),
            $sformatf("2 GHz phase %0d/8: coarse %0d count %0d against %0d %0d", step, c, n, c0, n0));
    end

    analog.prop_enabled = 1'b1;

    // coarse steps of 10 and 14 MHz: the correction assumes 12
    for (int k = 0; k < 2; k++) begin
      real step_mhz;
      step_mhz = k == 0 ? 10.0 : 14.0;
      f_zero = TARGET + 16.0 + step_mhz * 40.6;
      search(f_zero, step_mhz, 3, 200.0, c, f, n, fail_flag, trial);
      error = frequency(f_zero, step_mhz, c, f) - TARGET;
      check(!fail_flag && magnitude(error) <= 4.0,
            $sformatf("coarse step %.0f MHz: coarse %0d fine %0d, %.2f MHz from the target",
                      step_mhz, c, f, error));
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

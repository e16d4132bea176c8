`timescale 1ns / 1fs

module watchdog_tb;

  localparam real REF_NS  = 8.0;
  localparam real PCLK_NS = 20.0;
  localparam real START_NS = 200.0;

  logic        ref_clk = 1'b0;
  logic        fb_clk = 1'b0;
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
  logic        early = 1'b0;
  logic [3:0]  cnt_q = 4'd0;

  always #(PCLK_NS / 2) pclk = !pclk;

  hohlok_logic dut (.*);

  `include "apb_tasks.svh"

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endtask

  // reference: rising edges on the 8 ns grid, gated so it can stop high or low
  logic ref_grid = 1'b1;
  bit   ref_gate = 1'b0;

  always #(REF_NS / 2) ref_grid = !ref_grid;
  always @(ref_grid) if (ref_gate) ref_clk = ref_grid;

  // feedback: runs while en is high, START_NS after it rises, rising at the grid plus a skew
  real fb_period = REF_NS;
  real fb_skew   = 0.0;
  real first_fb_rise;

  initial begin
    real t;
    forever begin
      wait (en === 1'b1);
      #(START_NS);
      t = $ceil(($realtime - fb_skew) / fb_period) * fb_period + fb_skew;
      #(t - $realtime);
      first_fb_rise = $realtime;
      while (en === 1'b1) begin
        fb_clk = 1'b1;
        #(fb_period / 2);
        fb_clk = 1'b0;
        #(fb_period / 2);
      end
    end
  end

  real lost_rise;
  real lost_fall;
  real frozen_rise;
  real frozen_fall;
  int  lost_rises;

  always @(posedge ref_lost) begin
    lost_rise = $realtime;
    lost_rises++;
  end
  always @(negedge ref_lost) lost_fall = $realtime;
  always @(posedge dut.frozen) frozen_rise = $realtime;
  always @(negedge dut.frozen) frozen_fall = $realtime;

  task automatic restart(input bit reference);
    presetn  = 1'b0;
    ref_gate = reference;
    #(50);
    presetn = 1'b1;
    #(100);
    lost_rises = 0;
  endtask

  // feedback period and skew for the false-flag cases
  real fb_period_case [4] = '{7.09, 8.85, 8.0, 8.0};
  real fb_skew_case   [4] = '{0.0, 0.0, 3.9, -3.9};

  // feedback periods of the band search, from 4.51 to 3.33 GHz
  real stop_period_case [3] = '{7.09, 8.85, 9.6};

  real worst_flag = 0.0;
  real worst_freeze = 0.0;
  real worst_off_frequency = 0.0;

  initial begin
    real skew;
    real missing;
    real flag;
    real freeze;

    // reference stopped high and low at 16 skews of the feedback edge
    for (int level = 0; level < 2; level++) begin
      for (int k = 0; k < 16; k++) begin
        skew = -1.0 + 2.0 * k / 15.0;
        fb_skew = skew;
        restart(1'b1);
        apb_write(8'h00, 32'h1);
        #(START_NS + 2000.0);
        @(negedge ref_grid);
        @(posedge ref_clk);
        missing = $realtime + REF_NS;
        if (level == 1)
          @(negedge ref_clk);
        ref_gate = 1'b0;
        #(200.0);
        flag   = (lost_rise - missing) / REF_NS;
        freeze = (frozen_rise - missing) / REF_NS;
        if (flag > worst_flag)
          worst_flag = flag;
        if (freeze > worst_freeze)
          worst_freeze = freeze;
        check(lost_rises == 1 && flag > 0.0 && flag <= 4.0 && freeze > 0.0 && freeze <= 4.0,
              $sformatf("stopped %s, skew %+.3f ns: flagged after %.3f, frozen after %.3f periods",
                        level == 0 ? "high" : "low", skew, flag, freeze));

        // back for 64 cycles: flag drops, codes thaw
        #(2000.0);
        @(posedge ref_grid);
        #1;
        ref_gate = 1'b1;
        missing = $realtime;
        #(1000.0);
        check(!ref_lost && !dut.frozen && (lost_fall - missing) < 4 * REF_NS
              && (frozen_fall - missing) >= 64 * REF_NS && (frozen_fall - missing) <= 70 * REF_NS,
              $sformatf("returned: flag cleared after %.2f, frozen released after %.2f periods",
                        (lost_fall - missing) / REF_NS, (frozen_fall - missing) / REF_NS));
        apb_write(8'h00, 32'h0);
      end
    end

    // reference stopped with the feedback off frequency, at 16 phases across its period
    foreach (stop_period_case[i]) begin
      for (int k = 0; k < 16; k++) begin
        fb_period = stop_period_case[i];
        fb_skew   = fb_period * k / 16.0;
        restart(1'b1);
        apb_write(8'h00, 32'h1);
        #(START_NS + 2000.0);
        @(posedge ref_clk);
        missing = $realtime + REF_NS;
        ref_gate = 1'b0;
        #(200.0);
        flag = (lost_rise - missing) / REF_NS;
        if (flag > worst_off_frequency)
          worst_off_frequency = flag;
        check(lost_rises == 1 && flag > 0.0 && flag <= 4.0,
              $sformatf("feedback %.2f ns, phase %0d/16: flagged after %.3f periods",
                        fb_period, k, flag));
        apb_write(8'h00, 32'h0);
      end
    end
    fb_period = REF_NS;
    fb_skew   = 0.0;

    // no false flag with the feedback well off frequency or near the sampling edge
    foreach (fb_period_case[i]) begin
      fb_period = fb_period_case[i];
      fb_skew   = fb_skew_case[i];
      restart(1'b1);
      apb_write(8'h00, 32'h1);
      #(START_NS + 20000.0);
      check(lost_rises == 0 && !ref_lost,
            $sformatf("feedback %.2f ns, skew %+.2f ns, 20 us with the reference: %0d flags",
                      fb_period, fb_skew, lost_rises));
      apb_write(8'h00, 32'h0);
    end
    fb_period = REF_NS;
    fb_skew   = 0.0;

    // a reference that stops after its domain has left reset, before the enable
    restart(1'b1);
    #(500.0);
    ref_gate = 1'b0;
    #(500.0);
    apb_write(8'h00, 32'h3);
    #(START_NS + 500.0);
    flag = (lost_rise - first_fb_rise) / REF_NS;
    check(ref_lost && flag > 0.0 && flag <= 4.0,
          $sformatf("stopped before the enable: flagged %.3f periods after the first feedback edge",
                    flag));
    apb_write(8'h00, 32'h0);

    // a reference that never arrives, with the loop started
    restart(1'b0);
    apb_write(8'h00, 32'h3);
    missing = $realtime;
    #(START_NS + 500.0);
    flag = (lost_rise - first_fb_rise) / REF_NS;
    check(ref_lost && flag > 0.0 && flag <= 4.0,
          $sformatf("no reference: flagged %.3f periods after the first feedback edge", flag));
    wait (cal_fail === 1'b1 || $realtime - missing > 20000.0);
    check(cal_fail && $realtime - missing >= 13000.0 && $realtime - missing <= 15000.0,
          $sformatf("no reference: cal_fail %.2f us after start", ($realtime - missing) / 1000.0));
    check(ref_lost, "no reference: flag held");

    // it arrives after all: the flag drops
    ref_gate = 1'b1;
    #(1500.0);
    check(!ref_lost, "late reference: flag cleared");

    $display("ref_loss_flag_periods = %.3f", worst_flag);
    $display("ref_loss_freeze_periods = %.3f", worst_freeze);
    $display("ref_loss_flag_off_frequency_periods = %.3f", worst_off_frequency);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

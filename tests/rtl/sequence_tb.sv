`timescale 1ns / 1fs

module sequence_tb;

  localparam real PCLK_NS  = 20.0;
  localparam real TARGET   = 4000.0;
  localparam int  FAIL     = 8;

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
  logic        stub_early;
  logic [3:0]  cnt_q;

  real ref_ns = 8.0;
  always #(ref_ns / 2) ref_clk = !ref_clk;
  always #(PCLK_NS / 2) pclk = !pclk;

  // decision to the logic, optionally one reference cycle late
  bit   late_decision = 1'b0;
  logic delayed_early = 1'b0;
  always @(negedge ref_clk) delayed_early <= stub_early;
  assign early = late_decision ? delayed_early : stub_early;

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
    .early   (stub_early)
  );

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

  int lock_rises;
  always @(posedge locked) lock_rises++;

  // from reset to a start; forced codes when force_coarse is not negative
  task automatic begin_run(input real band, input int divider_start, input int force_coarse);
    apb_write(8'h00, 32'h0);
    presetn = 1'b0;
    analog.f_zero_mhz    = TARGET + 16.0 + 12.0 * band;
    analog.divider_start = divider_start;
    #(100);
    presetn = 1'b1;
    #(800);
    lock_rises = 0;
    if (force_coarse >= 0) begin
      apb_write(8'h0C, {17'd0, 7'd64, 2'd0, 6'(force_coarse)});
      apb_write(8'h00, 32'h13);
    end else begin
      apb_write(8'h00, 32'h3);
    end
  endtask

  task automatic wait_for(input real limit_ns, output real elapsed_us);
    real begin_ns;
    begin_ns = $realtime;
    wait (locked === 1'b1 || cal_fail === 1'b1 || $realtime - begin_ns > limit_ns);
    elapsed_us = ($realtime - begin_ns) / 1000.0;
  endtask

  real bands      [4] = '{0.4, 15.6, 33.5, 62.7};
  real bad_ref_ns [2] = '{10.0, 6.6667};
  real worst = 0.0;

  initial begin
    real us;

    // cold start over bands and divider phases
    foreach (bands[i]) begin
      for (int phase = 0; phase < 16; phase += 5) begin
        begin_run(bands[i], phase, -1);
        wait_for(20000.0, us);
        if (us > worst)
          worst = us;
        check(locked && !cal_fail && us <= 15.0,
              $sformatf("cold start, band %.1f, divider phase %0d: locked after %.2f us at coarse %0d fine %0d",
                        bands[i], phase, us, coarse, fine));
      end
    end

    // one extra cycle of latency on the decision
    late_decision = 1'b1;
    begin_run(27.4, 3, -1);
    wait_for(20000.0, us);
    check(locked && !cal_fail && us <= 15.0,
          $sformatf("decision one cycle late: locked after %.2f us", us));
    late_decision = 1'b0;

    // coarse forced three bands off walks and locks; six off fails on the fourth walk
    begin_run(20.0, 0, 23);
    wait_for(20000.0, us);
    check(locked && !cal_fail && coarse >= 19 && coarse <= 21,
          $sformatf("coarse forced 3 off: locked after %.2f us at coarse %0d", us, coarse));
    begin_run(20.0, 0, 14);
    wait_for(20000.0, us);
    check(cal_fail && !locked && us <= 15.0,
          $sformatf("coarse forced 6 off: cal_fail after %.2f us, coarse %0d", us, coarse));
    begin_run(20.0, 0, 40);
    wait_for(20000.0, us);
    check(cal_fail && !locked && us <= 15.0,
          $sformatf("coarse forced 20 off: cal_fail after %.2f us, coarse %0d", us, coarse));

    // references of 100 and 150 MHz cannot be reached
    foreach (bad_ref_ns[i]) begin
      ref_ns = bad_ref_ns[i];
      begin_run(31.5, 0, -1);
      wait_for(20000.0, us);
      check(cal_fail && !locked && us <= 15.0,
            $sformatf("reference period %.3f ns: cal_fail after %.2f us at coarse %0d", ref_ns, us, coarse));
      #(100000.0);
      check(cal_fail && lock_rises == 0, "  cal_fail held 100 us with no lock");
    end
    ref_ns = 8.0;

    // oscillator held 76 MHz off: no lock
    analog.held_mhz = TARGET + 76.0;
    begin_run(31.5, 0, 32);
    #(30000.0);
    check(lock_rises == 0, $sformatf("oscillator held 76 MHz off: %0d locks in 30 us", lock_rises));
    analog.held_mhz = 0.0;

    $display("lock_time_us = %.2f", worst);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

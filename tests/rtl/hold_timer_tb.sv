`timescale 1ns / 1fs

module hold_timer_tb;

  localparam real REF_NS   = 8.0;
  localparam real PCLK_NS  = 20.0;
  localparam int  WAIT     = 1;
  localparam int  REALIGN  = 4;
  localparam int  ACQUIRE  = 5;
  localparam int  TRACK    = 6;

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
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endtask

  // gated reference on an 8 ns grid
  logic ref_grid = 1'b1;
  bit   ref_gate = 1'b1;

  always #(REF_NS / 2) ref_grid = !ref_grid;
  always @(ref_grid) if (ref_gate) ref_clk = ref_grid;

  real hold_rise;
  real hold_fall;
  real lost_rise;
  real frozen_rise;
  int  holds;
  int  lost_rises;

  always @(posedge hold) begin
    hold_rise = $realtime;
    holds++;
  end
  always @(negedge hold) hold_fall = $realtime;
  always @(posedge ref_lost) begin
    lost_rise = $realtime;
    lost_rises++;
  end
  always @(posedge dut.frozen) frozen_rise = $realtime;

  // stop the reference at the next rising hold, before the edge that would release it
  bit stop_at_hold = 1'b0;
  real missing;

  always @(posedge hold) if (stop_at_hold) begin
    ref_gate = 1'b0;
    stop_at_hold = 1'b0;
    missing = $floor($realtime / REF_NS) * REF_NS + REF_NS;
  end

  task automatic wait_state(input int state, input real limit_ns);
    real begin_ns;
    begin_ns = $realtime;
    wait (dut.control.state == state || $realtime - begin_ns > limit_ns);
  endtask

  initial begin
    real         length;
    int          coarse_before;
    int          fine_before;
    logic [31:0] data;

    analog.f_zero_mhz = 4000.0 + 12.0 * 32 + 0.25 * 64 + 2.0;
    #(100);
    presetn = 1'b1;
    #(200);

    // forced codes, straight to the realignment
    apb_write(8'h0C, {17'd0, 7'd64, 2'd0, 6'd32});
    apb_write(8'h00, 32'h13);
    holds = 0;
    lost_rises = 0;
    wait_state(ACQUIRE, 2000.0);
    #(100);
    length = (hold_fall - hold_rise) / REF_NS;
    check(holds == 1 && length > 0.99 && length < 1.01 && lost_rises == 0,
          $sformatf("realignment with the reference: one hold of %.3f periods, %0d flags", length, lost_rises));

    // the loop locks on the stand-in and becomes calibrated
    wait (locked === 1'b1 || $realtime > 20000.0);
    #(100);
    check(locked && calibrated, $sformatf("locked at %.2f us", $realtime / 1000.0));
    coarse_before = coarse;
    fine_before   = fine;

    // registers in lock
    apb_read(8'h04, data);
    check(data == {20'd0, 4'd6, 3'd0, 5'b10001},
          $sformatf("STATUS in lock: %08x (locked, calibrated, tracking)", data));
    apb_read(8'h08, data);
    check(data[5:0] == coarse && data[14:8] == fine && !apb_error,
          $sformatf("CODES: %08x against coarse %0d fine %0d", data, coarse, fine));
    apb_read(8'h18, data);
    check(data == 32'h484B_0100 && !apb_error, $sformatf("ID: %08x", data));
    apb_read(8'h0C, data);
    check(data == {17'd0, 7'd64, 2'd0, 6'd32}, $sformatf("FORCE: %08x", data));
    apb_read(8'h1C, data);
    check(apb_error, "unmapped offset answers with pslverr");

    // reference lost in tracking, back after 2 us: the codes are kept and the loop realigns
    #(500);
    stop_at_hold = 1'b0;
    @(posedge ref_clk);
    ref_gate = 1'b0;
    #(2000);
    check(ref_lost && dut.frozen && coarse == coarse_before && (fine - fine_before <= 1 && fine_before - fine <= 1),
          $sformatf("holdover: codes %0d %0d against %0d %0d", coarse, fine, coarse_before, fine_before));

    apb_read(8'h04, data);
    check(data[2:0] == 3'b110, $sformatf("STATUS in holdover: %08x (ref_lost and lock_lost set)", data));
    apb_write(8'h04, 32'h6);
    apb_read(8'h04, data);
    check(data[2:0] == 3'b100, $sformatf("STATUS cleared in holdover: %08x (ref_lost sets again)", data));

    // the reference comes back and is lost again within the realignment's hold
    holds = 0;
    lost_rises = 0;
    stop_at_hold = 1'b1;
    @(posedge ref_grid);
    #1;
    ref_gate = 1'b1;
    wait (ref_gate == 1'b0 || $realtime > 40000.0);
    #(500);
    length = (hold_fall - hold_rise) / REF_NS;
    check(holds == 1 && length > 2.0 && length <= 3.5,
          $sformatf("reference lost in the hold: hold released after %.3f periods", length));
    check(lost_rises >= 1 && (lost_rise - missing) / REF_NS <= 4.0 && (frozen_rise - missing) / REF_NS <= 4.0,
          $sformatf("reference lost in the hold: flagged after %.3f, frozen after %.3f periods",
                    (lost_rise - missing) / REF_NS, (frozen_rise - missing) / REF_NS));
    check(!hold && ref_lost, "reference lost in the hold: feedback runs, flag held");

    // back for good: the calibrated loop keeps its codes, realigns and locks again
    #(2000);
    holds = 0;
    @(posedge ref_grid);
    #1;
    ref_gate = 1'b1;
    wait_state(ACQUIRE, 3000.0);
    #(100);
    length = (hold_fall - hold_rise) / REF_NS;
    check(holds == 1 && length > 0.99 && length < 1.01 && coarse == coarse_before,
          $sformatf("resumed: one hold of %.3f periods, coarse %0d", length, coarse));
    wait (locked === 1'b1 || $realtime > 80000.0);
    check(locked, $sformatf("locked again at %.2f us", $realtime / 1000.0));
    #(200);
    apb_write(8'h04, 32'h6);
    apb_read(8'h04, data);
    check(data[2:0] == 3'b001, $sformatf("STATUS cleared in lock: %08x", data));

    // a loop that never locked restarts from the beginning
    apb_write(8'h00, 32'h0);
    analog.f_zero_mhz = 4000.0 + 12.0 * 32 + 0.25 * 64 + 60.0;
    apb_write(8'h00, 32'h13);
    wait_state(ACQUIRE, 2000.0);
    #(200);
    @(posedge ref_clk);
    ref_gate = 1'b0;
    #(1000);
    holds = 0;
    @(posedge ref_grid);
    #1;
    ref_gate = 1'b1;
    wait_state(WAIT, 2000.0);
    check(dut.control.state == WAIT && !calibrated, "uncalibrated loop restarts from the wait");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule

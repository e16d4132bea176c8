`timescale 1ps / 1fs

// Cold start of the model with the whole logic: enable and start in one register
// write, then band search, realignment, acquisition, gear shift and lock. The
// reference phase, the divider state and the oscillator's band offset come from
// plusargs, one set a seed.
module tb_cold;

  localparam real PERIOD_PS = 8000.0;
  localparam real PCLK_PS = 10000.0;
  localparam real HELD_PS = 2.0e6;

  `include "system.svh"

  int    fd = 0;
  real   ref_phase_s = 0.0;
  real   limit_s = 30e-6;
  real   start_s = -1.0;
  bit    searched = 1'b0;
  string out = "events.txt";

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  always #(PCLK_PS / 2.0) pclk = !pclk;

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel <= 1'b1;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    while (!pready)
      @(posedge pclk);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  // reference from 50 ns plus the seed's phase on, for the whole run; the phase is read
  // here, since the block that reads the other plusargs may run after this one reaches its
  // delay, which then took a phase of 0 for every seed
  initial begin
    wait (analog.params.ready);
    void'($value$plusargs("ref_phase_s=%f", ref_phase_s));
    #(ref_phase_s * 1e12 + 50000.0);
    $fwrite(fd, "reference %.15e 0\n", now_s());
    forever begin
      ref_in = 1'b1;
      #(PERIOD_PS / 2.0);
      ref_in = 1'b0;
      #(PERIOD_PS / 2.0);
    end
  end

  // events
  always @(locked)
    if (fd != 0 && start_s >= 0.0)
      $fwrite(fd, "locked %.15e %0d\n", now_s(), locked === 1'b1);

  always @(cal_fail)
    if (fd != 0 && start_s >= 0.0)
      $fwrite(fd, "cal_fail %.15e %0d\n", now_s(), cal_fail === 1'b1);

  always @(posedge hold)
    if (!searched && start_s >= 0.0) begin
      searched = 1'b1;
      #(PERIOD_PS / 2.0);
      $fwrite(fd, "search_done %.15e %.6f %.6f %0d %0d\n", now_s(),
              (analog.dco.frequency(coarse, fine, 1'b0) + analog.dco.frequency(coarse, fine, 1'b1)) / 2.0,
              32.0 / (PERIOD_PS * 1e-12), coarse, fine);
    end

  // first feedback edge after each realignment, against the nearest reference edge
  always @(negedge hold)
    if (fd != 0 && start_s >= 0.0) begin
      @(posedge fb);
      #(PERIOD_PS / 2.0);
      $fwrite(fd, "realign %.15e %.6e\n", now_s(),
              fb_rise_s - ref_rise_s > PERIOD_PS * 0.5e-12 ? fb_rise_s - ref_rise_s - PERIOD_PS * 1e-12
                                                          : fb_rise_s - ref_rise_s);
    end

  initial begin
    real  locked_at;
    void'($value$plusargs("ref_phase_s=%f", ref_phase_s));
    void'($value$plusargs("limit_s=%f", limit_s));
    void'($value$plusargs("out=%s", out));
    fd = $fopen(out, "w");
    if (fd == 0)
      $fatal(1, "tb_cold: cannot write %s", out);

    #1000 presetn = 1'b0;
    #20000 presetn = 1'b1;
    #20000;

    // enable and start in one write
    apb_write(8'h00, 32'h3);
    start_s = now_s();
    $fwrite(fd, "start %.15e 0\n", start_s);

    // run until lock has held for HELD_PS or the limit
    locked_at = -1.0;
    while (now_s() < limit_s) begin
      #(PERIOD_PS);
      if (locked !== 1'b1)
        locked_at = -1.0;
      else if (locked_at < 0.0)
        locked_at = now_s();
      else if ((now_s() - locked_at) * 1e12 >= HELD_PS)
        break;
      if (cal_fail === 1'b1)
        break;
    end

    $fwrite(fd, "coarse %.15e %0d %0d\n", now_s(), coarse, fine);
    $fwrite(fd, "end %.15e %0d\n", now_s(), analog.bbpd.unsettled);
    $fclose(fd);
    fd = 0;
    if (analog.errors() != 0)
      $fatal(1, "tb_cold: %0d assertion failures in the model", analog.errors());
    $display("tb_cold: done");
    $finish;
  end

endmodule

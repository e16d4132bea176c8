`timescale 1ps / 1fs

// Supply disturbance in lock: the cold start of tb_cold with the whole logic, then the
// supply model's step, ramp or sinusoid (its own plusargs) once the loop has locked and
// shifted to the tracking gear. From log_from_s on, every reference and fb edge is logged
// with the fine code and the gear; locked and cal_fail are logged throughout.
module tb_supply;

  localparam real PERIOD_PS = 8000.0;
  localparam real PCLK_PS = 10000.0;

  `include "system.svh"

  int    fd = 0;
  real   ref_phase_s = 0.0;
  real   limit_s = 24e-6;
  real   log_from_s = 14e-6;
  real   start_s = -1.0;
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

  // reference from 50 ns plus the seed's phase on, as in tb_cold
  initial begin
    wait (analog.params.ready);
    void'($value$plusargs("ref_phase_s=%f", ref_phase_s));
    #(ref_phase_s * 1e12 + 50000.0);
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

  always @(analog.supply.change)
    if (fd != 0 && analog.supply.changes <= 1)
      $fwrite(fd, "supply %.15e %.6e\n", now_s(), analog.supply.dv);

  // edges at the detector's inputs, with the fine code and the tracking gear at the
  // reference edge
  always @(posedge ref_clk)
    if (fd != 0 && now_s() >= log_from_s)
      $fwrite(fd, "ref %.15e %0d %0d\n", now_s(), fine, logic_top.filter.tracking === 1'b1);

  always @(posedge fb)
    if (fd != 0 && now_s() >= log_from_s)
      $fwrite(fd, "fb %.15e\n", now_s());

  initial begin
    void'($value$plusargs("limit_s=%f", limit_s));
    void'($value$plusargs("log_from_s=%f", log_from_s));
    void'($value$plusargs("out=%s", out));
    fd = $fopen(out, "w");
    if (fd == 0)
      $fatal(1, "tb_supply: cannot write %s", out);

    #1000 presetn = 1'b0;
    #20000 presetn = 1'b1;
    #20000;

    // enable and start in one write
    apb_write(8'h00, 32'h3);
    start_s = now_s();
    $fwrite(fd, "start %.15e 0\n", start_s);
    #(limit_s * 1e12 - $realtime);
    $fwrite(fd, "end %.15e %0d\n", now_s(), analog.bbpd.unsettled);
    $fclose(fd);
    fd = 0;
    if (analog.errors() != 0)
      $fatal(1, "tb_supply: %0d assertion failures in the model", analog.errors());
    $display("tb_supply: done");
    $finish;
  end

endmodule

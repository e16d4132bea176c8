`timescale 1ps / 1fs

// The model around rtl/loop_filter.sv, started as the transistor loop bench starts:
// codes forced at coarse and fine 64, the first reference edge placed so that the
// feedback edge is start_error_s from it at the detector, and the filter loaded
// with the preset on that edge in the chosen gear. With +preload_s the filter is
// loaded with the preset once before as well, on a clock edge of its own at that
// time, as the ten-cycle transistor deck loads it.
module tb_loop;

  localparam real PERIOD_PS = 8000.0;
  localparam real SETTLE_PS = 24000.0;

  logic       ref_in = 1'b0;
  logic       en = 1'b0;
  logic       hold = 1'b0;
  logic       cnt_en = 1'b0;
  logic       cnt_clr = 1'b1;
  logic [5:0] coarse = 6'd32;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       start_tracking = 1'b0;
  logic [6:0] preset = 7'd64;
  logic [3:0] kick = 4'd8;
  logic       preload_clk = 1'b0;

  logic       ref_clk, fb, early, prop;
  logic [3:0] cnt_q;
  logic [6:0] fine;
  logic       tracking, acquiring, at_rail, rail_high;
  logic [5:0] rail_cycles;
  real        ref_rise_s, fb_rise_s, f_dco_hz;

  hohlok_model analog (
    .ref_in     (ref_in),
    .en         (en),
    .hold       (hold),
    .cnt_en     (cnt_en),
    .cnt_clr    (cnt_clr),
    .coarse     (coarse),
    .fine       (fine),
    .ref_clk    (ref_clk),
    .fb         (fb),
    .cnt_q      (cnt_q),
    .early      (early),
    .prop       (prop),
    .ref_rise_s (ref_rise_s),
    .fb_rise_s  (fb_rise_s),
    .f_dco_hz   (f_dco_hz)
  );

  loop_filter filter (
    .clk            (ref_clk | preload_clk),
    .rst_n          (rst_n),
    .early          (early),
    .start          (start),
    .start_tracking (start_tracking),
    .preset         (preset),
    .kick           (kick),
    .fine           (fine),
    .tracking       (tracking),
    .acquiring      (acquiring),
    .at_rail        (at_rail),
    .rail_high      (rail_high),
    .rail_cycles    (rail_cycles)
  );

  int    fd;
  int    cycles = 100;
  int    ref_edges = 0;
  real   start_error_s = -48e-12;
  real   preload_s = 0.0;
  string gear = "acquisition";
  string out = "edges.txt";

  // white timing noise of the reference's rising edges (s rms) from their ideal grid, own seed
  real    ref_jitter_s = 0.0;
  integer ref_seed = 5;

  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(ref_seed)) + 1.0) / 4294967297.0;
    u2 = $unsigned($random(ref_seed)) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // edge log: R for ref and F for fb at the detector inputs, in seconds; F also gives the
  // dividers' noise on that edge, so that the oscillator's own edge is fb less it
  always @(posedge ref_clk)
    if (fd != 0)
      $fwrite(fd, "R %.15e %0d %0d %0d %0d\n", $realtime * 1e-12, fine, early, acquiring, tracking);

  always @(posedge fb)
    if (fd != 0)
      $fwrite(fd, "F %.15e %.6e\n", $realtime * 1e-12, analog.div.rise_noise_s);

  initial begin
    int  value;
    real first_fb_s, ref_first_ps, grid_ps;

    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("start_error_s=%f", start_error_s));
    void'($value$plusargs("gear=%s", gear));
    void'($value$plusargs("out=%s", out));
    void'($value$plusargs("ref_jitter_s=%f", ref_jitter_s));
    void'($value$plusargs("ref_seed=%d", ref_seed));
    void'($value$plusargs("preload_s=%f", preload_s));
    if (ref_jitter_s < 0.0 || ref_jitter_s > 100e-12)
      $fatal(1, "tb_loop: ref_jitter_s %g outside 0 to 100 ps", ref_jitter_s);
    if ($value$plusargs("coarse=%d", value))
      coarse = 6'(value);
    if ($value$plusargs("preset=%d", value))
      preset = 7'(value);
    if (gear != "acquisition" && gear != "tracking")
      $fatal(1, "tb_loop: gear %s is neither acquisition nor tracking", gear);
    kick = gear == "acquisition" ? 4'd8 : 4'd0;

    fd = $fopen(out, "w");
    if (fd == 0)
      $fatal(1, "tb_loop: cannot write %s", out);

    #1 rst_n = 1'b0;
    #3999 rst_n = 1'b1;
    en = 1'b1;

    // preload: the start pulse spans the clock edge, as in the deck
    if (preload_s > 0.0) begin
      if (preload_s * 1e12 - 4000.0 <= $realtime ||
          preload_s * 1e12 + 4000.0 >= analog.params.dco_start_s * 1e12 + SETTLE_PS)
        $fatal(1, "tb_loop: preload at %g s is not between the reset and the first prediction",
               preload_s);
      #(preload_s * 1e12 - 4000.0 - $realtime);
      start = gear == "acquisition";
      start_tracking = gear == "tracking";
      #4000.0 preload_clk = 1'b1;
      #3000.0;
      start = 1'b0;
      start_tracking = 1'b0;
      #1000.0 preload_clk = 1'b0;
    end

    // the feedback edge after start-up and the settling time, predicted from the phase at fine 64
    #(analog.params.dco_start_s * 1e12 + SETTLE_PS - $realtime);
    if (!analog.dco.running)
      $fatal(1, "tb_loop: oscillator not running at %0t", $realtime);
    first_fb_s = analog.div.predicted();
    if (!analog.div.predicted_rising())
      first_fb_s += 16.0 / analog.dco.f_hz;
    ref_first_ps = (first_fb_s - start_error_s - analog.params.ref_delay_s) * 1e12;
    while (ref_first_ps - 4000.0 < $realtime)
      ref_first_ps += 32.0 / analog.dco.f_hz * 1e12;

    // the start pulse spans the first reference edge, as in the transistor deck
    #(ref_first_ps - 4000.0 - $realtime);
    start = gear == "acquisition";
    start_tracking = gear == "tracking";
    fork
      begin
        #(4000.0 + 3000.0);
        start = 1'b0;
        start_tracking = 1'b0;
      end
    join_none
    #4000.0;
    // the rising edges after the first on the ideal grid plus their noise, falling edges on it
    grid_ps = $realtime;
    repeat (cycles + 2) begin
      ref_in = 1'b1;
      #(grid_ps + PERIOD_PS / 2.0 - $realtime);
      ref_in = 1'b0;
      grid_ps += PERIOD_PS;
      #(grid_ps + (ref_jitter_s > 0.0 ? gauss() * ref_jitter_s * 1e12 : 0.0) - $realtime);
    end
    #1000.0;
    $fclose(fd);
    fd = 0;
    if (analog.errors() != 0)
      $fatal(1, "tb_loop: %0d assertion failures in the model", analog.errors());
    $display("unsettled_decisions = %0d", analog.bbpd.unsettled);
    $display("tb_loop: done");
    $finish;
  end

endmodule

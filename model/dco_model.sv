`timescale 1ps / 1fs

// The phase is integrated piecewise: every control change moves the base point to
// the present time and sets the new frequency, and the divider and counter models
// compute their next edges from the phase and reschedule on each retune event.
module dco_model (
  input logic       en,
  input logic [5:0] coarse,
  input logic [6:0] fine,
  input logic       prop
);

  // the code as the bank sees it, dco_code_latency_s after the logic's
  logic [6:0] fine_bank;

  real f_hz = 0.0;
  real phase_base = 0.0;
  real t_base = 0.0;
  real f0_offset_hz = 0.0;
  real f_low_hz, f_high_hz;
  bit  running = 1'b0;
  int  start_count = 0;
  int  unknown_codes = 0;
  int  range_errors = 0;
  event retune;

  integer seed = 1;

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  function automatic real frequency(input logic [5:0] c, input logic [6:0] f, input logic p);
    real share = 0.0;
    for (int k = 0; k < 6; k++)
      if (c[k])
        share += params.dco_coarse_share[k];
    for (int k = 0; k < 7; k++)
      if (f[k])
        share += params.dco_fine_share[k];
    if (p)
      share += params.dco_prop_share;
    return (params.dco_f0_hz + f0_offset_hz) / $sqrt(1.0 + share);
  endfunction

  function automatic real phase_now();
    return phase_base + f_hz * (now_s() - t_base);
  endfunction

  // time at which the phase reaches a value; valid while running
  function automatic real time_at(input real phase);
    return t_base + (phase - phase_base) / f_hz;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = $unsigned($random(seed)) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  task automatic update();
    phase_base = phase_now();
    t_base = now_s();
    if (running) begin
      // an unknown code leaves no frequency to run at, so it ends the run
      if ((^{coarse, fine_bank, prop}) === 1'bx) begin
        unknown_codes++;
        $fatal(1, "dco_model: unknown code at %0t: coarse %b fine %b prop %b", $realtime, coarse, fine_bank, prop);
      end else begin
        f_hz = frequency(coarse, fine_bank, prop);
        if (f_hz < f_low_hz * (1.0 - 1e-12) || f_hz > f_high_hz * (1.0 + 1e-12)) begin
          range_errors++;
          $error("dco_model: %g Hz outside the fitted range %g to %g Hz", f_hz, f_low_hz, f_high_hz);
        end
        // pushing by the supply's offset from nominal
        f_hz += params.dco_pushing_hz_per_v * supply.dv;
      end
    end else
      f_hz = 0.0;
    -> retune;
  endtask

  // white frequency noise: the phase walks by the period jitter times the root of the cycles
  task automatic add_noise(input real cycles);
    if (params.dco_jitter_s > 0.0 && running) begin
      phase_base = phase_now() + gauss() * params.dco_jitter_s * $sqrt(cycles) * f_hz;
      t_base = now_s();
      -> retune;
    end
  endtask

  task automatic start_after(input int count);
    #(params.dco_start_s * 1e12);
    if (count == start_count && en === 1'b1) begin
      running = 1'b1;
      update();
    end
  endtask

  initial begin
    real value;
    wait (params.ready);
    if ($value$plusargs("dco_f0_offset_hz=%f", value))
      f0_offset_hz = value;
    if ($value$plusargs("dco_phase=%f", value))
      phase_base = value;
    void'($value$plusargs("dco_seed=%d", seed));
    f_high_hz = frequency(6'd0, 7'd0, 1'b0);
    f_low_hz = frequency(6'd63, 7'd127, 1'b1);
  end

  always @(fine) begin
    wait (params.ready);
    fine_bank <= #(params.dco_code_latency_s * 1e12) fine;
  end

  always @(coarse or fine_bank or prop)
    if (params.ready)
      update();

  always @(supply.change)
    if (params.ready)
      update();

  always @(en) begin
    wait (params.ready);
    start_count++;
    if (en === 1'b1)
      fork
        start_after(start_count);
      join_none
    else begin
      if (en !== 1'b0)
        $error("dco_model: en unknown at %0t", $realtime);
      running = 1'b0;
      update();
    end
  end

endmodule

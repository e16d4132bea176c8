`timescale 1ps / 1fs

// bbpd_saff on the rising ref edge and bbpd_retime on the falling one. The latch
// samples fb at the balance point (ref plus bbpd_offset_s). Its resolution time
// grows as tau times the log of the skew and reaches the retime edge at the
// window's edge, so within the window the decision is left to chance.
module bbpd_model (
  input  logic ref_clk,
  output logic q = 1'b0,
  output logic early = 1'b0,
  output logic prop = 1'b0
);

  bit  decision = 1'b0;
  real t_ref_rise = -1.0;
  real t_ref_fall = -1.0;
  real resolve_s = 0.0;
  real half_period_s = 4e-9;
  int  decisions = 0;
  int  unsettled = 0;
  int  unknown_clocks = 0;

  integer seed = 7;

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = $unsigned($random(seed)) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // resolution time of a skew: the retime edge at the window's edge, falling by tau
  // for each factor e of skew beyond it, never below the large-skew clock-to-q
  function automatic real resolution(input real skew);
    real t;
    if (skew <= params.bbpd_window_s / 2.0 && params.bbpd_window_s > 0.0)
      return half_period_s;
    if (params.bbpd_window_s <= 0.0 || params.bbpd_tau_s <= 0.0)
      return params.bbpd_clk_q_s;
    t = half_period_s + params.bbpd_tau_s * $ln(params.bbpd_window_s / (2.0 * skew));
    return t > params.bbpd_clk_q_s ? t : params.bbpd_clk_q_s;
  endfunction

  // the retime flop's state before the first reference edge
  initial begin
    int state;
    wait (params.ready);
    void'($value$plusargs("bbpd_seed=%d", seed));
    if ($value$plusargs("prop_start=%d", state)) begin
      decision = state != 0;
      q = decision;
      early = decision;
      prop = decision;
    end
  end

  always @(posedge ref_clk) begin
    real t_sample, skew;
    if (params.ready) begin
      t_ref_rise = now_s();
      t_sample = t_ref_rise + params.bbpd_offset_s;
      if (params.bbpd_noise_s > 0.0)
        t_sample += gauss() * params.bbpd_noise_s;
      skew = div.nearest_edge(t_sample);
      decision = div.level_at(t_sample);
      resolve_s = resolution(skew);
      if (skew <= params.bbpd_window_s / 2.0 && params.bbpd_window_s > 0.0)
        decision = $random(seed) & 1;
      decisions++;
      q <= #(resolve_s * 1e12) decision;
    end
  end

  always @(negedge ref_clk) begin
    if (params.ready) begin
      t_ref_fall = now_s();
      if (t_ref_rise >= 0.0) begin
        half_period_s = t_ref_fall - t_ref_rise;
        if (resolve_s >= half_period_s) begin
          unsettled++;
          if (unsettled <= 5)
            $warning("bbpd_model: decision unsettled at the retime edge at %0t", $realtime);
        end
      end
      early <= #(params.retime_delay_s * 1e12) decision;
      prop <= #(params.retime_delay_s * 1e12) decision;
    end
  end

  always @(ref_clk)
    if (ref_clk !== 1'b0 && ref_clk !== 1'b1) begin
      unknown_clocks++;
      $error("bbpd_model: ref unknown at %0t", $realtime);
    end

endmodule

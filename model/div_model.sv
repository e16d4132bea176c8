`timescale 1ps / 1fs

// DCO to fb through cml_div2 and tspc_div16. The 2 GHz clock has its rising edges
// at even DCO phases; fb rises every 32 DCO cycles and falls halfway.
module div_model (
  input  logic hold,
  output logic fb = 1'b0
);

  localparam real TOLERANCE = 1e-5;  // cycles, about the femtosecond time step
  localparam int  HISTORY = 4;

  real next_rise = 0.0;   // divider edge targets in DCO cycles
  real next_fall = 16.0;
  bit  level = 1'b0;      // divider state after the last committed edge
  bit  frozen = 1'b0;
  bit  realign = 1'b0;
  int  rising_edges = 0;
  int  unknown_holds = 0;
  event rearm;
  event output_due;

  // white timing noise of the dividers on each rising fb edge (params.div_jitter_s rms),
  // and the part of the last rising edge's time that it gave
  integer seed = 11;
  real    rise_noise_s = 0.0;

  // committed output edges, oldest first, and the level each one leaves
  real edge_time [HISTORY];
  bit  edge_level [HISTORY];

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = $unsigned($random(seed)) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  task automatic commit(input real t_edge, input bit value);
    if (value) begin
      rise_noise_s = params.div_jitter_s > 0.0 ? gauss() * params.div_jitter_s : 0.0;
      t_edge += rise_noise_s;
    end
    for (int n = 0; n < HISTORY - 1; n++) begin
      edge_time[n] = edge_time[n + 1];
      edge_level[n] = edge_level[n + 1];
    end
    edge_time[HISTORY - 1] = t_edge;
    edge_level[HISTORY - 1] = value;
    level = value;
    -> output_due;
  endtask

  // The output edge waits in a process of its own. Verilator ran a delayed
  // nonblocking assignment here as part of the loop below, and its disable fork
  // on a retune dropped an edge already committed.
  always begin
    real wait_ps;
    @(output_due);
    wait_ps = (edge_time[HISTORY - 1] - now_s()) * 1e12;
    fb <= #(wait_ps) edge_level[HISTORY - 1];
  end

  // tank edge to fb edge, moved by the supply's offset from nominal
  function automatic real delay_s();
    return params.div_delay_s + params.div_supply_s_per_v * supply.dv;
  endfunction

  // next edge that is still to be committed, or a time far away
  function automatic bit predicted_rising();
    return next_rise < next_fall;
  endfunction

  function automatic real predicted();
    if (frozen || realign || !dco.running)
      return 1.0;
    return dco.time_at(predicted_rising() ? next_rise : next_fall) + delay_s();
  endfunction

  // fb level at time t, from the committed edges and the next one predicted
  function automatic bit level_at(input real t);
    bit value;
    value = edge_level[0] ? 1'b0 : 1'b1;
    for (int n = 0; n < HISTORY; n++)
      if (edge_time[n] <= t)
        value = edge_level[n];
    if (predicted() <= t)
      value = predicted_rising();
    return value;
  endfunction

  // $abs is Verilog-AMS, which Icarus accepts and Verilator does not
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // distance from t to the nearest fb edge
  function automatic real nearest_edge(input real t);
    real distance = 1.0;
    for (int n = 0; n < HISTORY; n++)
      if (magnitude(edge_time[n] - t) < distance)
        distance = magnitude(edge_time[n] - t);
    if (magnitude(predicted() - t) < distance)
      distance = magnitude(predicted() - t);
    return distance;
  endfunction

  initial begin
    real value;
    for (int n = 0; n < HISTORY; n++) begin
      edge_time[n] = -1.0;
      edge_level[n] = 1'b0;
    end
    wait (params.ready);
    void'($value$plusargs("div_seed=%d", seed));
    // divider state at start: the first rising edge after this many DCO cycles
    if ($value$plusargs("div_phase=%f", value)) begin
      if (value < 0.0 || value >= 32.0)
        $fatal(1, "div_model: div_phase %g outside 0 to 32 cycles", value);
      next_rise = value;
      next_fall = value + 16.0;
      if (value >= 16.0) begin
        next_fall = value - 16.0;
        level = 1'b1;
        edge_level[HISTORY - 1] = 1'b1;
        fb = 1'b1;
      end
    end
  end

  always @(hold) begin
    if (hold === 1'b1)
      frozen = 1'b1;
    else if (hold === 1'b0) begin
      if (frozen)
        realign = 1'b1;
      frozen = 1'b0;
    end else begin
      unknown_holds++;
      $error("div_model: hold unknown at %0t", $realtime);
    end
    -> rearm;
  end

  // The release restarts the divider so that its first rising edge follows div_realign_s
  // later on the 2 GHz grid, counted in DCO cycles at the present frequency.
  task automatic restart();
    real phase, cycles;
    phase = dco.phase_now();
    cycles = (params.div_realign_s - delay_s()) * dco.f_hz;
    next_rise = 2.0 * $floor((phase + cycles) / 2.0 + 0.5);
    if (next_rise <= phase)
      next_rise += 2.0;
    if (level)
      next_fall = (next_rise - 16.0 > phase) ? next_rise - 16.0 : 2.0 * $floor(phase / 2.0) + 2.0;
    else
      next_fall = next_rise + 16.0;
    realign = 1'b0;
  endtask

  always begin
    real target, wait_ps;
    if (realign && !frozen && dco.running)
      restart();
    if (frozen || realign || !dco.running)
      @(dco.retune or rearm);
    else begin
      target = next_rise < next_fall ? next_rise : next_fall;
      if (dco.phase_now() >= target - TOLERANCE) begin
        if (next_rise < next_fall) begin
          commit(dco.time_at(target) + delay_s(), 1'b1);
          next_rise += 32.0;
          rising_edges++;
          dco.add_noise(32.0);
        end else begin
          commit(dco.time_at(target) + delay_s(), 1'b0);
          next_fall += 32.0;
        end
      end else begin
        wait_ps = (dco.time_at(target) - now_s()) * 1e12;
        fork
          #(wait_ps);
          @(dco.retune);
          @(rearm);
        join_any
        disable fork;
      end
    end
  end

endmodule

`timescale 1ps / 1fs

// dv is the supply's offset from nominal, the sum of a step, a ramp and a sinusoid that
// are off unless given by plusargs. A ramp or sinusoid is held for UPDATE_PS at a time.
module supply_model;

  localparam real UPDATE_PS = 20.0;
  localparam real PI = 3.141592653589793;

  real dv = 0.0;
  real step_v = 0.0, step_s = 0.0;
  real ramp_v = 0.0, ramp_s = 0.0, ramp_len_s = 0.0;
  real sine_v = 0.0, sine_hz = 0.0, sine_s = 0.0;
  int  changes = 0;
  event change;

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  // t is taken a femtosecond late, so that the time a delay reached counts as reached
  function automatic real value_at(input real t_now);
    real value = 0.0;
    real t;
    t = t_now + 1e-15;
    if (step_v != 0.0 && t >= step_s)
      value += step_v;
    if (ramp_v != 0.0 && t >= ramp_s)
      value += (ramp_len_s <= 0.0 || t >= ramp_s + ramp_len_s) ? ramp_v
             : ramp_v * (t - ramp_s) / ramp_len_s;
    if (sine_v != 0.0 && t >= sine_s)
      value += sine_v * $sin(2.0 * PI * sine_hz * (t - sine_s));
    return value;
  endfunction

  task automatic set(input real value);
    if (value != dv) begin
      dv = value;
      changes++;
      -> change;
    end
  endtask

  initial begin
    real first, last;
    void'($value$plusargs("supply_step_v=%f", step_v));
    void'($value$plusargs("supply_step_s=%f", step_s));
    void'($value$plusargs("supply_ramp_v=%f", ramp_v));
    void'($value$plusargs("supply_ramp_s=%f", ramp_s));
    void'($value$plusargs("supply_ramp_len_s=%f", ramp_len_s));
    void'($value$plusargs("supply_sine_v=%f", sine_v));
    void'($value$plusargs("supply_sine_hz=%f", sine_hz));
    void'($value$plusargs("supply_sine_s=%f", sine_s));
    if (step_v != step_v || ramp_v != ramp_v || sine_v != sine_v || step_s < 0.0 ||
        ramp_s < 0.0 || ramp_len_s < 0.0 || sine_s < 0.0 || sine_hz < 0.0 ||
        (sine_v != 0.0 && !(sine_hz > 0.0)))
      $fatal(1, "supply_model: a step, ramp or sinusoid setting is out of range");
    if (step_v > 0.5 || step_v < -0.5 || ramp_v > 0.5 || ramp_v < -0.5 ||
        sine_v > 0.5 || sine_v < -0.5)
      $fatal(1, "supply_model: a disturbance beyond 0.5 V");

    // the step alone needs one change; a ramp or sinusoid is followed in steps
    if (step_v != 0.0 && ramp_v == 0.0 && sine_v == 0.0) begin
      #(step_s * 1e12);
      set(value_at(now_s()));
    end else if (ramp_v != 0.0 || sine_v != 0.0) begin
      first = 1.0;
      if (step_v != 0.0 && step_s < first) first = step_s;
      if (ramp_v != 0.0 && ramp_s < first) first = ramp_s;
      if (sine_v != 0.0 && sine_s < first) first = sine_s;
      last = ramp_v != 0.0 ? ramp_s + ramp_len_s : 0.0;
      if (step_v != 0.0 && step_s > last) last = step_s;
      #(first * 1e12);
      forever begin
        set(value_at(now_s()));
        if (sine_v == 0.0 && now_s() > last)
          break;
        #(UPDATE_PS);
      end
    end
  end

endmodule

`timescale 1ps / 1fs

// Fitted parameters, read from the file named by +params=PATH. Every name must
// appear once, and a line that is not `name = value` stops the run.
module model_params;

  localparam int COUNT = 30;

  real dco_f0_hz;
  real dco_coarse_share [6];
  real dco_fine_share [7];
  real dco_prop_share;
  real dco_amp_v;
  real dco_start_s;
  real dco_power_w;
  real div_delay_s;
  real div_realign_s;
  real cnt_delay_s;
  real ref_delay_s;
  real bbpd_offset_s;
  real bbpd_window_s;
  real bbpd_tau_s;
  real bbpd_clk_q_s;
  real retime_delay_s;
  real dco_pushing_hz_per_v;
  real div_supply_s_per_v;
  real dco_code_latency_s;

  // noise sources, off unless given as plusargs
  real dco_jitter_s = 0.0;
  real bbpd_noise_s = 0.0;
  real div_jitter_s = 0.0;

  bit ready = 1'b0;

  string names [COUNT];
  real   values [COUNT];
  bit    seen [COUNT];

  function automatic int index_of(input string name);
    for (int n = 0; n < COUNT; n++)
      if (names[n] == name)
        return n;
    return -1;
  endfunction

  initial begin
    string path, line, name, rest;
    real   value;
    int    fd, fields, number, k;

    names[0] = "dco_f0_hz";
    for (k = 0; k < 6; k++)
      names[1 + k] = $sformatf("dco_coarse_share_%0d", k);
    for (k = 0; k < 7; k++)
      names[7 + k] = $sformatf("dco_fine_share_%0d", k);
    names[14] = "dco_prop_share";
    names[15] = "dco_amp_v";
    names[16] = "dco_start_s";
    names[17] = "dco_power_w";
    names[18] = "div_delay_s";
    names[19] = "div_realign_s";
    names[20] = "cnt_delay_s";
    names[21] = "ref_delay_s";
    names[22] = "bbpd_offset_s";
    names[23] = "bbpd_window_s";
    names[24] = "bbpd_tau_s";
    names[25] = "bbpd_clk_q_s";
    names[26] = "retime_delay_s";
    names[27] = "dco_pushing_hz_per_v";
    names[28] = "div_supply_s_per_v";
    names[29] = "dco_code_latency_s";

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model_params: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model_params: cannot open %s", path);

    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      fields = $sscanf(line, "%s", name);
      if (fields < 1 || name.substr(0, 0) == "#")
        continue;
      fields = $sscanf(line, "%s = %f %s", name, value, rest);
      if (fields != 2)
        $fatal(1, "model_params: %s:%0d: garbled line: %s", path, number, line);
      k = index_of(name);
      if (k < 0)
        $fatal(1, "model_params: %s:%0d: unknown name %s", path, number, name);
      if (seen[k])
        $fatal(1, "model_params: %s:%0d: %s given twice", path, number, name);
      if (value != value)
        $fatal(1, "model_params: %s:%0d: %s is not a number", path, number, name);
      seen[k] = 1'b1;
      values[k] = value;
    end
    $fclose(fd);
    for (k = 0; k < COUNT; k++)
      if (!seen[k])
        $fatal(1, "model_params: %s: %s missing", path, names[k]);

    dco_f0_hz = values[0];
    for (k = 0; k < 6; k++)
      dco_coarse_share[k] = values[1 + k];
    for (k = 0; k < 7; k++)
      dco_fine_share[k] = values[7 + k];
    dco_prop_share = values[14];
    dco_amp_v      = values[15];
    dco_start_s    = values[16];
    dco_power_w    = values[17];
    div_delay_s    = values[18];
    div_realign_s  = values[19];
    cnt_delay_s    = values[20];
    ref_delay_s    = values[21];
    bbpd_offset_s  = values[22];
    bbpd_window_s  = values[23];
    bbpd_tau_s     = values[24];
    bbpd_clk_q_s   = values[25];
    retime_delay_s = values[26];
    dco_pushing_hz_per_v = values[27];
    div_supply_s_per_v = values[28];
    dco_code_latency_s = values[29];

    if ($value$plusargs("dco_jitter_s=%f", value))
      dco_jitter_s = value;
    if ($value$plusargs("bbpd_noise_s=%f", value))
      bbpd_noise_s = value;
    if ($value$plusargs("div_jitter_s=%f", value))
      div_jitter_s = value;

    // plausibility of the fitted values
    if (!(dco_f0_hz > 1e9 && dco_f0_hz < 10e9))
      $fatal(1, "model_params: dco_f0_hz %g outside 1 to 10 GHz", dco_f0_hz);
    for (k = 0; k < 6; k++)
      if (!(dco_coarse_share[k] > 0.0))
        $fatal(1, "model_params: dco_coarse_share_%0d is not positive", k);
    for (k = 0; k < 7; k++)
      if (!(dco_fine_share[k] > 0.0))
        $fatal(1, "model_params: dco_fine_share_%0d is not positive", k);
    if (!(dco_prop_share > 0.0))
      $fatal(1, "model_params: dco_prop_share is not positive");
    if (dco_start_s < 0.0 || div_delay_s < 0.0 || div_realign_s <= div_delay_s ||
        cnt_delay_s < 0.0 || ref_delay_s < 0.0 || bbpd_window_s < 0.0 || bbpd_tau_s < 0.0 ||
        bbpd_clk_q_s <= 0.0 || retime_delay_s < 0.0 || dco_jitter_s < 0.0 || bbpd_noise_s < 0.0 ||
        div_jitter_s < 0.0)
      $fatal(1, "model_params: a delay, window or noise parameter is out of range");
    // a supply sensitivity beyond these is a failed fit, not a circuit
    if (dco_pushing_hz_per_v > 1e9 || dco_pushing_hz_per_v < -1e9 ||
        div_supply_s_per_v > 1e-8 || div_supply_s_per_v < -1e-8)
      $fatal(1, "model_params: a supply sensitivity beyond 1 GHz/V or 10 ps/mV");
    // the code must reach the bank before the next reference edge
    if (dco_code_latency_s < 0.0 || dco_code_latency_s >= 4e-9)
      $fatal(1, "model_params: dco_code_latency_s %g outside 0 to 4 ns", dco_code_latency_s);
    ready = 1'b1;
  end

endmodule

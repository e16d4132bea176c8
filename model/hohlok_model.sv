`timescale 1ps / 1fs

module hohlok_model (
  input  logic       ref_in,
  input  logic       en,
  input  logic       hold,
  input  logic       cnt_en,
  input  logic       cnt_clr,
  input  logic [5:0] coarse,
  input  logic [6:0] fine,
  output logic       ref_clk,
  output logic       fb,
  output logic [3:0] cnt_q,
  output logic       early,
  output logic       prop,
  output real        ref_rise_s,
  output real        fb_rise_s,
  output real        f_dco_hz
);

  logic decision;

  model_params params ();

  supply_model supply ();

  ref_buffer_model ref_buffer (
    .ref_in  (ref_in),
    .ref_out (ref_clk)
  );

  dco_model dco (
    .en     (en),
    .coarse (coarse),
    .fine   (fine),
    .prop   (prop)
  );

  div_model div (
    .hold (hold),
    .fb   (fb)
  );

  count_model count (
    .cnt_en  (cnt_en),
    .cnt_clr (cnt_clr),
    .cnt_q   (cnt_q)
  );

  bbpd_model bbpd (
    .ref_clk (ref_clk),
    .q       (decision),
    .early   (early),
    .prop    (prop)
  );

  // probes
  initial begin
    ref_rise_s = -1.0;
    fb_rise_s = -1.0;
  end

  always @(posedge ref_clk)
    ref_rise_s = $realtime * 1e-12;

  always @(posedge fb)
    fb_rise_s = $realtime * 1e-12;

  always @(dco.retune)
    f_dco_hz = dco.f_hz;

  // assertion totals for the testbenches
  function automatic int errors();
    return dco.unknown_codes + dco.range_errors + div.unknown_holds + count.clear_errors +
           count.unknown_controls + bbpd.unknown_clocks;
  endfunction

endmodule

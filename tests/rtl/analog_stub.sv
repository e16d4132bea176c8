`timescale 1ns / 1fs

// behavioural stand-in for the oscillator, dividers and detector, for the
// logic's unit testbenches
// The frequency is linear in the codes. The testbench sets the variables
// below before it enables the oscillator.
module analog_stub (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       hold,
  input  logic       cnt_en,
  input  logic       cnt_clr,
  input  logic [5:0] coarse,
  input  logic [6:0] fine,
  output logic       fb_clk,
  output logic [3:0] cnt_q,
  output logic       early
);

  real f_zero_mhz      = 4400.0;  // coarse 0, fine 0, proportional varactor at mid
  real coarse_step_mhz = 12.0;
  real fine_step_mhz   = 0.25;
  real prop_step_mhz   = 1.0;
  real start_ns        = 200.0;   // oscillator start after en
  real fb_delay_ns     = 0.3;
  int  divider_start   = 0;       // divider state when the oscillator starts
  bit  prop_enabled    = 1'b1;
  real held_mhz        = 0.0;     // when above zero, the frequency ignores the codes

  logic       clk2 = 1'b0;        // the 2 GHz clock
  logic [3:0] divider = 4'd0;
  logic       fb_level = 1'b0;
  logic [3:0] count = 4'd0;
  logic       run = 1'b0;
  logic       decision = 1'b0;
  longint     edges = 0;          // rising edges of clk2 since the start, for the checks

  initial begin
    fb_clk = 1'b0;
    cnt_q  = 4'd0;
    early  = 1'b0;
  end

  function automatic real frequency_mhz();
    real prop;
    if (held_mhz > 0.0)
      return held_mhz;
    prop = !prop_enabled ? 0.0 : early ? -prop_step_mhz / 2.0 : prop_step_mhz / 2.0;
    return f_zero_mhz - coarse_step_mhz * coarse - fine_step_mhz * fine + prop;
  endfunction

  // oscillator, edges at absolute times so no rounding accumulates
  real next_edge;
  initial begin
    forever begin
      wait (en === 1'b1);
      #(start_ns);
      divider  = 4'(divider_start);
      fb_level = divider < 4'd8;
      next_edge = $realtime;
      while (en === 1'b1) begin
        next_edge = next_edge + 1.0e3 / frequency_mhz();
        #(next_edge - $realtime) clk2 = !clk2;
      end
      clk2 = 1'b0;
    end
  end

  // tspc_div16: hold parks it with fb high, fb falls on the 8th and rises on
  // the 16th rising edge after release
  always @(posedge clk2 or posedge hold) begin
    if (hold) begin
      divider  <= 4'd0;
      fb_level <= 1'b1;
    end else begin
      divider  <= divider + 4'd1;
      fb_level <= (divider + 4'd1) < 4'd8;
    end
  end

  always @(fb_level) fb_clk <= #(fb_delay_ns) fb_level;

  // tspc_count16: enable sampled on the falling edge, counts rising edges
  always @(negedge clk2 or posedge cnt_clr) begin
    if (cnt_clr)
      run <= 1'b0;
    else
      run <= cnt_en;
  end

  always @(posedge clk2 or posedge cnt_clr) begin
    if (cnt_clr)
      count <= 4'd0;
    else if (run)
      count <= count + 4'd1;
  end

  always @(count) cnt_q <= #0.1 count;

  always @(posedge clk2) edges <= edges + 1;

  // bbpd_saff samples fb on the rising reference edge, bbpd_retime on the falling one
  always @(posedge ref_clk) decision <= fb_clk;
  always @(negedge ref_clk) early <= decision;

endmodule

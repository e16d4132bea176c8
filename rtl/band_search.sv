`timescale 1ns / 1ps

// binary band search by frequency count
// Window k of 16 << k reference cycles gates the 2 GHz count, so the target at
// exactly 4.0 GHz is 256 << k counts. A count above the target means the
// oscillator is fast and the trial bit, which adds capacitance, is kept.
// The fifth window sets the two lowest bits by moving coarse by its rounded
// error, so the last window counts at the final code and fine is preset from a
// count. A code step of the drawn bank runs from 7 to 13 MHz, and a preset taken
// from an assumed 12 MHz step missed by up to 6 MHz.
// A check runs the last window alone at the codes given, for a loop that slips
// cycles and so cannot drive its accumulator to a rail.
module band_search #(
  parameter int COUNT_WIDTH = 15
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic                   check,
  input  logic                   abort,
  input  logic [5:0]             coarse_now,
  input  logic [6:0]             fine_now,
  input  logic [COUNT_WIDTH-1:0] count_in,
  output logic                   busy,
  output logic                   done,
  output logic                   fail,
  output logic                   beyond,
  output logic [5:0]             coarse,
  output logic [6:0]             fine,
  output logic                   cnt_en,
  output logic                   cnt_clr,
  output logic [COUNT_WIDTH-1:0] count
);

  typedef enum logic [2:0] {
    IDLE, CLEAR, COUNT, SETTLE, DECIDE, CORRECT, ALIGN
  } phase_t;

  // residual error in 1/128 fine steps
  // One count of the last window is 250/128 fine steps of 250 kHz, one of the
  // window before it twice that, and one coarse step of 12 MHz is 48 fine steps.
  localparam int                 LAST_STEP   = 5;
  localparam logic signed [24:0] LAST_SCALE  = 25'sd250;
  localparam logic signed [24:0] COARSE_STEP = 25'sd6144;
  localparam logic signed [24:0] HALF_STEP   = 25'sd3072;
  localparam logic signed [24:0] FAIL_ERROR  = 25'sd8192;  // 16 MHz

  phase_t             phase;
  logic [2:0]         step;
  logic               checking;
  logic [6:0]         fine_base;
  logic [9:0]         timer;
  logic signed [24:0] error;

  logic [COUNT_WIDTH-1:0] target;
  logic [9:0]             window;
  logic [2:0]             trial_bit;

  assign target    = COUNT_WIDTH'(256) << step;
  assign window    = 10'd16 << step;
  assign trial_bit = 3'(LAST_STEP) - step;
  assign busy      = phase != IDLE;

  // fine preset from the residual, rounded and clamped
  logic signed [24:0] fine_sum;
  logic [6:0]         fine_preset;

  assign fine_sum    = ((error + 25'sd64) >>> 7) + $signed({18'd0, fine_base});
  assign fine_preset = (fine_sum > 25'sd127) ? 7'd127
                     : (fine_sum < 25'sd0)   ? 7'd0
                     : fine_sum[6:0];

  logic at_rail;
  assign at_rail = coarse == 6'd0 || coarse == 6'd63;

  // error of the last window's count; the window before it weighs twice
  logic signed [24:0] count_error;
  assign count_error = ($signed(25'(count)) - $signed(25'(target))) * LAST_SCALE;

  // After a search, coarse moves again only for more than a whole step, since
  // the last window counted at the code the fifth one chose. A check moves it
  // by the rounded error.
  logic signed [24:0] correct_limit;
  assign correct_limit = checking ? HALF_STEP : COARSE_STEP;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      step      <= '0;
      checking  <= 1'b0;
      timer     <= '0;
      error     <= '0;
      coarse    <= 6'd32;
      fine      <= 7'd64;
      fine_base <= 7'd64;
      fail      <= 1'b0;
      beyond    <= 1'b0;
      done      <= 1'b0;
      cnt_en    <= 1'b0;
      cnt_clr   <= 1'b1;
      count     <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        phase   <= IDLE;
        cnt_en  <= 1'b0;
        cnt_clr <= 1'b1;
      end else begin
        case (phase)
          IDLE:
            if (start || check) begin
              phase     <= CLEAR;
              step      <= start ? 3'd0 : 3'(LAST_STEP);
              checking  <= !start;
              timer     <= 10'd1;
              coarse    <= start ? 6'd32 : coarse_now;
              fine_base <= start ? 7'd64 : fine_now;
              fail      <= 1'b0;
              beyond    <= 1'b0;
              cnt_en    <= 1'b0;
              cnt_clr   <= 1'b1;
            end

          // prescaler and upper bits cleared while the new code settles
          CLEAR:
            if (timer == '0) begin
              phase   <= COUNT;
              timer   <= window - 10'd1;
              cnt_clr <= 1'b0;
              cnt_en  <= 1'b1;
            end else begin
              timer <= timer - 10'd1;
            end

          // gate open for exactly one window
          COUNT:
            if (timer == '0) begin
              phase  <= SETTLE;
              timer  <= 10'd1;
              cnt_en <= 1'b0;
            end else begin
              timer <= timer - 10'd1;
            end

          // Every bit is read only after the gate has closed and the ripple
          // through the prescaler and the upper bits has settled.
          SETTLE:
            if (timer == '0) begin
              phase <= DECIDE;
              count <= count_in;
            end else begin
              timer <= timer - 10'd1;
            end

          DECIDE:
            if (step == 3'(LAST_STEP)) begin
              phase   <= CORRECT;
              error   <= count_error;
              cnt_clr <= 1'b1;
            end else if (step == 3'(LAST_STEP - 1)) begin
              phase   <= ALIGN;
              error   <= count_error <<< 1;
              cnt_clr <= 1'b1;
            end else begin
              if (count <= target)
                coarse[trial_bit] <= 1'b0;
              coarse[trial_bit - 3'd1] <= 1'b1;
              step    <= step + 3'd1;
              phase   <= CLEAR;
              timer   <= 10'd1;
              cnt_clr <= 1'b1;
            end

          // one coarse step a cycle to the code nearest the target
          ALIGN:
            if (error > HALF_STEP && coarse != 6'd63) begin
              coarse <= coarse + 6'd1;
              error  <= error - COARSE_STEP;
            end else if (error < -HALF_STEP && coarse != 6'd0) begin
              coarse <= coarse - 6'd1;
              error  <= error + COARSE_STEP;
            end else begin
              step  <= step + 3'd1;
              phase <= CLEAR;
              timer <= 10'd1;
            end

          // one coarse step a cycle until the error is within the limit
          CORRECT:
            if (error > correct_limit && coarse != 6'd63) begin
              coarse <= coarse + 6'd1;
              error  <= error - COARSE_STEP;
            end else if (error < -correct_limit && coarse != 6'd0) begin
              coarse <= coarse - 6'd1;
              error  <= error + COARSE_STEP;
            end else begin
              phase  <= IDLE;
              fine   <= fine_preset;
              fail   <= at_rail && (error > FAIL_ERROR || error < -FAIL_ERROR);
              beyond <= at_rail && (error > HALF_STEP || error < -HALF_STEP);
              done   <= 1'b1;
            end

          default:
            phase <= IDLE;
        endcase
      end
    end
  end

endmodule

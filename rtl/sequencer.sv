`timescale 1ns / 1ps

// start-up sequencer, realignment, band walks and holdover
module sequencer (
  input  logic       clk,
  input  logic       rst_n,

  // controls, already in the reference domain
  input  logic       enable,
  input  logic       start,
  input  logic       force_codes,
  input  logic [5:0] force_coarse,
  input  logic [6:0] force_fine,
  input  logic       timer_fail,
  input  logic       q3_ready,

  // reference loss, the raw flag from the fb and q3 domains and its synchronized copy
  input  logic       lost_async,
  input  logic       lost_sync,

  // band search
  output logic       search_start,
  output logic       search_check,
  output logic       search_abort,
  input  logic       search_busy,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       search_beyond,
  input  logic [5:0] search_coarse,
  input  logic [6:0] search_fine,

  // loop filter
  input  logic [6:0] fine,
  input  logic       tracking,
  input  logic       rail_high,
  input  logic [5:0] rail_cycles,
  output logic       filter_start,
  output logic       filter_hold,
  output logic [6:0] filter_preset,

  // lock detector
  output logic       lock_enable,
  input  logic       locked,

  output logic [3:0] state,
  output logic [5:0] coarse,
  output logic       hold_req,
  output logic       cnt_en,
  output logic       cnt_clr,
  output logic       frozen,
  output logic       loss_held,
  output logic       resume,
  output logic       calibrated,
  output logic       cal_fail
);

  localparam logic [3:0] IDLE    = 4'd0;
  localparam logic [3:0] WAIT    = 4'd1;
  localparam logic [3:0] FLUSH   = 4'd2;
  localparam logic [3:0] SEARCH  = 4'd3;
  localparam logic [3:0] REALIGN = 4'd4;
  localparam logic [3:0] ACQUIRE = 4'd5;
  localparam logic [3:0] TRACK   = 4'd6;
  localparam logic [3:0] FROZEN  = 4'd7;
  localparam logic [3:0] FAIL    = 4'd8;

  logic       running;
  logic       forced_start;
  logic [5:0] cycles;
  logic [1:0] realign_step;
  logic [2:0] walks;
  logic [6:0] fine_target;
  logic [5:0] resume_cycles;
  logic       after_reset;

  // freeze flop
  // Set at once by a lost reference, so the codes stop with the reference, and
  // released only on the clock, after 64 cycles with the reference back.
  // Nothing samples it while it rises, because the reference clock has stopped.
  logic freeze_set;
  assign freeze_set = lost_async || !rst_n;

  always_ff @(posedge clk or posedge freeze_set) begin
    if (freeze_set)
      frozen <= 1'b1;
    else if (resume_cycles == 6'd63 && !lost_sync)
      frozen <= 1'b0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      resume_cycles <= '0;
      after_reset   <= 1'b1;
    end else begin
      if (lost_sync || !frozen)
        resume_cycles <= '0;
      else
        resume_cycles <= resume_cycles + 6'd1;
      if (!frozen)
        after_reset <= 1'b0;
    end
  end

  // the freeze that follows reset is no loss
  assign loss_held = frozen && !after_reset;

  // walk toward the rail the accumulator sits at
  // A walk realigns the divider as the first closing does, so the phase error
  // left by the orbit at the rail does not drive the new band to a rail too.
  logic loop_closed;
  logic walk_due;
  logic walk_blocked;

  assign loop_closed  = (state == ACQUIRE || state == TRACK) && !frozen;
  assign walk_due     = loop_closed && rail_cycles == 6'd32;
  assign walk_blocked = walks >= 3'd3 || (rail_high ? coarse == 6'd63 : coarse == 6'd0);

  // Outside the fine range the detector slips cycles, its decisions average
  // out and the accumulator orbits short of the rail. Until lock, the tracking
  // gear therefore counts the frequency over the search's last window, and a
  // mean error over half a band walks coarse by the rounded error, each step
  // counting as one walk.
  logic       checking;
  logic [5:0] check_steps;
  logic       check_blocked;

  assign checking      = state == TRACK && !locked && !frozen;
  assign check_steps   = search_coarse > coarse ? search_coarse - coarse : coarse - search_coarse;
  assign check_blocked = search_beyond || 7'(walks) + 7'(check_steps) > 7'd3;

  // loop filter control
  // Outside the closed loop the filter is held at a preset. While frozen or
  // failed it is held at its own code, so the code does not move.
  logic hold_own;
  assign hold_own      = frozen || state == FROZEN || state == FAIL;
  assign filter_start  = state == REALIGN && realign_step == 2'd2;
  assign filter_hold   = !loop_closed;
  assign filter_preset = hold_own ? fine : fine_target;
  assign lock_enable   = state == TRACK && !frozen;
  assign search_abort  = !((state == SEARCH && !frozen) || checking);

  logic timer_counts;
  assign timer_counts = state == FLUSH || state == SEARCH || state == REALIGN
                     || state == ACQUIRE || state == TRACK || state == FROZEN;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      running      <= 1'b0;
      forced_start <= 1'b0;
      cycles       <= '0;
      realign_step <= '0;
      walks        <= '0;
      coarse       <= 6'd32;
      fine_target  <= 7'd64;
      hold_req     <= 1'b0;
      cnt_en       <= 1'b0;
      cnt_clr      <= 1'b1;
      search_start <= 1'b0;
      search_check <= 1'b0;
      resume       <= 1'b0;
      calibrated   <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      search_start <= 1'b0;
      search_check <= 1'b0;
      resume       <= 1'b0;

      if (!enable) begin
        state      <= IDLE;
        running    <= 1'b0;
        calibrated <= 1'b0;
        cal_fail   <= 1'b0;
        hold_req   <= 1'b0;
        cnt_en     <= 1'b0;
        cnt_clr    <= 1'b1;
      end else if (start) begin
        state        <= IDLE;
        running      <= 1'b1;
        forced_start <= force_codes;
        calibrated   <= 1'b0;
        cal_fail     <= 1'b0;
        hold_req     <= 1'b0;
        cnt_en       <= 1'b0;
        cnt_clr      <= 1'b1;
      end else if (frozen && state != IDLE && state != FROZEN && state != FAIL) begin
        state    <= FROZEN;
        hold_req <= 1'b0;
        cnt_en   <= 1'b0;
        cnt_clr  <= 1'b1;
      end else if (timer_fail && timer_counts) begin
        state    <= FAIL;
        cal_fail <= 1'b1;
        hold_req <= 1'b0;
        cnt_en   <= 1'b0;
        cnt_clr  <= 1'b1;
      end else begin
        case (state)
          IDLE: begin
            coarse      <= force_codes ? force_coarse : 6'd32;
            fine_target <= force_codes ? force_fine : 7'd64;
            if (running && !frozen) begin
              state  <= WAIT;
              cycles <= '0;
              walks  <= '0;
              coarse      <= forced_start ? force_coarse : 6'd32;
              fine_target <= forced_start ? force_fine : 7'd64;
            end
          end

          // oscillator start
          WAIT: begin
            cycles <= cycles + 6'd1;
            if (cycles == 6'd31) begin
              state   <= FLUSH;
              cycles  <= '0;
              cnt_en  <= 1'b1;
              cnt_clr <= 1'b0;
            end
          end

          // The prescaler runs until its q3 has released the q3 domain's
          // reset, so no carry of the first window is lost to it.
          FLUSH: begin
            cycles <= cycles + 6'd1;
            if (q3_ready) begin
              cnt_en  <= 1'b0;
              cnt_clr <= 1'b1;
              if (forced_start) begin
                state        <= REALIGN;
                realign_step <= '0;
              end else begin
                state        <= SEARCH;
                search_start <= 1'b1;
              end
            end else if (cycles == 6'd63) begin
              state    <= FAIL;
              cal_fail <= 1'b1;
              cnt_en   <= 1'b0;
              cnt_clr  <= 1'b1;
            end
          end

          SEARCH: begin
            coarse <= search_coarse;
            if (search_done) begin
              if (search_fail) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                state        <= REALIGN;
                realign_step <= '0;
                fine_target  <= search_fine;
              end
            end
          end

          // hold tspc_div16 for one reference cycle, timed by the prescaler
          REALIGN: begin
            realign_step <= realign_step + 2'd1;
            case (realign_step)
              2'd0: begin
                hold_req <= 1'b1;
                cnt_en   <= 1'b1;
                cnt_clr  <= 1'b0;
              end
              2'd1: begin
                hold_req <= 1'b0;
                cnt_en   <= 1'b0;
                cnt_clr  <= 1'b1;
              end
              default: begin
                state <= ACQUIRE;
              end
            endcase
          end

          ACQUIRE, TRACK: begin
            if (tracking)
              state <= TRACK;
            if (state == TRACK && locked) begin
              calibrated <= 1'b1;
              walks      <= '0;
            end
            if (checking && !search_busy && !search_check && !search_done)
              search_check <= 1'b1;
            if (checking && search_done && check_steps != 6'd0) begin
              if (check_blocked) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                state        <= REALIGN;
                realign_step <= '0;
                walks        <= walks + 3'(check_steps);
                coarse       <= search_coarse;
                fine_target  <= search_fine;
              end
            end
            if (walk_due) begin
              if (walk_blocked) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                state        <= REALIGN;
                realign_step <= '0;
                walks        <= walks + 3'd1;
                coarse       <= rail_high ? coarse + 6'd1 : coarse - 6'd1;
                fine_target  <= 7'd64;
              end
            end
          end

          // holdover: a calibrated loop keeps its codes and realigns, any
          // other restarts from the search
          FROZEN: begin
            if (!frozen) begin
              resume <= 1'b1;
              walks  <= '0;
              if (!running) begin
                state <= IDLE;
              end else if (calibrated) begin
                state        <= REALIGN;
                realign_step <= '0;
                fine_target  <= fine;
              end else begin
                state       <= WAIT;
                cycles      <= '0;
                coarse      <= forced_start ? force_coarse : 6'd32;
                fine_target <= forced_start ? force_fine : 7'd64;
              end
            end
          end

          FAIL: ;

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule

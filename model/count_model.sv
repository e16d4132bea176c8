`timescale 1ps / 1fs

// tspc_count16 counts the 2 GHz clock while its gate is open. Its counting edges
// sit at odd DCO phases, one DCO cycle from the divider's. Only q3 is scheduled edge by edge (every 8 counts); q0 to q2 are brought
// up to date at each q3 edge and when the gate closes, since the logic reads them
// only with the gate closed.
module count_model (
  input  logic       cnt_en,
  input  logic       cnt_clr,
  output logic [3:0] cnt_q = 4'd0
);

  localparam real TOLERANCE = 1e-5;

  int  count = 0;          // count when the gate last opened or closed
  real grid_open = 0.0;    // 2 GHz edges before the gate opened, floor((phase - 1) / 2)
  int  milestone = 0;      // last multiple of 8 shown on q3
  bit  gate = 1'b0;
  int  clear_errors = 0;
  int  unknown_controls = 0;
  event rearm;

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  function automatic real grid(input real phase);
    return $floor((phase - 1.0) / 2.0);
  endfunction

  function automatic int count_now();
    if (!gate)
      return count;
    return count + int'(grid(dco.phase_now() + TOLERANCE) - grid_open);
  endfunction

  task automatic show(input int value, input real t_edge);
    cnt_q <= #((t_edge + params.cnt_delay_s - now_s()) * 1e12) 4'(value);
  endtask

  always @(cnt_en) begin
    wait (params.ready);
    if (cnt_en === 1'b1) begin
      if (cnt_clr !== 1'b0) begin
        clear_errors++;
        $error("count_model: gate opened with cnt_clr high at %0t", $realtime);
      end
      grid_open = grid(dco.phase_now() + TOLERANCE);
      milestone = (count / 8) * 8;
      gate = 1'b1;
    end else if (cnt_en === 1'b0) begin
      count = count_now();
      gate = 1'b0;
      show(count, now_s());
    end else begin
      unknown_controls++;
      $error("count_model: cnt_en unknown at %0t", $realtime);
    end
    -> rearm;
  end

  always @(cnt_clr) begin
    wait (params.ready);
    if (cnt_clr === 1'b1) begin
      if (cnt_en !== 1'b0) begin
        clear_errors++;
        $error("count_model: cnt_clr raised with the gate open at %0t", $realtime);
      end
      count = 0;
      milestone = 0;
      grid_open = grid(dco.phase_now() + TOLERANCE);
      show(0, now_s());
    end else if (cnt_clr !== 1'b0) begin
      unknown_controls++;
      $error("count_model: cnt_clr unknown at %0t", $realtime);
    end
    -> rearm;
  end

  // next q3 edge: the count reaching the next multiple of 8
  always begin
    int  target;
    real phase;
    if (!gate || !dco.running)
      @(dco.retune or rearm);
    else begin
      target = (milestone / 8 + 1) * 8;
      phase = 2.0 * (grid_open + real'(target - count)) + 1.0;
      if (dco.phase_now() >= phase - TOLERANCE) begin
        show(target, dco.time_at(phase));
        milestone = target;
      end else begin
        fork
          #((dco.time_at(phase) - now_s()) * 1e12);
          @(dco.retune);
          @(rearm);
        join_any
        disable fork;
      end
    end
  end

endmodule

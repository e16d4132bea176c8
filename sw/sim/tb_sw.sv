`timescale 1ps / 1fs

// The C bring-up code runs in the main program, which steps this testbench and
// reaches it only through the exported functions below. None of them consumes
// simulated time, so the APB master is a state machine on pclk that serves one
// posted request at a time.
module tb_sw;

  localparam real PCLK_PS = 10000.0;
  localparam real REF_PERIOD_PS = 8000.0;

  `include "system.svh"

  export "DPI-C" function tb_apb_post;
  export "DPI-C" function tb_apb_served;
  export "DPI-C" function tb_apb_read_data;
  export "DPI-C" function tb_apb_error;
  export "DPI-C" function tb_stop_reference;
  export "DPI-C" function tb_reference_back_ps;
  export "DPI-C" function tb_start_ps;
  export "DPI-C" function tb_lock_ps;
  export "DPI-C" function tb_codes;
  export "DPI-C" function tb_frozen_code_changes;
  export "DPI-C" function tb_probe_start;
  export "DPI-C" function tb_probe_result;
  export "DPI-C" function tb_model_errors;

  always #(PCLK_PS / 2.0) pclk = !pclk;

  initial begin
    #1000 presetn = 1'b0;
    #20000 presetn = 1'b1;
  end

  // reference source
  // A stop leaves ref_in at its level and a return resumes on the same grid.
  bit  ref_running = 1'b1;
  real ref_phase_ps = 0.0;
  real ref_back_at_ps = -1.0;
  real ref_back_ps = -1.0;

  initial begin
    void'($value$plusargs("ref_phase_ps=%f", ref_phase_ps));
    wait (analog.params.ready);
    #(ref_phase_ps + 50000.0);
    forever begin
      if (!ref_running && ref_back_at_ps >= 0.0 && $realtime >= ref_back_at_ps) begin
        ref_running = 1'b1;
        ref_back_at_ps = -1.0;
        ref_back_ps = $realtime;
      end
      if (ref_running)
        ref_in = 1'b1;
      #(REF_PERIOD_PS / 2.0);
      if (ref_running)
        ref_in = 1'b0;
      #(REF_PERIOD_PS / 2.0);
    end
  end

  // away_ps of zero keeps the reference away for good
  function void tb_stop_reference(input real away_ps);
    ref_running = 1'b0;
    ref_back_ps = -1.0;
    ref_back_at_ps = away_ps > 0.0 ? $realtime + away_ps : -1.0;
  endfunction

  function real tb_reference_back_ps();
    return ref_back_ps;
  endfunction

  // apb master
  // Each side writes its own count, the C side of posted requests and this
  // side of served ones.
  int unsigned requests = 0;
  int unsigned served = 0;
  bit          request_write = 1'b0;
  logic [7:0]  request_address = '0;
  logic [31:0] request_data = '0;
  logic [31:0] read_data = '0;
  bit          read_error = 1'b0;
  bit          busy = 1'b0;
  real         start_ps = -1.0;

  function int unsigned tb_apb_post(input bit write, input int unsigned address,
                                    input int unsigned data);
    request_write = write;
    request_address = address[7:0];
    request_data = data;
    requests++;
    return requests;
  endfunction

  function int unsigned tb_apb_served();
    return served;
  endfunction

  function int unsigned tb_apb_read_data();
    return read_data;
  endfunction

  function bit tb_apb_error();
    return read_error;
  endfunction

  always @(posedge pclk) begin
    if (!busy && requests != served) begin
      busy <= 1'b1;
      psel <= 1'b1;
      penable <= 1'b0;
      pwrite <= request_write;
      paddr <= request_address;
      pwdata <= request_write ? request_data : '0;
    end else if (busy && !penable) begin
      penable <= 1'b1;
    end else if (busy && pready) begin
      busy <= 1'b0;
      psel <= 1'b0;
      penable <= 1'b0;
      pwrite <= 1'b0;
      read_data <= prdata;
      read_error <= pslverr;
      served <= served + 1;
      if (pwrite && paddr == 8'h00 && pwdata[1:0] == 2'b11)
        start_ps <= $realtime;
    end
  end

  // logic side of lock and codes
  real lock_ps = -1.0;
  int  frozen_code_changes = 0;

  always @(posedge locked)
    lock_ps = $realtime;

  always @(coarse or fine)
    if (logic_top.loss_held === 1'b1)
      frozen_code_changes++;

  function real tb_start_ps();
    return start_ps;
  endfunction

  // last rise of locked since the last start, or negative
  function real tb_lock_ps();
    return start_ps >= 0.0 && lock_ps >= start_ps ? lock_ps : -1.0;
  endfunction

  function int unsigned tb_codes();
    return {17'd0, fine, 2'd0, coarse};
  endfunction

  function int tb_frozen_code_changes();
    return frozen_code_changes;
  endfunction

  // behavioural post-divider and output probe
  // The product's post-divider is a transistor block (postdiv), so this
  // stand-in in the testbench divides the model's oscillator phase by 1, 2 or 4
  // as postdiv_sel asks, and times the rising edges of its output.
  logic clk_out = 1'b0;
  bit   probing = 1'b0;
  bit   armed = 1'b0;
  real  out_phase = 0.0;
  int   out_rises = 0;
  real  first_rise_ps, last_rise_ps, shortest_ps, longest_ps;

  function automatic real half_period_cycles(input logic [1:0] select);
    return select == 2'd0 ? 0.5 : select == 2'd1 ? 1.0 : 2.0;
  endfunction

  // edges on multiples of the half period, from the first wake-up after the start
  always begin
    real step;
    step = half_period_cycles(postdiv_sel);
    if (!probing || !analog.dco.running) begin
      armed = 1'b0;
      @(posedge pclk or analog.dco.retune);
    end else if (!armed) begin
      armed = 1'b1;
      out_phase = ($floor(analog.dco.phase_now() / step) + 1.0) * step;
    end else if (analog.dco.phase_now() >= out_phase - 1e-5) begin
      clk_out = !clk_out;
      out_phase = ($floor((out_phase + 1e-5) / step) + 1.0) * step;
    end else
      fork
        #(analog.dco.time_at(out_phase) * 1e12 - $realtime);
        @(analog.dco.retune);
      join_any
    disable fork;
  end

  always @(posedge clk_out)
    if (probing && armed) begin
      if (out_rises > 0) begin
        if ($realtime - last_rise_ps < shortest_ps)
          shortest_ps = $realtime - last_rise_ps;
        if ($realtime - last_rise_ps > longest_ps)
          longest_ps = $realtime - last_rise_ps;
      end else
        first_rise_ps = $realtime;
      last_rise_ps = $realtime;
      out_rises++;
    end

  function void tb_probe_start();
    probing = 1'b1;
    out_rises = 0;
    shortest_ps = 1.0e9;
    longest_ps = 0.0;
  endfunction

  // mean, shortest and longest period; the number of rising edges is returned
  function int tb_probe_result(output real mean_ps, output real short_ps, output real long_ps);
    probing = 1'b0;
    mean_ps = out_rises > 1 ? (last_rise_ps - first_rise_ps) / (out_rises - 1) : -1.0;
    short_ps = shortest_ps;
    long_ps = longest_ps;
    return out_rises;
  endfunction

  function int tb_model_errors();
    return analog.errors();
  endfunction

endmodule

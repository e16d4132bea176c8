`timescale 1ps / 1fs

// The whole logic closed around the model, for the logic bench. Plusargs set the
// reference (period, start, stops and returns), the joins between logic and model
// (clock skew, extra latency on early, count slips, held codes, oscillator held
// off) and the end of the run. The run writes an event log that benches/logic.py
// judges.
module tb_logic;

  localparam real PCLK_PS = 10000.0;

  logic        ref_in = 1'b0;
  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;

  logic        ref_clk, fb, early, prop;
  logic        en, hold, cnt_en, cnt_clr;
  logic [3:0]  cnt_q;
  logic [5:0]  coarse;
  logic [6:0]  fine;
  logic [1:0]  postdiv_sel;
  logic        locked, ref_lost, cal_fail, calibrated;
  real         ref_rise_s, fb_rise_s, f_dco_hz;

  // settings
  real    ref_period_ps = 8000.0;
  real    ref_phase_ps = 0.0;
  string  ref_mode = "run";        // run, never, before (stops before enable)
  int     ctrl_word = 32'h3;
  int     force_word = -1;
  real    skew_ps = 0.0;           // positive: fb reaches the logic later
  int     early_delay = 0;
  int     osc_off = 0;
  int     held = 0;
  int     held_coarse = 32;
  int     held_fine = 64;
  int     slip = 0;
  string  stop_at = "none";
  int     window = 0;
  string  stop_level = "high";
  int     stop_delay = 0;
  real    gap_ps = 0.0;            // zero: the reference stays away
  real    probe_ps = 10.0e6;       // handshake probe this long into a gap
  real    limit_ps = 30.0e6;
  real    after_stop_ps = 0.0;
  real    lock_hold_ps = 0.0;
  real    fail_hold_ps = 0.0;
  int     end_at_search = 0;
  int     provoke = 0;
  string  out = "events.txt";

  // joins between the logic and the model
  logic       ref_logic = 1'b0;
  logic       fb_logic = 1'b0;
  logic       early_logic;
  logic       early_late = 1'b0;
  logic       en_model;
  logic       cnt_en_model = 1'b0;
  logic       cnt_clr_model = 1'b1;
  logic [5:0] coarse_model;
  logic [6:0] fine_model;
  real        ref_skew_ps = 0.0;
  real        fb_skew_ps = 0.0;

  always @(ref_clk)
    ref_logic <= #(ref_skew_ps) ref_clk;

  always @(fb)
    fb_logic <= #(fb_skew_ps) fb;

  always @(posedge ref_logic)
    early_late <= early;

  assign early_logic  = early_delay != 0 ? early_late : early;
  assign en_model     = osc_off != 0 ? 1'b0 : en;
  assign coarse_model = held != 0 ? 6'(held_coarse) : coarse;
  assign fine_model   = held != 0 ? 7'(held_fine) : fine;

  // count slips
  // A search window's gate is stretched or cut by one 2 GHz period at the
  // model, so every window counts one more or one less. Only a window that ends
  // with the clear low is moved, because the sequencer and an aborted search
  // raise cnt_clr as they close the gate.
  logic search_gate = 1'b0;

  always @(logic_top.search_cnt_en) begin
    real  shift_ps;
    logic gate;
    gate = logic_top.search_cnt_en;
    shift_ps = 0.0;
    #0.001;
    if (analog.dco.f_hz > 0.0 && logic_top.search_cnt_clr === 1'b0
        && ((slip > 0 && gate === 1'b0) || (slip < 0 && gate === 1'b1)))
      shift_ps = 2.0e12 / analog.dco.f_hz;
    search_gate <= #(shift_ps) gate;
  end

  logic cnt_en_next;
  assign cnt_en_next = slip == 0 ? cnt_en
                     : (logic_top.seq_cnt_en || search_gate) && !logic_top.frozen;

  // The gate and the clear reach the model together, 2 fs after a change and
  // after the slip's own 1 fs. The logic moves both on the same edge, and in a
  // zero-delay simulation their order would otherwise follow the order of the
  // processes.
  always @(cnt_en_next or cnt_clr) begin
    #0.002;
    {cnt_en_model, cnt_clr_model} = {cnt_en_next, cnt_clr};
  end

  hohlok_model analog (
    .ref_in     (ref_in),
    .en         (en_model),
    .hold       (hold),
    .cnt_en     (cnt_en_model),
    .cnt_clr    (cnt_clr_model),
    .coarse     (coarse_model),
    .fine       (fine_model),
    .ref_clk    (ref_clk),
    .fb         (fb),
    .cnt_q      (cnt_q),
    .early      (early),
    .prop       (prop),
    .ref_rise_s (ref_rise_s),
    .fb_rise_s  (fb_rise_s),
    .f_dco_hz   (f_dco_hz)
  );

  hohlok_logic logic_top (
    .ref_clk     (ref_logic),
    .early       (early_logic),
    .fb_clk      (fb_logic),
    .cnt_q       (cnt_q),
    .pclk        (pclk),
    .presetn     (presetn),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .prdata      (prdata),
    .pready      (pready),
    .pslverr     (pslverr),
    .en          (en),
    .hold        (hold),
    .cnt_en      (cnt_en),
    .cnt_clr     (cnt_clr),
    .coarse      (coarse),
    .fine        (fine),
    .postdiv_sel (postdiv_sel),
    .locked      (locked),
    .ref_lost    (ref_lost),
    .cal_fail    (cal_fail),
    .calibrated  (calibrated)
  );

  int  fd = 0;
  bit  configured = 1'b0;
  bit  logging = 1'b0;
  real start_ps = -1.0;
  real last_ref_ps = -1.0;
  bit  ref_running = 1'b0;
  bit  stopped = 1'b0;
  bit  returned = 1'b0;
  real stop_ps = -1.0;
  real back_ps = -1.0;
  bit  searched = 1'b0;

  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction

  always #(PCLK_PS / 2.0) pclk = !pclk;

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel <= 1'b1;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    while (!pready)
      @(posedge pclk);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  // reference on a fixed grid; a stop holds the level and a return resumes on the grid
  initial begin
    wait (analog.params.ready && configured);
    if (ref_mode != "never") begin
      #(ref_phase_ps + 50000.0);
      ref_running = 1'b1;
      forever begin
        if (ref_running)
          ref_in = 1'b1;
        #(ref_period_ps / 2.0);
        if (ref_running)
          ref_in = 1'b0;
        #(ref_period_ps / 2.0);
      end
    end
  end

  always @(posedge ref_in)
    last_ref_ps = $realtime;

  always @(posedge ref_logic)
    if (stopped && !returned && back_ps >= 0.0) begin
      returned = 1'b1;
      if (logging)
        $fwrite(fd, "return %.15e\n", now_s());
    end

  // events
  always @(ref_lost)
    if (logging) $fwrite(fd, "ref_lost %.15e %0d\n", now_s(), ref_lost === 1'b1);
  always @(logic_top.frozen)
    if (logging) $fwrite(fd, "frozen %.15e %0d\n", now_s(), logic_top.frozen === 1'b1);
  always @(locked)
    if (logging) $fwrite(fd, "locked %.15e %0d\n", now_s(), locked === 1'b1);
  always @(cal_fail)
    if (logging) $fwrite(fd, "cal_fail %.15e %0d\n", now_s(), cal_fail === 1'b1);
  always @(calibrated)
    if (logging) $fwrite(fd, "calibrated %.15e %0d\n", now_s(), calibrated === 1'b1);
  always @(hold)
    if (logging) $fwrite(fd, "hold %.15e %0d\n", now_s(), hold === 1'b1);
  always @(logic_top.state)
    if (logging) $fwrite(fd, "state %.15e %0d\n", now_s(), logic_top.state);

  // watchdog sampling margin in lock
  // The time from each sample of the Gray count to its nearest transition, from
  // the changes of the synchronizer's first stage, while locked and before a stop.
  real gray_change_ps = -1.0;
  real sample_ps = -1.0;
  real margin_ps = -1.0;

  function automatic void note_margin(input real distance_ps);
    if (locked === 1'b1 && !stopped && (margin_ps < 0.0 || distance_ps < margin_ps))
      margin_ps = distance_ps;
  endfunction

  always @(logic_top.gray) begin
    gray_change_ps = $realtime;
    if (sample_ps >= 0.0)
      note_margin(gray_change_ps - sample_ps);
  end

  always @(logic_top.watchdog.sync_gray_to_fb.meta) begin
    sample_ps = $realtime;
    if (gray_change_ps >= 0.0)
      note_margin(sample_ps - gray_change_ps);
  end

  // codes that move while frozen
  always @(coarse or fine)
    if (logging && logic_top.frozen === 1'b1)
      $fwrite(fd, "frozen_codes %.15e %0d %0d\n", now_s(), coarse, fine);

  bit osc_last = 1'b0;
  always @(analog.dco.retune)
    if (analog.dco.running != osc_last) begin
      osc_last = analog.dco.running;
      if (logging) $fwrite(fd, "osc %.15e %0d\n", now_s(), osc_last);
    end

  // band search result, at the preset codes with prop at its mean
  always @(posedge logic_top.search_done) begin
    #1;
    if (logging && logic_top.state == 4'd3) begin
      $fwrite(fd, "search %.15e %0d %0d %.6f %0d\n", now_s(), logic_top.search_coarse,
              logic_top.search_fine,
              (analog.dco.frequency(logic_top.search_coarse, logic_top.search_fine, 1'b0)
               + analog.dco.frequency(logic_top.search_coarse, logic_top.search_fine, 1'b1)) / 2.0,
              logic_top.search_fail);
      searched = 1'b1;
    end
  end

  // stop trigger
  task automatic wait_trigger();
    if (stop_at == "window")
      wait (logic_top.state == 4'd3 && logic_top.search.step == 3'(window)
            && logic_top.search.phase == 3'd2);
    else if (stop_at == "wait")
      wait (logic_top.state == 4'd1);
    else if (stop_at == "realign")
      @(posedge hold);
    else if (stop_at == "acquire")
      wait (logic_top.state == 4'd5);
    else if (stop_at == "shift")
      wait (logic_top.filter.acquiring === 1'b1 && logic_top.filter.cycle == 6'd63);
    else if (stop_at == "track")
      wait (logic_top.state == 4'd6);
    else if (stop_at == "lock")
      wait (locked === 1'b1);
    else
      $fatal(1, "tb_logic: unknown stop_at %s", stop_at);
    if (stop_at == "window")
      repeat ((16 << window) / 2) @(posedge ref_logic);
    repeat (stop_delay) @(posedge ref_logic);
  endtask

  // The reference stops with ref_in at the given level. The first missing edge is
  // the next rising edge at the logic's input, one period after the last rising
  // edge of ref_in and delayed as the edges that came before it.
  task automatic stop_reference();
    bit level;
    level = stop_level == "high";
    if (ref_in !== level)
      @(ref_in);
    ref_running = 1'b0;
    stopped = 1'b1;
    stop_ps = $realtime;
    #1;
    $fwrite(fd, "stop %.15e %0d %.15e\n", now_s(), level,
            (last_ref_ps + ref_period_ps + ref_skew_ps) * 1e-12 + analog.params.ref_delay_s);
    if (logging)
      $fwrite(fd, "margin %.15e %.3f\n", now_s(), margin_ps);
  endtask

  initial begin
    real gap_end_ps;
    real held_since;
    void'($value$plusargs("ref_period_ps=%f", ref_period_ps));
    void'($value$plusargs("ref_phase_ps=%f", ref_phase_ps));
    void'($value$plusargs("ref_mode=%s", ref_mode));
    void'($value$plusargs("ctrl=%h", ctrl_word));
    void'($value$plusargs("force=%h", force_word));
    void'($value$plusargs("skew_ps=%f", skew_ps));
    void'($value$plusargs("early_delay=%d", early_delay));
    void'($value$plusargs("osc_off=%d", osc_off));
    void'($value$plusargs("held=%d", held));
    void'($value$plusargs("held_coarse=%d", held_coarse));
    void'($value$plusargs("held_fine=%d", held_fine));
    void'($value$plusargs("slip=%d", slip));
    void'($value$plusargs("stop_at=%s", stop_at));
    void'($value$plusargs("window=%d", window));
    void'($value$plusargs("stop_level=%s", stop_level));
    void'($value$plusargs("stop_delay=%d", stop_delay));
    void'($value$plusargs("gap_ps=%f", gap_ps));
    void'($value$plusargs("probe_ps=%f", probe_ps));
    void'($value$plusargs("limit_ps=%f", limit_ps));
    void'($value$plusargs("after_stop_ps=%f", after_stop_ps));
    void'($value$plusargs("lock_hold_ps=%f", lock_hold_ps));
    void'($value$plusargs("fail_hold_ps=%f", fail_hold_ps));
    void'($value$plusargs("end_at_search=%d", end_at_search));
    void'($value$plusargs("provoke=%d", provoke));
    void'($value$plusargs("out=%s", out));
    if (ref_mode != "run" && ref_mode != "never" && ref_mode != "before")
      $fatal(1, "tb_logic: unknown ref_mode %s", ref_mode);
    if (stop_level != "high" && stop_level != "low")
      $fatal(1, "tb_logic: unknown stop_level %s", stop_level);
    if (slip < -1 || slip > 1)
      $fatal(1, "tb_logic: slip %0d outside -1 to 1", slip);
    ref_skew_ps = skew_ps < 0.0 ? -skew_ps : 0.0;
    fb_skew_ps = skew_ps > 0.0 ? skew_ps : 0.0;
    fd = $fopen(out, "w");
    if (fd == 0)
      $fatal(1, "tb_logic: cannot write %s", out);
    configured = 1'b1;

    #1000 presetn = 1'b0;
    #20000 presetn = 1'b1;
    #20000;

    // a reference that runs out of reset and stops before the enable
    if (ref_mode == "before") begin
      #2.0e6;
      stop_reference();
      #1.0e6;
    end

    if (force_word >= 0)
      apb_write(8'h0C, 32'(force_word));
    logging = 1'b1;
    start_ps = $realtime;
    $fwrite(fd, "start %.15e %0d\n", now_s(), ctrl_word);
    $fwrite(fd, "osc %.15e %0d\n", now_s(), analog.dco.running);
    fork
      apb_write(8'h00, 32'(ctrl_word));
    join_none

    // The testbench opens the gate with the clear high once, so the run shows
    // that the model's assertions fire.
    if (provoke != 0)
      fork
        begin
          #1.0e6;
          {cnt_en_model, cnt_clr_model} = 2'b11;
          #1000.0;
          {cnt_en_model, cnt_clr_model} = {cnt_en_next, cnt_clr};
        end
      join_none

    // stop and return
    if (stop_at != "none" && ref_mode == "run")
      fork
        begin
          wait_trigger();
          stop_reference();
          if (gap_ps > 0.0) begin
            fork
              begin
                #(probe_ps);
                $fwrite(fd, "probe %.15e %0d %0d %0d %0d %0d %0d %0d %0d\n", now_s(),
                        hold, cnt_en, cnt_clr, logic_top.count_upper,
                        logic_top.count_busy,
                        logic_top.sync_fb_count_to_ref.req_toggle,
                        logic_top.sync_fb_count_to_ref.ack_toggle,
                        logic_top.search_busy);
              end
            join_none
            #(gap_ps);
            back_ps = $realtime;
            ref_running = 1'b1;
          end
        end
      join_none

    // end of the run
    gap_end_ps = -1.0;
    held_since = -1.0;
    forever begin
      #(ref_period_ps);
      if ($realtime - start_ps >= limit_ps)
        break;
      if (end_at_search != 0 && searched)
        break;
      if (after_stop_ps > 0.0 && stop_ps >= 0.0 && $realtime - stop_ps >= after_stop_ps)
        break;
      if (lock_hold_ps > 0.0 && (stop_at == "none" || gap_ps == 0.0 || returned)) begin
        if (locked !== 1'b1)
          gap_end_ps = -1.0;
        else if (gap_end_ps < 0.0)
          gap_end_ps = $realtime;
        else if ($realtime - gap_end_ps >= lock_hold_ps)
          break;
      end
      if (fail_hold_ps > 0.0) begin
        if (cal_fail !== 1'b1)
          held_since = -1.0;
        else if (held_since < 0.0)
          held_since = $realtime;
        else if ($realtime - held_since >= fail_hold_ps)
          break;
      end
    end

    $fwrite(fd, "end %.15e %0d %0d %0d %0d %.6f %0d\n", now_s(), coarse, fine, analog.errors(),
            analog.bbpd.unsettled, analog.dco.f_hz, locked === 1'b1);
    $fclose(fd);
    fd = 0;
    logging = 1'b0;
    if (analog.errors() != 0)
      $error("tb_logic: %0d assertion failures in the model", analog.errors());
    $display("tb_logic: done");
    $finish;
  end

endmodule

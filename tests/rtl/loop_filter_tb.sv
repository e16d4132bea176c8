`timescale 1ns / 1ps

module loop_filter_tb;

  localparam real PERIOD_NS = 8.0;
  localparam int  ACC_MAX   = 127 * 16;
  localparam int  HISTORY   = 2048;

  logic       clk = 1'b0;
  bit         clk_running = 1'b0;
  logic       rst_n = 1'b1;
  logic       early_drive = 1'b0;
  logic       start = 1'b0;
  logic       start_tracking = 1'b0;
  logic [6:0] preset = 7'd64;
  logic [3:0] kick = 4'd8;

  logic       early;
  logic [6:0] fine;
  logic       tracking;
  logic       acquiring;
  logic       at_rail;
  logic       rail_high;
  logic [5:0] rail_cycles;

  int passed = 0;
  int failed = 0;

  loop_filter dut (
    .clk            (clk),
    .rst_n          (rst_n),
    .early          (early),
    .start          (start),
    .start_tracking (start_tracking),
    .preset         (preset),
    .kick           (kick),
    .fine           (fine),
    .tracking       (tracking),
    .acquiring      (acquiring),
    .at_rail        (at_rail),
    .rail_high      (rail_high),
    .rail_cycles    (rail_cycles)
  );

  always #(PERIOD_NS / 2) clk = clk_running ? !clk : clk;

  function automatic bit outputs_known();
    // reduction xor is x if any bit is x or z ($isunknown misreads concatenations here)
    return (^{fine, tracking, acquiring, at_rail, rail_high, rail_cycles}) !== 1'bx;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("pass  %s", name);
    end else begin
      failed++;
      $display("FAIL  %s", name);
    end
  endtask

  // phase model of the closed loop
  // phase_ps is the feedback edge minus the reference edge (positive: late).
  // Every half reference period moves it by 1 ps per MHz of frequency error.
  bit   loop_on = 1'b0;
  bit   extra_latency = 1'b0;
  real  offset_mhz = 0.0;
  real  phase_ps = 0.0;
  int   loop_cycle = -1;
  logic detect = 1'b0;
  logic retimed = 1'b0;
  logic retimed_late = 1'b0;
  real  phase_history [HISTORY];
  int   fine_history [HISTORY];
  bit   tracking_history [HISTORY];
  bit   stepping_history [HISTORY];

  assign early = !loop_on ? early_drive : extra_latency ? retimed_late : retimed;

  function automatic real error_mhz();
    return offset_mhz - 0.25 * (real'(fine) - 64.0) - (retimed ? 0.5 : -0.5);
  endfunction

  always @(posedge clk) begin
    if (loop_on) begin
      if (loop_cycle >= 0)
        phase_ps = phase_ps - error_mhz();
      loop_cycle++;
      if (loop_cycle < HISTORY)
        phase_history[loop_cycle] = phase_ps;
      detect <= (phase_ps < 0.0);
    end
  end

  always @(negedge clk) begin
    if (loop_on && loop_cycle >= 0) begin
      phase_ps = phase_ps - error_mhz();
      retimed_late <= retimed;
      retimed <= detect;
      if (loop_cycle < HISTORY) begin
        fine_history[loop_cycle] = fine;
        tracking_history[loop_cycle] = tracking;
        stepping_history[loop_cycle] = dut.stepping;
      end
    end
  end

  // reference model of the filter, updated on the same edges
  localparam int REVERSALS = 4;
  localparam int RUN_FREE = 9;       // tracking: runs up to this long keep 1/16 a cycle
  localparam int STEP_MAX = 4;       // tracking: the step doubles up to 16 sixteenths
  localparam int UNDO_EIGHTHS = 5;   // tracking: share of a run's boost taken back

  int m_acc, m_fine, m_cycle, m_kick, m_sum, m_rail, m_reversals;
  int m_run, m_level, m_boost;
  bit m_acq, m_trk, m_last;

  function automatic int clamp(input int value, input int low, input int high);
    return value < low ? low : value > high ? high : value;
  endfunction

  task automatic model_reset();
    m_acc = 64 * 16;
    m_fine = 64;
    m_cycle = 0;
    m_kick = 0;
    m_sum = 0;
    m_rail = 0;
    m_reversals = 0;
    m_last = 0;
    m_acq = 0;
    m_trk = 0;
    m_run = 0;
    m_level = 0;
    m_boost = 0;
  endtask

  // tracking update: the step doubles each cycle of a run longer than RUN_FREE, and the
  // reversal that ends a run takes back UNDO_EIGHTHS eighths of what it added beyond 1/16
  task automatic model_track(input bit decision);
    bit same;
    int step, undo;
    same = decision == m_last;
    undo = same ? 0 : (m_boost * UNDO_EIGHTHS) / 8;
    m_level = (!same || m_run < RUN_FREE) ? 0 : (m_level < STEP_MAX ? m_level + 1 : m_level);
    m_run = !same ? 1 : (m_run < 15 ? m_run + 1 : m_run);
    step = 1 << m_level;
    m_boost = same ? (m_boost + step - 1 > 1023 ? 1023 : m_boost + step - 1) : 0;
    m_acc = clamp(m_acc + (decision ? step : -step) - (m_last ? undo : -undo), 0, ACC_MAX);
    m_fine = int'($floor(m_acc / 16.0 + 0.5));
    m_last = decision;
  endtask

  always @(negedge rst_n) model_reset();

  always @(posedge clk) begin
    int next_acc, code;
    bit stepping;
    real mean;
    if (rst_n) begin
      if (start || start_tracking || !(m_acc == 0 || m_acc == ACC_MAX) || !(m_acq || m_trk))
        m_rail = 0;
      else if (m_rail < 63)
        m_rail++;

      if (start || start_tracking) begin
        m_acc = preset * 16;
        m_fine = preset;
        m_acq = start;
        m_trk = !start;
        m_cycle = 0;
        m_kick = kick;
        m_sum = 0;
        m_reversals = 0;
        m_last = early;
        m_run = 0;
        m_level = 0;
        m_boost = 0;
      end else if (m_acq) begin
        stepping = m_reversals >= REVERSALS;
        if (!stepping && early != m_last)
          m_reversals++;
        m_last = early;
        next_acc = clamp(m_acc + (early ? 16 : -16), 0, ACC_MAX);
        code = next_acc / 16;
        if (m_cycle >= 32)
          m_sum += code;
        if (!stepping) begin
          m_acc = next_acc;
          m_fine = clamp(code + (early ? m_kick : -m_kick), 0, 127);
        end else if (m_cycle == 63) begin
          mean = m_sum / 32.0;
          m_acc = int'($floor(mean * 16.0 + 0.5));
          m_fine = int'($floor(m_acc / 16.0 + 0.5));
          m_acq = 0;
          m_trk = 1;
        end else begin
          m_acc = next_acc;
          m_fine = clamp(code + (early ? 1 : -1) * (m_kick >> (m_cycle / 16)), 0, 127);
          m_cycle++;
        end
      end else if (m_trk)
        model_track(early);
    end
  end

  function automatic bit matches_model();
    return fine == m_fine && acquiring == m_acq && tracking == m_trk &&
           at_rail == (m_acc == 0 || m_acc == ACC_MAX) &&
           rail_high == (m_acc == ACC_MAX) && rail_cycles == m_rail &&
           dut.acc == m_acc;
  endfunction

  // stimulus helpers, applied at the falling edge like the retime flop
  task automatic pulse_start(input bit tracking_gear, input int code, input int gain);
    @(negedge clk);
    preset = code;
    kick = gain;
    start = !tracking_gear;
    start_tracking = tracking_gear;
    @(negedge clk);
    start = 0;
    start_tracking = 0;
  endtask

  task automatic drive_cycles(input int count, input bit value);
    repeat (count) begin
      early_drive = value;
      @(negedge clk);
    end
  endtask

  // reset
  task automatic test_reset();
    bit known_in_reset, known_idle, held;
    #1 rst_n = 0;
    #1;
    known_in_reset = outputs_known() && fine == 64 && !tracking && !acquiring &&
                     !at_rail && !rail_high && rail_cycles == 0;
    clk_running = 1;
    repeat (3) @(negedge clk);
    rst_n = 1;
    held = 1;
    repeat (20) begin
      early_drive = $urandom_range(1);
      @(negedge clk);
      held &= (fine == 64) && !tracking && !acquiring;
    end
    known_idle = outputs_known();
    check(known_in_reset, "reset: outputs known and at their reset values before the first clock");
    check(known_idle && held, "reset: idle filter holds fine 64 until a start");

    rst_n = 0;
    #1;
    check(outputs_known() && fine == 64 && !tracking && !acquiring && rail_cycles == 0,
          "reset: asynchronous assertion between clock edges");
    @(negedge clk);
    rst_n = 1;
  endtask

  // acquisition gear, kick hold, step-down and gear shift
  task automatic test_acquisition();
    int  expected, code_before, code, kick_seen;
    bit  steps_ok, hold_ok, kick_ok;

    early_drive = 0;
    pulse_start(0, 40, 8);
    check(acquiring && !tracking && fine == 40 && dut.acc == 40 * 16,
          "acquisition: start loads the preset");

    // no reversal: one step a cycle and the full kick
    steps_ok = 1;
    hold_ok = 1;
    for (int n = 1; n <= 10; n++) begin
      code_before = dut.acc / 16;
      @(negedge clk);
      code = dut.acc / 16;
      steps_ok &= code == code_before - 1;
      hold_ok &= fine == code - 8;
    end

    // alternating decisions: four reversals, then 8, 4, 2, 1 for 16 cycles each
    kick_ok = 1;
    for (int n = 1; n <= 67; n++) begin
      early_drive = n % 2;
      code_before = dut.acc / 16;
      @(negedge clk);
      code = dut.acc / 16;
      steps_ok &= code - code_before == (early_drive ? 1 : -1);
      kick_seen = (int'(fine) - code) * (early_drive ? 1 : -1);
      expected = (n <= REVERSALS) ? 8 : 8 >> ((n - REVERSALS - 1) / 16);
      kick_ok &= kick_seen == expected;
      if (kick_seen != expected)
        $display("      update %0d: kick %0d, expected %0d", n, kick_seen, expected);
    end
    check(steps_ok, "acquisition: one fine step a cycle in the decision's direction");
    check(hold_ok, "acquisition: kick stays 8 while the decision does not reverse");
    check(kick_ok, "acquisition: kick 8 until the fourth reversal, then 8, 4, 2, 1 for 16 cycles each");
    check(acquiring && !tracking, "acquisition: still in the acquisition gear after 63 step-down updates");
    early_drive = 1;
    @(negedge clk);
    check(tracking && !acquiring, "acquisition: shift to the tracking gear on the 64th step-down update");

    kick_ok = 1;
    early_drive = 0;
    pulse_start(0, 64, 13);
    for (int n = 1; n <= 67; n++) begin
      early_drive = n % 2;
      @(negedge clk);
      expected = (n <= REVERSALS) ? 13 : 13 >> ((n - REVERSALS - 1) / 16);
      kick_ok &= (int'(fine) - int'(dut.acc / 16)) * (early_drive ? 1 : -1) == expected;
    end
    check(kick_ok, "acquisition: kick 13 steps down through 6, 3 and 1");
  endtask

  // mean load at the gear shift
  task automatic test_mean_load();
    int  values [512];
    int  count;
    real mean;
    early_drive = 0;
    pulse_start(0, 70, 8);
    count = 0;
    while (!tracking && count < 500) begin
      early_drive = ($urandom_range(99) < 45);
      @(negedge clk);
      values[count] = dut.acc / 16;
      count++;
    end
    // the shift update loads the mean in place of the value it would have made
    values[count - 1] = early_drive ? values[count - 2] + 1 : values[count - 2] - 1;
    mean = 0.0;
    for (int n = count - 32; n < count; n++)
      mean += values[n];
    mean /= 32.0;
    check(tracking && magnitude(dut.acc / 16.0 - mean) <= 1.0 / 32.0 &&
          fine == int'($floor(mean + 0.5)),
          $sformatf("gear shift: accumulator loaded with the mean %.3f (got %.4f, fine %0d)",
                    mean, dut.acc / 16.0, fine));
  endtask

  // tracking gear and rounding
  // Runs of at most RUN_FREE equal decisions (the limit cycle makes 3 to 4 in lock) keep
  // the step of 1/16 a cycle with no boost to take back.
  task automatic test_tracking();
    bit ok, unit;
    // 1 1 1 1 0 1 1 1 1 0 1 1, first bit on the right: the accumulator reaches +7 and +8
    logic [11:0] seq_up = 12'b110111101111;
    int was, run_length, value, expected;
    early_drive = 1;
    pulse_start(1, 64, 8);
    check(tracking && !acquiring && fine == 64 && dut.acc == 64 * 16,
          "tracking: start_tracking loads the preset with no kick");
    ok = 1;
    expected = 0;
    for (int n = 0; n < 12; n++) begin
      early_drive = seq_up[n];
      expected += seq_up[n] ? 1 : -1;
      @(negedge clk);
      ok &= dut.acc == 64 * 16 + expected;
      ok &= fine == ((expected < 8) ? 64 : 65);
    end
    ok &= expected == 8;
    check(ok, "tracking: one sixteenth a cycle in short runs, fine rounds half up (64.4375 to 64, 64.5 to 65)");
    ok = 1;
    for (int n = 0; n < 12; n++) begin
      early_drive = !seq_up[n];
      expected -= seq_up[n] ? 1 : -1;
      @(negedge clk);
      ok &= dut.acc == 64 * 16 + expected;
      ok &= fine == ((expected >= 8) ? 65 : 64);
    end
    ok &= expected == 0;
    check(ok, "tracking: steps down symmetrically");

    // random runs of 1 to RUN_FREE: every update is one sixteenth, never more
    unit = 1;
    value = 0;
    for (int n = 0; n < 400; n++) begin
      run_length = $urandom_range(RUN_FREE, 1);
      value = !value;
      repeat (run_length) begin
        early_drive = value;
        was = dut.acc;
        @(negedge clk);
        unit &= dut.acc - was == (value ? 1 : -1) && fine == (dut.acc + 8) / 16;
      end
    end
    check(unit, $sformatf("tracking: runs of up to %0d, longer than the limit cycle's 3 to 4, keep 1/16 a cycle", RUN_FREE));
  endtask

  // a run longer than RUN_FREE doubles the step each cycle up to 16/16, and the reversal
  // drops it to 1/16 and takes back UNDO_EIGHTHS/8 of what the run added beyond 1/16 a cycle
  function automatic int run_step(input int n);   // step of the run's n-th update, from 0
    return (n < RUN_FREE) ? 1 : (n - RUN_FREE + 1 < STEP_MAX) ? 1 << (n - RUN_FREE + 1)
                               : 1 << STEP_MAX;
  endfunction

  task automatic test_tracking_run();
    int steps [32];
    int was, back, boost, count;
    bit raised, kick_free, again;
    string seen;
    early_drive = 0;
    pulse_start(1, 40, 8);
    raised = 1;
    kick_free = 1;
    boost = 0;
    seen = "";
    count = RUN_FREE + 6;
    for (int n = 0; n < count; n++) begin
      early_drive = 1;
      was = dut.acc;
      @(negedge clk);
      steps[n] = dut.acc - was;
      raised &= steps[n] == run_step(n);
      boost += run_step(n) - 1;
      seen = {seen, $sformatf(" %0d", steps[n])};
      kick_free &= fine == (dut.acc + 8) / 16;
    end
    check(raised, $sformatf("tracking run: 1/16 for %0d cycles, then doubling to 16/16; steps%s",
                            RUN_FREE, seen));
    // the reversal
    early_drive = 0;
    was = dut.acc;
    @(negedge clk);
    back = was - dut.acc;
    check(back == 1 + boost * UNDO_EIGHTHS / 8,
          $sformatf("tracking reversal: step back to 1/16 and %0d of the run's %0d boosted sixteenths taken back (moved %0d)",
                    boost * UNDO_EIGHTHS / 8, boost, back));
    kick_free &= fine == (dut.acc + 8) / 16;
    // the new run starts at 1/16 again and boosts after RUN_FREE
    again = 1;
    boost = 0;
    seen = "";
    for (int n = 1; n < RUN_FREE + 3; n++) begin
      was = dut.acc;
      @(negedge clk);
      steps[n] = was - dut.acc;
      again &= steps[n] == run_step(n);
      boost += run_step(n) - 1;
      seen = {seen, $sformatf(" %0d", steps[n])};
      kick_free &= fine == (dut.acc + 8) / 16;
    end
    check(again, $sformatf("tracking: after the reversal the run starts again at 1/16; steps%s", seen));
    // a single reversal within the run ends it, even one of a single cycle
    early_drive = 1;
    was = dut.acc;
    @(negedge clk);
    check(dut.acc - was == 1 + (boost * UNDO_EIGHTHS) / 8,
          $sformatf("tracking: a one-cycle reversal ends the boost and takes back %0d of %0d (moved %0d)",
                    (boost * UNDO_EIGHTHS) / 8, boost, dut.acc - was));
    check(kick_free && tracking && !acquiring,
          "tracking: fine is the rounded accumulator throughout, no kick on the proportional side");
  endtask

  // clamps and rail count
  task automatic test_clamp();
    bit ok_high, ok_low, ok_count;
    pulse_start(0, 120, 8);
    ok_high = 1;
    for (int n = 1; n <= 40; n++) begin
      early_drive = 1;
      @(negedge clk);
      ok_high &= fine <= 127 && dut.acc <= ACC_MAX;
    end
    check(ok_high && fine == 127 && dut.acc == ACC_MAX && at_rail && rail_high,
          "clamp: code and accumulator stop at 127");
    check(rail_cycles == 40 - 7, $sformatf("rail count: %0d cycles at 127", rail_cycles));
    drive_cycles(50, 1);
    ok_count = rail_cycles == 63;
    early_drive = 0;
    @(negedge clk);
    ok_count &= !at_rail && rail_cycles == 63;
    @(negedge clk);
    ok_count &= rail_cycles == 0;
    check(ok_count, "rail count: saturates at 63 and clears off the rail");

    pulse_start(0, 5, 8);
    ok_low = 1;
    for (int n = 1; n <= 20; n++) begin
      early_drive = 0;
      @(negedge clk);
      ok_low &= fine <= 127;
    end
    check(ok_low && fine == 0 && dut.acc == 0 && at_rail && !rail_high,
          "clamp: code and accumulator stop at 0");

    pulse_start(1, 127, 0);
    drive_cycles(20, 1);
    check(fine == 127 && dut.acc == ACC_MAX && at_rail && rail_high,
          "clamp: tracking accumulator stops at 127.0");
    pulse_start(1, 0, 0);
    drive_cycles(20, 0);
    check(fine == 0 && dut.acc == 0 && at_rail, "clamp: tracking accumulator stops at 0");
  endtask

  // both start pulses together
  task automatic test_priority();
    @(negedge clk);
    preset = 50;
    kick = 8;
    start = 1;
    start_tracking = 1;
    @(negedge clk);
    start = 0;
    start_tracking = 0;
    check(acquiring && !tracking && fine == 50, "start wins over start_tracking");
  endtask

  // random stimulus against the reference model
  task automatic test_random();
    int mismatches, unknown, resets;
    int bias;
    mismatches = 0;
    unknown = 0;
    resets = 0;
    bias = 50;
    rst_n = 0;
    #1;
    rst_n = 1;
    @(negedge clk);
    for (int n = 0; n < 40000; n++) begin
      if ($urandom_range(199) == 0)
        bias = $urandom_range(100);
      early_drive = $urandom_range(99) < bias;
      start = $urandom_range(299) == 0;
      start_tracking = $urandom_range(399) == 0;
      if (start || start_tracking) begin
        case ($urandom_range(3))
          0: preset = 0;
          1: preset = 127;
          default: preset = $urandom_range(127);
        endcase
        kick = $urandom_range(15);
      end
      if ($urandom_range(4999) == 0) begin
        #2 rst_n = 0;
        resets++;
        #1 rst_n = 1;
      end
      @(negedge clk);
      if (!outputs_known())
        unknown++;
      if (!matches_model()) begin
        if (mismatches < 5)
          $display("      model mismatch at %0t: fine %0d/%0d acc %0d/%0d acq %b/%b trk %b/%b rail %0d/%0d",
                   $time, fine, m_fine, dut.acc, m_acc, acquiring, m_acq, tracking, m_trk,
                   rail_cycles, m_rail);
        mismatches++;
      end
    end
    start = 0;
    start_tracking = 0;
    check(mismatches == 0 && unknown == 0,
          $sformatf("random: 40000 cycles and %0d resets against the reference model, %0d mismatches",
                    resets, mismatches));
  endtask

  // closed loop around the phase model
  task automatic run_loop(input string name, input real start_ps, input real offset,
                          input bit tracking_gear, input bit late, input int settle_limit);
    localparam int cycles = 1000;
    real final_mean, worst, jump, fine_before, fine_after;
    int  settle, shift_cycle, step_cycle;
    bit  held;

    @(negedge clk);
    loop_on = 0;
    offset_mhz = offset;
    extra_latency = late;
    phase_ps = start_ps;
    detect = start_ps < 0.0;
    retimed = detect;
    retimed_late = detect;
    loop_cycle = -1;
    preset = 64;
    kick = tracking_gear ? 0 : 8;
    start = !tracking_gear;
    start_tracking = tracking_gear;
    loop_on = 1;
    @(negedge clk);
    start = 0;
    start_tracking = 0;
    wait (loop_cycle == cycles);
    @(negedge clk);
    loop_on = 0;

    // final mean over the last 64 cycles, then settling against it
    final_mean = 0.0;
    for (int n = cycles - 63; n <= cycles; n++)
      final_mean += phase_history[n];
    final_mean /= 64.0;
    settle = 0;
    worst = 0.0;
    for (int n = 0; n <= cycles; n++)
      if (magnitude(phase_history[n] - final_mean) > 10.0)
        settle = n + 1;
    for (int n = settle_limit; n <= cycles; n++)
      worst = magnitude(phase_history[n]) > worst ? magnitude(phase_history[n]) : worst;
    held = settle <= settle_limit && worst <= 10.0;
    check(held, $sformatf("loop %s: settles in %0d cycles (limit %0d), |error| <= %.1f ps to cycle %0d, mean %.2f ps",
                          name, settle, settle_limit, worst, cycles, final_mean));

    // average code and phase across the gear shift
    if (!tracking_gear) begin
      shift_cycle = -1;
      step_cycle = -1;
      for (int n = 1; n <= cycles; n++) begin
        if (tracking_history[n] && !tracking_history[n - 1] && shift_cycle < 0)
          shift_cycle = n;
        if (stepping_history[n] && !stepping_history[n - 1] && step_cycle < 0)
          step_cycle = n;
      end
      fine_before = 0.0;
      fine_after = 0.0;
      for (int n = shift_cycle - 32; n < shift_cycle; n++)
        fine_before += fine_history[n];
      for (int n = shift_cycle; n < shift_cycle + 32; n++)
        fine_after += fine_history[n];
      fine_before /= 32.0;
      fine_after /= 32.0;
      jump = 0.0;
      for (int n = shift_cycle; n < shift_cycle + 32; n++)
        jump = magnitude(phase_history[n] - phase_history[shift_cycle - 1]) > jump ?
               magnitude(phase_history[n] - phase_history[shift_cycle - 1]) : jump;
      check(step_cycle > 0 && shift_cycle == step_cycle + 64 &&
            magnitude(fine_after - fine_before) <= 1.0 && jump <= 10.0,
            $sformatf("loop %s: step-down from cycle %0d, shift at %0d, mean fine %.2f before and %.2f after, phase moves %.1f ps",
                      name, step_cycle, shift_cycle, fine_before, fine_after, jump));
    end
  endtask

  initial begin
    if ($test$plusargs("trace")) begin
      $dumpfile("build/rtl/loop_filter_tb.vcd");
      $dumpvars(0, loop_filter_tb);
    end

    test_reset();
    test_acquisition();
    test_mean_load();
    test_tracking();
    test_tracking_run();
    test_clamp();
    test_priority();
    test_random();

    // starts of 48 ps must settle within 100 cycles, and a start of 0.7 ns (the
    // most that the divider realignment leaves) within the lock budget of 316
    run_loop("acquisition +48 ps",                           48.0,  0.0, 0, 0, 100);
    run_loop("acquisition -48 ps",                          -48.0,  0.0, 0, 0, 100);
    run_loop("acquisition +48 ps, +1.1 MHz",                 48.0,  1.1, 0, 0, 100);
    run_loop("acquisition -48 ps, -2.3 MHz",                -48.0, -2.3, 0, 0, 100);
    run_loop("acquisition +48 ps, -4.0 MHz",                 48.0, -4.0, 0, 0, 100);
    run_loop("acquisition +48 ps, extra latency",            48.0,  0.0, 0, 1, 100);
    run_loop("acquisition -48 ps, +2.3 MHz, extra latency", -48.0,  2.3, 0, 1, 100);
    run_loop("acquisition +700 ps, +1.1 MHz",               700.0,  1.1, 0, 0, 316);
    run_loop("acquisition -700 ps, -2.3 MHz, extra latency", -700.0, -2.3, 0, 1, 316);
    run_loop("tracking +48 ps",                              48.0,  0.0, 1, 0, 100);
    run_loop("tracking -48 ps, +0.1 MHz",                   -48.0,  0.1, 1, 0, 100);
    run_loop("tracking +48 ps, extra latency",               48.0,  0.0, 1, 1, 100);
    // a supply step in lock: the edge jumps and the oscillator steps beyond the
    // proportional path's 0.5 MHz pull, which the 1/16 step alone takes 80 cycles to cover
    run_loop("tracking +20 ps, +1.5 MHz",                    20.0,  1.5, 1, 0, 60);
    run_loop("tracking -20 ps, -1.5 MHz, extra latency",    -20.0, -1.5, 1, 1, 60);
    run_loop("tracking -36 ps",                             -36.0,  0.0, 1, 0, 60);

    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed > 0);
  end

  initial begin
    #2ms;
    $display("FAIL  time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule

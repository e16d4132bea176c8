`timescale 1ns / 1ps

module hohlok_logic (
  input  logic        ref_clk,
  input  logic        early,
  input  logic        fb_clk,
  input  logic [3:0]  cnt_q,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        en,
  output logic        hold,
  output logic        cnt_en,
  output logic        cnt_clr,
  output logic [5:0]  coarse,
  output logic [6:0]  fine,
  output logic [1:0]  postdiv_sel,
  output logic        locked,
  output logic        ref_lost,
  output logic        cal_fail,
  output logic        calibrated
);

  localparam int UPPER_WIDTH = 11;
  localparam int COUNT_WIDTH = UPPER_WIDTH + 4;

  // resets
  // The fb and q3 clocks come from the oscillator, which is off while enable
  // is low, so those domains are held in reset with it.
  logic rst_pclk_n;
  logic rst_ref_n;
  logic rst_fb_n;
  logic rst_q3_n;
  logic rst_fb_count_n;
  logic osc_arst_n;

  assign osc_arst_n = presetn && en;

  sync_reset reset_pclk (.clk(pclk),     .arst_n(presetn),    .rst_n(rst_pclk_n));
  sync_reset reset_ref  (.clk(ref_clk),  .arst_n(presetn),    .rst_n(rst_ref_n));
  sync_reset #(.FALLING(1'b1)) reset_fb (.clk(fb_clk),   .arst_n(osc_arst_n), .rst_n(rst_fb_n));
  sync_reset #(.FALLING(1'b1)) reset_q3 (.clk(cnt_q[3]), .arst_n(osc_arst_n), .rst_n(rst_q3_n));

  // register block (pclk)
  logic        ctrl_start;
  logic        ctrl_run;
  logic        ctrl_force;
  logic [5:0]  ctrl_force_coarse;
  logic [6:0]  ctrl_force_fine;
  logic [3:0]  ctrl_kick;
  logic [5:0]  ctrl_sum_limit;
  logic [4:0]  ctrl_run_limit;
  logic [1:0]  ctrl_count_tolerance;
  logic        status_locked;
  logic        status_ref_lost;
  logic        status_loss_held;
  logic        status_cal_fail;
  logic        status_calibrated;
  logic [31:0] status_snapshot;

  apb_regs registers (
    .pclk            (pclk),
    .rst_n           (rst_pclk_n),
    .psel            (psel),
    .penable         (penable),
    .pwrite          (pwrite),
    .paddr           (paddr),
    .pwdata          (pwdata),
    .prdata          (prdata),
    .pready          (pready),
    .pslverr         (pslverr),
    .enable          (en),
    .start           (ctrl_start),
    .run             (ctrl_run),
    .postdiv_sel     (postdiv_sel),
    .force_codes     (ctrl_force),
    .force_coarse    (ctrl_force_coarse),
    .force_fine      (ctrl_force_fine),
    .kick            (ctrl_kick),
    .sum_limit       (ctrl_sum_limit),
    .run_limit       (ctrl_run_limit),
    .count_tolerance (ctrl_count_tolerance),
    .locked          (status_locked),
    .ref_lost        (status_ref_lost),
    .loss_held       (status_loss_held),
    .cal_fail        (status_cal_fail),
    .calibrated      (status_calibrated),
    .state           (status_snapshot[31:28]),
    .coarse          (status_snapshot[27:22]),
    .fine            (status_snapshot[21:15]),
    .count           (status_snapshot[14:0])
  );

  // pclk to ref
  logic       ref_enable;
  logic       ref_start;
  logic       ref_force;
  logic [5:0] ref_force_coarse;
  logic [6:0] ref_force_fine;
  logic [3:0] ref_kick;
  logic [5:0] ref_sum_limit;
  logic [4:0] ref_run_limit;
  logic [1:0] ref_count_tolerance;

  sync_2ff sync_enable_to_ref (.clk(ref_clk), .rst_n(rst_ref_n), .d(en),         .q(ref_enable));
  sync_2ff sync_force_to_ref  (.clk(ref_clk), .rst_n(rst_ref_n), .d(ctrl_force), .q(ref_force));

  sync_toggle sync_start_to_ref (
    .src_clk   (pclk),
    .src_rst_n (rst_pclk_n),
    .pulse_in  (ctrl_start),
    .dst_clk   (ref_clk),
    .dst_rst_n (rst_ref_n),
    .pulse_out (ref_start)
  );

  sync_bus #(.WIDTH(13), .RESET_VALUE({6'd32, 7'd64})) sync_force_codes_to_ref (
    .clk   (ref_clk),
    .rst_n (rst_ref_n),
    .d     ({ctrl_force_coarse, ctrl_force_fine}),
    .q     ({ref_force_coarse, ref_force_fine})
  );

  sync_bus #(.WIDTH(17), .RESET_VALUE({4'd8, 6'd16, 5'd17, 2'd1})) sync_gain_to_ref (
    .clk   (ref_clk),
    .rst_n (rst_ref_n),
    .d     ({ctrl_kick, ctrl_sum_limit, ctrl_run_limit, ctrl_count_tolerance}),
    .q     ({ref_kick, ref_sum_limit, ref_run_limit, ref_count_tolerance})
  );

  // reference domain
  logic [1:0]             gray;
  logic                   lost_any;
  logic                   lost_fb;
  logic                   hold_timeout;
  logic                   ref_lost_sync;
  logic                   ref_timer_fail;
  logic                   ref_q3_ready;
  logic [3:0]             state;
  logic                   frozen;
  logic                   loss_held;
  logic                   resume;
  logic                   hold_req;
  logic                   seq_cnt_en;
  logic                   seq_cnt_clr;
  logic                   seq_cal_fail;
  logic                   search_start;
  logic                   search_check;
  logic                   search_abort;
  logic                   search_busy;
  logic                   search_done;
  logic                   search_fail;
  logic                   search_beyond;
  logic [5:0]             search_coarse;
  logic [6:0]             search_fine;
  logic                   search_cnt_en;
  logic                   search_cnt_clr;
  logic [COUNT_WIDTH-1:0] search_count;
  logic [UPPER_WIDTH-1:0] count_upper;
  logic                   filter_start;
  logic                   filter_hold;
  logic [6:0]             filter_preset;
  logic                   filter_tracking;
  logic                   filter_rail_high;
  logic [5:0]             filter_rail_cycles;
  logic                   lock_enable;
  logic                   lock_found;
  logic                   fb_timer_fail;

  assign lost_any = lost_fb || hold_timeout;
  assign ref_lost = lost_any;

  // reference edges for the watchdog
  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n)
      gray <= 2'b00;
    else
      gray <= {gray[0], !gray[1]};
  end

  sync_2ff sync_lost_to_ref       (.clk(ref_clk), .rst_n(rst_ref_n), .d(lost_any),      .q(ref_lost_sync));
  sync_2ff sync_timer_fail_to_ref (.clk(ref_clk), .rst_n(rst_ref_n), .d(fb_timer_fail), .q(ref_timer_fail));
  sync_2ff sync_q3_ready_to_ref   (.clk(ref_clk), .rst_n(rst_ref_n), .d(rst_q3_n),      .q(ref_q3_ready));

  sequencer control (
    .clk           (ref_clk),
    .rst_n         (rst_ref_n),
    .enable        (ref_enable),
    .start         (ref_start),
    .force_codes   (ref_force),
    .force_coarse  (ref_force_coarse),
    .force_fine    (ref_force_fine),
    .timer_fail    (ref_timer_fail),
    .q3_ready      (ref_q3_ready),
    .lost_async    (lost_any),
    .lost_sync     (ref_lost_sync),
    .search_start  (search_start),
    .search_check  (search_check),
    .search_abort  (search_abort),
    .search_busy   (search_busy),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .search_beyond (search_beyond),
    .search_coarse (search_coarse),
    .search_fine   (search_fine),
    .fine          (fine),
    .tracking      (filter_tracking),
    .rail_high     (filter_rail_high),
    .rail_cycles   (filter_rail_cycles),
    .filter_start  (filter_start),
    .filter_hold   (filter_hold),
    .filter_preset (filter_preset),
    .lock_enable   (lock_enable),
    .locked        (lock_found),
    .state         (state),
    .coarse        (coarse),
    .hold_req      (hold_req),
    .cnt_en        (seq_cnt_en),
    .cnt_clr       (seq_cnt_clr),
    .frozen        (frozen),
    .loss_held     (loss_held),
    .resume        (resume),
    .calibrated    (calibrated),
    .cal_fail      (seq_cal_fail)
  );

  // The count bits are read while the gate is closed and every bit stands
  // still, so they need no synchronizer.
  band_search #(.COUNT_WIDTH(COUNT_WIDTH)) search (
    .clk        (ref_clk),
    .rst_n      (rst_ref_n),
    .start      (search_start),
    .check      (search_check),
    .abort      (search_abort),
    .coarse_now (coarse),
    .fine_now   (fine),
    .count_in   ({count_upper, cnt_q}),
    .busy       (search_busy),
    .done       (search_done),
    .fail       (search_fail),
    .beyond     (search_beyond),
    .coarse     (search_coarse),
    .fine       (search_fine),
    .cnt_en     (search_cnt_en),
    .cnt_clr    (search_cnt_clr),
    .count      (search_count)
  );

  loop_filter filter (
    .clk            (ref_clk),
    .rst_n          (rst_ref_n),
    .early          (early),
    .start          (filter_start),
    .start_tracking (filter_hold),
    .preset         (filter_preset),
    .kick           (ref_kick),
    .fine           (fine),
    .tracking       (filter_tracking),
    .acquiring      (),
    .at_rail        (),
    .rail_high      (filter_rail_high),
    .rail_cycles    (filter_rail_cycles)
  );

  // feedback count for the lock detector, both sides cleared by a lost reference
  logic       count_request;
  logic       count_busy;
  logic       count_done;
  logic [7:0] count_value;
  logic [7:0] fb_edges;
  logic       rst_lock_count_n;

  assign rst_lock_count_n = rst_ref_n && !frozen;

  sync_reset reset_fb_count (.clk(fb_clk), .arst_n(rst_fb_n && !lost_any), .rst_n(rst_fb_count_n));

  sync_handshake #(.WIDTH(8)) sync_fb_count_to_ref (
    .req_clk    (ref_clk),
    .req_rst_n  (rst_lock_count_n),
    .request    (count_request),
    .busy       (count_busy),
    .done       (count_done),
    .data_out   (count_value),
    .data_clk   (fb_clk),
    .data_rst_n (rst_fb_count_n),
    .data_in    (fb_edges)
  );

  lock_detect detector (
    .clk             (ref_clk),
    .rst_n           (rst_ref_n),
    .enable          (lock_enable),
    .early           (early),
    .sum_limit       (ref_sum_limit),
    .run_limit       (ref_run_limit),
    .count_tolerance (ref_count_tolerance),
    .count_request   (count_request),
    .count_busy      (count_busy),
    .count_done      (count_done),
    .count_value     (count_value),
    .locked          (lock_found)
  );

  assign locked   = lock_found && !frozen;
  assign cal_fail = seq_cal_fail || fb_timer_fail;
  assign cnt_en   = (seq_cnt_en || search_cnt_en) && !frozen;
  assign cnt_clr  = (seq_cnt_clr && search_cnt_clr) || frozen;
  assign hold     = hold_req && !hold_timeout;

  // fb domain
  logic fb_present;
  logic fb_run;
  logic fb_start;
  logic fb_resume;
  logic fb_locked;

  always_ff @(posedge fb_clk or negedge rst_fb_count_n) begin
    if (!rst_fb_count_n)
      fb_edges <= '0;
    else
      fb_edges <= fb_edges + 8'd1;
  end

  // The reference counts as alive once its domain has seen the enable, so a
  // reference that stopped before the enable is flagged at the first sample.
  ref_watchdog watchdog (
    .fb_clk       (fb_clk),
    .rst_n        (rst_fb_n),
    .sample_rst_n (osc_arst_n),
    .gray         (gray),
    .ref_alive    (ref_enable),
    .lost         (lost_fb),
    .present      (fb_present)
  );

  sync_2ff sync_run_to_fb    (.clk(fb_clk), .rst_n(rst_fb_n), .d(ctrl_run), .q(fb_run));
  sync_2ff sync_locked_to_fb (.clk(fb_clk), .rst_n(rst_fb_n), .d(locked),   .q(fb_locked));

  sync_toggle sync_start_to_fb (
    .src_clk   (pclk),
    .src_rst_n (rst_pclk_n),
    .pulse_in  (ctrl_start),
    .dst_clk   (fb_clk),
    .dst_rst_n (rst_fb_n),
    .pulse_out (fb_start)
  );

  sync_toggle sync_resume_to_fb (
    .src_clk   (ref_clk),
    .src_rst_n (rst_ref_n),
    .pulse_in  (resume),
    .dst_clk   (fb_clk),
    .dst_rst_n (rst_fb_n),
    .pulse_out (fb_resume)
  );

  lock_timer timer (
    .clk      (fb_clk),
    .rst_n    (rst_fb_n),
    .run      (fb_run),
    .restart  (fb_start || fb_resume),
    .locked   (fb_locked),
    .lost     (lost_fb),
    .present  (fb_present),
    .expired  (fb_timer_fail)
  );

  // q3 domain
  count_extend #(.WIDTH(UPPER_WIDTH)) extend (
    .cnt_q3       (cnt_q[3]),
    .rst_n        (rst_q3_n),
    .cnt_clr      (cnt_clr),
    .hold_req     (hold_req),
    .upper        (count_upper),
    .hold_timeout (hold_timeout)
  );

  // pclk side of the status
  sync_2ff sync_locked_to_pclk     (.clk(pclk), .rst_n(rst_pclk_n), .d(locked),     .q(status_locked));
  sync_2ff sync_ref_lost_to_pclk   (.clk(pclk), .rst_n(rst_pclk_n), .d(lost_any),   .q(status_ref_lost));
  sync_2ff sync_loss_to_pclk       (.clk(pclk), .rst_n(rst_pclk_n), .d(loss_held),  .q(status_loss_held));
  sync_2ff sync_cal_fail_to_pclk   (.clk(pclk), .rst_n(rst_pclk_n), .d(cal_fail),   .q(status_cal_fail));
  sync_2ff sync_calibrated_to_pclk (.clk(pclk), .rst_n(rst_pclk_n), .d(calibrated), .q(status_calibrated));

  // state, codes and count are read as one snapshot
  // The request is made again as soon as the last one is answered, so the
  // snapshot is a few reference cycles old.
  sync_handshake #(.WIDTH(32)) sync_status_to_pclk (
    .req_clk    (pclk),
    .req_rst_n  (rst_pclk_n),
    .request    (1'b1),
    .busy       (),
    .done       (),
    .data_out   (status_snapshot),
    .data_clk   (ref_clk),
    .data_rst_n (rst_ref_n),
    .data_in    ({state, coarse, fine, search_count})
  );

endmodule

current_design hohlok_logic

# clocks
# fb and q3 are the oscillator over 32, 125 MHz in lock. The band search runs the
# oscillator up to 4.52 GHz (141 MHz over 32), so both are timed at 7.0 ns.
# pclk at 50 MHz keeps two APB writes (two cycles each) 40 ns apart, beyond the
# three reference cycles in which the start toggle merges pulses.
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name fb_clk -period 7.0 [get_ports fb_clk]
create_clock -name q3_clk -period 7.0 [get_ports {cnt_q[3]}]
create_clock -name pclk -period 20.0 [get_ports pclk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set io_fraction 0.3
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay [expr {20.0 * $io_fraction}] -clock pclk $apb_inputs
set_output_delay [expr {20.0 * $io_fraction}] -clock pclk \
  [get_ports {prdata[*] pready pslverr en postdiv_sel[*]}]

# early leaves the retiming flop on the falling reference edge within the 1.0 ns
# of the retime_edge row, which 30 % of the half period covers.
set_input_delay [expr {4.0 * $io_fraction}] -clock ref_clk -clock_fall [get_ports early]
# the prescaler bits count the oscillator, as fb does
set_input_delay [expr {7.0 * $io_fraction}] -clock fb_clk [get_ports {cnt_q[0] cnt_q[1] cnt_q[2]}]

set_output_delay [expr {8.0 * $io_fraction}] -clock ref_clk \
  [get_ports {coarse[*] fine[*] cnt_en cnt_clr hold locked calibrated cal_fail}]
# ref_lost leaves the watchdog on the falling feedback edge
set_output_delay [expr {7.0 * $io_fraction}] -clock fb_clk -clock_fall [get_ports ref_lost]

# clock-domain crossings
# Each crossing is bounded by one period of its destination clock, counted without
# clock latency, and has no hold check. The procedure stops on a pattern that
# matches no pin, so that a renamed register cannot drop its exception.
proc crossing_pins { patterns } {
  set pins {}
  foreach pattern $patterns {
    set found [get_pins -quiet $pattern]
    if { [llength $found] == 0 } {
      set found [get_ports -quiet $pattern]
    }
    if { [llength $found] == 0 } {
      error "hohlok_logic.sdc: no pin matches $pattern"
    }
    set pins [concat $pins $found]
  }
  return $pins
}

proc crossing { bound sources patterns } {
  set pins [crossing_pins $patterns]
  set_max_delay $bound -ignore_clock_latency -from [get_clocks $sources] -to $pins
  set_false_path -hold -from [get_clocks $sources] -to $pins
}

# two-flop, toggle and bus synchronizers into the reference domain
crossing 8.0 pclk {
  sync_enable_to_ref.meta*/D sync_force_to_ref.meta*/D sync_start_to_ref.sync.meta*/D
  sync_force_codes_to_ref.sync.meta*/D sync_gain_to_ref.sync.meta*/D
  sync_status_to_pclk.sync_req.meta*/D
}
crossing 8.0 {fb_clk q3_clk} {
  sync_lost_to_ref.meta*/D sync_timer_fail_to_ref.meta*/D sync_q3_ready_to_ref.meta*/D
  sync_fb_count_to_ref.sync_ack.meta*/D
}

# The lock detector's count is sampled two flops after the acknowledge toggles,
# and the hold register stands still from then until the next request.
crossing 8.0 fb_clk {sync_fb_count_to_ref.data_out*/D}

# The band search reads the prescaler and the upper count bits two reference
# cycles after the gate has closed, when every bit stands still.
crossing 8.0 {fb_clk q3_clk} {search.count*/D}

# two-flop and toggle synchronizers into the feedback domain, the watchdog's on
# the falling edge
crossing 7.0 pclk {sync_run_to_fb.meta*/D sync_start_to_fb.sync.meta*/D}
crossing 7.0 ref_clk {
  watchdog.sync_gray_to_fb.meta*/D watchdog.sync_alive_to_fb.meta*/D
  sync_locked_to_fb.meta*/D sync_resume_to_fb.sync.meta*/D
  sync_fb_count_to_ref.sync_req.meta*/D
}

# status into the APB domain, the snapshot under its handshake
crossing 20.0 {ref_clk fb_clk q3_clk} {
  sync_locked_to_pclk.meta*/D sync_ref_lost_to_pclk.meta*/D sync_loss_to_pclk.meta*/D
  sync_cal_fail_to_pclk.meta*/D sync_calibrated_to_pclk.meta*/D
  sync_status_to_pclk.sync_ack.meta*/D sync_status_to_pclk.data_out*/D
}

# resets
# presetn is asynchronous, and every domain releases it through its own two
# flops, so it is bounded by the shortest period and has no removal check. The
# watchdog's sampling stages take the oscillator reset unsynchronized, and it is
# released only while the oscillator is off.
set_input_delay 0.0 -clock pclk [get_ports presetn]
set_max_delay 7.0 -ignore_clock_latency -from [get_ports presetn]
set_false_path -hold -from [get_ports presetn]
crossing 7.0 pclk {
  reset_fb.*/RESET_B reset_q3.*/RESET_B watchdog.sync_gray_to_fb.*/RESET_B
  watchdog.sync_alive_to_fb.*/RESET_B watchdog.gray_last*/RESET_B
}
crossing 7.0 q3_clk {reset_fb_count.*/RESET_B}

# The freeze flop is set at once by a lost reference, while the reference clock
# has stopped, and released on the reference clock.
crossing 8.0 {fb_clk q3_clk} {control.frozen*/RESET_B}

# The count clear and the hold request are released while q3 stands still.
crossing 7.0 ref_clk {extend.upper*/RESET_B extend.hold_*/RESET_B}

# ports driven from a second domain
# hold is gated by the q3 time-out, and the flags combine domains.
crossing 7.0 q3_clk {hold ref_lost}
crossing 8.0 fb_clk {cal_fail}

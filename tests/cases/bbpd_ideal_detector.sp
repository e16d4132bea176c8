* ideal sense amplifier with its own fb edges for the bbpd_saff bench's test, times in ps

.func edge_step(x) {0.5*(1 + tanh(x/3))}

.subckt ideal_detector clk fb fb_b q q_b supply ground
.param fall_at=5.5e-9 rise_at=9.5e-9 fb_width=20e-12

* fb crosses mid-rail fb_lag after its crossing with fb_b
bfb fb ground v = vdd*(1 - 0.5*(1 + tanh((time - fall_at - fb_lag)/fb_width))
+ + 0.5*(1 + tanh((time - rise_at - fb_lag)/fb_width)))
bfbb fb_b ground v = vdd*(0.5*(1 + tanh((time - fall_at + fb_lag)/fb_width))
+ - 0.5*(1 + tanh((time - rise_at + fb_lag)/fb_width)))

* distances from the threshold, positive for fb early
bfirst distance_first ground v = (fall_at - first - edge/2)*1e12
bq1 decision_first ground v = abs(v(distance_first)) > wrong_beyond*1e12
+ ? (v(distance_first) > 0 ? 0 : 1) : (v(distance_first) > 0 ? 1 : 0)
bthreshold threshold ground v = v(decision_first) > 0.5 ? after_early*1e12 : after_late*1e12
bsecond distance_second ground v = (second + edge/2 - rise_at)*1e12 + v(threshold)
bq2 decision_second ground v = abs(v(distance_second)) > wrong_beyond*1e12
+ ? (v(distance_second) > 0 ? 0 : 1) : (v(distance_second) > 0 ? 1 : 0)

* latch times
blatch1 latch_first ground v = (first + edge/2)*1e12 + (v(decision_first) > 0.5 ? high_ps : low_ps)
+ + 8*ln(1/max(abs(v(distance_first)), 1e-3))
blatch2 latch_second ground v = (second + edge/2)*1e12 + (v(decision_second) > 0.5 ? high_ps : low_ps)
+ + 8*ln(1/max(abs(v(distance_second)), 1e-3))

* outputs
bset set_b ground v = vdd*(1 - edge_step(time*1e12 - v(latch_first))
+ + edge_step(time*1e12 - (first + width + edge/2)*1e12) - edge_step(time*1e12 - v(latch_second)))
breset reset_b ground v = vdd
bq q ground v = vdd*(v(decision_first)*edge_step(time*1e12 - v(latch_first) - 30)
+ + (v(decision_second) - v(decision_first))*edge_step(time*1e12 - v(latch_second) - 30))
bqb q_b ground v = vdd - v(q)
rload supply ground 12k
rclk clk ground 1e6
.ends

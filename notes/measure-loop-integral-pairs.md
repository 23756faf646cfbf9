# The integral check read nothing on a locked tt run

With a settled start, a tt loop run was settled and held, was near the balance and had no slip, but
it printed integral_move = nan and missed lock. The check read the integral word only at clk_log cycles
whose decision pair was mixed, because Kp_hi adds or takes a unit where both decisions agree. That run's
limit cycle was two UP and two DN decisions, so every pair agreed and no cycle was read. The bank is now
read at every clk_log cycle, and Kp_hi's unit is taken off by the pair read at the same edge. The same
run then read a move of 0.33 of the release offset. A dead integral path still reads zero
(test_dead_integral_path_is_not_locked), and test_integral_levels_take_off_kp covers the UU/DD cycle.

The same run also showed a bench slip in the model's start. The model was given the release offset in
the preset run's fine unit (1.90 MHz at tt) as if it were the fit's (2.68 MHz), so it started 40 % too
far off. The offset now goes over in hertz.

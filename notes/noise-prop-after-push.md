# The proportional step read after the supply step was 40 % off

The slow run first made its proportional and unit steps just after the 45 ns supply step, each read over 2.5 ns against the still twin. At tt the proportional step came out at 0.29 MHz at 25 steps a cycle and 0.42 MHz at 50 steps on the same netlists. The supply step was still settling (2.8 % of its 6.8 MHz over the last 4 ns), and about 0.1 MHz of that drift fell into each 2.5 ns reading. The proportional and unit toggles are now made at the end of the kick run, on and off again, each read against the mean of the windows before and after, which takes out a steady drift, and they run at the kick run's 50 steps a cycle.

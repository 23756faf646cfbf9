# Sweep started before the regulator had settled

The transient starts from the DC operating point, where the oscillator is not yet running, and VREG then settles to the running load with a time constant near 35 ns. The swing follows VREG, so with 80 ns of start-up the first codes read about 1.5 % high (VREG 7 mV above its final value), and code 0 sets swing_max_vpp. The sweep now starts after 100 ns, when VREG is within about 3 mV. A faster regulator would shorten every segment of the bench by the same amount. The regulator was later made faster (notes/ldo_bias-slow-recovery.md), and the osc bench now starts its sweep at 40 ns, in mid band, where the end codes with the swing extremes come last.

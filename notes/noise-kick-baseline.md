# A kick seemed to shift the frequency for good

In the first probe the crossing times around each kick were compared with a quadratic fitted to the 5 ns before it. After a 5 fC kick at OUTP the residual kept growing at 10 to 40 fs/ns, as if the kick had moved the frequency. An unkicked twin showed that it had not: against the twin the phase stepped by 29 fs and settled to 34 fs within 3 ns, and the rest was the quadratic failing to follow VREG's settling, which still moved the frequency by about 60 kHz/ns at 30 ns.

The kick run now fits every crossing at once, as a cubic spline in the crossing index with knots every 6 ns plus one step for each kick, leaving out the 2.4 ns after each kick. The kicks alternate in sign, so the spline cannot take up their sum. Each kick is placed by stopping the run, measuring the last rising crossing and the period, and altering the kick's time and charge. Every stop leaves a small phase error, so the fit of the sensitivities carries one offset common to all kicks (0.04 mrad at 100 steps a cycle, 2 mrad at 50). ngspice's meas does not accept v(outp,outn), so the difference is taken into a vector first.

The signs first alternated along the whole plan. Once the plan held four nodes, every kick at a node had the same sign, the offset could not be told from the mean of that node's sensitivity, and the flicker of the cross-coupled pair, which goes through exactly that mean, moved by 9 dB between two runs at tt. The signs now alternate at each node.

Even with the signs alternating at every node, the cross-coupled pair's flicker share rests on the small mean of the sensitivity between OUTP and TAIL, and it moved from -115.3 to -110.8 dBc/Hz at tt between runs on two versions of osc_core. It stays some 20 dB under the total.

# drift: short holds read the coarse bits differently at the two ends

With the loop's holds (7 ns for a coarse state, 2.5 ns for a fine state, 1.5 ns read at the end of each), the ss_bcs crossing chose code 34 at −40 °C and code 35 at 125 °C, and the drift came out +9.3 MHz in one direction and −3.4 MHz in the other. The frequency of each state, read in 0.75 ns pieces, was still moving when the state ended. At −40 °C code 1 rose 5 MHz over its last 5 ns, and the higher codes rang by ±5 MHz with a period of 3 to 4 ns as the amplitude trim settled. VREG itself crept up 10 to 20 mV over the first 30 ns, because the regulator settles with a time constant of about 10 ns at slow. The fit's bit 0 then differed by 6 MHz between the ends, which no tank does.

The bench now waits 30 ns before the first state, holds each coarse state for 10 ns and each fine state for 4 ns, and reads the last 3 ns, about one period of the ringing. The same crossing then chose code 35 at both ends with a drift of −0.7 and +0.7 MHz, and the last two 1.5 ns pieces of every coarse state agreed within 0.6 MHz. A corner takes 260 to 320 CPU-seconds on a loaded machine (98 ns at 50 steps a cycle, two ends).

A faster regulator would shorten the wait. A 1 kΩ rppd in series with the Miller capacitor raised the margin with no load by about 8° but lowered the crossover, and with the Miller capacitor halved and a 2 kΩ resistor the crossover stayed near 20 MHz while the margin with no load fell to 45° at fast. Neither was kept.

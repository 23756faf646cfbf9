# Oscillator sweep over the run time limit

With both oscillators in one ngspice session at 100 steps a cycle, both fine ends of all 64 codes and holds long enough to read each state within 0.5 MHz and 0.3 % of its settled value, the osc bench simulated 685 ns and was stopped by signoff's 25-minute limit at tt. The two-oscillator deck runs at about 0.2 ns of simulated time a second. The sweep now reads every code at the fine end it is at and only the range codes (every eighth and the last) at both ends, and the fine span of the other codes is interpolated in code between them for the band overlap. Halving the holds, to 2.5 to 8.5 ns by the bit that moves, passed at tt (worst drift 1.74 %) and at fast, but a scratch run at slow failed the 2 % swing guard at code 35 (2.8 %), because the amplitude loop rings longest there. The holds for a bit switched in are now 4.5 to 12.5 ns and those for a bit switched out 2.5 to 7.5 ns, which keeps the drift near 1 % at slow, and the sweep simulates 322 ns.

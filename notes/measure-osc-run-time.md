# Oscillator sweep over the run time limit

With both oscillators in one ngspice session at 100 steps a cycle, both fine ends of all 64 codes and holds long enough to read each state within 0.5 MHz and 0.3 % of its settled value, the osc bench simulated 685 ns and was stopped by signoff's 25-minute limit at tt. The two-oscillator deck runs at about 0.2 ns of simulated time a second. The sweep now reads every code at the fine end it is at and only the range codes (every eighth and the last) at both ends, and the fine span of the other codes is interpolated in code between them for the band overlap. The holds were halved, to 2.5 to 8.5 ns by the bit that moves, so the sweep simulates 277 ns. Each state's window is still held to the 2 % swing guard.

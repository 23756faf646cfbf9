# Oscillator sweep over the run time limit

With both oscillators in one ngspice session at 100 steps a cycle, both fine ends of all 64 codes and holds long enough to read each state within 0.5 MHz and 0.3 % of its settled value, the osc bench simulated 685 ns and was stopped by signoff's 25-minute limit at tt. Reading every code at one fine end and the range codes at both, with holds of 2.5 to 12.5 ns, brought it to 322 ns, about 30 CPU-minutes a corner, and every time-out was tripled to let it finish.

The bench now runs each oscillator in its own ngspice session, both at once, at 36 steps a cycle. Trap then reads the frequency about 0.25 % low, and every frequency is divided by one less the bias computed from the steps taken in its own window (the printed trap_bias_pct is the largest). The prop step, the fine unit and the band overlap are differences and barely move with it. Only the codes that a row judges are read, each at both fine ends: eight adjacent pairs across the carries of bits 2 to 5 (0 and 1, 3 and 4, 7 and 8, 15 and 16, 31 and 32, 47 and 48, 55 and 56, 62 and 63). They hold both range ends and the ends of the four tail segments, where the swing extremes lie. No band is interpolated, and the overlap between codes inside a group of eight is not read. Three codes (48, 16 and 31) are passed through unread so that no step exceeds 16 codes. A coarse step is held 6 ns, or 9 ns when bit 4 or 5 moves, and a fine step 3.5 ns. At 2 ns and 2.5 ns a fine step left 2.2 % and 2.1 % of swing drift across the window at fast, against the bench's 2 % guard.

The self-biased session adds the 31-to-32 step held 70 ns, a 5 µA step into the trim reference held 70 ns and a 5 % supply step held 25 ns, and simulates 415 ns. The fixed-bias session read the same pairs in 234 ns, about 250 CPU-seconds a corner. In the CI run of commit 849d296 its swing was least at code 63 with the fine units low and largest at code 0 with them high at every corner, so it now reads only the tail segments' ends (0, 15, 16, 31, 32, 47, 48 and 63) at both fine ends, upward in steps of at most 15 codes, in 129 ns. At fast, run with `--corner fast`, it took 152 CPU-seconds against 280 and read 2.297 and 2.503 Vpp at those states against 2.319 and 2.508, the difference coming from the codes that came before them. At slow it took 128 CPU-seconds against 242 and read 1.729 and 2.284 Vpp against 1.766 and 2.316, because code 0 is now read first, 50 ns from rest, while the bias still settles. The self-biased session's figures were the same to the last digit at both corners. Each session prints its own CPU time, and the oscillator results give both.

The trim settles with a time constant of 10 to 28 ns, so a swing read 6 to 9 ns after a coarse step still carries part of the fast loop's error. At code 32 (fine high) at tt the sweep read 2.03 Vpp, and the same state read 1.92 Vpp after a 45 ns hold (scratch settings with the reference at 0.565 of VREG).

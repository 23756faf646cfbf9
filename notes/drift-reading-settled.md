# drift: states read while the trim still slewed

The drift bench held its start for 30 ns, each fine state for 4 ns and each coarse state for 10 ns, and
read the last 3 ns of each. In a `benches/drift.py --corner tt` run at −40 °C from the same start
(the working copy just before commit 14c3999, schematic), TX had reached 0.51 V at 34 ns
against its settled 0.63 V, the trim error (VT − VTR) was −86 mV against −9.2 mV, and the tank ran at
8.548 GHz against the 8.580 GHz that it held from 70 ns on. The fine_high state was therefore read
32 MHz (about 11 fine units) low, and the fine unit and the bands were fitted from states that each read
a different point of the trim's slew. The CI run of a6ba115 found bands 25 and 26 at tt with drifts of
+0.9 and −9.3 MHz, and with settled readings both ends find band 26 (section 2). The cause of the old
asymmetry was not traced beyond this.

## 1. Fix

Every state is now held until it has settled, in one run a temperature end. The start is the first
state, taken from the operating point with the tank kicked, so the slow nets (TX, VT, VK, VREG and the
bias) reach their running values in the bench's own run before anything is read. After each bank step
the deck checks the oscillator every nanosecond. A check compares the mean frequency over two windows of
36 tank cycles, ending at the last rising crossing, and the mean trim error over the same windows. A state
ends after two checks in a row have passed, and the bench fails if a state reaches its cap first. The
bench then reads the record again in Python, with the same windows, and refuses any reading beyond the
limits below.

The limits and holds are listed in the table below.

| item | value |
|---|---|
| frequency slope | at most 20 kHz/ns (the deck's own check at 18) |
| trim error slope (VT − VTR) | at most 0.1 mV/ns (the deck's own check at 0.09) |
| start, least hold and cap | 30 ns and 250 ns |
| fine state, least hold and cap | 11 ns and 80 ns |
| coarse state, least hold and cap | 11 ns and 100 ns |
| windows start after a bank edge | at least 1 ns |

The bench prints the worst slope of any reading and bounds what it can still move the word. A trim that
settles with at most 30 ns (the slowest time constant at any corner) moves a reading by at most its slope
times 30 ns, given in fine units as `reading_drift_bound_units`.

Note that ngspice keeps a measured value to seven digits. A crossing time near 100 ns is then held to
10 fs, which limited the deck's slope to steps of about 100 kHz/ns, so the deck measures each window's
width with `trig` and `targ` (a 4.5 ns width held to 1 fs). Windows of 24 cycles left about ±30 kHz/ns
of scatter in the Python reading of a settled state at tt, and 36 cycles about ±10 kHz/ns.

## 2. Results

The table below is from `signoff sim signoff/pistil.toml drift --corner C` on the schematic, tt at commit
14c3999 and slow and fast at commit f32051f (the same bench with a docstring and columns changed). A
second tt run at commit 5522b0c printed the same figures to the last digit, with 967 CPU-seconds.

| figure | tt | slow | fast |
|---|---|---|---|
| least margin (units) | 14.18 | 13.47 | 13.66 |
| band, from cold / from hot | 26 / 26 | 7 / 7 | 51 / 51 |
| drift, warming / cooling (MHz) | −4.49 / +4.86 | −1.22 / +1.29 | −8.52 / +9.35 |
| worst reading slope (kHz/ns) | 17.5 | 17.4 | 16.9 |
| reading drift bound (units) | 0.20 | 0.19 | 0.20 |
| simulated, cold / hot (ns) | 308 / 461 | 332 / 528 | 286 / 328 |
| CPU-seconds | 889 | 987 | 702 |

At tt the start settled in 95 ns at −40 °C and 133 ns at 125 °C. The fine step took 33 and 66 ns, and
codes 31 and 63, which also switch the tail segments, took 51 to 60 ns each. The fixed holds had given
98 ns a temperature end and about 334 CPU-seconds a corner.

Every reading passed both limits in Python at every corner, and the records were read at both ends
and at every state end of every corner (tt from the second run). At each temperature end the tank started within 2 to 6 ns of
the kick, TX rose from about 0 V, and VREG settled at its running value (0.93 V at tt, 0.96 V at slow,
0.88 to 0.89 V at fast) before the first reading. With settled readings the two directions agree at
every corner within 0.9 MHz in size, and each corner finds the same band from both ends.

## 3. CPU time

The three corners take 2,578 CPU-seconds (43 CPU-minutes) against the 15.3 CPU-minutes of the fixed
holds in the CI run of a6ba115, so CI on two cores rises by about 28 CPU-minutes. Most of it is the
start (82 to 159 ns) and the fine step and top two coarse bits, where the trim settles with its own
time constant. The bench is given 35 minutes a corner, against 16 minutes of wall time at slow on a
loaded machine. A cheaper start was not tried. It would take the slow nets from a run at a coarser step
and then settle the 36-step run from them, and it would need its own check that the fit does not move.

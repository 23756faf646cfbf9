# Swing still moving after a coarse step at ff, −40 °C and 1.26 V with wcs passives

At the ff_wcs crossing the osc bench stopped at the same first coarse step as at ss_cold
(notes/crossings-osc-ss_cold.md) and printed no figure. After the step from code 32 to code 47 at
56 ns the swing fell by 2.1 % across the read window that ends at 62 ns, just over the bench's 2 %
check, so every osc row is unmeasured at this crossing.

The swing fell from 1.66 to 0.91 Vpp within 1.25 ns of the step, while VREG rose from 0.889 to
0.924 V and VT from 0.525 to 0.688 V over 2.5 ns. It recovered to 1.64 Vpp by 4.5 ns without an overshoot and
then sagged to 1.54 Vpp at 6 ns, while VT, having undershot to 0.510 V, climbed back.

With the bench's settle check lifted, the same record gave the figures below. Two states drifted by
more than 2 %, code 47 fine high (2.1 %) and code 31 fine low (9.0 %, right after the step from 32 to
31 that switches every bit and both tail segments), so these figures are a reading of an unsettled
record and are not the bench's. Two settling rows would also miss here.

| figure | value | limit |
|---|---|---|
| lowest and highest frequency | 7.041 and 8.300 GHz | at most 7.80, at least 8.20 |
| least band overlap | 44.6 % | at least 10 |
| smallest and largest swing | 1.559 and 1.790 Vpp | at least 0.6, at most 2.4 |
| fine unit, proportional step | 2.43 MHz, 0.358 MHz | at most 3.5, 0.2 to 0.5 |
| trim return, trim time constant | 0.916, 11.6 ns | at least 0.75, at least 10 ns |
| tail share at the zero crossings | 0.216 | at most 0.08 (missed at every corner) |
| settling after the bank step 31 to 32 | 41.2 ns | at most 40 |
| settling after the supply step | 23.0 ns | at most 22 |
| largest device voltage | 1.330 V | at most 1.5 |

The highest frequency keeps only 100 MHz over its 8.20 GHz limit here, against 8.86 GHz at the
locked fast corner. The two differ only in their passives, and cap_cmim moves by about 10 % between
bcs and wcs.

The circuit was not changed here. The case is listed in `signoff/pending` under crossings.

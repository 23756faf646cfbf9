# div_cml2 running free at ff, −40 °C and 1.26 V with wcs passives

## 1 Failure

At the ff_wcs crossing the former div_cml2 (a 120 µm tail on IB, the clock pair on the tank) ran
free in the dead chain of the div bench, whose divider inputs are both held at 0.95 V. The bench
counted 3677 edges against the `divider_free_running` limit of 0, while the driven chain counted
every div32 and div64 period at 1.0 Vpp. The output started to ring during the 5 ns supply ramp and
from 10 ns on it oscillated at 6.24 GHz with 0.20 Vpp differential, which cml2cmos turned into a full
clock.

## 2 Cause

The crossing differs from the locked fast corner only in its passives. The rppd sheet resistance is
286 Ω/sq at wcs against 234 Ω/sq at bcs, so the latch loads were 22 % larger at the same tail
current, and the latch loop gain rose above one.

## 3 Fix

div_cml2 now sets its clock pair current from a constant-gm cell whose resistor is an rppd replica
of the latch loads, and an input stage drives the clock pair through coupling capacitors
(notes/dividers-cml2-replica-tail.md). The crossing was rerun alone with `signoff sim
benches/crossings.toml div --corner ff_wcs --samples 0 -j 1` at commit 7054cdb, on the schematic.
Its results are given below.

| Row | Figure | Limit |
|---|---|---|
| divider_free_running | 0 edges | 0 |
| divider_count (1.0 Vpp, 0.932 Vpp at the pins) | 0 periods | 0 |
| divider_count_floor (0.6 Vpp, 0.549 Vpp at the pins) | 0 periods | 0 |

The dead chain toggled during the ramp and was static from 10 ns to the end of the 110 ns record,
with the div_cml2 output within 4 mV of balance. The run took 164 CPU seconds.

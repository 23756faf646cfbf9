# Model settles later than the transistors from the same start

The model settled in 146 ns from the tt transistor run's start, against 69 ns on transistors (CI run
of b5e5357). The cause is in the start state that the model is given, not in its loop. The
transistor run of the same start (loop bench at tt, release offset -1.15 units, 69 ns settling) was
read again, and the tank frequency was taken from each div32 period, in fine units of 2.68 MHz from
32 x fref, with the thermometer count beside it. The table below gives that reading.

| div32 edge | frequency offset | units | |
|---|---|---|---|
| 23.0 ns | -1.45 | 9 | held |
| 31.0 ns | -1.30 | 9 | held |
| 35.0 ns | -1.17 | 9 | held, window of the release offset |
| 43.0 ns | -1.01 | 9 | released at 45.8 ns |
| 47.0 ns | -0.73 | 9 | |
| 51.0 ns | -0.60 | 9 | |
| 55.0 ns | +0.32 | 10 | first unit from the loop |
| 67.0 ns | +0.74 | 10 | |
| 83.0 ns | +0.84 | 10 | |
| 115.0 ns | -0.10 | 9 | settled |

With its word held, the tank runs about 0.03 units faster every nanosecond (about 80 kHz/ns), and
from 23 to 115 ns it moves by 1.35 units at the same word, which is the amplitude trim and VREG still
settling. The release offset is read at 35 to 40 ns, so the tank is already about 0.5 units closer to
lock at release and goes on closing the gap by itself. Kp_hi (one unit) then carries the tank past
lock within three REF cycles, and the phase error falls at 1.1 ps a cycle.

The model holds the whole -1.15 units for the whole record. Kp_hi leaves it 0.15 units slow, so its
error keeps growing for ten REF cycles until the integral (1/32 unit a decision) has built up, and it
settles late. Started at -0.6 units instead, the offset the transistors show just after release,
the same model settled in 98 ns.

The agreement row therefore needs a transistor run that is settled at release (a longer hold before
the phase pause), or a model start that carries the measured drift (the offset at release and its
slope from two held windows). The settling run's start handling is left as it is.

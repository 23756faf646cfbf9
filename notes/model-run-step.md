# Model bench CPU time

In the CI run of b5e5357 the model bench took 35.7 CPU-minutes over its nine runs (three corners,
each at its own reference and at both reference ends for the cold start). Each run was timed at tt
with one ngspice at a time, and the table below gives where its 225 CPU-seconds went.

| run | simulated | at 50 ps | at 200 ps |
|---|---|---|---|
| oscillator fit (transistors, 2.5 ps) | 98 ns | 150.7 s | 150.7 s (unchanged) |
| cold start, steady low gear, relock | 48 us, now ends 5.1 us after the step | 27.8 s | 8.2 s |
| transfer, high gear | 20.3 us | 22.6 s | 8.0 s |
| transfer, low gear | 22.3 us | 24.1 s | 8.7 s |

The behavioural runs were held at 50 ps by the largest step alone (one step in 47 ps on average), so
the cold start and the transfers now run at 200 ps. The detector only reads the sign of the lag at
each REF edge and the dividers only count the tap, so the figures barely moved. Each corner was run
from one fit at both steps, and the table below gives the figures at 50 ps and at 200 ps.

| figure | tt | slow | fast |
|---|---|---|---|
| cold lock (us) | 18.44 and 18.44 | 20.44 and 20.44 | 21.72 and 21.72 |
| relock (us) | 2.296 and 2.272 | 2.239 and 2.247 | 2.323 and 2.323 |
| high-gear bandwidth (MHz) | 9.600 and 9.598 | 9.823 and 9.829 | 10.15 and 10.22 |
| low-gear bandwidth (MHz) | 2.552 and 2.577 | 3.159 and 3.163 | 2.117 and 2.064 |

The settling run for the agreement row keeps 50 ps. The cold-start run also stops once the relock
span after the step is covered, instead of running a fixed 48 us. With the fine unit four times
larger, as the bench's circuit fault makes it, the high-gear bandwidth at 200 ps read 30.6 MHz at tt.

The fits took 150, 156 and 179 CPU-seconds at tt, slow and fast, and the behavioural runs now take
24 to 26 CPU-seconds a run. The nine runs come to about 28 CPU-minutes, of which the nine fits are
24. The fit's states, holds and step are what the loop's presets stand on, and a 5 ps fit is not
accurate enough (model-fit-step.md), so the bench cannot reach 15 CPU-minutes while every run makes
its own fit.

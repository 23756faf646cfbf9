# Relock over 3 us on the model

The model bench steps the reference phase by 500 ps 10 us into steady low gear and times the
relock from the step to the next rising edge of `locked`. Every run so far took 3.37 to 3.51 us
against the specification's 3 us. The table below gives the timeline of the slow corner at
255 MHz, read from the run's `locked`, count gate and phase error waves.

| event | time after the step |
|---|---|
| loss of lock, count window opens | 0.34 us |
| phase error back within 5 ps for good | 1.93 us |
| first count window closes, count within tolerance | 2.37 us |
| second count window opens | 2.42 us |
| lock asserted | 3.37 us |

The slew itself fits the plan's 1.5 us. Lock follows the settled phase by 1.44 us where the plan
allows about 0.3 us for qualification. The qualification window restarts at every long decision run
and every move of the integral word beyond the `still` setting, and with the default settings
(qualify 16, still 64) it ran out only about 1.4 us after the phase had settled. The count window
that opened at loss of lock closed in time and is not the cause. The row stays open until the
lock detector qualifies faster after a slew. The model itself was not changed for this row.

# Whole transistor loop at slow and fast

`make lock-corners` ran the whole transistor loop at slow and fast with a 480 ns record on commit
c550c46 (schematic), both corners at once beside other runs. Both locked, and every lock check was met.

| figure | slow | fast |
|---|---|---|
| release offset | 1.07 fine units | 0.95 fine units |
| first edge after release, div32 minus REF | 152.5 ps | 108.3 ps |
| detector balance | 172.6 ps | 88.6 ps |
| settling time from release | 189 ns | 152 ns |
| record after release | 488 ns | 486 ns |
| integral word's move, share of the release offset | 1.14 | 1.03 |
| hold mean from the balance | 7.5 ps | 4.0 ps |
| limit cycle, peak to peak | 7.0 ps over 10 REF cycles | 7.7 ps over 9 REF cycles |
| supply power, locked | 15.3 mW | 19.7 mW |
| model settling from the same start | 139 ns (27 % off) | 173 ns (14 % off) |
| loop run's CPU time | 2556 s (0.214 ns a CPU-second) | 2761 s (0.199 ns a CPU-second) |
| bench's CPU time | 2987 s | 3211 s |

The phase error of every REF edge was plotted with `benches/plot_lock.py` and read at both ends. At
slow the first edges sit at 151 ps, the phase falls to 148 ps for about 40 ns while the integral word
turns the frequency, rises to 182 ps at 190 ns and holds between 175 and 181 ps to the last edge at
488 ns. At fast the phase falls from 109 ps to 83 ps in 60 ns, turns back to 93 ps by 170 ns and holds
between 89 and 97 ps to the last edge at 486 ns. Each record is longer than twice its settling plus the 80 ns hold (458 ns at slow, 384 ns at fast).

The model settled within 20 % of the transistors at fast but not at slow, so `model_agreement` stays
open there too.

# Loop decks at reltol 2e-3

CI used 206 CPU-minutes in the run of commit 849d296, and the loop bench took 70 of them. The whole
transistor deck was profiled with `.option acct` over 12 ns at tt, on the CI run's own loop deck: 83 %
of the time went to loading the device models (about 430 PSP transistors), and 993 of its 7214 time
points were rejected, at 3.1 Newton iterations a point. With reltol 2e-3 in place of the default 1e-3
the same 12 ns took 17,521 iterations against 22,119 and rejected 443 points, and the time a run takes
falls with the iterations, because the load dominates.

Every deck that serves the loop run (the oscillator fit, the detector sweep, the preset run and the
loop run) then took reltol 2e-3, so that the presets still follow the run's own steps. The loop bench
was run with `--corner` beside about seven other runs and compared with the CI run of 849d296, which
ran beside about as many:

| figure | tt, 1e-3 | tt, 2e-3 | slow, 1e-3 | slow, 2e-3 | fast, 1e-3 | fast, 2e-3 |
|---|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 | 1 |
| settling (tt) or model settling (slow, fast) | 65 ns | 61 ns | 111 ns | 135 ns | 120 ns | 157 ns |
| phase moved toward the balance in ten cycles | | | 6.7 ps | 7.6 ps | 14.3 ps | 13.7 ps |
| fit's code-0 frequency | 8.46633 GHz | 8.46635 GHz | | | | |
| fine unit, preset run | 1.938 MHz | 1.850 MHz | 2.301 MHz | 2.139 MHz | 2.969 MHz | 2.975 MHz |
| fit's fine unit | 2.681 MHz | 2.627 MHz | 2.738 MHz | 2.707 MHz | 2.752 MHz | 2.707 MHz |
| start offset (`loop_preset`) | 0.32 units | 0.01 units | 0.11 units | 0.12 units | 0.21 units | 0.20 units |
| deck speed, simulated ns a CPU-second | 0.213 | 0.257 | 0.223 | 0.249 | 0.218 | 0.219 |
| bench CPU time | 2289 s | 1916 s | 912 s | 862 s | 978 s | 953 s |

The lock checks were met at every corner at both settings. The preset run's fine unit moved by up to
7 % at slow, about as much as its two readings move with the trim's settling there, and the model's
settling moved with its fit. The time saved varies with the load beside a run, from 3 % at fast to
16 % at tt.

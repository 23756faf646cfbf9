# Relock over 3 us from a stale model library

The model bench's relock of 3.37 to 3.51 us after the 500 ps step came from a logic library
built before three fixes to lock detection, not from the logic as it stands. The bench loads
`build/model/lib/pistil_model.so` as it finds it and only checks that the file exists, and the
library had not been rebuilt after the net count weight, the qualification restart and the count
window stage were fixed. The tt run at 250 MHz shows two of them. Lock was lost 0.36 us after
the step, which is the delay of the half-weight net count. A second count window opened 56 ns
(7 clk_log cycles) after the first closed, where the current window stage waits 12 cycles and
opens no second window while the count is good. Once the library was rebuilt from the current
sources, the same deck with the same oscillator fit relocked in 2.33 us instead of 3.44 us.

A scratch build of the library brought the lock detector's qualification, count and long-run
flags out on spare outputs. After the step the last decision run longer than `run_limit` ends
as the phase settles, 1.6 to 1.9 us after the step, and qualification passes one window of 64
clk_log cycles (0.51 us) later. No word move restarted the window at any corner. The count
window that opens at loss of lock is read 2.2 to 2.3 us after the step. The relock is set by
whichever comes last, which is qualification at tt and slow (by up to 0.12 us) and the count
window at fast. The logic was not changed.

The table below gives the model bench with the rebuilt library, each run with its own
oscillator fit.

| corner | reference | lock lost | phase within 5 ps | count window closes | relock |
|---|---|---|---|---|---|
| tt | 250 MHz | 0.15 us | 1.79 us | 2.21 us | 2.33 us |
| slow | 245 MHz | 0.16 us | 1.88 us | 2.27 us | 2.42 us |
| slow | 255 MHz | 0.15 us | 1.75 us | 2.18 us | 2.27 us |
| fast | 245 MHz | 0.15 us | 1.71 us | 2.26 us | 2.32 us |
| fast | 255 MHz | 0.15 us | 1.56 us | 2.17 us | 2.23 us |

The library must be rebuilt with `make model` after any change under `rtl/` before a model run
outside CI, because CI builds it from source and a local run does not.

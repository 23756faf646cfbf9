# The kick run does not need 200 steps a cycle

The kick run was first written for 100 steps a cycle, and its 28 kicks with 16 ns of start took about 5 CPU-minutes, which left too little of the bench's 8 CPU-minutes for the slow run. The same kick plan was run at tt at 50, 100 and 200 steps a cycle on the same netlists, and the fitted sensitivities compared. The table below gives each node's rms sensitivity in rad/fC.

| node | 50 steps | 100 steps | 200 steps |
|---|---|---|---|
| OUTP | 0.000435 | 0.000455 | 0.000452 |
| TAIL | 0.000639 | 0.000652 | 0.000593 |
| GA | 0.002770 | 0.002747 | 0.002596 |
| VK | 0.001180 | 0.001266 | 0.001257 |
| S1 | 0.000180 | 0.000181 | 0.000152 |

The tank's sensitivity, which sets most of the white part, moves by 4 % from 50 to 200 steps, and every node stays within 20 % (S1, the smallest, is the loosest). That is under 0.5 dB of phase noise for the sources that matter, so the kick run uses 50 steps a cycle. The common offset of the stops grew from 0.9 mrad at 200 steps to 2.1 mrad at 50 and is taken out by the fit. The fit residual was 2.0 to 2.2 fs rms at every step count.

The slow run and its still twin were also run at 25 and 50 steps a cycle at tt on the same netlists. The settled sensitivity at TX was 17.97 and 17.63 rad/pC and the supply pushing -341.9 and -348.4 MHz/V, so the pair, whose trap error cancels, now runs at 20 steps a cycle to keep the bench near 8 CPU-minutes.

# drift at 36 steps a cycle

The drift bench ran at the loop run's 2.5 ps step (50 steps a cycle at 8 GHz) and took 391 to 453
CPU-seconds a corner in the CI run of commit 4e201ba. Every state frequency is already divided by trap's
bias (notes/drift-trap-placement.md), and the bias differs between the two ends by under 0.002 units,
so the bench was run at 36 steps a cycle with `benches/drift.py --corner C --steps 36` at each corner,
beside about eight other runs, on the netlists of that commit.

| figure | tt, 50 | tt, 36 | slow, 50 | slow, 36 | fast, 50 | fast, 36 |
|---|---|---|---|---|---|---|
| least margin (units) | 9.58 | 9.49 | 13.95 | 14.01 | 13.77 | 13.84 |
| warming drift (MHz) | +0.90 | +0.93 | +1.58 | +1.54 | +0.53 | +0.65 |
| cooling drift (MHz) | -9.17 | -9.32 | -1.61 | -1.57 | -0.52 | -0.63 |
| bands, from cold / from hot | 25 / 26 | 25 / 26 | 6 / 6 | 6 / 6 | 50 / 50 | 50 / 50 |
| CPU-seconds | 400 | 334 | 375 | 333 | 376 | 344 |

The 50-step figures are from `--corner` runs of the same netlists; the CI run of 4e201ba gave the same
margins, with 442, 453 and 391 CPU-seconds at tt, slow and fast. The bands and margins held, and the drifts moved by up to 0.12 MHz,
0.05 fine units. The bench now runs at 36 steps a cycle. It saves about 10 to 15 % of its CPU time,
less than the 28 % of the steps; what else takes its time was not profiled.

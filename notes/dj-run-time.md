# dj bench over its 20-minute share of CI

The dj bench must stay under 20 CPU-minutes, presets included. At slow it takes about 60, and the
figures below are from its runs on this machine beside five other benches.

| part | step | simulated | CPU |
|---|---|---|---|
| detector sweep | 0.625 ps | 130 ns | 360 s (95 s at 2.5 ps) |
| oscillator fit for the band and the start voltages | 2.5 ps | 98 ns | about 240 s |
| loop run, three readings, phase pause and 128 ns of low gear | 0.625 ps | 254 ns | about 3,150 s |

The loop deck runs at about 0.08 simulated ns a CPU-second at 0.625 ps, against 0.21 to 0.24 at
2.5 ps. The readings were shortened from 40 ns to the first and 13 REF cycles between readings to
30 ns and 10 cycles, which took about 25 ns off the run, but fewer cycles between readings leave
the amplitude trim less time to settle (notes/dj-word-trim.md). The detector's balance came out in
the same 6 ps bin of its sweep (172.6 ps at slow) at 2.5 ps and at 0.625 ps, so the finer step buys
nothing there, but the sweep was kept at 0.625 ps because every deck that serves the run uses the
run's step.

Parallel segments started from different near-lock states would shorten the wall time but not the
CPU time, because each segment pays for its own readings and phase pause, about half of one run.
The run is not split, and no long run was made to compare against.

## The 90-minute stop

The first run of the high-gear release (notes/dj-word-trim.md, attempt 2) ran beside a CI run on eight
cores, simulated 0.055 ns a CPU-second and was stopped by the bench's 90 minutes at 267 of its 355 ns,
so it gave no figure. Its record is 355 ns against the 254 ns of the earlier runs. benches/dj.toml now
gives it 150 minutes, and the next run, beside a CI run on two other cores, finished in 6442 s of its
loop run (113 CPU-minutes for the bench).

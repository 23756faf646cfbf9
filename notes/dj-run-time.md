# dj bench over its share of CI

Bench dj in signoff/pistil.toml is the short form that CI runs at slow. It takes the band and the
first word from the loop bench's oscillator fit, the balance from two detector sweeps, and the slow
nets from a settle run of the loop deck at 2.5 ps with the logic held. The jitter run at 0.625 ps
then trims the word once and releases the logic straight into its last low-gear stage
(`skip_stages`), so no high-gear acquisition is simulated at the fine step. The aim is about 30
CPU-minutes at slow.

One run at slow (`signoff sim`, commit 8ee1797, schematic, beside other runs on six cores) gave the
costs below. That run lost lock (notes/dj-low-gear-start.md), so its jitter run went on to its cap of
60 REF cycles, and the bench took about 5,050 CPU-seconds (84 CPU-minutes). Each ngspice run is
single-threaded, so its wall time stands for its CPU time where only wall time was printed.

| part | step | simulated | time |
|---|---|---|---|
| oscillator fit | 2.5 ps | 404 ns | 805 CPU-s |
| detector sweep, 31 offsets in 6 ps bins | 2.5 ps | 130 ns | 110 s |
| detector sweep, 13 offsets in 1 ps bins | 0.625 ps | 59 ns | 200 s |
| settle run, logic held | 2.5 ps | 119 ns | 625 s |
| jitter run up to release | 0.625 ps | 24 ns | 330 s |
| jitter run in low gear | 0.625 ps | 3.9 ns a REF cycle | 49 s a REF cycle |

A run that stays locked ends 22 REF cycles after its kept stretch starts, about 26 cycles after
release. The locked scratch run of notes/dj-low-gear-start.md (run 3) stopped so and took 1,476
CPU-seconds for 130 ns (0.088 ns a CPU-second), so a locked bench takes about 3,220 CPU-seconds (54
CPU-minutes), against the aim of 30. The bench now stops a jitter run whose decisions have not
turned within 16 REF cycles of release (run 4 of that note, 1,009 CPU-seconds), and every run at 40
cycles, so the longest takes about 2,300 CPU-seconds there.

Most of the rest is outside the kept stretch. The fit reads nine bank states, the first 126 ns from
the operating point, though the bench uses only the band, the word and the unit from it. The settle
run then spends 119 ns because the fit's TX (0.555 V) lies 26 mV below the loop deck's. A band
reading of the bench's own at the start of the settle run, in place of the fit, would save most of
the fit's 805 CPU-seconds, and was not tried.

## Long form

`make dj` runs the long form (`benches/dj.py --long`, bench dj_long in benches/dj.toml). It reads the
tank three times at 0.625 ps, releases the loop in high gear and moves it to low gear at the first
reversal after 110 ns. Its last run took 113 CPU-minutes at slow (notes/dj-word-trim.md), so it has
a 150-minute stop and stays outside CI.

# Whole transistor loop at slow and fast

Three runs of the loop bench at every corner were recorded, each with the bench as it stood.

1. Presets from the loop bench's own preset run (6 ns settle, 7 ns a state). tt and slow ran; the
   fit missed the band by 17 units at tt, the one trim left tt 1.59 units off and it settled in
   133 ns, past what a 200 ns record can show. Slow was released 2.9 units fast and every decision
   was DN to the end. Fast failed in the preset run's operating point.
2. Presets from the model's fit (40 ns settle, a current kick on the tank) with the slow nets started
   from it. The fit missed by 2.4 units at tt and 3.5 at slow. tt settled in 69 ns (locked but for
   the record's length and the integral check of the note on the integral share). Slow was released
   2.2 units fast and Kp_hi with Ki_hi did not pull it in within 200 ns (UP share 0). Fast trimmed 11.7
   units and landed 13 units fast, because the fine units moved the tank about twice as far as the
   fit's unit there.
3. A word with a fraction, 0.9 units from the trimmed word, and 32 ns between trim and release. The
   trim's own error (0.5 units at tt, 1.1 at slow) took tt's release offset under the 0.5-unit floor,
   so the runs were stopped and the bench went back to a whole unit.

The open causes are the trim's accuracy while the amplitude trim still settles (time constant 9 to
28 ns) and the fit's fine unit at fast. A release more than about 1.5 units off needs longer than the
230 ns record at Ki_hi. The specification's two-run form was not used, because the whole loop takes
about 22 CPU-minutes a corner, under its 30 minutes.

4. A preset run at the loop's band and word (notes/measure-loop-preset-run.md), start values that the
   operating point keeps (notes/measure-loop-ic-dropped.md) and a release 0.8 units off with the
   word's fraction. The trim then missed its aim by 0.06 to 0.36 units. From that settled start the
   whole loop settled in 69 ns at tt (released 1.16 units slow), 166 ns at slow (1.08 units fast), and
   the slow run's 320 ns record was short of twice that plus the hold. The earlier 69 ns at tt in CI
   had been helped by a tank that still drifted toward lock after release.

The whole loop from 0.5 to 1.5 units off needs 70 to 190 ns to settle on the model, so its record with
the presets takes over 30 CPU-minutes a corner at 0.22 simulated ns a CPU-second. CI therefore runs the
specification's two runs at slow and fast (the model's settling run fitted at the corner and ten REF
cycles on transistors started in lock), and `make lock-corners` runs the whole loop there with a 480 ns
record. On the schematic of this change both corners' two runs passed: slow counted 32 in every
div32 period and moved 8.3 ps toward the balance in ten cycles, fast 12.1 ps, and the model settled in
104 and 124 ns.

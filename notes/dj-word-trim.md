# Low-gear run released off lock at slow

In low gear only osc_prop (0.29 to 0.38 MHz, about 0.15 fine units at slow) holds a frequency error
at once, and Ki_lo takes back 1/512 of a unit a decision, so the dj run must be released well inside
osc_prop's reach of the lock word. Two runs at slow were made, each with the netlists of its day.

1. Two readings with the logic held, at 15 units (8.1689 GHz) and, after a move to 12 units, at
   8.1623 GHz, gave 2.22 MHz a unit and a word of 10.98 units. The word moved to 10 units with the
   fraction in the dither, and the reading at the phase pause, 8 ns after that move, put the release
   0.36 units slow. The run was stopped at release. A move of a few units changes the swing, and the
   amplitude trim settles with about 28 ns at slow, so a reading soon after a move is off.
2. A third reading 10 REF cycles after the move to the final whole units (11), which set the
   fraction (11.845 units), so the release followed no move but the dither's. The reading at the
   phase pause put the release 0.08 units fast, but it had itself risen 0.17 MHz in the 8 ns since
   the third reading. After release every one of the 32 decisions was DN. The phase error fell from
   172.9 to 168.7 ps, and the tank's TIE walked 5.3 ps over the 128 ns record, so the tank ran about
   0.34 MHz (0.16 units) fast on average, just past what osc_prop takes back. Around that walk the
   TIE spans 1.45 ps, set by the dither unit's one slow cycle in about six. Both ends of the record
   were read, and the tank swing at the end is a clean 1.8 Vpp.

Ki_lo needs about 70 REF cycles to take back 0.16 units, so this start needs a record of several
hundred nanoseconds before the loop turns, about three times the CPU of the present run. The
detector's balance is known only within its sweep's 6 ps bins (172.6 ps at slow), and the DN
decisions from 173.9 ps down show that the true balance lies above 173.9 ps, so the release also
started 1 to 3 ps below it. The open fixes are a longer settling before the last reading (or a
reading that runs on until its drift stops), a finer sweep near the balance, and a longer record.

## Attempt 2: release in high gear, low gear at the first reversal

The dj run now releases the loop in high gear at the detector's balance, so Ki_hi takes back what
the three readings missed, and moves the filter to its last low-gear stage (`skip_stages` in
`loop_filter`, set by the cosim top only) at the first reversal of the decisions after 110 ns, or at
the end of an 8-cycle window. The kept stretch starts at the second reversal in low gear, at least 4
REF cycles after the move. One run at slow, `make dj` on the circuits and bench of commit a6ba115
(schematic), beside a CI run on two other cores: the third reading found the tank 0.35 units below
32 x f_ref, the word was moved to 11.35 units for it, the reading at the phase pause put the release
on its aim (under 0.001 units off), and the first REF edge landed 0.03 ps from the balance. High gear ran 125 ns
with its limit cycle of about 6 ps peak to peak and units moving between 10 and 13, and moved to low
gear on a reversal at 251 ns. In low gear the units held at 11 and 12 (dither), the decisions were
mixed (UP share 0.42, no slip), and the phase error sat 6.7 ps above the swept balance, rising from
177.5 to 180.3 ps between 252 ns and the last REF edge at 354 ns, with more UP decisions toward the
end. Over the kept 48 ns the tank's TIE spans 1.82 ps peak to peak (row `dj_low_gear`, at most 5 ps),
of which a fitted drift takes 0.98 ps. Both ends of the record were read: the swing is 1.92 Vpp at
20 ns and 1.85 Vpp at 353 ns.

The row is met by this run, outside CI. The kept stretch is short (12 REF cycles) and the phase still
drifts across it, so the figure holds the low-gear limit cycle with some of the settling; a longer low
gear would read the settled cycle alone but costs about 5 CPU-minutes a REF cycle at this step. The
run took 6803 CPU-seconds (loop run 6380 s at 0.056 simulated ns a CPU-second), more than the 60 to 90
CPU-minutes of the earlier runs, because its record is 355 ns against 254 ns.

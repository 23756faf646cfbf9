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

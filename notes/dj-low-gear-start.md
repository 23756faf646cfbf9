# Low gear started from the settled word runs one way at slow

The CI form of the dj bench settles the slow nets in the loop deck at 2.5 ps with the logic held,
starts the jitter run at 0.625 ps from them, trims the word once and releases the logic in its last
low-gear stage with REF at the swept balance. In low gear only osc_prop (0.375 MHz, 0.14 units at
slow) acts at once, so the phase moves at most about 0.09 ps a REF cycle, and Ki_lo adds 1/512 of a
unit a decision. Two causes keep the run from starting in lock. Both figures below are from the
schematic at slow.

1. TX starts 27 mV low. The jitter run sets TX to the settle run's 0.581 V, but the tank starts from
   a kick, and while it grows the trim's integrator sees a dead tank and pulls TX to 0.549 V within
   2 ns. TX then recovers with about 25 ns and is back at 0.581 V by 100 ns. The tank speeds up with
   it, by about 0.3 MHz over the low-gear record, several times what osc_prop holds. The held
   reading at the phase pause was 72 kHz above the trim reading 7.8 ns before it.
2. The swept balance is about 6 ps below the loop's own. The fine sweep put it at 174.38 ps (coarse
   174.3 ps), but in a scratch run with REF placed 5.5 ps later the decisions alternated around
   180.5 ps for 10 REF cycles. The loop bench at tt holds 6.07 ps past its swept balance
   (`balance_offset_ps`, CI run of dbfbbb0), and the long form's low gear sat 5 to 8 ps past it
   (notes/dj-word-trim.md). The sweep drives the detector's divider input from a stand-in TSPC stage
   clocked through two inverters, and the cause of the offset was not found.

## Runs

1. `signoff sim signoff/pistil.toml dj --corner slow` on commit 8ee1797: band 6, settle word 19,
   settled at 118.6 ns with TX moving 0.011 mV/ns, trim 8.158677 GHz (0.48 units low), word 19.483,
   release offset +0.03 units, first REF edge 0.2 ps past the balance. Every one of the 59 decisions
   after release was DN. The phase error rose from 174.6 to 175.9 ps in three cycles and then fell
   to 162.9 ps as TX recovered (0.554 V over the first 8 ns, 0.5807 V at the end). The swing was
   1.92 Vpp at 2 ns, 1.87 Vpp at release and 1.85 Vpp at 259 ns. The bench failed with no figure.
2. Scratch, the same start with REF placed 5.5 ps past the swept balance: decisions mixed from the
   first REF edge (180.1 to 181.3 ps), DN from cycle 10 on as TX rose 7.9 mV over the kept stretch.
   The kept 22 REF edges read 6.17 ps peak to peak on the tank (phase error 5.59 ps peak to peak,
   fitted drift -6.06 ps), and the lock check at the end missed (no UP in the last 8 decisions).
3. Scratch, as run 2 with TX held at 0.581 V through a switch for the first 5 ns (bench code of
   e21d7fb): the trim read 8.159652 GHz and the held reading 7.8 ns later 8.159647 GHz, so the drift
   is gone. Word 19.127, release offset -0.002 units, first REF edge 0.17 ps from where it was
   placed. The decisions were mixed from release to the end (UP share 0.68 over the kept stretch,
   0.63 in its last 8 cycles), the phase error stayed between 180.0 and 181.6 ps, no slip, and TX
   moved -0.3 mV over the kept stretch. The kept 22 REF edges (89 ns) read 1.30 ps peak to peak on
   the tank (1.30 on the buffer, 1.11 on div32, fitted drift 0.004 ps), against 5 ps. The swing was
   1.89 Vpp at 2 ns and 1.85 Vpp at release and at 130 ns. The jitter run took 1,476 CPU-seconds.
4. Scratch, as run 3 with REF at the swept balance, which is the bench as committed: every one of
   the 16 decisions was DN while the phase error rose from 174.6 to 177.7 ps, and the run stopped at
   its one-way limit with no figure (1,009 CPU-seconds).

## Fix

TX is now held at its settled value for the first 5 ns of the jitter run (`TX_HOLD` in
benches/dj.py), a start condition like the `.ic` it follows, and runs 3 and 4 show that the drift
has gone with it. The balance is still open. It needs a sweep whose divider edge is the loop's own,
for example REF stepped against div32 in the loop deck with the logic held, in place of the
stand-in in `loop.detector_deck`. Run 3 shows that the bench then meets the row with margin.

## Attempt: the balance from a high-gear stretch of the settle run

The settle run was made to release the loop in high gear at the swept balance once TX had settled,
hold it 160 ns and hand the mean phase error it held to the jitter run as the balance.
`signoff sim signoff/pistil.toml dj --corner slow` on that code (schematic) settled TX at 103 ns, but
the word was still the settle run's whole word (19 units), whose tank read 8.151853 GHz, 3.3 units
below 32 x f_ref. Released there, the phase error rose from 174.8 to 264.6 ps over 160 ns as the
integral word took the offset back, so no balance was held and the bench stopped. The settle run
needs the same word trim as the jitter run before its release, and a stretch long enough for Ki_hi
to take back what the trim misses. That was not run, so the change was taken out and the bench places
REF at the swept balance, where it gives no figure at slow.

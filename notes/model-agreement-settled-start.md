# Model and transistors still disagree from a settled start

With the preset run's settled start the transistor loop at tt no longer drifts toward lock after
release, yet it settled in 69 ns from 1.16 units slow (the preset run's unit, 1.90 MHz), while the
model from the same offset in hertz (0.82 of the fit's 2.68 MHz unit) and the same 20 ps step settled
in 126 ns, 82 % later. The start is now the same on both, so the difference lies in the loop. Read
together with the earlier runs, three attempts are recorded for this row:

1. The model started from the offset read at the phase pause while the tank drifted: 146 against 69 ns
   (notes/model-agreement-drift.md).
2. The model started at −0.6 units, the offset the transistors showed just after release: 98 ns.
3. A settled transistor start, the offset carried over in hertz: 126 against 69 ns.

Open causes are the proportional path (the analog unit and Kp_hi's unit as the fit reads them against
the transistor units after the trim has settled), the fit's fine unit against the preset run's (2.68
against 1.90 MHz at tt), and the latency from the detector to the bank. The row stays open.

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

## The step itself, at every corner

The row is now read on the 20 ps step it names, not on the release. At slow and fast the run started
in lock is the step (300 ns), and at tt the step follows the whole loop's hold. The model starts from
the same band, word and frequency, with its fine and proportional units scaled to the unit that the
preset run reads at the band; the preset run now starts three units from the fit's word so that its
move always spans enough units to read it. Scratch runs of the loop bench (schematic and model):

1. Step against the detector sweep's balance: at slow the transistors settled to a mean 6.5 ps off the
   sweep's balance, so their step was 26.5 ps against the model's 20 ps (model 70.6 ns, transistors
   94.1 ns). The model now takes the step that the transistors showed against their own settled mean.
2. Each record averaged over its own limit cycle: the model's cycle at slow beats over 19 REF cycles
   against the transistors' 10, and its longer mean settled later (125 ns, record too short, nan).
   Both records are now averaged over the transistors' cycle.
3. So read, the transistors and the model at fast stay within 1 ps of each other for the first 12 REF
   cycles after the step, and settle in 57.1 and 61.2 ns (7.1 %); at slow in 94.1 and 86.3 ns (8.3 %,
   read again from the saved records of that run).

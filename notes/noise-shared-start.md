# Slow run and twin started from the kick run's state

The noise bench took 583 CPU-seconds at tt on the netlists with the 31-device core (kick run 205 s,
slow run and still twin 165 s each, noise decks 6 s, the loop model's two transfer runs 17 s), with
one ngspice at a time. The slow run and its twin spend their first 60 ns waiting for the amplitude
trim and VREG, so one try started both from the kick run's bias, regulator and core nets just before
its first kick, with 20 ns for the tank to build up again. Nets between resistors alone were left
out, because KLU gives them no diagonal entry and an .ic there stops the run at the operating point.

The twin check held (the runs agreed before the kick), and the bench took 488 CPU-seconds, but the
figures moved. The table below compares the two at tt on the same netlists.

| figure | from the start | from the kick run's state |
|---|---|---|
| TX sensitivity | 14.58 rad/pC | 11.52 rad/pC |
| supply pushing | -362.6 MHz/V | -358.9 MHz/V |
| phase still moving over the last 4 ns, TX kick | 4.4 % | 0.7 % |
| phase noise at 1 MHz | -103.48 dBc/Hz | -104.64 dBc/Hz |

The restarted tank rebuilds its swing while the trim holds the level it had at 45 ns, so the TX kick
lands on a different operating point, and the 21 % in the TX sensitivity moves the phase noise by
1.2 dB across the specification's -104 dBc/Hz. Which start is the truer one was not settled, so the
bench keeps its full 60 ns start and the saving is not taken.

The restart from held nets was taken up again once the bench had a settle run of its own. The holds
now pin the trim and regulator nets while the tank builds up and fade out over 2 ns, and both
restarted runs must hold the swing within 1 % over 40 ns (notes/noise-settled-start.md).

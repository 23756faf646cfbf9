# Model fit at a doubled step

To halve the model bench's cost, its oscillator fit was tried at 5 ps (100 steps of the 8 GHz cycle
halved to 25) with trap's (ωh)²/12 undone afterwards. At tt the run stopped at 10.02 ns with "Timestep
too small" on the fine-unit drive, where every varactor leaves inversion at once. The fit stays at the
loop run's 2.5 ps step.

A second try at 5 ps with the loop's XSPICE parts ran through at tt, but took 130 CPU-seconds
against 150 at 2.5 ps, because trap's error control already holds most of its steps near 3 ps. After
the correction for trap the fine unit read 3.44 MHz against 2.67 MHz at 2.5 ps, and the proportional
unit 0.353 MHz against 0.282 MHz, so the fit's small steps are not trustworthy there for a 13 % saving.
The fit's 150 CPU-seconds are the floor of each model bench run.

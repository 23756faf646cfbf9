# Model fit at a doubled step

To halve the model bench's cost, its oscillator fit was tried at 5 ps (100 steps of the 8 GHz cycle
halved to 25) with trap's (ωh)²/12 undone afterwards. At tt the run stopped at 10.02 ns with "Timestep
too small" on the fine-unit drive, where every varactor leaves inversion at once. The fit stays at the
loop run's 2.5 ps step.

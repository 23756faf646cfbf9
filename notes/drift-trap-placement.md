# drift: trap placed the word 3 units off

At 50 steps a cycle, trap reads the tank 0.13 % low (about 10 MHz at 8 GHz). The drift between the two ends kept almost none of it, because both ends read low by the same share. The word that the fit placed did, though. At tt the same deck gave a word of 15.96 units at 50 steps and 12.88 units at 100 steps, and the margin row moved with it.

Each state frequency is now divided by 1 − (2πfh)²/12 before the fit. At tt the corrected runs then agreed within 0.1 unit in the word (11.98 and 11.88 units) and within 0.01 MHz in the drift (−0.49 and −0.50 MHz), so the bench runs at 50 steps a cycle, at half the CPU time of a 100-step run. The bench prints the difference of the trap error between the two ends in fine units, which stayed under 0.004 units at every corner.

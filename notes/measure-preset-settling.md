# Presets taken before the regulator had settled

With the one trim that the loop bench now allows, a tt run was released with the word clamped at 0
and the tank still 5.96 fine units fast. The preset run had read its bank states 6 to 53 ns after the
operating point, while VREG was still falling from 1.10 V to 0.92 V, so the fit put the target near the
bottom of band 27. In the loop run VREG started from the preset run's 0.945 V, fell to 0.83 V during the
trim and came back to 0.937 V only after about 100 ns. The trim read a tank 13 fine units away from the
fit, and no word in that band could reach the target.

The preset run now saves every net of the bias, the regulator and the oscillator core that holds
charge, and the loop run starts from the values that the state nearest its code held, so the slow nets
no longer have to settle inside the loop run. The bench still fails when the release offset has the
wrong sign or is under 0.5 fine units, which is how this case was seen.

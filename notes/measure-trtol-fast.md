# Loop run stopped at fast with trtol put back to 7

XSPICE lowers trtol to 1 for the whole circuit once it holds an A device. Setting it back to 7 (`set xtrtol=7`) took about 15 % off the loop run and matched the preset run's step control, but at the fast corner ngspice stopped with "timestep too small" 2.4 ns after release. The same deck with the default ran through, so the setting was dropped. The in-run word trim already takes up the frequency offset that different steps give.

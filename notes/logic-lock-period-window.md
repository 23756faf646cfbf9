# Limit-cycle period from too short a window

The first loop run failed in the measurement: the limit-cycle period was searched up to 64
reference cycles on the last 200 ns, which holds only 50 phase errors. The period is now taken
from the autocorrelation of the second half of the run, with lags of 4 to 32 reference cycles.

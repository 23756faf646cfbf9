# Proportional step lost in start-up drift

The first osc bench read prop_mhz from one low, high, low toggle of P placed right after start-up. On a scratch core the two P-low states differed by 0.34 MHz, about as much as the step itself, because the regulator and the amplitude loop were still settling and the frequency crept between the states. The toggles now come at the end of the code sweep, after 6 ns at the mid code with the fine bank at mid, as two P-high states between three P-low ones. Each high state is taken against the mean of its two neighbours, which cancels a steady drift, and the two steps agreed within 2 kHz on the transistor cells at tt.

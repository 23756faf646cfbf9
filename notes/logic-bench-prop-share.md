# Fraction case set beside the target

The first fraction case put the word at 0.107 units below an integer instead of 1/64 above it.
The bench placed the target from the table with the proportional unit subtracted, but in lock
the unit is on for half the decisions and adds its share, so the word settles half a
proportional step below the target. The sign is corrected, and the case now prints the word's
mean fraction (0.0078 units against a target of 1/128) so a setting error shows.

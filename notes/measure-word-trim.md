# One word trim left the loop a unit off

After the regulator was made faster, a single trim at 20 ns left the transistor loop at tt 1.1 fine units off at release, and the loop spent over 150 ns pulling in. Switching five integer units at once did not move the frequency by five average units, and the oscillator was still settling. The bench now trims twice, two REF cycles apart, each time from the frequency measured over the last 40 cycles, and the start offset at tt was 0.04 units in the next run and 0.20 in CI.

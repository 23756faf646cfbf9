# Tail current at the zero crossings, and what a lower share costs at slow

The switched tail is meant to conduct near the peaks of the waveform only, but the osc bench reads up to 21 % of the summed tail current's peak still flowing at the tank's zero crossings at tt, 18 % at fast and 41 % at slow, largest at code 63. At a zero crossing both gates sit at the level that the detector and the trim set, so the share falls only if that level moves toward the threshold, and the tail must then be wider to deliver the same current near the peaks. The wider tail hangs on the tank through the MIM couplers, and the range at slow has little capacitance to spare.

The row osc_tail_zero_share is set from a calculation on the kit's models at ss and 125 °C. One sg13_lv_nmos finger (2 µm by 0.13 µm, drain at 0.25 V) was swept in gate voltage in ngspice, and its drain current and gate capacitance were read. For a gate level V0 at the zero crossings and a coupled gate swing of 0.68 × 0.35 V (1.4 Vpp, the low end of the tank budget), the two tail halves then carry Id(V0 + g cos θ) and Id(V0 − g cos θ). The share is their sum at θ = 90° over its peak. The tail width that holds the swing scales with the inverse of the tank drive, the mean of that sum weighted by |cos θ|, and the width is referred to the drawn 140 µm a side at the share that the bench read at slow and code 0 (0.216). The added gate capacitance, averaged over the cycle, is seen through the 0.34 pF coupler in series.

The table below lists the result for a few gate levels.

| Gate level at the crossings (V) | Share | Tail width a side (µm) | Load added a side (fF) |
|---|---|---|---|
| 0.51 | 0.216 | 140 | 0 |
| 0.45 | 0.125 | 221 | 10 |
| 0.41 | 0.081 | 315 | 20 |
| 0.37 | 0.051 | 473 | 34 |
| 0.33 | 0.032 | 754 | 55 |

The osc bench read 8.32 GHz as the highest frequency at slow, 120 MHz above 8.20 GHz, which is about 44 fF a side of tank capacitance. The row keeps half of that for the drawn oscillator's wiring, so it allows a share of at most 0.08 at every state and corner, which a tail about 2.2 times wider with its gates near 0.41 V at slow would reach. The drawn design does not meet it yet.

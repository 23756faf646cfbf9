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

## Attempts on the schematic

Two wider tails were run in scratch decks at slow (ss, 1.14 V, 125 °C), code 63 with every fine unit off, with the bias, regulator and loads of bench `osc`, and the share was read as the bench reads it at 89 ns. The unchanged core read 0.41 in the same deck.

| attempt | tail a side (µm) | couplers (µm square) | other changes | share | gate level (V) | frequency |
|---|---|---|---|---|---|---|
| 1 | 306 (240, 22, 44) | 19 | gate lift RUA cut to a trickle (200 µm), sinks 16 µm by 0.5 µm over 5 µm of rppd | 0.22 | 0.49 | code 63 fell 2.7 % (7.074 to 6.881 GHz) |
| 2 | 420 (330, 30, 60) | 24 | as attempt 1, CT1 and CT2 cut to 10.1 µm square | 0.105 | 0.42 | code 63 at 7.066 GHz, code 0 at 8.263 GHz uncorrected for trap |

The coupled gate swing falls as the tail's gate capacitance grows, so the couplers must grow with the tail, and the share falls more slowly than the calculation above assumed. Attempt 2 brought the share within 0.025 of the row, but the tank then started to 2.93 Vpp at code 0 before the trim caught it, and the tail gates' sensitivity to noise rises with the tail's transconductance, which works against the phase noise row. Neither was adopted, and the row stays open. A third attempt would widen the tail to about 500 µm a side with 26 µm couplers and needs the trim's start to be bounded first.

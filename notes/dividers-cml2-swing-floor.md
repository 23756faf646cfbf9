# Divider chain below 1.0 Vpp of tank swing

The specification's floor on the tank swing is 0.6 Vpp differential, and the divider chain was asked
to count from it where it can. It cannot yet. In every attempt below, div_cml2 itself stopped
dividing, so the converter and the TSPC stages were not the limit. All runs drove the chain alone at
8.2 GHz through 125 Ω per side around 0.95 V.

| Attempt | div_cml2 tail and cml2cmos                 | slow                          | tt                            | fast                          |
|---------|--------------------------------------------|-------------------------------|-------------------------------|-------------------------------|
| 1       | 144 µm, 10 µm couplers, no gain stage      | miscounts at 1.42 Vpp         | no division at 0.6 Vpp        | not run                       |
| 2       | 144 µm, gain stage                         | counts 1.0 Vpp                | no division at 0.6 Vpp        | not run                       |
| 3       | 168 µm, gain stage                         | counts 1.0 Vpp                | not run                       | runs free, dead tank at 1.05 V |
| 4       | 120 µm, gain stage                         | no division at 0.8 Vpp, counts 1.0 Vpp | counts 1.0 Vpp       | no division at 0.6 Vpp, counts 1.0 Vpp |

A wider tail gives the latches more gain and more sensitivity, and that same gain makes the divider
run free with a dead tank at the fast corner (attempt 3). The track side of the clock pair is twice
the hold side for the same reason. The div bench therefore drives 1.0 Vpp at every corner, which the
chain counts with 0.42 V of margin under the smallest swing that the osc bench printed at slow
(1.42 Vpp). Reaching 0.6 Vpp needs more sensitivity without more latch gain, for example an input
stage ahead of the clock pair.

The input stage and the replica bias that this note asked for are now in div_cml2, and the div
bench drives a chain at 0.6 Vpp beside the 1.0 Vpp one. The design, its attempts and its figures are
in notes/dividers-cml2-replica-tail.md.

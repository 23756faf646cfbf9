# The swing dips under the divider's floor after bank and supply steps

The osc bench's waveforms of the CI run of commit 849d296 (schematic) were read at every corner,
both ends of the record included. The tank starts at 2.95 Vpp at tt, 2.58 at slow and 3.04 at fast,
and the amplitude trim brings it to its held swing within about 50 ns, so the trim visibly acts. Two
transients fall under 0.6 Vpp, the floor of the swing row and about where the divider stops
dividing (notes/dividers-cml2-swing-floor.md):

| event | tt | slow | fast |
|---|---|---|---|
| coarse step in the sweep (T1 switched), least swing in a 0.5 ns window | 0.50 Vpp at 138 ns | 0.63 Vpp at 252 ns | 0.59 Vpp at 138 ns |
| 5 % supply step with a 1 ns ramp, least swing | 0.67 Vpp | 1.32 Vpp | 0.30 Vpp |
| VREG's lowest value after the supply step | 0.876 V | 0.936 V | 0.815 V |

The swing rows judge the held swing of each state, so neither dip fails a row. Each dip lasts a few
nanoseconds, long enough for the divider to drop or add an edge. In the loop that would show as a
cycle slip after a band change or a supply step. The cause at the supply step is VREG falling with
the supply, because the pass device's gate follows VREG, and the trim then losing the trough
(notes/ldo_bias-low-noise-supply-step.md). At the coarse step it is the tail segment switching off
before the trim has followed. This is not mended. A row on the least transient swing, read by the osc
bench against the divider's floor, would cover it.

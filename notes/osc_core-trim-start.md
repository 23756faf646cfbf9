# Amplitude trim slow to leave its start-up state

Before the tank swings, the replica trough VT sits at VREG, so the trim amplifier drives TX to ground and the sinks release the tail gates. The tank then starts at full tail current and overshoots (2.30 Vpp at 20 ns at slow, code 32, 2.38 Vpp at tt), and the trim has to carry TX from about 0.1 V to its operating level of 0.55 to 0.73 V. The sinks barely conduct over the first 0.3 V of that travel, so the loop has almost no gain there and TX moves at 8 to 18 mV/ns. At slow the swing still read 2.03 Vpp at 59 ns and 1.76 Vpp at 110 ns in a scratch run of the core with its bias, regulator and loads, which is why the osc bench's first reading at slow (50 ns) carried the start-up overshoot into the stress row (1.506 V) and every later state at slow read with VT below VTR.

Three clamps on TX were tried in scratch runs at code 32. None was kept.

| clamp on TX | result |
|---|---|
| NMOS 2 µm by 0.5 µm from VREG, gate at VREG | settled by 40 ns at slow (1.71 to 1.72 Vpp), but its leakage at TX = 0.62 V offset the trim by 16 mV and cut the returned share of a reference step to about 0.5 |
| the same NMOS with its gate at VT | settled by 40 ns at slow with no leakage, but it latched in bench `osc` at tt: after the step from code 32 to 31 the swing dipped, VT rose to 0.92 V, the clamp held TX where the sinks starve the tail, and code 31 read 0.82 Vpp still moving by 18 % |
| NMOS with its gate on two diodes fed from VREG | the diodes gave only 0.49 V at slow, so the clamp never conducted |

A clamp that acts at start-up also acts whenever the swing collapses, which is exactly when the trim must release the sinks. The start is bounded instead by the trim's slew, IB over the TX capacitance, and the osc bench reads its first state 40 ns after start.

The step from code 32 to 31 (T1 off, T0 on, every bank bit switching) dips the swing to about 0.45 Vpp at tt. In a scratch run of the drawn core with TX settled near 0.65 V, the swing came back to 1.77 Vpp within 7 ns. The dip sits close to a cliff. With the trough reference raised from 0.60 to 0.62 of VREG, which would have bought about 20 mV of margin on the stress row, bench `osc` read code 31 at 0.88 Vpp and still moving by 34 % 12 ns after the step, and with the reference at 0.61 and the larger sinks of notes/osc_core-trim-time-constant.md it read 0.18 Vpp after 9 ns. The reference stays at 0.60 of VREG, and the bench holds any step that switches T1 off for 15 ns. A slew boost in the trim amplifier, or a bank that switches its plates in a gentler order, would make the dip shallower.

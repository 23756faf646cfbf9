# TSPC stages toggling with a stopped clock at the slow corner

## 1 Cause

In the first run of the startup deck at the slow corner (ss, 125 °C, 1.14 V), div64 gave 25
rising edges between 56 ns and 260 ns, while the tank was still dead (below 1 µV) and the regulator was coming up. CK4G
itself was static. Inner nodes showed the second div_tspc2 of div_tspc16 with its clock (HALF1) low,
so its QB was floating. At 125 °C the leakage pulled QB to about 0.6 V, its output inverter put HALF2
near 0.49 V, and the third stage, clocked at mid-rail, ran as a three-inverter ring at about 550 MHz.
Every stage after it counted that ring, so the band search could see div32 and div64 edges with a dead
tank.

The div bench did not see it. Its dead chain starts from the operating point or a 5 ns supply ramp,
and in 100 ns no floating node drifted that far.

## 2 Fix

A weak keeper (P6 and N7, 0.15 µm / 0.5 µm) now feeds Q back to QB, so QB is static while CK is low.
Each keeper device carries about 1/50 of the driver it opposes, so the edges of QB barely move. A
single stage with its clock held low at slow now rests with Q at the rail, where it sat at 0.5 V
before.

## 3 Results

The figure `dead_edges` of bench `startup` counts div64 edges from the end of the supply ramp until
the tank first swings 50 mV from zero, and row `startup_dead_edges` allows none. The table below gives
it before the keeper (scratch run of the same deck) and after it (`signoff sim`).

| Corner | dead_edges before | dead_edges after |
|--------|-------------------|------------------|
| tt     | 0                 | 0                |
| slow   | 44                | 0                |
| fast   | 0                 | 0                |

The div bench still counts the chain exactly at 8.2 GHz with 1.0 Vpp at slow after the change, so
the keeper costs no speed that the bench can see.

A second keeper (P7) for SECOND in the clock-high phase was added later, for the leak described in
notes/dividers-cml2-slow-dead-edge.md.

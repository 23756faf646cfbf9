# bias_beta: VREF fell 76 mV from −40 to 125 °C

With the drop split between rppd (14.5 µm) and rhigh (1.7 µm), the drop itself was flat over temperature, so VREF followed the Vgs of M1 down. Bias and regulator alone gave VREF 0.943, 0.909 and 0.867 V at tt and −40, 27 and 125 °C, a spread of ±4.2 %. The rhigh part had been chosen to hold VREG − Vth of the oscillator tail, which the amplitude trim in osc_core now makes unnecessary.

The multiplier current rises only about 500 ppm/K, because M1 runs at 20 µA/µm at L = 0.13 µm. The drop therefore needs a resistor with a positive temperature coefficient. The rhigh part is replaced by rsil (0.5 µm × 95 µm, about 1.3 kΩ at +3200 ppm/K), and the rppd part is lengthened to 23 µm to set the level. The multiplier (M1, M2, RB) is unchanged, so IB0 and IB1 keep their currents.

The table below gives the spread of VREF from −40 to 125 °C at each corner, from bench `reg` on the schematic.

| corner | before | after |
|---|---|---|
| tt, 1.2 V | ±4.2 % | ±0.26 % |
| slow (ss, 1.14 V) | ±2.2 % | ±0.39 % |
| fast (ff, 1.26 V) | ±3.1 % | ±0.34 % |

The rsil and rppd parts do not share a process corner. The largest spread over the crossings that were run (ss and ff against res_bcs and res_wcs at 1.14 and 1.26 V) was ±0.77 % at ss, 1.26 V.

# Oscillator drift over temperature

An earlier version of this note reported a rise of 91 MHz from −40 to 125 °C at tt, code 30, with VREG falling from 1.035 V to 0.705 V. Neither figure was reproduced. On the same netlists, bias and regulator alone gave VREF 0.943, 0.909 and 0.867 V at −40, 27 and 125 °C, the oscillator at code 30 held VREG at 0.949 and 0.880 V, and runs with 15 fine units on drifted +16 MHz at slow (code 11), +23 MHz at tt (code 30) and +31 MHz at fast (code 54). VREG then followed the tail's threshold.

VREG is now flat over temperature (notes/ldo_bias-vref-slope.md), and the amplitude trim in osc_core holds the swing against a trough reference taken from VREG. Bench `drift` runs the oscillator with its bias, regulator and loads at −40 °C and at 125 °C at the corner's process and supply, takes the band and word that the loop's fit gives at one end, holds them, and finds the word needed at the other end from the fine unit measured there.

The table below gives its results on the schematic at 50 steps a cycle, with trap's reading error taken out of every state. The drift is the frequency that the held band and word give at the other end, less 32 × f_ref, and the margin is how far the word needed there stays inside 0 to 31 units.

| corner | bands (found cold, found hot) | drift, cold to hot | drift, hot to cold | fine unit (cold, hot) | least margin |
|---|---|---|---|---|---|
| tt, 1.2 V | 25, 25 | −1.3 MHz (−0.5 unit) | +1.3 MHz (+0.5 unit) | 2.48, 2.57 MHz | 11.6 units |
| slow (ss, 1.14 V) | 6, 6 | −0.9 MHz (−0.4 unit) | +0.9 MHz (+0.4 unit) | 2.69, 2.61 MHz | 14.0 units |
| fast (ff, 1.26 V) | 50, 50 | −2.2 MHz (−0.9 unit) | +2.2 MHz (+0.9 unit) | 2.46, 2.56 MHz | 13.5 units |

The drift depends on the band and on the state of osc_core. With the previous osc_core netlist, fast chose bands 51 and 50 and drifted −8.6 and +11.0 MHz, because code 0 ran 40 MHz lower at 125 °C than at −40 °C while code 63 ran at the same frequency. Adjacent bands can also read a few megahertz apart, because the amplitude trim is still settling at the end of each 10 ns state (VK crept 35 mV over 50 ns at fast and 125 °C in that run). The drift in the table is at most 0.9 fine unit, against a margin of at least 11.6 units for the word found at each corner, and the fine range covers it with the centring step's placement error (at least 3.7 units to spare for any placement), so no coarse tracking is needed.

The four range crossings of benches/crossings.toml (ss at −40 °C, ff at 1.14 V, ss against res_bcs and ff against res_wcs) were run on that previous netlist. They gave drifts of 1.2 to 10.1 MHz and margins of 10.6 to 15.1 units, and their margin for any placement fell to 1.9 units at ff against res_wcs, where band 19 drifted 10.1 MHz.

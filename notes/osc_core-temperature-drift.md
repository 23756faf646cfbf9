# Oscillator drifts more than the fine range over temperature

A scratch deck of the loop bench's oscillator subset (bias, regulator, oscillator, divider and buffer loads) was run at the typical process and 1.2 V with coarse code 30 and 15 of the 31 fine units on, at −40 °C and at 125 °C, for 24 ns each. The frequency over the last 5 ns was 7.944 GHz cold and 8.034 GHz hot, a rise of 91 MHz (about 69 ppm/°C), while VREG fell from 1.035 V to 0.705 V because it follows the tail's threshold. The whole fine range at that code is about 74 MHz (31 units of 2.4 MHz), so a band found at one extreme cannot hold lock at the other even with a centred word.

No fix is in the circuit yet. Lock over a temperature sweep needs either a band step while locked (made hitless by handing the word over between coarse and fine) or a fine range of well over 100 MHz, and a tank whose bias does not swing with VREG. The case stays open in `signoff/pending` as `temperature_drift` until the band search and the drift bench are built.

# bias_beta: VREF filter slowed start-up past 1 µs

The first VREF filter held 0.5 pF behind the 220 kΩ of the divider (a 115 ns time constant). In a scratch run of bias and regulator alone, with VDD ramped to its corner value in 100 ns and a 190 Ω load on VREG, VREG came within 1 % of its final value after 1.10 µs at ss, 1.14 V and −40 °C, against the 1 µs that the power-up budget gives bias and regulator. The multiplier itself had started by 90 ns, so the filter set the time.

The filter cap is now 0.25 pF (13 µm × 13 µm), a 2.9 MHz corner. The same runs now reach 1 % after 0.46 µs at tt, 0.68 µs at ss and −40 °C, 0.49 µs at ss and 125 °C, and 0.27 to 0.38 µs at ff.

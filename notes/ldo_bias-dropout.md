# ldo: pass device short of dropout at ss and −40 °C

With a 1200 um pass device, VREG sagged 12 mV below a VREF of 0.99 V at 7 mA with VDD = 1.14 V (ss, −40 °C), and 28 mV at ss and 125 °C.
The error amplifier cannot pull the pass gate below about 0.45 V, because its tail node sits at VREF minus one Vgs, so the pass device ran out of gate drive in triode.
The pass device is now 1800 um in 360 fingers, and the error is under 1 mV at ss and −40 °C and 8 mV at ss and 125 °C.

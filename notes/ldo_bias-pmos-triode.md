# bias_beta: PMOS mirror in triode on the VREF leg

A first mirror of 8 um / 1 um PMOS devices ran at a VDSAT of about 0.4 V, so the device feeding VREF, which has only VDD − VREF (0.15 to 0.25 V) across it, was in triode and delivered 30 % less than the diode.
The mirror devices are now 100 um / 1 um, which puts them near weak inversion with a VDSAT of about 0.12 V at ss and −40 °C.

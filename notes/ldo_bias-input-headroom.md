# ldo: error amplifier out of headroom with a 0.97 V input at 1.14 V

Once VREF was made flat it stayed near 0.97 V at ss and 125 °C, where the old reference had fallen to 0.87 V. With both inputs of the NMOS pair at VREG, the mirror diode (VDD − 0.61 V = 0.53 V at 1.14 V) sat below the tail node (VREF − Vgs = 0.59 V), so MN2 ran with its drain below its source. VREG then rose 44 mV above VREF with no load at ss and 125 °C.

Both inputs now sit at 3/4 of the old level. bias_beta divides its reference by four equal rhigh units (one above VREF, three below, under 1 µA), and the regulator feeds back 3/4 of VREG through four equal rppd units, which also serve as the 200 µA bleeder. Each ratio is set by units of one material, so neither moves with temperature or process. The tail node now sits near 0.25 V at ss, −40 °C and 1.14 V, which leaves the pass gate room down to about 0.35 V (it needs 0.54 V at 6 mA there), and the mirror diode sits 0.31 V above the tail node.

The bleeder fell from 430 µA to 200 µA. With no load, a 0.13 µm pass device then leaked more than the bleeder at ff and 125 °C, and VREG rose 35 mV with the pass gate near VDD. The pass device is now 1800 µm × 0.25 µm. The pair and mirror are 1 µm long, which brought the systematic offset with no load down to about 9 mV at tt (VREG is higher with no load than at 4 to 6 mA, and only the running loads matter for the swing).

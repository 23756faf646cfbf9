# bias_beta: rppd-only drop rose with temperature

With the whole VREF drop in rppd, VREG − Vth ranged from 0.477 V (ss, −40 °C) to 0.588 V (ff, 125 °C), about ±10 %.
The replica overdrive at a fixed current density is nearly flat over temperature, but the beta multiplier current rises with it, and so does its drop across a low-TC resistor.
The drop is now split between rppd (14.5 um) and rhigh (1.7 um), whose negative TC cancels the current's rise, and the spread fell to ±2.9 % over the corners and crossings.
The rppd and rhigh parts do not share a process corner, so the passive-against-transistor crossings are part of the check.

# The loop run's start values were dropped at slow and fast

At fast the loop run's trim read the tank 25 MHz below what the preset run had read at the same band
and word, and at the phase pause it agreed again. A run of the loop deck's first 50 ns showed the trim
node TX at 26 mV after 2.5 ns against its start value of 0.687 V, and VK at 0.34 V against 0.51 V. The
log showed gmin stepping and source stepping failing and then "Transient op started": ngspice falls
back to a transient operating point, which drops every .ic, so the run started from the idle
operating point with the trim discharged and settled for 40 ns while the trim and the phase pause
read it. The slow loop runs hit the same fallback.

The .ic values on the core's tail gates, coupler nodes and detector holds made the operating point
unsolvable. With the start values on the bias, the regulator, VREF, VREG, VK and the trim's integrator
alone, the same deck solved its operating point at fast with every value held, and the tank moved by
0.8 units over the first 35 ns instead of 10 units. The core's fast nets now start from the operating
point, and any log line "Transient op started" fails the bench, so a dropped start is never measured.

The tank also died after the 100 fC kick when it started from the preset run's class-C tail bias: at
tt its swing fell to 1 mV by 12 ns and came back only at 25 ns through the pull-up on VK. A 600 fC kick
starts it near its swing.

The loop deck's operating point at fast still failed with the smaller set of start values once the
trimmed word had moved by one unit, and it failed with no start values at all, always on the CML
buffer's tail node (a singular matrix, then gmin and source stepping failing). Without KLU it failed
the same way. A shunt of 10 Gohm from every node to ground (`.option rshunt`) let the operating point
solve at tt, slow and fast with every start value held, where 1 Tohm did not.

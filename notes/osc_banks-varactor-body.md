# Varactor bodies tied to their control lines

The fine units and the proportional pair tied the NMOS body to the control line (D or P). A body that moves with the control needs an isolated p-well, which the schematics did not hold, so the drawn unit could not pass LVS with the capacitance that was simulated. The bodies are now at VSS. Drain and source stay on the control line, so their junctions load the control line, not the tank, and see at most VDD in reverse. The osc bench measured them again. The fine unit at code 32 moved from 2.47, 2.08 and 2.94 MHz (tt, slow, fast) to 2.53, 2.16 and 3.01 MHz, still under 3.5 MHz, and the proportional step rose from 0.30, 0.26 and 0.35 MHz to 0.37, 0.28 and 0.46 MHz, inside the 0.2 to 0.5 MHz of row prop_unit.

# Coarse bank MSB took over 10 ns to switch in

The plate bias of every coarse bit was driven by a minimum inverter (0.15 um NMOS). For bit 5 its on-resistance of several kilohms sat in series with the 3.7 kOhm plate resistors and about 1 pF of plates and switch junction, so the plates took well over 10 ns to fall from VDD. The switch only conducts once its plates are below about 0.75 V, so the loop bench's preset run, which steps the code every 7 ns, read code 63 some 450 MHz high and picked a band 25 codes off. The plate drivers of bits 2 to 5 are now widened in proportion to their plate capacitance (NMOS 0.3 to 2.4 um, PMOS twice that), so each bit settles with its designed 1.5 ns.

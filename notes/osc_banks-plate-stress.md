# Off coarse plates put VDD plus the swing across the switch oxide

An off coarse bit held its plates at VDD through rhigh. The tank swing couples onto the plates through the MIM, so the off switch saw VDD plus about 0.5 V from plate to gate, 1.7 V at 1.2 V and more at fast. The kit gives 1.5 V as the largest voltage for its lv MOS devices (SPICE model library SG13G2_dev, MOS corners, Low Voltage (lv) MOS Transistors), and its process specification puts the thin oxide at 1.2 V logic.

Each plate is now biased through a pair of equal rhigh, one from the bit's driver and one to VSS, so an off plate sits at VDD/2 and an on plate at 0 V. Each resistor is twice the old one, so the pair gives the same shunt and the same 1.5 ns plate settling. The plate then swings from about 0.1 V to 1.1 V, which keeps the junctions reverse biased and the switch off with its gate at 0 V. The divider draws VDD/(4R) a plate while the bit is off, at most about 0.35 mA with every bit off.

With the plates at VDD/2 the largest stress in the bank moves to the fine units with D at 0 V, whose oxide sees VREG plus the single-ended swing at the tank peak. The osc bench prints that stress at every state it reads.

# Coarse bank steps were not binary with unit plates

With identical MIM plates for every bit and switch fingers scaled with the bit, the measured capacitance
steps ran 1, 2.11, 4.33, 8.8, 17.7 and 35.5 LSB. Each switch carries a fixed outer source junction
whatever its finger count, so the off capacitance of the small bits is relatively larger and their step
smaller. Bits 0 to 2 now have their own trimmed plates (2.710, 3.695 and 5.160 um squares) and bits 3 to
5 repeat one 7.240 um plate, trimmed on the frequency steps of the scratch tank rather than on the
8 GHz admittance, which read the MSB 2.7 % low against the LSB.

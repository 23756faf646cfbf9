# Window gate missing from the loop bench's netlist

The first CI run with the band-search window gate in the analog top stopped the loop bench at every
corner with "unknown subckt ... sg13g2_and2_1". Runs outside signoff include the whole kit cell
library, but signoff's netlist holds only the cells that the bench lists, and the bench's list lacked
the AND gate. The gate is now listed.

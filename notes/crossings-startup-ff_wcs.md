# Start-up edges with a dead tank, ff with wcs passives

In `make crossings` on commit b95df12 (schematic, ff, 1.26 V, −40 °C, wcs passives) the startup bench
read 4 div64 edges while the tank was still dead (startup_dead_edges 4), and the first edge after the
tank started came at 451 ns (startup_tr met). The same bench held at the four crossings on commit
16de0e6, before the divider's input stage and the converter's 15 kΩ bias resistors, and the div
bench's dead chain stays still at this crossing (divider_free_running 0), so the edges come from the
supply ramp's end rather than from a running divider, as the pulse on CK4G at tt did
(`notes/dividers-cml2-startup-edge.md`). The cause at this crossing was not traced.

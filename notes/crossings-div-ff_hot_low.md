# Divider at the swing floor, ff hot and low supply

In `make crossings` on commit b95df12 (schematic, ff, 1.14 V, 125 °C, typical passives) the div bench's
0.6 Vpp chain miscounted every period (divider_count_floor 40, drive at the pins 0.560 Vpp), while the
1.0 Vpp chain counted (divider_count 0) and the dead chain stayed still (divider_free_running 0). The
corner combines the lowest supply with the hottest fast devices, where the clock pair's gates sit
lowest under the rhigh bias and the latch loads' rppd is lowest. The cause was not traced. The next step
is the clock-gate bias current at this corner against the replica's, read with `op` on the div deck.

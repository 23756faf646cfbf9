# Asynchronous preset load in the loop filter

A Yosys synthesis of pistil_logic mapped to the kit's slow library left 13 flops with an
asynchronous load and 2 latches unmapped, all on the loop filter's integral word. The filter
loads preset_word while rst_n is low, and pistil_logic uses that reset to re-centre the word,
so the load value is not a constant. The kit's flops only reset to 0. loop_filter now has a
SYNC_PRESET parameter, set in pistil_logic, that loads the word on a clk_log edge while rst_n is
low. The cosim top keeps the asynchronous load, because clk_log stops while the chip reset is
held. Every flop now maps to sg13g2_dfrbpq_1.

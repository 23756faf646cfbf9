# Presets not loaded at time zero

The logic's flops have an asynchronous active-low reset, but Verilator only runs the reset
branch on a falling edge of `rst_n` or on a clock edge. When the loop deck held `rst_n` low from
time zero, the outputs stayed at zero (coarse code 0, the top of the range) until the first
clk_log edge, and the REF/2 divider is itself held in reset. The loop deck now starts `RST_B`
high and pulls it low at 20 ps, so the presets load at once.

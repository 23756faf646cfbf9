# Band stepped during the acquisition overshoot

With a dwell of 64 clk_log cycles at a rail, the logic testbench's wide-step case never locked.
The search chose band 31, which needs 6.3 fine units, and the high-gear loop slewed the word
down from mid-range, passed the target and sat at 0 while the phase it had gained was taken
back. That took longer than 64 cycles, so the band stepped to 32, where the word then ran to
the upper rail and stepped back to 31. A dwell at a rail looks the same as a band out of reach
until the accumulated phase is undone, about 130 cycles for 0.5 UI at 15 MHz. The dwell is now
256 cycles on an up and down counter, so a visit to the rail during a transient does not add
up to a step, and the case locks on band 31 and centres once to 32.

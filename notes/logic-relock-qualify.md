# Relock over 3 us from fixed qualification windows

After the lock and count fixes the 500 ps relock took 3.45 us, then 3.10 us, against 3 us. The
count window from loss of lock ends 2.3 us after the step, so the rest was qualification. It ran
in fixed windows of 128 clk_log cycles, and a window that started during the slew could only
pass at the end of the next one. Qualification now restarts at any long run or word move and
passes once the whole window has been quiet, and the default window is 64 cycles (128 decisions).
The relock takes 2.44 us and is set by the count window. A stray second count window also opened
right after each check, because the window stage saw the request in the cycle it was dropped.
The stage now waits its quiet cycles after every read.

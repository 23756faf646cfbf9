# Swing read while a coarse step was still settling

With 3.5 ns a code the osc bench stopped at code 4 of the transistor sweep at tt, because the swing moved by 5 % across the measured window. The step from code 3 to code 4 switches three bank bits, and the swing first dipped by about 10 % and needed about 3 ns to recover while the switched plates recharged. Single-bit steps also left the frequency creeping by about 1 MHz for 2 ns. Each code now gets 4.5 ns, plus 0.5 ns for every further bit that changes, before its 1.25 ns window, and the bench still fails any state whose swing moves by more than 2 % across the window.

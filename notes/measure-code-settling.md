# Swing read while a coarse step was still settling

With 3.5 ns a code the osc bench stopped at code 4 of the transistor sweep at tt, because the swing moved by 5 % across the measured window. A coarse bit that is switched in settles slowly because its plates start near VDD, and bit 4 took about 5 ns before the frequency moved. The amplitude loop then rang for a few more ns together with the regulator output, which dipped by 30 mV on the step from code 15 to code 16. A hold long enough for bit 4 at every code would have added about 190 ns to each segment, so the hold now follows the highest bit a step moves, from 4 ns for bit 0 to 11 ns for bit 4. The bench still fails any state whose swing moves by more than 2 % across its 1.25 ns window, and the worst state of the lower half now moves by 1.0 %. The holds were later set by the bit that moves and its direction, from scratch runs with the widened plate drivers (notes/measure-osc-run-time.md).

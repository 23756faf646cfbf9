# bbpd_sa stalls when div32 flips during evaluation

The first bbpd_sa had no device between XP and XN. When div32 rose about 60 ps after CK, the side that had started to fall lost its input device entirely, because div32b had reached 0 V, so OUTP stopped near 0.58 V and the latch took 1.6 ns to settle the other way. A full-swing input turns one input device fully off, and that side then has no path to ground. An always-on NMOS (M12, 0.5 um) was placed between XP and XN, as in a sense-amplifier flip-flop, so the side that leads keeps a pull-down path through the other input device. With it the slowest decision found at the balance point reached UP in 0.67 ns at tt and 1.0 ns at slow, and a late input edge no longer reverses a decision.

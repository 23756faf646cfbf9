# The fit's states were read before the amplitude trim had settled

At slow the loop run was released 2.25 fine units fast where its trim aimed at 1.45, and at fast the
trim read 7.805 GHz at the fit's word and clamped the word at 30, so the tank was released 40 MHz
fast. The fit run starts its amplitude trim node TX from 0 V, and TX then takes 40 ns (fast) to over
60 ns (slow) to reach its level, while each bank state is held only 5 to 7 ns. The fit's frequencies
therefore carry the trim's start, and the loop run, which took its slow nets from the fit state nearest
its band, started with TX still moving. At fast the tank rose 70 MHz between 12 and 44 ns of the fit run
at code 0, and the trim, read 16 ns into the loop run, saw a tank some 35 MHz below where it settled.
The fit's fine unit, read 5 ns after its 31-unit step, was 2.75 MHz at fast against 2.92 MHz settled.

The loop bench now runs a preset run between the fit and the loop run: the fit's oscillator circuit at
the fit's band and word, with the loop run's XSPICE parts and step, started from the fit state nearest
the band. It reads the tank at 50 ns, moves the word once to the word that reading asks for, reads again
at 100 ns, and takes the fine unit from the two readings where the word moved at least two units. The
slow nets at its end are the loop run's start. On the records of that run's first form (70 and 150 ns)
the fit had missed by 2.1 units at fast and 4.5 units at slow, and after the move the tank stayed within
0.1 units of its reading for 75 ns at slow while TX still moved by 10 mV.

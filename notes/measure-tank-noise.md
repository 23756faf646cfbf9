# Tank noise slowed the oscillator run

The osc bench starts both tanks from rest, with a trrandom current across each tank as the only stimulus. Its amplitude is the thermal noise of the tank loss (Rp = 250 Ohm), 1.8 uA rms over the 50 GHz bandwidth of 10 ps samples at 27 °C. ngspice sets a breakpoint at every trrandom sample and restarts after it with backward Euler at a tenth of the previous step. With one sample per 1.25 ps step, the two-oscillator deck reached 10 ns in the time that 40 ns took without noise, and with 10 ps samples it ran 1.3 times slower than without noise. The samples are now 10 ps long, and the noise is switched off at 10 ns by a stop, an alter of both sources to zero and a resume. Both tanks have started by then (1.9 ns for the self-biased tank at tt). The stop condition must be deleted before the resume, because it is still true and halts the resumed run at once. With setseed the run repeats exactly.

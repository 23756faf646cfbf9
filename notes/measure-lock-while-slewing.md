# Lock called on a loop that was still slewing

With the first regulator, a transistor loop run at tt met the phase criterion (averaged error within 4 ps of its final mean for 80 ns) while every decision in the hold window was DN. The regulator was still moving the oscillator up faster than the integral path could follow, so the phase drifted about 0.05 ps/ns and stayed inside the tolerance without the loop ever reaching its limit cycle. Lock now also needs UP in 25 to 75 % of the REF cycles of the hold window, read from DEC1 three quarters into each cycle. The same run reads unlocked by this test, and the behavioural top still locks with a share of 0.37.

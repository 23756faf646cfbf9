# Lock asserted again in the cycle after loss of lock

In the first relock run, lock came back 10 ns after it was lost, with no count window in
between. On loss of lock the detector cleared lock, but in the next cycle the qualification and
count flags had not yet been cleared, so the lock term set it again. Lock is now held off while
the loss pulse is high, and the relock waits for a fresh qualification and a fresh count.

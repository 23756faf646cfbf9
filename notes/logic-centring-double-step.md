# Centring stepped twice in one lock

The first centring step in the wide-step case moved the band from 31 to 32 and then to 33 two
cycles later. The sequencer cleared its pending flag when the band search reported the step,
but lock was only cleared by the detector restart one cycle after that, so the centring rule
ran again on the old word while lock still read high. The flag is now cleared only once lock
has dropped, so each lock allows at most one step.

# Detector balance depends on the previous decision

The bench starts every run with UP low, so offset_ps is the balance at which the decision turns from DOWN to UP. A scratch run of the same deck at tt with mismatch sample 1 and UP started high found the balance 0.68 ps later (129.20 ps against 128.52 ps). Between the two points the detector reverses whatever it decided last. The only state that differs between the two runs is the SR latch, whose NAND inputs load OUTP and OUTN unequally in each state. The effect is a fixed part of the untrimmed offset and about a quarter of the 2.65 ps sigma over mismatch, so bbpd_sr was left as it is.

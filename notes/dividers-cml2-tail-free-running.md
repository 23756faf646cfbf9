# Wider CML divider tail runs free at fast

In the whole loop at the slow corner div32 came out with periods of 4.4 to 7.5 ns instead of 3.92 ns, so the feedback chain miscounts at 8.16 GHz there. The cause was narrowed in scratch runs of the chain alone to the clock that cml2cmos hands the first TSPC stage at ss, which was too short when the CML divider's output swing was small. The div_cml2 tail was widened from 120 µm to 168 µm for more output swing and the PMOS of cml2cmos's second inverter (M6) trimmed from 5 µm to 4.5 µm, and with these sizes the whole loop locks at tt and fast in CI. They did not cure the slow corner, and a later scratch run at fast with both divider inputs held at 0.95 V showed the 168 µm divider running free, which brings back the case of divider edges with a dead tank (notes/dividers-cml2-free-running.md).

The tail is back at 120 µm, and the gain that the slow corner needs now comes from a resistively loaded gain stage at the input of cml2cmos (notes/dividers-cml2cmos-clock-duty.md). The div bench holds both divider inputs at 0.95 V for 100 ns and counts the edges at every stage, with no edge allowed, and counts the chain at 8.2 GHz with 1.0 Vpp, at every corner. In scratch runs of the chain alone, with a 25 mV nudge, the chain stayed dead with both inputs at 1.05 V at slow and fast, and at fast it ran free from 1.10 V, 0.11 V above the 0.99 V that bounds VREG. The loop and osc benches have not been rerun with the new cells here.

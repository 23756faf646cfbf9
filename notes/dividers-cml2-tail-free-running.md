# Wider CML divider tail runs free at fast

In the whole loop at the slow corner div32 came out with periods of 4.4 to 7.5 ns instead of 3.92 ns, so the feedback chain miscounts at 8.16 GHz there. The cause was narrowed in scratch runs of the chain alone to the clock that cml2cmos hands the first TSPC stage at ss, which was too short when the CML divider's output swing was small. The div_cml2 tail was widened from 120 µm to 168 µm for more output swing and the PMOS of cml2cmos's second inverter (M6) trimmed from 5 µm to 4.5 µm, and with these sizes the whole loop locks at tt and fast in CI. They did not cure the slow corner, and a later scratch run at fast with both divider inputs held at 0.95 V showed the 168 µm divider running free, which brings back the case of divider edges with a dead tank (notes/dividers-cml2-free-running.md).

Not fixed yet. A tail of 144 µm with larger cml2cmos couplers (10 µm instead of 6 µm) was being tried in scratch runs and has not been through the loop or osc benches. Both the slow-corner miscount and the free-running divider are listed in `signoff/pending`.

# Phase step placed against the wrong edge

The loop bench placed REF 20 ps ahead of the div32 edge, measured at VDD/2 against the buffered REF edge, and the transistor loop at tt drifted away from that start instead of settling. A debug run that saved the detector's nets showed UP low at every decision after release, with the error at 116 to 130 ps. The detector decides where its own sampling instant falls on the divider's edge, and at tt that is about 130 ps after the buffered REF edge, so a 20 ps lead put the loop about 110 ps from its balance. The bench now runs the detector alone first, with DIV and DIVB from a TSPC halver like the divider's last stage and the div64 stage as its load, steps the divider edge past REF one cycle at a time, and takes the balance where UP turns on. The loop run places its first REF edge 20 ps past that balance. A first version of the sweep drove DIV and DIVB from two kit inverters and found 98 ps, which was still 30 ps short, because the TSPC's output edges are slower.

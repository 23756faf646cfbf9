# osc_core peak detector too weak to set VK

The first detector devices were 2 um wide. At 1.25 Vpp the trough of OUTN sat near 0.57 V, so the detector's body effect raised its threshold to about the 0.63 V of gate drive that OUTP gave it, and it barely conducted. VK settled at 0.73 V, far above the tail threshold, and both tail devices conducted through the whole cycle. The detector was widened to 8 um and the tail to 110 um, which brings VK within about 70 mV of the trough and cuts the summed tail current to 13 to 19 % of its peak at the zero crossings (tt).

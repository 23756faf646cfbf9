# Kicks on the trim amplifier settle over 60 ns

The first kick run placed a kick every 3 ns on every core node, the trim amplifier's TX and VT included, and read each phase step over a spline baseline after 2.4 ns. At TX and VT the steps did not follow the sign of the charge. A single 1 fC kick at TX, run against an unkicked twin at tt, moved the tank +10 fs in the first nanosecond and then -225 fs over the next 40 ns, as the trim loop took the swing to a new level and back. A fast kick window sees none of that, and a baseline spline fitted under it takes most of it up.

The trim amplifier's output is now kicked once in a slow run of its own and read against a still twin, the same deck without kicks, so the drift of VREG cancels. Both run at 25 steps a cycle, because the trap error is common to both. A first version kicked TX, VT and VTR 24 ns apart and fitted an exponential to each response to find where it would settle. On the later netlists the response rings (a 2 fC kick at TX went to +93 fs 10 ns after the kick and then to -580 fs 55 ns after it), and the fit gave 64 rad/pC against the 14 rad/pC that a 100 ns twin pair showed. The slow run now waits 45 ns and reads the last 4 ns, and the bench prints how far the phase still moved over the 4 ns before (slow_unsettled_pct). The supply pushing is read the same way after a 45 ns hold, because the trim reference is tapped from VREG and its share of the pushing arrives through the same slow loop.

VT and VTR are not kicked. Their sources are two 20 um rppd resistors at VTR and a rhigh pull-up and two 2 um replica devices at VT, each some 10 nV/rtHz at the node against the input pair's own noise, which enters at MD and TX and is counted there.

At slow the phase after the TX kick was still moving, by twice its step over the last 4 ns (slow_unsettled_pct 197), so the 0.9 rad/pC read there and the trim amplifier's share at slow (-119.8 dBc/Hz for its group) are not settled values. At tt and fast the phase moved by 3 % and 1 % over that window.

The slow run and its twin have since given way to eight copies in one deck, with TX, GA, VK, TSA, VT
and VTR each kicked in a copy of its own and every reading taken to its limit along the trim's pole
(notes/noise-trim-weighting.md). VT and VTR are now kicked, so RTP, RR1 and RR2 enter the budget.

# cml2cmos at the slow corner above 8.4 GHz

At the slow corner the chain divides up to 8.4 GHz input and fails at 8.55 and 8.7 GHz. The divider
itself runs to 11 GHz there, but its output falls to 0.13 V per side, and the self-biased first stage
of cml2cmos cannot turn that into a full clock at 4.35 GHz (the clock stops at 0.95 V). With equal
inverter ratios it reached 8.7 GHz, so the fix for the operating point in M6 costs this margin. The
lock frequency at slow (8.16 GHz) is inside the working range. With the gain stage now at the input of
cml2cmos (notes/dividers-cml2cmos-clock-duty.md), the chain alone counts 8.7 GHz at slow with
1.42 Vpp, the smallest tank swing there. With 1.0 Vpp at 8.7 GHz the first TSPC stage still
miscounts, so the 1.0 Vpp margin of the div bench holds at 8.2 GHz only.

# Fine bank range short of three coarse LSBs at the slow corner

With a fine unit of 0.15 um by 0.18 um the unit was 2.2 MHz at 8 GHz at typical, but at the slow corner
it fell to 2.03 MHz while the coarse LSB rose to 22.3 MHz with the MIM at cap_wcs. The 31 units then
spanned only 2.83 coarse LSBs. The varactor length was raised to 0.195 um, which gives 2.48 MHz at
typical and 2.29 MHz at the slow corner, so the bank spans 3.19 coarse LSBs at slow and 3.86 at typical.

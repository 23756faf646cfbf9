# cml2cmos and the chain operating point

With the three inverters of cml2cmos all at a 2:1 ratio, the self-biased first stage held the clock at
mid-rail at DC. The operating point of div_cml2, cml2cmos and the TSPC chain then failed to converge at
tt and ff (gmin and source stepping both failed), although each block converged alone. M6 was widened
to 5 um so the second stage trips above the first and OUT rests low at DC. The operating point now
converges at tt, slow and fast, and the clock duty at tt moved from 57 % to 53 %.

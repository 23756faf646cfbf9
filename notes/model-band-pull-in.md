# Cold start stuck one band away

With the unsettled fit of model-fit-settling.md, the band search at tt ended on code 27 with the
oscillator 16 MHz (about 7 fine units) fast at mid fine code. The word walked to its lower rail in
4 us, the rail dwell stepped the band to code 28 and re-centred the word, and the oscillator then sat
28 MHz slow for the last 11 us of the 30 us cold-start window, with the word wandering near 14 units.
A bang-bang detector that slips a cycle every few reference periods gives almost as many UP as DN
decisions, so the integral path only pulls in errors of the order of Kp_hi (one unit, 2.6 MHz)
reliably. A 28 MHz error is a slip every 9 REF cycles and gave no net pull. The settled fit puts
the band steps at about 20 MHz, and the cold start then locks in 18 to 21 us at tt.

The hazard stays in the design. A placement error after the search larger than a few fine units
relies on the rail dwell to step bands, and a band step that overshoots by more than the pull-in
range will not be taken back. The model's cold-start row is the check, at both reference ends of
every corner.

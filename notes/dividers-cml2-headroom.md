# div_cml2 starved stack

The first sizing (4 um data and latch pairs, 300 ohm loads, a 60 um / 0.26 um tail) drew 1.5 mA of the
planned 3 mA and left the tail node near 0.07 V. The clock pair gates sit at VREG, and an lv NMOS needs
about 0.8 V of Vgs at 100 uA/um, so the three-high stack had no headroom and the latch gain stayed below
one. The data and latch pairs were widened to 16 um, the loads raised to 450 ohm and the tail made
120 um at 0.13 um. The cell now draws 2.0 to 2.5 mA and divides from 0.3 V per side of input swing at every corner.

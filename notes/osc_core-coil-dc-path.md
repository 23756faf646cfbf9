# coil_pi drew DC current through its substrate branch

The first coil model put the substrate resistance straight from each end to ground. With the centre tap at VREG this drew about 1.4 mA per side of DC current, which showed up as supply current while the oscillator was not running. The substrate resistance now sits behind a 30 fF oxide capacitance at each end, so the branch carries no DC and the coil still measures Q = 10.0 at 8 GHz.

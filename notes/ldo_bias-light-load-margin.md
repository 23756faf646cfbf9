# ldo: phase margin collapsed at light load

Without compensation the pass gate pole and the output pole came together at small load, and the phase margin was 19° at 0 mA (57° at 7 mA).
A 3.8 pF cap_cmim from the pass gate to VREG now splits the poles, and a 90 uA rppd bleeder keeps the output pole up when the oscillator is off.
The margin is now at least 67° from 0 to 7 mA at every corner.

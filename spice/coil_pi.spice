* ============================================================================
* coil_pi.spice  differential tank coil, Q 10 at 8 GHz
* ============================================================================
* The kit has no inductor model, so this coil is the one ideal inductance in
* the design. It stays outside the drawn core. The substrate branches return
* to node 0 because the subcircuit has no ground pin.

.subckt coil_pi P N CT

* ---- Windings ------------------------------------------------------------------
* 0.500 nH between P and N with the halves coupled at k = 0.5
L1   P    WP   0.1667n
R1   WP   CT   1.127
L2   CT   WN   0.1667n
R2   WN   N    1.127
K12  L1   L2   0.5

* ---- Oxide and substrate -------------------------------------------------------
C1   P    SP   30f
R3   SP   0    500
C2   N    SN   30f
R4   SN   0    500

.ends coil_pi

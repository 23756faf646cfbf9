# bias_beta: short M2 made the bias follow VDD

With M2 drawn at L = 0.13 um like the replica, IB moved by 9 % and VREG − Vth by 80 mV between 1.14 V and 1.26 V at tt, and ss and ff differed by 20 %.
The drain of M2 sits on the PMOS diode and follows VDD, and its output conductance is amplified by the loop gain of the beta multiplier.
M2 is now 40 um / 0.5 um, which brought the supply shift of VREG − Vth at tt down to 19 mV and made ss and ff agree within 1 %.

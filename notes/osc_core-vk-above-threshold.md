# osc_core VK sits above the tail threshold at tt

At VREG = 0.9 V the detector holds VK about 70 mV above the trough of the tank, so VK = VREG - A + 0.07 V. With the tail threshold at 0.45 V (the model's value at 0.3 V drain voltage), VK at or below threshold needs A of 0.52 V or more, which is 2.1 Vpp differential, above the 1.4 to 1.8 Vpp budget. The core was sized for about 1.9 Vpp at mid code, where VK is 0.48 to 0.51 V and the summed tail current still falls to 13 to 19 % of its peak at the zero crossings. Meeting both budgets needs VREG near 0.83 V at tt, which is a change to the regulator reference and is left open.

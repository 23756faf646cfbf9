# Initial condition on a net between resistors

Setting the loop run's start on every internal net of the regulator stopped ngspice before the first
step with "doAnalyses: out of memory". Taking the nets one at a time found the cause in the net `f1`
of `ldo`, which joins two rppd resistors and nothing else. A net between kit resistors alone holds no
charge, so the bench now takes only nets that touch a transistor, capacitor or other device.

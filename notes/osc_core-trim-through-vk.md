# Amplitude trim through VK had no authority

The first amplitude trim sank a current from VK, in parallel with a pull-up cut from 26 kOhm to 13 kOhm, so that the trim could move the detector's level both ways. In scratch runs at tt (code 32, 15 fine units, bias and regulator on transistors) the trim railed and the swing stayed at 2.06 Vpp against a 1.8 Vpp target, and a bench current of ±10 µA into VK moved the swing by only ±5 %. Most of that move came from VREG, which the injected current loaded by ±12 mV. The 8 µm detector holds VK within a few tens of millivolts of the trough, so a current into VK barely moves the tail gates. Once the sink exceeded the pull-up, VK was held by the sink and the pull-up instead of the detector, which is the arrangement that squegs.

The trim now sinks current from the tail gate nodes GA and GB (MSA, MSB with rppd degeneration) against rppd lifts from VREG (RUA, RUB). The gate level then moves by the trim current times RBA in parallel with RUA, about 2 mV/µA, while the detector keeps driving VK and the bias resistors keep the 1 ns gate pole. RPU is back at 26 kOhm. With the reference divider at 0.565 of VREG, scratch runs at code 32 settled at 1.91 Vpp at tt, 1.97 Vpp at slow and 1.87 Vpp at fast. The divider was later raised to 0.60 of VREG to keep the fine units' oxide under the kit's 1.5 V at slow.

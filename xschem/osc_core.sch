v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {osc_core.sch  LC oscillator core, switched self-biased tail} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -600 -450 0 0 {name=p1 lab=VREG}
C {iopin.sym} -600 -420 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -600 -390 0 0 {name=p3 lab=OUTN}
C {opin.sym} -600 -360 0 0 {name=p4 lab=VK}
C {ipin.sym} -600 -330 0 0 {name=p5 lab=T1}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=T0}
C {ipin.sym} -600 -270 0 0 {name=p8 lab=IB}
C {iopin.sym} -600 -240 0 0 {name=p7 lab=VSS}
T {MOS junction areas come from w and ng (pre_layout), so ng is set as drawn} -600 -200 0 0 0.2 0.2 {}
T {Cross pair} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MC1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cross pair, gm to start at code 63 with margin} 60 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=OUTN}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=MC2 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MC1, 2 um fingers} 460 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -180 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} 380 -150 0 0 {name=l6 lab=OUTP}
C {lab_pin.sym} 420 -120 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 -150 0 0 {name=l8 lab=VSS}
T {Fixed tank capacitance} 800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=CT1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {with CT2 sets code 0 at 8.65 GHz} 840 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -180 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 800 -120 0 0 {name=l10 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=CT2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {mirror of CT1 keeps the tank balanced} 1140 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -180 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 1100 -120 0 0 {name=l12 lab=OUTP}
T {Wire estimates} 1400 -260 0 0 0.3 0.3 {}
C {capa.sym} 1400 -150 0 0 {name=CW1 m=1 value=10f}
T {wire estimate} 1420 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -180 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 1400 -120 0 0 {name=l14 lab=VSS}
C {capa.sym} 1600 -150 0 0 {name=CW2 m=1 value=12f}
T {wire estimate} 1620 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -180 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 1600 -120 0 0 {name=l16 lab=VSS}
C {capa.sym} 1800 -150 0 0 {name=CW3 m=1 value=8f}
T {wire estimate} 1820 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -180 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1800 -120 0 0 {name=l18 lab=VSS}
T {The 2 fF imbalance between OUTP and OUTN is deliberate. It lets a noiseless
transient leave the balanced point, and drawn routes will differ by more.} 1400 -60 0 0 0.2 0.2 {}
T {Switched tail} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 150 0 0 {name=CCA model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
T {coupler, passes 0.68 of the swing} -160 80 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 120 0 0 {name=l19 lab=OUTN}
C {lab_pin.sym} -200 180 0 0 {name=l20 lab=GA}
C {sg13g2_pr/cap_cmim.sym} -200 400 0 0 {name=CCB model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
T {coupler, matches CCA} -160 330 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 370 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} -200 430 0 0 {name=l22 lab=GB}
C {sg13g2_pr/rppd.sym} -400 150 0 0 {name=RBA w=0.5e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2.2 kOhm, gate bias pole near 1 ns} -360 80 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 120 0 0 {name=l23 lab=VK}
C {lab_pin.sym} -400 180 0 0 {name=l24 lab=GA}
C {sg13g2_pr/rppd.sym} -400 400 0 0 {name=RBB w=0.5e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches RBA} -360 330 0 0 0.2 0.2 {}
C {lab_pin.sym} -400 370 0 0 {name=l25 lab=VK}
C {lab_pin.sym} -400 430 0 0 {name=l26 lab=GB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MTA l=0.13u w=110u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 8 mA peaks with VK near Vth} 60 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} -20 150 0 0 {name=l28 lab=GA}
C {lab_pin.sym} 20 180 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MTB l=0.13u w=110u ng=55 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MTA, L fixed by the bias replica} 460 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 120 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 380 150 0 0 {name=l32 lab=GB}
C {lab_pin.sym} 420 180 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l34 lab=VSS}
T {Band segments} 800 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M0A l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T0 segment, 9 % more tail} 860 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 120 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 780 150 0 0 {name=l36 lab=GA}
C {lab_pin.sym} 820 180 0 0 {name=l37 lab=S0}
C {lab_pin.sym} 820 150 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=M0B l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M0A} 1160 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 120 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 1080 150 0 0 {name=l40 lab=GB}
C {lab_pin.sym} 1120 180 0 0 {name=l41 lab=S0}
C {lab_pin.sym} 1120 150 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 300 0 0 {name=MS0 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, under 30 mV drop} 1010 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 970 270 0 0 {name=l43 lab=S0}
C {lab_pin.sym} 930 300 0 0 {name=l44 lab=T0}
C {lab_pin.sym} 970 330 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 970 300 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=M1A l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T1 segment, 18 % more tail} 1460 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 120 0 0 {name=l47 lab=TAIL}
C {lab_pin.sym} 1380 150 0 0 {name=l48 lab=GA}
C {lab_pin.sym} 1420 180 0 0 {name=l49 lab=S1}
C {lab_pin.sym} 1420 150 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=M1B l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M1A} 1760 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 120 0 0 {name=l51 lab=TAIL}
C {lab_pin.sym} 1680 150 0 0 {name=l52 lab=GB}
C {lab_pin.sym} 1720 180 0 0 {name=l53 lab=S1}
C {lab_pin.sym} 1720 150 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 300 0 0 {name=MS1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, twice MS0} 1610 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1570 270 0 0 {name=l55 lab=S1}
C {lab_pin.sym} 1530 300 0 0 {name=l56 lab=T1}
C {lab_pin.sym} 1570 330 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1570 300 0 0 {name=l58 lab=VSS}
T {Negative peak detector} 0 540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MDA l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {detector, VK within 80 mV of the trough} 60 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 620 0 0 {name=l59 lab=VK}
C {lab_pin.sym} -20 650 0 0 {name=l60 lab=OUTP}
C {lab_pin.sym} 20 680 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 20 650 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 650 0 0 {name=MDB l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MDA} 460 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 620 0 0 {name=l63 lab=VK}
C {lab_pin.sym} 380 650 0 0 {name=l64 lab=OUTN}
C {lab_pin.sym} 420 680 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} 420 650 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 650 0 0 {name=CK model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {small hold cap, the couplers also hang on VK} 840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 620 0 0 {name=l67 lab=VK}
C {lab_pin.sym} 800 680 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1100 650 0 0 {name=RPU w=0.5e-6 l=8.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {26 kOhm pull-up for start-up} 1140 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 620 0 0 {name=l69 lab=VREG}
C {lab_pin.sym} 1100 680 0 0 {name=l70 lab=VK}
T {RPU must not be weakened much. It also releases VK when the swing falls,
and a slower release made the amplitude loop squeg.} 1100 760 0 0 0.2 0.2 {}
C {capa.sym} 1400 650 0 0 {name=CW4 m=1 value=6f}
T {wire estimate, 40 um from the detector} 1420 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 620 0 0 {name=l71 lab=VK}
C {lab_pin.sym} 1400 680 0 0 {name=l72 lab=VSS}
C {capa.sym} 1600 650 0 0 {name=CW5 m=1 value=9f}
T {wire estimate, 60 um over the tail gates} 1620 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 620 0 0 {name=l73 lab=GA}
C {lab_pin.sym} 1600 680 0 0 {name=l74 lab=VSS}
C {capa.sym} 1800 650 0 0 {name=CW6 m=1 value=9f}
T {wire estimate, matches GA} 1820 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 620 0 0 {name=l75 lab=GB}
C {lab_pin.sym} 1800 680 0 0 {name=l76 lab=VSS}
T {Amplitude trim} 0 940 0 0 0.3 0.3 {}
T {The trim only shifts the DC level of GA and GB across RBA and RBB, so the detector keeps driving VK
within a cycle. A trim that drove VK itself would squeg, because the swing has a pole faster than the gate pole.
RR1 and RR2 set the swing, about 1.8 Vpp once settled. CX sets a closed-loop time constant of at least 10 ns at every corner.} 0 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MRA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica detector, senses the trough only} 60 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1070 0 0 {name=l77 lab=VT}
C {lab_pin.sym} -20 1100 0 0 {name=l78 lab=OUTP}
C {lab_pin.sym} 20 1130 0 0 {name=l79 lab=OUTN}
C {lab_pin.sym} 20 1100 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=MRB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MRA} 360 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1070 0 0 {name=l81 lab=VT}
C {lab_pin.sym} 280 1100 0 0 {name=l82 lab=OUTN}
C {lab_pin.sym} 320 1130 0 0 {name=l83 lab=OUTP}
C {lab_pin.sym} 320 1100 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1100 0 0 {name=CTH model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
T {replica hold} 640 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1070 0 0 {name=l85 lab=VT}
C {lab_pin.sym} 600 1130 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/rhigh.sym} 900 1100 0 0 {name=RTP w=0.5e-6 l=16.0e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {replica pull-up, twice RPU for its quarter width} 940 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1070 0 0 {name=l87 lab=VREG}
C {lab_pin.sym} 900 1130 0 0 {name=l88 lab=VT}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=RR1 w=0.5e-6 l=16.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {trough reference, top} 1240 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1070 0 0 {name=l89 lab=VREG}
C {lab_pin.sym} 1200 1130 0 0 {name=l90 lab=VTR}
C {sg13g2_pr/rppd.sym} 1500 1100 0 0 {name=RR2 w=0.5e-6 l=24.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {trough reference, bottom} 1540 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1070 0 0 {name=l91 lab=VTR}
C {lab_pin.sym} 1500 1130 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 1100 0 0 {name=CTR model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {keeps tank ripple off the reference} 1840 1030 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1070 0 0 {name=l93 lab=VTR}
C {lab_pin.sym} 1800 1130 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference input, IB is its tail} 60 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1370 0 0 {name=l95 lab=IB}
C {lab_pin.sym} -20 1400 0 0 {name=l96 lab=VTR}
C {lab_pin.sym} 20 1430 0 0 {name=l97 lab=MD}
C {lab_pin.sym} 20 1400 0 0 {name=l98 lab=IB}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica input, matches MP1} 360 1330 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1370 0 0 {name=l99 lab=IB}
C {lab_pin.sym} 280 1400 0 0 {name=l100 lab=VT}
C {lab_pin.sym} 320 1430 0 0 {name=l101 lab=TX}
C {lab_pin.sym} 320 1400 0 0 {name=l102 lab=IB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MN3 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror load, long for gain} 60 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1570 0 0 {name=l103 lab=MD}
C {lab_pin.sym} -20 1600 0 0 {name=l104 lab=MD}
C {lab_pin.sym} 20 1630 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1600 0 0 {name=MN4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN3} 360 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1570 0 0 {name=l107 lab=TX}
C {lab_pin.sym} 280 1600 0 0 {name=l108 lab=MD}
C {lab_pin.sym} 320 1630 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 320 1600 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=CX model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
T {sets the trim pole} 640 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1570 0 0 {name=l111 lab=TX}
C {lab_pin.sym} 600 1630 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1600 0 0 {name=MSA l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {trim sink on GA} 960 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1570 0 0 {name=l113 lab=GA}
C {lab_pin.sym} 880 1600 0 0 {name=l114 lab=TX}
C {lab_pin.sym} 920 1630 0 0 {name=l115 lab=TSA}
C {lab_pin.sym} 920 1600 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 1800 0 0 {name=RSA w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {degeneration, sets the loop gain} 940 1730 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1770 0 0 {name=l117 lab=TSA}
C {lab_pin.sym} 900 1830 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MSB l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MSA} 1260 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1570 0 0 {name=l119 lab=GB}
C {lab_pin.sym} 1180 1600 0 0 {name=l120 lab=TX}
C {lab_pin.sym} 1220 1630 0 0 {name=l121 lab=TSB}
C {lab_pin.sym} 1220 1600 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RSB w=0.5e-6 l=10e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches RSA} 1240 1730 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1770 0 0 {name=l123 lab=TSB}
C {lab_pin.sym} 1200 1830 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/rppd.sym} 1500 1600 0 0 {name=RUA w=0.5e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {gate lift that the sink trims back} 1540 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1570 0 0 {name=l125 lab=VREG}
C {lab_pin.sym} 1500 1630 0 0 {name=l126 lab=GA}
C {sg13g2_pr/rppd.sym} 1800 1600 0 0 {name=RUB w=0.5e-6 l=27e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {matches RUA} 1840 1530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1570 0 0 {name=l127 lab=VREG}
C {lab_pin.sym} 1800 1630 0 0 {name=l128 lab=GB}
C {capa.sym} 2000 -150 0 0 {name=CW7 m=1 value=8f}
T {wire estimate, 80 um to the divider and buffer inputs} 2020 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -180 0 0 {name=l129 lab=OUTP}
C {lab_pin.sym} 2000 -120 0 0 {name=l130 lab=VSS}
C {capa.sym} 2200 -150 0 0 {name=CW8 m=1 value=8f}
T {wire estimate, matches CW7} 2220 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 -180 0 0 {name=l131 lab=OUTN}
C {lab_pin.sym} 2200 -120 0 0 {name=l132 lab=VSS}

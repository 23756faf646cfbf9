v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {div_cml2.sch  CML divide-by-two with rppd loads} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -240 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -210 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=IB}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VSS}
T {Junction areas come from w and ng in the kit model, so ng is set as drawn} 0 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input stage bias, 25 uA/um} 160 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock bias diode. 1/24 of the clock pair, so about 2 mA flows with a dead tank at tt} 560 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=GBIAS}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=GBIAS}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MC1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {track side twice the hold side so the divider never runs free at zero input. Sources on VSS, the pair is its own tail} 960 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=TRACKA}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=GATEP}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MC2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold side, full current once the tank swings} 1360 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 lab=HOLDA}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=GATEN}
C {lab_pin.sym} 1320 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1320 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MC3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MC1} 160 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=TRACKB}
C {lab_pin.sym} 80 200 0 0 {name=l18 lab=GATEN}
C {lab_pin.sym} 120 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MC4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MC2} 560 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=HOLDB}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=GATEP}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MA1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide for low Vgs, the stack is short of headroom at ss} 960 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 0 {name=l25 lab=AN}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 920 230 0 0 {name=l27 lab=TRACKA}
C {lab_pin.sym} 920 200 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MA2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MA1} 1360 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 170 0 0 {name=l29 lab=AP}
C {lab_pin.sym} 1280 200 0 0 {name=l30 lab=OUTN}
C {lab_pin.sym} 1320 230 0 0 {name=l31 lab=TRACKA}
C {lab_pin.sym} 1320 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MA3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch gain above 2 at ss} 160 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 370 0 0 {name=l33 lab=AN}
C {lab_pin.sym} 80 400 0 0 {name=l34 lab=AP}
C {lab_pin.sym} 120 430 0 0 {name=l35 lab=HOLDA}
C {lab_pin.sym} 120 400 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MA4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MA3} 560 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=AP}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=AN}
C {lab_pin.sym} 520 430 0 0 {name=l39 lab=HOLDA}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RA1 w=2u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {450 ohm, 0.45 V swing at 1 mA} 960 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 370 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 900 430 0 0 {name=l42 lab=AP}
C {sg13g2_pr/rppd.sym} 1300 400 0 0 {name=RA2 w=2u l=3.265u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {2 % long on purpose. A symmetric simulation otherwise stays balanced and never divides} 1360 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 370 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1300 430 0 0 {name=l44 lab=AN}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=MB1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MA1} 160 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 570 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 80 600 0 0 {name=l46 lab=AP}
C {lab_pin.sym} 120 630 0 0 {name=l47 lab=TRACKB}
C {lab_pin.sym} 120 600 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 600 0 0 {name=MB2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MA1} 560 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 570 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} 480 600 0 0 {name=l50 lab=AN}
C {lab_pin.sym} 520 630 0 0 {name=l51 lab=TRACKB}
C {lab_pin.sym} 520 600 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MB3 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MA3} 960 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=l53 lab=OUTN}
C {lab_pin.sym} 880 600 0 0 {name=l54 lab=OUTP}
C {lab_pin.sym} 920 630 0 0 {name=l55 lab=HOLDB}
C {lab_pin.sym} 920 600 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MB4 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MA3} 1360 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 570 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 1280 600 0 0 {name=l58 lab=OUTN}
C {lab_pin.sym} 1320 630 0 0 {name=l59 lab=HOLDB}
C {lab_pin.sym} 1320 600 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 800 0 0 {name=RB1 w=2u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as RA1} 160 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 770 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 100 830 0 0 {name=l62 lab=OUTP}
C {sg13g2_pr/rppd.sym} 500 800 0 0 {name=RB2 w=2u l=3.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as RA1} 560 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 770 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 500 830 0 0 {name=l64 lab=OUTN}
C {capa.sym} 900 800 0 0 {name=C1 m=1 value=3f}
T {wire estimate} 960 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 770 0 0 {name=l65 lab=OUTP}
C {lab_pin.sym} 900 830 0 0 {name=l66 lab=VSS}
C {capa.sym} 1300 800 0 0 {name=C2 m=1 value=3f}
T {wire estimate} 1360 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 770 0 0 {name=l67 lab=OUTN}
C {lab_pin.sym} 1300 830 0 0 {name=l68 lab=VSS}
T {Wire estimates} 0 920 0 0 0.3 0.3 {}
C {capa.sym} 100 1000 0 0 {name=C3 m=1 value=2f}
T {tank branch to the input stage} 160 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 970 0 0 {name=lC3a lab=INP}
C {lab_pin.sym} 100 1030 0 0 {name=lC3b lab=VSS}
C {capa.sym} 500 1000 0 0 {name=C4 m=1 value=2f}
T {as C3} 560 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 970 0 0 {name=lC4a lab=INN}
C {lab_pin.sym} 500 1030 0 0 {name=lC4b lab=VSS}
C {capa.sym} 900 1000 0 0 {name=C5 m=1 value=3f}
T {latch A to latch B} 960 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 970 0 0 {name=lC5a lab=AP}
C {lab_pin.sym} 900 1030 0 0 {name=lC5b lab=VSS}
C {capa.sym} 1300 1000 0 0 {name=C6 m=1 value=3f}
T {as C5} 1360 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 970 0 0 {name=lC6a lab=AN}
C {lab_pin.sym} 1300 1030 0 0 {name=lC6b lab=VSS}
C {capa.sym} 100 1200 0 0 {name=C7 m=1 value=2f}
T {input stage to the coupling capacitors} 160 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1170 0 0 {name=lC7a lab=CLKP}
C {lab_pin.sym} 100 1230 0 0 {name=lC7b lab=VSS}
C {capa.sym} 500 1200 0 0 {name=C8 m=1 value=2f}
T {as C7} 560 1180 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1170 0 0 {name=lC8a lab=CLKN}
C {lab_pin.sym} 500 1230 0 0 {name=lC8b lab=VSS}
T {Input stage} 0 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1400 0 0 {name=MI1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {16 um for a gain near 2 at 8.2 GHz. 8 um gave 1.2. The tank sees 34 fF a side at tt} 160 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1370 0 0 {name=l69 lab=CLKN}
C {lab_pin.sym} 80 1400 0 0 {name=l70 lab=INP}
C {lab_pin.sym} 120 1430 0 0 {name=l71 lab=ITAIL}
C {lab_pin.sym} 120 1400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MI2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MI1} 560 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1370 0 0 {name=l73 lab=CLKP}
C {lab_pin.sym} 480 1400 0 0 {name=l74 lab=INN}
C {lab_pin.sym} 520 1430 0 0 {name=l75 lab=ITAIL}
C {lab_pin.sym} 520 1400 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=MIT l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {32:1 on IB, about 1.6 mA} 960 1380 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1370 0 0 {name=l77 lab=ITAIL}
C {lab_pin.sym} 880 1400 0 0 {name=l78 lab=IB}
C {lab_pin.sym} 920 1430 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 920 1400 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 1600 0 0 {name=RI1 w=2u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 560 ohm, 0.9 V of swing from the clipped pair} 160 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1570 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 100 1630 0 0 {name=l82 lab=CLKN}
C {sg13g2_pr/rppd.sym} 500 1600 0 0 {name=RI2 w=2u l=4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as RI1} 560 1580 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1570 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 500 1630 0 0 {name=l84 lab=CLKP}
T {Clock coupling} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 1800 0 0 {name=CP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {about 95 fF against 20 fF of gate} 160 1780 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 1770 0 0 {name=l85 lab=GATEP}
C {lab_pin.sym} 100 1830 0 0 {name=l86 lab=CLKP}
C {sg13g2_pr/cap_cmim.sym} 500 1800 0 0 {name=CN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {as CP} 560 1780 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1770 0 0 {name=l87 lab=GATEN}
C {lab_pin.sym} 500 1830 0 0 {name=l88 lab=CLKN}
C {sg13g2_pr/rhigh.sym} 900 1800 0 0 {name=RP w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {30 kohm, corner well below 1 GHz} 960 1780 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1770 0 0 {name=l89 lab=GATEP}
C {lab_pin.sym} 900 1830 0 0 {name=l90 lab=GBIAS}
C {sg13g2_pr/rhigh.sym} 1300 1800 0 0 {name=RN w=0.5u l=10u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {as RP} 1360 1780 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 1770 0 0 {name=l91 lab=GATEN}
C {lab_pin.sym} 1300 1830 0 0 {name=l92 lab=GBIAS}
T {Clock bias against an rppd replica} 0 1920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2000 0 0 {name=MR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference diode} 160 1980 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1970 0 0 {name=l93 lab=REPLICA}
C {lab_pin.sym} 80 2000 0 0 {name=l94 lab=REPLICA}
C {lab_pin.sym} 120 2030 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 120 2000 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=MR2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4:1, so the current goes as one over the replica squared and the latch gm times its load holds} 560 1980 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1970 0 0 {name=l97 lab=MIRROR}
C {lab_pin.sym} 480 2000 0 0 {name=l98 lab=REPLICA}
C {lab_pin.sym} 520 2030 0 0 {name=l99 lab=DEGEN}
C {lab_pin.sym} 520 2000 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/rppd.sym} 900 2000 0 0 {name=RR w=2u l=11.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {replica of the latch loads, same width, 7 times as long} 960 1980 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1970 0 0 {name=l101 lab=DEGEN}
C {lab_pin.sym} 900 2030 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2000 0 0 {name=MR3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long for matching, about 70 uA at tt} 1360 1980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1970 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 1280 2000 0 0 {name=l104 lab=MIRROR}
C {lab_pin.sym} 1320 2030 0 0 {name=l105 lab=MIRROR}
C {lab_pin.sym} 1320 2000 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2200 0 0 {name=MR4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MR3} 160 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 2170 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 80 2200 0 0 {name=l108 lab=MIRROR}
C {lab_pin.sym} 120 2230 0 0 {name=l109 lab=REPLICA}
C {lab_pin.sym} 120 2200 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2200 0 0 {name=MR5 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.5 times the reference. At 8 um slow did not divide at 0.6 Vpp, at 16 um fast ran free with a dead tank} 560 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2170 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 480 2200 0 0 {name=l112 lab=MIRROR}
C {lab_pin.sym} 520 2230 0 0 {name=l113 lab=GBIAS}
C {lab_pin.sym} 520 2200 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/rhigh.sym} 900 2200 0 0 {name=RS w=0.5u l=40u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {start-up, a few uA into the reference} 960 2180 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2170 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 900 2230 0 0 {name=l116 lab=REPLICA}

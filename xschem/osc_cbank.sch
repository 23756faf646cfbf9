v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {osc_cbank.sch  six-bit switched MIM coarse bank} -200 -560 0 0 0.4 0.4 {}
C {iopin.sym} -200 -500 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -200 -470 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -200 -440 0 0 {name=p3 lab=B5}
C {ipin.sym} -200 -410 0 0 {name=p4 lab=B4}
C {ipin.sym} -200 -380 0 0 {name=p5 lab=B3}
C {ipin.sym} -200 -350 0 0 {name=p6 lab=B2}
C {ipin.sym} -200 -320 0 0 {name=p7 lab=B1}
C {ipin.sym} -200 -290 0 0 {name=p8 lab=B0}
C {iopin.sym} -200 -260 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 -230 0 0 {name=p10 lab=VSS}
T {Junction areas are left to the kit pre_layout formula, and ng is set as drawn.} 0 -540 0 0 0.2 0.2 {}
T {An off bit holds its plates at VDD/2 through a pair of equal rhigh, so the plate swing stays within the
thin-oxide rating from gate to plate and the junctions stay reverse biased. Each pair halves to the same shunt as one resistor.} 0 -515 0 0 0.2 0.2 {}
T {bit 0} 0 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 -330 0 0 {name=C1 model=cap_cmim w=2.977e-6 l=2.977e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -360 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 -300 0 0 {name=l2 lab=PLATEP0}
T {2.977 um square, trimmed to a binary step} 0 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 330 0 0 {name=C2 model=cap_cmim w=2.977e-6 l=2.977e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 300 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 0 360 0 0 {name=l4 lab=PLATEN0}
T {2.977 um square, trimmed to a binary step} 0 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=PLATEP0}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=B0}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=PLATEN0}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
T {2 x 3 um for Q near 35 at 8 GHz} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -120 0 0 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -150 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 230 -120 0 0 {name=l10 lab=B0}
C {lab_pin.sym} 270 -90 0 0 {name=l11 lab=OFF0}
C {lab_pin.sym} 270 -120 0 0 {name=l12 lab=VDD}
T {drives only rhigh bias} 290 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 120 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 90 0 0 {name=l13 lab=OFF0}
C {lab_pin.sym} 230 120 0 0 {name=l14 lab=B0}
C {lab_pin.sym} 270 150 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 270 120 0 0 {name=l16 lab=VSS}
T {minimum} 290 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 -200 0 0 {name=R0 w=0.5e-6 l=68.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -230 0 0 {name=l17 lab=PLATEP0}
C {lab_pin.sym} 150 -170 0 0 {name=l18 lab=OFF0}
T {plate bias, RC near 1.5 ns on every bit} 165 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 150 200 0 0 {name=R1 w=0.5e-6 l=68.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 170 0 0 {name=l19 lab=PLATEN0}
C {lab_pin.sym} 150 230 0 0 {name=l20 lab=OFF0}
T {same as the OUTP plate} 165 190 0 0 0.2 0.2 {}
T {bit 1} 500 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 500 -330 0 0 {name=C3 model=cap_cmim w=3.826e-6 l=3.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -360 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 500 -300 0 0 {name=l22 lab=PLATEP1}
T {3.826 um square, trimmed to a binary step} 500 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 330 0 0 {name=C4 model=cap_cmim w=3.826e-6 l=3.826e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 300 0 0 {name=l23 lab=OUTN}
C {lab_pin.sym} 500 360 0 0 {name=l24 lab=PLATEN1}
T {3.826 um square, trimmed to a binary step} 500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l25 lab=PLATEP1}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=B1}
C {lab_pin.sym} 520 30 0 0 {name=l27 lab=PLATEN1}
C {lab_pin.sym} 520 0 0 0 {name=l28 lab=VSS}
T {4 x 3 um, same Ron C as bit 0} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -120 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -150 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 730 -120 0 0 {name=l30 lab=B1}
C {lab_pin.sym} 770 -90 0 0 {name=l31 lab=OFF1}
C {lab_pin.sym} 770 -120 0 0 {name=l32 lab=VDD}
T {drives only rhigh bias} 790 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 120 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 90 0 0 {name=l33 lab=OFF1}
C {lab_pin.sym} 730 120 0 0 {name=l34 lab=B1}
C {lab_pin.sym} 770 150 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 770 120 0 0 {name=l36 lab=VSS}
T {minimum} 790 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 650 -200 0 0 {name=R2 w=0.5e-6 l=34.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 -230 0 0 {name=l37 lab=PLATEP1}
C {lab_pin.sym} 650 -170 0 0 {name=l38 lab=OFF1}
T {plate bias, RC near 1.5 ns on every bit} 665 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 650 200 0 0 {name=R3 w=0.5e-6 l=34.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 170 0 0 {name=l39 lab=PLATEN1}
C {lab_pin.sym} 650 230 0 0 {name=l40 lab=OFF1}
T {same as the OUTP plate} 665 190 0 0 0.2 0.2 {}
T {bit 2} 1000 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1000 -330 0 0 {name=C5 model=cap_cmim w=5.243e-6 l=5.243e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -360 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 1000 -300 0 0 {name=l42 lab=PLATEP2}
T {5.243 um square, trimmed to a binary step} 1000 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 330 0 0 {name=C6 model=cap_cmim w=5.243e-6 l=5.243e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 300 0 0 {name=l43 lab=OUTN}
C {lab_pin.sym} 1000 360 0 0 {name=l44 lab=PLATEN2}
T {5.243 um square, trimmed to a binary step} 1000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M2 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l45 lab=PLATEP2}
C {lab_pin.sym} 980 0 0 0 {name=l46 lab=B2}
C {lab_pin.sym} 1020 30 0 0 {name=l47 lab=PLATEN2}
C {lab_pin.sym} 1020 0 0 0 {name=l48 lab=VSS}
T {8 x 3 um, same Ron C as bit 0} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -120 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -150 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1230 -120 0 0 {name=l50 lab=B2}
C {lab_pin.sym} 1270 -90 0 0 {name=l51 lab=OFF2}
C {lab_pin.sym} 1270 -120 0 0 {name=l52 lab=VDD}
T {pulls the plates through rhigh, Ron well below it} 1290 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 120 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 90 0 0 {name=l53 lab=OFF2}
C {lab_pin.sym} 1230 120 0 0 {name=l54 lab=B2}
C {lab_pin.sym} 1270 150 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1270 120 0 0 {name=l56 lab=VSS}
T {half the PMOS width} 1290 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1150 -200 0 0 {name=R4 w=0.5e-6 l=17.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 -230 0 0 {name=l57 lab=PLATEP2}
C {lab_pin.sym} 1150 -170 0 0 {name=l58 lab=OFF2}
T {plate bias, RC near 1.5 ns on every bit} 1165 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1150 200 0 0 {name=R5 w=0.5e-6 l=17.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1150 170 0 0 {name=l59 lab=PLATEN2}
C {lab_pin.sym} 1150 230 0 0 {name=l60 lab=OFF2}
T {same as the OUTP plate} 1165 190 0 0 0.2 0.2 {}
T {bit 3} 1500 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -330 0 0 {name=C7 model=cap_cmim w=7.293e-6 l=7.293e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -360 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 1500 -300 0 0 {name=l62 lab=PLATEP3}
T {7.293 um square, trimmed to a binary step} 1500 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 330 0 0 {name=C8 model=cap_cmim w=7.293e-6 l=7.293e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 300 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 1500 360 0 0 {name=l64 lab=PLATEN3}
T {7.293 um square, trimmed to a binary step} 1500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M3 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l65 lab=PLATEP3}
C {lab_pin.sym} 1480 0 0 0 {name=l66 lab=B3}
C {lab_pin.sym} 1520 30 0 0 {name=l67 lab=PLATEN3}
C {lab_pin.sym} 1520 0 0 0 {name=l68 lab=VSS}
T {16 x 3 um, same Ron C as bit 0} 1540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -120 0 0 {name=MP3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -150 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1730 -120 0 0 {name=l70 lab=B3}
C {lab_pin.sym} 1770 -90 0 0 {name=l71 lab=OFF3}
C {lab_pin.sym} 1770 -120 0 0 {name=l72 lab=VDD}
T {pulls the plates through rhigh, Ron well below it} 1790 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 120 0 0 {name=MN3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 90 0 0 {name=l73 lab=OFF3}
C {lab_pin.sym} 1730 120 0 0 {name=l74 lab=B3}
C {lab_pin.sym} 1770 150 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1770 120 0 0 {name=l76 lab=VSS}
T {half the PMOS width} 1790 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1650 -200 0 0 {name=R6 w=0.5e-6 l=8.500e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -230 0 0 {name=l77 lab=PLATEP3}
C {lab_pin.sym} 1650 -170 0 0 {name=l78 lab=OFF3}
T {plate bias, RC near 1.5 ns on every bit} 1665 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1650 200 0 0 {name=R7 w=0.5e-6 l=8.500e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 170 0 0 {name=l79 lab=PLATEN3}
C {lab_pin.sym} 1650 230 0 0 {name=l80 lab=OFF3}
T {same as the OUTP plate} 1665 190 0 0 0.2 0.2 {}
T {bit 4} 2000 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -330 0 0 {name=C9 model=cap_cmim w=7.200e-6 l=7.200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -360 0 0 {name=l81 lab=OUTP}
C {lab_pin.sym} 2000 -300 0 0 {name=l82 lab=PLATEP4}
C {sg13g2_pr/cap_cmim.sym} 2060 -330 0 0 {name=C10 model=cap_cmim w=7.200e-6 l=7.200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2060 -360 0 0 {name=l83 lab=OUTP}
C {lab_pin.sym} 2060 -300 0 0 {name=l84 lab=PLATEP4}
T {2 x 7.200 um unit, smaller because B4 also switches a tail segment} 2000 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 330 0 0 {name=C11 model=cap_cmim w=7.200e-6 l=7.200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 300 0 0 {name=l85 lab=OUTN}
C {lab_pin.sym} 2000 360 0 0 {name=l86 lab=PLATEN4}
C {sg13g2_pr/cap_cmim.sym} 2060 330 0 0 {name=C12 model=cap_cmim w=7.200e-6 l=7.200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2060 300 0 0 {name=l87 lab=OUTN}
C {lab_pin.sym} 2060 360 0 0 {name=l88 lab=PLATEN4}
T {2 x 7.200 um unit, smaller because B4 also switches a tail segment} 2000 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M4 l=0.13u w=96u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l89 lab=PLATEP4}
C {lab_pin.sym} 1980 0 0 0 {name=l90 lab=B4}
C {lab_pin.sym} 2020 30 0 0 {name=l91 lab=PLATEN4}
C {lab_pin.sym} 2020 0 0 0 {name=l92 lab=VSS}
T {32 x 3 um, same Ron C as bit 0} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -120 0 0 {name=MP4 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -150 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2230 -120 0 0 {name=l94 lab=B4}
C {lab_pin.sym} 2270 -90 0 0 {name=l95 lab=OFF4}
C {lab_pin.sym} 2270 -120 0 0 {name=l96 lab=VDD}
T {pulls the plates through rhigh, Ron well below it} 2290 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 120 0 0 {name=MN4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 90 0 0 {name=l97 lab=OFF4}
C {lab_pin.sym} 2230 120 0 0 {name=l98 lab=B4}
C {lab_pin.sym} 2270 150 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 2270 120 0 0 {name=l100 lab=VSS}
T {half the PMOS width} 2290 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2150 -200 0 0 {name=R8 w=0.5e-6 l=4.250e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2150 -230 0 0 {name=l101 lab=PLATEP4}
C {lab_pin.sym} 2150 -170 0 0 {name=l102 lab=OFF4}
T {plate bias, RC near 1.5 ns on every bit} 2165 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2150 200 0 0 {name=R9 w=0.5e-6 l=4.250e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2150 170 0 0 {name=l103 lab=PLATEN4}
C {lab_pin.sym} 2150 230 0 0 {name=l104 lab=OFF4}
T {same as the OUTP plate} 2165 190 0 0 0.2 0.2 {}
T {bit 5} 2500 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2500 -330 0 0 {name=C13 model=cap_cmim w=7.200e-6 l=7.200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -360 0 0 {name=l105 lab=OUTP}
C {lab_pin.sym} 2500 -300 0 0 {name=l106 lab=PLATEP5}
C {sg13g2_pr/cap_cmim.sym} 2560 -330 0 0 {name=C14 model=cap_cmim w=7.200e-6 l=7.200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 -360 0 0 {name=l107 lab=OUTP}
C {lab_pin.sym} 2560 -300 0 0 {name=l108 lab=PLATEP5}
C {sg13g2_pr/cap_cmim.sym} 2620 -330 0 0 {name=C15 model=cap_cmim w=7.200e-6 l=7.200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2620 -360 0 0 {name=l109 lab=OUTP}
C {lab_pin.sym} 2620 -300 0 0 {name=l110 lab=PLATEP5}
C {sg13g2_pr/cap_cmim.sym} 2680 -330 0 0 {name=C16 model=cap_cmim w=7.200e-6 l=7.200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2680 -360 0 0 {name=l111 lab=OUTP}
C {lab_pin.sym} 2680 -300 0 0 {name=l112 lab=PLATEP5}
T {4 x 7.200 um unit, smaller because B5 also switches a tail segment} 2500 -285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 330 0 0 {name=C17 model=cap_cmim w=7.200e-6 l=7.200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 300 0 0 {name=l113 lab=OUTN}
C {lab_pin.sym} 2500 360 0 0 {name=l114 lab=PLATEN5}
C {sg13g2_pr/cap_cmim.sym} 2560 330 0 0 {name=C18 model=cap_cmim w=7.200e-6 l=7.200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2560 300 0 0 {name=l115 lab=OUTN}
C {lab_pin.sym} 2560 360 0 0 {name=l116 lab=PLATEN5}
C {sg13g2_pr/cap_cmim.sym} 2620 330 0 0 {name=C19 model=cap_cmim w=7.200e-6 l=7.200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2620 300 0 0 {name=l117 lab=OUTN}
C {lab_pin.sym} 2620 360 0 0 {name=l118 lab=PLATEN5}
C {sg13g2_pr/cap_cmim.sym} 2680 330 0 0 {name=C20 model=cap_cmim w=7.200e-6 l=7.200e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2680 300 0 0 {name=l119 lab=OUTN}
C {lab_pin.sym} 2680 360 0 0 {name=l120 lab=PLATEN5}
T {4 x 7.200 um unit, smaller because B5 also switches a tail segment} 2500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=M5 l=0.13u w=192u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l121 lab=PLATEP5}
C {lab_pin.sym} 2480 0 0 0 {name=l122 lab=B5}
C {lab_pin.sym} 2520 30 0 0 {name=l123 lab=PLATEN5}
C {lab_pin.sym} 2520 0 0 0 {name=l124 lab=VSS}
T {64 x 3 um, same Ron C as bit 0} 2540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 -120 0 0 {name=MP5 l=0.13u w=4.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -150 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 2730 -120 0 0 {name=l126 lab=B5}
C {lab_pin.sym} 2770 -90 0 0 {name=l127 lab=OFF5}
C {lab_pin.sym} 2770 -120 0 0 {name=l128 lab=VDD}
T {pulls the plates through rhigh, Ron well below it} 2790 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 120 0 0 {name=MN5 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 90 0 0 {name=l129 lab=OFF5}
C {lab_pin.sym} 2730 120 0 0 {name=l130 lab=B5}
C {lab_pin.sym} 2770 150 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 2770 120 0 0 {name=l132 lab=VSS}
T {half the PMOS width} 2790 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2650 -200 0 0 {name=R10 w=0.5e-6 l=2.120e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2650 -230 0 0 {name=l133 lab=PLATEP5}
C {lab_pin.sym} 2650 -170 0 0 {name=l134 lab=OFF5}
T {plate bias, RC near 1.5 ns on every bit} 2665 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2650 200 0 0 {name=R11 w=0.5e-6 l=2.120e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2650 170 0 0 {name=l135 lab=PLATEN5}
C {lab_pin.sym} 2650 230 0 0 {name=l136 lab=OFF5}
T {same as the OUTP plate} 2665 190 0 0 0.2 0.2 {}
C {capa.sym} 3100 0 0 0 {name=CW0 m=1 value=4f}
C {lab_pin.sym} 3100 -30 0 0 {name=l137 lab=OUTP}
C {lab_pin.sym} 3100 30 0 0 {name=l138 lab=VSS}
T {wire estimate, 40 um tank bus at 0.1 fF/um} 3115 -10 0 0 0.2 0.2 {}
C {capa.sym} 3250 0 0 0 {name=CW1 m=1 value=4f}
C {lab_pin.sym} 3250 -30 0 0 {name=l139 lab=OUTN}
C {lab_pin.sym} 3250 30 0 0 {name=l140 lab=VSS}
T {wire estimate, 40 um tank bus at 0.1 fF/um} 3265 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 70 -200 0 0 {name=R12 w=0.5e-6 l=68.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 70 -230 0 0 {name=l200 lab=PLATEP0}
C {lab_pin.sym} 70 -170 0 0 {name=l201 lab=VSS}
C {sg13g2_pr/rhigh.sym} 70 200 0 0 {name=R13 w=0.5e-6 l=68.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 70 170 0 0 {name=l202 lab=PLATEN0}
C {lab_pin.sym} 70 230 0 0 {name=l203 lab=VSS}
C {sg13g2_pr/rhigh.sym} 570 -200 0 0 {name=R14 w=0.5e-6 l=34.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 570 -230 0 0 {name=l204 lab=PLATEP1}
C {lab_pin.sym} 570 -170 0 0 {name=l205 lab=VSS}
C {sg13g2_pr/rhigh.sym} 570 200 0 0 {name=R15 w=0.5e-6 l=34.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 570 170 0 0 {name=l206 lab=PLATEN1}
C {lab_pin.sym} 570 230 0 0 {name=l207 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1070 -200 0 0 {name=R16 w=0.5e-6 l=17.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1070 -230 0 0 {name=l208 lab=PLATEP2}
C {lab_pin.sym} 1070 -170 0 0 {name=l209 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1070 200 0 0 {name=R17 w=0.5e-6 l=17.000e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1070 170 0 0 {name=l210 lab=PLATEN2}
C {lab_pin.sym} 1070 230 0 0 {name=l211 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1570 -200 0 0 {name=R18 w=0.5e-6 l=8.500e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1570 -230 0 0 {name=l212 lab=PLATEP3}
C {lab_pin.sym} 1570 -170 0 0 {name=l213 lab=VSS}
C {sg13g2_pr/rhigh.sym} 1570 200 0 0 {name=R19 w=0.5e-6 l=8.500e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1570 170 0 0 {name=l214 lab=PLATEN3}
C {lab_pin.sym} 1570 230 0 0 {name=l215 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2070 -200 0 0 {name=R20 w=0.5e-6 l=4.250e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2070 -230 0 0 {name=l216 lab=PLATEP4}
C {lab_pin.sym} 2070 -170 0 0 {name=l217 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2070 200 0 0 {name=R21 w=0.5e-6 l=4.250e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2070 170 0 0 {name=l218 lab=PLATEN4}
C {lab_pin.sym} 2070 230 0 0 {name=l219 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2570 -200 0 0 {name=R22 w=0.5e-6 l=2.120e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2570 -230 0 0 {name=l220 lab=PLATEP5}
C {lab_pin.sym} 2570 -170 0 0 {name=l221 lab=VSS}
C {sg13g2_pr/rhigh.sym} 2570 200 0 0 {name=R23 w=0.5e-6 l=2.120e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2570 170 0 0 {name=l222 lab=PLATEN5}
C {lab_pin.sym} 2570 230 0 0 {name=l223 lab=VSS}
T {Plate wire estimates} 0 700 0 0 0.3 0.3 {}
C {capa.sym} 0 800 0 0 {name=CW0P m=1 value=1f}
C {lab_pin.sym} 0 770 0 0 {name=l300 lab=PLATEP0}
C {lab_pin.sym} 0 830 0 0 {name=l301 lab=VSS}
C {capa.sym} 0 1000 0 0 {name=CW0N m=1 value=1f}
C {lab_pin.sym} 0 970 0 0 {name=l302 lab=PLATEN0}
C {lab_pin.sym} 0 1030 0 0 {name=l303 lab=VSS}
T {wire estimate, switch to plates} 20 760 0 0 0.2 0.2 {}
C {capa.sym} 300 800 0 0 {name=CW1P m=1 value=1f}
C {lab_pin.sym} 300 770 0 0 {name=l304 lab=PLATEP1}
C {lab_pin.sym} 300 830 0 0 {name=l305 lab=VSS}
C {capa.sym} 300 1000 0 0 {name=CW1N m=1 value=1f}
C {lab_pin.sym} 300 970 0 0 {name=l306 lab=PLATEN1}
C {lab_pin.sym} 300 1030 0 0 {name=l307 lab=VSS}
T {wire estimate, switch to plates} 320 760 0 0 0.2 0.2 {}
C {capa.sym} 600 800 0 0 {name=CW2P m=1 value=2f}
C {lab_pin.sym} 600 770 0 0 {name=l308 lab=PLATEP2}
C {lab_pin.sym} 600 830 0 0 {name=l309 lab=VSS}
C {capa.sym} 600 1000 0 0 {name=CW2N m=1 value=2f}
C {lab_pin.sym} 600 970 0 0 {name=l310 lab=PLATEN2}
C {lab_pin.sym} 600 1030 0 0 {name=l311 lab=VSS}
T {wire estimate, switch to plates} 620 760 0 0 0.2 0.2 {}
C {capa.sym} 900 800 0 0 {name=CW3P m=1 value=2f}
C {lab_pin.sym} 900 770 0 0 {name=l312 lab=PLATEP3}
C {lab_pin.sym} 900 830 0 0 {name=l313 lab=VSS}
C {capa.sym} 900 1000 0 0 {name=CW3N m=1 value=2f}
C {lab_pin.sym} 900 970 0 0 {name=l314 lab=PLATEN3}
C {lab_pin.sym} 900 1030 0 0 {name=l315 lab=VSS}
T {wire estimate, switch to plates} 920 760 0 0 0.2 0.2 {}
C {capa.sym} 1200 800 0 0 {name=CW4P m=1 value=3f}
C {lab_pin.sym} 1200 770 0 0 {name=l316 lab=PLATEP4}
C {lab_pin.sym} 1200 830 0 0 {name=l317 lab=VSS}
C {capa.sym} 1200 1000 0 0 {name=CW4N m=1 value=3f}
C {lab_pin.sym} 1200 970 0 0 {name=l318 lab=PLATEN4}
C {lab_pin.sym} 1200 1030 0 0 {name=l319 lab=VSS}
T {wire estimate, switch to plates} 1220 760 0 0 0.2 0.2 {}
C {capa.sym} 1500 800 0 0 {name=CW5P m=1 value=4f}
C {lab_pin.sym} 1500 770 0 0 {name=l320 lab=PLATEP5}
C {lab_pin.sym} 1500 830 0 0 {name=l321 lab=VSS}
C {capa.sym} 1500 1000 0 0 {name=CW5N m=1 value=4f}
C {lab_pin.sym} 1500 970 0 0 {name=l322 lab=PLATEN5}
C {lab_pin.sym} 1500 1030 0 0 {name=l323 lab=VSS}
T {wire estimate, switch to plates} 1520 760 0 0 0.2 0.2 {}

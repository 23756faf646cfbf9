v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {div_tspc2.sch  TSPC divide-by-two} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=CK}
C {opin.sym} -300 -270 0 0 {name=p2 lab=Q}
C {opin.sym} -300 -240 0 0 {name=p3 lab=QB}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
T {Junction areas come from w and ng in the kit model, so ng is set as drawn} 0 -360 0 0 0.25 0.25 {}
T {QB is held by a weak keeper from Q while CK is low. Floating, it leaked to mid-rail at ss, 125 C with a stopped clock, and the next stage then ran as a ring} 0 -335 0 0 0.25 0.25 {}
T {SECOND is held by P7 while CK is high. A power-up left it part charged with CK high, and at ss, 125 C it leaked low enough to flip QB} 0 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=P1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {two PMOS in series, 1.5 um each} 160 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=SERIES1}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=P2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as P1} 560 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=SERIES1}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=FIRST}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small, FIRST has a full half cycle to fall} 960 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=FIRST}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=QB}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge only} 1360 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 1320 30 0 0 {name=l15 lab=SECOND}
C {lab_pin.sym} 1320 0 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=N2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {fast discharge of SECOND sets the QB rising edge and the duty} 160 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 0 {name=l17 lab=SECOND}
C {lab_pin.sym} 80 200 0 0 {name=l18 lab=FIRST}
C {lab_pin.sym} 120 230 0 0 {name=l19 lab=SERIES2}
C {lab_pin.sym} 120 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=N3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as N2} 560 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 0 {name=l21 lab=SERIES2}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 520 230 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 200 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=P4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {QB rise, the slow edge at ss} 960 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l26 lab=SECOND}
C {lab_pin.sym} 920 230 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 920 200 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=N4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {QB fall is one delay after CK} 1360 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 170 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 1280 200 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 1320 230 0 0 {name=l31 lab=SERIES3}
C {lab_pin.sym} 1320 200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=N5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as N4} 160 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 370 0 0 {name=l33 lab=SERIES3}
C {lab_pin.sym} 80 400 0 0 {name=l34 lab=SECOND}
C {lab_pin.sym} 120 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 120 400 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=P5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {output inverter gives Q a static driver} 560 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l38 lab=QB}
C {lab_pin.sym} 520 430 0 0 {name=l39 lab=Q}
C {lab_pin.sym} 520 400 0 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=N6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of P5 for equal edges} 960 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 370 0 0 {name=l41 lab=Q}
C {lab_pin.sym} 880 400 0 0 {name=l42 lab=QB}
C {lab_pin.sym} 920 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l44 lab=VSS}
C {capa.sym} 1300 400 0 0 {name=C1 m=1 value=2f}
T {wire estimate} 1360 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 370 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 1300 430 0 0 {name=l46 lab=VSS}
C {capa.sym} 100 600 0 0 {name=C2 m=1 value=1f}
T {wire estimate} 160 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 570 0 0 {name=l47 lab=QB}
C {lab_pin.sym} 100 630 0 0 {name=l48 lab=VSS}
T {Wire estimates} 0 720 0 0 0.3 0.3 {}
C {capa.sym} 100 800 0 0 {name=C3 m=1 value=0.5f}
T {first stage node} 160 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 770 0 0 {name=lC3a lab=FIRST}
C {lab_pin.sym} 100 830 0 0 {name=lC3b lab=VSS}
C {capa.sym} 500 800 0 0 {name=C4 m=1 value=0.5f}
T {as C3} 560 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 770 0 0 {name=lC4a lab=SECOND}
C {lab_pin.sym} 500 830 0 0 {name=lC4b lab=VSS}
T {Keeper} 0 920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=P6 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak, about 1/50 of N4 and N5} 160 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 970 0 0 {name=lP6d lab=VDD}
C {lab_pin.sym} 80 1000 0 0 {name=lP6g lab=Q}
C {lab_pin.sym} 120 1030 0 0 {name=lP6s lab=QB}
C {lab_pin.sym} 120 1000 0 0 {name=lP6b lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=N7 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak, about 1/50 of P4} 560 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 970 0 0 {name=lN7d lab=QB}
C {lab_pin.sym} 480 1000 0 0 {name=lN7g lab=Q}
C {lab_pin.sym} 520 1030 0 0 {name=lN7s lab=VSS}
C {lab_pin.sym} 520 1000 0 0 {name=lN7b lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=P7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds SECOND high while CK is high. Minimum size, because a 0.5 um or 1 um gate on QB made the chain miscount at slow with the 0.6 Vpp drive} 960 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 970 0 0 {name=lP7s lab=VDD}
C {lab_pin.sym} 880 1000 0 0 {name=lP7g lab=QB}
C {lab_pin.sym} 920 1030 0 0 {name=lP7d lab=SECOND}
C {lab_pin.sym} 920 1000 0 0 {name=lP7b lab=VDD}

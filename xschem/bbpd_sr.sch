v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bbpd_sr.sch  NAND set-reset latch holding the detector decision} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=S}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=R}
C {opin.sym} -300 -240 0 0 {name=p3 lab=Q}
C {opin.sym} -300 -210 0 0 {name=p4 lab=QB}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VSS}
T {Fingers (ng) are set as drawn, and the models compute junction areas from w and ng.} 300 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives Q into about 8 fF of wire and loads} 60 20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=S}
C {lab_pin.sym} 20 100 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l4 lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M1} 460 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 100 0 0 {name=l5 lab=QB}
C {lab_pin.sym} 420 100 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 420 70 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 130 0 0 {name=l8 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two in series, matched to the pull-up strength} 860 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 100 0 0 {name=l9 lab=QB}
C {lab_pin.sym} 820 100 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 820 70 0 0 {name=l11 lab=Q}
C {lab_pin.sym} 820 130 0 0 {name=l12 lab=NQ}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M3} 1260 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 100 0 0 {name=l13 lab=S}
C {lab_pin.sym} 1220 100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1220 70 0 0 {name=l15 lab=NQ}
C {lab_pin.sym} 1220 130 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror of M1} 60 320 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 400 0 0 {name=l17 lab=R}
C {lab_pin.sym} 20 400 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 20 370 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l20 lab=QB}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror of M2} 460 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 400 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 420 400 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 420 370 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 420 430 0 0 {name=l24 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of M3} 860 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 400 0 0 {name=l25 lab=Q}
C {lab_pin.sym} 820 400 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 820 370 0 0 {name=l27 lab=QB}
C {lab_pin.sym} 820 430 0 0 {name=l28 lab=NQB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of M4} 1260 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 400 0 0 {name=l29 lab=R}
C {lab_pin.sym} 1220 400 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1220 370 0 0 {name=l31 lab=NQB}
C {lab_pin.sym} 1220 430 0 0 {name=l32 lab=VSS}
C {capa.sym} 0 800 0 0 {name=C1 m=1 value=5f}
T {wire estimate} 10 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 0 {name=l33 lab=Q}
C {lab_pin.sym} 0 830 0 0 {name=l34 lab=VSS}
C {capa.sym} 200 800 0 0 {name=C2 m=1 value=1f}
T {wire estimate} 210 790 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 770 0 0 {name=l35 lab=QB}
C {lab_pin.sym} 200 830 0 0 {name=l36 lab=VSS}

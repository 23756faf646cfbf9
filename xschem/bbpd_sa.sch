v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bbpd_sa.sch  StrongARM latch for the bang-bang detector} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=CK}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=INP}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=INN}
C {opin.sym} -300 -210 0 0 {name=p4 lab=OUTP}
C {opin.sym} -300 -180 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VSS}
T {Fingers (ng) are set as drawn, and the models compute junction areas from w and ng.} 300 -350 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail twice an input device for a short integration} 60 20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=CK}
C {lab_pin.sym} 20 100 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 130 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, under 2 fF seen by each input} 460 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 100 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 420 100 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 420 70 0 0 {name=l7 lab=XN}
C {lab_pin.sym} 420 130 0 0 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M2} 860 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 100 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 820 100 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 820 70 0 0 {name=l11 lab=XP}
C {lab_pin.sym} 820 130 0 0 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch NMOS, regenerates against about 5 fF per output} 1260 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 100 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 1220 100 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 1220 70 0 0 {name=l15 lab=OUTN}
C {lab_pin.sym} 1220 130 0 0 {name=l16 lab=XN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matched to M4} 60 320 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 400 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} 20 400 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 20 370 0 0 {name=l19 lab=OUTP}
C {lab_pin.sym} 20 430 0 0 {name=l20 lab=XP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch PMOS, restores the leading side to VDD} 460 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 400 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 420 400 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 420 370 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 420 430 0 0 {name=l24 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M6} 860 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 400 0 0 {name=l25 lab=OUTN}
C {lab_pin.sym} 820 400 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 820 370 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 820 430 0 0 {name=l28 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges the outputs well inside the low half} 1260 320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 400 0 0 {name=l29 lab=CK}
C {lab_pin.sym} 1220 400 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1220 370 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l32 lab=OUTN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M8} 60 620 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 700 0 0 {name=l33 lab=CK}
C {lab_pin.sym} 20 700 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 20 670 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 730 0 0 {name=l36 lab=OUTP}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clears XP and XN so no decision carries over} 460 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 700 0 0 {name=l37 lab=CK}
C {lab_pin.sym} 420 700 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 420 670 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 420 730 0 0 {name=l40 lab=XN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matched to M10} 860 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 700 0 0 {name=l41 lab=CK}
C {lab_pin.sym} 820 700 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 820 670 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 820 730 0 0 {name=l44 lab=XP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {always on, keeps a pull-down path when the input flips} 1260 620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 700 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1220 700 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1220 670 0 0 {name=l47 lab=XP}
C {lab_pin.sym} 1220 730 0 0 {name=l48 lab=XN}
C {capa.sym} 0 1100 0 0 {name=C1 m=1 value=1f}
T {wire estimate} 10 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1070 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 0 1130 0 0 {name=l50 lab=VSS}
C {capa.sym} 200 1100 0 0 {name=C2 m=1 value=1f}
T {wire estimate} 210 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1070 0 0 {name=l51 lab=OUTN}
C {lab_pin.sym} 200 1130 0 0 {name=l52 lab=VSS}

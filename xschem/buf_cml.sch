v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {buf_cml.sch  CML clock buffer to the serialiser} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -240 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 -210 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=IB}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=VSS}
T {Junction areas come from w and ng in the kit model, so ng is set as drawn} 0 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bias diode, 25 uA/um} 160 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MT l=0.13u w=240u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {120:1, wide for headroom under the tank common mode} 560 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M1 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {smallest pair that still steers 6 mA, 19 fF on the tank} 960 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=OUTN}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M2 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as M1} 1360 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} 1280 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 1320 30 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} 1320 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 200 0 0 {name=R1 w=6u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {98 ohm, pole near 25 GHz with the serialiser load} 160 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 170 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 100 230 0 0 {name=l18 lab=OUTP}
C {sg13g2_pr/rppd.sym} 500 200 0 0 {name=R2 w=6u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as R1} 560 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 500 230 0 0 {name=l20 lab=OUTN}
T {Wire estimates} 0 320 0 0 0.3 0.3 {}
C {capa.sym} 100 400 0 0 {name=C1 m=1 value=2f}
T {tank branch to the input pair} 160 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 370 0 0 {name=lC1a lab=INP}
C {lab_pin.sym} 100 430 0 0 {name=lC1b lab=VSS}
C {capa.sym} 500 400 0 0 {name=C2 m=1 value=2f}
T {as C1} 560 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 370 0 0 {name=lC2a lab=INN}
C {lab_pin.sym} 500 430 0 0 {name=lC2b lab=VSS}
C {capa.sym} 900 400 0 0 {name=C3 m=1 value=5f}
T {output run to the cell edge} 960 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 370 0 0 {name=lC3a lab=OUTP}
C {lab_pin.sym} 900 430 0 0 {name=lC3b lab=VSS}
C {capa.sym} 1300 400 0 0 {name=C4 m=1 value=5f}
T {as C3} 1360 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 370 0 0 {name=lC4a lab=OUTN}
C {lab_pin.sym} 1300 430 0 0 {name=lC4b lab=VSS}
C {capa.sym} 100 600 0 0 {name=C5 m=1 value=3f}
T {tail strap under the pair} 160 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 570 0 0 {name=lC5a lab=TAIL}
C {lab_pin.sym} 100 630 0 0 {name=lC5b lab=VSS}

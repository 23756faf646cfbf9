v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {osc_prop.sch  proportional varactor pair} -200 -560 0 0 0.4 0.4 {}
C {iopin.sym} -200 -500 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -200 -470 0 0 {name=p2 lab=OUTN}
C {ipin.sym} -200 -440 0 0 {name=p3 lab=P}
C {iopin.sym} -200 -410 0 0 {name=p4 lab=VSS}
T {Junction areas are left to the kit pre_layout formula, and ng is set as drawn. The body is VSS,
so the source and drain junctions hang on the control line, not on the tank.} 0 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=P}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=OUTP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=P}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {minimum width, length set for a 0.3 MHz step} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.15u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=P}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=OUTN}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=P}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {same as M1} 340 -20 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=CW0 m=1 value=0.3f}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=VSS}
T {wire estimate, 3 um of tank bus} 615 -10 0 0 0.2 0.2 {}
C {capa.sym} 750 0 0 0 {name=CW1 m=1 value=0.3f}
C {lab_pin.sym} 750 -30 0 0 {name=l11 lab=OUTN}
C {lab_pin.sym} 750 30 0 0 {name=l12 lab=VSS}
T {wire estimate, 3 um of tank bus} 765 -10 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {osc_core_fixed.sch  LC oscillator core, fixed-bias tail for comparison} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -600 -450 0 0 {name=p1 lab=VREG}
C {iopin.sym} -600 -420 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -600 -390 0 0 {name=p3 lab=OUTN}
C {opin.sym} -600 -360 0 0 {name=p4 lab=VB}
C {ipin.sym} -600 -330 0 0 {name=p5 lab=T1}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=T0}
C {iopin.sym} -600 -270 0 0 {name=p7 lab=VSS}
T {MOS junction areas come from w and ng (pre_layout), so ng is set as drawn} -600 -300 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 800 -150 0 0 {name=CT1 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
T {with CT2 matches the osc_core tank} 840 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -180 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 800 -120 0 0 {name=l10 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 1100 -150 0 0 {name=CT2 model=cap_cmim w=12.5u l=12.5u m=1 spiceprefix=X}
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
T {Fixed tail} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MT l=0.13u w=280u ng=140 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, 280 um at VB = 0.62 V for the mid-code swing} 60 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 120 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} -20 150 0 0 {name=l20 lab=VB}
C {lab_pin.sym} 20 180 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M0 l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T0 segment, 9 % more tail} 460 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 120 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 380 150 0 0 {name=l24 lab=VB}
C {lab_pin.sym} 420 180 0 0 {name=l25 lab=S0}
C {lab_pin.sym} 420 150 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MS0 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, under 30 mV drop} 460 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l27 lab=S0}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=T0}
C {lab_pin.sym} 420 330 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M1 l=0.13u w=48u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {T1 segment, 17 % more tail} 860 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 120 0 0 {name=l31 lab=TAIL}
C {lab_pin.sym} 780 150 0 0 {name=l32 lab=VB}
C {lab_pin.sym} 820 180 0 0 {name=l33 lab=S1}
C {lab_pin.sym} 820 150 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS1 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch, twice MS0} 860 230 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l35 lab=S1}
C {lab_pin.sym} 780 300 0 0 {name=l36 lab=T1}
C {lab_pin.sym} 820 330 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 820 300 0 0 {name=l38 lab=VSS}
T {Tail bias} 0 540 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 650 0 0 {name=RV1 w=0.5e-6 l=12.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider top, VB set for mid-code swing} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 620 0 0 {name=l39 lab=VREG}
C {lab_pin.sym} 0 680 0 0 {name=l40 lab=VB}
C {sg13g2_pr/rppd.sym} 300 650 0 0 {name=RV2 w=0.5e-6 l=26.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {divider bottom, about 45 uA} 340 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 620 0 0 {name=l41 lab=VB}
C {lab_pin.sym} 300 680 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 650 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
T {holds VB against tail gate kickback} 640 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 620 0 0 {name=l43 lab=VB}
C {lab_pin.sym} 600 680 0 0 {name=l44 lab=VSS}

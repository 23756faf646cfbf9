v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {ldo.sch  oscillator supply regulator} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=VREF}
C {ipin.sym} -400 -210 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -180 0 0 {name=p4 lab=VREG}
C {iopin.sym} -400 -150 0 0 {name=p5 lab=VSS}
T {MOS junction areas come from w and ng (pre_layout), so ng is set as drawn} -400 -60 0 0 0.2 0.2 {}
T {Error amplifier} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP3 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=MD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=MD}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {mirror diode} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP4 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l5 lab=GP}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=MD}
C {lab_pin.sym} 420 -230 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VDD}
T {mirror output, drives pass gate} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=GP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=CS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {narrow pair keeps CS low for gate swing} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2 l=0.5u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=MD}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=VREG}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=CS}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
T {feedback input} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN5 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=CS}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
T {tail, about 120 uA with gate at EN} 260 180 0 0 0.2 0.2 {}
T {Pass device and enable} 800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l21 lab=GP}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 820 -230 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l24 lab=VDD}
T {EN low turns the pass device off} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP7 l=0.13u w=1800u ng=360 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l25 lab=VREG}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=GP}
C {lab_pin.sym} 1220 -230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l28 lab=VDD}
T {7 mA at 150 mV VSD (ss, -40 C, 1.14 V)} 1260 -220 0 0 0.2 0.2 {}
T {Compensation and output} 800 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=CC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l29 lab=GP}
C {lab_pin.sym} 800 180 0 0 {name=l30 lab=VREG}
T {Miller cap 2.4 pF, dominant pole at GP} 860 130 0 0 0.2 0.2 {}
T {Amplifier, bleeder and this cap set a loop fast
enough to recover VREG in about 30 ns at tt, with
at least 60 deg of margin at 0 mA.} 860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 150 0 0 {name=RL w=1u l=8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 120 0 0 {name=l31 lab=VREG}
C {lab_pin.sym} 1200 180 0 0 {name=l32 lab=VSS}
T {430 uA bleeder} 1260 130 0 0 0.2 0.2 {}
T {The bleeder holds the output pole up when the
oscillator is off, to keep phase margin at 0 mA.} 1260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 150 0 0 {name=C1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 120 0 0 {name=l33 lab=VREG}
C {lab_pin.sym} 1600 180 0 0 {name=l34 lab=VSS}
T {20 pF total, holds 16 GHz ripple} 1660 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 150 0 0 {name=C2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 120 0 0 {name=l35 lab=VREG}
C {lab_pin.sym} 1900 180 0 0 {name=l36 lab=VSS}
T {output cap} 1960 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 150 0 0 {name=C3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 120 0 0 {name=l37 lab=VREG}
C {lab_pin.sym} 2200 180 0 0 {name=l38 lab=VSS}
T {output cap} 2260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 150 0 0 {name=C4 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 120 0 0 {name=l39 lab=VREG}
C {lab_pin.sym} 2500 180 0 0 {name=l40 lab=VSS}
T {output cap} 2560 130 0 0 0.2 0.2 {}

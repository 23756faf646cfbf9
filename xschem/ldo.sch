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
C {ipin.sym} -400 -180 0 0 {name=p6 lab=IB}
C {opin.sym} -400 -150 0 0 {name=p4 lab=VREG}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VSS}
T {MOS junction areas come from w and ng (pre_layout), so ng is set as drawn} -400 -60 0 0 0.2 0.2 {}
T {Error amplifier} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP3 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=MD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=MD}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {mirror diode, L = 1 um for low offset} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP4 l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l5 lab=GP}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=MD}
C {lab_pin.sym} 420 -230 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VDD}
T {mirror output, drives pass gate} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=GP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=CS}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {reference input, matches MN2} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2 l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=MD}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=FB}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=CS}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
T {feedback input at 3/4 of VREG, L = 1 um for low offset} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN5 l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=CS}
C {lab_pin.sym} 180 200 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 220 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
T {tail, 4 x IB (100 uA), sets the crossover near 20 MHz} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MN6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l41 lab=IB}
C {lab_pin.sym} -220 200 0 0 {name=l42 lab=IB}
C {lab_pin.sym} -180 230 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} -180 200 0 0 {name=l44 lab=VSS}
T {diode taking IB (25 uA) from bias_beta} -140 180 0 0 0.2 0.2 {}
T {Pass device and enable} 800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l21 lab=GP}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 820 -230 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l24 lab=VDD}
T {EN low turns the pass device off} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP7 l=0.25u w=1800u ng=360 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l25 lab=VREG}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=GP}
C {lab_pin.sym} 1220 -230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l28 lab=VDD}
T {6 mA with 180 mV across it at ss, -40 C and 1.14 V, where its
gate sits at 0.54 V with about 0.2 V of range left below. L = 0.25 um
keeps its leakage below the 200 uA bleeder at ff and 125 C,
where 0.13 um left VREG 35 mV high with no load.} 1260 -220 0 0 0.2 0.2 {}
T {Compensation and output} 800 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=CC model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l29 lab=GP}
C {lab_pin.sym} 800 180 0 0 {name=l30 lab=VREG}
T {Miller cap 2.4 pF, dominant pole at GP} 860 130 0 0 0.2 0.2 {}
T {Amplifier, bleeder and this cap set the crossover
near 25 MHz, with the margin least at 0 mA.} 860 180 0 0 0.2 0.2 {}
T {Feedback divider and bleeder} 800 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RF1 w=2u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l51 lab=VREG}
C {lab_pin.sym} 800 430 0 0 {name=l52 lab=FB}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RF2 w=2u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l53 lab=FB}
C {lab_pin.sym} 1000 430 0 0 {name=l54 lab=F1}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RF3 w=2u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l55 lab=F1}
C {lab_pin.sym} 1200 430 0 0 {name=l56 lab=F2}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RF4 w=2u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l57 lab=F2}
C {lab_pin.sym} 1400 430 0 0 {name=l58 lab=VSS}
T {Four equal rppd units, one above FB and three below, so FB is 3/4 of
VREG whatever the sheet resistance. bias_beta divides its reference by
the same 3/4, which keeps the pair inputs near 0.7 V, where the mirror
and the tail both have headroom at 1.14 V. The 200 uA through the string
holds the output pole up when the oscillator is off.} 800 460 0 0 0.2 0.2 {}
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
T {Wire estimates} 0 600 0 0 0.3 0.3 {}
C {capa.sym} 0 700 0 0 {name=C5 m=1 value=40f}
C {lab_pin.sym} 0 670 0 0 {name=l61 lab=GP}
C {lab_pin.sym} 0 730 0 0 {name=l62 lab=VSS}
T {pass gate bus along 360 fingers} 60 680 0 0 0.2 0.2 {}
C {capa.sym} 400 700 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 400 670 0 0 {name=l63 lab=MD}
C {lab_pin.sym} 400 730 0 0 {name=l64 lab=VSS}
T {wire estimate} 460 680 0 0 0.2 0.2 {}
C {capa.sym} 600 700 0 0 {name=C7 m=1 value=5f}
C {lab_pin.sym} 600 670 0 0 {name=l65 lab=CS}
C {lab_pin.sym} 600 730 0 0 {name=l66 lab=VSS}
T {wire estimate} 660 680 0 0 0.2 0.2 {}
C {capa.sym} 800 700 0 0 {name=C8 m=1 value=5f}
C {lab_pin.sym} 800 670 0 0 {name=l67 lab=FB}
C {lab_pin.sym} 800 730 0 0 {name=l68 lab=VSS}
T {wire estimate} 860 680 0 0 0.2 0.2 {}
C {capa.sym} 1000 700 0 0 {name=C9 m=1 value=10f}
C {lab_pin.sym} 1000 670 0 0 {name=l69 lab=IB}
C {lab_pin.sym} 1000 730 0 0 {name=l70 lab=VSS}
T {IB route from bias_beta} 1060 680 0 0 0.2 0.2 {}

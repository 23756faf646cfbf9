v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos.sch  CML to CMOS converter with a gain stage} 0 -400 0 0 0.4 0.4 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -300 -240 0 0 {name=p3 lab=OUT}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VSS}
T {Junction areas come from w and ng in the kit model, so ng is set as drawn} 0 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {about 55 fF, three quarters of the gain stage swing reaches GATEP} 160 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=GATEP}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=GAINP}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
T {as C1} 560 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 0 {name=l3 lab=GATEN}
C {lab_pin.sym} 500 30 0 0 {name=l4 lab=GAINN}
C {sg13g2_pr/rhigh.sym} 900 0 0 0 {name=R1 w=0.5u l=5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {15 kohm self-bias, corner well below 4 GHz. At 30 kohm the drift of GAINP after the supply ramp moved FIRSTP 8 mV, enough to pulse OUT and clock the chain with a dead tank} 960 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 0 {name=l5 lab=GATEP}
C {lab_pin.sym} 900 30 0 0 {name=l6 lab=FIRSTP}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=R2 w=0.5u l=5u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {as R1} 1360 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -30 0 0 {name=l7 lab=GATEN}
C {lab_pin.sym} 1300 30 0 0 {name=l8 lab=FIRSTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3 um left FIRSTP short of full swing at 4.35 GHz at ss} 160 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=FIRSTP}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=GATEP}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 for a trip point near mid-rail} 560 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=GATEP}
C {lab_pin.sym} 520 230 0 0 {name=l15 lab=FIRSTP}
C {lab_pin.sym} 520 200 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {GATEN side copies the GATEP side so the gain stage sees equal loads} 960 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 170 0 0 {name=l17 lab=FIRSTN}
C {lab_pin.sym} 880 200 0 0 {name=l18 lab=GATEN}
C {lab_pin.sym} 920 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 920 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as M3} 1360 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 170 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1280 200 0 0 {name=l22 lab=GATEN}
C {lab_pin.sym} 1320 230 0 0 {name=l23 lab=FIRSTN}
C {lab_pin.sym} 1320 200 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {light load on FIRSTP, 2 um} 160 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 370 0 0 {name=l25 lab=MIDDLE}
C {lab_pin.sym} 80 400 0 0 {name=l26 lab=FIRSTP}
C {lab_pin.sym} 120 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 120 400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=M6 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {trip point just above FIRSTP so OUT rests low at DC. At 4 um OUT sat at mid-rail and the operating point of the TSPC chain did not converge, and 4.25 um failed at ss and ff. At 5 um the clock was high for only a third of the period at ss and the first TSPC stage miscounted} 560 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l30 lab=FIRSTP}
C {lab_pin.sym} 520 430 0 0 {name=l31 lab=MIDDLE}
C {lab_pin.sym} 520 400 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the TSPC clock, about 8 fF} 960 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 370 0 0 {name=l33 lab=OUT}
C {lab_pin.sym} 880 400 0 0 {name=l34 lab=MIDDLE}
C {lab_pin.sym} 920 430 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 920 400 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2:1 like M7, rail-to-rail at 4.35 GHz} 1360 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1280 400 0 0 {name=l38 lab=MIDDLE}
C {lab_pin.sym} 1320 430 0 0 {name=l39 lab=OUT}
C {lab_pin.sym} 1320 400 0 0 {name=l40 lab=VDD}
C {capa.sym} 100 600 0 0 {name=C3 m=1 value=3f}
T {wire estimate} 160 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 570 0 0 {name=l41 lab=OUT}
C {lab_pin.sym} 100 630 0 0 {name=l42 lab=VSS}
T {Gain stage} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -560 0 0 {name=MG1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide for low Vgs, so the tail node and current hold up under the 0.87 V input common mode at ss} 160 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -590 0 0 {name=lMG1d lab=GAINN}
C {lab_pin.sym} 80 -560 0 0 {name=lMG1g lab=INP}
C {lab_pin.sym} 120 -530 0 0 {name=lMG1s lab=GTAIL}
C {lab_pin.sym} 120 -560 0 0 {name=lMG1b lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -560 0 0 {name=MG2 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MG1} 560 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -590 0 0 {name=lMG2d lab=GAINP}
C {lab_pin.sym} 480 -560 0 0 {name=lMG2g lab=INN}
C {lab_pin.sym} 520 -530 0 0 {name=lMG2s lab=GTAIL}
C {lab_pin.sym} 520 -560 0 0 {name=lMG2b lab=VSS}
C {sg13g2_pr/rppd.sym} 900 -560 0 0 {name=RG1 w=1u l=2.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 640 ohm, 0.31 V per side at ss from the divider's 0.18 V} 960 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -590 0 0 {name=lRG1a lab=VDD}
C {lab_pin.sym} 900 -530 0 0 {name=lRG1b lab=GAINN}
C {sg13g2_pr/rppd.sym} 1300 -560 0 0 {name=RG2 w=1u l=2.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {as RG1} 1360 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -590 0 0 {name=lRG2a lab=VDD}
C {lab_pin.sym} 1300 -530 0 0 {name=lRG2b lab=GAINP}
C {sg13g2_pr/rppd.sym} 1700 -560 0 0 {name=RT w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 190 ohm, tail set by the input common mode because the cell has no bias port. The converter draws 1.6 mA at tt, most of it here} 1760 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -590 0 0 {name=lRTa lab=GTAIL}
C {lab_pin.sym} 1700 -530 0 0 {name=lRTb lab=VSS}
C {capa.sym} 1700 -360 0 0 {name=C4 m=1 value=3f}
T {wire estimate} 1760 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -390 0 0 {name=lC4a lab=GAINP}
C {lab_pin.sym} 1700 -330 0 0 {name=lC4b lab=VSS}
C {capa.sym} 2100 -360 0 0 {name=C5 m=1 value=3f}
T {wire estimate} 2160 -380 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -390 0 0 {name=lC5a lab=GAINN}
C {lab_pin.sym} 2100 -330 0 0 {name=lC5b lab=VSS}
C {capa.sym} 500 600 0 0 {name=C6 m=1 value=2f}
T {wire estimate} 560 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 570 0 0 {name=lC6a lab=FIRSTP}
C {lab_pin.sym} 500 630 0 0 {name=lC6b lab=VSS}
C {capa.sym} 900 600 0 0 {name=C7 m=1 value=1f}
T {wire estimate} 960 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 570 0 0 {name=lC7a lab=MIDDLE}
C {lab_pin.sym} 900 630 0 0 {name=lC7b lab=VSS}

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
C {ipin.sym} -400 -180 0 0 {name=p4 lab=IB}
C {opin.sym} -400 -150 0 0 {name=p5 lab=VREG}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=VSS}
T {MOS junction areas come from w and ng (pre_layout), so ng is set as drawn} -400 -60 0 0 0.2 0.2 {}
T {Pass driver} 0 -950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -850 0 0 {name=MNA l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -880 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} -20 -850 0 0 {name=l136 lab=VO}
C {lab_pin.sym} 20 -820 0 0 {name=l137 lab=T2}
C {lab_pin.sym} 20 -850 0 0 {name=l138 lab=VSS}
T {wide, so VO moves only 0.16 V from 0 to 6 mA} 60 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -850 0 0 {name=MNB l=0.5u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -880 0 0 {name=l139 lab=GP}
C {lab_pin.sym} 380 -850 0 0 {name=l140 lab=VIN}
C {lab_pin.sym} 420 -820 0 0 {name=l141 lab=T2}
C {lab_pin.sym} 420 -850 0 0 {name=l142 lab=VSS}
T {matches MNA, quiet 0.7 V gate keeps VO near VIN} 460 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -700 0 0 {name=MNT l=2u w=240u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -730 0 0 {name=l143 lab=T2}
C {lab_pin.sym} 180 -700 0 0 {name=l144 lab=IBF}
C {lab_pin.sym} 220 -670 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 220 -700 0 0 {name=l146 lab=VSS}
T {tail, about 1.3 mA, MPD needs 0.8 mA at 6 mA near dropout} 260 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -850 0 0 {name=MPD l=0.25u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -820 0 0 {name=l147 lab=GP}
C {lab_pin.sym} 780 -850 0 0 {name=l148 lab=GP}
C {lab_pin.sym} 820 -880 0 0 {name=l149 lab=VDD}
C {lab_pin.sym} 820 -850 0 0 {name=l150 lab=VDD}
T {diode of the pass mirror, same L as MP7} 860 -870 0 0 0.2 0.2 {}
T {GP is a diode node on VDD and the Miller caps sit on VO, which only
the ground-referenced pair sees. The pass current therefore does not follow
a supply step, where a Miller cap on GP let VREG fall with VDD.} 0 -1070 0 0 0.2 0.2 {}
T {Error amplifier} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP3 l=2u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=MD}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=MD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {mirror diode, L = 2 um for low gm and flicker, wide so MD
stays 0.1 V above CS at ss, 125 C and 1.14 V} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP4 l=2u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l5 lab=VO}
C {lab_pin.sym} 420 -230 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l7 lab=MD}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VDD}
T {mirror output} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=1u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VO}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=CS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=VIN}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {reference input, wide for gm and area against 1 MHz noise} 460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2 l=1u w=320u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=MD}
C {lab_pin.sym} 20 30 0 0 {name=l14 lab=CS}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=FB}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=VSS}
T {feedback input, matches MN1} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN5 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=CS}
C {lab_pin.sym} 220 230 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 180 200 0 0 {name=l19 lab=IBF}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
T {tail, 8 x IB (200 uA)} 260 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MN6 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l21 lab=IB}
C {lab_pin.sym} -180 230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -220 200 0 0 {name=l23 lab=IB}
C {lab_pin.sym} -180 200 0 0 {name=l24 lab=VSS}
T {diode taking IB (25 uA) from bias_beta} -140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 400 0 0 {name=RTL w=0.5u l=400u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 370 0 0 {name=l25 lab=IB}
C {lab_pin.sym} -200 430 0 0 {name=l26 lab=IBF}
T {about 1.1 Mohm} -140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MCT l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 220 430 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l29 lab=IBF}
C {lab_pin.sym} 220 400 0 0 {name=l30 lab=VSS}
T {gate cap, about 3 pF} 260 380 0 0 0.2 0.2 {}
T {RTL and MCT filter the tail gate near 40 kHz, because the bias
mirror's noise otherwise reaches VREG through the tail.} -200 460 0 0 0.2 0.2 {}
T {Pass device and enable} 800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l31 lab=GP}
C {lab_pin.sym} 820 -230 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 820 -200 0 0 {name=l34 lab=VDD}
T {EN low turns the pass device off} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP7 l=0.25u w=2400u ng=480 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l35 lab=VREG}
C {lab_pin.sym} 1220 -230 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l37 lab=GP}
C {lab_pin.sym} 1220 -200 0 0 {name=l38 lab=VDD}
T {Ten times MPD. 6 mA with 180 mV across it at ss, -40 C and 1.14 V.
L = 0.25 um keeps its leakage below the bleeder at ff and 125 C,
where 0.13 um left VREG 35 mV high with no load.} 1260 -220 0 0 0.2 0.2 {}
T {Compensation and output} 800 60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 800 150 0 0 {name=CC1 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 800 120 0 0 {name=l39 lab=VO}
C {lab_pin.sym} 800 180 0 0 {name=l40 lab=VREG}
T {Miller cap, 20 pF with CC2, dominant pole at VO} 860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 150 0 0 {name=CC2 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 120 0 0 {name=l41 lab=VO}
C {lab_pin.sym} 1200 180 0 0 {name=l42 lab=VREG}
T {Miller cap} 1260 130 0 0 0.2 0.2 {}
T {Amplifier, bleeder and these caps set the crossover near 20 MHz,
with the margin least at 0 mA and ff.} 860 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 150 0 0 {name=C1 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 120 0 0 {name=l43 lab=VREG}
C {lab_pin.sym} 1600 180 0 0 {name=l44 lab=VSS}
T {20 pF total, holds 16 GHz ripple} 1660 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 150 0 0 {name=C2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 120 0 0 {name=l45 lab=VREG}
C {lab_pin.sym} 1900 180 0 0 {name=l46 lab=VSS}
T {output cap} 1960 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 150 0 0 {name=C3 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 120 0 0 {name=l47 lab=VREG}
C {lab_pin.sym} 2200 180 0 0 {name=l48 lab=VSS}
T {output cap} 2260 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 150 0 0 {name=C4 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 120 0 0 {name=l49 lab=VREG}
C {lab_pin.sym} 2500 180 0 0 {name=l50 lab=VSS}
T {output cap} 2560 130 0 0 0.2 0.2 {}
T {Bleeder} 800 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=RL1 w=6u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l51 lab=VREG}
C {lab_pin.sym} 800 430 0 0 {name=l52 lab=FBL}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=RL2 w=6u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l53 lab=FBL}
C {lab_pin.sym} 1000 430 0 0 {name=l54 lab=L1}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=RL3 w=6u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l55 lab=L1}
C {lab_pin.sym} 1200 430 0 0 {name=l56 lab=L2}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RL4 w=6u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l57 lab=L2}
C {lab_pin.sym} 1400 430 0 0 {name=l58 lab=VSS}
T {Four equal rppd units, about 1.6 kohm in all. The 600 uA holds the output
pole up when the oscillator is off. FBL is 3/4 of VREG at low impedance and
presets FB during start-up.} 800 460 0 0 0.2 0.2 {}
T {Feedback divider} 1800 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1800 400 0 0 {name=RF1 w=0.5u l=1077u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l59 lab=VREG}
C {lab_pin.sym} 1800 430 0 0 {name=l60 lab=FB}
C {sg13g2_pr/rhigh.sym} 2000 400 0 0 {name=RF2 w=0.5u l=1077u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 370 0 0 {name=l61 lab=FB}
C {lab_pin.sym} 2000 430 0 0 {name=l62 lab=F1}
C {sg13g2_pr/rhigh.sym} 2200 400 0 0 {name=RF3 w=0.5u l=1077u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 370 0 0 {name=l63 lab=F1}
C {lab_pin.sym} 2200 430 0 0 {name=l64 lab=F2}
C {sg13g2_pr/rhigh.sym} 2400 400 0 0 {name=RF4 w=0.5u l=1077u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 370 0 0 {name=l65 lab=F2}
C {lab_pin.sym} 2400 430 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 400 0 0 {name=CT model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 370 0 0 {name=l67 lab=VREG}
C {lab_pin.sym} 2600 430 0 0 {name=l68 lab=FB}
T {10 pF, far above the pair gate} 2660 380 0 0 0.2 0.2 {}
T {Four equal rhigh units of about 2.9 Mohm, one above FB and three below, so FB is
3/4 of VREG. The 2.2 Mohm source matches the reference filter's, so the pair's
gate leakage offsets cancel. CT holds FB to VREG above a few kHz, which filters
the string's noise and lowers the amplifier's noise gain toward 1.} 1800 460 0 0 0.2 0.2 {}
T {Reference filter} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=RR w=0.5u l=800u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 0 {name=l69 lab=VREF}
C {lab_pin.sym} 0 730 0 0 {name=l70 lab=VIN}
T {about 2.2 Mohm} 60 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 700 0 0 {name=CR model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l71 lab=VIN}
C {lab_pin.sym} 400 730 0 0 {name=l72 lab=VSS}
T {10 pF, corner near 7 kHz} 460 680 0 0 0.2 0.2 {}
T {The filter takes the bias noise on VREF and its own down to about
1.3 nV/rtHz at VREG at 1 MHz, against 104 nV/rtHz with the first cut's 0.25 pF.} 0 760 0 0 0.2 0.2 {}
T {Start-up} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=RD w=0.5u l=440u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l73 lab=EN}
C {lab_pin.sym} 0 1030 0 0 {name=l74 lab=ED}
T {about 1.2 Mohm} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CD model=cap_cmim w=38u l=38u m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 0 {name=l75 lab=ED}
C {lab_pin.sym} 400 1030 0 0 {name=l76 lab=VSS}
T {2.2 pF, SU falls 1 to 3 us after EN} 460 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MI1P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l77 lab=SU}
C {lab_pin.sym} 820 970 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l79 lab=ED}
C {lab_pin.sym} 820 1000 0 0 {name=l80 lab=VDD}
T {long, slow edge on ED} 860 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MI1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l81 lab=SU}
C {lab_pin.sym} 820 1230 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l83 lab=ED}
C {lab_pin.sym} 820 1200 0 0 {name=l84 lab=VSS}
T {long, slow edge on ED} 860 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MI2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l85 lab=SUB}
C {lab_pin.sym} 1220 970 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l87 lab=SU}
C {lab_pin.sym} 1220 1000 0 0 {name=l88 lab=VDD}
T {inverter} 1260 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MI2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l89 lab=SUB}
C {lab_pin.sym} 1220 1230 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=l91 lab=SU}
C {lab_pin.sym} 1220 1200 0 0 {name=l92 lab=VSS}
T {inverter} 1260 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MSAP l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l93 lab=VREF}
C {lab_pin.sym} 20 1370 0 0 {name=l94 lab=VIN}
C {lab_pin.sym} -20 1400 0 0 {name=l95 lab=SUB}
C {lab_pin.sym} 20 1400 0 0 {name=l96 lab=VIN}
T {bypasses RR, well tied to VIN to avoid body effect at 0.7 V} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MSAN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l97 lab=VREF}
C {lab_pin.sym} 420 1430 0 0 {name=l98 lab=VIN}
C {lab_pin.sym} 380 1400 0 0 {name=l99 lab=SU}
C {lab_pin.sym} 420 1400 0 0 {name=l100 lab=VSS}
T {bypasses RR} 460 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=MSDP l=0.13u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1430 0 0 {name=l101 lab=FBL}
C {lab_pin.sym} 820 1370 0 0 {name=l102 lab=FB}
C {lab_pin.sym} 780 1400 0 0 {name=l103 lab=SUB}
C {lab_pin.sym} 820 1400 0 0 {name=l104 lab=FB}
T {presets FB, well tied to FB to avoid body effect at 0.7 V} 860 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MSDN l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l105 lab=FBL}
C {lab_pin.sym} 1220 1430 0 0 {name=l106 lab=FB}
C {lab_pin.sym} 1180 1400 0 0 {name=l107 lab=SU}
C {lab_pin.sym} 1220 1400 0 0 {name=l108 lab=VSS}
T {presets FB} 1260 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MSTN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l109 lab=IB}
C {lab_pin.sym} 1620 1430 0 0 {name=l110 lab=IBF}
C {lab_pin.sym} 1580 1400 0 0 {name=l111 lab=SU}
C {lab_pin.sym} 1620 1400 0 0 {name=l112 lab=VSS}
T {bypasses RTL} 1660 1380 0 0 0.2 0.2 {}
T {While SU is high, VIN follows VREF through MSA, FB is held at FBL and the tail
gate follows IB, so VREG settles within about 1.2 us from the supply ramp.
Each switch is open once SU falls, and CR and CT keep the values they reached.
Every switch on VIN or FB carries a PMOS, because an NMOS alone opened by a
negative node let a current-source load hold VREG below ground in DC.} 0 1500 0 0 0.2 0.2 {}
T {Wire estimates} 0 1700 0 0 0.3 0.3 {}
C {capa.sym} 0 1800 0 0 {name=C5 m=1 value=60f}
C {lab_pin.sym} 0 1770 0 0 {name=l113 lab=GP}
C {lab_pin.sym} 0 1830 0 0 {name=l114 lab=VSS}
T {pass gate bus along 528 fingers} 60 1780 0 0 0.2 0.2 {}
C {capa.sym} 400 1800 0 0 {name=C6 m=1 value=10f}
C {lab_pin.sym} 400 1770 0 0 {name=l115 lab=MD}
C {lab_pin.sym} 400 1830 0 0 {name=l116 lab=VSS}
T {mirror gate bus} 460 1780 0 0 0.2 0.2 {}
C {capa.sym} 600 1800 0 0 {name=C7 m=1 value=10f}
C {lab_pin.sym} 600 1770 0 0 {name=l117 lab=CS}
C {lab_pin.sym} 600 1830 0 0 {name=l118 lab=VSS}
T {pair source bus} 660 1780 0 0 0.2 0.2 {}
C {capa.sym} 800 1800 0 0 {name=C8 m=1 value=10f}
C {lab_pin.sym} 800 1770 0 0 {name=l119 lab=FB}
C {lab_pin.sym} 800 1830 0 0 {name=l120 lab=VSS}
T {feedback route and switch} 860 1780 0 0 0.2 0.2 {}
C {capa.sym} 1000 1800 0 0 {name=C9 m=1 value=10f}
C {lab_pin.sym} 1000 1770 0 0 {name=l121 lab=IB}
C {lab_pin.sym} 1000 1830 0 0 {name=l122 lab=VSS}
T {IB route from bias_beta} 1060 1780 0 0 0.2 0.2 {}
C {capa.sym} 1200 1800 0 0 {name=C10 m=1 value=10f}
C {lab_pin.sym} 1200 1770 0 0 {name=l123 lab=VIN}
C {lab_pin.sym} 1200 1830 0 0 {name=l124 lab=VSS}
T {filter to pair} 1260 1780 0 0 0.2 0.2 {}
C {capa.sym} 1400 1800 0 0 {name=C11 m=1 value=5f}
C {lab_pin.sym} 1400 1770 0 0 {name=l125 lab=FBL}
C {lab_pin.sym} 1400 1830 0 0 {name=l126 lab=VSS}
T {wire estimate} 1460 1780 0 0 0.2 0.2 {}
C {capa.sym} 1600 1800 0 0 {name=C12 m=1 value=5f}
C {lab_pin.sym} 1600 1770 0 0 {name=l127 lab=IBF}
C {lab_pin.sym} 1600 1830 0 0 {name=l128 lab=VSS}
T {wire estimate} 1660 1780 0 0 0.2 0.2 {}
C {capa.sym} 1800 1800 0 0 {name=C13 m=1 value=5f}
C {lab_pin.sym} 1800 1770 0 0 {name=l129 lab=ED}
C {lab_pin.sym} 1800 1830 0 0 {name=l130 lab=VSS}
T {wire estimate} 1860 1780 0 0 0.2 0.2 {}
C {capa.sym} 2000 1800 0 0 {name=C14 m=1 value=5f}
C {lab_pin.sym} 2000 1770 0 0 {name=l131 lab=SU}
C {lab_pin.sym} 2000 1830 0 0 {name=l132 lab=VSS}
T {switch gates} 2060 1780 0 0 0.2 0.2 {}
C {capa.sym} 2200 1800 0 0 {name=C15 m=1 value=5f}
C {lab_pin.sym} 2200 1770 0 0 {name=l133 lab=SUB}
C {lab_pin.sym} 2200 1830 0 0 {name=l134 lab=VSS}
T {switch gates} 2260 1780 0 0 0.2 0.2 {}
C {capa.sym} 2400 1800 0 0 {name=C16 m=1 value=10f}
C {lab_pin.sym} 2400 1770 0 0 {name=l151 lab=VO}
C {lab_pin.sym} 2400 1830 0 0 {name=l152 lab=VSS}
T {amplifier output to MNA and the Miller caps} 2460 1780 0 0 0.2 0.2 {}
C {capa.sym} 2600 1800 0 0 {name=C17 m=1 value=10f}
C {lab_pin.sym} 2600 1770 0 0 {name=l153 lab=T2}
C {lab_pin.sym} 2600 1830 0 0 {name=l154 lab=VSS}
T {pair source bus} 2660 1780 0 0 0.2 0.2 {}

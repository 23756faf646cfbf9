v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_beta.sch  beta multiplier bias and flat reference} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=EN}
C {opin.sym} -400 -210 0 0 {name=p3 lab=VREF}
C {opin.sym} -400 -180 0 0 {name=p4 lab=IB0}
C {opin.sym} -400 -150 0 0 {name=p5 lab=IB1}
C {opin.sym} -400 -120 0 0 {name=p7 lab=IB2}
C {opin.sym} -400 -90 0 0 {name=p8 lab=IB3}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=VSS}
T {MOS junction areas come from w and ng (pre_layout), so ng is set as drawn} -400 0 0 0 0.2 0.2 {}
T {PMOS mirror} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=1u w=100u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=PG}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {diode, long and wide for low VDSAT} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2 l=1u w=1000u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l5 lab=VR}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 420 -230 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VDD}
T {VR leg, ten times MP1 (500 uA), so VR can feed a low-impedance divider} 460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP3 l=1u w=100u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -170 0 0 {name=l9 lab=IB0}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 820 -230 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=VDD}
T {IB0 output, 50 uA} 860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP4 l=1u w=100u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l13 lab=IB1}
C {lab_pin.sym} 1180 -200 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 1220 -230 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l16 lab=VDD}
T {IB1 output, 50 uA} 1260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MP6 l=1u w=50u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -170 0 0 {name=l37 lab=IB2}
C {lab_pin.sym} 1980 -200 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 2020 -230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 2020 -200 0 0 {name=l40 lab=VDD}
T {IB2 output, 25 uA to the regulator tail} 2060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MP7 l=1u w=25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -170 0 0 {name=l41 lab=IB3}
C {lab_pin.sym} 2380 -200 0 0 {name=l42 lab=PG}
C {lab_pin.sym} 2420 -230 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2420 -200 0 0 {name=l44 lab=VDD}
T {IB3 output, 12.5 uA to the trim amplifier} 2460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l17 lab=PG}
C {lab_pin.sym} 1580 -200 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 1620 -230 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 -200 0 0 {name=l20 lab=VDD}
T {EN low pulls PG to VDD} 1660 -220 0 0 0.2 0.2 {}
T {Multiplier and reference} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M1 l=0.13u w=25u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l21 lab=NG}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 20 180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l24 lab=VSS}
T {reference Vgs, 20 uA/um at 500 uA} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l25 lab=PG}
C {lab_pin.sym} 380 150 0 0 {name=l26 lab=NG}
C {lab_pin.sym} 420 180 0 0 {name=l27 lab=NS}
C {lab_pin.sym} 420 150 0 0 {name=l28 lab=VSS}
T {long L, so VDD on its drain barely moves IB} 460 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RB w=1u l=22u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l29 lab=NS}
C {lab_pin.sym} 400 330 0 0 {name=l30 lab=VSS}
T {sets 50 uA} 460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 150 0 0 {name=RD w=10u l=23u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 120 0 0 {name=l31 lab=VR}
C {lab_pin.sym} 800 180 0 0 {name=l32 lab=ND}
T {drop, rppd part, sets the level} 860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 800 300 0 0 {name=RT w=5u l=95u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l33 lab=ND}
C {lab_pin.sym} 800 330 0 0 {name=l34 lab=NG}
T {drop, rsil part, sets the slope} 860 280 0 0 0.2 0.2 {}
T {VR is the Vgs of M1, falling about 0.4 mV/K, plus the
drop of the multiplier current across RD and RT. The rsil
part (about +3200 ppm/K) makes the drop rise as fast as the
Vgs falls. Lengthen RT for a steeper drop, RD for a higher level.
RD, RT and M1 are ten times the first cut's widths for the 500 uA leg.} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 150 0 0 {name=RS w=0.5u l=20u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 120 0 0 {name=l35 lab=EN}
C {lab_pin.sym} 1200 180 0 0 {name=l36 lab=NG}
T {start-up leak, about 10 uA, the same share of M1 as before} 1260 130 0 0 0.2 0.2 {}
T {VREF divider and filter} 0 460 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 550 0 0 {name=RF1 w=1u l=10.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 520 0 0 {name=l45 lab=VR}
C {lab_pin.sym} 0 580 0 0 {name=l46 lab=VREF}
C {sg13g2_pr/rhigh.sym} 200 550 0 0 {name=RF2 w=1u l=10.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 520 0 0 {name=l55 lab=VREF}
C {lab_pin.sym} 200 580 0 0 {name=l56 lab=F1}
C {sg13g2_pr/rhigh.sym} 400 550 0 0 {name=RF3 w=1u l=10.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 520 0 0 {name=l57 lab=F1}
C {lab_pin.sym} 400 580 0 0 {name=l58 lab=F2}
C {sg13g2_pr/rhigh.sym} 600 550 0 0 {name=RF4 w=1u l=10.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 520 0 0 {name=l59 lab=F2}
C {lab_pin.sym} 600 580 0 0 {name=l60 lab=VSS}
T {Four equal rhigh units of about 14.5 kohm, one above VREF and three below.
VREF is 3/4 of VR, the same ratio as the regulator's feedback divider,
so VREG follows VR. The string takes 16 uA, about 3 % of the VR leg.
Its 11 kohm source lets the regulator's reference filter charge in
about 0.2 us during start-up. The filter itself is in ldo.} 0 610 0 0 0.2 0.2 {}
T {Start-up} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l47 lab=PG}
C {lab_pin.sym} -20 900 0 0 {name=l48 lab=SX}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l72 lab=VSS}
T {pulls PG down while VR is low} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MS2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l73 lab=SX}
C {lab_pin.sym} 380 900 0 0 {name=l74 lab=VR}
C {lab_pin.sym} 420 930 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l76 lab=VSS}
T {twice MS1, holds SX low once VR is up} 460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 900 0 0 {name=RSX w=0.5u l=400u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l77 lab=EN}
C {lab_pin.sym} 800 930 0 0 {name=l78 lab=SX}
T {about 1 uA pull-up} 860 880 0 0 0.2 0.2 {}
T {RS alone started the multiplier too slowly once the regulator's
reference filter hung on VREF, so MS1 pulls the mirror on until VR rises.} 0 960 0 0 0.2 0.2 {}
C {capa.sym} 1600 750 0 0 {name=C4 m=1 value=2f}
C {lab_pin.sym} 1600 720 0 0 {name=l79 lab=SX}
C {lab_pin.sym} 1600 780 0 0 {name=l80 lab=VSS}
T {wire estimate} 1660 730 0 0 0.2 0.2 {}
T {Wire estimates} 800 460 0 0 0.3 0.3 {}
C {capa.sym} 800 550 0 0 {name=C1 m=1 value=30f}
C {lab_pin.sym} 800 520 0 0 {name=l49 lab=PG}
C {lab_pin.sym} 800 580 0 0 {name=l50 lab=VSS}
T {mirror gate bus to six PMOS} 860 530 0 0 0.2 0.2 {}
C {capa.sym} 1200 550 0 0 {name=C2 m=1 value=5f}
C {lab_pin.sym} 1200 520 0 0 {name=l51 lab=NG}
C {lab_pin.sym} 1200 580 0 0 {name=l52 lab=VSS}
T {wire estimate} 1260 530 0 0 0.2 0.2 {}
C {capa.sym} 1600 550 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 1600 520 0 0 {name=l53 lab=VREF}
C {lab_pin.sym} 1600 580 0 0 {name=l54 lab=VSS}
T {route to the regulator} 1660 530 0 0 0.2 0.2 {}

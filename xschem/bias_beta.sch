v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_beta.sch  beta multiplier bias and tail replica reference} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -270 0 0 {name=p1 lab=VDD}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=EN}
C {opin.sym} -400 -210 0 0 {name=p3 lab=VREF}
C {opin.sym} -400 -180 0 0 {name=p4 lab=IB0}
C {opin.sym} -400 -150 0 0 {name=p5 lab=IB1}
C {iopin.sym} -400 -120 0 0 {name=p6 lab=VSS}
T {MOS junction areas come from w and ng (pre_layout), so ng is set as drawn} -400 -60 0 0 0.2 0.2 {}
T {PMOS mirror} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=1u w=100u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l1 lab=PG}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -230 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}
T {diode, long and wide for low VDSAT} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2 l=1u w=100u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 0 {name=l5 lab=VREF}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 420 -230 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=VDD}
T {VREF leg, saturated at 150 mV VSD (ss, -40 C)} 460 -220 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -170 0 0 {name=l17 lab=PG}
C {lab_pin.sym} 1580 -200 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 1620 -230 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1620 -200 0 0 {name=l20 lab=VDD}
T {EN low pulls PG to VDD} 1660 -220 0 0 0.2 0.2 {}
T {Core and replica} 0 60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l21 lab=NG}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 20 180 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l24 lab=VSS}
T {oscillator tail replica, 20 uA/um at 50 uA} 60 130 0 0 0.2 0.2 {}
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
C {sg13g2_pr/rppd.sym} 800 150 0 0 {name=RD w=1u l=14.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 120 0 0 {name=l31 lab=VREF}
C {lab_pin.sym} 800 180 0 0 {name=l32 lab=ND}
T {drop, rppd part} 860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=RH w=1u l=1.7u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l33 lab=ND}
C {lab_pin.sym} 800 330 0 0 {name=l34 lab=NG}
T {drop, rhigh part} 860 280 0 0 0.2 0.2 {}
T {The rhigh share of the drop cancels the rising
current with temperature. Change RD and RH together.} 860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 150 0 0 {name=RS w=0.5u l=200u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 120 0 0 {name=l35 lab=EN}
C {lab_pin.sym} 1200 180 0 0 {name=l36 lab=NG}
T {start-up leak, about 1 uA} 1260 130 0 0 0.2 0.2 {}

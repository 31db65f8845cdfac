v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=RFG}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=X}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=S}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=IB}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CB model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=G1}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=RFG}
T {DC block, 2 pF} 20 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M1 l=0.13u w=120u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l3 lab=X}
C {lab_pin.sym} 280 -200 0 0 {name=l4 lab=G1}
C {lab_pin.sym} 320 -170 0 0 {name=l5 lab=SM}
C {lab_pin.sym} 320 -200 0 0 {name=l6 lab=VSS}
T {gm 24 mS at 2.2 mA} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RB w=0.5u l=38.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 0 130 0 0 {name=l8 lab=G1}
T {20k gate feed} 20 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MR l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l9 lab=IB}
C {lab_pin.sym} 280 100 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 320 130 0 0 {name=l11 lab=SR}
C {lab_pin.sym} 320 100 0 0 {name=l12 lab=VSS}
T {one finger of M1} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RS w=20u l=2.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l13 lab=SM}
C {lab_pin.sym} 600 -170 0 0 {name=l14 lab=S}
T {36 ohm DC degeneration, sets the M1 to M2 current ratio} 620 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -200 0 0 {name=CS model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -230 0 0 {name=l15 lab=SM}
C {lab_pin.sym} 900 -170 0 0 {name=l16 lab=S}
T {5 pF, RS bypass, Ls stays the RF degeneration} 920 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=RSR w=2u l=13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 0 {name=l17 lab=SR}
C {lab_pin.sym} 600 130 0 0 {name=l18 lab=VSS}
T {48 times RS, as MR is one finger of M1} 620 140 0 0 0.2 0.2 {}

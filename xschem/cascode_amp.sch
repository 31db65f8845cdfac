v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=IB}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GP}
T {1.35 pF, 0.7 dB coupling loss} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=GN}
T {1.35 pF, 0.7 dB coupling loss} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=VB}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=GP}
T {20k gate feed} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=VB}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=GN}
T {20k gate feed} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=CP}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=GP}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=SP}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=VSS}
T {pair, gm 13 mS at 1 mA} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M6 l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l13 lab=CN}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=GN}
C {lab_pin.sym} 2020 30 0 0 {name=l15 lab=SN}
C {lab_pin.sym} 2020 0 0 0 {name=l16 lab=VSS}
T {pair, gm 13 mS at 1 mA} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=CP}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
T {cascode, low density for headroom} 40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M8 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=OUTP}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=CN}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=VSS}
T {cascode, low density for headroom} 440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R3 w=16u l=0.45u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l25 lab=SP}
C {lab_pin.sym} 800 330 0 0 {name=l26 lab=SN}
T {12 ohm, gain lost to the extracted core made up here} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M9 l=0.26u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l27 lab=SP}
C {lab_pin.sym} 1180 300 0 0 {name=l28 lab=IB}
C {lab_pin.sym} 1220 330 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l30 lab=VSS}
T {tail, 20x M11, 5 uA/um for headroom} 1240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M10 l=0.26u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l31 lab=SN}
C {lab_pin.sym} 1580 300 0 0 {name=l32 lab=IB}
C {lab_pin.sym} 1620 330 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l34 lab=VSS}
T {tail, 20x M11, 5 uA/um for headroom} 1640 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M11 l=0.26u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l35 lab=IB}
C {lab_pin.sym} 1980 300 0 0 {name=l36 lab=IB}
C {lab_pin.sym} 2020 330 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l38 lab=VSS}
T {IB diode, 50 uA, tail fingers} 2040 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R4 w=0.5u l=10u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 0 630 0 0 {name=l40 lab=VB}
T {diode feed from VDD} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M12 l=0.7u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=VB}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=VB}
C {lab_pin.sym} 420 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=VSS}
T {VB diode at high overdrive, so VB rises with temperature like the tail VDSAT and moves little with the resistor corner} 440 645 0 0 0.2 0.2 {}
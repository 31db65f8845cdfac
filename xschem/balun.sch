v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=X}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=OUTP}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=IBCG}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=IBM2}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=RL1 w=10u l=2.68u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -670 0 0 {name=l2 lab=OUTN}
T {77 ohm load, 3% over 75 ohm to centre the drawn balance} 20 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -700 0 0 {name=CP model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -730 0 0 {name=l53 lab=OUTN}
C {lab_pin.sym} 300 -670 0 0 {name=l54 lab=VSS}
T {31 fF, phase trim of the drawn core} 320 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -700 0 0 {name=RL2 w=10.06u l=2.51u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -730 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 600 -670 0 0 {name=l4 lab=OUTP}
T {72 ohm load, 6% under RL1 to centre the drawn balance} 620 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=G3}
C {lab_pin.sym} 20 -370 0 0 {name=l7 lab=X}
C {lab_pin.sym} 20 -400 0 0 {name=l8 lab=VSS}
T {common-centroid with M4} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=G4}
C {lab_pin.sym} 620 -370 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 620 -400 0 0 {name=l12 lab=VSS}
T {same as M3} 640 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -550 0 0 {name=CC1 model=cap_cmim w=48.3u l=48.3u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -580 0 0 {name=l13 lab=G3}
C {lab_pin.sym} 300 -520 0 0 {name=l14 lab=Y}
T {3.5 pF, gate coupling near 0.97} 320 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -550 0 0 {name=CC2 model=cap_cmim w=48.3u l=48.3u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -580 0 0 {name=l15 lab=G4}
C {lab_pin.sym} 900 -520 0 0 {name=l16 lab=X}
T {3.5 pF} 920 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -250 0 0 {name=RBX w=4u l=9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -280 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -300 -220 0 0 {name=l18 lab=X}
T {bleed, M3 keeps half of M1} -280 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -250 0 0 {name=RBY w=4u l=6.95u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -280 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 900 -220 0 0 {name=l20 lab=Y}
T {bleed, takes the extra current of M2 so that M3 and M4 run near equal} 920 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CM model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l21 lab=G2}
C {lab_pin.sym} 300 -70 0 0 {name=l22 lab=X}
T {3 pF} 320 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M2 l=0.13u w=160u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l23 lab=Y}
C {lab_pin.sym} 580 -100 0 0 {name=l24 lab=G2}
C {lab_pin.sym} 620 -70 0 0 {name=l25 lab=SM2}
C {lab_pin.sym} 620 -100 0 0 {name=l26 lab=VSS}
T {gm near 2.8 times M4, so that Y swings near -X on the drawn core} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MR2 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l27 lab=IBM2}
C {lab_pin.sym} 580 250 0 0 {name=l28 lab=IBM2}
C {lab_pin.sym} 620 280 0 0 {name=l29 lab=SR2}
C {lab_pin.sym} 620 250 0 0 {name=l30 lab=VSS}
T {one finger, shares a node with M1 diode} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 250 0 0 {name=RB2 w=0.5u l=19.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 220 0 0 {name=l31 lab=IBM2}
C {lab_pin.sym} 300 280 0 0 {name=l32 lab=G2}
T {10k} 320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 250 0 0 {name=MB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 220 0 0 {name=l33 lab=IBCG}
C {lab_pin.sym} -320 250 0 0 {name=l34 lab=IBCG}
C {lab_pin.sym} -280 280 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -280 250 0 0 {name=l36 lab=VSS}
T {pin under 0.83 V at ss_cold} -260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l37 lab=VCG}
C {lab_pin.sym} -20 250 0 0 {name=l38 lab=IBCG}
C {lab_pin.sym} 20 280 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 250 0 0 {name=l40 lab=VSS}
T {1:1 mirror} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 550 0 0 {name=RCG w=2u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 520 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -300 580 0 0 {name=l42 lab=VCG}
T {gates 10 mV under VDD} -280 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 550 0 0 {name=RB3 w=0.5u l=19.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 520 0 0 {name=l43 lab=VCG}
C {lab_pin.sym} 0 580 0 0 {name=l44 lab=G3}
T {10k} 20 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 550 0 0 {name=RB4 w=0.5u l=19.2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 520 0 0 {name=l45 lab=VCG}
C {lab_pin.sym} 300 580 0 0 {name=l46 lab=G4}
T {10k} 320 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=RS2 w=20u l=2.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 0 {name=l47 lab=SM2}
C {lab_pin.sym} 1200 -70 0 0 {name=l48 lab=VSS}
T {39 ohm, M2 near 2.5 mA, trims the drawn balance over the corners} 1220 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -100 0 0 {name=CS2 model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -130 0 0 {name=l49 lab=SM2}
C {lab_pin.sym} 1500 -70 0 0 {name=l50 lab=VSS}
T {5 pF, copy of CS} 1520 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 250 0 0 {name=RSR2 w=2u l=13u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 220 0 0 {name=l51 lab=SR2}
C {lab_pin.sym} 900 280 0 0 {name=l52 lab=VSS}
T {copy of RSR} 920 290 0 0 0.2 0.2 {}

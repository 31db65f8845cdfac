v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=RFP}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=RFN}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=LOP}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=LON}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=IFP}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=IFN}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=IBGM}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=IBBL}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=RFP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GMP}
T {ac coupling, 0.5 pF} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=RFN}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=GMN}
T {ac coupling, 0.5 pF} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=IBGM}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=GMP}
T {20k gate feed} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=IBGM}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=GMN}
T {20k gate feed} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1 l=0.13u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=QSP}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=GMP}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=DSP}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=VSS}
T {gm device} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M2 l=0.13u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l13 lab=QSN}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=GMN}
C {lab_pin.sym} 2020 30 0 0 {name=l15 lab=DSN}
C {lab_pin.sym} 2020 0 0 0 {name=l16 lab=VSS}
T {gm device} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=4u l=2.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=DSP}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=VSS}
T {degeneration} 40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R4 w=4u l=2.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l19 lab=DSN}
C {lab_pin.sym} 400 330 0 0 {name=l20 lab=VSS}
T {degeneration} 440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=IFP}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=LGP}
C {lab_pin.sym} 820 330 0 0 {name=l23 lab=QSP}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=VSS}
T {quad} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=IFN}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=LGN}
C {lab_pin.sym} 1220 330 0 0 {name=l27 lab=QSP}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=VSS}
T {quad} 1240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l29 lab=IFN}
C {lab_pin.sym} 1580 300 0 0 {name=l30 lab=LGP}
C {lab_pin.sym} 1620 330 0 0 {name=l31 lab=QSN}
C {lab_pin.sym} 1620 300 0 0 {name=l32 lab=VSS}
T {quad} 1640 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l33 lab=IFP}
C {lab_pin.sym} 1980 300 0 0 {name=l34 lab=LGN}
C {lab_pin.sym} 2020 330 0 0 {name=l35 lab=QSN}
C {lab_pin.sym} 2020 300 0 0 {name=l36 lab=VSS}
T {quad} 2040 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C3 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=LOP}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=LGP}
T {LO coupling} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C4 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l39 lab=LON}
C {lab_pin.sym} 400 630 0 0 {name=l40 lab=LGN}
T {LO coupling} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R5 w=0.5u l=18.96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l41 lab=LB}
C {lab_pin.sym} 800 630 0 0 {name=l42 lab=LGP}
T {10k, above LO source} 840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R6 w=0.5u l=18.96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l43 lab=LB}
C {lab_pin.sym} 1200 630 0 0 {name=l44 lab=LGN}
T {10k, above LO source} 1240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R7 w=1u l=4.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1600 630 0 0 {name=l46 lab=IFP}
T {load} 1640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R8 w=1u l=4.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 2000 630 0 0 {name=l48 lab=IFN}
T {load} 2040 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C5 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 0 930 0 0 {name=l50 lab=IFP}
T {pole near 60 MHz} 40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C6 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 400 930 0 0 {name=l52 lab=IFN}
T {pole near 60 MHz} 440 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M7 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l54 lab=BG}
C {lab_pin.sym} 820 930 0 0 {name=l55 lab=QSP}
C {lab_pin.sym} 820 900 0 0 {name=l56 lab=VDD}
T {bleed} 840 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M8 l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l58 lab=BG}
C {lab_pin.sym} 1220 930 0 0 {name=l59 lab=QSN}
C {lab_pin.sym} 1220 900 0 0 {name=l60 lab=VDD}
T {bleed} 1240 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M14 l=0.13u w=3.500u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l61 lab=IBGM}
C {lab_pin.sym} 1580 900 0 0 {name=l62 lab=IBGM}
C {lab_pin.sym} 1620 930 0 0 {name=l63 lab=GRS}
C {lab_pin.sym} 1620 900 0 0 {name=l64 lab=VSS}
T {gm replica, 1/16} 1640 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R9 w=0.5u l=5.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l65 lab=GRS}
C {lab_pin.sym} 2000 930 0 0 {name=l66 lab=VSS}
T {degeneration replica} 2040 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M10 l=0.13u w=3.500u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l67 lab=PC}
C {lab_pin.sym} -20 1200 0 0 {name=l68 lab=IBGM}
C {lab_pin.sym} 20 1230 0 0 {name=l69 lab=PRS}
C {lab_pin.sym} 20 1200 0 0 {name=l70 lab=VSS}
T {copy of M14, 50 uA} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R12 w=0.5u l=5.82u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l71 lab=PRS}
C {lab_pin.sym} 400 1230 0 0 {name=l72 lab=VSS}
T {copy of R9} 440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M11 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l74 lab=PC}
C {lab_pin.sym} 820 1230 0 0 {name=l75 lab=PC}
C {lab_pin.sym} 820 1200 0 0 {name=l76 lab=VDD}
T {low VSD for LB feed} 840 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M13 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 lab=PC}
C {lab_pin.sym} 1220 1230 0 0 {name=l79 lab=LB}
C {lab_pin.sym} 1220 1200 0 0 {name=l80 lab=VDD}
T {50 uA into LB} 1240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M15 l=0.13u w=2.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l81 lab=LB}
C {lab_pin.sym} 1580 1200 0 0 {name=l82 lab=LB}
C {lab_pin.sym} 1620 1230 0 0 {name=l83 lab=LRS}
C {lab_pin.sym} 1620 1200 0 0 {name=l84 lab=VSS}
T {quad replica} 1640 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R10 w=0.5u l=21.85u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l85 lab=LRS}
C {lab_pin.sym} 2000 1230 0 0 {name=l86 lab=VSS}
T {sets quad source level} 2040 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M16 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l87 lab=IBBL}
C {lab_pin.sym} -20 1500 0 0 {name=l88 lab=IBBL}
C {lab_pin.sym} 20 1530 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l90 lab=VSS}
T {IBBL diode} 40 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=R11 w=0.5u l=25.12u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 400 1530 0 0 {name=l92 lab=VZ}
T {supply sense} 440 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l93 lab=VZ}
C {lab_pin.sym} 780 1500 0 0 {name=l94 lab=VZ}
C {lab_pin.sym} 820 1530 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 820 1500 0 0 {name=l96 lab=VSS}
T {near zero-TC density} 840 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l97 lab=IBBL}
C {lab_pin.sym} 1180 1500 0 0 {name=l98 lab=VZ}
C {lab_pin.sym} 1220 1530 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1220 1500 0 0 {name=l100 lab=VSS}
T {subtracts supply term} 1240 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M19 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l101 lab=BG}
C {lab_pin.sym} 1580 1500 0 0 {name=l102 lab=IBBL}
C {lab_pin.sym} 1620 1530 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1620 1500 0 0 {name=l104 lab=VSS}
T {2x, long for CLM} 1640 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M20 l=0.5u w=7.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 1980 1500 0 0 {name=l106 lab=BG}
C {lab_pin.sym} 2020 1530 0 0 {name=l107 lab=BG}
C {lab_pin.sym} 2020 1500 0 0 {name=l108 lab=VDD}
T {bleed diode, 1/8} 2040 1545 0 0 0.2 0.2 {}

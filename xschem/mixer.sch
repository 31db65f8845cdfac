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
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=RFP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GMP}
T {RF coupling, 1.8 pF, 3% lost to the gate} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=35u l=35u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=RFN}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=GMN}
T {RF coupling, 1.8 pF, 3% lost to the gate} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=IBGM}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=GMP}
T {20k gate feed from M14} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=IBGM}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=GMN}
T {20k gate feed from M14} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M1 l=0.13u w=67.5u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=QSP}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=GMP}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=DSP}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=VSS}
T {15 units of M14, 0.67 mA} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M2 l=0.13u w=67.5u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l13 lab=QSN}
C {lab_pin.sym} 1980 0 0 0 {name=l14 lab=GMN}
C {lab_pin.sym} 2020 30 0 0 {name=l15 lab=DSN}
C {lab_pin.sym} 2020 0 0 0 {name=l16 lab=VSS}
T {15 units of M14, 0.67 mA} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=7.5u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=DSP}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=VSS}
T {15 units of R9, 115 ohm} 40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R4 w=7.5u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l19 lab=DSN}
C {lab_pin.sym} 400 330 0 0 {name=l20 lab=VSS}
T {15 units of R9, 115 ohm} 440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=IFP}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=LGP}
C {lab_pin.sym} 820 330 0 0 {name=l23 lab=QSP}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=VSS}
T {quad, vdsat 0.2 V at the LO peak} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=IFN}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=LGN}
C {lab_pin.sym} 1220 330 0 0 {name=l27 lab=QSP}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=VSS}
T {quad, vdsat 0.2 V at the LO peak} 1240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l29 lab=IFN}
C {lab_pin.sym} 1580 300 0 0 {name=l30 lab=LGP}
C {lab_pin.sym} 1620 330 0 0 {name=l31 lab=QSN}
C {lab_pin.sym} 1620 300 0 0 {name=l32 lab=VSS}
T {quad, vdsat 0.2 V at the LO peak} 1640 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l33 lab=IFP}
C {lab_pin.sym} 1980 300 0 0 {name=l34 lab=LGN}
C {lab_pin.sym} 2020 330 0 0 {name=l35 lab=QSN}
C {lab_pin.sym} 2020 300 0 0 {name=l36 lab=VSS}
T {quad, vdsat 0.2 V at the LO peak} 2040 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C3 model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=LOP}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=LGP}
T {17 fF against the gates, 0.2 V of LO} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C4 model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l39 lab=LON}
C {lab_pin.sym} 400 630 0 0 {name=l40 lab=LGN}
T {17 fF against the gates, 0.2 V of LO} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R5 w=0.5u l=18.96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l41 lab=LB}
C {lab_pin.sym} 800 630 0 0 {name=l42 lab=LGP}
T {10k LO gate feed} 840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R6 w=0.5u l=18.96u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l43 lab=LB}
C {lab_pin.sym} 1200 630 0 0 {name=l44 lab=LGN}
T {10k LO gate feed} 1240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R7 w=1u l=13.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1600 630 0 0 {name=l46 lab=IFP}
T {3.6k load, gives back the gain the smaller quad current costs} 1640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R8 w=1u l=13.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 2000 630 0 0 {name=l48 lab=IFN}
T {3.6k load, gives back the gain the smaller quad current costs} 2040 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C5 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 0 930 0 0 {name=l50 lab=IFP}
T {55 fF, pole near 55 MHz with the 1 pF load} 40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C6 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 400 930 0 0 {name=l52 lab=IFN}
T {55 fF, pole near 55 MHz with the 1 pF load} 440 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M7 l=0.25u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l54 lab=BG}
C {lab_pin.sym} 820 930 0 0 {name=l55 lab=QSP}
C {lab_pin.sym} 820 900 0 0 {name=l56 lab=VDD}
T {bleed, 0.59 mA at tt, small drain on QSP} 840 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M8 l=0.25u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l58 lab=BG}
C {lab_pin.sym} 1220 930 0 0 {name=l59 lab=QSN}
C {lab_pin.sym} 1220 900 0 0 {name=l60 lab=VDD}
T {bleed, 0.59 mA at tt, small drain on QSN} 1240 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M14 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l61 lab=IBGM}
C {lab_pin.sym} 1580 900 0 0 {name=l62 lab=IBGM}
C {lab_pin.sym} 1620 930 0 0 {name=l63 lab=GRS}
C {lab_pin.sym} 1620 900 0 0 {name=l64 lab=VSS}
T {gm unit, 50 uA} 1640 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R9 w=0.5u l=3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l65 lab=GRS}
C {lab_pin.sym} 2000 930 0 0 {name=l66 lab=VSS}
T {unit, 84 mV at 50 uA} 2040 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M10 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l67 lab=PC}
C {lab_pin.sym} -20 1200 0 0 {name=l68 lab=IBGM}
C {lab_pin.sym} 20 1230 0 0 {name=l69 lab=PRS}
C {lab_pin.sym} 20 1200 0 0 {name=l70 lab=VSS}
T {half unit, 25 uA for LB} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R12 w=0.5u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l71 lab=PRS}
C {lab_pin.sym} 400 1230 0 0 {name=l72 lab=VSS}
T {two units of R9} 440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M11 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l74 lab=PC}
C {lab_pin.sym} 820 1230 0 0 {name=l75 lab=PC}
C {lab_pin.sym} 820 1200 0 0 {name=l76 lab=VDD}
T {wide for low VSD at ss_cold} 840 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M13 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 lab=PC}
C {lab_pin.sym} 1220 1230 0 0 {name=l79 lab=LB}
C {lab_pin.sym} 1220 1200 0 0 {name=l80 lab=VDD}
T {25 uA into LB} 1240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=R13 w=0.5u l=14.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l81 lab=LB}
C {lab_pin.sym} 1600 1230 0 0 {name=l82 lab=LD}
T {LB 0.19 V above IBGM, VDS shared by M1 and quad} 1640 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M15 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l83 lab=LD}
C {lab_pin.sym} 1980 1200 0 0 {name=l84 lab=LD}
C {lab_pin.sym} 2020 1230 0 0 {name=l85 lab=LRS}
C {lab_pin.sym} 2020 1200 0 0 {name=l86 lab=VSS}
T {half unit, tracks M1} 2040 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R10 w=0.5u l=6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l87 lab=LRS}
C {lab_pin.sym} 0 1530 0 0 {name=l88 lab=VSS}
T {two units of R9} 40 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M16 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l89 lab=IBBL}
C {lab_pin.sym} 380 1500 0 0 {name=l90 lab=IBBL}
C {lab_pin.sym} 420 1530 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 420 1500 0 0 {name=l92 lab=VSS}
T {IBBL diode} 440 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M19 l=2u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l93 lab=BG}
C {lab_pin.sym} 780 1500 0 0 {name=l94 lab=IBBL}
C {lab_pin.sym} 820 1530 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 820 1500 0 0 {name=l96 lab=VSS}
T {copy of M16, 50 uA out of BG} 840 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=R11 w=0.5u l=38u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1200 1530 0 0 {name=l98 lab=VZ}
T {19k supply sense} 1240 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M17 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l99 lab=VZ}
C {lab_pin.sym} 1580 1500 0 0 {name=l100 lab=VZ}
C {lab_pin.sym} 1620 1530 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 1620 1500 0 0 {name=l102 lab=VSS}
T {near zero-TC density, 0.85 V} 1640 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=M18 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l103 lab=SP}
C {lab_pin.sym} 1980 1500 0 0 {name=l104 lab=VZ}
C {lab_pin.sym} 2020 1530 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 2020 1500 0 0 {name=l106 lab=VSS}
T {copy of M17} 2040 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M21 l=1u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l108 lab=SP}
C {lab_pin.sym} 20 1830 0 0 {name=l109 lab=SP}
C {lab_pin.sym} 20 1800 0 0 {name=l110 lab=VDD}
T {wide, keeps M18 saturated} 40 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=M22 l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 380 1800 0 0 {name=l112 lab=SP}
C {lab_pin.sym} 420 1830 0 0 {name=l113 lab=BG}
C {lab_pin.sym} 420 1800 0 0 {name=l114 lab=VDD}
T {5/6 of the sense current into BG, so the quad's 124 uA at ff_cold leaves it 50 mV} 440 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M20 l=0.25u w=2.64u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l116 lab=BG}
C {lab_pin.sym} 820 1830 0 0 {name=l117 lab=BG}
C {lab_pin.sym} 820 1800 0 0 {name=l118 lab=VDD}
T {1/15 of M7} 840 1845 0 0 0.2 0.2 {}

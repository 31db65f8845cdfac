v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=P}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=N}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=B0}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=B1}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=B2}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=B3}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=B0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B0_N}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {input buffer} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=B0_N}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=B0}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
T {input buffer} 440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MP0B l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=B0_N}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=B0_G}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {static gate drive} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN0B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=B0_G}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=B0_N}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {static gate drive} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C0P model=cap_cmim w=4.8u l=4.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=P}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=A0P}
T {1 unit} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C0N model=cap_cmim w=4.8u l=4.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 lab=N}
C {lab_pin.sym} 2000 30 0 0 {name=l20 lab=A0N}
T {1 unit} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MS0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=A0P}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=B0_G}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=A0N}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
T {Ron vs unit Q} 40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R0P w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l25 lab=A0P}
C {lab_pin.sym} 400 330 0 0 {name=l26 lab=B0_N}
T {20k, off-state bias} 440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R0N w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l27 lab=A0N}
C {lab_pin.sym} 800 330 0 0 {name=l28 lab=B0_N}
T {20k, off-state bias} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=B1}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=B1_N}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=VDD}
T {input buffer} 1240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MN1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l33 lab=B1_N}
C {lab_pin.sym} 1580 300 0 0 {name=l34 lab=B1}
C {lab_pin.sym} 1620 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l36 lab=VSS}
T {input buffer} 1640 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MP1B l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1980 300 0 0 {name=l38 lab=B1_N}
C {lab_pin.sym} 2020 330 0 0 {name=l39 lab=B1_G}
C {lab_pin.sym} 2020 300 0 0 {name=l40 lab=VDD}
T {static gate drive} 2040 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=B1_G}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=B1_N}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=VSS}
T {static gate drive} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C1P model=cap_cmim w=4.8u l=9.6u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l45 lab=P}
C {lab_pin.sym} 400 630 0 0 {name=l46 lab=A1P}
T {2 units} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C1N model=cap_cmim w=4.8u l=9.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l47 lab=N}
C {lab_pin.sym} 800 630 0 0 {name=l48 lab=A1N}
T {2 units} 840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MS1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l49 lab=A1P}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=B1_G}
C {lab_pin.sym} 1220 630 0 0 {name=l51 lab=A1N}
C {lab_pin.sym} 1220 600 0 0 {name=l52 lab=VSS}
T {Ron vs unit Q} 1240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R1P w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 0 {name=l53 lab=A1P}
C {lab_pin.sym} 1600 630 0 0 {name=l54 lab=B1_N}
T {20k, off-state bias} 1640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R1N w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l55 lab=A1N}
C {lab_pin.sym} 2000 630 0 0 {name=l56 lab=B1_N}
T {20k, off-state bias} 2040 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=B2}
C {lab_pin.sym} 20 930 0 0 {name=l59 lab=B2_N}
C {lab_pin.sym} 20 900 0 0 {name=l60 lab=VDD}
T {input buffer} 40 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MN2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l61 lab=B2_N}
C {lab_pin.sym} 380 900 0 0 {name=l62 lab=B2}
C {lab_pin.sym} 420 930 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=l64 lab=VSS}
T {input buffer} 440 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MP2B l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l66 lab=B2_N}
C {lab_pin.sym} 820 930 0 0 {name=l67 lab=B2_G}
C {lab_pin.sym} 820 900 0 0 {name=l68 lab=VDD}
T {static gate drive} 840 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MN2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l69 lab=B2_G}
C {lab_pin.sym} 1180 900 0 0 {name=l70 lab=B2_N}
C {lab_pin.sym} 1220 930 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 900 0 0 {name=l72 lab=VSS}
T {static gate drive} 1240 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=C2P model=cap_cmim w=9.6u l=9.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l73 lab=P}
C {lab_pin.sym} 1600 930 0 0 {name=l74 lab=A2P}
T {4 units} 1640 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=C2N model=cap_cmim w=9.6u l=9.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 870 0 0 {name=l75 lab=N}
C {lab_pin.sym} 2000 930 0 0 {name=l76 lab=A2N}
T {4 units} 2040 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MS2 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l77 lab=A2P}
C {lab_pin.sym} -20 1200 0 0 {name=l78 lab=B2_G}
C {lab_pin.sym} 20 1230 0 0 {name=l79 lab=A2N}
C {lab_pin.sym} 20 1200 0 0 {name=l80 lab=VSS}
T {Ron vs unit Q} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R2P w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l81 lab=A2P}
C {lab_pin.sym} 400 1230 0 0 {name=l82 lab=B2_N}
T {20k, off-state bias} 440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R2N w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l83 lab=A2N}
C {lab_pin.sym} 800 1230 0 0 {name=l84 lab=B2_N}
T {20k, off-state bias} 840 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MP3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l86 lab=B3}
C {lab_pin.sym} 1220 1230 0 0 {name=l87 lab=B3_N}
C {lab_pin.sym} 1220 1200 0 0 {name=l88 lab=VDD}
T {input buffer} 1240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MN3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l89 lab=B3_N}
C {lab_pin.sym} 1580 1200 0 0 {name=l90 lab=B3}
C {lab_pin.sym} 1620 1230 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1620 1200 0 0 {name=l92 lab=VSS}
T {input buffer} 1640 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MP3B l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1980 1200 0 0 {name=l94 lab=B3_N}
C {lab_pin.sym} 2020 1230 0 0 {name=l95 lab=B3_G}
C {lab_pin.sym} 2020 1200 0 0 {name=l96 lab=VDD}
T {static gate drive} 2040 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l97 lab=B3_G}
C {lab_pin.sym} -20 1500 0 0 {name=l98 lab=B3_N}
C {lab_pin.sym} 20 1530 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=l100 lab=VSS}
T {static gate drive} 40 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=C3P model=cap_cmim w=9.6u l=19.2u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l101 lab=P}
C {lab_pin.sym} 400 1530 0 0 {name=l102 lab=A3P}
T {8 units} 440 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C3N model=cap_cmim w=9.6u l=19.2u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l103 lab=N}
C {lab_pin.sym} 800 1530 0 0 {name=l104 lab=A3N}
T {8 units} 840 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MS3 l=0.13u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l105 lab=A3P}
C {lab_pin.sym} 1180 1500 0 0 {name=l106 lab=B3_G}
C {lab_pin.sym} 1220 1530 0 0 {name=l107 lab=A3N}
C {lab_pin.sym} 1220 1500 0 0 {name=l108 lab=VSS}
T {Ron vs unit Q} 1240 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=R3P w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l109 lab=A3P}
C {lab_pin.sym} 1600 1530 0 0 {name=l110 lab=B3_N}
T {20k, off-state bias} 1640 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=R3N w=0.5u l=38.19u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l111 lab=A3N}
C {lab_pin.sym} 2000 1530 0 0 {name=l112 lab=B3_N}
T {20k, off-state bias} 2040 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l113 lab=P}
C {lab_pin.sym} 0 1830 0 0 {name=l114 lab=VSS}
T {tank wiring estimate} 40 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1800 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 1770 0 0 {name=l115 lab=N}
C {lab_pin.sym} 400 1830 0 0 {name=l116 lab=VSS}
T {tank wiring estimate} 440 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1800 0 0 {name=CF model=cap_cmim w=1.8u l=1.8u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 0 {name=l117 lab=P}
C {lab_pin.sym} 800 1830 0 0 {name=l118 lab=N}
T {fixed part of the tank} 840 1845 0 0 0.2 0.2 {}

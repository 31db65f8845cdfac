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
T {gate driver, static} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN0B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=B0_G}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=B0_N}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {gate driver, static} 1240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MS0 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=A0P}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=B0_G}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=A0N}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {1 x 40u, on-state Q 95 at tt} 1640 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R0P w=0.5u l=76.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=A0P}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=B0_N}
T {40k, bias loss against settling} 2040 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R0N w=0.5u l=76.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l23 lab=A0N}
C {lab_pin.sym} 2400 30 0 0 {name=l24 lab=B0_N}
T {40k, bias loss against settling} 2440 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C0P0 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l25 lab=P}
C {lab_pin.sym} 2800 30 0 0 {name=l26 lab=A0P}
T {unit, 11.6 fF on minus off} 2840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 300 0 0 {name=C0N0 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 270 0 0 {name=l27 lab=N}
C {lab_pin.sym} 2800 330 0 0 {name=l28 lab=A0N}
T {unit, 11.6 fF on minus off} 2840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l30 lab=B1}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=B1_N}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=VDD}
T {input buffer} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MN1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l33 lab=B1_N}
C {lab_pin.sym} 380 600 0 0 {name=l34 lab=B1}
C {lab_pin.sym} 420 630 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 420 600 0 0 {name=l36 lab=VSS}
T {input buffer} 440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP1B l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l38 lab=B1_N}
C {lab_pin.sym} 820 630 0 0 {name=l39 lab=B1_G}
C {lab_pin.sym} 820 600 0 0 {name=l40 lab=VDD}
T {gate driver, static} 840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l41 lab=B1_G}
C {lab_pin.sym} 1180 600 0 0 {name=l42 lab=B1_N}
C {lab_pin.sym} 1220 630 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l44 lab=VSS}
T {gate driver, static} 1240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MS1 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l45 lab=A1P}
C {lab_pin.sym} 1580 600 0 0 {name=l46 lab=B1_G}
C {lab_pin.sym} 1620 630 0 0 {name=l47 lab=A1N}
C {lab_pin.sym} 1620 600 0 0 {name=l48 lab=VSS}
T {2 x 40u, on-state Q 95 at tt} 1640 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R1P w=0.5u l=76.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 570 0 0 {name=l49 lab=A1P}
C {lab_pin.sym} 2000 630 0 0 {name=l50 lab=B1_N}
T {40k, bias loss against settling} 2040 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 600 0 0 {name=R1N w=0.5u l=76.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 570 0 0 {name=l51 lab=A1N}
C {lab_pin.sym} 2400 630 0 0 {name=l52 lab=B1_N}
T {40k, bias loss against settling} 2440 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=C1P0 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 0 {name=l53 lab=P}
C {lab_pin.sym} 2800 630 0 0 {name=l54 lab=A1P}
T {unit, 11.6 fF on minus off} 2840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=C1N0 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 0 {name=l55 lab=N}
C {lab_pin.sym} 2800 930 0 0 {name=l56 lab=A1N}
T {unit, 11.6 fF on minus off} 2840 945 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 600 0 0 {name=C1P1 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l57 lab=P}
C {lab_pin.sym} 3000 630 0 0 {name=l58 lab=A1P}
C {sg13g2_pr/cap_cmim.sym} 3000 900 0 0 {name=C1N1 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 870 0 0 {name=l59 lab=N}
C {lab_pin.sym} 3000 930 0 0 {name=l60 lab=A1N}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l62 lab=B2}
C {lab_pin.sym} 20 1230 0 0 {name=l63 lab=B2_N}
C {lab_pin.sym} 20 1200 0 0 {name=l64 lab=VDD}
T {input buffer} 40 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MN2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l65 lab=B2_N}
C {lab_pin.sym} 380 1200 0 0 {name=l66 lab=B2}
C {lab_pin.sym} 420 1230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l68 lab=VSS}
T {input buffer} 440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MP2B l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 780 1200 0 0 {name=l70 lab=B2_N}
C {lab_pin.sym} 820 1230 0 0 {name=l71 lab=B2_G}
C {lab_pin.sym} 820 1200 0 0 {name=l72 lab=VDD}
T {gate driver, static} 840 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l73 lab=B2_G}
C {lab_pin.sym} 1180 1200 0 0 {name=l74 lab=B2_N}
C {lab_pin.sym} 1220 1230 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l76 lab=VSS}
T {gate driver, static} 1240 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MS2 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l77 lab=A2P}
C {lab_pin.sym} 1580 1200 0 0 {name=l78 lab=B2_G}
C {lab_pin.sym} 1620 1230 0 0 {name=l79 lab=A2N}
C {lab_pin.sym} 1620 1200 0 0 {name=l80 lab=VSS}
T {4 x 40u, on-state Q 95 at tt} 1640 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R2P w=0.5u l=76.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l81 lab=A2P}
C {lab_pin.sym} 2000 1230 0 0 {name=l82 lab=B2_N}
T {40k, bias loss against settling} 2040 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1200 0 0 {name=R2N w=0.5u l=76.69u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1170 0 0 {name=l83 lab=A2N}
C {lab_pin.sym} 2400 1230 0 0 {name=l84 lab=B2_N}
T {40k, bias loss against settling} 2440 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1200 0 0 {name=C2P0 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1170 0 0 {name=l85 lab=P}
C {lab_pin.sym} 2800 1230 0 0 {name=l86 lab=A2P}
T {unit, 11.6 fF on minus off} 2840 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1500 0 0 {name=C2N0 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1470 0 0 {name=l87 lab=N}
C {lab_pin.sym} 2800 1530 0 0 {name=l88 lab=A2N}
T {unit, 11.6 fF on minus off} 2840 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1200 0 0 {name=C2P1 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l89 lab=P}
C {lab_pin.sym} 3000 1230 0 0 {name=l90 lab=A2P}
C {sg13g2_pr/cap_cmim.sym} 3000 1500 0 0 {name=C2N1 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1470 0 0 {name=l91 lab=N}
C {lab_pin.sym} 3000 1530 0 0 {name=l92 lab=A2N}
C {sg13g2_pr/cap_cmim.sym} 3200 1200 0 0 {name=C2P2 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1170 0 0 {name=l93 lab=P}
C {lab_pin.sym} 3200 1230 0 0 {name=l94 lab=A2P}
C {sg13g2_pr/cap_cmim.sym} 3200 1500 0 0 {name=C2N2 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1470 0 0 {name=l95 lab=N}
C {lab_pin.sym} 3200 1530 0 0 {name=l96 lab=A2N}
C {sg13g2_pr/cap_cmim.sym} 3400 1200 0 0 {name=C2P3 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 1170 0 0 {name=l97 lab=P}
C {lab_pin.sym} 3400 1230 0 0 {name=l98 lab=A2P}
C {sg13g2_pr/cap_cmim.sym} 3400 1500 0 0 {name=C2N3 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 1470 0 0 {name=l99 lab=N}
C {lab_pin.sym} 3400 1530 0 0 {name=l100 lab=A2N}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} -20 1800 0 0 {name=l102 lab=B3}
C {lab_pin.sym} 20 1830 0 0 {name=l103 lab=B3_N}
C {lab_pin.sym} 20 1800 0 0 {name=l104 lab=VDD}
T {input buffer} 40 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MN3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l105 lab=B3_N}
C {lab_pin.sym} 380 1800 0 0 {name=l106 lab=B3}
C {lab_pin.sym} 420 1830 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=l108 lab=VSS}
T {input buffer} 440 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MP3B l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 780 1800 0 0 {name=l110 lab=B3_N}
C {lab_pin.sym} 820 1830 0 0 {name=l111 lab=B3_G}
C {lab_pin.sym} 820 1800 0 0 {name=l112 lab=VDD}
T {gate driver, static} 840 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MN3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l113 lab=B3_G}
C {lab_pin.sym} 1180 1800 0 0 {name=l114 lab=B3_N}
C {lab_pin.sym} 1220 1830 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 {name=l116 lab=VSS}
T {gate driver, static} 1240 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MS3 l=0.13u w=320u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l117 lab=A3P}
C {lab_pin.sym} 1580 1800 0 0 {name=l118 lab=B3_G}
C {lab_pin.sym} 1620 1830 0 0 {name=l119 lab=A3N}
C {lab_pin.sym} 1620 1800 0 0 {name=l120 lab=VSS}
T {8 x 40u, on-state Q 95 at tt} 1640 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=R3P w=0.5u l=38.21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1770 0 0 {name=l121 lab=A3P}
C {lab_pin.sym} 2000 1830 0 0 {name=l122 lab=B3_N}
T {20k, settles under 65 ns} 2040 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1800 0 0 {name=R3N w=0.5u l=38.21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1770 0 0 {name=l123 lab=A3N}
C {lab_pin.sym} 2400 1830 0 0 {name=l124 lab=B3_N}
T {20k, settles under 65 ns} 2440 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 1800 0 0 {name=C3P0 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 1770 0 0 {name=l125 lab=P}
C {lab_pin.sym} 2800 1830 0 0 {name=l126 lab=A3P}
T {unit, 11.6 fF on minus off} 2840 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 2100 0 0 {name=C3N0 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 2070 0 0 {name=l127 lab=N}
C {lab_pin.sym} 2800 2130 0 0 {name=l128 lab=A3N}
T {unit, 11.6 fF on minus off} 2840 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1800 0 0 {name=C3P1 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1770 0 0 {name=l129 lab=P}
C {lab_pin.sym} 3000 1830 0 0 {name=l130 lab=A3P}
C {sg13g2_pr/cap_cmim.sym} 3000 2100 0 0 {name=C3N1 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 2070 0 0 {name=l131 lab=N}
C {lab_pin.sym} 3000 2130 0 0 {name=l132 lab=A3N}
C {sg13g2_pr/cap_cmim.sym} 3200 1800 0 0 {name=C3P2 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1770 0 0 {name=l133 lab=P}
C {lab_pin.sym} 3200 1830 0 0 {name=l134 lab=A3P}
C {sg13g2_pr/cap_cmim.sym} 3200 2100 0 0 {name=C3N2 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 2070 0 0 {name=l135 lab=N}
C {lab_pin.sym} 3200 2130 0 0 {name=l136 lab=A3N}
C {sg13g2_pr/cap_cmim.sym} 3400 1800 0 0 {name=C3P3 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 1770 0 0 {name=l137 lab=P}
C {lab_pin.sym} 3400 1830 0 0 {name=l138 lab=A3P}
C {sg13g2_pr/cap_cmim.sym} 3400 2100 0 0 {name=C3N3 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3400 2070 0 0 {name=l139 lab=N}
C {lab_pin.sym} 3400 2130 0 0 {name=l140 lab=A3N}
C {sg13g2_pr/cap_cmim.sym} 3600 1800 0 0 {name=C3P4 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1770 0 0 {name=l141 lab=P}
C {lab_pin.sym} 3600 1830 0 0 {name=l142 lab=A3P}
C {sg13g2_pr/cap_cmim.sym} 3600 2100 0 0 {name=C3N4 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 2070 0 0 {name=l143 lab=N}
C {lab_pin.sym} 3600 2130 0 0 {name=l144 lab=A3N}
C {sg13g2_pr/cap_cmim.sym} 3800 1800 0 0 {name=C3P5 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 1770 0 0 {name=l145 lab=P}
C {lab_pin.sym} 3800 1830 0 0 {name=l146 lab=A3P}
C {sg13g2_pr/cap_cmim.sym} 3800 2100 0 0 {name=C3N5 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 2070 0 0 {name=l147 lab=N}
C {lab_pin.sym} 3800 2130 0 0 {name=l148 lab=A3N}
C {sg13g2_pr/cap_cmim.sym} 4000 1800 0 0 {name=C3P6 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 1770 0 0 {name=l149 lab=P}
C {lab_pin.sym} 4000 1830 0 0 {name=l150 lab=A3P}
C {sg13g2_pr/cap_cmim.sym} 4000 2100 0 0 {name=C3N6 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 2070 0 0 {name=l151 lab=N}
C {lab_pin.sym} 4000 2130 0 0 {name=l152 lab=A3N}
C {sg13g2_pr/cap_cmim.sym} 4200 1800 0 0 {name=C3P7 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1770 0 0 {name=l153 lab=P}
C {lab_pin.sym} 4200 1830 0 0 {name=l154 lab=A3P}
C {sg13g2_pr/cap_cmim.sym} 4200 2100 0 0 {name=C3N7 model=cap_cmim w=4.88u l=4.88u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 2070 0 0 {name=l155 lab=N}
C {lab_pin.sym} 4200 2130 0 0 {name=l156 lab=A3N}

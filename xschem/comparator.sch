v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=CLK}
C {opin.sym} -200 -480 0 0 {name=p4 lab=OUT}
C {iopin.sym} -200 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -400 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {CLK buffer} 230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MNC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {tail, on while CLK high} 870 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=M2 l=0.4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1180 30 0 1 {name=l15 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {input pair, 0.4u for matching} 1190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=M3 l=0.4u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1500 30 0 1 {name=l19 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1500 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {input pair} 1510 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=OP}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {latch} 1830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 0 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l25 sig_type=std_logic lab=XN}
C {lab_pin.sym} 2100 0 0 0 {name=l26 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2140 30 0 1 {name=l27 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2140 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {latch} 2150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l29 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2420 0 0 0 {name=l30 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2460 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2460 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {latch} 2470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l33 sig_type=std_logic lab=ON}
C {lab_pin.sym} 180 260 0 0 {name=l34 sig_type=std_logic lab=OP}
C {lab_pin.sym} 220 290 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 260 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {latch} 230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l37 sig_type=std_logic lab=OP}
C {lab_pin.sym} 500 260 0 0 {name=l38 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 540 290 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 260 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {reset to VSS while CLK low} 550 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l41 sig_type=std_logic lab=ON}
C {lab_pin.sym} 820 260 0 0 {name=l42 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 860 290 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 260 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 260 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 1 {name=l45 sig_type=std_logic lab=XP}
C {lab_pin.sym} 1140 260 0 0 {name=l46 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1180 290 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 260 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {reset to VSS while CLK low} 1190 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 260 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 230 0 1 {name=l49 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1460 260 0 0 {name=l50 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1500 290 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 260 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 260 0 0 {name=l54 sig_type=std_logic lab=ON}
C {lab_pin.sym} 1820 290 0 1 {name=l55 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1820 260 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {ON high means INP above INN} 1830 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 260 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 230 0 1 {name=l57 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 2100 260 0 0 {name=l58 sig_type=std_logic lab=ON}
C {lab_pin.sym} 2140 290 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 260 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 260 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 230 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 260 0 0 {name=l62 sig_type=std_logic lab=OP}
C {lab_pin.sym} 2460 290 0 1 {name=l63 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2460 260 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {OP high means INP below INN} 2470 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l65 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 180 520 0 0 {name=l66 sig_type=std_logic lab=OP}
C {lab_pin.sym} 220 550 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 520 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 520 0 0 {name=l70 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 540 550 0 1 {name=l71 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 520 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {NAND set-reset latch} 550 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 520 0 0 {name=l74 sig_type=std_logic lab=QB}
C {lab_pin.sym} 860 550 0 1 {name=l75 sig_type=std_logic lab=Q}
C {lab_pin.sym} 860 520 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 520 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 490 0 1 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1140 520 0 0 {name=l78 sig_type=std_logic lab=SETB}
C {lab_pin.sym} 1180 550 0 1 {name=l79 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 1180 520 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 520 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 490 0 1 {name=l81 sig_type=std_logic lab=NQ}
C {lab_pin.sym} 1460 520 0 0 {name=l82 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1500 550 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 520 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 520 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 520 0 0 {name=l86 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1820 550 0 1 {name=l87 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 520 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 520 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 490 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 520 0 0 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2140 550 0 1 {name=l91 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2140 520 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 520 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 490 0 1 {name=l93 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2420 520 0 0 {name=l94 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 2460 550 0 1 {name=l95 sig_type=std_logic lab=NQB}
C {lab_pin.sym} 2460 520 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l97 sig_type=std_logic lab=NQB}
C {lab_pin.sym} 180 780 0 0 {name=l98 sig_type=std_logic lab=Q}
C {lab_pin.sym} 220 810 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 780 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 780 0 0 {name=MPO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 780 0 0 {name=l102 sig_type=std_logic lab=Q}
C {lab_pin.sym} 540 810 0 1 {name=l103 sig_type=std_logic lab=QI}
C {lab_pin.sym} 540 780 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {output buffer} 550 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MNO1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l105 sig_type=std_logic lab=QI}
C {lab_pin.sym} 820 780 0 0 {name=l106 sig_type=std_logic lab=Q}
C {lab_pin.sym} 860 810 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 780 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 780 0 0 {name=MPO2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 780 0 0 {name=l110 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1180 810 0 1 {name=l111 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1180 780 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {drives the trim logic} 1190 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 780 0 0 {name=MNO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 750 0 1 {name=l113 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1460 780 0 0 {name=l114 sig_type=std_logic lab=QI}
C {lab_pin.sym} 1500 810 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 780 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 780 0 0 {name=l118 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 810 0 1 {name=l119 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 1820 780 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {dummy, balances Q and QB} 1830 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 780 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 750 0 1 {name=l121 sig_type=std_logic lab=QBI}
C {lab_pin.sym} 2100 780 0 0 {name=l122 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2140 810 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2140 780 0 1 {name=l124 sig_type=std_logic lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=IFP}
C {ipin.sym} -200 -560 0 0 {name=p2 lab=IFN}
C {ipin.sym} -200 -520 0 0 {name=p3 lab=RST}
C {ipin.sym} -200 -480 0 0 {name=p4 lab=ITH}
C {ipin.sym} -200 -440 0 0 {name=p5 lab=IB}
C {opin.sym} -200 -400 0 0 {name=p6 lab=DET}
C {opin.sym} -200 -360 0 0 {name=p7 lab=REF}
C {iopin.sym} -200 -320 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {3.3 uA, weak inversion, 29 fF gate} 230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M2 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {3.3 uA, weak inversion, 29 fF gate} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M3 l=4u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {6.5 uA tail, 6/50 of M10} 870 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 0 0 0 {name=C1 model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l13 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1160 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {3 pF, 18 ns with the followers} 1190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 0 0 0 {name=R6 w=1u l=115u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -30 0 0 {name=l15 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1480 30 0 0 {name=l16 sig_type=std_logic lab=DET}
T {30 k, 30 ns with C5 against ripple and kickback} 1510 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C5 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l17 sig_type=std_logic lab=DET}
C {lab_pin.sym} 1800 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {1 pF} 1830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2120 0 0 0 {name=R1 w=0.5u l=192u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l19 sig_type=std_logic lab=IFP}
C {lab_pin.sym} 2120 30 0 0 {name=l20 sig_type=std_logic lab=CM}
T {100 k, 9 fF on IFP} 2150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2440 0 0 0 {name=R2 w=0.5u l=192u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 -30 0 0 {name=l21 sig_type=std_logic lab=IFN}
C {lab_pin.sym} 2440 30 0 0 {name=l22 sig_type=std_logic lab=CM}
T {100 k, 9 fF on IFN} 2470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 230 0 0 {name=l23 sig_type=std_logic lab=CM}
C {lab_pin.sym} 200 290 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {0.2 pF, quiets CM} 230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=M4 l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 260 0 0 {name=l26 sig_type=std_logic lab=CM}
C {lab_pin.sym} 540 290 0 1 {name=l27 sig_type=std_logic lab=REP}
C {lab_pin.sym} 540 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {10.8 uA, same density as M1 and M2} 550 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=M5 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l29 sig_type=std_logic lab=REP}
C {lab_pin.sym} 820 260 0 0 {name=l30 sig_type=std_logic lab=IB}
C {lab_pin.sym} 860 290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 260 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {20.8 uA, ITH takes 10 of it} 870 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1160 260 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1160 230 0 0 {name=l33 sig_type=std_logic lab=REP}
C {lab_pin.sym} 1160 290 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {1 pF} 1190 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 260 0 0 {name=R3 w=1u l=5.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 230 0 0 {name=l35 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 1480 290 0 0 {name=l36 sig_type=std_logic lab=REP}
T {Rth 1.43 k, trip at 60 mV peak per side} 1510 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 260 0 0 {name=R4 w=1u l=115u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 230 0 0 {name=l37 sig_type=std_logic lab=ITH}
C {lab_pin.sym} 1800 290 0 0 {name=l38 sig_type=std_logic lab=REF}
T {30 k, same as R6 for kickback} 1830 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2120 260 0 0 {name=C4 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l39 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2120 290 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {1 pF, same as C5} 2150 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 260 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 230 0 1 {name=l41 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 2420 260 0 0 {name=l42 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 2460 290 0 1 {name=l43 sig_type=std_logic lab=REP}
C {lab_pin.sym} 2460 260 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {reset C1} 2470 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l45 sig_type=std_logic lab=DET}
C {lab_pin.sym} 180 520 0 0 {name=l46 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 220 550 0 1 {name=l47 sig_type=std_logic lab=REP}
C {lab_pin.sym} 220 520 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {reset C5} 230 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 520 0 0 {name=l50 sig_type=std_logic lab=RST}
C {lab_pin.sym} 540 550 0 1 {name=l51 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 540 520 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {RST buffer} 550 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l53 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 820 520 0 0 {name=l54 sig_type=std_logic lab=RST}
C {lab_pin.sym} 860 550 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 520 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 520 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 490 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 520 0 0 {name=l58 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1180 550 0 1 {name=l59 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 1180 520 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {drives M6 and M12} 1190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 520 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 490 0 1 {name=l61 sig_type=std_logic lab=RSTD}
C {lab_pin.sym} 1460 520 0 0 {name=l62 sig_type=std_logic lab=RSTB}
C {lab_pin.sym} 1500 550 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 520 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=M10 l=4u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 1 {name=l65 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1780 520 0 0 {name=l66 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1820 550 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 520 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {IB diode, 1 uA per um of width} 1830 460 0 0 0.2 0.2 {}

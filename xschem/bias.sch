v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -600 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -200 -560 0 0 {name=p2 lab=IB_LNA}
C {opin.sym} -200 -520 0 0 {name=p3 lab=IB_CG}
C {opin.sym} -200 -480 0 0 {name=p4 lab=IB_M2}
C {opin.sym} -200 -440 0 0 {name=p5 lab=IB_CAS}
C {opin.sym} -200 -400 0 0 {name=p6 lab=IB_GM}
C {opin.sym} -200 -360 0 0 {name=p7 lab=IB_BL}
C {opin.sym} -200 -320 0 0 {name=p8 lab=IB_DET}
C {iopin.sym} -200 -280 0 0 {name=p9 lab=VDD}
C {iopin.sym} -200 -240 0 0 {name=p10 lab=VSS}
T {Bias mirrors} -200 -1000 0 0 0.3 0.3 {}
T {Self-cascode mirrors keep every output at 50 uA from 0.3 V to VDD - 0.25 V.} -200 -960 0 0 0.3 0.3 {}
T {No start-up circuit is needed because IBIAS drives the cell from outside.} -200 -920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN0 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 sig_type=std_logic lab=NM0}
C {lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IBIAS diode, lower half} 230 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MN1 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 500 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 540 30 0 1 {name=l7 sig_type=std_logic lab=NM0}
C {lab_pin.sym} 540 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {self-cascode, 16x W/L of MN0} 550 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MN2 l=4u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=NM1}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {copy of MN0} 870 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 0 0 0 {name=MN3 l=1u w=160u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1140 0 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1180 30 0 1 {name=l15 sig_type=std_logic lab=NM1}
C {lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {copy of MN1} 1190 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MP0 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 0 0 0 {name=l18 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1500 30 0 1 {name=l19 sig_type=std_logic lab=PM0}
C {lab_pin.sym} 1500 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS diode, triode half} 1510 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP1 l=0.5u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 sig_type=std_logic lab=PM0}
C {lab_pin.sym} 1780 0 0 0 {name=l22 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1820 30 0 1 {name=l23 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1820 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {self-cascode, 16x W/L of MP0} 1830 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 0 0 0 {name=MP2 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 0 0 0 {name=l26 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2140 30 0 1 {name=l27 sig_type=std_logic lab=PM1}
C {lab_pin.sym} 2140 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {IB_LNA lower half} 2150 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 0 0 0 {name=MP3 l=0.5u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l29 sig_type=std_logic lab=PM1}
C {lab_pin.sym} 2420 0 0 0 {name=l30 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2460 30 0 1 {name=l31 sig_type=std_logic lab=IB_LNA}
C {lab_pin.sym} 2460 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {IB_LNA 50 uA, VSD down to 0.25 V} 2470 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=MP4 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 260 0 0 {name=l34 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 290 0 1 {name=l35 sig_type=std_logic lab=PM2}
C {lab_pin.sym} 220 260 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {IB_CG lower half} 230 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MP5 l=0.5u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l37 sig_type=std_logic lab=PM2}
C {lab_pin.sym} 500 260 0 0 {name=l38 sig_type=std_logic lab=PG}
C {lab_pin.sym} 540 290 0 1 {name=l39 sig_type=std_logic lab=IB_CG}
C {lab_pin.sym} 540 260 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {IB_CG 50 uA, VSD down to 0.25 V} 550 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=MP6 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 260 0 0 {name=l42 sig_type=std_logic lab=PG}
C {lab_pin.sym} 860 290 0 1 {name=l43 sig_type=std_logic lab=PM3}
C {lab_pin.sym} 860 260 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {IB_M2 lower half} 870 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 260 0 0 {name=MP7 l=0.5u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 230 0 1 {name=l45 sig_type=std_logic lab=PM3}
C {lab_pin.sym} 1140 260 0 0 {name=l46 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1180 290 0 1 {name=l47 sig_type=std_logic lab=IB_M2}
C {lab_pin.sym} 1180 260 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {IB_M2 50 uA, VSD down to 0.25 V} 1190 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 260 0 0 {name=MP8 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 230 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 260 0 0 {name=l50 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1500 290 0 1 {name=l51 sig_type=std_logic lab=PM4}
C {lab_pin.sym} 1500 260 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {IB_CAS lower half} 1510 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=MP9 l=0.5u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 1 {name=l53 sig_type=std_logic lab=PM4}
C {lab_pin.sym} 1780 260 0 0 {name=l54 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1820 290 0 1 {name=l55 sig_type=std_logic lab=IB_CAS}
C {lab_pin.sym} 1820 260 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {IB_CAS 50 uA, VSD down to 0.25 V} 1830 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 260 0 0 {name=MP10 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 230 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2100 260 0 0 {name=l58 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2140 290 0 1 {name=l59 sig_type=std_logic lab=PM5}
C {lab_pin.sym} 2140 260 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {IB_GM lower half} 2150 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 260 0 0 {name=MP11 l=0.5u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 230 0 1 {name=l61 sig_type=std_logic lab=PM5}
C {lab_pin.sym} 2420 260 0 0 {name=l62 sig_type=std_logic lab=PG}
C {lab_pin.sym} 2460 290 0 1 {name=l63 sig_type=std_logic lab=IB_GM}
C {lab_pin.sym} 2460 260 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {IB_GM 50 uA, VSD down to 0.25 V} 2470 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 520 0 0 {name=MP12 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 520 0 0 {name=l66 sig_type=std_logic lab=PG}
C {lab_pin.sym} 220 550 0 1 {name=l67 sig_type=std_logic lab=PM6}
C {lab_pin.sym} 220 520 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {IB_BL lower half} 230 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=MP13 l=0.5u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l69 sig_type=std_logic lab=PM6}
C {lab_pin.sym} 500 520 0 0 {name=l70 sig_type=std_logic lab=PG}
C {lab_pin.sym} 540 550 0 1 {name=l71 sig_type=std_logic lab=IB_BL}
C {lab_pin.sym} 540 520 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {IB_BL 50 uA, VSD down to 0.25 V} 550 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=MP14 l=2u w=80u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 520 0 0 {name=l74 sig_type=std_logic lab=PG}
C {lab_pin.sym} 860 550 0 1 {name=l75 sig_type=std_logic lab=PM7}
C {lab_pin.sym} 860 520 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {IB_DET lower half} 870 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 520 0 0 {name=MP15 l=0.5u w=320u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 490 0 1 {name=l77 sig_type=std_logic lab=PM7}
C {lab_pin.sym} 1140 520 0 0 {name=l78 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1180 550 0 1 {name=l79 sig_type=std_logic lab=IB_DET}
C {lab_pin.sym} 1180 520 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {IB_DET 50 uA, VSD down to 0.25 V} 1190 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 520 0 0 {name=C1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 490 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 550 0 0 {name=l82 sig_type=std_logic lab=PG}
T {PG decoupling 0.4 pF} 1510 460 0 0 0.2 0.2 {}

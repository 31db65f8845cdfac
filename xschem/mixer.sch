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
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=7.5u l=2.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=DSP}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=VSS}
T {15 units of R9, 92 ohm, 20 mV less drop under M1 at 125 C} 40 345 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=R4 w=7.5u l=2.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l19 lab=DSN}
C {lab_pin.sym} 400 330 0 0 {name=l20 lab=VSS}
T {15 units of R9, 92 ohm} 440 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M3 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l21 lab=IFP}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=LGP}
C {lab_pin.sym} 820 330 0 0 {name=l23 lab=QSP}
C {lab_pin.sym} 820 300 0 0 {name=l24 lab=VSS}
T {quad, 24 um for a lower VGS, which lifts the quad sources for M1} 840 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M4 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l25 lab=IFN}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=LGN}
C {lab_pin.sym} 1220 330 0 0 {name=l27 lab=QSP}
C {lab_pin.sym} 1220 300 0 0 {name=l28 lab=VSS}
T {quad} 1240 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M5 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l29 lab=IFN}
C {lab_pin.sym} 1580 300 0 0 {name=l30 lab=LGP}
C {lab_pin.sym} 1620 330 0 0 {name=l31 lab=QSN}
C {lab_pin.sym} 1620 300 0 0 {name=l32 lab=VSS}
T {quad} 1640 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M6 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l33 lab=IFP}
C {lab_pin.sym} 1980 300 0 0 {name=l34 lab=LGN}
C {lab_pin.sym} 2020 330 0 0 {name=l35 lab=QSN}
C {lab_pin.sym} 2020 300 0 0 {name=l36 lab=VSS}
T {quad} 2040 345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C3 model=cap_cmim w=7.9u l=7.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=LOP}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=LGP}
T {series half of the LO divider, 95 fF} 40 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C4 model=cap_cmim w=7.9u l=7.9u m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l39 lab=LON}
C {lab_pin.sym} 400 630 0 0 {name=l40 lab=LGN}
T {series half of the LO divider, 95 fF} 440 645 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=M7 l=0.26u w=26u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l54 lab=BG}
C {lab_pin.sym} 820 930 0 0 {name=l55 lab=QSP}
C {lab_pin.sym} 820 900 0 0 {name=l56 lab=VDD}
T {bleed, 0.58 mA, 25 units of M31, 0.26 um for less current kick when the LO starts} 840 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=M8 l=0.26u w=26u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1180 900 0 0 {name=l58 lab=BG}
C {lab_pin.sym} 1220 930 0 0 {name=l59 lab=QSN}
C {lab_pin.sym} 1220 900 0 0 {name=l60 lab=VDD}
T {bleed, 0.58 mA, 25 units of M31} 1240 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M14 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l61 lab=IBGM}
C {lab_pin.sym} 1580 900 0 0 {name=l62 lab=IBGM}
C {lab_pin.sym} 1620 930 0 0 {name=l63 lab=GRS}
C {lab_pin.sym} 1620 900 0 0 {name=l64 lab=VSS}
T {gm unit, 50 uA} 1640 945 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=R9 w=0.5u l=2.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l65 lab=GRS}
C {lab_pin.sym} 2000 930 0 0 {name=l66 lab=VSS}
T {unit, 69 mV at 50 uA} 2040 945 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M16 l=2u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l89 lab=IBBL}
C {lab_pin.sym} 380 1500 0 0 {name=l90 lab=IBBL}
C {lab_pin.sym} 420 1530 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 420 1500 0 0 {name=l92 lab=VSS}
T {IBBL diode, 16 fingers of M27's size} 440 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C7 model=cap_cmim w=11.3u l=11.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l271 lab=LGP}
C {lab_pin.sym} 0 2130 0 0 {name=l272 lab=VSS}
T {shunt half of the LO divider, 193 fF, less LO at the gates so the quad sources ride less over the LO range} 40 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2100 0 0 {name=C8 model=cap_cmim w=11.3u l=11.3u m=1 spiceprefix=X}
C {lab_pin.sym} 400 2070 0 0 {name=l273 lab=LGN}
C {lab_pin.sym} 400 2130 0 0 {name=l274 lab=VSS}
T {shunt half of the LO divider, 193 fF} 440 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2100 0 0 {name=R14 w=0.5u l=236u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2070 0 0 {name=l275 lab=IFP}
C {lab_pin.sym} 800 2130 0 0 {name=l276 lab=CM}
T {120k IF common-mode sense} 840 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2100 0 0 {name=R15 w=0.5u l=236u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2070 0 0 {name=l277 lab=IFN}
C {lab_pin.sym} 1200 2130 0 0 {name=l278 lab=CM}
T {120k IF common-mode sense} 1240 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=M23 l=3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l279 lab=PD}
C {lab_pin.sym} 1580 2100 0 0 {name=l280 lab=CM}
C {lab_pin.sym} 1620 2130 0 0 {name=l281 lab=TS}
C {lab_pin.sym} 1620 2100 0 0 {name=l282 lab=VSS}
T {loop input on the diode side, strong inversion keeps BG above TS} 1640 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=M24 l=3u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l283 lab=A}
C {lab_pin.sym} 1980 2100 0 0 {name=l284 lab=VSET}
C {lab_pin.sym} 2020 2130 0 0 {name=l285 lab=TS}
C {lab_pin.sym} 2020 2100 0 0 {name=l286 lab=VSS}
T {copy of M23, set point input} 2040 2145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M25 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l287 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l288 lab=PD}
C {lab_pin.sym} 20 2430 0 0 {name=l289 lab=PD}
C {lab_pin.sym} 20 2400 0 0 {name=l290 lab=VDD}
T {mirror diode, 4 um for a low VSG, so A sits high} 40 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=M26 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l291 lab=VDD}
C {lab_pin.sym} 380 2400 0 0 {name=l292 lab=PD}
C {lab_pin.sym} 420 2430 0 0 {name=l293 lab=A}
C {lab_pin.sym} 420 2400 0 0 {name=l294 lab=VDD}
T {copy of M25, first stage output A} 440 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M27 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l295 lab=TS}
C {lab_pin.sym} 780 2400 0 0 {name=l296 lab=IBBL}
C {lab_pin.sym} 820 2430 0 0 {name=l297 lab=VSS}
C {lab_pin.sym} 820 2400 0 0 {name=l298 lab=VSS}
T {loop tail, 3 uA, one finger of M16} 840 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=C9 model=cap_cmim w=70u l=70u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 0 {name=l299 lab=VDD}
C {lab_pin.sym} 1200 2430 0 0 {name=l300 lab=A}
T {7.3 pF on A, dominant pole, 63 deg or more against the IF pole} 1240 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2400 0 0 {name=R16 w=0.5u l=50u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 1600 2430 0 0 {name=l302 lab=LB}
T {25k, feeds the LB diodes about 15 uA} 1640 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 2400 0 0 {name=R17 w=0.5u l=19.97u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 2370 0 0 {name=l303 lab=VDD}
C {lab_pin.sym} 2000 2430 0 0 {name=l304 lab=VSET}
T {upper part of the set point divider, 10.4k, load drop 0.26 VDD at 27 C} 2040 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=M28 l=0.8u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l305 lab=LB}
C {lab_pin.sym} -20 2700 0 0 {name=l306 lab=LB}
C {lab_pin.sym} 20 2730 0 0 {name=l307 lab=LF}
C {lab_pin.sym} 20 2700 0 0 {name=l308 lab=VSS}
T {upper diode of LB, 0.8 um for a flatter temperature slope, LB 0.83 V at tt} 40 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=M29 l=0.8u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l309 lab=LF}
C {lab_pin.sym} 380 2700 0 0 {name=l310 lab=LF}
C {lab_pin.sym} 420 2730 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 420 2700 0 0 {name=l312 lab=VSS}
T {lower diode of LB} 440 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2700 0 0 {name=R18 w=0.5u l=28.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2670 0 0 {name=l313 lab=VSET}
C {lab_pin.sym} 800 2730 0 0 {name=l314 lab=VSR}
T {rppd half of the lower arm, 14.8k, about 30 uA through the divider} 840 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=M30 l=1u w=60u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 1180 2700 0 0 {name=l316 lab=A}
C {lab_pin.sym} 1220 2730 0 0 {name=l317 lab=N1}
C {lab_pin.sym} 1220 2700 0 0 {name=l318 lab=VDD}
T {second stage, 15 fingers of M26's size, so that A sits at PD; one wide finger has a PMOS threshold 0.2 V higher} 1240 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=M32 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l319 lab=N1}
C {lab_pin.sym} 1580 2700 0 0 {name=l320 lab=N1}
C {lab_pin.sym} 1620 2730 0 0 {name=l321 lab=VSS}
C {lab_pin.sym} 1620 2700 0 0 {name=l322 lab=VSS}
T {mirror diode, wide for BG down to 0.27 V} 1640 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2700 0 0 {name=M33 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 0 {name=l323 lab=BG}
C {lab_pin.sym} 1980 2700 0 0 {name=l324 lab=N1}
C {lab_pin.sym} 2020 2730 0 0 {name=l325 lab=VSS}
C {lab_pin.sym} 2020 2700 0 0 {name=l326 lab=VSS}
T {pulls the bleed's reference current out of M31} 2040 2745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=M31 l=0.26u w=1.04u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l327 lab=VDD}
C {lab_pin.sym} -20 3000 0 0 {name=l328 lab=BG}
C {lab_pin.sym} 20 3030 0 0 {name=l329 lab=BG}
C {lab_pin.sym} 20 3000 0 0 {name=l330 lab=VDD}
T {bleed reference, one finger of M7 at a fifth of its width, so BG can go as low as the bleed needs} 40 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 400 3000 0 0 {name=R19 w=0.5u l=1077.6u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2970 0 0 {name=l331 lab=VSR}
C {lab_pin.sym} 400 3030 0 0 {name=l332 lab=VSS}
T {rsil half of the lower arm, 14.8k. Its 3100 ppm/K against rppd's 170 lowers the drop at 125 C and raises it at -40 C} 440 3045 0 0 0.2 0.2 {}

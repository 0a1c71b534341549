v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Every current is dVbe / R1, so g_m R stays put over temperature.} 300 -120 0 0 0.3 0.3 {}
T {R0 sits one stage load drop below VCC, so VLFE holds V_CB of CTLE1 and the FTRIM cascodes near zero. VICM sits one more step (35 mV) lower, because a long run forward-biases rx_input's base-collector junctions by the whole pad swing.} 300 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 170 0 1 {name=l1 lab=NA}
C {lab_pin.sym} 280 200 0 0 {name=l2 lab=NA}
C {lab_pin.sym} 320 230 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l4 lab=VSS}
T {core, 25 uA at 27 C} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 200 0 0 {name=Q2[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 170 0 1 {name=l5 lab=NC}
C {lab_pin.sym} 620 200 0 0 {name=l6 lab=NA}
C {lab_pin.sym} 660 230 0 1 {name=l7 lab=NE}
C {lab_pin.sym} 660 200 0 1 {name=l8 lab=VSS}
T {eight times Q1: dVbe = VT ln 8} 680 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 200 0 0 {name=R1 w=1e-6 l=8.43e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 170 0 0 {name=l9 lab=NE}
C {lab_pin.sym} 980 230 0 0 {name=l10 lab=VSS}
T {2.24 kohm: VT ln 8 over 25 uA} 1020 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 200 0 0 {name=R2 w=1e-6 l=77.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 170 0 0 {name=l11 lab=NG}
C {lab_pin.sym} 1320 230 0 0 {name=l12 lab=NC}
T {20 kohm drop keeps Q2 below 1.5 V Vce} 1360 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1660 200 0 0 {name=M1 l=1u w=20u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 230 0 1 {name=l13 lab=NG}
C {lab_pin.sym} 1640 200 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 1680 170 0 1 {name=l15 lab=VCC}
C {lab_pin.sym} 1680 200 0 1 {name=l16 lab=VCC}
T {mirror unit 20/1, 12.5 uA} 1700 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 200 0 0 {name=M2 l=1u w=20u ng=2 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l17 lab=NA}
C {lab_pin.sym} 1980 200 0 0 {name=l18 lab=NG}
C {lab_pin.sym} 2020 170 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 2020 200 0 1 {name=l20 lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 460 0 0 {name=M3 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l21 lab=SU}
C {lab_pin.sym} 280 460 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 320 460 0 1 {name=l24 lab=VCC}
T {weak pull-up, about 2 uA} 340 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 460 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 430 0 1 {name=l25 lab=SU}
C {lab_pin.sym} 620 460 0 0 {name=l26 lab=VBFE}
C {lab_pin.sym} 660 490 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 660 460 0 1 {name=l28 lab=VSS}
T {holds SU low once VBFE is up} 680 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 460 0 0 {name=M4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 430 0 1 {name=l29 lab=NG}
C {lab_pin.sym} 960 460 0 0 {name=l30 lab=SU}
C {lab_pin.sym} 1000 490 0 1 {name=l31 lab=NA}
C {lab_pin.sym} 1000 460 0 1 {name=l32 lab=VSS}
T {kick: pulls the mirror on} 1020 505 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 460 0 0 {name=M5 l=1u w=20u ng=2 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 490 0 1 {name=l33 lab=XF}
C {lab_pin.sym} 1300 460 0 0 {name=l34 lab=NG}
C {lab_pin.sym} 1340 430 0 1 {name=l35 lab=VCC}
C {lab_pin.sym} 1340 460 0 1 {name=l36 lab=VCC}
T {125 uA} 1360 505 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 460 0 0 {name=R3 w=1e-6 l=15.26e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 430 0 0 {name=l37 lab=XF}
C {lab_pin.sym} 1660 490 0 0 {name=l38 lab=CF}
T {4 kohm: Q4 below 1.5 V Vce} 1700 505 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2000 460 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 430 0 1 {name=l39 lab=CF}
C {lab_pin.sym} 1980 460 0 0 {name=l40 lab=VBFE}
C {lab_pin.sym} 2020 490 0 1 {name=l41 lab=EF}
C {lab_pin.sym} 2020 460 0 1 {name=l42 lab=VSS}
T {front-end unit} 2040 505 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 720 0 0 {name=R4 w=2e-6 l=11.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 690 0 0 {name=l43 lab=EF}
C {lab_pin.sym} 300 750 0 0 {name=l44 lab=VSS}
T {front-end unit resistor} 340 765 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 720 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 690 0 1 {name=l45 lab=HF}
C {lab_pin.sym} 620 720 0 0 {name=l46 lab=XF}
C {lab_pin.sym} 660 750 0 1 {name=l47 lab=VBFE}
C {lab_pin.sym} 660 720 0 1 {name=l48 lab=VSS}
T {base-current helper} 680 765 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 720 0 0 {name=R18 w=1e-6 l=19.15e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 690 0 0 {name=l49 lab=VCC}
C {lab_pin.sym} 980 750 0 0 {name=l50 lab=HF}
T {5 kohm: Q5 below 1.5 V Vce} 1020 765 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 720 0 0 {name=R5 w=1e-6 l=77.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 690 0 0 {name=l51 lab=VBFE}
C {lab_pin.sym} 1320 750 0 0 {name=l52 lab=VSS}
T {helper bias} 1360 765 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1660 720 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 690 0 0 {name=l53 lab=XF}
C {lab_pin.sym} 1660 750 0 0 {name=l54 lab=VSS}
T {loop compensation} 1700 765 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 720 0 0 {name=C2[3:0] model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 690 0 0 {name=l55 lab=VBFE}
C {lab_pin.sym} 2000 750 0 0 {name=l56 lab=VSS}
T {decoupling} 2040 765 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 980 0 0 {name=M6 l=1u w=20u ng=2 m=20 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l57 lab=XT}
C {lab_pin.sym} 280 980 0 0 {name=l58 lab=NG}
C {lab_pin.sym} 320 950 0 1 {name=l59 lab=VCC}
C {lab_pin.sym} 320 980 0 1 {name=l60 lab=VCC}
T {250 uA} 340 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 980 0 0 {name=R19 w=1e-6 l=7.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 950 0 0 {name=l61 lab=XT}
C {lab_pin.sym} 640 1010 0 0 {name=l62 lab=CT}
T {2 kohm: Q6 below 1.5 V Vce} 680 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 980 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1000 950 0 1 {name=l63 lab=CT}
C {lab_pin.sym} 960 980 0 0 {name=l64 lab=VBT}
C {lab_pin.sym} 1000 1010 0 1 {name=l65 lab=ET}
C {lab_pin.sym} 1000 980 0 1 {name=l66 lab=VSS}
T {unit tail} 1020 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 980 0 0 {name=R6 w=1e-6 l=2.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 950 0 0 {name=l67 lab=ET}
C {lab_pin.sym} 1320 1010 0 0 {name=l68 lab=VSS}
T {800 ohm unit} 1360 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1660 980 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1680 950 0 1 {name=l69 lab=HT}
C {lab_pin.sym} 1640 980 0 0 {name=l70 lab=XT}
C {lab_pin.sym} 1680 1010 0 1 {name=l71 lab=VBT}
C {lab_pin.sym} 1680 980 0 1 {name=l72 lab=VSS}
T {base-current helper} 1700 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 980 0 0 {name=R20 w=1e-6 l=11.33e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 950 0 0 {name=l73 lab=VCC}
C {lab_pin.sym} 2000 1010 0 0 {name=l74 lab=HT}
T {3 kohm: Q7 below 1.5 V Vce on the die ripple at fast} 2040 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1240 0 0 {name=R7 w=1e-6 l=77.38e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1210 0 0 {name=l75 lab=VBT}
C {lab_pin.sym} 300 1270 0 0 {name=l76 lab=VSS}
T {helper bias} 340 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1240 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1210 0 0 {name=l77 lab=XT}
C {lab_pin.sym} 640 1270 0 0 {name=l78 lab=VSS}
T {loop compensation} 680 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 1240 0 0 {name=C4[3:0] model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1210 0 0 {name=l79 lab=VBT}
C {lab_pin.sym} 980 1270 0 0 {name=l80 lab=VSS}
T {decoupling} 1020 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1320 1240 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1340 1210 0 1 {name=l81 lab=RM}
C {lab_pin.sym} 1300 1240 0 0 {name=l82 lab=RM}
C {lab_pin.sym} 1340 1270 0 1 {name=l83 lab=CR}
C {lab_pin.sym} 1340 1240 0 1 {name=l84 lab=VSS}
T {puts the replica tail at the stage emitter level} 1360 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1660 1240 0 0 {name=Q8[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1680 1210 0 1 {name=l85 lab=CR}
C {lab_pin.sym} 1640 1240 0 0 {name=l86 lab=VBFE}
C {lab_pin.sym} 1680 1270 0 1 {name=l87 lab=ER}
C {lab_pin.sym} 1680 1240 0 1 {name=l88 lab=VSS}
T {replica, 250 uA} 1700 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1240 0 0 {name=R8[1:0] w=2e-6 l=11.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1210 0 0 {name=l89 lab=ER}
C {lab_pin.sym} 2000 1270 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/rppd.sym} 300 1500 0 0 {name=R9 w=4e-6 l=1.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1470 0 0 {name=l91 lab=VCC}
C {lab_pin.sym} 300 1530 0 0 {name=l92 lab=R5N}
T {six stage loads in series} 340 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1500 0 0 {name=R10 w=4e-6 l=1.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1470 0 0 {name=l93 lab=R5N}
C {lab_pin.sym} 640 1530 0 0 {name=l94 lab=R4N}
C {sg13g2_pr/rppd.sym} 980 1500 0 0 {name=R11 w=4e-6 l=1.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1470 0 0 {name=l95 lab=R4N}
C {lab_pin.sym} 980 1530 0 0 {name=l96 lab=R3N}
C {sg13g2_pr/rppd.sym} 1320 1500 0 0 {name=R12 w=4e-6 l=1.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1470 0 0 {name=l97 lab=R3N}
C {lab_pin.sym} 1320 1530 0 0 {name=l98 lab=R2N}
C {sg13g2_pr/rppd.sym} 1660 1500 0 0 {name=R13 w=4e-6 l=1.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1470 0 0 {name=l99 lab=R2N}
C {lab_pin.sym} 1660 1530 0 0 {name=l100 lab=R1N}
C {sg13g2_pr/rppd.sym} 2000 1500 0 0 {name=R14 w=4e-6 l=1.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l101 lab=R1N}
C {lab_pin.sym} 2000 1530 0 0 {name=l102 lab=R0}
C {sg13g2_pr/rppd.sym} 300 1760 0 0 {name=R15 w=1e-6 l=0.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1730 0 0 {name=l103 lab=R0}
C {lab_pin.sym} 300 1790 0 0 {name=l104 lab=VLFE}
T {separates the two outputs} 340 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1760 0 0 {name=R16 w=1e-6 l=3.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1730 0 0 {name=l105 lab=RM}
C {lab_pin.sym} 640 1790 0 0 {name=l106 lab=VICM}
T {1 kohm} 680 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 1760 0 0 {name=C5[1:0] model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1730 0 0 {name=l107 lab=VLFE}
C {lab_pin.sym} 980 1790 0 0 {name=l108 lab=VCC}
T {VLFE follows VCC} 1020 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1760 0 0 {name=M11 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1730 0 1 {name=l109 lab=NOK}
C {lab_pin.sym} 1300 1760 0 0 {name=l110 lab=VBFE}
C {lab_pin.sym} 1340 1790 0 1 {name=l111 lab=EK}
C {lab_pin.sym} 1340 1760 0 1 {name=l112 lab=VSS}
T {sense: MOS, so it never saturates an HBT in the transient} 1360 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 1760 0 0 {name=R17 w=1e-6 l=155.02e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1730 0 0 {name=l113 lab=EK}
C {lab_pin.sym} 1660 1790 0 0 {name=l114 lab=VSS}
T {40 kohm, 5 uA} 1700 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1760 0 0 {name=M7 l=4u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 1 {name=l115 lab=NOK}
C {lab_pin.sym} 1980 1760 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 2020 1730 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 2020 1760 0 1 {name=l118 lab=VDD}
T {weak pull-up} 2040 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2020 0 0 {name=C6 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1990 0 0 {name=l119 lab=NOK}
C {lab_pin.sym} 300 2050 0 0 {name=l120 lab=VDD}
T {300 fF to VDD: BIAS_OK waits until the bias has settled} 340 2065 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2020 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 2050 0 1 {name=l121 lab=BIAS_OK}
C {lab_pin.sym} 620 2020 0 0 {name=l122 lab=NOK}
C {lab_pin.sym} 660 1990 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 660 2020 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 2020 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1990 0 1 {name=l125 lab=BIAS_OK}
C {lab_pin.sym} 960 2020 0 0 {name=l126 lab=NOK}
C {lab_pin.sym} 1000 2050 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 1000 2020 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/rppd.sym} 1320 2020 0 0 {name=R21 w=4e-6 l=1.88e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1990 0 0 {name=l129 lab=R0}
C {lab_pin.sym} 1320 2050 0 0 {name=l130 lab=RM}
T {a seventh load step: VICM 35 mV below VLFE} 1360 2065 0 0 0.2 0.2 {}
C {iopin.sym} -100 100 0 0 {name=p129 lab=VICM}
C {iopin.sym} -100 120 0 0 {name=p130 lab=VBFE}
C {iopin.sym} -100 140 0 0 {name=p131 lab=VLFE}
C {iopin.sym} -100 160 0 0 {name=p132 lab=VBT}
C {iopin.sym} -100 180 0 0 {name=p133 lab=BIAS_OK}
C {iopin.sym} -100 200 0 0 {name=p134 lab=VCC}
C {iopin.sym} -100 220 0 0 {name=p135 lab=VDD}
C {iopin.sym} -100 240 0 0 {name=p136 lab=VSS}

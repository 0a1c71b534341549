v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Every leg has the same R C, so the code moves gamma_1 and leaves f_z1 on f_p,in.} 300 -120 0 0 0.3 0.3 {}
T {Code 0 closes every switch (least peaking). VLFE biases the FTRIM cascodes at the stage's own collector level.} 300 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 300 200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 170 0 1 {name=l1 lab=OUTN}
C {lab_pin.sym} 280 200 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 320 230 0 1 {name=l3 lab=EP}
C {lab_pin.sym} 320 200 0 1 {name=l4 lab=VSS}
T {Nx=2 at 1.5 mA, as in rx_input} 340 245 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 660 170 0 1 {name=l5 lab=OUTP}
C {lab_pin.sym} 620 200 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 660 230 0 1 {name=l7 lab=EN}
C {lab_pin.sym} 660 200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 980 200 0 0 {name=R1 w=4e-6 l=1.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 170 0 0 {name=l9 lab=VCC}
C {lab_pin.sym} 980 230 0 0 {name=l10 lab=OUTP}
T {125 ohm: output pole 16 GHz at slow with rx_ctle2} 1020 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 200 0 0 {name=R2 w=4e-6 l=1.68e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 170 0 0 {name=l11 lab=VCC}
C {lab_pin.sym} 1320 230 0 0 {name=l12 lab=OUTN}
C {sg13g2_pr/npn13G2.sym} 1660 200 0 0 {name=Q3[1:0] model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1680 170 0 1 {name=l13 lab=TP}
C {lab_pin.sym} 1640 200 0 0 {name=l14 lab=VBFE}
C {lab_pin.sym} 1680 230 0 1 {name=l15 lab=SP}
C {lab_pin.sym} 1680 200 0 1 {name=l16 lab=VSS}
T {1.5 mA a side: 12 units} 1700 245 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=R3[1:0] w=12e-6 l=11.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 170 0 0 {name=l17 lab=SP}
C {lab_pin.sym} 2000 230 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 460 0 0 {name=Q4[1:0] model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 320 430 0 1 {name=l19 lab=TN}
C {lab_pin.sym} 280 460 0 0 {name=l20 lab=VBFE}
C {lab_pin.sym} 320 490 0 1 {name=l21 lab=SN}
C {lab_pin.sym} 320 460 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/rppd.sym} 640 460 0 0 {name=R4[1:0] w=12e-6 l=11.66e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 430 0 0 {name=l23 lab=SN}
C {lab_pin.sym} 640 490 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 980 460 0 0 {name=R5 w=2e-6 l=1.09e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 430 0 0 {name=l25 lab=EP}
C {lab_pin.sym} 980 490 0 0 {name=l26 lab=MID0}
T {base leg 350 ohm: gamma_1 = 12 at code 7} 1020 505 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 460 0 0 {name=R6 w=2e-6 l=1.09e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 430 0 0 {name=l27 lab=MID0}
C {lab_pin.sym} 1320 490 0 0 {name=l28 lab=EN}
C {sg13g2_pr/cap_cmim.sym} 1660 460 0 0 {name=C1 model=cap_cmim w=7.81e-6 l=7.81e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1660 430 0 0 {name=l29 lab=EP}
C {lab_pin.sym} 1660 490 0 0 {name=l30 lab=EN}
T {91 fF: 53 ps less the emitter, load and drawn wiring parasitics} 1700 505 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 460 0 0 {name=R7 w=1e-6 l=5.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 430 0 0 {name=l31 lab=EP}
C {lab_pin.sym} 2000 490 0 0 {name=l32 lab=LA0}
T {leg 0: 3200 ohm, 1 steps} 2040 505 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 720 0 0 {name=R8 w=1e-6 l=5.95e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 690 0 0 {name=l33 lab=LB0}
C {lab_pin.sym} 300 750 0 0 {name=l34 lab=EN}
C {sg13g2_pr/cap_cmim.sym} 640 720 0 0 {name=C2 model=cap_cmim w=6.01e-6 l=6.01e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 690 0 0 {name=l35 lab=EP}
C {lab_pin.sym} 640 750 0 0 {name=l36 lab=LA0}
T {2 x (53 ps / R + 14.3 fF left by the off switch), 11 % less for the drawn wiring} 680 765 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 720 0 0 {name=C3 model=cap_cmim w=6.01e-6 l=6.01e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 690 0 0 {name=l37 lab=LB0}
C {lab_pin.sym} 980 750 0 0 {name=l38 lab=EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 720 0 0 {name=M1 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 690 0 1 {name=l39 lab=LA0}
C {lab_pin.sym} 1300 720 0 0 {name=l40 lab=K0B}
C {lab_pin.sym} 1340 750 0 1 {name=l41 lab=LB0}
C {lab_pin.sym} 1340 720 0 1 {name=l42 lab=VSS}
T {mid-leg: sees common mode only} 1360 765 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 720 0 0 {name=R9 w=1e-6 l=2.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 690 0 0 {name=l43 lab=EP}
C {lab_pin.sym} 1660 750 0 0 {name=l44 lab=LA1}
T {leg 1: 1600 ohm, 2 steps} 1700 765 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 720 0 0 {name=R10 w=1e-6 l=2.84e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 690 0 0 {name=l45 lab=LB1}
C {lab_pin.sym} 2000 750 0 0 {name=l46 lab=EN}
C {sg13g2_pr/cap_cmim.sym} 300 980 0 0 {name=C4 model=cap_cmim w=8.23e-6 l=8.23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 950 0 0 {name=l47 lab=EP}
C {lab_pin.sym} 300 1010 0 0 {name=l48 lab=LA1}
T {2 x (53 ps / R + 24.6 fF left by the off switch), 11 % less for the drawn wiring} 340 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 980 0 0 {name=C5 model=cap_cmim w=8.23e-6 l=8.23e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 640 950 0 0 {name=l49 lab=LB1}
C {lab_pin.sym} 640 1010 0 0 {name=l50 lab=EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 980 0 0 {name=M2 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 950 0 1 {name=l51 lab=LA1}
C {lab_pin.sym} 960 980 0 0 {name=l52 lab=K1B}
C {lab_pin.sym} 1000 1010 0 1 {name=l53 lab=LB1}
C {lab_pin.sym} 1000 980 0 1 {name=l54 lab=VSS}
T {mid-leg: sees common mode only} 1020 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 980 0 0 {name=R11 w=1e-6 l=1.29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 950 0 0 {name=l55 lab=EP}
C {lab_pin.sym} 1320 1010 0 0 {name=l56 lab=LA2}
T {leg 2: 800 ohm, 4 steps} 1360 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1660 980 0 0 {name=R12 w=1e-6 l=1.29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 950 0 0 {name=l57 lab=LB2}
C {lab_pin.sym} 1660 1010 0 0 {name=l58 lab=EN}
C {sg13g2_pr/cap_cmim.sym} 2000 980 0 0 {name=C6 model=cap_cmim w=11.43e-6 l=11.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 950 0 0 {name=l59 lab=EP}
C {lab_pin.sym} 2000 1010 0 0 {name=l60 lab=LA2}
T {2 x (53 ps / R + 44.7 fF left by the off switch), 11 % less for the drawn wiring} 2040 1025 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1240 0 0 {name=C7 model=cap_cmim w=11.43e-6 l=11.43e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1210 0 0 {name=l61 lab=LB2}
C {lab_pin.sym} 300 1270 0 0 {name=l62 lab=EN}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 1240 0 0 {name=M3 l=0.45u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 660 1210 0 1 {name=l63 lab=LA2}
C {lab_pin.sym} 620 1240 0 0 {name=l64 lab=K2B}
C {lab_pin.sym} 660 1270 0 1 {name=l65 lab=LB2}
C {lab_pin.sym} 660 1240 0 1 {name=l66 lab=VSS}
T {mid-leg: sees common mode only} 680 1285 0 0 0.2 0.2 {}
C {iopin.sym} -100 100 0 0 {name=p67 lab=INP}
C {iopin.sym} -100 120 0 0 {name=p68 lab=INN}
C {iopin.sym} -100 140 0 0 {name=p69 lab=OUTP}
C {iopin.sym} -100 160 0 0 {name=p70 lab=OUTN}
C {iopin.sym} -100 180 0 0 {name=p71 lab=K0}
C {iopin.sym} -100 200 0 0 {name=p72 lab=K1}
C {iopin.sym} -100 220 0 0 {name=p73 lab=K2}
C {iopin.sym} -100 240 0 0 {name=p74 lab=K0B}
C {iopin.sym} -100 260 0 0 {name=p75 lab=K1B}
C {iopin.sym} -100 280 0 0 {name=p76 lab=K2B}
C {iopin.sym} -100 300 0 0 {name=p77 lab=FT0}
C {iopin.sym} -100 320 0 0 {name=p78 lab=FT1}
C {iopin.sym} -100 340 0 0 {name=p79 lab=FT2}
C {iopin.sym} -100 360 0 0 {name=p80 lab=FT3}
C {iopin.sym} -100 380 0 0 {name=p81 lab=FTS}
C {iopin.sym} -100 400 0 0 {name=p82 lab=FTSB}
C {iopin.sym} -100 420 0 0 {name=p83 lab=VBFE}
C {iopin.sym} -100 440 0 0 {name=p84 lab=VLFE}
C {iopin.sym} -100 460 0 0 {name=p85 lab=VCC}
C {iopin.sym} -100 480 0 0 {name=p86 lab=VSS}
C {sg13g2_pr/rppd.sym} 980 1240 0 0 {name=R13 w=8e-6 l=2.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 1210 0 0 {name=l101 lab=EP}
C {lab_pin.sym} 980 1270 0 0 {name=l102 lab=TP}
T {100 ohm: 0.15 V off the tails' V_CE at fast} 1020 1285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 1240 0 0 {name=R14 w=8e-6 l=2.86e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1210 0 0 {name=l103 lab=EN}
C {lab_pin.sym} 1320 1270 0 0 {name=l104 lab=TN}
T {FTRIM: a positive code draws current from OUTN, a negative code from OUTP. Unit 21 uA, 2.6 mV at the output.} 300 1400 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 300 1500 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1470 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 280 1500 0 0 {name=l106 lab=VLFE}
C {lab_pin.sym} 320 1530 0 1 {name=l107 lab=BUSP}
C {lab_pin.sym} 320 1500 0 1 {name=l108 lab=VSS}
T {cascode at the pair's V_CB: the cells keep V_CE below 1.5 V} 340 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 640 1500 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 660 1470 0 1 {name=l109 lab=OUTN}
C {lab_pin.sym} 620 1500 0 0 {name=l110 lab=VLFE}
C {lab_pin.sym} 660 1530 0 1 {name=l111 lab=BUSN}
C {lab_pin.sym} 660 1500 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 1760 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1730 0 1 {name=l113 lab=BUSP}
C {lab_pin.sym} 280 1760 0 0 {name=l114 lab=VBFE}
C {lab_pin.sym} 320 1790 0 1 {name=l115 lab=EP0}
C {lab_pin.sym} 320 1760 0 1 {name=l116 lab=VSS}
T {unit cell, Nx scales with the weight} 340 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 1760 0 0 {name=R15 w=1e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1730 0 0 {name=l117 lab=EP0}
C {lab_pin.sym} 640 1790 0 0 {name=l118 lab=XP0}
T {10.4 kohm, width scales with the weight} 680 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 1760 0 0 {name=M4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1730 0 1 {name=l119 lab=XP0}
C {lab_pin.sym} 960 1760 0 0 {name=l120 lab=FT0}
C {lab_pin.sym} 1000 1790 0 1 {name=l121 lab=YP}
C {lab_pin.sym} 1000 1760 0 1 {name=l122 lab=VSS}
T {bit switch at ground end: 8 mV} 1020 1805 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1320 1760 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1340 1730 0 1 {name=l123 lab=BUSP}
C {lab_pin.sym} 1300 1760 0 0 {name=l124 lab=VBFE}
C {lab_pin.sym} 1340 1790 0 1 {name=l125 lab=EP1}
C {lab_pin.sym} 1340 1760 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/rppd.sym} 1660 1760 0 0 {name=R16 w=2e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1730 0 0 {name=l127 lab=EP1}
C {lab_pin.sym} 1660 1790 0 0 {name=l128 lab=XP1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1760 0 0 {name=M5 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1730 0 1 {name=l129 lab=XP1}
C {lab_pin.sym} 1980 1760 0 0 {name=l130 lab=FT1}
C {lab_pin.sym} 2020 1790 0 1 {name=l131 lab=YP}
C {lab_pin.sym} 2020 1760 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2340 1760 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2360 1730 0 1 {name=l133 lab=BUSP}
C {lab_pin.sym} 2320 1760 0 0 {name=l134 lab=VBFE}
C {lab_pin.sym} 2360 1790 0 1 {name=l135 lab=EP2}
C {lab_pin.sym} 2360 1760 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/rppd.sym} 2680 1760 0 0 {name=R17 w=4e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2680 1730 0 0 {name=l137 lab=EP2}
C {lab_pin.sym} 2680 1790 0 0 {name=l138 lab=XP2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 1760 0 0 {name=M6 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 1730 0 1 {name=l139 lab=XP2}
C {lab_pin.sym} 3000 1760 0 0 {name=l140 lab=FT2}
C {lab_pin.sym} 3040 1790 0 1 {name=l141 lab=YP}
C {lab_pin.sym} 3040 1760 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3360 1760 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 3380 1730 0 1 {name=l143 lab=BUSP}
C {lab_pin.sym} 3340 1760 0 0 {name=l144 lab=VBFE}
C {lab_pin.sym} 3380 1790 0 1 {name=l145 lab=EP3}
C {lab_pin.sym} 3380 1760 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/rppd.sym} 3700 1760 0 0 {name=R18 w=8e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 1730 0 0 {name=l147 lab=EP3}
C {lab_pin.sym} 3700 1790 0 0 {name=l148 lab=XP3}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 1760 0 0 {name=M7 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 1730 0 1 {name=l149 lab=XP3}
C {lab_pin.sym} 4020 1760 0 0 {name=l150 lab=FT3}
C {lab_pin.sym} 4060 1790 0 1 {name=l151 lab=YP}
C {lab_pin.sym} 4060 1760 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 300 2020 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1990 0 1 {name=l153 lab=BUSN}
C {lab_pin.sym} 280 2020 0 0 {name=l154 lab=VBFE}
C {lab_pin.sym} 320 2050 0 1 {name=l155 lab=EN0}
C {lab_pin.sym} 320 2020 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/rppd.sym} 640 2020 0 0 {name=R19 w=1e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 1990 0 0 {name=l157 lab=EN0}
C {lab_pin.sym} 640 2050 0 0 {name=l158 lab=XN0}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 2020 0 0 {name=M8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1990 0 1 {name=l159 lab=XN0}
C {lab_pin.sym} 960 2020 0 0 {name=l160 lab=FT0}
C {lab_pin.sym} 1000 2050 0 1 {name=l161 lab=YN}
C {lab_pin.sym} 1000 2020 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1320 2020 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1340 1990 0 1 {name=l163 lab=BUSN}
C {lab_pin.sym} 1300 2020 0 0 {name=l164 lab=VBFE}
C {lab_pin.sym} 1340 2050 0 1 {name=l165 lab=EN1}
C {lab_pin.sym} 1340 2020 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/rppd.sym} 1660 2020 0 0 {name=R20 w=2e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 1990 0 0 {name=l167 lab=EN1}
C {lab_pin.sym} 1660 2050 0 0 {name=l168 lab=XN1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2020 0 0 {name=M9 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1990 0 1 {name=l169 lab=XN1}
C {lab_pin.sym} 1980 2020 0 0 {name=l170 lab=FT1}
C {lab_pin.sym} 2020 2050 0 1 {name=l171 lab=YN}
C {lab_pin.sym} 2020 2020 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2340 2020 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2360 1990 0 1 {name=l173 lab=BUSN}
C {lab_pin.sym} 2320 2020 0 0 {name=l174 lab=VBFE}
C {lab_pin.sym} 2360 2050 0 1 {name=l175 lab=EN2}
C {lab_pin.sym} 2360 2020 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/rppd.sym} 2680 2020 0 0 {name=R21 w=4e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2680 1990 0 0 {name=l177 lab=EN2}
C {lab_pin.sym} 2680 2050 0 0 {name=l178 lab=XN2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3020 2020 0 0 {name=M10 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3040 1990 0 1 {name=l179 lab=XN2}
C {lab_pin.sym} 3000 2020 0 0 {name=l180 lab=FT2}
C {lab_pin.sym} 3040 2050 0 1 {name=l181 lab=YN}
C {lab_pin.sym} 3040 2020 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3360 2020 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 3380 1990 0 1 {name=l183 lab=BUSN}
C {lab_pin.sym} 3340 2020 0 0 {name=l184 lab=VBFE}
C {lab_pin.sym} 3380 2050 0 1 {name=l185 lab=EN3}
C {lab_pin.sym} 3380 2020 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/rppd.sym} 3700 2020 0 0 {name=R22 w=8e-6 l=40e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 1990 0 0 {name=l187 lab=EN3}
C {lab_pin.sym} 3700 2050 0 0 {name=l188 lab=XN3}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 2020 0 0 {name=M11 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 1990 0 1 {name=l189 lab=XN3}
C {lab_pin.sym} 4020 2020 0 0 {name=l190 lab=FT3}
C {lab_pin.sym} 4060 2050 0 1 {name=l191 lab=YN}
C {lab_pin.sym} 4060 2020 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 2280 0 0 {name=M12 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 2250 0 1 {name=l193 lab=YP}
C {lab_pin.sym} 960 2280 0 0 {name=l194 lab=FTS}
C {lab_pin.sym} 1000 2310 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1000 2280 0 1 {name=l196 lab=VSS}
T {sign switch: 6 mV at full scale} 1020 2325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 2280 0 0 {name=M13 l=0.45u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2250 0 1 {name=l197 lab=YN}
C {lab_pin.sym} 1300 2280 0 0 {name=l198 lab=FTSB}
C {lab_pin.sym} 1340 2310 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1340 2280 0 1 {name=l200 lab=VSS}

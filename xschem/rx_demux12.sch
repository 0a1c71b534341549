v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1500 -700 0 0 {name=p1 lab=DP}
C {iopin.sym} -1500 -680 0 0 {name=p2 lab=DN}
C {iopin.sym} -1500 -660 0 0 {name=p3 lab=CKP}
C {iopin.sym} -1500 -640 0 0 {name=p4 lab=CKN}
C {iopin.sym} -1500 -620 0 0 {name=p5 lab=Q0P}
C {iopin.sym} -1500 -600 0 0 {name=p6 lab=Q0N}
C {iopin.sym} -1500 -580 0 0 {name=p7 lab=Q1P}
C {iopin.sym} -1500 -560 0 0 {name=p8 lab=Q1N}
C {iopin.sym} -1500 -540 0 0 {name=p9 lab=VBT}
C {iopin.sym} -1500 -520 0 0 {name=p10 lab=VCC}
C {iopin.sym} -1500 -500 0 0 {name=p11 lab=VSS}
T {Clock followers} -1180 -760 0 0 0.3 0.3 {}
T {One Vbe down, so the clock pair sits under the data pair (cold: V_BC about 0)} -1180 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1150 -600 0 0 {name=QF1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -1130 -630 0 1 {name=l12 lab=VCC}
C {lab_pin.sym} -1170 -600 0 0 {name=l13 lab=CKP}
C {lab_pin.sym} -1130 -570 0 1 {name=l14 lab=CLOCKLOWP}
C {lab_pin.sym} -1130 -600 0 1 {name=l15 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -950 -600 0 0 {name=QF2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -930 -630 0 1 {name=l16 lab=VCC}
C {lab_pin.sym} -970 -600 0 0 {name=l17 lab=CKN}
C {lab_pin.sym} -930 -570 0 1 {name=l18 lab=CLOCKLOWN}
C {lab_pin.sym} -930 -600 0 1 {name=l19 lab=VSS}
C {sg13g2_pr/rppd.sym} -1130 -460 0 0 {name=RF1 w=0.5e-6 l=29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1130 -490 0 0 {name=l20 lab=CLOCKLOWP}
C {lab_pin.sym} -1130 -430 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/rppd.sym} -930 -460 0 0 {name=RF2 w=0.5e-6 l=29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -930 -490 0 0 {name=l22 lab=CLOCKLOWN}
C {lab_pin.sym} -930 -430 0 0 {name=l23 lab=VSS}
T {15k pull-downs: about 110 uA each, and no sink device} -1180 -380 0 0 0.2 0.2 {}
T {whose V_CE would pass 1.5 V at the fast corner} -1180 -355 0 0 0.2 0.2 {}
T {L1: late path master, open while the clock is low} -660 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -600 -620 0 0 {name=RL1A w=1e-6 l=3.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -650 0 0 {name=l24 lab=VCC}
C {lab_pin.sym} -600 -590 0 0 {name=l25 lab=LATE1N}
C {sg13g2_pr/rppd.sym} -240 -620 0 0 {name=RL1B w=1e-6 l=3.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -240 -650 0 0 {name=l26 lab=VCC}
C {lab_pin.sym} -240 -590 0 0 {name=l27 lab=LATE1P}
T {1.05k: 0.18 V swing at 170 uA. The swing grows to about 0.26 V at slow,} -570 -650 0 0 0.2 0.2 {}
T {which is the forward V_BC of every pair here; 0.3 V is the limit} -570 -625 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -620 -480 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -600 -510 0 1 {name=l28 lab=LATE1N}
C {lab_pin.sym} -640 -480 0 0 {name=l29 lab=DP}
C {lab_pin.sym} -600 -450 0 1 {name=l30 lab=LATE1_TRACK}
C {lab_pin.sym} -600 -480 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -490 -480 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -470 -510 0 1 {name=l32 lab=LATE1P}
C {lab_pin.sym} -510 -480 0 0 {name=l33 lab=DN}
C {lab_pin.sym} -470 -450 0 1 {name=l34 lab=LATE1_TRACK}
C {lab_pin.sym} -470 -480 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -360 -480 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -340 -510 0 1 {name=l36 lab=LATE1N}
C {lab_pin.sym} -380 -480 0 0 {name=l37 lab=LATE1P}
C {lab_pin.sym} -340 -450 0 1 {name=l38 lab=LATE1_HOLD}
C {lab_pin.sym} -340 -480 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -230 -480 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -210 -510 0 1 {name=l40 lab=LATE1P}
C {lab_pin.sym} -250 -480 0 0 {name=l41 lab=LATE1N}
C {lab_pin.sym} -210 -450 0 1 {name=l42 lab=LATE1_HOLD}
C {lab_pin.sym} -210 -480 0 1 {name=l43 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -560 -330 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -540 -360 0 1 {name=l44 lab=LATE1_TRACK}
C {lab_pin.sym} -580 -330 0 0 {name=l45 lab=CLOCKLOWN}
C {lab_pin.sym} -540 -300 0 1 {name=l46 lab=LATE1_TAIL}
C {lab_pin.sym} -540 -330 0 1 {name=l47 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -300 -330 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 -360 0 1 {name=l48 lab=LATE1_HOLD}
C {lab_pin.sym} -320 -330 0 0 {name=l49 lab=CLOCKLOWP}
C {lab_pin.sym} -280 -300 0 1 {name=l50 lab=LATE1_TAIL}
C {lab_pin.sym} -280 -330 0 1 {name=l51 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -430 -200 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -410 -230 0 1 {name=l52 lab=LATE1_TAIL}
C {lab_pin.sym} -450 -200 0 0 {name=l53 lab=VBT}
C {lab_pin.sym} -410 -170 0 1 {name=l54 lab=LATE1_DEGEN}
C {lab_pin.sym} -410 -200 0 1 {name=l55 lab=VSS}
C {sg13g2_pr/rppd.sym} -410 -90 0 0 {name=RT1 w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -410 -120 0 0 {name=l56 lab=LATE1_DEGEN}
C {lab_pin.sym} -410 -60 0 0 {name=l57 lab=VSS}
T {the unit transistor over 1.24k in place of 800 ohm:} -370 -145 0 0 0.2 0.2 {}
T {170 uA, two thirds of a unit, which serves 8 Gb/s at every corner} -370 -120 0 0 0.2 0.2 {}
T {L2: late path slave, gives Q1} -40 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 20 -620 0 0 {name=RL2A w=1e-6 l=3.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -650 0 0 {name=l58 lab=VCC}
C {lab_pin.sym} 20 -590 0 0 {name=l59 lab=Q1N}
C {sg13g2_pr/rppd.sym} 380 -620 0 0 {name=RL2B w=1e-6 l=3.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -650 0 0 {name=l60 lab=VCC}
C {lab_pin.sym} 380 -590 0 0 {name=l61 lab=Q1P}
C {sg13g2_pr/npn13G2.sym} 0 -480 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -510 0 1 {name=l62 lab=Q1N}
C {lab_pin.sym} -20 -480 0 0 {name=l63 lab=LATE1P}
C {lab_pin.sym} 20 -450 0 1 {name=l64 lab=LATE2_TRACK}
C {lab_pin.sym} 20 -480 0 1 {name=l65 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 130 -480 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 150 -510 0 1 {name=l66 lab=Q1P}
C {lab_pin.sym} 110 -480 0 0 {name=l67 lab=LATE1N}
C {lab_pin.sym} 150 -450 0 1 {name=l68 lab=LATE2_TRACK}
C {lab_pin.sym} 150 -480 0 1 {name=l69 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 260 -480 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -510 0 1 {name=l70 lab=Q1N}
C {lab_pin.sym} 240 -480 0 0 {name=l71 lab=Q1P}
C {lab_pin.sym} 280 -450 0 1 {name=l72 lab=LATE2_HOLD}
C {lab_pin.sym} 280 -480 0 1 {name=l73 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 390 -480 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 410 -510 0 1 {name=l74 lab=Q1P}
C {lab_pin.sym} 370 -480 0 0 {name=l75 lab=Q1N}
C {lab_pin.sym} 410 -450 0 1 {name=l76 lab=LATE2_HOLD}
C {lab_pin.sym} 410 -480 0 1 {name=l77 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 60 -330 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 80 -360 0 1 {name=l78 lab=LATE2_TRACK}
C {lab_pin.sym} 40 -330 0 0 {name=l79 lab=CLOCKLOWP}
C {lab_pin.sym} 80 -300 0 1 {name=l80 lab=LATE2_TAIL}
C {lab_pin.sym} 80 -330 0 1 {name=l81 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 320 -330 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 340 -360 0 1 {name=l82 lab=LATE2_HOLD}
C {lab_pin.sym} 300 -330 0 0 {name=l83 lab=CLOCKLOWN}
C {lab_pin.sym} 340 -300 0 1 {name=l84 lab=LATE2_TAIL}
C {lab_pin.sym} 340 -330 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 190 -200 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 210 -230 0 1 {name=l86 lab=LATE2_TAIL}
C {lab_pin.sym} 170 -200 0 0 {name=l87 lab=VBT}
C {lab_pin.sym} 210 -170 0 1 {name=l88 lab=LATE2_DEGEN}
C {lab_pin.sym} 210 -200 0 1 {name=l89 lab=VSS}
C {sg13g2_pr/rppd.sym} 210 -90 0 0 {name=RT2 w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 210 -120 0 0 {name=l90 lab=LATE2_DEGEN}
C {lab_pin.sym} 210 -60 0 0 {name=l91 lab=VSS}
T {L3: early path master, open while the clock is high} 580 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 640 -620 0 0 {name=RL3A w=1e-6 l=3.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -650 0 0 {name=l92 lab=VCC}
C {lab_pin.sym} 640 -590 0 0 {name=l93 lab=EARLY1N}
C {sg13g2_pr/rppd.sym} 1000 -620 0 0 {name=RL3B w=1e-6 l=3.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -650 0 0 {name=l94 lab=VCC}
C {lab_pin.sym} 1000 -590 0 0 {name=l95 lab=EARLY1P}
C {sg13g2_pr/npn13G2.sym} 620 -480 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 640 -510 0 1 {name=l96 lab=EARLY1N}
C {lab_pin.sym} 600 -480 0 0 {name=l97 lab=DP}
C {lab_pin.sym} 640 -450 0 1 {name=l98 lab=EARLY1_TRACK}
C {lab_pin.sym} 640 -480 0 1 {name=l99 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 750 -480 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 770 -510 0 1 {name=l100 lab=EARLY1P}
C {lab_pin.sym} 730 -480 0 0 {name=l101 lab=DN}
C {lab_pin.sym} 770 -450 0 1 {name=l102 lab=EARLY1_TRACK}
C {lab_pin.sym} 770 -480 0 1 {name=l103 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 880 -480 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 900 -510 0 1 {name=l104 lab=EARLY1N}
C {lab_pin.sym} 860 -480 0 0 {name=l105 lab=EARLY1P}
C {lab_pin.sym} 900 -450 0 1 {name=l106 lab=EARLY1_HOLD}
C {lab_pin.sym} 900 -480 0 1 {name=l107 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1010 -480 0 0 {name=Q34 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1030 -510 0 1 {name=l108 lab=EARLY1P}
C {lab_pin.sym} 990 -480 0 0 {name=l109 lab=EARLY1N}
C {lab_pin.sym} 1030 -450 0 1 {name=l110 lab=EARLY1_HOLD}
C {lab_pin.sym} 1030 -480 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 680 -330 0 0 {name=Q35 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 700 -360 0 1 {name=l112 lab=EARLY1_TRACK}
C {lab_pin.sym} 660 -330 0 0 {name=l113 lab=CLOCKLOWP}
C {lab_pin.sym} 700 -300 0 1 {name=l114 lab=EARLY1_TAIL}
C {lab_pin.sym} 700 -330 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 940 -330 0 0 {name=Q36 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 960 -360 0 1 {name=l116 lab=EARLY1_HOLD}
C {lab_pin.sym} 920 -330 0 0 {name=l117 lab=CLOCKLOWN}
C {lab_pin.sym} 960 -300 0 1 {name=l118 lab=EARLY1_TAIL}
C {lab_pin.sym} 960 -330 0 1 {name=l119 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 810 -200 0 0 {name=Q37 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 830 -230 0 1 {name=l120 lab=EARLY1_TAIL}
C {lab_pin.sym} 790 -200 0 0 {name=l121 lab=VBT}
C {lab_pin.sym} 830 -170 0 1 {name=l122 lab=EARLY1_DEGEN}
C {lab_pin.sym} 830 -200 0 1 {name=l123 lab=VSS}
C {sg13g2_pr/rppd.sym} 830 -90 0 0 {name=RT3 w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 830 -120 0 0 {name=l124 lab=EARLY1_DEGEN}
C {lab_pin.sym} 830 -60 0 0 {name=l125 lab=VSS}
T {L4: early path slave} 1200 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1260 -620 0 0 {name=RL4A w=1e-6 l=3.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -650 0 0 {name=l126 lab=VCC}
C {lab_pin.sym} 1260 -590 0 0 {name=l127 lab=EARLY2N}
C {sg13g2_pr/rppd.sym} 1620 -620 0 0 {name=RL4B w=1e-6 l=3.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 -650 0 0 {name=l128 lab=VCC}
C {lab_pin.sym} 1620 -590 0 0 {name=l129 lab=EARLY2P}
C {sg13g2_pr/npn13G2.sym} 1240 -480 0 0 {name=Q41 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1260 -510 0 1 {name=l130 lab=EARLY2N}
C {lab_pin.sym} 1220 -480 0 0 {name=l131 lab=EARLY1P}
C {lab_pin.sym} 1260 -450 0 1 {name=l132 lab=EARLY2_TRACK}
C {lab_pin.sym} 1260 -480 0 1 {name=l133 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1370 -480 0 0 {name=Q42 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1390 -510 0 1 {name=l134 lab=EARLY2P}
C {lab_pin.sym} 1350 -480 0 0 {name=l135 lab=EARLY1N}
C {lab_pin.sym} 1390 -450 0 1 {name=l136 lab=EARLY2_TRACK}
C {lab_pin.sym} 1390 -480 0 1 {name=l137 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 -480 0 0 {name=Q43 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -510 0 1 {name=l138 lab=EARLY2N}
C {lab_pin.sym} 1480 -480 0 0 {name=l139 lab=EARLY2P}
C {lab_pin.sym} 1520 -450 0 1 {name=l140 lab=EARLY2_HOLD}
C {lab_pin.sym} 1520 -480 0 1 {name=l141 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1630 -480 0 0 {name=Q44 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1650 -510 0 1 {name=l142 lab=EARLY2P}
C {lab_pin.sym} 1610 -480 0 0 {name=l143 lab=EARLY2N}
C {lab_pin.sym} 1650 -450 0 1 {name=l144 lab=EARLY2_HOLD}
C {lab_pin.sym} 1650 -480 0 1 {name=l145 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1300 -330 0 0 {name=Q45 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -360 0 1 {name=l146 lab=EARLY2_TRACK}
C {lab_pin.sym} 1280 -330 0 0 {name=l147 lab=CLOCKLOWN}
C {lab_pin.sym} 1320 -300 0 1 {name=l148 lab=EARLY2_TAIL}
C {lab_pin.sym} 1320 -330 0 1 {name=l149 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1560 -330 0 0 {name=Q46 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1580 -360 0 1 {name=l150 lab=EARLY2_HOLD}
C {lab_pin.sym} 1540 -330 0 0 {name=l151 lab=CLOCKLOWP}
C {lab_pin.sym} 1580 -300 0 1 {name=l152 lab=EARLY2_TAIL}
C {lab_pin.sym} 1580 -330 0 1 {name=l153 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1430 -200 0 0 {name=Q47 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1450 -230 0 1 {name=l154 lab=EARLY2_TAIL}
C {lab_pin.sym} 1410 -200 0 0 {name=l155 lab=VBT}
C {lab_pin.sym} 1450 -170 0 1 {name=l156 lab=EARLY2_DEGEN}
C {lab_pin.sym} 1450 -200 0 1 {name=l157 lab=VSS}
C {sg13g2_pr/rppd.sym} 1450 -90 0 0 {name=RT4 w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1450 -120 0 0 {name=l158 lab=EARLY2_DEGEN}
C {lab_pin.sym} 1450 -60 0 0 {name=l159 lab=VSS}
T {L5: early path retiming latch, gives Q0} 1820 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1880 -620 0 0 {name=RL5A w=1e-6 l=3.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -650 0 0 {name=l160 lab=VCC}
C {lab_pin.sym} 1880 -590 0 0 {name=l161 lab=Q0N}
C {sg13g2_pr/rppd.sym} 2240 -620 0 0 {name=RL5B w=1e-6 l=3.79e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -650 0 0 {name=l162 lab=VCC}
C {lab_pin.sym} 2240 -590 0 0 {name=l163 lab=Q0P}
C {sg13g2_pr/npn13G2.sym} 1860 -480 0 0 {name=Q51 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1880 -510 0 1 {name=l164 lab=Q0N}
C {lab_pin.sym} 1840 -480 0 0 {name=l165 lab=EARLY2P}
C {lab_pin.sym} 1880 -450 0 1 {name=l166 lab=EARLY3_TRACK}
C {lab_pin.sym} 1880 -480 0 1 {name=l167 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1990 -480 0 0 {name=Q52 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2010 -510 0 1 {name=l168 lab=Q0P}
C {lab_pin.sym} 1970 -480 0 0 {name=l169 lab=EARLY2N}
C {lab_pin.sym} 2010 -450 0 1 {name=l170 lab=EARLY3_TRACK}
C {lab_pin.sym} 2010 -480 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2120 -480 0 0 {name=Q53 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2140 -510 0 1 {name=l172 lab=Q0N}
C {lab_pin.sym} 2100 -480 0 0 {name=l173 lab=Q0P}
C {lab_pin.sym} 2140 -450 0 1 {name=l174 lab=EARLY3_HOLD}
C {lab_pin.sym} 2140 -480 0 1 {name=l175 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2250 -480 0 0 {name=Q54 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2270 -510 0 1 {name=l176 lab=Q0P}
C {lab_pin.sym} 2230 -480 0 0 {name=l177 lab=Q0N}
C {lab_pin.sym} 2270 -450 0 1 {name=l178 lab=EARLY3_HOLD}
C {lab_pin.sym} 2270 -480 0 1 {name=l179 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1920 -330 0 0 {name=Q55 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1940 -360 0 1 {name=l180 lab=EARLY3_TRACK}
C {lab_pin.sym} 1900 -330 0 0 {name=l181 lab=CLOCKLOWP}
C {lab_pin.sym} 1940 -300 0 1 {name=l182 lab=EARLY3_TAIL}
C {lab_pin.sym} 1940 -330 0 1 {name=l183 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2180 -330 0 0 {name=Q56 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2200 -360 0 1 {name=l184 lab=EARLY3_HOLD}
C {lab_pin.sym} 2160 -330 0 0 {name=l185 lab=CLOCKLOWN}
C {lab_pin.sym} 2200 -300 0 1 {name=l186 lab=EARLY3_TAIL}
C {lab_pin.sym} 2200 -330 0 1 {name=l187 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2050 -200 0 0 {name=Q57 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2070 -230 0 1 {name=l188 lab=EARLY3_TAIL}
C {lab_pin.sym} 2030 -200 0 0 {name=l189 lab=VBT}
C {lab_pin.sym} 2070 -170 0 1 {name=l190 lab=EARLY3_DEGEN}
C {lab_pin.sym} 2070 -200 0 1 {name=l191 lab=VSS}
C {sg13g2_pr/rppd.sym} 2070 -90 0 0 {name=RT5 w=1e-6 l=4.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2070 -120 0 0 {name=l192 lab=EARLY3_DEGEN}
C {lab_pin.sym} 2070 -60 0 0 {name=l193 lab=VSS}
T {Both outputs change after the rising clock edge: Q1 holds the bit taken at that edge, Q0 the bit taken at the falling edge before it.} -600 60 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=DP}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=DN}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=CKP}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=CKN}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=QP}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=QN}
C {iopin.sym} -400 -580 0 0 {name=p7 lab=S}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=SB}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=M0}
C {iopin.sym} -400 -520 0 0 {name=p10 lab=M0B}
C {iopin.sym} -400 -500 0 0 {name=p11 lab=M1}
C {iopin.sym} -400 -480 0 0 {name=p12 lab=M1B}
C {iopin.sym} -400 -460 0 0 {name=p13 lab=M2}
C {iopin.sym} -400 -440 0 0 {name=p14 lab=M2B}
C {iopin.sym} -400 -420 0 0 {name=p15 lab=M3}
C {iopin.sym} -400 -400 0 0 {name=p16 lab=M3B}
C {iopin.sym} -400 -380 0 0 {name=p17 lab=VBT}
C {iopin.sym} -400 -360 0 0 {name=p18 lab=VCC}
C {iopin.sym} -400 -340 0 0 {name=p19 lab=VSS}
T {The data pair takes DP and DN itself. A follower in front would leave the clock pair
no room at the cold corner, and the degenerated pair loads the CTLE with 4 to 6 fF.
The clock is amplified before its followers, which cuts the aperture against a
400 mVppd sine from 16 to 10 ps. S steers the DAC between the two emitters,
so M0B to M3B are not used.} -400 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R1 w=1e-6 l=2.05e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=VCC}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=CLOCKP}
T {600 ohm: 300 mV swing,
CM VCC-0.15 V} 60 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=R2 w=1e-6 l=2.05e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l3 lab=VCC}
C {lab_pin.sym} 300 -370 0 0 {name=l4 lab=CLOCKN}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=CLOCKN}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=CKP}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=CLOCK_EMITTER}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
T {gain 6: a 400 mVppd sine
leaves with 35 mV/ps edges} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -200 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=CLOCKP}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=CKN}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=CLOCK_EMITTER}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R3 w=1e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 0 -30 0 0 {name=l13 lab=CLOCK_EMITTER}
C {lab_pin.sym} 0 30 0 0 {name=l14 lab=CLOCK_DROP}
T {0.25 V drop keeps V_CE of
Q3 under 1.5 V at fast} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=CLOCK_DROP}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=VBT}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=CLOCK_SINK}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=VSS}
T {two tail units, 0.5 mA} 60 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R4 w=1e-6 l=2.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 0 370 0 0 {name=l19 lab=CLOCK_SINK}
C {lab_pin.sym} 0 430 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -230 0 1 {name=l21 lab=VCC}
C {lab_pin.sym} 780 -200 0 0 {name=l22 lab=CLOCKP}
C {lab_pin.sym} 820 -170 0 1 {name=l23 lab=CLOCKP_LOW}
C {lab_pin.sym} 820 -200 0 1 {name=l24 lab=VSS}
T {one V_BE down to the
clock pairs} 860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 -200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 -230 0 1 {name=l25 lab=VCC}
C {lab_pin.sym} 1080 -200 0 0 {name=l26 lab=CLOCKN}
C {lab_pin.sym} 1120 -170 0 1 {name=l27 lab=CLOCKN_LOW}
C {lab_pin.sym} 1120 -200 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R5 w=1e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l29 lab=CLOCKP_LOW}
C {lab_pin.sym} 800 30 0 0 {name=l30 lab=CLOCKP_DROP}
T {0.25 V drop for V_CE} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R6 w=1e-6 l=3.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l31 lab=CLOCKN_LOW}
C {lab_pin.sym} 1100 30 0 0 {name=l32 lab=CLOCKN_DROP}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 1 {name=l33 lab=CLOCKP_DROP}
C {lab_pin.sym} 780 200 0 0 {name=l34 lab=VBT}
C {lab_pin.sym} 820 230 0 1 {name=l35 lab=CLOCKP_SINK}
C {lab_pin.sym} 820 200 0 1 {name=l36 lab=VSS}
T {one tail unit each} 860 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1100 200 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1120 170 0 1 {name=l37 lab=CLOCKN_DROP}
C {lab_pin.sym} 1080 200 0 0 {name=l38 lab=VBT}
C {lab_pin.sym} 1120 230 0 1 {name=l39 lab=CLOCKN_SINK}
C {lab_pin.sym} 1120 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R7 w=1e-6 l=2.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l41 lab=CLOCKP_SINK}
C {lab_pin.sym} 800 430 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=R8 w=1e-6 l=2.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l43 lab=CLOCKN_SINK}
C {lab_pin.sym} 1100 430 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 -400 0 0 {name=R9 w=1.5e-6 l=1.29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -430 0 0 {name=l45 lab=VCC}
C {lab_pin.sym} 1600 -370 0 0 {name=l46 lab=MASTERP}
T {270 ohm: 200 mV held swing,
loop gain 2.3 in hold} 1660 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 -400 0 0 {name=R10 w=1.5e-6 l=1.29e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -430 0 0 {name=l47 lab=VCC}
C {lab_pin.sym} 1900 -370 0 0 {name=l48 lab=MASTERN}
C {sg13g2_pr/npn13G2.sym} 1600 -200 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -230 0 1 {name=l49 lab=MASTERN}
C {lab_pin.sym} 1580 -200 0 0 {name=l50 lab=DP}
C {lab_pin.sym} 1620 -170 0 1 {name=l51 lab=MASTER_EP}
C {lab_pin.sym} 1620 -200 0 1 {name=l52 lab=VSS}
T {Nx=1: 4 to 6 fF per side
at the input} 1660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 -200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 -230 0 1 {name=l53 lab=MASTERP}
C {lab_pin.sym} 1880 -200 0 0 {name=l54 lab=DN}
C {lab_pin.sym} 1920 -170 0 1 {name=l55 lab=MASTER_EN}
C {lab_pin.sym} 1920 -200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R11 w=4e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l57 lab=MASTER_EP}
C {lab_pin.sym} 1600 30 0 0 {name=l58 lab=MASTER_TRACK}
T {150 ohm: the DAC moves the
threshold by I_DAC x 150 ohm} 1660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=R12 w=4e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l59 lab=MASTER_EN}
C {lab_pin.sym} 1900 30 0 0 {name=l60 lab=MASTER_TRACK}
C {sg13g2_pr/npn13G2.sym} 2200 -200 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2220 -230 0 1 {name=l61 lab=MASTERN}
C {lab_pin.sym} 2180 -200 0 0 {name=l62 lab=MASTERP}
C {lab_pin.sym} 2220 -170 0 1 {name=l63 lab=MASTER_HOLD}
C {lab_pin.sym} 2220 -200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2500 -200 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2520 -230 0 1 {name=l65 lab=MASTERP}
C {lab_pin.sym} 2480 -200 0 0 {name=l66 lab=MASTERN}
C {lab_pin.sym} 2520 -170 0 1 {name=l67 lab=MASTER_HOLD}
C {lab_pin.sym} 2520 -200 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 170 0 1 {name=l69 lab=MASTER_TRACK}
C {lab_pin.sym} 1580 200 0 0 {name=l70 lab=CLOCKN_LOW}
C {lab_pin.sym} 1620 230 0 1 {name=l71 lab=MASTER_TAIL}
C {lab_pin.sym} 1620 200 0 1 {name=l72 lab=VSS}
T {tracks while CKP is low} 1660 150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1900 200 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1920 170 0 1 {name=l73 lab=MASTER_HOLD}
C {lab_pin.sym} 1880 200 0 0 {name=l74 lab=CLOCKP_LOW}
C {lab_pin.sym} 1920 230 0 1 {name=l75 lab=MASTER_TAIL}
C {lab_pin.sym} 1920 200 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1620 370 0 1 {name=l77 lab=MASTER_TAIL}
C {lab_pin.sym} 1580 400 0 0 {name=l78 lab=VBT}
C {lab_pin.sym} 1620 430 0 1 {name=l79 lab=MASTER_SINK}
C {lab_pin.sym} 1620 400 0 1 {name=l80 lab=VSS}
T {three tail units, 0.75 mA} 1660 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 600 0 0 {name=R13 w=1e-6 l=2.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=3}
C {lab_pin.sym} 1600 570 0 0 {name=l81 lab=MASTER_SINK}
C {lab_pin.sym} 1600 630 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/rppd.sym} 2900 -400 0 0 {name=R14 w=1e-6 l=2.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -430 0 0 {name=l83 lab=VCC}
C {lab_pin.sym} 2900 -370 0 0 {name=l84 lab=QP}
T {780 ohm: 195 mV swing into the demultiplexer.
The swing is PTAT and sets the forward V_BC of
this slave and the 1:2 cell's data pair at slow} 2960 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 -400 0 0 {name=R15 w=1e-6 l=2.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -430 0 0 {name=l85 lab=VCC}
C {lab_pin.sym} 3200 -370 0 0 {name=l86 lab=QN}
C {sg13g2_pr/npn13G2.sym} 2900 -200 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2920 -230 0 1 {name=l87 lab=QN}
C {lab_pin.sym} 2880 -200 0 0 {name=l88 lab=MASTERP}
C {lab_pin.sym} 2920 -170 0 1 {name=l89 lab=SLAVE_TRACK}
C {lab_pin.sym} 2920 -200 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 -200 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 -230 0 1 {name=l91 lab=QP}
C {lab_pin.sym} 3180 -200 0 0 {name=l92 lab=MASTERN}
C {lab_pin.sym} 3220 -170 0 1 {name=l93 lab=SLAVE_TRACK}
C {lab_pin.sym} 3220 -200 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3500 -200 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 -230 0 1 {name=l95 lab=QP}
C {lab_pin.sym} 3480 -200 0 0 {name=l96 lab=MASTERP}
C {lab_pin.sym} 3520 -170 0 1 {name=l97 lab=MASTERP}
C {lab_pin.sym} 3520 -200 0 1 {name=l98 lab=VSS}
T {B-C copies of Q15 and Q16 cancel
the kick of the slave swing into the
master, which gave 10 mV of hysteresis} 3560 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3800 -200 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 -230 0 1 {name=l99 lab=QN}
C {lab_pin.sym} 3780 -200 0 0 {name=l100 lab=MASTERN}
C {lab_pin.sym} 3820 -170 0 1 {name=l101 lab=MASTERN}
C {lab_pin.sym} 3820 -200 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3500 50 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3520 20 0 1 {name=l103 lab=QN}
C {lab_pin.sym} 3480 50 0 0 {name=l104 lab=QP}
C {lab_pin.sym} 3520 80 0 1 {name=l105 lab=SLAVE_HOLD}
C {lab_pin.sym} 3520 50 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3800 50 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3820 20 0 1 {name=l107 lab=QP}
C {lab_pin.sym} 3780 50 0 0 {name=l108 lab=QN}
C {lab_pin.sym} 3820 80 0 1 {name=l109 lab=SLAVE_HOLD}
C {lab_pin.sym} 3820 50 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2900 200 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2920 170 0 1 {name=l111 lab=SLAVE_TRACK}
C {lab_pin.sym} 2880 200 0 0 {name=l112 lab=CLOCKP_LOW}
C {lab_pin.sym} 2920 230 0 1 {name=l113 lab=SLAVE_TAIL}
C {lab_pin.sym} 2920 200 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 200 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 170 0 1 {name=l115 lab=SLAVE_HOLD}
C {lab_pin.sym} 3180 200 0 0 {name=l116 lab=CLOCKN_LOW}
C {lab_pin.sym} 3220 230 0 1 {name=l117 lab=SLAVE_TAIL}
C {lab_pin.sym} 3220 200 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2900 400 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2920 370 0 1 {name=l119 lab=SLAVE_TAIL}
C {lab_pin.sym} 2880 400 0 0 {name=l120 lab=VBT}
C {lab_pin.sym} 2920 430 0 1 {name=l121 lab=SLAVE_SINK}
C {lab_pin.sym} 2920 400 0 1 {name=l122 lab=VSS}
T {one tail unit, 0.25 mA:
the slave only retimes} 2960 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 600 0 0 {name=R16 w=1e-6 l=2.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 570 0 0 {name=l123 lab=SLAVE_SINK}
C {lab_pin.sym} 2900 630 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 700 0 0 {name=M11 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 670 0 1 {name=l125 lab=MASTER_EP}
C {lab_pin.sym} -320 700 0 0 {name=l126 lab=DAC_GATE}
C {lab_pin.sym} -280 730 0 1 {name=l127 lab=DAC_CP}
C {lab_pin.sym} -280 700 0 1 {name=l128 lab=VSS}
T {cascode, always saturated: V_CE of the
cells stays under 1.4 V at fast, and their
capacitance stays off the emitter nodes} -240 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 1100 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 1070 0 1 {name=l129 lab=DAC_CP}
C {lab_pin.sym} -320 1100 0 0 {name=l130 lab=VBT}
C {lab_pin.sym} -280 1130 0 1 {name=l131 lab=DAC_KP}
C {lab_pin.sym} -280 1100 0 1 {name=l132 lab=VSS}
T {one LSB kept on each side, so both
cascodes always conduct; without it
the first codes lost 1.2 mV} -240 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 1300 0 0 {name=R25 w=0.5e-6 l=36.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 1270 0 0 {name=l133 lab=DAC_KP}
C {lab_pin.sym} -300 1330 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 1 {name=l135 lab=DAC_CP}
C {lab_pin.sym} -20 900 0 0 {name=l136 lab=VBT}
C {lab_pin.sym} 20 930 0 1 {name=l137 lab=DAC_EP0}
C {lab_pin.sym} 20 900 0 1 {name=l138 lab=VSS}
T {LSB cell, 14 uA:
2.08 mV at the input} 60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R17 w=0.5e-6 l=36.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 0 {name=l139 lab=DAC_EP0}
C {lab_pin.sym} 0 1130 0 0 {name=l140 lab=DAC_SP0}
T {18.7 kohm per LSB slice
with its switch} 60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l141 lab=DAC_SP0}
C {lab_pin.sym} -20 1300 0 0 {name=l142 lab=M0}
C {lab_pin.sym} 20 1330 0 1 {name=l143 lab=DAC_ZP}
C {lab_pin.sym} 20 1300 0 1 {name=l144 lab=VSS}
T {one 2 um switch per slice} 60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 900 0 0 {name=Q25 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 870 0 1 {name=l145 lab=DAC_CP}
C {lab_pin.sym} 380 900 0 0 {name=l146 lab=VBT}
C {lab_pin.sym} 420 930 0 1 {name=l147 lab=DAC_EP1}
C {lab_pin.sym} 420 900 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 1100 0 0 {name=R18 w=0.5e-6 l=36.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 400 1070 0 0 {name=l149 lab=DAC_EP1}
C {lab_pin.sym} 400 1130 0 0 {name=l150 lab=DAC_SP1}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1300 0 0 {name=M2 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l151 lab=DAC_SP1}
C {lab_pin.sym} 380 1300 0 0 {name=l152 lab=M1}
C {lab_pin.sym} 420 1330 0 1 {name=l153 lab=DAC_ZP}
C {lab_pin.sym} 420 1300 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=Q26 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 820 870 0 1 {name=l155 lab=DAC_CP}
C {lab_pin.sym} 780 900 0 0 {name=l156 lab=VBT}
C {lab_pin.sym} 820 930 0 1 {name=l157 lab=DAC_EP2}
C {lab_pin.sym} 820 900 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 1100 0 0 {name=R19 w=0.5e-6 l=36.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 800 1070 0 0 {name=l159 lab=DAC_EP2}
C {lab_pin.sym} 800 1130 0 0 {name=l160 lab=DAC_SP2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1300 0 0 {name=M3 l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l161 lab=DAC_SP2}
C {lab_pin.sym} 780 1300 0 0 {name=l162 lab=M2}
C {lab_pin.sym} 820 1330 0 1 {name=l163 lab=DAC_ZP}
C {lab_pin.sym} 820 1300 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=Q27 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1220 870 0 1 {name=l165 lab=DAC_CP}
C {lab_pin.sym} 1180 900 0 0 {name=l166 lab=VBT}
C {lab_pin.sym} 1220 930 0 1 {name=l167 lab=DAC_EP3}
C {lab_pin.sym} 1220 900 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 1100 0 0 {name=R20 w=0.5e-6 l=36.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=8}
C {lab_pin.sym} 1200 1070 0 0 {name=l169 lab=DAC_EP3}
C {lab_pin.sym} 1200 1130 0 0 {name=l170 lab=DAC_SP3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=M4 l=0.45u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l171 lab=DAC_SP3}
C {lab_pin.sym} 1180 1300 0 0 {name=l172 lab=M3}
C {lab_pin.sym} 1220 1330 0 1 {name=l173 lab=DAC_ZP}
C {lab_pin.sym} 1220 1300 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=M9 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l175 lab=DAC_ZP}
C {lab_pin.sym} 1580 1500 0 0 {name=l176 lab=S}
C {lab_pin.sym} 1620 1530 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 1620 1500 0 1 {name=l178 lab=VSS}
T {40 um: 2 % compression
at full scale} 1660 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 700 0 0 {name=M12 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l179 lab=MASTER_EN}
C {lab_pin.sym} 1780 700 0 0 {name=l180 lab=DAC_GATE}
C {lab_pin.sym} 1820 730 0 1 {name=l181 lab=DAC_CN}
C {lab_pin.sym} 1820 700 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1800 1100 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 1070 0 1 {name=l183 lab=DAC_CN}
C {lab_pin.sym} 1780 1100 0 0 {name=l184 lab=VBT}
C {lab_pin.sym} 1820 1130 0 1 {name=l185 lab=DAC_KN}
C {lab_pin.sym} 1820 1100 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 1300 0 0 {name=R26 w=0.5e-6 l=36.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1270 0 0 {name=l187 lab=DAC_KN}
C {lab_pin.sym} 1800 1330 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2100 900 0 0 {name=Q28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 870 0 1 {name=l189 lab=DAC_CN}
C {lab_pin.sym} 2080 900 0 0 {name=l190 lab=VBT}
C {lab_pin.sym} 2120 930 0 1 {name=l191 lab=DAC_EN0}
C {lab_pin.sym} 2120 900 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/rppd.sym} 2100 1100 0 0 {name=R21 w=0.5e-6 l=36.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1070 0 0 {name=l193 lab=DAC_EN0}
C {lab_pin.sym} 2100 1130 0 0 {name=l194 lab=DAC_SN0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=M5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 1 {name=l195 lab=DAC_SN0}
C {lab_pin.sym} 2080 1300 0 0 {name=l196 lab=M0}
C {lab_pin.sym} 2120 1330 0 1 {name=l197 lab=DAC_ZN}
C {lab_pin.sym} 2120 1300 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2500 900 0 0 {name=Q29 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2520 870 0 1 {name=l199 lab=DAC_CN}
C {lab_pin.sym} 2480 900 0 0 {name=l200 lab=VBT}
C {lab_pin.sym} 2520 930 0 1 {name=l201 lab=DAC_EN1}
C {lab_pin.sym} 2520 900 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/rppd.sym} 2500 1100 0 0 {name=R22 w=0.5e-6 l=36.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2500 1070 0 0 {name=l203 lab=DAC_EN1}
C {lab_pin.sym} 2500 1130 0 0 {name=l204 lab=DAC_SN1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1300 0 0 {name=M6 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 1 {name=l205 lab=DAC_SN1}
C {lab_pin.sym} 2480 1300 0 0 {name=l206 lab=M1}
C {lab_pin.sym} 2520 1330 0 1 {name=l207 lab=DAC_ZN}
C {lab_pin.sym} 2520 1300 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2900 900 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=4}
C {lab_pin.sym} 2920 870 0 1 {name=l209 lab=DAC_CN}
C {lab_pin.sym} 2880 900 0 0 {name=l210 lab=VBT}
C {lab_pin.sym} 2920 930 0 1 {name=l211 lab=DAC_EN2}
C {lab_pin.sym} 2920 900 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/rppd.sym} 2900 1100 0 0 {name=R23 w=0.5e-6 l=36.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=4}
C {lab_pin.sym} 2900 1070 0 0 {name=l213 lab=DAC_EN2}
C {lab_pin.sym} 2900 1130 0 0 {name=l214 lab=DAC_SN2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1300 0 0 {name=M7 l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1270 0 1 {name=l215 lab=DAC_SN2}
C {lab_pin.sym} 2880 1300 0 0 {name=l216 lab=M2}
C {lab_pin.sym} 2920 1330 0 1 {name=l217 lab=DAC_ZN}
C {lab_pin.sym} 2920 1300 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3300 900 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 3320 870 0 1 {name=l219 lab=DAC_CN}
C {lab_pin.sym} 3280 900 0 0 {name=l220 lab=VBT}
C {lab_pin.sym} 3320 930 0 1 {name=l221 lab=DAC_EN3}
C {lab_pin.sym} 3320 900 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/rppd.sym} 3300 1100 0 0 {name=R24 w=0.5e-6 l=36.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=8}
C {lab_pin.sym} 3300 1070 0 0 {name=l223 lab=DAC_EN3}
C {lab_pin.sym} 3300 1130 0 0 {name=l224 lab=DAC_SN3}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 1300 0 0 {name=M8 l=0.45u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1270 0 1 {name=l225 lab=DAC_SN3}
C {lab_pin.sym} 3280 1300 0 0 {name=l226 lab=M3}
C {lab_pin.sym} 3320 1330 0 1 {name=l227 lab=DAC_ZN}
C {lab_pin.sym} 3320 1300 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1500 0 0 {name=M10 l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1470 0 1 {name=l229 lab=DAC_ZN}
C {lab_pin.sym} 3680 1500 0 0 {name=l230 lab=SB}
C {lab_pin.sym} 3720 1530 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 3720 1500 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/rppd.sym} 4300 900 0 0 {name=R27 w=0.5e-6 l=28.92e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4300 870 0 0 {name=l233 lab=VCC}
C {lab_pin.sym} 4300 930 0 0 {name=l234 lab=DAC_GATE}
T {cascode gate at 0.77 VCC,
38 uA} 4360 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4300 1100 0 0 {name=R28 w=0.5e-6 l=97.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4300 1070 0 0 {name=l235 lab=DAC_GATE}
C {lab_pin.sym} 4300 1130 0 0 {name=l236 lab=VSS}

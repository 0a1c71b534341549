v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=INN}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=VBT}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=VCC}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=VSS}
T {Lean CML delay for the edge streams' 4 GHz clock, two stages of a quarter milliampere} -600 -560 0 0 0.3 0.3 {}
T {Each stage is rx_clkbuf at a sixth of its current with six times its load, so the output keeps its 250 mV a side and common mode} -600 -520 0 0 0.2 0.2 {}
T {AC-coupled inputs as in rx_clkbuf: each stage sets its own input level} -900 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 -150 1 0 {name=C11 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -530 -150 0 0 {name=p8 lab=INP}
C {lab_pin.sym} -470 -150 0 1 {name=p9 lab=bp1}
C {sg13g2_pr/cap_cmim.sym} -500 -50 1 0 {name=C12 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -530 -50 0 0 {name=p10 lab=INN}
C {lab_pin.sym} -470 -50 0 1 {name=p11 lab=bn1}
C {sg13g2_pr/rppd.sym} -400 -100 0 0 {name=R16 w=0.5e-6 l=4.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -130 0 0 {name=p12 lab=bp1}
C {lab_pin.sym} -400 -70 0 0 {name=p13 lab=bias1}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=R17 w=0.5e-6 l=4.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 0 {name=p14 lab=bn1}
C {lab_pin.sym} -300 -70 0 0 {name=p15 lab=bias1}
T {Input level: top less 11 %, as in rx_clkbuf} -900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 100 0 0 {name=R18 w=0.5e-6 l=8.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 70 0 0 {name=p16 lab=top1}
C {lab_pin.sym} -400 130 0 0 {name=p17 lab=bias1}
C {sg13g2_pr/rppd.sym} -300 100 0 0 {name=R19 w=0.5e-6 l=69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 70 0 0 {name=p18 lab=bias1}
C {lab_pin.sym} -300 130 0 0 {name=p19 lab=VSS}
T {360 ohm at 0.25 mA: the outputs sit near VCC - 0.21 V like rx_clkbuf's} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -420 0 0 {name=R11 w=1e-6 l=1.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -450 0 0 {name=p20 lab=VCC}
C {lab_pin.sym} 0 -390 0 0 {name=p21 lab=top1}
T {1 kohm loads: 250 mV a side at 0.25 mA, the swing of rx_clkbuf's output.} -330 -340 0 0 0.2 0.2 {}
T {Two stages give about 22 ps from C4 to the edge cells' latch tails at typical} -330 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -120 -300 0 0 {name=R12 w=1e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -330 0 0 {name=p22 lab=top1}
C {lab_pin.sym} -120 -270 0 0 {name=p23 lab=midn}
C {sg13g2_pr/rppd.sym} 120 -300 0 0 {name=R13 w=1e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -330 0 0 {name=p24 lab=top1}
C {lab_pin.sym} 120 -270 0 0 {name=p25 lab=midp}
T {Unit pair, 0.125 mA each side at balance} -330 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -100 -150 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -180 0 1 {name=p26 lab=midn}
C {lab_pin.sym} -120 -150 0 0 {name=p27 lab=bp1}
C {lab_pin.sym} -80 -120 0 1 {name=p28 lab=pe1}
C {lab_pin.sym} -80 -150 0 1 {name=p29 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 100 -150 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 -180 0 1 {name=p30 lab=midp}
C {lab_pin.sym} 80 -150 0 0 {name=p31 lab=bn1}
C {lab_pin.sym} 120 -120 0 1 {name=p32 lab=pe1}
C {lab_pin.sym} 120 -150 0 1 {name=p33 lab=VSS}
T {600 ohm drops 150 mV, as rx_clkbuf's 100 ohm at 1.5 mA, for the tail's V_CE at fast} 60 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -40 0 0 {name=R14 w=1e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -70 0 0 {name=p34 lab=pe1}
C {lab_pin.sym} 0 -10 0 0 {name=p35 lab=tail1}
T {Tail: one VBT unit, 0.25 mA} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 80 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 50 0 1 {name=p36 lab=tail1}
C {lab_pin.sym} -20 80 0 0 {name=p37 lab=VBT}
C {lab_pin.sym} 20 110 0 1 {name=p38 lab=et1}
C {lab_pin.sym} 20 80 0 1 {name=p39 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 170 0 0 {name=R15 w=1e-6 l=2.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 140 0 0 {name=p40 lab=et1}
C {lab_pin.sym} 20 200 0 0 {name=p41 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -150 1 0 {name=C21 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 870 -150 0 0 {name=p42 lab=midp}
C {lab_pin.sym} 930 -150 0 1 {name=p43 lab=bp2}
C {sg13g2_pr/cap_cmim.sym} 900 -50 1 0 {name=C22 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 870 -50 0 0 {name=p44 lab=midn}
C {lab_pin.sym} 930 -50 0 1 {name=p45 lab=bn2}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=R26 w=0.5e-6 l=4.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 0 {name=p46 lab=bp2}
C {lab_pin.sym} 1000 -70 0 0 {name=p47 lab=bias2}
C {sg13g2_pr/rppd.sym} 1100 -100 0 0 {name=R27 w=0.5e-6 l=4.75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -130 0 0 {name=p48 lab=bn2}
C {lab_pin.sym} 1100 -70 0 0 {name=p49 lab=bias2}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R28 w=0.5e-6 l=8.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=p50 lab=top2}
C {lab_pin.sym} 1000 130 0 0 {name=p51 lab=bias2}
C {sg13g2_pr/rppd.sym} 1100 100 0 0 {name=R29 w=0.5e-6 l=69e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 70 0 0 {name=p52 lab=bias2}
C {lab_pin.sym} 1100 130 0 0 {name=p53 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 -420 0 0 {name=R21 w=1e-6 l=1.12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -450 0 0 {name=p54 lab=VCC}
C {lab_pin.sym} 1400 -390 0 0 {name=p55 lab=top2}
C {sg13g2_pr/rppd.sym} 1280 -300 0 0 {name=R22 w=1e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 -330 0 0 {name=p56 lab=top2}
C {lab_pin.sym} 1280 -270 0 0 {name=p57 lab=OUTN}
C {sg13g2_pr/rppd.sym} 1520 -300 0 0 {name=R23 w=1e-6 l=3.58e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -330 0 0 {name=p58 lab=top2}
C {lab_pin.sym} 1520 -270 0 0 {name=p59 lab=OUTP}
C {sg13g2_pr/npn13G2.sym} 1300 -150 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -180 0 1 {name=p60 lab=OUTN}
C {lab_pin.sym} 1280 -150 0 0 {name=p61 lab=bp2}
C {lab_pin.sym} 1320 -120 0 1 {name=p62 lab=pe2}
C {lab_pin.sym} 1320 -150 0 1 {name=p63 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1500 -150 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -180 0 1 {name=p64 lab=OUTP}
C {lab_pin.sym} 1480 -150 0 0 {name=p65 lab=bn2}
C {lab_pin.sym} 1520 -120 0 1 {name=p66 lab=pe2}
C {lab_pin.sym} 1520 -150 0 1 {name=p67 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 -40 0 0 {name=R24 w=1e-6 l=2.04e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -70 0 0 {name=p68 lab=pe2}
C {lab_pin.sym} 1400 -10 0 0 {name=p69 lab=tail2}
C {sg13g2_pr/npn13G2.sym} 1400 80 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 50 0 1 {name=p70 lab=tail2}
C {lab_pin.sym} 1380 80 0 0 {name=p71 lab=VBT}
C {lab_pin.sym} 1420 110 0 1 {name=p72 lab=et2}
C {lab_pin.sym} 1420 80 0 1 {name=p73 lab=VSS}
C {sg13g2_pr/rppd.sym} 1420 170 0 0 {name=R25 w=1e-6 l=2.82e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 140 0 0 {name=p74 lab=et2}
C {lab_pin.sym} 1420 200 0 0 {name=p75 lab=VSS}

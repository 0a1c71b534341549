v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=A}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=Y}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=YB}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=VCC}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
T {rx_lvlshift with a tapered output buffer on each side, for
code lines whose switches the latch cannot charge within a
hold: rx_ctle2's legs, the CAL switches, the FTRIM sign and
the sampler DAC sign} -400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=AB}
C {lab_pin.sym} -20 -100 0 0 {name=l8 lab=A}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l10 lab=VDD}
T {A inverse on VDD} 45 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=AB}
C {lab_pin.sym} -20 100 0 0 {name=l12 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=M3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=LATCH}
C {lab_pin.sym} 380 -100 0 0 {name=l16 lab=LATCHB}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=VCC}
C {lab_pin.sym} 420 -100 0 1 {name=l18 lab=VCC}
T {weak loads: 1.14 V on the pull-
downs must win at ss, -20 C} 445 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=M4 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l19 lab=LATCHB}
C {lab_pin.sym} 680 -100 0 0 {name=l20 lab=LATCH}
C {lab_pin.sym} 720 -130 0 1 {name=l21 lab=VCC}
C {lab_pin.sym} 720 -100 0 1 {name=l22 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l23 lab=LATCH}
C {lab_pin.sym} 380 100 0 0 {name=l24 lab=AB}
C {lab_pin.sym} 420 130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l26 lab=VSS}
T {5x the load width} 445 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=M6 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l27 lab=LATCHB}
C {lab_pin.sym} 680 100 0 0 {name=l28 lab=A}
C {lab_pin.sym} 720 130 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 0 {name=M7 l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=l31 lab=TAPERB}
C {lab_pin.sym} 1080 -100 0 0 {name=l32 lab=LATCH}
C {lab_pin.sym} 1120 -130 0 1 {name=l33 lab=VCC}
C {lab_pin.sym} 1120 -100 0 1 {name=l34 lab=VCC}
T {first stage: the latch sees
3.5 um of gate} 1145 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l35 lab=TAPERB}
C {lab_pin.sym} 1080 100 0 0 {name=l36 lab=LATCH}
C {lab_pin.sym} 1120 130 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=M9 l=0.4u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 1 {name=l39 lab=Y}
C {lab_pin.sym} 1380 -100 0 0 {name=l40 lab=TAPERB}
C {lab_pin.sym} 1420 -130 0 1 {name=l41 lab=VCC}
C {lab_pin.sym} 1420 -100 0 1 {name=l42 lab=VCC}
T {sized for the 320 um of rx_ctle2
leg switches on either side} 1445 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=M10 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l43 lab=Y}
C {lab_pin.sym} 1380 100 0 0 {name=l44 lab=TAPERB}
C {lab_pin.sym} 1420 130 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=M11 l=0.4u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -70 0 1 {name=l47 lab=TAPER}
C {lab_pin.sym} 1780 -100 0 0 {name=l48 lab=LATCHB}
C {lab_pin.sym} 1820 -130 0 1 {name=l49 lab=VCC}
C {lab_pin.sym} 1820 -100 0 1 {name=l50 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l51 lab=TAPER}
C {lab_pin.sym} 1780 100 0 0 {name=l52 lab=LATCHB}
C {lab_pin.sym} 1820 130 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1820 100 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -100 0 0 {name=M13 l=0.4u w=14u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -70 0 1 {name=l55 lab=YB}
C {lab_pin.sym} 2080 -100 0 0 {name=l56 lab=TAPER}
C {lab_pin.sym} 2120 -130 0 1 {name=l57 lab=VCC}
C {lab_pin.sym} 2120 -100 0 1 {name=l58 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=M14 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l59 lab=YB}
C {lab_pin.sym} 2080 100 0 0 {name=l60 lab=TAPER}
C {lab_pin.sym} 2120 130 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2120 100 0 1 {name=l62 lab=VSS}

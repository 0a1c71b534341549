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
T {static 1.2 V to 2.5 V shifter, no
static current. The cross-coupled nodes
drive the switch gates directly, so it
serves light lines only; rx_lvlshift_strong
buffers the large switches.} -400 -280 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=Y}
C {lab_pin.sym} 380 -100 0 0 {name=l16 lab=YB}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=VCC}
C {lab_pin.sym} 420 -100 0 1 {name=l18 lab=VCC}
T {weak loads: 1.14 V on the pull-
downs must win at ss, -20 C} 445 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=M4 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -70 0 1 {name=l19 lab=YB}
C {lab_pin.sym} 680 -100 0 0 {name=l20 lab=Y}
C {lab_pin.sym} 720 -130 0 1 {name=l21 lab=VCC}
C {lab_pin.sym} 720 -100 0 1 {name=l22 lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=M5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l23 lab=Y}
C {lab_pin.sym} 380 100 0 0 {name=l24 lab=AB}
C {lab_pin.sym} 420 130 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l26 lab=VSS}
T {5x the load width} 445 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=M6 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l27 lab=YB}
C {lab_pin.sym} 680 100 0 0 {name=l28 lab=A}
C {lab_pin.sym} 720 130 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l30 lab=VSS}

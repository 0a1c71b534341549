* two switches drawn as fingers, in the form that Magic writes
.subckt stage A B G H VSS
X0 A G VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X1 VSS G A VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 A G VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X3 VSS G A VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X4 B H A VSS sg13_hv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.45u pre_layout=0
X5 A H B VSS sg13_hv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.45u pre_layout=0
X6 A B VSS rppd l=2.82u w=1u b=0
XQ1 A G B VSS npn13g2 nx=1
Cw0 A VSS 1.5e-15
Cw1 B VSS 2.5e-15
.ends stage

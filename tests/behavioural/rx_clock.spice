* rx_clock stand-in: interpolated clocks from the input clocks, ideal dividers

.subckt rx_clock CKIP CKIN CKQP CKQN
+ PID0 PID1 PID2 PID3 PID4 PID5 PID6 PID7 PID8 PID9 PID10 PID11 PID12 PID13 PID14 PID15 PID16 PID17
+ PIE0 PIE1 PIE2 PIE3 PIE4 PIE5 PIE6 PIE7 PIE8 PIE9 PIE10 PIE11 PIE12 PIE13 PIE14 PIE15 PIE16 PIE17
+ DCKP DCKN ECKP ECKN C4IP C4IN C4QP C4QN C4EIP C4EIN C4EQP C4EQN C2P C2N VBT VCC VDD VSS
.param swing=0.15 vedge=0.02 rate=5e11 fbuf=40g cnorm=1p

* Interpolator weights: n thermometer lines weigh Q by n and I by 16 - n, a high sign line inverts its pair
BnD ND VSS V = u(V(PID0) - V(VDD)/2) + u(V(PID1) - V(VDD)/2) + u(V(PID2) - V(VDD)/2) + u(V(PID3) - V(VDD)/2)
+ + u(V(PID4) - V(VDD)/2) + u(V(PID5) - V(VDD)/2) + u(V(PID6) - V(VDD)/2) + u(V(PID7) - V(VDD)/2)
+ + u(V(PID8) - V(VDD)/2) + u(V(PID9) - V(VDD)/2) + u(V(PID10) - V(VDD)/2) + u(V(PID11) - V(VDD)/2)
+ + u(V(PID12) - V(VDD)/2) + u(V(PID13) - V(VDD)/2) + u(V(PID14) - V(VDD)/2) + u(V(PID15) - V(VDD)/2)
BnE NE VSS V = u(V(PIE0) - V(VDD)/2) + u(V(PIE1) - V(VDD)/2) + u(V(PIE2) - V(VDD)/2) + u(V(PIE3) - V(VDD)/2)
+ + u(V(PIE4) - V(VDD)/2) + u(V(PIE5) - V(VDD)/2) + u(V(PIE6) - V(VDD)/2) + u(V(PIE7) - V(VDD)/2)
+ + u(V(PIE8) - V(VDD)/2) + u(V(PIE9) - V(VDD)/2) + u(V(PIE10) - V(VDD)/2) + u(V(PIE11) - V(VDD)/2)
+ + u(V(PIE12) - V(VDD)/2) + u(V(PIE13) - V(VDD)/2) + u(V(PIE14) - V(VDD)/2) + u(V(PIE15) - V(VDD)/2)
Bsum_d SUMD VSS V = (1 - 2*u(V(PID16) - V(VDD)/2))*(16 - V(ND))*(V(CKIP) - V(CKIN))
+ + (1 - 2*u(V(PID17) - V(VDD)/2))*V(ND)*(V(CKQP) - V(CKQN))
Bsum_e SUME VSS V = (1 - 2*u(V(PIE16) - V(VDD)/2))*(16 - V(NE))*(V(CKIP) - V(CKIN))
+ + (1 - 2*u(V(PIE17) - V(VDD)/2))*V(NE)*(V(CKQP) - V(CKQN))

* Limiting buffers with a 40 GHz pole
Bld VSS DL I = cnorm*2*pi*fbuf*(tanh(V(SUMD)/0.5) - V(DL))
Cld DL VSS {cnorm}
Rleak_dl DL VSS 1g
Ble VSS EL I = cnorm*2*pi*fbuf*(tanh(V(SUME)/0.5) - V(EL))
Cle EL VSS {cnorm}
Rleak_el EL VSS 1g

* First divider: the master follows DCK low and moves on its falling edge (C4I),
* the slave moves on its rising edge (C4Q). A small offset breaks the DC balance,
* and a 1 Gohm leak gives every held node a path for the operating point.
Bm4 VSS M4 I = cnorm*rate*0.5*(1 - tanh(V(DL)/vedge))*(tanh((0.02 - V(S4))/0.05) - V(M4))
Cm4 M4 VSS {cnorm}
Rleak_m4 M4 VSS 1g
Bs4 VSS S4 I = cnorm*rate*0.5*(1 + tanh(V(DL)/vedge))*(tanh(V(M4)/0.05) - V(S4))
Cs4 S4 VSS {cnorm}
Rleak_s4 S4 VSS 1g

* Second divider, moving on the falling edges of C4I
Bm2 VSS M2 I = cnorm*rate*0.5*(1 - tanh(V(M4)/vedge))*(tanh((0.02 - V(S2))/0.05) - V(M2))
Cm2 M2 VSS {cnorm}
Rleak_m2 M2 VSS 1g
Bs2 VSS S2 I = cnorm*rate*0.5*(1 + tanh(V(M4)/vedge))*(tanh(V(M2)/0.05) - V(S2))
Cs2 S2 VSS {cnorm}
Rleak_s2 S2 VSS 1g

* CML outputs at the upper level
Bdckp DCKP VSS V = V(VCC) - 0.25 + swing*V(DL)
Bdckn DCKN VSS V = V(VCC) - 0.25 - swing*V(DL)
Beckp ECKP VSS V = V(VCC) - 0.25 + swing*V(EL)
Beckn ECKN VSS V = V(VCC) - 0.25 - swing*V(EL)
Bc4ip C4IP VSS V = V(VCC) - 0.25 + swing*V(M4)
Bc4in C4IN VSS V = V(VCC) - 0.25 - swing*V(M4)
Bc4qp C4QP VSS V = V(VCC) - 0.25 + swing*V(S4)
Bc4qn C4QN VSS V = V(VCC) - 0.25 - swing*V(S4)
* The edge streams' late copies: C4I and C4Q themselves, with no delay
Bc4eip C4EIP VSS V = V(VCC) - 0.25 + swing*V(M4)
Bc4ein C4EIN VSS V = V(VCC) - 0.25 - swing*V(M4)
Bc4eqp C4EQP VSS V = V(VCC) - 0.25 + swing*V(S4)
Bc4eqn C4EQN VSS V = V(VCC) - 0.25 - swing*V(S4)
Bc2p C2P VSS V = V(VCC) - 0.25 + swing*V(M2)
Bc2n C2N VSS V = V(VCC) - 0.25 - swing*V(M2)
.ends rx_clock

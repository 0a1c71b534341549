* rx_lvlshift_strong stand-in: 1.2 V code bit to 0 or VCC, from 100 ohm

.subckt rx_lvlshift_strong A Y YB VCC VDD VSS
By YO VSS V = V(VCC)*u(V(A) - V(VDD)/2)
Byb YBO VSS V = V(VCC)*(1 - u(V(A) - V(VDD)/2))
Ry YO Y 100
Ryb YBO YB 100
.ends rx_lvlshift_strong

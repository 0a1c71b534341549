* sokami front end: pads to the CTLE2 output

.subckt rx_front RXP RXN SP SN CTLE1_0 CTLE1_1 CTLE1_2 CTLE2_0 CTLE2_1 CTLE2_2
+ CAL FTRIM_0 FTRIM_1 FTRIM_2 FTRIM_3 FTRIM_4 BIAS_OK VBT VCC VDD VSS

* Termination and bias
Xterm RXP RXN VICM VSS rx_term
Xbias VICM VBFE VLFE VBT BIAS_OK VCC VDD VSS rx_bias

* Data path
Xinput RXP RXN S1P S1N CALH CALHB VICM VBFE VCC VSS rx_input
Xctle1 S1P S1N S2P S2N K10 K11 K12 K10B K11B K12B FT0 FT1 FT2 FT3 FT4 FT4B VBFE VLFE VCC VSS rx_ctle1
Xctle2 S2P S2N SP SN K20 K21 K22 K20B K21B K22B VBT VCC VSS rx_ctle2

* Code bits
* The CTLE2 legs, the CAL switches and the FTRIM sign take the buffered
* shifter: the plain latch cannot charge them within a hold
XlsK10 CTLE1_0 K10 K10B VCC VDD VSS rx_lvlshift
XlsK11 CTLE1_1 K11 K11B VCC VDD VSS rx_lvlshift
XlsK12 CTLE1_2 K12 K12B VCC VDD VSS rx_lvlshift
XlsK20 CTLE2_0 K20 K20B VCC VDD VSS rx_lvlshift_strong
XlsK21 CTLE2_1 K21 K21B VCC VDD VSS rx_lvlshift_strong
XlsK22 CTLE2_2 K22 K22B VCC VDD VSS rx_lvlshift_strong
XlsCAL CAL CALH CALHB VCC VDD VSS rx_lvlshift_strong
XlsF0 FTRIM_0 FT0 FT0B VCC VDD VSS rx_lvlshift
XlsF1 FTRIM_1 FT1 FT1B VCC VDD VSS rx_lvlshift
XlsF2 FTRIM_2 FT2 FT2B VCC VDD VSS rx_lvlshift
XlsF3 FTRIM_3 FT3 FT3B VCC VDD VSS rx_lvlshift
XlsF4 FTRIM_4 FT4 FT4B VCC VDD VSS rx_lvlshift_strong

* Wire loads
* RXP and RXN run about 50 um from the pads to rx_term and the rx_input switches
Xwire_rxp RXP VSS cparasitic c=6f
Xwire_rxn RXN VSS cparasitic c=6f
* S1 and S2 run inside the drawn rx_ctle1 and rx_ctle2, whose extractions
* hold them; rx_input abuts rx_ctle1
* The sampler route on SP and SN is in rx_core
.ends rx_front

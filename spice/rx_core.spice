* sokami core: pads to the 2 Gb/s converter outputs

.include rx_front.spice
.include rx_clock.spice
.include rx_demux14.spice

.subckt rx_core RXP RXN CKIP CKIN CKQP CKQN
+ CTLE1_0 CTLE1_1 CTLE1_2 CTLE2_0 CTLE2_1 CTLE2_2 CAL PD_CTLE2
+ FTRIM_0 FTRIM_1 FTRIM_2 FTRIM_3 FTRIM_4
+ DACD0_0 DACD0_1 DACD0_2 DACD0_3 DACD0_4
+ DACD180_0 DACD180_1 DACD180_2 DACD180_3 DACD180_4
+ DACE90_0 DACE90_1 DACE90_2 DACE90_3 DACE90_4
+ DACE270_0 DACE270_1 DACE270_2 DACE270_3 DACE270_4
+ PID0 PID1 PID2 PID3 PID4 PID5 PID6 PID7 PID8 PID9 PID10 PID11 PID12 PID13 PID14 PID15 PID16 PID17
+ PIE0 PIE1 PIE2 PIE3 PIE4 PIE5 PIE6 PIE7 PIE8 PIE9 PIE10 PIE11 PIE12 PIE13 PIE14 PIE15 PIE16 PIE17
+ BIAS_OK D0 D1 D2 D3 D4 D5 D6 D7 E0 E1 E2 E3 E4 E5 E6 E7 CK2G VCC VDD VSS

* Front end and bias
Xfront RXP RXN SP SN CTLE1_0 CTLE1_1 CTLE1_2 CTLE2_0 CTLE2_1 CTLE2_2 CAL
+ FTRIM_0 FTRIM_1 FTRIM_2 FTRIM_3 FTRIM_4 BIAS_OK VBT VCC VDD VSS rx_front

* Clock path
Xclock CKIP CKIN CKQP CKQN PID0 PID1 PID2 PID3 PID4 PID5 PID6 PID7 PID8 PID9 PID10 PID11 PID12 PID13 PID14 PID15 PID16 PID17
+ PIE0 PIE1 PIE2 PIE3 PIE4 PIE5 PIE6 PIE7 PIE8 PIE9 PIE10 PIE11 PIE12 PIE13 PIE14 PIE15 PIE16 PIE17
+ DCKP DCKN ECKP ECKN C4IP C4IN C4QP C4QN C4EIP C4EIN C4EQP C4EQN C2P C2N VBT VCC VDD VSS rx_clock

* Offset DAC code bits
* The sign bits switch 40 um a side and take the buffered shifter
XlsD0M0 DACD0_0 D0M0 D0M0B VCC VDD VSS rx_lvlshift
XlsD0M1 DACD0_1 D0M1 D0M1B VCC VDD VSS rx_lvlshift
XlsD0M2 DACD0_2 D0M2 D0M2B VCC VDD VSS rx_lvlshift
XlsD0M3 DACD0_3 D0M3 D0M3B VCC VDD VSS rx_lvlshift
XlsD0S DACD0_4 D0S D0SB VCC VDD VSS rx_lvlshift_strong
XlsD180M0 DACD180_0 D180M0 D180M0B VCC VDD VSS rx_lvlshift
XlsD180M1 DACD180_1 D180M1 D180M1B VCC VDD VSS rx_lvlshift
XlsD180M2 DACD180_2 D180M2 D180M2B VCC VDD VSS rx_lvlshift
XlsD180M3 DACD180_3 D180M3 D180M3B VCC VDD VSS rx_lvlshift
XlsD180S DACD180_4 D180S D180SB VCC VDD VSS rx_lvlshift_strong
XlsE90M0 DACE90_0 E90M0 E90M0B VCC VDD VSS rx_lvlshift
XlsE90M1 DACE90_1 E90M1 E90M1B VCC VDD VSS rx_lvlshift
XlsE90M2 DACE90_2 E90M2 E90M2B VCC VDD VSS rx_lvlshift
XlsE90M3 DACE90_3 E90M3 E90M3B VCC VDD VSS rx_lvlshift
XlsE90S DACE90_4 E90S E90SB VCC VDD VSS rx_lvlshift_strong
XlsE270M0 DACE270_0 E270M0 E270M0B VCC VDD VSS rx_lvlshift
XlsE270M1 DACE270_1 E270M1 E270M1B VCC VDD VSS rx_lvlshift
XlsE270M2 DACE270_2 E270M2 E270M2B VCC VDD VSS rx_lvlshift
XlsE270M3 DACE270_3 E270M3 E270M3B VCC VDD VSS rx_lvlshift
XlsE270S DACE270_4 E270S E270SB VCC VDD VSS rx_lvlshift_strong

* Samplers: D180 and E270 take their clock swapped, so they decide on its falling edge
XsD0 SP SN DCKP DCKN D0P D0N D0S D0SB D0M0 D0M0B D0M1 D0M1B D0M2 D0M2B D0M3 D0M3B VBT VCC VSS rx_sampler
XsD180 SP SN DCKN DCKP D180P D180N D180S D180SB D180M0 D180M0B D180M1 D180M1B D180M2 D180M2B D180M3 D180M3B VBT VCC VSS rx_sampler
XsE90 SP SN ECKP ECKN E90P E90N E90S E90SB E90M0 E90M0B E90M1 E90M1B E90M2 E90M2B E90M3 E90M3B VBT VCC VSS rx_sampler
XsE270 SP SN ECKN ECKP E270P E270N E270S E270SB E270M0 E270M0B E270M1 E270M1B E270M2 E270M2B E270M3 E270M3B VBT VCC VSS rx_sampler

* Demultiplexers
* Each first cell takes the 4 GHz phase that lies away from its stream's
* transitions: a sampler's output moves 38 to 45 ps after its clock (slow),
* with the C4 phase that rx_div2 launches on the same DCK edge. The edge
* streams take the late copies, placed for every position of the eye scan.
* D180 and E270 take their C4 swapped, so that their words hold the samples
* that follow D0's and E90's, and their first-level outputs change away from
* C2's edges.
XdD0 D0P D0N C4QP C4QN C2P C2N D0 D1 D2 D3 VBT VCC VDD VSS rx_demux14
XdD180 D180P D180N C4IN C4IP C2P C2N D4 D5 D6 D7 VBT VCC VDD VSS rx_demux14
XdE90 E90P E90N C4EQP C4EQN C2P C2N E0 E1 E2 E3 VBT VCC VDD VSS rx_demux14
XdE270 E270P E270N C4EIN C4EIP C2P C2N E4 E5 E6 E7 VBT VCC VDD VSS rx_demux14

* 2 GHz clock to the deserialisers
Xck2 C2P C2N CK2G VBT VCC VDD VSS rx_cml2cmos

* Wire loads
* SP and SN run about 60 um to the four samplers
Xw_sp SP VSS cparasitic c=8f
Xw_sn SN VSS cparasitic c=8f
* Each sampler output runs about 30 um to its first 1:2 cell
Xw_d0p D0P VSS cparasitic c=4f
Xw_d0n D0N VSS cparasitic c=4f
Xw_d180p D180P VSS cparasitic c=4f
Xw_d180n D180N VSS cparasitic c=4f
Xw_e90p E90P VSS cparasitic c=4f
Xw_e90n E90N VSS cparasitic c=4f
Xw_e270p E270P VSS cparasitic c=4f
Xw_e270n E270N VSS cparasitic c=4f
* The 2 GHz CMOS clock runs about 200 um across the deserialisers
Xw_ck2g CK2G VSS cparasitic c=30f
.ends rx_core

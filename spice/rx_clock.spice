* sokami clock path: quadrature clocks in, sampler and demultiplexer clocks out

.subckt rx_clock CKIP CKIN CKQP CKQN
+ PID0 PID1 PID2 PID3 PID4 PID5 PID6 PID7 PID8 PID9 PID10 PID11 PID12 PID13 PID14 PID15 PID16 PID17
+ PIE0 PIE1 PIE2 PIE3 PIE4 PIE5 PIE6 PIE7 PIE8 PIE9 PIE10 PIE11 PIE12 PIE13 PIE14 PIE15 PIE16 PIE17
+ DCKP DCKN ECKP ECKN C4IP C4IN C4QP C4QN C4EIP C4EIN C4EQP C4EQN C2P C2N VBT VCC VDD VSS

* Input buffers, each to both interpolators
Xbuf_i CKIP CKIN CIP CIN VBT VCC VSS rx_clkbuf
Xbuf_q CKQP CKQN CQP CQN VBT VCC VSS rx_clkbuf

* Interpolators and their output buffers
Xpi_d CIP CIN CQP CQN PDP PDN DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ DSI DSQ DL0B DL1B DL2B DL3B DL4B DL5B DL6B DL7B DL8B DL9B DL10B DL11B DL12B DL13B DL14B DL15B
+ DSIB DSQB VBT VCC VSS rx_pi
Xpi_e CIP CIN CQP CQN PEP PEN EL0 EL1 EL2 EL3 EL4 EL5 EL6 EL7 EL8 EL9 EL10 EL11 EL12 EL13 EL14 EL15
+ ESI ESQ EL0B EL1B EL2B EL3B EL4B EL5B EL6B EL7B EL8B EL9B EL10B EL11B EL12B EL13B EL14B EL15B
+ ESIB ESQB VBT VCC VSS rx_pi
Xbuf_d PDP PDN DCKP DCKN VBT VCC VSS rx_clkbuf
Xbuf_e PEP PEN ECKP ECKN VBT VCC VSS rx_clkbuf

* 4 GHz divider on the data clock, one buffer for each phase
Xdiv_4 DCKP DCKN D4IP D4IN D4QP D4QN VBT VCC VSS rx_div2
Xbuf_c4i D4IP D4IN C4IP C4IN VBT VCC VSS rx_clkbuf
Xbuf_c4q D4QP D4QN C4QP C4QN VBT VCC VSS rx_clkbuf

* Late copies of C4I and C4Q for the edge streams' first cells
* They place the capture at the middle of the window that every scan position
* shares, about 31 ps after C4 at the cells' latch tails at slow and 22 ps at typical.
Xdelay_c4i C4IP C4IN C4EIP C4EIN VBT VCC VSS rx_clkdelay
Xdelay_c4q C4QP C4QN C4EQP C4EQN VBT VCC VSS rx_clkdelay

* 2 GHz divider on C4I, Q phase unused
Xdiv_2 C4IP C4IN D2IP D2IN D2QP D2QN VBT VCC VSS rx_div2
Xbuf_c2 D2IP D2IN C2P C2N VBT VCC VSS rx_clkbuf

* Data interpolator lines
XlsDL0 PID0 DL0 DL0B VCC VDD VSS rx_lvlshift
XlsDL1 PID1 DL1 DL1B VCC VDD VSS rx_lvlshift
XlsDL2 PID2 DL2 DL2B VCC VDD VSS rx_lvlshift
XlsDL3 PID3 DL3 DL3B VCC VDD VSS rx_lvlshift
XlsDL4 PID4 DL4 DL4B VCC VDD VSS rx_lvlshift
XlsDL5 PID5 DL5 DL5B VCC VDD VSS rx_lvlshift
XlsDL6 PID6 DL6 DL6B VCC VDD VSS rx_lvlshift
XlsDL7 PID7 DL7 DL7B VCC VDD VSS rx_lvlshift
XlsDL8 PID8 DL8 DL8B VCC VDD VSS rx_lvlshift
XlsDL9 PID9 DL9 DL9B VCC VDD VSS rx_lvlshift
XlsDL10 PID10 DL10 DL10B VCC VDD VSS rx_lvlshift
XlsDL11 PID11 DL11 DL11B VCC VDD VSS rx_lvlshift
XlsDL12 PID12 DL12 DL12B VCC VDD VSS rx_lvlshift
XlsDL13 PID13 DL13 DL13B VCC VDD VSS rx_lvlshift
XlsDL14 PID14 DL14 DL14B VCC VDD VSS rx_lvlshift
XlsDL15 PID15 DL15 DL15B VCC VDD VSS rx_lvlshift
XlsDSI PID16 DSI DSIB VCC VDD VSS rx_lvlshift
XlsDSQ PID17 DSQ DSQB VCC VDD VSS rx_lvlshift

* Edge interpolator lines
XlsEL0 PIE0 EL0 EL0B VCC VDD VSS rx_lvlshift
XlsEL1 PIE1 EL1 EL1B VCC VDD VSS rx_lvlshift
XlsEL2 PIE2 EL2 EL2B VCC VDD VSS rx_lvlshift
XlsEL3 PIE3 EL3 EL3B VCC VDD VSS rx_lvlshift
XlsEL4 PIE4 EL4 EL4B VCC VDD VSS rx_lvlshift
XlsEL5 PIE5 EL5 EL5B VCC VDD VSS rx_lvlshift
XlsEL6 PIE6 EL6 EL6B VCC VDD VSS rx_lvlshift
XlsEL7 PIE7 EL7 EL7B VCC VDD VSS rx_lvlshift
XlsEL8 PIE8 EL8 EL8B VCC VDD VSS rx_lvlshift
XlsEL9 PIE9 EL9 EL9B VCC VDD VSS rx_lvlshift
XlsEL10 PIE10 EL10 EL10B VCC VDD VSS rx_lvlshift
XlsEL11 PIE11 EL11 EL11B VCC VDD VSS rx_lvlshift
XlsEL12 PIE12 EL12 EL12B VCC VDD VSS rx_lvlshift
XlsEL13 PIE13 EL13 EL13B VCC VDD VSS rx_lvlshift
XlsEL14 PIE14 EL14 EL14B VCC VDD VSS rx_lvlshift
XlsEL15 PIE15 EL15 EL15B VCC VDD VSS rx_lvlshift
XlsESI PIE16 ESI ESIB VCC VDD VSS rx_lvlshift
XlsESQ PIE17 ESQ ESQB VCC VDD VSS rx_lvlshift

* Wire loads
* The buffered I and Q clocks run about 80 um to both interpolators
Xw_cip CIP VSS cparasitic c=10f
Xw_cin CIN VSS cparasitic c=10f
Xw_cqp CQP VSS cparasitic c=10f
Xw_cqn CQN VSS cparasitic c=10f
* Each interpolator abuts its output buffer, about 20 um
Xw_pdp PDP VSS cparasitic c=3f
Xw_pdn PDN VSS cparasitic c=3f
Xw_pep PEP VSS cparasitic c=3f
Xw_pen PEN VSS cparasitic c=3f
* DCK runs about 120 um to the two data samplers and the 4 GHz divider
Xw_dckp DCKP VSS cparasitic c=15f
Xw_dckn DCKN VSS cparasitic c=15f
* ECK runs about 120 um to the two edge samplers
Xw_eckp ECKP VSS cparasitic c=15f
Xw_eckn ECKN VSS cparasitic c=15f
* Divider outputs abut their buffers, about 20 um
Xw_d4ip D4IP VSS cparasitic c=3f
Xw_d4in D4IN VSS cparasitic c=3f
Xw_d4qp D4QP VSS cparasitic c=3f
Xw_d4qn D4QN VSS cparasitic c=3f
Xw_d2ip D2IP VSS cparasitic c=3f
Xw_d2in D2IN VSS cparasitic c=3f
* C4I and C4Q each run about 150 um to a first-level demultiplexer and a
* delay cell, and C4I goes on about 30 um to the 2 GHz divider
Xw_c4ip C4IP VSS cparasitic c=22f
Xw_c4in C4IN VSS cparasitic c=22f
Xw_c4qp C4QP VSS cparasitic c=18f
Xw_c4qn C4QN VSS cparasitic c=18f
* Each delay cell sits beside its C4 buffer, and its output runs about 150 um
* to the two edge streams' first cells
Xw_c4eip C4EIP VSS cparasitic c=18f
Xw_c4ein C4EIN VSS cparasitic c=18f
Xw_c4eqp C4EQP VSS cparasitic c=18f
Xw_c4eqn C4EQN VSS cparasitic c=18f
* C2 spans the four demultiplexers and the converter, about 350 um
Xw_c2p C2P VSS cparasitic c=45f
Xw_c2n C2N VSS cparasitic c=45f
* Each interpolator line runs about 100 um from the register bank
Xw_pid0 PID0 VSS cparasitic c=12f
Xw_pid1 PID1 VSS cparasitic c=12f
Xw_pid2 PID2 VSS cparasitic c=12f
Xw_pid3 PID3 VSS cparasitic c=12f
Xw_pid4 PID4 VSS cparasitic c=12f
Xw_pid5 PID5 VSS cparasitic c=12f
Xw_pid6 PID6 VSS cparasitic c=12f
Xw_pid7 PID7 VSS cparasitic c=12f
Xw_pid8 PID8 VSS cparasitic c=12f
Xw_pid9 PID9 VSS cparasitic c=12f
Xw_pid10 PID10 VSS cparasitic c=12f
Xw_pid11 PID11 VSS cparasitic c=12f
Xw_pid12 PID12 VSS cparasitic c=12f
Xw_pid13 PID13 VSS cparasitic c=12f
Xw_pid14 PID14 VSS cparasitic c=12f
Xw_pid15 PID15 VSS cparasitic c=12f
Xw_pid16 PID16 VSS cparasitic c=12f
Xw_pid17 PID17 VSS cparasitic c=12f
Xw_pie0 PIE0 VSS cparasitic c=12f
Xw_pie1 PIE1 VSS cparasitic c=12f
Xw_pie2 PIE2 VSS cparasitic c=12f
Xw_pie3 PIE3 VSS cparasitic c=12f
Xw_pie4 PIE4 VSS cparasitic c=12f
Xw_pie5 PIE5 VSS cparasitic c=12f
Xw_pie6 PIE6 VSS cparasitic c=12f
Xw_pie7 PIE7 VSS cparasitic c=12f
Xw_pie8 PIE8 VSS cparasitic c=12f
Xw_pie9 PIE9 VSS cparasitic c=12f
Xw_pie10 PIE10 VSS cparasitic c=12f
Xw_pie11 PIE11 VSS cparasitic c=12f
Xw_pie12 PIE12 VSS cparasitic c=12f
Xw_pie13 PIE13 VSS cparasitic c=12f
Xw_pie14 PIE14 VSS cparasitic c=12f
Xw_pie15 PIE15 VSS cparasitic c=12f
Xw_pie16 PIE16 VSS cparasitic c=12f
Xw_pie17 PIE17 VSS cparasitic c=12f
.ends rx_clock

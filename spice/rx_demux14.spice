* sokami 1:4 demultiplexer

.subckt rx_demux14 DP DN C4P C4N C2P C2N Q0 Q1 Q2 Q3 VBT VCC VDD VSS

* First level, 8 to 4 Gb/s
* EVEN and ODD change about 42 ps after the rising edge of C4P (slow). C2 moves about 30 ps
* after C4I's rising edge, so the C4 phase that rx_core gives each stream sets where its
* first-level outputs fall against C2's edges.
Xfirst DP DN C4P C4N EVENP EVENN ODDP ODDN VBT VCC VSS rx_demux12

* Second level, 4 to 2 Gb/s
Xeven EVENP EVENN C2P C2N B0P B0N B2P B2N VBT VCC VSS rx_demux12
Xodd ODDP ODDN C2P C2N B1P B1N B3P B3N VBT VCC VSS rx_demux12

* Converters to 1.2 V CMOS
* Q0 to Q3 carry four successive input bits, Q0 the earliest, and change together
* after the rising edge of C2.
Xcv0 B0P B0N Q0 VBT VCC VDD VSS rx_cml2cmos
Xcv1 B1P B1N Q1 VBT VCC VDD VSS rx_cml2cmos
Xcv2 B2P B2N Q2 VBT VCC VDD VSS rx_cml2cmos
Xcv3 B3P B3N Q3 VBT VCC VDD VSS rx_cml2cmos

* Wire loads
* C4 runs about 30 um from the cell edge to the first cell's followers
Xw_c4p C4P VSS cparasitic c=4f
Xw_c4n C4N VSS cparasitic c=4f
* C2 runs about 60 um to the two second-level cells
Xw_c2p C2P VSS cparasitic c=8f
Xw_c2n C2N VSS cparasitic c=8f
* The 4 Gb/s pairs run about 40 um from the first level to the second
Xw_evenp EVENP VSS cparasitic c=5f
Xw_evenn EVENN VSS cparasitic c=5f
Xw_oddp ODDP VSS cparasitic c=5f
Xw_oddn ODDN VSS cparasitic c=5f
* The 2 Gb/s pairs run about 25 um to their converters
Xw_b0p B0P VSS cparasitic c=3f
Xw_b0n B0N VSS cparasitic c=3f
Xw_b1p B1P VSS cparasitic c=3f
Xw_b1n B1N VSS cparasitic c=3f
Xw_b2p B2P VSS cparasitic c=3f
Xw_b2n B2N VSS cparasitic c=3f
Xw_b3p B3P VSS cparasitic c=3f
Xw_b3n B3N VSS cparasitic c=3f
* Each CMOS bit runs about 80 um to its deserialiser
Xw_q0 Q0 VSS cparasitic c=12f
Xw_q1 Q1 VSS cparasitic c=12f
Xw_q2 Q2 VSS cparasitic c=12f
Xw_q3 Q3 VSS cparasitic c=12f
.ends rx_demux14

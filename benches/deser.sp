* rx_deser4 with rx_cmosdiv at 2 Gb/s, seeded PRBS7

* Supplies through the package, 50 mVpp ripple at 200 MHz on VCC. The
* divider starts from the operating point and needs no reset: the bit compare
* finds the word rotation.
.include benches/env/supply.spice
Xsupply vcc vdd vcc_neigh vdd_neigh 0 bench_supply ripple_vpp=0.05

* Deserialisers and divider on their own branch
Vdeser vdd vdd_deser 0

* Unit tail bias: a diode-connected npn13G2 over the 800 ohm unit resistor,
* fed 250 uA from VCC through 6 kohm
Xbias_feed vcc VBT 0 rppd w=1e-6 l=22.8e-6 m=1 b=0
Xbias_diode VBT VBT bias_emitter 0 npn13G2 Nx=1
Xbias_emitter bias_emitter 0 0 rppd w=1e-6 l=2.82e-6 m=1 b=0

* 2 GHz clock as the second divider's buffer gives it: upper CML level,
* each line from VCC - 0.3 V to VCC, 50 ohm and 50 ps edges. Behavioural
* sources of time repeat the pulse, where a pulse source would set a
* breakpoint at each corner.
Bclock_p clock_p_source 0 V=pwl(time - 500p*floor(time/500p), 0, {vcc-0.3}, 50p, {vcc}, 250p, {vcc}, 300p, {vcc-0.3}, 500p, {vcc-0.3})
Bclock_n clock_n_source 0 V=pwl(time - 500p*floor(time/500p), 0, {vcc}, 50p, {vcc-0.3}, 250p, {vcc-0.3}, 300p, {vcc}, 500p, {vcc})
Rclock_p clock_p_source clock_p 50
Rclock_n clock_n_source clock_n 50

* Data source: written by benches/deser_data.py
* PRBS7 (x^7 + x^6 + 1, start state 0101101 from the output end), one period
* repeated, 50 ps edges. A behavioural source of time sets no breakpoints,
* and XSPICE gates would cut ngspice's trtol from 7 to 1 for the whole run.
Bprbs prbs_level 0 V=pwl(time - 6.35e-08*floor(time/6.35e-08),
+ 0, 1, 4.5e-11, 1, 9.5e-11, 0, 5.45e-10, 0, 5.95e-10, 1, 1.045e-09, 1,
+ 1.095e-09, 0, 1.545e-09, 0, 1.595e-09, 1, 2.545e-09, 1, 2.595e-09, 0, 3.045e-09, 0,
+ 3.095e-09, 1, 5.045e-09, 1, 5.095e-09, 0, 5.545e-09, 0, 5.595e-09, 1, 6.545e-09, 1,
+ 6.595e-09, 0, 8.045e-09, 0, 8.095e-09, 1, 9.045e-09, 1, 9.095e-09, 0, 9.545e-09, 0,
+ 9.595e-09, 1, 1.0045e-08, 1, 1.0095e-08, 0, 1.1045e-08, 0, 1.1095e-08, 1, 1.1545e-08, 1,
+ 1.1595e-08, 0, 1.2045e-08, 0, 1.2095e-08, 1, 1.3545e-08, 1, 1.3595e-08, 0, 1.4045e-08, 0,
+ 1.4095e-08, 1, 1.5545e-08, 1, 1.5595e-08, 0, 1.6545e-08, 0, 1.6595e-08, 1, 1.7545e-08, 1,
+ 1.7595e-08, 0, 1.8545e-08, 0, 1.8595e-08, 1, 1.9045e-08, 1, 1.9095e-08, 0, 1.9545e-08, 0,
+ 1.9595e-08, 1, 2.0045e-08, 1, 2.0095e-08, 0, 2.0545e-08, 0, 2.0595e-08, 1, 2.1045e-08, 1,
+ 2.1095e-08, 0, 2.1545e-08, 0, 2.1595e-08, 1, 2.5045e-08, 1, 2.5095e-08, 0, 2.8045e-08, 0,
+ 2.8095e-08, 1, 2.8545e-08, 1, 2.8595e-08, 0, 3.1045e-08, 0, 3.1095e-08, 1, 3.2045e-08, 1,
+ 3.2095e-08, 0, 3.4045e-08, 0, 3.4095e-08, 1, 3.4545e-08, 1, 3.4595e-08, 0, 3.5045e-08, 0,
+ 3.5095e-08, 1, 3.5545e-08, 1, 3.5595e-08, 0, 3.7045e-08, 0, 3.7095e-08, 1, 3.9045e-08, 1,
+ 3.9095e-08, 0, 4.0045e-08, 0, 4.0095e-08, 1, 4.0545e-08, 1, 4.0595e-08, 0, 4.2045e-08, 0,
+ 4.2095e-08, 1, 4.2545e-08, 1, 4.2595e-08, 0, 4.3045e-08, 0, 4.3095e-08, 1, 4.4045e-08, 1,
+ 4.4095e-08, 0, 4.5045e-08, 0, 4.5095e-08, 1, 4.6545e-08, 1, 4.6595e-08, 0, 4.7045e-08, 0,
+ 4.7095e-08, 1, 4.7545e-08, 1, 4.7595e-08, 0, 4.8045e-08, 0, 4.8095e-08, 1, 4.8545e-08, 1,
+ 4.8595e-08, 0, 4.9545e-08, 0, 4.9595e-08, 1, 5.2045e-08, 1, 5.2095e-08, 0, 5.2545e-08, 0,
+ 5.2595e-08, 1, 5.3045e-08, 1, 5.3095e-08, 0, 5.5045e-08, 0, 5.5095e-08, 1, 5.6545e-08, 1,
+ 5.6595e-08, 0, 5.8045e-08, 0, 5.8095e-08, 1, 5.8545e-08, 1, 5.8595e-08, 0, 5.9545e-08, 0,
+ 5.9595e-08, 1, 6.0045e-08, 1, 6.0095e-08, 0, 6.1045e-08, 0, 6.1095e-08, 1, 6.2045e-08, 1,
+ 6.2095e-08, 0, 6.2545e-08, 0, 6.2595e-08, 1, 6.35e-08, 1)
Bdata_p data_p_source 0 V={vcc-0.3} + 0.3*v(prbs_level)
Bdata_n data_n_source 0 V={vcc} - 0.3*v(prbs_level)
* End of the data source
Rdata_p data_p_source data_p 50
Rdata_n data_n_source data_n 50

* Converters: one for the clock, one for each deserialiser's data
Xconvert_clock clock_p clock_n CK2G VBT vcc vdd 0 rx_cml2cmos

* Sixteen deserialisers with their data converters, and the divider.
* All sixteen see the same data and clocks, so one instance with m=16 is
* exactly sixteen in parallel: the clock nets see sixteen inputs, the supply
* sixteen currents and every output sixteen loads.
Xconvert_data data_p data_n D VBT vcc vdd 0 rx_cml2cmos m=16
Xdeser D CK2G CK05 Q0 Q1 Q2 Q3 vdd_deser 0 rx_deser4 m=16
Xdivider CK2G CK05 vdd_deser 0 rx_cmosdiv

* Wire loads
* CK2G and CK05 each run about 200 um across the sixteen deserialisers
Xwire_ck2g CK2G 0 cparasitic c=30f
Xwire_ck05 CK05 0 cparasitic c=30f
* CK05 also leaves the slice as CK500 to the logic's clock buffer
Xlogic_ck05 CK05 0 cparasitic c=20f
* Each data converter output runs about 80 um to its deserialiser, sixteen times
Xwire_d D 0 cparasitic c=192f
* Each output runs about 100 um to a logic flop (20 fF), sixteen times
Xwire_q0 Q0 0 cparasitic c=320f
Xwire_q1 Q1 0 cparasitic c=320f
Xwire_q2 Q2 0 cparasitic c=320f
Xwire_q3 Q3 0 cparasitic c=320f

.control
set num_threads=1
tran 20p 140n
let deser_supply = i(vdeser)*1000
meas tran deser_vdd_ma avg deser_supply from=10n to=140n
set wr_singlescale
set wr_vecnames
wrdata deser.txt v(clock_p) v(clock_n) v(data_p) v(data_n) v(ck05) v(q0) v(q1) v(q2) v(q3)

* Time points and CPU time
rusage all
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end

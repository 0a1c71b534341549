* sokami deser_capture: setup and hold of rx_deser4's capture flop at its D and CK2 pins

.include benches/env/supply.spice

* Supplies through the package and the on-die decoupling
Xsupply vcc vdd vcc_neigh vdd_neigh 0 bench_supply

* Unit tail bias: a diode-connected npn13G2 over the 800 ohm unit resistor,
* fed 250 uA from VCC through 6 kohm
Xbias_feed vcc VBT 0 rppd w=1e-6 l=22.8e-6 m=1 b=0
Xbias_diode VBT VBT bias_emitter 0 npn13G2 Nx=1
Xbias_emitter bias_emitter 0 0 rppd w=1e-6 l=2.82e-6 m=1 b=0

* 2 GHz clock at the upper CML level, 50 ohm and 50 ps edges. Its source
* falls at 0.75 ns for the edge under test, which reaches the CK2 pin about
* 350 ps later at typical.
Vclock_p clock_p_source 0 PULSE({vcc-0.3} {vcc} 0 50p 50p 200p 500p)
Vclock_n clock_n_source 0 PULSE({vcc} {vcc-0.3} 0 50p 50p 200p 500p)
Rclock_p clock_p_source clock_p 50
Rclock_n clock_n_source clock_n 50

* Data with one change at `first` and the change back at `second`, rising
* first when rising = 1. Same levels, impedance and edges as the clock.
.param first = 0.5n
.param second = 10n
.param rising = 1
Vdata_p data_p_source 0 PWL(0 {vcc-0.3*rising} {first} {vcc-0.3*rising} {first+50p} {vcc-0.3+0.3*rising}
+ {second} {vcc-0.3+0.3*rising} {second+50p} {vcc-0.3*rising})
Vdata_n data_n_source 0 PWL(0 {vcc-0.3+0.3*rising} {first} {vcc-0.3+0.3*rising} {first+50p} {vcc-0.3*rising}
+ {second} {vcc-0.3*rising} {second+50p} {vcc-0.3+0.3*rising})
Rdata_p data_p_source data_p 50
Rdata_n data_n_source data_n 50

* Converters as in the slice
Xconvert_clock clock_p clock_n CK2 VBT vcc vdd 0 rx_cml2cmos
Xconvert_data data_p data_n D VBT vcc vdd 0 rx_cml2cmos

* Deserialiser under test, the other fifteen on CK2 and the divider
Xdut D CK2 CK05 Q0 Q1 Q2 Q3 vdd 0 rx_deser4
Xothers 0 CK2 CK05 others_q0 others_q1 others_q2 others_q3 vdd 0 rx_deser4 m=15
Xdivider CK2 CK05 vdd 0 rx_cmosdiv

* Wire loads as in the deser bench
Xwire_ck2 CK2 0 cparasitic c=30f
Xwire_ck05 CK05 0 cparasitic c=50f
Xwire_d D 0 cparasitic c=12f
Xwire_q0 Q0 0 cparasitic c=20f
Xwire_q1 Q1 0 cparasitic c=20f
Xwire_q2 Q2 0 cparasitic c=20f
Xwire_q3 Q3 0 cparasitic c=20f

.control
set num_threads=1

* The flop passes when shift0, the inverse of the captured D, is on the
* captured side at 1.1 times the clock-to-shift0 delay and still 300 ps
* after the edge. Setup and hold are the least passing times at the pins,
* found by bisection of the data source's time against the clock edge.
let edge_source = 0.75e-9
let polarity = 1
let setup_worst = -1
let hold_worst = -1
let c2q_worst = 0
while polarity ge 0
  alterparam rising = $&polarity

  * clock to shift0 with data 250 ps early
  let first_time = edge_source - 250e-12
  alterparam first = $&first_time
  alterparam second = 10e-9
  reset
  tran 2p 1.7n
  meas tran vdd_level find v(vdd) at=0.3n
  let half = vdd_level/2
  meas tran t_clock when v(ck2)=$&half fall=1 from=0.85n
  meas tran t_q when v(xdut.shift0)=$&half cross=1 from=$&t_clock
  let c2q = t_q - t_clock
  let check_early = t_clock + 1.1*c2q
  let check_late = t_clock + 300e-12
  set text_c2q = "$&c2q"
  set text_early = "$&check_early"
  set text_late = "$&check_late"
  set text_half = "$&half"
  destroy
  setplot const
  let c2q = $text_c2q
  let check_early = $text_early
  let check_late = $text_late
  let half = $text_half
  if c2q gt c2q_worst
    let c2q_worst = c2q
  end

  * setup: data changes `offset` before the clock source edge
  let low = -150e-12
  let high = 250e-12
  let setup_pin = 1
  let iteration = 0
  while iteration lt 9
    let offset = (low + high)/2
    let first_time = edge_source - offset
    alterparam first = $&first_time
    alterparam second = 10e-9
    reset
    tran 2p 1.7n
    meas tran t_clock when v(ck2)=$&half fall=1 from=0.85n
    meas tran t_data when v(d)=$&half cross=1 from=0.3n
    meas tran q_early find v(xdut.shift0) at=$&check_early
    meas tran q_late find v(xdut.shift0) at=$&check_late
    let pin = t_clock - t_data
    let pass = 0
    if (polarity eq 1) and (q_early lt half) and (q_late lt half)
      let pass = 1
    end
    if (polarity eq 0) and (q_early gt half) and (q_late gt half)
      let pass = 1
    end
    set text_pass = "$&pass"
    set text_pin = "$&pin"
    destroy
    setplot const
    if $text_pass eq 1
      let high = offset
      let setup_pin = $text_pin
    else
      let low = offset
    end
    let iteration = iteration + 1
  end
  if setup_pin gt setup_worst
    let setup_worst = setup_pin
  end

  * hold: data set up 250 ps early, changing back `offset` after the edge
  let low = -150e-12
  let high = 250e-12
  let hold_pin = 1
  let iteration = 0
  while iteration lt 9
    let offset = (low + high)/2
    let first_time = edge_source - 250e-12
    let second_time = edge_source + offset
    alterparam first = $&first_time
    alterparam second = $&second_time
    reset
    tran 2p 1.7n
    meas tran t_clock when v(ck2)=$&half fall=1 from=0.85n
    meas tran t_data when v(d)=$&half cross=2 from=0.3n
    meas tran q_early find v(xdut.shift0) at=$&check_early
    meas tran q_late find v(xdut.shift0) at=$&check_late
    let pin = t_data - t_clock
    let pass = 0
    if (polarity eq 1) and (q_early lt half) and (q_late lt half)
      let pass = 1
    end
    if (polarity eq 0) and (q_early gt half) and (q_late gt half)
      let pass = 1
    end
    set text_pass = "$&pass"
    set text_pin = "$&pin"
    destroy
    setplot const
    if $text_pass eq 1
      let high = offset
      let hold_pin = $text_pin
    else
      let low = offset
    end
    let iteration = iteration + 1
  end
  if hold_pin gt hold_worst
    let hold_worst = hold_pin
  end

  let setup_ps = setup_pin*1e12
  let hold_ps = hold_pin*1e12
  let c2q_ps = c2q*1e12
  echo "note: data rising $&polarity: setup $&setup_ps ps, hold $&hold_ps ps, clock to shift0 $&c2q_ps ps"
  let polarity = polarity - 1
end

* results
let setup_ps = setup_worst*1e12
let hold_ps = hold_worst*1e12
let c2q_ps = c2q_worst*1e12
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "clock_to_shift0_ps = $&c2q_ps"

* CPU time
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end

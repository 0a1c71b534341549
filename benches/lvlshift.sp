* sokami lvlshift: code bits of every kind flipped both ways into their own stages

.include spice/rx_front.spice
.include benches/env/supply.spice

* Supplies through the package and the on-die decoupling
Xsupply VCC VDD VCC_NEIGH VDD_NEIGH 0 bench_supply

* Flipped bits from the register bank: 200 ohm, 30 ps edges, up at 1 ns and
* down at 9 ns. Each level is held for 8 ns, the latency of two CDR updates.
Vflip flip 0 pwl(0 0 1n 0 1.03n {vdd} 9n {vdd} 9.03n 0)
Rpi_line flip PI_LINE 200
Rdac_bit flip DAC_BIT 200
Rctle_bit flip CTLE2_2 200
Rcal flip CAL 200
Rtrim_sign flip FTRIM_4 200
Rdac_sign flip DAC_SIGN 200

* Front end with its own code shifters: CTLE1 at code 3, CTLE2 at code 3 or 7,
* CAL and the FTRIM sign flipped. The pads see only the termination and their
* 200 fF.
Vc10 CTLE1_0 0 {vdd}
Vc11 CTLE1_1 0 {vdd}
Vc12 CTLE1_2 0 0
Vc20 CTLE2_0 0 {vdd}
Vc21 CTLE2_1 0 {vdd}
Cpadp RXP 0 200f
Cpadn RXN 0 200f
Xfront RXP RXN SP SN CTLE1_0 CTLE1_1 CTLE1_2 CTLE2_0 CTLE2_1 CTLE2_2 CAL 0 0 0 0 FTRIM_4 BIAS_OK VBT VCC VDD 0 rx_front
Xwire_sp SP 0 cparasitic c=8f
Xwire_sn SN 0 cparasitic c=8f
Xwire_bias_ok BIAS_OK 0 cparasitic c=10f

* Clock buffers with their inputs at rest, for the interpolator inputs
Xbuffer_i VCC VCC CIP CIN VBT VCC 0 rx_clkbuf
Xbuffer_q VCC VCC CQP CQN VBT VCC 0 rx_clkbuf
Xw_cip CIP 0 cparasitic c=10f
Xw_cin CIN 0 cparasitic c=10f
Xw_cqp CQP 0 cparasitic c=10f
Xw_cqn CQN 0 cparasitic c=10f

* Sampler clock held high from 2 x 50 ohm at the sampler bench's levels, so
* that the latch holds a state: with a balanced clock the operating point does
* not converge
Vclock_p clock_p 0 {vcc-0.125}
Vclock_n clock_n 0 {vcc-0.375}
Rclock_p clock_p CKP 50
Rclock_n clock_n CKN 50

* Sampler D0 with its DAC at 7 on one side or 15 on the other: magnitude bits
* 0 to 2 high, bit 3 and the sign flipped. Bit 3 drives the largest pair of
* magnitude switches and the sign the 40 um switches under both sides.
Vdac_0 DAC_0 0 {vdd}
Vdac_1 DAC_1 0 {vdd}
Vdac_2 DAC_2 0 {vdd}
XlsS DAC_SIGN DS DSB VCC VDD 0 rx_lvlshift_strong
XlsM0 DAC_0 DM0 DM0B VCC VDD 0 rx_lvlshift
XlsM1 DAC_1 DM1 DM1B VCC VDD 0 rx_lvlshift
XlsM2 DAC_2 DM2 DM2B VCC VDD 0 rx_lvlshift
XlsM3 DAC_BIT DM3 DM3B VCC VDD 0 rx_lvlshift
XsD0 SP SN CKP CKN D0P D0N DS DSB DM0 DM0B DM1 DM1B DM2 DM2B DM3 DM3B VBT VCC 0 rx_sampler
Xw_d0p D0P 0 cparasitic c=10f
Xw_d0n D0N 0 cparasitic c=10f

* Data interpolator at code 0 or 1: cell 0 flipped, every other line tied
* to its level at code 0, and its output buffer as the next stage
XlsL0 PI_LINE L0 L0B VCC VDD 0 rx_lvlshift
Xpi CIP CIN CQP CQN PIP PIN L0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ L0B VCC VCC VCC VCC VCC VCC VCC VCC VCC VCC VCC VCC VCC VCC VCC VCC VCC VBT VCC 0 rx_pi
Xbuffer_d PIP PIN DCKP DCKN VBT VCC 0 rx_clkbuf
Xw_pip PIP 0 cparasitic c=3f
Xw_pin PIN 0 cparasitic c=3f
Xw_dckp DCKP 0 cparasitic c=15f
Xw_dckn DCKN 0 cparasitic c=15f

* Each line runs about 100 um from the register bank
Xw_pi_line PI_LINE 0 cparasitic c=12f
Xw_dac_bit DAC_BIT 0 cparasitic c=12f
Xw_ctle_bit CTLE2_2 0 cparasitic c=12f
Xw_cal CAL 0 cparasitic c=12f
Xw_trim_sign FTRIM_4 0 cparasitic c=12f
Xw_dac_sign DAC_SIGN 0 cparasitic c=12f

.tran 5p 17n

.control
set num_threads=1
run

* Delay from the 1.2 V line to the later of the two latch nodes crossing
* VCC/2, since the stage behind sees the flip only when both have turned.
* Every level is read again at the end of its hold, within 10 % of the rail.
meas tran supply avg v(vcc) from=1n to=17n > /dev/null
meas tran line_high max v(flip) > /dev/null
let half_vcc = supply / 2
let half_line = line_high / 2
meas tran input_rise when v(flip)=half_line rise=1 > /dev/null
meas tran input_fall when v(flip)=half_line fall=1 > /dev/null

set kinds = ( pi dac sign ctle cal trim )
set outputs = ( l0 dm3 ds xfront.k22 xfront.calh xfront.ft4 )
set complements = ( l0b dm3b dsb xfront.k22b xfront.calhb xfront.ft4b )
let rise_ns = 0
let fall_ns = 0
let levels_reached = 1
let k = 1
while k <= 6
  set kind = $kinds[$&k]
  set y = $outputs[$&k]
  set yb = $complements[$&k]
  let y_up = 0
  let yb_down = 0
  let y_down = 0
  let yb_up = 0
  meas tran y_up when v($y)=half_vcc rise=1 td=1n > /dev/null
  meas tran yb_down when v($yb)=half_vcc fall=1 td=1n > /dev/null
  meas tran y_down when v($y)=half_vcc fall=1 td=9n > /dev/null
  meas tran yb_up when v($yb)=half_vcc rise=1 td=9n > /dev/null

  * A node that never crosses within its hold reads as the whole hold
  let this_rise = y_up
  if yb_down > this_rise
    let this_rise = yb_down
  end
  let this_rise = 1e9 * (this_rise - input_rise)
  if y_up < input_rise
    let this_rise = 8
  end
  if yb_down < input_rise
    let this_rise = 8
  end
  let this_fall = y_down
  if yb_up > this_fall
    let this_fall = yb_up
  end
  let this_fall = 1e9 * (this_fall - input_fall)
  if y_down < input_fall
    let this_fall = 8
  end
  if yb_up < input_fall
    let this_fall = 8
  end
  let {$kind}_rise_ns = this_rise
  let {$kind}_fall_ns = this_fall
  print {$kind}_rise_ns {$kind}_fall_ns
  if this_rise > rise_ns
    let rise_ns = this_rise
  end
  if this_fall > fall_ns
    let fall_ns = this_fall
  end

  meas tran y_high find v($y) at=8.95n > /dev/null
  meas tran yb_low find v($yb) at=8.95n > /dev/null
  meas tran y_low find v($y) at=16.95n > /dev/null
  meas tran yb_high find v($yb) at=16.95n > /dev/null
  let reached = 1
  if y_high < 0.9 * supply
    let reached = 0
  end
  if yb_high < 0.9 * supply
    let reached = 0
  end
  if y_low > 0.1 * supply
    let reached = 0
  end
  if yb_low > 0.1 * supply
    let reached = 0
  end
  let {$kind}_reached = reached
  print {$kind}_reached
  if reached < 1
    let levels_reached = 0
  end
  let k = k + 1
end
print rise_ns fall_ns levels_reached

* CPU time
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end

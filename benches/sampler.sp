sokami rx_sampler: input-referred offset, calibration trim search and DAC range

.include benches/env/supply.spice

* Supplies through the package and the on-die decoupling
* No ripple: every decision restarts the transient at the same phase of it, so
* the ripple would add one fixed shift to every sample rather than a spread.
Xsupply VCC VDD VCC_NEIGH VDD_NEIGH 0 bench_supply ripple_vpp=0
Vss VSS 0 0

* tail bias: the rx_bias output unit at its typical 250 uA
* Rbias gives the current source a finite load; without it the operating point of the
* diode-connected unit sometimes left its thermal node undefined and the transient stopped.
Ibias VCC VBT 250u
Rbias VBT VSS 100k
XQB VBT VBT VBTE VSS npn13G2 Nx=1
XRB VBTE VSS VSS rppd w=1e-6 l=2.82e-6 m=1 b=0
Cbias VBT VSS 2p

* data from the CTLE2 output: 92 ohm per side, 20 fF of wire, common mode VCC-0.18 V
* the control section rewrites both sources for every decision
Vdp DPS 0 PWL(0 {vcc-0.18} 1n {vcc-0.18})
Vdn DNS 0 PWL(0 {vcc-0.18} 1n {vcc-0.18})
Rdp DPS DP 92
Rdn DNS DN 92
Cdp DP VSS 20f
Cdn DN VSS 20f

* 8 GHz clock, 500 mVppd, 20 ps edges, from 50 ohm; rising crossings at 62.5 ps + k x 125 ps
Vckp CKPS 0 PULSE({vcc-0.375} {vcc-0.125} 52.5p 20p 20p 42.5p 125p)
Vckn CKNS 0 PULSE({vcc-0.125} {vcc-0.375} 52.5p 20p 20p 42.5p 125p)
Rckp CKPS CKP 50
Rckn CKNS CKN 50

* offset code, 0 or VCC as from rx_lvlshift
Vs S 0 0
Vsb SB 0 {vcc}
Vm0 M0 0 0
Vm0b M0B 0 {vcc}
Vm1 M1 0 0
Vm1b M1B 0 {vcc}
Vm2 M2 0 0
Vm2b M2B 0 {vcc}
Vm3 M3 0 0
Vm3b M3B 0 {vcc}

Xdut DP DN CKP CKN QP QN S SB M0 M0B M1 M1B M2 M2B M3 M3B VBT VCC VSS rx_sampler

* load: a copy of the rx_demux12 input, two track pairs on each output
XQL1 LAN QP LAT VSS npn13G2 Nx=1
XQL2 LAP QN LAT VSS npn13G2 Nx=1
XQL3 LBN QP LBT VSS npn13G2 Nx=1
XQL4 LBP QN LBT VSS npn13G2 Nx=1
XRL1 VCC LAP VSS rppd w=1e-6 l=4.35e-6 m=1 b=0
XRL2 VCC LAN VSS rppd w=1e-6 l=4.35e-6 m=1 b=0
XRL3 VCC LBP VSS rppd w=1e-6 l=4.35e-6 m=1 b=0
XRL4 VCC LBN VSS rppd w=1e-6 l=4.35e-6 m=1 b=0
XQL5 LAT VBT LAE VSS npn13G2 Nx=1
XQL6 LBT VBT LBE VSS npn13G2 Nx=1
XRL5 LAE VSS VSS rppd w=1e-6 l=2.82e-6 m=1 b=0
XRL6 LBE VSS VSS rppd w=1e-6 l=2.82e-6 m=1 b=0
Cwp QP VSS 5f
Cwn QN VSS 5f

.control

* Every decision is one short transient. The input starts at zero difference, so the
* operating point leaves no self-heating imbalance, then a preset of -80 mV and a test
* level, a preset of +80 mV and a second test level. The two tests see the latch come
* from either state, which separates offset from hysteresis.
op
let vsupply = v(vcc)
set vsupply = "$&vsupply"
destroy all
setplot const
let vcc_dc = $vsupply
let vcm = vcc_dc - 0.18
let preset = 0.08
let step_nominal = 0.00208

* search phases: 1 offset at code 0, 2 trim search at zero input, 3 offset at the
* chosen code, 4 and 5 offset at codes +15 and -15
let phase = 1
let iteration = 0
let bad = 0
let code = 0
let low_l = -0.0481
let high_l = 0.0479
let low_h = -0.0481
let high_h = 0.0479
let window_low = low_l
let window_high = high_l
let code_low = -16
let code_high = 15
let offset_zero = 0
let hysteresis = 0
let offset_trim = 0
let offset_plus = 0
let offset_minus = 0
let chosen = 0

while phase < 6

  * probe levels
  if phase eq 2
    let code = floor((code_low + code_high)/2)
    let test_l = 0
    let test_h = 0
  else
    let test_l = (low_l + high_l)/2
    let test_h = (low_h + high_h)/2
  end

  * code sources
  let magnitude = abs(code)
  let bit3 = floor(magnitude/8)
  let bit2 = floor((magnitude - 8*bit3)/4)
  let bit1 = floor((magnitude - 8*bit3 - 4*bit2)/2)
  let bit0 = magnitude - 8*bit3 - 4*bit2 - 2*bit1
  let positive = code gt 0
  let level = positive*vcc_dc
  alter vs dc = level
  let level = (1 - positive)*vcc_dc
  alter vsb dc = level
  let level = bit0*vcc_dc
  alter vm0 dc = level
  let level = (1 - bit0)*vcc_dc
  alter vm0b dc = level
  let level = bit1*vcc_dc
  alter vm1 dc = level
  let level = (1 - bit1)*vcc_dc
  alter vm1b dc = level
  let level = bit2*vcc_dc
  alter vm2 dc = level
  let level = (1 - bit2)*vcc_dc
  alter vm2b dc = level
  let level = bit3*vcc_dc
  alter vm3 dc = level
  let level = (1 - bit3)*vcc_dc
  alter vm3b dc = level

  * input: presets before edges 1 and 3, test levels before edges 2 and 4; a level is
  * held until the slave has taken the decision, so no step reaches a master still
  * regenerating from a few millivolts
  let times = vector(10)*0
  let diff = vector(10)*0
  let times[1] = 20e-12
  let diff[1] = -preset
  let times[2] = 100e-12
  let diff[2] = -preset
  let times[3] = 110e-12
  let diff[3] = test_l
  let times[4] = 250e-12
  let diff[4] = test_l
  let times[5] = 260e-12
  let diff[5] = preset
  let times[6] = 375e-12
  let diff[6] = preset
  let times[7] = 385e-12
  let diff[7] = test_h
  let times[8] = 600e-12
  let diff[8] = test_h
  let times[9] = 601e-12
  let diff[9] = test_h
  let wave_p = vector(20)
  let wave_n = vector(20)
  let k = 0
  while k < 10
    let wave_p[2*k] = times[k]
    let wave_p[2*k+1] = vcm + diff[k]/2
    let wave_n[2*k] = times[k]
    let wave_n[2*k+1] = vcm - diff[k]/2
    let k = k + 1
  end
  alter @vdp[pwl] = wave_p
  alter @vdn[pwl] = wave_n

  * one decision pair
  tran 5p 545p
  let decision = v(qp) - v(qn)
  meas tran preset_l find decision at=162.5p
  meas tran result_l find decision at=287.5p
  meas tran preset_h find decision at=412.5p
  meas tran result_h find decision at=537.5p
  set text_pl = "$&preset_l"
  set text_rl = "$&result_l"
  set text_ph = "$&preset_h"
  set text_rh = "$&result_h"
  destroy
  setplot const
  let preset_l = $text_pl
  let result_l = $text_rl
  let preset_h = $text_ph
  let result_h = $text_rh

  * a preset of 80 mV that does not give a full decision is a broken run
  if (preset_l gt -0.15) or (preset_h lt 0.15)
    let bad = bad + 1
  end

  * trim search, as the calibration does it: lowest code that decides high at zero input.
  * A latch left balanced at zero input counts as high.
  if phase eq 2
    if (result_l gt -0.1) or (result_h gt -0.1)
      let code_high = code
    else
      let code_low = code
    end
    if code_high - code_low le 1
      let chosen = code_high
      let code = chosen
      let phase = 3
      let iteration = 0
      let low_l = -0.01201
      let high_l = 0.01199
      let low_h = low_l
      let high_h = high_l
      let window_low = low_l
      let window_high = high_l
    end
  else

    * threshold search after either state
    if result_l gt 0
      let high_l = test_l
    else
      let low_l = test_l
    end
    if result_h gt 0
      let high_h = test_h
    else
      let low_h = test_h
    end
    let iteration = iteration + 1
    let threshold_l = (low_l + high_l)/2
    let threshold_h = (low_h + high_h)/2
    let threshold = (threshold_l + threshold_h)/2

    * a threshold stuck at the edge of its window lies outside it
    let edge = (window_high - window_low)/100
    let stuck = 0
    if (threshold_l lt window_low + edge) or (threshold_h lt window_low + edge)
      let stuck = 1
    end
    if (threshold_l gt window_high - edge) or (threshold_h gt window_high - edge)
      let stuck = 1
    end

    if (phase eq 1) and (iteration eq 9)
      let bad = bad + stuck
      let offset_zero = threshold
      let hysteresis = threshold_l - threshold_h
      let phase = 2
    end
    if (phase eq 3) and (iteration eq 8)
      let bad = bad + stuck
      let offset_trim = threshold
      let phase = 4
      let iteration = 0
      let code = 15
      let low_l = offset_zero - 15*step_nominal - 0.008
      let high_l = offset_zero - 15*step_nominal + 0.008
      let low_h = low_l
      let high_h = high_l
      let window_low = low_l
      let window_high = high_l
    end
    if (phase eq 4) and (iteration eq 7)
      let bad = bad + stuck
      let offset_plus = threshold
      let phase = 5
      let iteration = 0
      let code = -15
      let low_l = offset_zero + 15*step_nominal - 0.008
      let high_l = offset_zero + 15*step_nominal + 0.008
      let low_h = low_l
      let high_h = high_l
      let window_low = low_l
      let window_high = high_l
    end
    if (phase eq 5) and (iteration eq 7)
      let bad = bad + stuck
      let offset_minus = threshold
      let phase = 6
    end
  end
end

* results
if bad gt 0
  echo "Error: $&bad presets without a full decision or thresholds outside their window"
end
let offset_untrimmed_mv = offset_zero*1000
let hysteresis_mv = hysteresis*1000
let offset_trimmed_mv = abs(offset_trim)*1000
let dac_step_mv = (offset_minus - offset_plus)/30*1000
let dac_range_pos_mv = (offset_zero - offset_plus)*1000
let dac_range_neg_mv = (offset_minus - offset_zero)*1000
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "trim_code = $&chosen"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "dac_step_mv = $&dac_step_mv"
echo "dac_range_pos_mv = $&dac_range_pos_mv"
echo "dac_range_neg_mv = $&dac_range_neg_mv"

* CPU time
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end

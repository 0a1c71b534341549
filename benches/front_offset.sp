* sokami front_offset: front-end offset at the sampler input under CAL, coarse trim searched

.include spice/rx_front.spice
.include build/channel/channel.spice
.include benches/env/supply.spice

Xsupply VCC VDD VCC_NEIGH VDD_NEIGH 0 bench_supply ripple_vpp=0

* Line driver held at a data level through the channel
* The driver is DC-coupled and floats on DRVMID, so a held level reaches the pads
* as a long run would, and no common-mode current flows into the termination.
* Each side is 0.4 V open-circuit from 50 ohm, 800 mVppd into 100 ohm.
Vdrvp drvp_open DRVMID 0.4
Vdrvn drvn_open DRVMID -0.4
Rdrvp drvp_open DRVP 50
Rdrvn drvn_open DRVN 50
Xchannel DRVP DRVN RXP RXN channel

* Code inputs at 1.2 V: CTLE1 at its middle code, CAL high
Vc10 CTLE1_0 0 0
Vc11 CTLE1_1 0 0
Vc12 CTLE1_2 0 {vdd}
Vc20 CTLE2_0 0 0
Vc21 CTLE2_1 0 0
Vc22 CTLE2_2 0 0
Vcal CAL 0 {vdd}
Vf0 FTRIM_0 0 0
Vf1 FTRIM_1 0 0
Vf2 FTRIM_2 0 0
Vf3 FTRIM_3 0 0
Vf4 FTRIM_4 0 0

Xfront RXP RXN SP SN CTLE1_0 CTLE1_1 CTLE1_2 CTLE2_0 CTLE2_1 CTLE2_2 CAL
+ FTRIM_0 FTRIM_1 FTRIM_2 FTRIM_3 FTRIM_4 BIAS_OK VBT VCC VDD 0 rx_front

* Four samplers with their DACs at zero
XlsDAC 0 DAC0 DAC0B VCC VDD 0 rx_lvlshift
XsD0 SP SN DCKP DCKN D0P D0N DAC0 DAC0B DAC0 DAC0B DAC0 DAC0B DAC0 DAC0B DAC0 DAC0B VBT VCC 0 rx_sampler
XsD180 SP SN DCKN DCKP D180P D180N DAC0 DAC0B DAC0 DAC0B DAC0 DAC0B DAC0 DAC0B DAC0 DAC0B VBT VCC 0 rx_sampler
XsE90 SP SN ECKP ECKN E90P E90N DAC0 DAC0B DAC0 DAC0B DAC0 DAC0B DAC0 DAC0B DAC0 DAC0B VBT VCC 0 rx_sampler
XsE270 SP SN ECKN ECKP E270P E270N DAC0 DAC0B DAC0 DAC0B DAC0 DAC0B DAC0 DAC0B DAC0 DAC0B VBT VCC 0 rx_sampler

* Clocks held at one phase from 50 ohm, so two samplers track and two hold
Vdckp dckp_source 0 {vcc-0.125}
Vdckn dckn_source 0 {vcc-0.375}
Veckp eckp_source 0 {vcc-0.125}
Veckn eckn_source 0 {vcc-0.375}
Rdckp dckp_source DCKP 50
Rdckn dckn_source DCKN 50
Reckp eckp_source ECKP 50
Reckn eckn_source ECKN 50

* SP and SN run about 60 um to the samplers, as in rx_core
Xwire_sp SP 0 cparasitic c=8f
Xwire_sn SN 0 cparasitic c=8f
Xwire_bias_ok BIAS_OK 0 cparasitic c=10f

.control
set num_threads=1

* Newton steps of more than 10 V are scaled back. Without this, gmin stepping
* of some mismatch samples ran into NaN in the HBTs' self-heating at some
* codes, and source stepping and the transient operating point failed after it.
* A gmin step that has not converged in 20 iterations is retried with a
* smaller step, which costs fewer iterations than the default of 50, and each
* step that converges lowers gmin by 100 instead of 10. A cold start of
* mismatch sample 1 on the extracted stages took 49 CPU s with the defaults,
* and 10.5 s with 40 iterations and a factor of 100.
option nodedamping itl2=20 gminfactor=100

* Every point is one operating point, started cold. A DC sweep would start
* each point from the one before, but ngspice starts a point cold without node
* damping wherever that fails, and on this front end it failed at many steps
* of the codes (design notes, One DC sweep for front_offset).

* The search takes the sign change of the offset at the sampler input over the
* signed code, as the calibration does with the samplers voting: the lowest
* code whose offset is not negative. CTLE2 code 0 takes a binary search whose
* first point is FTRIM 0; each later code walks from the code chosen before it,
* as the repeated calibration does.
let vdd_level = @vc12[dc]

let codes = vector(4)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 4
let codes[3] = 7
let residual = vector(4)
let chosen = vector(4)
let untrimmed = 0
let pads_high = 0
let offset = 0
let trim = 0
let points = 0
let failed = 0

let index = 0
while index lt 4

  * CTLE2 code
  let code2 = codes[index]
  let bit = code2 - 2*floor(code2/2)
  let level = bit*vdd_level
  alter vc20 dc = level
  let bit = floor(code2/2) - 2*floor(code2/4)
  let level = bit*vdd_level
  alter vc21 dc = level
  let bit = floor(code2/4)
  let level = bit*vdd_level
  alter vc22 dc = level

  * search state
  let binary = (index eq 0)
  let low = -16
  let high = 16
  let tested_high = 0
  let direction = 0
  if index gt 0
    let trim = chosen[index - 1]
  end
  let searching = 1
  while searching
    if binary
      if high - low gt 1
        let trim = floor((low + high)/2)
      else
        let trim = 15
      end
    end

    * FTRIM sources, sign and magnitude
    let magnitude = abs(trim)
    let bit3 = floor(magnitude/8)
    let bit2 = floor((magnitude - 8*bit3)/4)
    let bit1 = floor((magnitude - 8*bit3 - 4*bit2)/2)
    let bit0 = magnitude - 8*bit3 - 4*bit2 - 2*bit1
    let level = bit0*vdd_level
    alter vf0 dc = level
    let level = bit1*vdd_level
    alter vf1 dc = level
    let level = bit2*vdd_level
    alter vf2 dc = level
    let level = bit3*vdd_level
    alter vf3 dc = level
    let level = (trim lt 0)*vdd_level
    alter vf4 dc = level

    op
    let result = v(sp) - v(sn)
    let pads = v(rxp) - v(rxn)
    unset result_text
    unset pads_text
    set result_text = $&result
    set pads_text = $&pads
    destroy all
    setplot const
    let points = points + 1

    * a point with no solution ends the run
    if $?result_text
      let offset = $result_text
    else
      let failed = 1
      echo "error: no operating point at CTLE2 code $&code2 and FTRIM $&trim"
      break
    end
    if (index eq 0) and (trim eq 0)
      let untrimmed = offset
      let pads_high = $pads_text
    end

    if binary

      * a search with every point negative ends at +15, measured once more
      if high - low le 1
        let high = 15
        let tested_high = offset
        let searching = 0
      else
        if offset ge 0
          let high = trim
          let tested_high = offset
        else
          let low = trim
        end
        if (high - low le 1) and (high lt 16)
          let searching = 0
        end
      end

    else

      * walk down while the offset stays positive, up until it is
      if direction eq 0
        let direction = 1
        if offset ge 0
          let direction = -1
        end
      end
      if offset ge 0
        let high = trim
        let tested_high = offset
        if direction gt 0
          let searching = 0
        end
      else
        if direction lt 0
          let searching = 0
        end
      end
      if searching
        if (direction lt 0) and (trim le -15)
          let searching = 0
        end
        if (direction gt 0) and (trim ge 15)
          let high = 15
          let tested_high = offset
          let searching = 0
        end
      end
      if searching
        let trim = trim + direction
      end
    end
  end
  if failed
    break
  end
  let residual[index] = tested_high
  let chosen[index] = high

  let index = index + 1
end

* The line held at its other level under CAL, at CTLE2 code 0 and FTRIM 0. The
* pads show that the driver reaches them, and the sampler input that CAL keeps it out.
alter vc20 dc = 0
alter vc21 dc = 0
alter vc22 dc = 0
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = 0
alter vf3 dc = 0
alter vf4 dc = 0
alter vdrvp dc = -0.4
alter vdrvn dc = 0.4
if failed eq 0
  op
  let result = v(sp) - v(sn)
  let pads = v(rxp) - v(rxn)
  unset result_text
  unset pads_text
  set result_text = $&result
  set pads_text = $&pads
  destroy all
  setplot const
  let points = points + 1
  if $?result_text
    let offset_low = $result_text
    let pads_low = $pads_text
  else
    let failed = 1
    echo "error: no operating point with the line at its other level"
  end
end

* results
if failed eq 0
  let offset_code0_mv = residual[0]*1000
  let offset_code1_mv = residual[1]*1000
  let offset_code4_mv = residual[2]*1000
  let offset_code7_mv = residual[3]*1000
  let trim_code0 = chosen[0]
  let trim_code1 = chosen[1]
  let trim_code4 = chosen[2]
  let trim_code7 = chosen[3]
  let offset_max_mv = vecmax(abs(residual))*1000
  let offset_untrimmed_mv = untrimmed*1000
  let cal_leak_mv = abs(untrimmed - offset_low)*1000
  let line_level_mv = (pads_high - pads_low)*500
  echo "offset_code0_mv = $&offset_code0_mv"
  echo "offset_code1_mv = $&offset_code1_mv"
  echo "offset_code4_mv = $&offset_code4_mv"
  echo "offset_code7_mv = $&offset_code7_mv"
  echo "trim_code0 = $&trim_code0"
  echo "trim_code1 = $&trim_code1"
  echo "trim_code4 = $&trim_code4"
  echo "trim_code7 = $&trim_code7"
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
  echo "operating_points = $&points"
  echo "cal_leak_mv = $&cal_leak_mv"
  echo "line_level_mv = $&line_level_mv"
  echo "offset_max_mv = $&offset_max_mv"
end

* CPU time
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end

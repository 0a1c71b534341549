* sokami front_offset: front-end offset at the sampler input under CAL, coarse trim searched

.include spice/rx_front.spice
.include build/channel/channel.spice
.include benches/env/supply.spice

Xsupply VCC VDD VCC_NEIGH VDD_NEIGH 0 bench_supply ripple_vpp=0

* Line driver held at a data level through the channel
* The driver is DC-coupled and floats on DRVMID, so a held level reaches the pads
* as a long run would, and no common-mode current flows into the termination.
* Each side is 0.4 V open-circuit from 50 ohm, 800 mVppd into 100 ohm, with
* 15 ps edges when the search turns the level over.
Vdrvp drvp_open DRVMID pulse(0.4 0.4 0 15p 15p 1 2)
Vdrvn drvn_open DRVMID pulse(-0.4 -0.4 0 15p 15p 1 2)
Rdrvp drvp_open DRVP 50
Rdrvn drvn_open DRVN 50
Xchannel DRVP DRVN RXP RXN channel

* Line common mode precharged at power-up
* The floating line takes its common mode from VICM through the termination,
* which took over 400 ns to settle and moved SP - SN by 0.4 mV on the way. The
* switch ramps DRVMID to near the pads' settled level (2.24 V at typical) with
* the supplies and is open from 100 ns on, so the search sees the floating line.
* A step to that level at power-up stopped sample 3 in its first 15 ps.
Sprecharge DRVMID line_common precharge 0 precharge_switch
Vline_common line_common 0 pwl(0 0 20n {vcc - 0.25})
Vprecharge precharge 0 pwl(0 1 100n 1 100.1n 0)
.model precharge_switch sw vt=0.5 vh=0.1 ron=10 roff=1e15

* Code inputs at 1.2 V: CTLE1 at its middle code, CAL high
Vc10 CTLE1_0 0 0
Vc11 CTLE1_1 0 0
Vc12 CTLE1_2 0 {vdd}
Vcal CAL 0 {vdd}

* Searched bits from the register bank: 200 ohm and 30 ps edges, as in lvlshift
Vc20 c20_source 0 pulse(0 0 0 30p 30p 1 2)
Vc21 c21_source 0 pulse(0 0 0 30p 30p 1 2)
Vc22 c22_source 0 pulse(0 0 0 30p 30p 1 2)
Vf0 f0_source 0 pulse(0 0 0 30p 30p 1 2)
Vf1 f1_source 0 pulse(0 0 0 30p 30p 1 2)
Vf2 f2_source 0 pulse(0 0 0 30p 30p 1 2)
Vf3 f3_source 0 pulse(0 0 0 30p 30p 1 2)
Vf4 f4_source 0 pulse(0 0 0 30p 30p 1 2)
Rc20 c20_source CTLE2_0 200
Rc21 c21_source CTLE2_1 200
Rc22 c22_source CTLE2_2 200
Rf0 f0_source FTRIM_0 200
Rf1 f1_source FTRIM_1 200
Rf2 f2_source FTRIM_2 200
Rf3 f3_source FTRIM_3 200
Rf4 f4_source FTRIM_4 200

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

* Backward Euler. Under Gear's second order the floating line's common mode
* rang at the large steps of the settled windows and moved SP - SN by up to
* 0.4 mV; Euler damps it. ngspice names a sampler's idle DAC legs, which float
* between off switches, when a sample stops with a NaN. 1 nS from every node
* to ground (rshunt, as in the lane) and a junction gmin of 0.1 nS let samples
* 1 to 5, 7 and 8 through, and move SP - SN by 47 uV; sample 6 still stops
* (design notes, front_offset as one transient).
option maxord=1 rshunt=1e9 gmin=1e-10

* The search runs as one transient from power-up, as the calibration does on
* the chip: each point sets the trim and code bits through their shifters and
* reads SP - SN at the end of a window. A cold operating point of this front
* end needed gmin stepping at every point and lost samples, and one started from
* node sets of a solved point still did (design notes, front_offset as one
* transient).
let vdd_level = @vc12[dc]
let settle = 200e-9
let window = 20e-9
let edge_delay = 100e-12
let windows_max = 30
let step_max = 5e-9

* window ends
let stop_index = 0
while stop_index le windows_max
  let stop_time = settle + stop_index*window
  stop when time = $&stop_time
  let stop_index = stop_index + 1
end
let end_time = settle + (windows_max + 1)*window
let next_stop = settle

* bit levels now on the sources
let level_c20 = 0
let level_c21 = 0
let level_c22 = 0
let level_f0 = 0
let level_f1 = 0
let level_f2 = 0
let level_f3 = 0
let level_f4 = 0

* power-up and the first settling, with every searched bit low
tran 10p $&end_time 0 $&step_max uic
let now = time[length(time) - 1]
let failed = 0
if abs(now - next_stop) gt 1e-12
  let failed = 1
  echo "error: the transient stopped at $&now before its first window ended"
end

* The search takes the sign change of the offset at the sampler input over the
* signed code, as the calibration does with the samplers voting: the lowest
* code whose offset is not negative. CTLE2 code 0 takes a binary search whose
* first point is FTRIM 0; each later code walks from the code chosen before it,
* as the repeated calibration does.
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

let index = 0
while index lt 4
  if failed
    break
  end

  * CTLE2 code
  let code2 = codes[index]
  let bit20 = code2 - 2*floor(code2/2)
  let bit21 = floor(code2/2) - 2*floor(code2/4)
  let bit22 = floor(code2/4)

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

    * FTRIM, sign and magnitude
    let magnitude = abs(trim)
    let bit3 = floor(magnitude/8)
    let bit2 = floor((magnitude - 8*bit3)/4)
    let bit1 = floor((magnitude - 8*bit3 - 4*bit2)/2)
    let bit0 = magnitude - 8*bit3 - 4*bit2 - 2*bit1
    let bit4 = (trim lt 0)

    * new levels from the next edge on
    let edge_time = now + edge_delay
    let level = bit20*vdd_level
    alter @vc20[pulse] = [ $&level_c20 $&level $&edge_time 30e-12 30e-12 1 2 ]
    let level_c20 = level
    let level = bit21*vdd_level
    alter @vc21[pulse] = [ $&level_c21 $&level $&edge_time 30e-12 30e-12 1 2 ]
    let level_c21 = level
    let level = bit22*vdd_level
    alter @vc22[pulse] = [ $&level_c22 $&level $&edge_time 30e-12 30e-12 1 2 ]
    let level_c22 = level
    let level = bit0*vdd_level
    alter @vf0[pulse] = [ $&level_f0 $&level $&edge_time 30e-12 30e-12 1 2 ]
    let level_f0 = level
    let level = bit1*vdd_level
    alter @vf1[pulse] = [ $&level_f1 $&level $&edge_time 30e-12 30e-12 1 2 ]
    let level_f1 = level
    let level = bit2*vdd_level
    alter @vf2[pulse] = [ $&level_f2 $&level $&edge_time 30e-12 30e-12 1 2 ]
    let level_f2 = level
    let level = bit3*vdd_level
    alter @vf3[pulse] = [ $&level_f3 $&level $&edge_time 30e-12 30e-12 1 2 ]
    let level_f3 = level
    let level = bit4*vdd_level
    alter @vf4[pulse] = [ $&level_f4 $&level $&edge_time 30e-12 30e-12 1 2 ]
    let level_f4 = level

    * one window, read at its end
    let next_stop = next_stop + window
    if next_stop gt end_time - window
      let failed = 1
      echo "error: the search needs more than its windows at CTLE2 code $&code2"
      break
    end
    resume
    let now = time[length(time) - 1]
    if abs(now - next_stop) gt 1e-12
      let failed = 1
      echo "error: the transient stopped at $&now at CTLE2 code $&code2 and FTRIM $&trim"
      break
    end
    let offset = v(sp)[length(time) - 1] - v(sn)[length(time) - 1]
    let points = points + 1
    if (index eq 0) and (trim eq 0)
      let untrimmed = offset
      let pads_high = v(rxp)[length(time) - 1] - v(rxn)[length(time) - 1]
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
  let residual[index] = tested_high
  let chosen[index] = high

  let index = index + 1
end

* The line turned over under CAL, at CTLE2 code 0 and FTRIM 0. The pads show
* that the driver reaches them, and the sampler input that CAL keeps it out.
if failed eq 0
  let edge_time = now + edge_delay
  alter @vc20[pulse] = [ $&level_c20 0 $&edge_time 30e-12 30e-12 1 2 ]
  alter @vc21[pulse] = [ $&level_c21 0 $&edge_time 30e-12 30e-12 1 2 ]
  alter @vc22[pulse] = [ $&level_c22 0 $&edge_time 30e-12 30e-12 1 2 ]
  alter @vf0[pulse] = [ $&level_f0 0 $&edge_time 30e-12 30e-12 1 2 ]
  alter @vf1[pulse] = [ $&level_f1 0 $&edge_time 30e-12 30e-12 1 2 ]
  alter @vf2[pulse] = [ $&level_f2 0 $&edge_time 30e-12 30e-12 1 2 ]
  alter @vf3[pulse] = [ $&level_f3 0 $&edge_time 30e-12 30e-12 1 2 ]
  alter @vf4[pulse] = [ $&level_f4 0 $&edge_time 30e-12 30e-12 1 2 ]
  alter @vdrvp[pulse] = [ 0.4 -0.4 $&edge_time 15e-12 15e-12 1 2 ]
  alter @vdrvn[pulse] = [ -0.4 0.4 $&edge_time 15e-12 15e-12 1 2 ]
  let next_stop = next_stop + window
  resume
  let now = time[length(time) - 1]
  if abs(now - next_stop) gt 1e-12
    let failed = 1
    echo "error: the transient stopped at $&now with the line at its other level"
  else
    let offset_low = v(sp)[length(time) - 1] - v(sn)[length(time) - 1]
    let pads_low = v(rxp)[length(time) - 1] - v(rxn)[length(time) - 1]
    let points = points + 1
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
  let time_points = length(time)
  echo "offset_code0_mv = $&offset_code0_mv"
  echo "offset_code1_mv = $&offset_code1_mv"
  echo "offset_code4_mv = $&offset_code4_mv"
  echo "offset_code7_mv = $&offset_code7_mv"
  echo "trim_code0 = $&trim_code0"
  echo "trim_code1 = $&trim_code1"
  echo "trim_code4 = $&trim_code4"
  echo "trim_code7 = $&trim_code7"
  echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
  echo "search_points = $&points"
  echo "time_points = $&time_points"
  echo "cal_leak_mv = $&cal_leak_mv"
  echo "line_level_mv = $&line_level_mv"
  echo "offset_max_mv = $&offset_max_mv"
end

* CPU time
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end

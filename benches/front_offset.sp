* sokami front_offset: front-end offset at the sampler input under CAL, coarse trim searched in one DC sweep

.include spice/rx_front.spice
.include build/channel/channel.spice
.include benches/env/supply.spice

Xsupply VCC VDD VCC_NEIGH VDD_NEIGH 0 bench_supply ripple_vpp=0

* Search point
* One swept source carries the whole search, so every point starts from the
* solution of the point before; an op would start cold (see the design notes).
* Its value is the point's number, decoded below into the CTLE2 code, the
* FTRIM magnitude and sign, and the line level.
Vpoint POINT 0 0
Bindex INDEX 0 V = floor(V(POINT) + 0.5)

* Point 0 holds the line at its other level at CTLE2 code 0 and FTRIM 0, and
* every later point the data level. Code 0 walks FTRIM 0 to +15 and then -1 to
* -15, code 1 walks up from -15, code 4 down from +15 and code 7 up from -15.
* The sign flips only at magnitude 0, and CTLE2 changes one bit at a time
* through code 5, because a sign or CTLE2 bit flips the buffered shifter's
* latch and its taper, where Newton from the point before failed when more
* changed with it. The points at -0 and code 5 are not measured.
Bcode2 CODE2 0 V = pwl(V(INDEX), 0,0, 33,0, 34,1, 65,1, 66,5, 67,4, 98,4, 99,5, 100,7, 131,7)
Bmagnitude MAGNITUDE 0 V = pwl(V(INDEX), 0,0, 1,0, 2,1, 16,15, 17,0, 18,0, 19,1, 33,15, 34,15, 48,1,
+ 49,0, 50,0, 51,1, 65,15, 66,15, 67,15, 81,1, 82,0, 83,0, 84,1, 98,15, 99,15, 100,15, 114,1,
+ 115,0, 116,0, 117,1, 131,15)
Bsign SIGN 0 V = pwl(V(INDEX), 0,0, 17,0, 18,1, 49,1, 50,0, 82,0, 83,1, 115,1, 116,0, 131,0)
Bline LINE 0 V = V(INDEX) < 0.5 ? -1 : 1

* Code inputs at 1.2 V: CTLE1 at its middle code, CAL high
Vc10 CTLE1_0 0 0
Vc11 CTLE1_1 0 0
Vc12 CTLE1_2 0 {vdd}
Vcal CAL 0 {vdd}
Bc20 CTLE2_0 0 V = {vdd}*(V(CODE2) - 2*floor(V(CODE2)/2 + 0.25))
Bc21 CTLE2_1 0 V = {vdd}*(floor(V(CODE2)/2 + 0.25) - 2*floor(V(CODE2)/4 + 0.125))
Bc22 CTLE2_2 0 V = {vdd}*floor(V(CODE2)/4 + 0.125)
Bf0 FTRIM_0 0 V = {vdd}*(V(MAGNITUDE) - 2*floor(V(MAGNITUDE)/2 + 0.25))
Bf1 FTRIM_1 0 V = {vdd}*(floor(V(MAGNITUDE)/2 + 0.25) - 2*floor(V(MAGNITUDE)/4 + 0.125))
Bf2 FTRIM_2 0 V = {vdd}*(floor(V(MAGNITUDE)/4 + 0.125) - 2*floor(V(MAGNITUDE)/8 + 0.0625))
Bf3 FTRIM_3 0 V = {vdd}*floor(V(MAGNITUDE)/8 + 0.0625)
Bf4 FTRIM_4 0 V = {vdd}*V(SIGN)

* Line driver held at a data level through the channel
* The driver is DC-coupled and floats on DRVMID, so a held level reaches the pads
* as a long run would, and no common-mode current flows into the termination.
* Each side is 0.4 V open-circuit from 50 ohm, 800 mVppd into 100 ohm.
Bdrvp drvp_open DRVMID V = 0.4*V(LINE)
Bdrvn drvn_open DRVMID V = -0.4*V(LINE)
Rdrvp drvp_open DRVP 50
Rdrvn drvn_open DRVN 50
Xchannel DRVP DRVN RXP RXN channel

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

* A point takes up to 200 Newton iterations from the point before, and then
* ngspice falls back to a cold start with gmin stepping. A gmin factor of 100
* halved that start on the mismatch samples (23 against 49 CPU s for sample
* 1's first point). The 1 nS from every node to ground gives the nodes behind
* open switches a value, as in the lane.
option itl2=200 gminfactor=100 rshunt=1e9

let points_planned = 132
dc vpoint 0 131 1

* A sweep that stopped early has no figures
let offset = v(sp) - v(sn)
let pads = v(rxp) - v(rxn)
let code = v(code2)
let magnitude = v(magnitude)
let sign = v(sign)
let points = length(offset)
echo "operating_points = $&points"
if points ne points_planned
  echo "error: the sweep stopped after $&points of $&points_planned points"
else

  * Lowest FTRIM whose offset is not negative at each CTLE2 code, as the
  * calibration's search finds it; +15 where every offset is negative
  let codes = vector(4)
  let codes[0] = 0
  let codes[1] = 1
  let codes[2] = 4
  let codes[3] = 7
  let chosen = vector(4)*0 + 16
  let residual = vector(4)*0
  let at_top = vector(4)*0
  let visited = vector(4)*0
  let index = 1
  while index lt points
    let trim = magnitude[index]*(1 - 2*sign[index])
    let minus_zero = (magnitude[index] lt 0.5) and (sign[index] gt 0.5)
    let slot = 0
    while slot lt 4
      if (abs(code[index] - codes[slot]) lt 0.5) and (minus_zero eq 0)
        let visited[slot] = visited[slot] + 1
        if trim gt 14.5
          let at_top[slot] = offset[index]
        end
        if (offset[index] ge 0) and (trim lt chosen[slot] - 0.5)
          let chosen[slot] = trim
          let residual[slot] = offset[index]
        end
      end
      let slot = slot + 1
    end
    let index = index + 1
  end
  let slot = 0
  while slot lt 4
    if chosen[slot] gt 15.5
      let chosen[slot] = 15
      let residual[slot] = at_top[slot]
    end
    let slot = slot + 1
  end

  * Code 0 meets FTRIM 0 twice, every other code once at each of its 31 trims
  if (visited[0] ne 32) or (visited[1] ne 31) or (visited[2] ne 31) or (visited[3] ne 31)
    echo "error: the sweep did not visit every trim at every code"
  else
    let offset_code0_mv = residual[0]*1000
    let offset_code1_mv = residual[1]*1000
    let offset_code4_mv = residual[2]*1000
    let offset_code7_mv = residual[3]*1000
    let trim_code0 = chosen[0]
    let trim_code1 = chosen[1]
    let trim_code4 = chosen[2]
    let trim_code7 = chosen[3]
    let offset_max_mv = vecmax(abs(residual))*1000

    * Point 1 is code 0 at FTRIM 0 with the line at its data level, point 0
    * the same with the line at its other level. The pads show that the
    * driver reaches them, and the sampler input that CAL keeps it out.
    let offset_untrimmed_mv = offset[1]*1000
    let cal_leak_mv = abs(offset[1] - offset[0])*1000
    let line_level_mv = (pads[1] - pads[0])*500
    echo "offset_code0_mv = $&offset_code0_mv"
    echo "offset_code1_mv = $&offset_code1_mv"
    echo "offset_code4_mv = $&offset_code4_mv"
    echo "offset_code7_mv = $&offset_code7_mv"
    echo "trim_code0 = $&trim_code0"
    echo "trim_code1 = $&trim_code1"
    echo "trim_code4 = $&trim_code4"
    echo "trim_code7 = $&trim_code7"
    echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
    echo "cal_leak_mv = $&cal_leak_mv"
    echo "line_level_mv = $&line_level_mv"
    echo "offset_max_mv = $&offset_max_mv"
  end
end
.endc

.end

* sokami front_step: a run of seven, then a single bit, through the channel and the front end

.include spice/rx_front.spice
.include build/channel/channel.spice
.include build/channel/channel_3db.spice
.include benches/env/supply.spice
.include benches/env/samplers.spice

.param ctle1=7 ctle2=7

* Channel in use
* The top code goes through the 14 dB channel and the lowest code through the
* 3 dB channel of the same model. Through 14 dB the lowest code loses the lone
* bit to ISI alone, because the pulse's first post-cursor is near half its
* main cursor, and that tests no compression.
.param long_channel=1

* The pattern starts 4.7 ns in, so that its two long runs reach the pads
* astride the second crest of the die ripple, where the package resonance has
* built it up to its full height
.param start=4.7n

* KLU runs this deck about 1.5 times faster than Sparse
.option klu

* Supplies through the package, 50 mVpp at 200 MHz on VCC at the board
Xsupply VCC VDD VCC_NEIGHBOUR VDD_NEIGHBOUR 0 bench_supply

* Line driver
* 800 mVppd into 100 ohm with 15 ps edges: 8 zeros, seven ones, a single zero,
* seven ones, seven zeros, a single one, then zeros. The line rests at its
* midpoint until the pattern starts, so the coupling capacitors charge to the
* balanced level.
Vdrvp drvp 0 dc 0 pwl(0p 0 15p -0.4 492.5p -0.4 507.5p 0.4 930p 0.4 945p -0.4 992.5p -0.4
+ 1007.5p 0.4 1430p 0.4 1445p -0.4 1867.5p -0.4 1882.5p 0.4 1930p 0.4 1945p -0.4) td={start}
Vdrvn drvn 0 dc 0 pwl(0p 0 15p 0.4 492.5p 0.4 507.5p -0.4 930p -0.4 945p 0.4 992.5p 0.4
+ 1007.5p -0.4 1430p -0.4 1445p 0.4 1867.5p 0.4 1882.5p -0.4 1930p -0.4 1945p 0.4) td={start}
Rdrvp drvp drvp_r 50
Rdrvn drvn drvn_r 50

* Module coupling and channel
* The channel carries the pad and ESD capacitance at both ends
Cdrvp drvp_r CHP 100n
Cdrvn drvn_r CHN 100n
.if (long_channel == 1)
Xchannel_14db CHP CHN RXP RXN channel
.else
Xchannel_3db CHP CHN RXP RXN channel_3db
.endif

* Code bits at 1.2 V
Vc10 CTLE1_0 0 {vdd*(ctle1-2*floor(ctle1/2))}
Vc11 CTLE1_1 0 {vdd*(floor(ctle1/2)-2*floor(ctle1/4))}
Vc12 CTLE1_2 0 {vdd*floor(ctle1/4)}
Vc20 CTLE2_0 0 {vdd*(ctle2-2*floor(ctle2/2))}
Vc21 CTLE2_1 0 {vdd*(floor(ctle2/2)-2*floor(ctle2/4))}
Vc22 CTLE2_2 0 {vdd*floor(ctle2/4)}
Vcal CAL 0 0

Xfront RXP RXN SP SN CTLE1_0 CTLE1_1 CTLE1_2 CTLE2_0 CTLE2_1 CTLE2_2 CAL
+ 0 0 0 0 0 BIAS_OK VBT VCC VDD 0 rx_front

* Sampler clocks
* 8 GHz, 500 mVppd about VCC - 0.25 V from 2 x 50 ohm with 20 ps edges, as
* rx_clkbuf drives them. The data clock rises clock_delay after the centre of
* every even bit at the driver, near where a locked loop puts it for each
* code and channel, and the edge clock a quarter period later.
* Both clocks rest at their midpoint until clock_start, about when the
* pattern reaches the pads. Before that the samplers only load SP and SN.
.param clock_delay=830p
.param clock_start=5.3n
.param clock_origin={start+clock_delay-31.25p}
.param data_clock={clock_origin+125p*ceil((clock_start-clock_origin)/125p)}
Vdckp dckp_source VCC pwl(0 -0.25 10p -0.375 52.5p -0.375 72.5p -0.125 115p -0.125 135p -0.375) td={data_clock} r=10p
Vdckn dckn_source VCC pwl(0 -0.25 10p -0.125 52.5p -0.125 72.5p -0.375 115p -0.375 135p -0.125) td={data_clock} r=10p
Rdckp dckp_source DCKP 50
Rdckn dckn_source DCKN 50
Veckp eckp_source VCC pwl(0 -0.25 10p -0.375 52.5p -0.375 72.5p -0.125 115p -0.125 135p -0.375) td={data_clock+31.25p} r=10p
Veckn eckn_source VCC pwl(0 -0.25 10p -0.125 52.5p -0.125 72.5p -0.375 115p -0.375 135p -0.125) td={data_clock+31.25p} r=10p
Reckp eckp_source ECKP 50
Reckn eckn_source ECKN 50

* Time-step pacer
* A 35 GHz sine on a dummy 1 pF holds the step near 1.5 ps from clock_start
* on, where the pattern needs it, and leaves the settle ahead of it to the
* 20 ps limit. It touches no other node.
Vpace pace_source 0 dc 0 sin(0 1 35g {clock_start} 0 0)
Rpace pace_source pace 1
Cpace pace 0 1p

* Samplers
Xsamplers SP SN DCKP DCKN ECKP ECKN VBT VCC 0 bench_samplers

* SP and SN run about 60 um to the samplers, as in rx_core
Xwire_sp SP 0 cparasitic c=8f
Xwire_sn SN 0 cparasitic c=8f
Xwire_bias_ok BIAS_OK 0 cparasitic c=10f

.control
set num_threads=1
set filetype=binary

* Top code through 14 dB, then the lowest code through 3 dB
* The eye centre lies 822 to 841 ps behind the driver at the top code and
* 844 to 864 ps at the lowest, from fast to slow. The clocks sit at the
* typical ones.
* The deck loads at the top code through 14 dB, so only code 0 reloads it,
* which the channel's .if needs
foreach code 7 0
  if $code = 0
    alterparam ctle1=0
    alterparam ctle2=0
    alterparam long_channel=0
    alterparam clock_delay=853p
    reset
  end

  * Pattern
  * The pacer sets the step through the pattern. A fixed limit of 3 ps read
  * the lone bit 1.2 mV low at cold, 5 ps 1.8 mV low, and at 10 ps rx_bias's
  * core stopped on too small a step half a picosecond ahead of a clock
  * corner. Every node is written for the V_CE scan that follows the run.
  tran 3p 7650p 0 20p
  if $code = 7
    write front_step_code7.raw
  else
    write front_step_code0.raw
  end
  let drive = v(drvp)-v(drvn)
  let pad = v(RXP)-v(RXN)
  let s1 = v(xfront.S1P)-v(xfront.S1N)
  let s2 = v(xfront.S2P)-v(xfront.S2N)
  let s3 = v(SP)-v(SN)

  * Edges at the driver
  * The driver rests at zero before the pattern, so the search starts in its
  * first run of zeros
  meas tran pattern_start when drive=-0.2 fall=1
  let window = pattern_start+125e-12
  meas tran drive_rise1 when drive=0 rise=1 from=$&window
  meas tran drive_fall1 when drive=0 fall=1 from=$&window
  meas tran drive_rise2 when drive=0 rise=2 from=$&window
  meas tran drive_fall2 when drive=0 fall=2 from=$&window
  meas tran drive_rise3 when drive=0 rise=3 from=$&window
  meas tran drive_fall3 when drive=0 fall=3 from=$&window

  * First run at each node
  * The pads rest at zero until the pattern arrives, so the first rise is
  * searched from two bits before the run reaches them, when every node sits
  * well inside its run of zeros
  meas tran pad_arrival when pad=-0.1 fall=1 from=$&window
  let window = drive_rise1+pad_arrival-pattern_start-125e-12
  meas tran pad_rise1 when pad=0 rise=1 from=$&window
  meas tran s1_rise1 when s1=0 rise=1 from=$&window
  meas tran s2_rise1 when s2=0 rise=1 from=$&window
  meas tran s3_rise1 when s3=0 rise=1 from=$&window

  * Edges out of the long runs at the pads and inner stages
  * Each is searched from one bit ahead of where the first run's delay puts it
  let window = drive_fall2+pad_rise1-drive_rise1-62.5e-12
  meas tran pad_fall2 when pad=0 fall=1 from=$&window
  let window = drive_fall2+s1_rise1-drive_rise1-62.5e-12
  meas tran s1_fall2 when s1=0 fall=1 from=$&window
  let window = drive_fall2+s2_rise1-drive_rise1-62.5e-12
  meas tran s2_fall2 when s2=0 fall=1 from=$&window

  * Every edge at SP
  let first = s3_rise1-drive_rise1
  let window = drive_fall1+first-62.5e-12
  meas tran s3_fall1 when s3=0 fall=1 from=$&window
  let window = drive_rise2+first-62.5e-12
  meas tran s3_rise2 when s3=0 rise=1 from=$&window
  let window = drive_fall2+first-62.5e-12
  meas tran s3_fall2 when s3=0 fall=1 from=$&window
  let window = drive_rise3+first-62.5e-12
  meas tran s3_rise3 when s3=0 rise=1 from=$&window
  let window = drive_fall3+first-62.5e-12
  meas tran s3_fall3 when s3=0 fall=1 from=$&window

  * Eye centre
  * A locked bang-bang loop holds the edge samplers on the crossings and the
  * data samplers half a UI later, so the decision instant of each bit is its
  * start at the driver plus the mean crossing delay to SP plus half a UI
  let delays = vector(6)
  let delays[0] = s3_rise1-drive_rise1
  let delays[1] = s3_fall1-drive_fall1
  let delays[2] = s3_rise2-drive_rise2
  let delays[3] = s3_fall2-drive_fall2
  let delays[4] = s3_rise3-drive_rise3
  let delays[5] = s3_fall3-drive_fall3
  let delay = mean(delays)

  * A lone bit that never crosses lets its search run on to a later edge of
  * the same sense, a run or more away, and no figure is printed
  let slip = vecmax(abs(delays-delay))
  if slip > 31.25e-12
    echo "error: an edge at SP is lost or misplaced, crossing delays $&delays"
  end
  let t_zero = drive_fall1+31.25e-12+delay
  let t_one = drive_rise3+31.25e-12+delay
  let window = t_one-62.5e-12
  meas tran clock_edge when v(DCKP)=v(DCKN) rise=1 from=$&window
  let early = 1e12*(t_one-clock_edge)
  echo "note: the data clock crosses $&early ps before the eye centre"

  * Long-run levels
  * Each node is read a bit and a half ahead of its own crossing out of the
  * run, because through 14 dB the pads' edge has already begun half a bit
  * ahead of it. The crossing is placed by the node's delay out of the two
  * runs whose edges cross at every node.
  let pad_delay = (pad_rise1-drive_rise1+pad_fall2-drive_fall2)/2
  let s1_delay = (s1_rise1-drive_rise1+s1_fall2-drive_fall2)/2
  let s2_delay = (s2_rise1-drive_rise1+s2_fall2-drive_fall2)/2
  let s3_delay = (s3_rise1-drive_rise1+s3_fall2-drive_fall2)/2
  let t_ones = drive_fall1-93.75e-12+pad_delay
  let t_zeros = drive_rise3-93.75e-12+pad_delay
  meas tran pad_ones find pad at=$&t_ones
  meas tran pad_zeros find pad at=$&t_zeros
  let t_ones = drive_fall1-93.75e-12+s1_delay
  let t_zeros = drive_rise3-93.75e-12+s1_delay
  meas tran s1_ones find s1 at=$&t_ones
  meas tran s1_zeros find s1 at=$&t_zeros
  let t_ones = drive_fall1-93.75e-12+s2_delay
  let t_zeros = drive_rise3-93.75e-12+s2_delay
  meas tran s2_ones find s2 at=$&t_ones
  meas tran s2_zeros find s2 at=$&t_zeros
  let t_ones = drive_fall1-93.75e-12+s3_delay
  let t_zeros = drive_rise3-93.75e-12+s3_delay
  meas tran s3_ones find s3 at=$&t_ones
  meas tran s3_zeros find s3 at=$&t_zeros
  let run_input = (s1_ones-s1_zeros)/(pad_ones-pad_zeros)
  let run_ctle1 = (s2_ones-s2_zeros)/(s1_ones-s1_zeros)
  let run_ctle2 = (s3_ones-s3_zeros)/(s2_ones-s2_zeros)

  * Isolated bits at the decision instant
  meas tran isolated_zero find s3 at=$&t_zero
  meas tran isolated_one find s3 at=$&t_one
  let worst = -isolated_zero
  if isolated_one < worst
    let worst = isolated_one
  end

  if slip > 31.25e-12
    echo "note: no figures for code $code"
  else
    if $code = 7
      let isolated_bit_mv = 1000*worst
      let long_run_mv = 500*(s3_ones-s3_zeros)
      let input_run_gain = run_input
      let ctle1_run_gain = run_ctle1
      let ctle2_run_gain = run_ctle2
      let channel_delay_ps = 1e12*pad_delay
      let front_delay_ps = 1e12*(s3_delay-pad_delay)
      let decision_delay_ps = 1e12*delay
      print isolated_bit_mv long_run_mv input_run_gain ctle1_run_gain ctle2_run_gain
      print channel_delay_ps front_delay_ps decision_delay_ps
    else
      let isolated_bit_low_mv = 1000*worst
      let long_run_low_mv = 500*(s3_ones-s3_zeros)
      let input_run_gain_low = run_input
      let ctle1_run_gain_low = run_ctle1
      let ctle2_run_gain_low = run_ctle2
      let channel_delay_low_ps = 1e12*pad_delay
      let front_delay_low_ps = 1e12*(s3_delay-pad_delay)
      let decision_delay_low_ps = 1e12*delay
      print isolated_bit_low_mv long_run_low_mv input_run_gain_low ctle1_run_gain_low ctle2_run_gain_low
      print channel_delay_low_ps front_delay_low_ps decision_delay_low_ps
    end
  end
end

* CPU time
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end

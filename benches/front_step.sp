* sokami front_step: a run of seven, then a single bit, through the front end

.include spice/rx_front.spice
.include benches/env/supply.spice
.include benches/env/samplers.spice

.param ctle1=7 ctle2=7

* The pattern starts 5 ns in, so its two long runs straddle the second crest of
* the die ripple, where the package resonance has built it up to about 86 mVpp
.param start=5n

* KLU runs this deck about 1.5 times faster than Sparse
.option klu

* Supplies through the package, 50 mVpp at 200 MHz on VCC at the board
Xsupply VCC VDD VCC_NEIGHBOUR VDD_NEIGHBOUR 0 bench_supply

* Bench driver at the pads, no channel
* 800 mVppd into 100 ohm with 15 ps edges: 16 zeros, seven ones, a single zero,
* seven ones, seven zeros, a single one, eight zeros. The line rests at its
* midpoint until the pattern starts, so the coupling capacitors charge to the
* balanced level.
Vdrvp drvp 0 dc 0 ac 0.5 pwl(0p 0 15p -0.4 992.5p -0.4 1007.5p 0.4 1430p 0.4 1445p -0.4 1492.5p -0.4
+ 1507.5p 0.4 1930p 0.4 1945p -0.4 2367.5p -0.4 2382.5p 0.4 2430p 0.4 2445p -0.4) td={start}
Vdrvn drvn 0 dc 0 ac -0.5 pwl(0p 0 15p 0.4 992.5p 0.4 1007.5p -0.4 1430p -0.4 1445p 0.4 1492.5p 0.4
+ 1507.5p -0.4 1930p -0.4 1945p 0.4 2367.5p 0.4 2382.5p -0.4 2430p -0.4 2445p 0.4) td={start}
Rdrvp drvp drvp_r 50
Rdrvn drvn drvn_r 50
Cdrvp drvp_r RXP 100n
Cdrvn drvn_r RXN 100n

* Pad and ESD
Cpadp RXP 0 200f
Cpadn RXN 0 200f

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
* code, and the edge clock a quarter period later. Both start at their
* midpoint, so the operating point leaves the samplers balanced.
.param clock_delay=15p
.param data_clock={start+clock_delay-31.25p-125p*floor((start+clock_delay-31.25p)/125p)}
Vdckp dckp_source VCC pwl(0 -0.25 10p -0.375 52.5p -0.375 72.5p -0.125 115p -0.125 135p -0.375) td={data_clock} r=10p
Vdckn dckn_source VCC pwl(0 -0.25 10p -0.125 52.5p -0.125 72.5p -0.375 115p -0.375 135p -0.125) td={data_clock} r=10p
Rdckp dckp_source DCKP 50
Rdckn dckn_source DCKN 50
Veckp eckp_source VCC pwl(0 -0.25 10p -0.375 52.5p -0.375 72.5p -0.125 115p -0.125 135p -0.375) td={data_clock+31.25p} r=10p
Veckn eckn_source VCC pwl(0 -0.25 10p -0.125 52.5p -0.125 72.5p -0.375 115p -0.375 135p -0.125) td={data_clock+31.25p} r=10p
Reckp eckp_source ECKP 50
Reckn eckn_source ECKN 50

* Samplers
Xsamplers SP SN DCKP DCKN ECKP ECKN VBT VCC 0 bench_samplers

* SP and SN run about 60 um to the samplers, as in rx_core
Xwire_sp SP 0 cparasitic c=8f
Xwire_sn SN 0 cparasitic c=8f
Xwire_bias_ok BIAS_OK 0 cparasitic c=10f

.control
set num_threads=1
set filetype=binary

* Top code, then the lowest
* The eye centre lies 12 to 19 ps behind the driver at the top code and 26
* to 36 ps at the lowest, over the fast and slow corners
foreach code 7 0
  alterparam ctle1=$code
  alterparam ctle2=$code
  if $code = 7
    alterparam clock_delay=15p
  else
    alterparam clock_delay=30p
  end
  reset

  * Small-signal gain of each stage
  ac lin 1 1e6 1e6
  let pad = v(RXP)-v(RXN)
  let s1 = v(xfront.S1P)-v(xfront.S1N)
  let s2 = v(xfront.S2P)-v(xfront.S2N)
  let s3 = v(SP)-v(SN)
  let small = abs(s1/pad)
  set small_input = "$&small"
  let small = abs(s2/s1)
  set small_ctle1 = "$&small"
  let small = abs(s3/s2)
  set small_ctle2 = "$&small"

  * Pattern
  * Every node is written for the V_CE scan that follows the run
  tran 1p 7950p 0 2p
  if $code = 7
    write front_step_code7.raw
  else
    write front_step_code0.raw
  end
  let pad = v(RXP)-v(RXN)
  let s1 = v(xfront.S1P)-v(xfront.S1N)
  let s2 = v(xfront.S2P)-v(xfront.S2N)
  let s3 = v(SP)-v(SN)

  * Edges at the pads and at SP
  * The line rests at zero before the pattern, so the search starts in its
  * first run of zeros
  meas tran pattern_start when pad=-0.2 fall=1
  let window = pattern_start+500e-12
  meas tran pad_rise1 when pad=0 rise=1 from=$&window
  meas tran pad_fall1 when pad=0 fall=1 from=$&window
  meas tran pad_rise2 when pad=0 rise=2 from=$&window
  meas tran pad_fall2 when pad=0 fall=2 from=$&window
  meas tran pad_rise3 when pad=0 rise=3 from=$&window
  meas tran pad_fall3 when pad=0 fall=3 from=$&window
  meas tran out_rise1 when s3=0 rise=1 from=$&window
  meas tran out_fall1 when s3=0 fall=1 from=$&window
  meas tran out_rise2 when s3=0 rise=2 from=$&window
  meas tran out_fall2 when s3=0 fall=2 from=$&window
  meas tran out_rise3 when s3=0 rise=3 from=$&window
  meas tran out_fall3 when s3=0 fall=3 from=$&window

  * Eye centre
  * A locked bang-bang loop holds the edge samplers on the crossings and the
  * data samplers half a UI later, so the decision instant of each bit is its
  * start at the pads plus the mean crossing delay plus half a UI
  let delay = (out_rise1-pad_rise1+out_fall1-pad_fall1+out_rise2-pad_rise2)/6
  let delay = delay+(out_fall2-pad_fall2+out_rise3-pad_rise3+out_fall3-pad_fall3)/6
  let t_zero = pad_fall1+31.25e-12+delay
  let t_one = pad_rise3+31.25e-12+delay
  let window = t_one-62.5e-12
  meas tran clock_edge when v(DCKP)=v(DCKN) rise=1 from=$&window
  let early = 1e12*(t_one-clock_edge)
  echo "note: the data clock crosses $&early ps before the eye centre"

  * Long-run levels at the last bit of each run
  * Each stage is read at its share of the delay: the pads at none, the inner
  * stages at half and SP at all of it
  let t_ones = pad_fall1-31.25e-12
  let t_zeros = pad_rise3-31.25e-12
  meas tran pad_ones find pad at=$&t_ones
  meas tran pad_zeros find pad at=$&t_zeros
  let t_ones = pad_fall1-31.25e-12+delay/2
  let t_zeros = pad_rise3-31.25e-12+delay/2
  meas tran s1_ones find s1 at=$&t_ones
  meas tran s1_zeros find s1 at=$&t_zeros
  meas tran s2_ones find s2 at=$&t_ones
  meas tran s2_zeros find s2 at=$&t_zeros
  let t_ones = pad_fall1-31.25e-12+delay
  let t_zeros = pad_rise3-31.25e-12+delay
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

  if $code = 7
    let isolated_bit_mv = 1000*worst
    let long_run_mv = 500*(s3_ones-s3_zeros)
    let input_compression_db = db(run_input/$small_input)
    let ctle1_compression_db = db(run_ctle1/$small_ctle1)
    let ctle2_compression_db = db(run_ctle2/$small_ctle2)
    let front_delay_ps = 1e12*delay
    print isolated_bit_mv long_run_mv input_compression_db ctle1_compression_db ctle2_compression_db front_delay_ps
  else
    let isolated_bit_low_mv = 1000*worst
    let long_run_low_mv = 500*(s3_ones-s3_zeros)
    let input_compression_low_db = db(run_input/$small_input)
    let ctle1_compression_low_db = db(run_ctle1/$small_ctle1)
    let ctle2_compression_low_db = db(run_ctle2/$small_ctle2)
    let front_delay_low_ps = 1e12*delay
    print isolated_bit_low_mv long_run_low_mv input_compression_low_db ctle1_compression_low_db ctle2_compression_low_db front_delay_low_ps
  end
end

* CPU time
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end

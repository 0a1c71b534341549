* sokami return_loss: differential return loss at the pads, DC to 8 GHz

.include spice/rx_front.spice
.include benches/env/supply.spice
.include benches/env/samplers.spice

.param ctle1=7 ctle2=7

* Supplies through the package and the on-die decoupling
Xsupply VCC VDD VCC_NEIGH VDD_NEIGH 0 bench_supply

* Bench port, 100 ohm differential and AC-coupled as on the module
Vdrvp drvp 0 dc 0 ac 0.5
Vdrvn drvn 0 dc 0 ac -0.5
Rdrvp drvp drvp_r 50
Rdrvn drvn drvn_r 50
Cdrvp drvp_r RXP 100n
Cdrvn drvn_r RXN 100n

* Pad and ESD of the channel model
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

* Sampler clocks, held
* D0 and E90 track and D180 and E270 hold, as two of the four do at every
* instant of the running clocks. The levels are rx_clkbuf's, 500 mVppd about
* VCC - 0.25 V, through 2 x 50 ohm.
Vdckp dckp_source VCC dc -0.375
Vdckn dckn_source VCC dc -0.125
Rdckp dckp_source DCKP 50
Rdckn dckn_source DCKN 50
Veckp eckp_source VCC dc -0.375
Veckn eckn_source VCC dc -0.125
Reckp eckp_source ECKP 50
Reckn eckn_source ECKN 50

* Samplers
Xsamplers SP SN DCKP DCKN ECKP ECKN VBT VCC 0 bench_samplers

* SP and SN run about 60 um to the samplers, as in rx_core
Xwire_sp SP 0 cparasitic c=8f
Xwire_sn SN 0 cparasitic c=8f
Xwire_bias_ok BIAS_OK 0 cparasitic c=10f

* Each operating point needs gmin stepping on about 4,800 equations, which KLU
* factors in half Sparse's time
.option klu

.control
set num_threads=1

* The reflection is taken from the pad voltage and the current through the
* port resistors, so the coupling capacitors drop out of it
* The deck loads at the top code, and the lowest is set on the code bits,
* which needs no reset
foreach code 7 0
  if $code = 0
    alter vc10 dc = 0
    alter vc11 dc = 0
    alter vc12 dc = 0
    alter vc20 dc = 0
    alter vc21 dc = 0
    alter vc22 dc = 0
  end
  ac dec 50 1e6 8e9
  let current = (v(drvp)-v(drvp_r))/50
  let zin = (v(RXP)-v(RXN))/current
  let rl = -db((zin-100)/(zin+100))
  meas ac rl_worst min rl
  if $code = 7
    set rl_top = "$&rl_worst"
  else
    set rl_low = "$&rl_worst"
  end
end
let rl_top_db = $rl_top
let rl_low_db = $rl_low
let rl_min_db = rl_top_db
if rl_low_db < rl_min_db
  let rl_min_db = rl_low_db
end
print rl_min_db rl_top_db rl_low_db

* CPU time
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end

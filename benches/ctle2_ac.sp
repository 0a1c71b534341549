* sokami ctle2_ac: rx_ctle2 alone, driven by rx_ctle1 and loaded by four rx_sampler inputs

.include benches/env/front_ac.spice

* KLU halves the two gmin-stepped operating points, as in frontend_ac
.option klu

.control
set num_threads=1

* Boost of the stage
* Its own gain, output over input, 8 GHz over DC, at the top and lowest
* codes, with CTLE1 at its top code.
* The deck loads at CTLE1 7 and CTLE2 7. Code 0 is set on CTLE2's code bits,
* which needs no reset.
foreach code 7 0
  if $code = 0
    alter vc20 dc = 0
    alter vc21 dc = 0
    alter vc22 dc = 0
  end
  ac dec 50 1e6 40e9
  let ctle2_gain = db((v(SP)-v(SN))/(v(xfront.S2P)-v(xfront.S2N)))
  meas ac ctle2_dc find ctle2_gain at=1e6
  meas ac ctle2_8g find ctle2_gain at=8e9
  let peaking = ctle2_8g-ctle2_dc
  if $code = 7
    set peaking_top = "$&peaking"
    set gain_top = "$&ctle2_dc"
  else
    set peaking_low = "$&peaking"
    set gain_low = "$&ctle2_dc"
  end
end

* Each AC run is a new plot, so the figures come back from strings
let peaking_top_db = $peaking_top
let gain_top_dc_db = $gain_top
let peaking_low_db = $peaking_low
let gain_low_dc_db = $gain_low
print peaking_top_db gain_top_dc_db peaking_low_db gain_low_dc_db

* CPU time
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end

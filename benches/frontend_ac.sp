* sokami frontend_ac: pad to CTLE2 output at the top and lowest codes

.include benches/env/front_ac.spice
.include benches/env/ctle1_tracking.control

* Every operating point needs gmin stepping, about 800 iterations on 4,800
* equations, and KLU factors them in half Sparse's time. ctle1_ac, whose
* rx_ctle2 is schematic, stays under Sparse: under KLU one of its operating
* points at fast failed.
.option klu

.control
set num_threads=1

* Top code
* The tracking sweep's run at CTLE1 7 is this code, with the line driven
setplot $top_code_plot
let pad = v(RXP)-v(RXN)
let front_gain = db((v(SP)-v(SN))/pad)
meas ac front_dc find front_gain at=1e6
meas ac front_8g find front_gain at=8e9
let peaking_top_db = front_8g-front_dc
let gain_top_dc_db = front_dc
let gain_top_8g_db = front_8g
print peaking_top_db gain_top_dc_db gain_top_8g_db

* Lowest code
* CTLE1 is at 0 after the sweep
alter vc20 dc = 0
alter vc21 dc = 0
alter vc22 dc = 0
ac dec 50 1e6 40e9
let pad = v(RXP)-v(RXN)
let front_gain = db((v(SP)-v(SN))/pad)
meas ac low_dc find front_gain at=1e6
meas ac low_8g find front_gain at=8e9
let peaking_low_db = low_8g-low_dc
let gain_low_dc_db = low_dc
print peaking_low_db gain_low_dc_db

* Output pole of rx_ctle2
* The line is quiet and a differential test current drives SP and SN. The pole
* is where the output impedance has fallen 3 dB below its value at 100 MHz.
* The lowest code runs first, on the circuit as the gain left it
foreach code 0 7
  if $code = 7
    let level = $code_high
    alter vc10 dc = level
    alter vc11 dc = level
    alter vc12 dc = level
    alter vc20 dc = level
    alter vc21 dc = level
    alter vc22 dc = level
  end
  alter @vdrvp[acmag] = 0
  alter @vdrvn[acmag] = 0
  alter @itestp[acmag] = 0.5
  alter @itestn[acmag] = 0.5
  ac dec 50 1e8 200e9
  let impedance = db(v(SP)-v(SN))
  meas ac impedance_ref find impedance at=1e8
  let impedance_drop = impedance_ref-3.0103
  meas ac output_pole when impedance=impedance_drop fall=1
  if $code = 7
    set pole_top = "$&output_pole"
  else
    set pole_low = "$&output_pole"
  end
end
let ctle2_pole_top_ghz = $pole_top/1e9
let ctle2_pole_low_ghz = $pole_low/1e9
let ctle2_pole_ghz = ctle2_pole_top_ghz
if ctle2_pole_low_ghz < ctle2_pole_ghz
  let ctle2_pole_ghz = ctle2_pole_low_ghz
end
print ctle2_pole_ghz ctle2_pole_top_ghz ctle2_pole_low_ghz

* Supply gain from board to die
* The line and the test current are quiet and the board node of one rail at a
* time carries the stimulus. The figure is the largest gain to the die's rail
* from 10 MHz to 2 GHz, with the front end at the top code as its load, as
* the pole's last run left it.
alter @vdrvp[acmag] = 0
alter @vdrvn[acmag] = 0
alter @itestp[acmag] = 0
alter @itestn[acmag] = 0
alter @v.xsupply.vvcc_ac[acmag] = 1
ac dec 100 10e6 2e9
let supply_gain = mag(v(VCC)/v(xsupply.vcc_board))
meas ac supply_gain_peak max supply_gain
meas ac supply_gain_200m find supply_gain at=200e6
set vcc_peak = "$&supply_gain_peak"
set vcc_ripple = "$&supply_gain_200m"

alter @v.xsupply.vvcc_ac[acmag] = 0
alter @v.xsupply.vvdd_ac[acmag] = 1
ac dec 100 10e6 2e9
let supply_gain = mag(v(VDD)/v(xsupply.vdd_board))
meas ac supply_gain_peak_vdd max supply_gain
set vdd_peak = "$&supply_gain_peak_vdd"

let supply_gain_peak = $vcc_peak
let supply_gain_200m = $vcc_ripple
let supply_gain_peak_vdd = $vdd_peak
print supply_gain_peak supply_gain_200m supply_gain_peak_vdd

* CPU time
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end

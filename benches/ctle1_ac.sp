* sokami ctle1_ac: rx_ctle1 alone, driven by rx_input and loaded by rx_ctle2

.include benches/env/front_ac.spice
.include benches/env/ctle1_tracking.control

.control
let zero_pole_ratio_worst = zero_pole_ratio
print zero_pole_ratio_worst

* CPU time
shell python3 $ROOT/sokami/cpu_note.py ngspice
.endc

.end

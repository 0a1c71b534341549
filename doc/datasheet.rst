sokami datasheet
================

sokami is a 16 GBd NRZ receiver slice on IHP SG13G2 for the host side of an
optical-module retimer. The analog slice takes the line from the pads and
gives 32 data and 32 edge bits at 500 Mb/s with their clock. The logic (rx_logic,
doc/logic.rst) finishes the 128-bit word, recovers the clock and trains the
slice's codes. This page holds the lane on the schematic with the two drawn
CTLE stages extracted, with the codes that the logic found on the real-number
models (doc/models.rst).

Front end
---------

rx_input is band-limited on purpose, with its pole near 3 GHz, and
rx_ctle1's zero sits on that pole, so the pair restores the bandwidth and
rx_ctle2 carries the peaking. The pole is an rppd load times a mostly MIM
capacitance and the zero an rppd leg times a MIM, so both move together with
the material. One replica in rx_bias biases both stages and holds g_m·R, the
degeneration ratio γ and their collector-base bias, so the junction part of
each capacitance stays put. About a third of the zero's capacitance is not
MIM (the off switches' junctions, the tail collectors through R13 and R14 and
about 22 fF of emitter wiring), which spreads the zero over the pole from
0.869 at fast to 1.150 at slow (frontend_ac, extracted).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - RXP, RXN
     - in
     - line input at the pads, AC-coupled on the module; 2 × 50 Ω to VICM
   * - CKIP, CKIN, CKQP, CKQN
     - in
     - 8 GHz quadrature clocks, CML at VCC − 0.2 V, 400 mV a side
   * - CTLE1[2:0], CTLE2[2:0]
     - in
     - degeneration codes, 0 is the least peaking
   * - DAC_D0, DAC_D180, DAC_E90, DAC_E270 [4:0]
     - in
     - sampler offset codes: bit 4 the sign, bits 3 to 0 the magnitude in
       2 mV steps
   * - PID[17:0], PIE[17:0]
     - in
     - data and edge interpolator lines: 16-line thermometer and the I and Q
       signs (sokami/pi_code.py gives the map from code to lines)
   * - CAL
     - in
     - opens the series switches between the pads and rx_input's bases and
       ties both bases to VICM, for offset calibration
   * - FTRIM[4:0]
     - in
     - coarse offset trim at rx_ctle1's load, shared by the four samplers:
       bit 4 the sign, bits 3 to 0 the magnitude, ±40 mV at rx_ctle1's output
   * - PD_CTLE2
     - in
     - reserved for the short-reach mode, held low
   * - BIAS_OK
     - out
     - rx_bias has started, 1.2 V CMOS
   * - DOUT[31:0], EOUT[31:0]
     - out
     - 500 Mb/s data and edge bits, launched on the rising edge of CK500
   * - CK500
     - out
     - 500 MHz word clock; the logic captures on its falling edge

Every digital input is 1.2 V CMOS. Code bits that switch 2.5 V nodes pass
through one level shifter each, rx_lvlshift or, for the large switches,
rx_lvlshift_strong.

The logic adds these ports. Its registers are in doc/logic.rst.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - REFCLK
     - in
     - 156.25 MHz, free-running; the sequencer, time-outs and registers
   * - RESET_N
     - in
     - asynchronous reset, active low
   * - REG_ADDR[5:0], REG_WDATA[15:0], REG_WE, REG_RDATA[15:0]
     - in, out
     - register port on REFCLK
   * - WORD[127:0], WORD_VALID
     - out
     - recovered word at 125 MHz, WORD[0] the earliest bit
   * - CLK125
     - out
     - word clock, divided from CK500

Supplies
--------

.. list-table::
   :header-rows: 1

   * - supply
     - typical
     - range
     - load
   * - VCC
     - 2.5 V
     - ±5 %
     - HBT CML: front end, samplers, clock path, demultiplexers, converter
       level shifts
   * - VDD
     - 1.2 V
     - ±5 %
     - converters, deserialisers, word-clock divider
   * - junction
     - 27 °C
     - −20 to 105 °C
     -

Results
-------

The lane and energy rows below are from the CI run of commit 806034e, after
the retiming, supply and V_BC repairs: the lane simulates 314 bits of PRBS7
at a 3 ps step limit, at the codes that the logic found on the models at
each corner, steps the edge code to both ends of the eye scan while it runs,
and compares 264 bits, which proves no error rate. The deck rows are from
the CI run of the change before those repairs and follow at the next
update of this page; the README's results table holds the deck figures of
the repairs. Every figure is from the schematic with rx_ctle1 and rx_ctle2
extracted (capacitance only) unless it says model; the other blocks are
schematics.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - cold
     - limit
     - run
   * - PRBS7 errors, bits compared
     - 0, 264
     - 0, 264
     - 0, 264
     - 0, 264
     - 0 errors, 254 bits
     - lane (314 bits simulated), trained codes
   * - eye height at the sampler input (mV)
     - 189
     - 121
     - 221
     - 145
     - 60 at slow
     - lane
   * - eye width at the sampler input (UI)
     - 0.87
     - 0.83
     - 0.90
     - 0.84
     - 0.45 at slow
     - lane
   * - model eye against the transistors' (%)
     - 5.54
     - 11.32
     - 6.48
     - 4.39
     - 20
     - lane, model and schematic at the same codes
   * - largest V_CE of any npn13G2 over the transient (V)
     - 1.297
     - 1.210
     - 1.460
     - 1.303
     - 1.5 (own row)
     - lane, with ripple
   * - trained codes CTLE1, CTLE2, PID, PIE
     - 4, 4, 5, 21
     - 4, 4, 10, 26
     - 4, 4, 61, 13
     - 4, 4, 8, 24
     -
     - lane, logic on the model
   * - energy (pJ/bit), VCC 132.5 mW and VDD 9.8 mW
     - 8.90
     -
     -
     -
     - 10 at typical
     - energy, fixed codes, 114 bits simulated, 3 ps step limit
   * - peaking at 8 GHz, top code (dB)
     - 13.47
     - 11.86
     - 13.97
     - 12.92
     - 10 at slow
     - frontend_ac
   * - peaking at 8 GHz, code 0 (dB)
     - −1.21
     - −3.93
     - 0.87
     - −2.70
     - 3 at slow
     - frontend_ac
   * - first CTLE zero over input pole, code farthest from 1
     - 0.935
     - 1.059
     - 0.845
     - 0.981
     - 0.8 to 1.25
     - frontend_ac, all eight codes
   * - rx_ctle2 output pole (GHz)
     - 28.1
     - 22.8
     - 34.8
     - 24.0
     - 16 (own row)
     - frontend_ac
   * - return loss, worst to 8 GHz (dB)
     -
     - 10.13
     - 10.16
     -
     - 8 at slow and fast
     - return_loss, CAL switches in
   * - lone bit after a run, top / lowest code (mV)
     - 359 / 267
     - 388 / 213
     - 313 / 287
     - 302 / 205
     - 150 (own rows)
     - front_step, top code through 14 dB, lowest through 3 dB, at the
       decision instant
   * - largest V_CE over the front_step transient (V)
     - 1.356
     - 1.273
     - 1.516
     - 1.288
     - 1.5 (own row)
     - front_step, with ripple
   * - sampler offset after trim, worst of 20 samples (mV)
     - 1.93
     -
     -
     -
     - 8
     - sampler, 20 mismatch samples
   * - front-end offset left after FTRIM, 20 samples (mV)
     - 1.83 to 3.58 in 7 samples; 13 found no operating point
     -
     -
     -
     - 8 (own row)
     - front_offset, node damping; on signoff/pending
   * - deserialiser errors, bits compared
     - 0, 284
     - 0, 284
     - 0, 284
     - 0, 284
     - 0 errors, 256 bits
     - deser
   * - PI largest step (ps), INL (steps), monotonic
     - 2.44, 0.42, yes
     - 2.27, 0.36, yes
     - 2.30, 0.35, yes
     - 2.44, 0.45, yes
     - INL 1 (own rows)
     - pi_step, all 64 codes
   * - PI steps 15/16, 31/32, 63/0: runts, divider slips
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0 (own rows)
     - pi_step
   * - largest V_CE over the pi_step sweep (V)
     - 1.304
     - 1.144
     - 1.470
     - 1.282
     - 1.5 (own row)
     - pi_step
   * - rx_lvlshift PI line rise / fall (ns)
     - 0.47 / 0.53
     - 0.82 / 0.91
     - 0.31 / 0.35
     - 0.61 / 0.70
     - 1.6 (own rows)
     - lvlshift
   * - code bits at their levels within an 8 ns hold
     - yes
     - yes
     - yes
     - yes
     - yes (own row)
     - lvlshift, every kind of code bit both ways
   * - logic bench cases failed, of 27
     - 0
     -
     -
     -
     - 0
     - logic, model with the sample parameters
   * - unknown outputs after reset
     - 0
     -
     -
     -
     - 0
     - logic, Icarus
   * - CDR dither (ps)
     - 0.00
     -
     -
     -
     - 3.2 (own row)
     - logic, model

.. figure:: eye_typical.png
   :width: 600

   Differential eye at the sampler input (SP − SN), typical corner, from the
   schematic with rx_ctle1 and rx_ctle2 extracted, as the lane bench writes
   it: the trained codes CTLE1 4, CTLE2 4, PID 5, transistors from the pads to
   the 2 Gb/s converters, through the 14 dB channel model with package
   supplies, ripple and a switching neighbour (lane, typical, 314 bits
   simulated at a 3 ps step limit, 280 in the eye, CI run of commit 806034e).

.. figure:: training_typical.png
   :width: 600

   One training of the logic on the real-number models at typical, with the
   sample parameters (make training-plot): the interpolator codes through
   calibration, lock and the CTLE search with its edge scans, and the eye
   width scored at each of the 16 code points.

.. figure:: margin_slow.png
   :width: 600

   Margin scan at slow from a Python statistical eye on the slow corner's
   fitted front end (schematic, rx_ctle1 and rx_ctle2 extracted), at CTLE1 4
   and CTLE2 7, with the noise and jitter that
   model/budget.py states, from the parameter file of the slow lane's
   characterisation in the CI run of this change (model/budget.py --plot, as
   make margin does). The rates are estimates under those assumptions.

.. figure:: channel_loss.png
   :width: 600

   Differential insertion loss of our RLGC channel model.

Layout
------

rx_ctle1 and rx_ctle2 are drawn from the kit's PCells by layout/rx_ctle1.py
and layout/rx_ctle2.py. Each passes the kit's DRC deck with no error and
matches its schematic in LVS, and every bench of the slice simulates its
extraction (capacitance only). The other blocks are schematics. Figures are
from the CI run of this change (``signoff run`` on signoff/rx_ctle1.toml and
signoff/rx_ctle2.toml, extracted).

.. list-table::
   :header-rows: 1

   * - stage
     - size (µm)
     - wiring (fF)
     - row
     - typical
     - slow
     - fast
     - limit
   * - rx_ctle1
     - 64 × 202.2
     - 578
     - f_z1 over f_p,in, code farthest from 1
     - 0.922
     - 1.135
     - 0.863
     - 0.8 to 1.25
   * - rx_ctle2
     - 67.5 × 176.1
     - 746
     - 8 GHz over DC at the top code (dB)
     - 15.37
     - 15.61
     - 14.84
     - 12

.. figure:: rx_ctle1_layout.png
   :width: 300

   rx_ctle1 as drawn: the pair and loads at the top, the degeneration legs
   between the emitter buses, the tail row, and the coarse trim below.

.. figure:: rx_ctle2_layout.png
   :width: 300

   rx_ctle2 as drawn: the loads and the pair row at the top, the
   degeneration on the axis, and three common-centroid rows of tail units.

Open items
----------

signoff/pending lists every row and part that is not met or not built yet,
with its reason. The main ones are V_CE of rx_bias's VBT helper at fast, the
front-end offset run, whose mismatch samples lost their operating point on
the extracted stages, the joint of the two drawn stages, the logic's flow and
timing, the IBIS-AMI model, and the run time of the lane and of CI.

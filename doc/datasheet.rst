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
0.869 at fast to 1.150 at slow (frontend_ac, extracted, CI run of commit
806034e).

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

The rows below are from the CI run of commit 806034e, the run that the
README's results table quotes, unless their run column names another. The
lane simulates 314 bits of PRBS7 at a 3 ps step limit, at the codes that the
logic found on the models at each corner, steps the edge code to both ends of
the eye scan while it runs, and compares 264 bits, which proves no error
rate. Every figure is from the schematic with rx_ctle1 and rx_ctle2 extracted
(capacitance only, each switch's fingers merged) unless it says model; the
other blocks are schematics.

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
   * - largest forward V_BC over the transient (V)
     - 0.559
     - 0.542
     - 0.589
     - 0.657
     - 0.3 at slow and cold (own row)
     - lane; over its row at slow and cold (signoff/pending, lane_vbc)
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
     - 13.39
     - 11.40
     - 14.24
     - 12.54
     - 10 at slow
     - frontend_ac, CI run of commit 806034e
   * - peaking at 8 GHz, code 0 (dB)
     - −1.54
     - −4.28
     - 0.54
     - −3.02
     - 3 at slow
     - frontend_ac, CI run of commit 806034e
   * - first CTLE zero over input pole, code farthest from 1
     - 0.929
     - 1.150
     - 0.869
     - 1.095
     - 0.8 to 1.25
     - frontend_ac, all eight codes, CI run of commit 806034e
   * - rx_ctle2 output pole (GHz)
     - 23.3
     - 19.3
     - 28.2
     - 20.4
     - 16 (own row)
     - frontend_ac, CI run of commit 806034e
   * - return loss, worst to 8 GHz (dB)
     -
     - 10.13
     - 10.16
     -
     - 8 at slow and fast
     - return_loss, CAL switches in, CI run of commit 806034e
   * - lone bit after a run, top code through 14 dB / lowest through 3 dB
       (mV)
     - 145.6 / 207.7
     - 139.1 / 153.2
     - 139.7 / 244.4
     - 143.3 / 150.5
     - 150 (own rows)
     - front_step at the decision instant, CI run of commit 806034e. The
       top code fails its 150 mV row at every corner (signoff/pending,
       front_isolated_bit); the lowest code meets its row.
   * - largest V_CE over the front_step transient (V)
     - 1.313
     - 1.250
     - 1.474
     - 1.285
     - 1.5 (own row)
     - front_step, with ripple, CI run of commit 806034e
   * - largest forward V_BC over the front_step transient (V)
     - 0.340
     - 0.396
     - 0.307
     - 0.529
     - 0.3 at slow and cold (own row)
     - front_step, CI run of commit 806034e; over its row at slow and cold
       (signoff/pending, front_vbc)
   * - sampler offset after trim, worst of 20 samples (mV)
     - 2.03
     -
     -
     -
     - 8
     - sampler, 20 mismatch samples, CI run of commit 806034e
   * - front-end offset left after FTRIM (mV)
     - 3.29, 3.12, 1.80 and 3.84 in samples 1 to 4
     -
     -
     -
     - 8 (own row)
     - front_offset, one transient a sample, outside CI (make
       front-offset): samples 1 to 4 from ``signoff sim`` with four
       samples before the bench left CI; samples 5, 7 and 8 read up to
       2.89 from ngspice on the deck that signoff wrote, sample 6 stopped
       and samples 9 to 20 were not run (signoff/pending, front_offset)
   * - deserialiser errors, bits compared
     - 0, 264
     - 0, 264
     - 0, 264
     - 0, 264
     - 0 errors, 256 bits
     - deser, CI run of commit 806034e
   * - PI largest step (ps), INL (steps), monotonic
     - 2.34, 0.36, yes
     - 2.19, 0.32, yes
     - 2.32, 0.32, yes
     - 2.33, 0.40, yes
     - INL 1 (own rows)
     - pi_step, all 64 codes, CI run of commit cb0ca16; in the CI run of
       commit 806034e every row met, INL 0.32 to 0.40
   * - PI steps 15/16, 31/32, 63/0: runts, divider slips
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0 (own rows)
     - pi_step, CI run of commit cb0ca16
   * - largest V_CE over the pi_step sweep (V)
     - 1.304
     - 1.144
     - 1.470
     - 1.282
     - 1.5 (own row)
     - pi_step, ``signoff sim`` of each corner on the deck that CI runs
       (design notes, pi_step run time); 1.440 at most in the CI run of
       commit 48d7847
   * - rx_lvlshift PI line rise / fall (ns)
     - 0.46 / 0.53
     - 0.81 / 0.90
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
     - logic, model, one 256-update window after one training at 0 ppm
       (seed 1), peak to peak about the drift line; no other window, seed
       or frequency offset is in this figure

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
   characterisation in the CI run whose figures commit a4d300c entered
   (model/budget.py --plot, as make margin does). The rates are estimates
   under those assumptions.

.. figure:: channel_loss.png
   :width: 600

   Differential insertion loss of our RLGC channel model.

Layout
------

rx_ctle1 and rx_ctle2 are drawn from the kit's PCells by layout/rx_ctle1.py
and layout/rx_ctle2.py. Each passes the kit's DRC deck with no error and
matches its schematic in LVS, and every bench of the slice simulates its
extraction (capacitance only). The other blocks are schematics. Figures are
from ``signoff run`` on signoff/rx_ctle1.toml and signoff/rx_ctle2.toml at
commit 48d7847, both SIGNOFF PASS (extracted, each switch's fingers merged).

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
with its reason. The main ones are the top code's lone bit through the 14 dB
channel, the forward V_BC of the lane and of front_step at slow and cold, the
front-end offset run, which is outside CI and not run on all 20 samples, the
joint of the two drawn stages, the logic's flow and timing, the IBIS-AMI
model, and the run time of the lane and of CI.

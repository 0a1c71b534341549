Block characterisation and budget
=================================

The blocks bench (``python3 -m model.characterise``, run by signoff at each
corner) simulates each block of the data path on its schematic, fits what the
models need, and writes the parameter file ``params.txt`` in its run folder.
The real-number models and the lane bench read that file. Nothing is kept
between runs.

Decks
-----

Every deck takes the corner's models and cells from signoff, feeds the blocks
from {vcc} and {vdd} through 1 nH and 0.1 Ω of package, and loads each block
with its real next stage.

.. list-table::
   :header-rows: 1

   * - deck
     - blocks under test
     - loads and sources
     - analyses
   * - front
     - rx_input, rx_ctle1, rx_ctle2 (rx_front)
     - 100 Ω AC-coupled driver with 200 fF pads, four rx_sampler with a
       static data clock (two tracking, two holding)
     - noise at the lane's codes (4, 7), one AC run a code with both stages
       at that code, rx_ctle1's output impedance at codes 0 and 7, the
       coarse trim at ±15
   * - sampler
     - four rx_sampler
     - data from 80 Ω a side at rx_ctle2's common mode, rx_bias, offset
       codes through rx_lvlshift, 8 GHz clock from 50 Ω with 20 ps edges
     - DC sweeps at codes 0, ±1 and ±15, one transient of 17 decisions
   * - pi
     - rx_clock with both rx_pi, rx_clkbuf, rx_div2 and rx_lvlshift
     - quadrature clocks from 50 Ω, four rx_sampler on the data and edge
       clocks
     - AC at 8 GHz at codes 0, 8 and 16, one transient with static clocks
       stepping code 0 to 1 and back
   * - demux
     - rx_demux14 with its rx_cml2cmos
     - 4 and 2 GHz clocks from 50 Ω, timed as D0's demultiplexer in the lane
       (C2 about 31 ps before C4's rising edge, the data changing about 53 ps
       before each C4 edge), data at the sampler's levels behind its
       1.24 kΩ load, a deserialiser input on each output
     - one 1.9 ns transient

The channel pulse comes from the channel model's S21 (sokami/channel.py), with
no simulation.

Fits
----

Each stage's complex response is fitted up to 20 GHz to

   H(s) = A_dc (1 + s/ω_z) / ((1 + s/(γ ω_z)) (1 + s/ω_p)) · exp(−sτ)

by least squares on the relative error, with rx_input as a single pole. The
delay τ takes up the devices' excess phase and is printed, not written. The
two poles are interchangeable in H(s), so the fit alone cannot tell the
degeneration pole from the output pole: we name the lower pole γ·ω_z. Zeros
and poles are held to about 100 GHz, and a pole at that limit is above the
fitted band, not measured. rx_ctle1's own output impedance has its pole near
23 GHz at typical, which supports the naming for that stage.

Parameter file
--------------

The file is one ``name value`` a line with ``#`` comments, arrays as
``name[index]``, and the corner as a ``# corner NAME`` line and as
``corner_index``. model/params.py writes and reads it and refuses a missing,
repeated or garbled key.

.. list-table::
   :header-rows: 1

   * - keys
     - source
   * - pulse_mv, pulse_step_ps, pulse_points
     - FFT of the channel model's S21 for one 62.5 ps bit of +800 mV, 15 ps
       edges, 1024 points of UI/32
   * - input_dc_gain, input_pole_ghz, input_switch_pole_ghz
     - rx_input fit at CTLE1 code 4
   * - ctle1_*, ctle2_* [code]
     - stage fits per code
   * - sampler_offset_mv, dac_step_mv [sampler]
     - balance point of the master at code 0, and (+15 − −15)/30
   * - sampler_aperture_ps, sampler_hysteresis_mv, sampler_sensitivity_mv
     - the sampler transient (below)
   * - pi_phase_ps [code]
     - weighted sum of the I-only and Q-only AC responses (below)
   * - pi_latency_ns, lvlshift_rise_ns, lvlshift_fall_ns
     - the interpolator transient
   * - ftrim_step_mv
     - output change at the sampler input per FTRIM step
   * - noise_mv_rms, random_jitter_ps_rms, ripple_jitter_ps_pp
     - model/budget.py

The sampler offset is input-referred: the sampler decides high when
SP − SN + sampler_offset_mv exceeds code · dac_step_mv, with the code signed
(bit 4 set for a negative code). This is how the real-number sampler reads it. A higher PI
code delays the clock, and pi_phase_ps[0] is 0.

Sampler decisions
-----------------

Each decision is read 28 ps after the clock's crossing at the sampler's pins,
where the master has left its input behind but a 1 mV input is still far from
the master's swing. The aperture is the 10 to 90 % width of the share of a
±1 mV step that the master keeps, against the step's time at the pins, with
the step's own rise taken out in quadrature. Hysteresis is half the difference
of the reads at zero input after a +50 mV and a −50 mV decision, over the read
gain. Sensitivity is the input that regenerates to half the master's swing by
the end of the hold phase; the transient is noiseless, so it is a
regeneration limit only.

Interpolator table
------------------

Each code's 8 GHz output is taken as the sum of the I-only (code 0) and
Q-only (code 16) responses, weighted by its cells and signs. Code 8 is
simulated as a check. This small-signal table follows the sinusoidal weighting
and cannot show a large-signal step error such as the one that pi_step sees at
the 15 to 16 step at slow.

Budget
------

model/budget.py states the noise and jitter that the models assume. The
front-end noise is the output noise of the front deck up to 40 GHz, taken at
the lane's codes on the Sparse solver (KLU breaks .noise). Each device's share
at 4 GHz is printed in the log and checked for negative or undefined entries,
which would make the total read low. Random jitter (0.5 ps rms) is the
architecture's figure, which ngspice's silent devices cannot show. The ripple
jitter scales the architecture's 1.7 ps peak to peak at 86 mVpp on the die to
the ripple that the die now sees, the board's 50 mVpp times the peak supply
gain that frontend_ac prints (SUPPLY_GAIN_PEAK in model/budget.py).

The horizontal budget adds the measured aperture, four times the measured
interpolator INL, 2 ps of even and odd skew, 3.2 ps of CDR dither, the ripple
jitter and the random jitter at 10⁻¹² (2·7.03·σ). The vertical budget adds
2 mV of trimmed offset, 8 mV of front-end residual, the measured sensitivity,
the front-end noise at 10⁻¹² and 5 mV of crosstalk.

``python3 -m model.budget PARAMS --plot FILE`` prints both budgets and draws a
bathtub from a Python statistical eye on the same parameters: the channel
pulse through the fitted front end at CTLE codes 4 and 7, PRBS7, Gaussian
noise and random jitter and a sinusoidal ripple jitter, offsets taken as
trimmed. A rate from it is an estimate under those assumptions. ``make
margin`` redraws doc/margin_slow.png from a slow run of the blocks bench.

Results
-------

Every figure below is from the blocks bench on the schematic
(``signoff sim signoff/sokami.toml blocks --corner NAME``), one run a corner.
A range runs over the eight codes.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
     - cold
   * - rx_input pole (GHz), DC gain, at CTLE1 code 4
     - 2.98, 0.966
     - 2.47, 0.954
     - 3.64, 0.981
     - 2.50, 0.947
   * - f_z1 over f_p,in
     - 0.90 to 1.05
     - 0.96 to 1.08
     - 0.84 to 1.03
     - 0.98 to 1.08
   * - rx_ctle1 zero (GHz)
     - 2.67 to 3.14
     - 2.37 to 2.67
     - 3.05 to 3.77
     - 2.46 to 2.71
   * - rx_ctle1 γ (lower pole over zero)
     - 2.47 to 6.83
     - 2.40 to 6.22
     - 2.60 to 7.48
     - 2.45 to 6.50
   * - rx_ctle1 output impedance pole, codes 0 and 7 (GHz)
     - 23.3, 22.9
     - 18.6, 17.7
     - 29.0, 29.0
     - 20.0, 19.8
   * - rx_ctle2 zero (GHz)
     - 1.01 to 2.05
     - 0.83 to 1.68
     - 1.23 to 2.54
     - 0.84 to 1.69
   * - rx_ctle2 γ
     - 1.35 to 9.07
     - 1.34 to 8.75
     - 1.36 to 9.56
     - 1.35 to 8.60
   * - rx_ctle2 output pole (GHz)
     - 24.6 to 25.7
     - 20.0 to 21.2
     - 30.6 to 31.8
     - 21.2 to 22.2
   * - 8 GHz over DC, code 7: cascade, rx_input with rx_ctle1, rx_ctle2 (dB)
     - 13.9, −1.3, 15.2
     - 13.5, −2.2, 15.6
     - 13.8, −0.7, 14.5
     - 13.6, −2.0, 15.6
   * - 8 GHz over DC, code 0, cascade (dB)
     - −0.87
     - −2.46
     - 0.69
     - −2.10
   * - largest fit error (%)
     - 3.0
     - 4.4
     - 2.1
     - 4.3
   * - front-end noise at codes 4 and 7 (mV rms)
     - 2.00
     - 2.06
     - 1.98
     - 1.79
   * - DAC step, full scale and ±1 (mV)
     - 2.11, 2.17
     - 2.57, 2.66
     - 1.82, 1.87
     - 1.77, 1.81
   * - sampler aperture, scan and with the edge taken out (ps)
     - 17.3, 14.5
     - 17.2, 15.8
     - 9.3, 5.9
     - 17.3, 15.1
   * - sampler hysteresis (mV), regeneration (ps)
     - −0.007, 5.3
     - 0.039, 6.5
     - −0.019, 6.7
     - 0.029, 6.2
   * - interpolator INL (steps), step (ps)
     - 0.73, 1.32 to 2.48
     - 0.73, 1.32 to 2.48
     - 0.73, 1.32 to 2.48
     - 0.73, 1.32 to 2.48
   * - interpolator latency, rx_lvlshift rise and fall (ns)
     - 0.87, 0.64, 0.29
     - 1.36, 0.97, 0.76
     - 0.68, 0.47, 0.22
     - 1.05, 0.75, 0.57
   * - first 1:2 cell after C4, converter outputs after C2 (ps)
     - 45, 355
     - 58, 461
     - 35, 278
     - 53, 470
   * - horizontal budget (ps), vertical budget (mV)
     - 34.1, 43.2
     - 35.4, 44.0
     - 25.6, 42.8
     - 34.8, 40.1
   * - Python statistical eye width at 10⁻¹², estimate (UI)
     - 0.64
     - 0.56
     - 0.69
     - 0.58
   * - CPU minutes of the bench
     - 3.9
     - 4.1
     - 4.0
     - 5.6

The sampler's nominal offset is below 0.01 mV at every corner; its mismatch
belongs to the sampler bench. The interpolator table is the same at every
corner because the I and Q paths are equal in the schematic, so only the
sinusoidal weighting shows. The front-end noise is above the 1.5 mV rms of
the architecture's vertical budget at every corner, and the
bench costs 3.9 to 5.6 CPU minutes a corner against the 3 planned.

The table above was made before the CAL series switches and the repaired
clock path joined the front end. With them (blocks at typical on the
schematic, one run), rx_input needs its second pole: the switch with the
base sits at 13.7 GHz, the load pole moves to 3.3 GHz, and the fitted
f_z1/f_p,in spans 0.79 to 0.92 over the codes. frontend_ac, which reads the
ratio from the response itself, gave 1.06 at slow on the same tree. That run also trained the logic on the model (CTLE1 1, CTLE2 3,
0 errors in 106,880 bits checked) and gave a model eye of 225 mV, in 6.6 CPU
minutes in all.

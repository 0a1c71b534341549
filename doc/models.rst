Real-number models of the slice
===============================

The models in ``model/rnm/`` stand in for the analog slice when the logic
trains, when we run long PRBS checks, and when we compare the model's eye with
the transistors'. They are SystemVerilog with ``real`` variables, one module a
file, and build with Verilator (``--binary --timing``). The top,
``rx_slice_rnm``, has the slice-side ports of ``rx_logic`` with the
directions mirrored. Time is in picoseconds (``timescale 1ps/1fs``).

Every figure that the models use comes from one parameter file per corner,
given by ``+params=FILE``. The characterisation in ``model/`` writes it. The
file ``tests/cases/model_params_typical.txt`` is a hand-written sample for the
typical corner, typed from the figures of the lane, the design notes and the
architecture's tables. It is not a characterisation, and its CTLE2 gain is set
so that the eye at CTLE1 4, CTLE2 7 is near the lane's 187 mV. Its pulse lines
are written by ``tests/cases/write_model_params.py`` from the channel model.

How the model works
-------------------

The slice is modelled in 2 ns groups of 32 UI, the period of CK500. At each
rising edge of CK500 the clock model gives the instants of the group's 64
samples, the line gives the sampler input at each instant, the samplers
decide, and the demultiplexer launches DOUT and EOUT. The analog path is
linear, so nothing is evaluated between the sampling instants.

Front end
   Each stage is

   .. math::

      H(s) = A_{dc}\,\frac{1 + s/\omega_z}{(1 + s/\gamma\omega_z)(1 + s/\omega_p)}

   from the code's ``dc_gain``, ``zero_ghz``, ``gamma`` and ``out_pole_ghz``,
   and rx_input is ``input_dc_gain`` with its load pole ``input_pole_ghz`` and
   the pole of the CAL series switch with the base, ``input_switch_pole_ghz``. We
   discretise each first-order section by the bilinear transform on the
   pulse's grid of UI/32 (1.953 ps), without prewarping, because the highest
   pole (16 GHz) is under a tenth of the grid's Nyquist frequency. The stages
   filter the channel's pulse once per code. The tracking of the first CTLE
   zero with the input pole is carried by the characterisation, which fits
   both from the same corner.

Line
   The sampler input at time t is the sum of the front end's pulse h over the
   bits sent,

   .. math::

      v(t) = \sum_n \left(b_n - \tfrac{64}{127}\right) h(t - t_d - nT)

   where T is 62.5 ps divided by (1 + ppm·10⁻⁶) and t_d is ``+delay_ps``. The
   line is AC-coupled on the module, so each bit enters less the mean of
   PRBS7. PRBS7 repeats every 127 bits, so we tabulate v over one period at
   the 32 grid points of each bit whenever a code changes, and an instant
   interpolates the table. The pulse keeps its shape under a frequency
   offset.

Samplers
   A decision is high when v + offset − DAC·step + noise exceeds the
   hysteresis threshold (±h/2 towards the last decision). The offset is
   input-referred and adds to the signal, so the latch's trip point at zero
   noise is DAC·step − offset, and a positive DAC code raises it. The noise is a
   seeded Gaussian of ``noise_mv_rms``. Inside ±``sampler_sensitivity_mv``/2
   of the threshold the latch decides at random. The aperture averages the
   input over ``sampler_aperture_ps`` before the instant, which we apply to
   the pulse, where it is the same sum. Under CAL the line is cut and the
   samplers see only the front end's offset, ``frontend_offset_mv`` less
   FTRIM·``ftrim_step_mv``.

Clock path
   The data clock's rising edge of 8 GHz cycle i is at 125·i ps plus the data
   interpolator's delay, ``pi_phase_ps`` of its code. A line change on PID or
   PIE is decoded back to a code (the inverse of ``sokami/pi_code.py``) and
   reaches the clock ``pi_latency_ns`` later. The data interpolator's delay is
   unwrapped, so the dividers gain or lose an edge only when the phase really
   turns by a period. The edge instants follow the data instant by the edge
   code's delay, taken inside the retiming window from 16 codes ahead to 48
   codes behind. Each instant gets ``random_jitter_ps_rms`` of Gaussian
   jitter and a 200 MHz sine of ``ripple_jitter_ps_pp``, common to both
   clocks.

Dividers and deserialisers
   Cycle c of a group gives slot 2c from D0 and slot 2c + 1 from D180. Slot
   8j + ORDER[k] goes to DOUT[4k + j] with ORDER = [0, 2, 4, 6, 1, 3, 5, 7],
   and EOUT takes the edge sample that follows each data slot. The start
   state ``+divider_state`` (0 to 15) moves the group boundary by twice its
   value in UI.

Bias, clock and code inputs
   BIAS_OK rises 45 ns after time zero. Code inputs pass through level
   shifters with ``lvlshift_rise_ns`` and ``lvlshift_fall_ns``, bit by bit.
   A code change takes effect at once in the front end, without the few
   nanoseconds that the real stages take to settle.

Bench inputs
------------

.. list-table::
   :header-rows: 1

   * - plusarg
     - effect
   * - ``+params=FILE``
     - parameter file of the corner; a missing, duplicated, unknown or
       unreadable key stops the run
   * - ``+seed=N``
     - PRBS7 start state (1 + N mod 127) and the seeds of noise and jitter
   * - ``+ppm=X``
     - data rate offset from the 8 GHz clocks
   * - ``+delay_ps=X``
     - channel delay added to the pulse's own
   * - ``+divider_state=N``
     - divider start state, 0 to 15
   * - ``+no_bias``
     - BIAS_OK stays low and no CML block runs, so CK500 stays low too
   * - ``+no_clock``
     - no CKI: no decisions and no CK500
   * - ``+eye=FILE``
     - writes ``time_ps value_mv bit_sent`` at every data instant, noiseless
       and without the aperture
   * - ``+eye_start_ns=X``, ``+eye_bits=N``
     - the eye file starts at X and holds N data instants
   * - ``+eye_phases=N``
     - each instant also writes the grid points (UI/32) around it, N in all
       (odd, at most 31), under the same bit

``model/eye_model.py`` reads the eye file and gives the height as
``sokami/eye.py`` defines it: the lowest one less the highest zero at the
best phase. It folds the instants on the UI into 32 bins around their mean
phase and takes the best bin with at least 16 ones and 16 zeros. A locked
loop holds the instants within a few picoseconds, so the eye run writes 31
grid points around each instant to find the best phase, as the transistor
eye does on its waveform.

The model's eye for the comparison with the transistors comes from
``model/bench/run.sh +params=FILE +eye=FILE``. The logic trains on the
model (``+codes=FILE`` writes the codes it chose), or, with ``+ctle1=N`` and
``+ctle2=N``, trims the offsets and locks at those codes. The eye file then
holds 4,064 data instants after lock with their grid points, and the script
prints ``model_eye_height_mv``.

What the model leaves out
-------------------------

* Compression. The stages are linear, so a code with a large DC gain keeps
  the whole long-run swing that the real CTLE2 would clip. The low CTLE2
  codes therefore look better on the model than they can be.
* The settling of the stages, the coupling capacitors and the bias after a
  code change or CAL.
* The scaling of the front-end offset and of the FTRIM step with CTLE2's DC
  gain. The parameter file gives each as one value at the sampler input.
* Duty error of the clocks, and the clock path's own delay.

Logic bench
-----------

``make logic`` builds ``rx_logic`` with the models and
``model/bench/logic_bench.sv`` once (``model/bench/build.sh``), and
``model/bench/run.sh`` runs each case as its own simulation of that program
and prints ``failures`` and ``ppm_tracked``. The script refuses a program that
is missing or older than a source, and builds other RTL (``RTL_DIR``) in its
own folder. Each case prints a pass or a
failure with its reason. The bench shortens the training through the
registers (CAL wait 256 REFCLK cycles, 128 groups a trim vote, 512 updates a
lock, 8 updates a scan position and a re-lock, time-out 16,384 REFCLK cycles
a wait), because the model has no coupling capacitors to settle. The
plusargs ``+scan_updates``, ``+relock_updates`` and ``+training_limit`` set
other lengths for a single case.

.. list-table::
   :header-rows: 1

   * - case
     - what it checks
   * - train at each corner's parameters
     - the sequence ends done with no fault; the logic's PRBS checker counts
       0 errors, and our own check of WORD (each bit the xor of the bits six
       and seven before it, with ones and zeros balanced as in PRBS7) finds
       none over 51,193 bits; the checker locked and the word aligned
   * - channel delay of 1/4, 1/2 and 3/4 UI
     - the same as training, at each delay
   * - +200 and −200 ppm
     - training passes, and CTLE1 and CTLE2 equal the codes chosen at 0 ppm
   * - narrow eyes at the middle codes: CTLE2 4 with the values of CTLE2 0,
       CTLE1 4 at a sixteenth of its gain
     - training passes, and the search leaves code 4 of both stages
   * - front-end offset of 200 mV
     - the calibration ends in the FTRIM or DAC fault within its time-out
   * - no bias, no clock
     - the bias or the clock fault, within the time-out
   * - reset in the code search
     - the logic returns to idle and a new training passes
   * - every divider start state
     - with CTLE 4 and 7 set by hand: lock, word alignment and the PRBS
       check, 0 errors

The typical training also writes the chosen codes as ``code NAME VALUE``
lines (CTLE1, CTLE2, FTRIM and the DACs signed, PID from the mean code of the
last 256 updates, PIE 16 codes later) for the transistor lane, and prints the
CDR dither (peak to peak about the drift line of those updates).

Results
-------

All figures below are from the model with the hand-written typical sample,
not from a characterisation, with rx_logic as merged last. One whole run of
``tests/logic/run.sh`` (the reset test, the Verilator build and 33 cases)
took 49 CPU seconds, and a training about 2.5 CPU seconds.

.. list-table::
   :header-rows: 1

   * - case
     - result
   * - training, typical sample
     - done, CTLE1 4 and CTLE2 4; 0 PRBS errors over 104,640 bits counted by
       the logic and 51,193 by our check
   * - channel delay of 1/4, 1/2 and 3/4 UI
     - done, 0 errors; CTLE1 4 and CTLE2 4 at each
   * - +200 and −200 ppm
     - done, 0 errors, drift 0.41 code an update; CTLE1 4 and CTLE2 4, as at
       0 ppm
   * - narrow eyes at the middle codes
     - done, 0 errors; CTLE2 3 (code 4 scored 0 offsets against 19 at the
       widest), then CTLE1 3 (code 4 scored 12 against 27)
   * - front-end offset of 200 mV
     - FTRIM fault after 3.5 µs
   * - no bias, no clock
     - bias fault and clock fault after 105 µs, the bench's time-out
   * - reset in the code search
     - idle after reset, then done with 0 errors
   * - 16 divider start states
     - all done and aligned, 0 errors
   * - CDR dither, typical
     - 0.00 ps: the code stayed on 60 over the 256 updates; 2.37 and 2.61 ps
       at +200 and −200 ppm, and 0.00 to 2.10 ps at the other cases

CTLE1's score is flat on the model. The tracked pair only restores
bandwidth, so the widths of its eight codes lie within two offsets of each
other and move by as much from run to run. CTLE2's codes 1 and 2 score about
two offsets above code 4, because the stages do not compress. Neither
difference exceeds the search margin of four offsets, so the trainings keep
CTLE1 4 and CTLE2 4 at every delay and frequency offset of the bench.

At the lane's codes (CTLE1 4 and CTLE2 7, given by hand) the eye run gave
183.7 mV at the best phase, and 157 mV at the phase where the loop holds the
data sampler, 12 ps later. The whole training on the same sample chooses
CTLE1 4 and CTLE2 4, where the eye run gave 243.8 mV at the best phase. The
sample's CTLE2 gain was set from the lane's eye, so neither figure is a
comparison with the transistors.

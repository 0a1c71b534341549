Design review
=============

The plan was reviewed by reading before any design work, and reviewed again
later by reading the plan against the specification. Each finding has a
failing case, and each fix is in the architecture, in doc/blocks.rst or in the
circuits. No limit was eased. The last column names the bench or row that
covers the finding, or says that it is still open; every open one is on
signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - With the first CTLE zero on the 3 GHz input pole, the pair only
       restores bandwidth, and a second zero at 4 GHz gives at most 7 dB, so
       the top code reaches about 3 dB, not 10.
     - high
     - rx_ctle2 carries all of the peaking (zero near 1.2 GHz, γ2 up to about
       10, output poles at 16 GHz or above).
     - frontend_ac at every corner (rows peaking_top, peaking_lowest,
       zero_tracks_pole)
   * - 2
     - A run of seven puts ±350 mV on the pad. With 6 dB in rx_input, a
       γ = 4 CTLE1 compresses and the lone bit after the run is lost.
     - high
     - rx_input at about 0 dB with γ_in ≈ 8, and γ1 ≥ 8 at every code.
     - front_step at every corner, the top code through the 14 dB channel
       and the lowest through 3 dB, printing each stage's gain on the long
       runs (own rows front_isolated_bit, front_isolated_bit_low)
   * - 3
     - Before lock the data samplers sit anywhere in the UI, so every CTLE
       code scores alike in the code search.
     - high
     - Lock at a middle code first, then re-lock at each code point before
       the eye scan.
     - logic bench, not built yet (pending)
   * - 4
     - A PI step from 31 to 32 changes six binary bits. Through separate
       shifters the PI sees a far code for a moment, the clock inverts and the
       divider slips.
     - high
     - 16-line thermometer with alternating direction and sign lines that
       switch at zero weight, one line per step, one register bank.
     - pi_step across 15/16, 31/32 and 63/0 with clocks running (own rows
       pi_runt_pulses, pi_divider_slips)
   * - 5
     - A loop latency of two updates makes a one-step bang-bang loop dither
       over five steps (9.8 ps), which spends more than the horizontal budget.
     - high
     - Latency D ≤ 2 stated, three fractional bits in the phase accumulator,
       the lane runs at the loop's mean code.
     - logic bench, not built yet (pending)
   * - 6
     - With a dead bias or no CKI there is no recovered clock, so time-outs
       that run on it never fire and the register port is dead.
     - high
     - Sequencer, time-outs and registers on the free-running REFCLK, with
       BIAS_OK and a clock-present detector.
     - logic bench cases with no bias and no CKI, not built yet (pending)
   * - 7
     - CAL zeroed only the sampler inputs, so front-end offset used most of
       the ±30 mV DAC.
     - medium
     - CAL steers rx_input's tail to a dummy pair, the sampler DACs trim CTLE1,
       CTLE2 and the latch, calibration repeats at the chosen code.
     - sampler_offset (sampler alone, 20 samples); the whole front-end
       mismatch run is pending
   * - 8
     - About 330 bits per corner at a second a bit is 5.5 CPU minutes a
       corner, three times the first estimate.
     - medium
     - Corners run side by side, faults aim at short single-corner rows.
     - CI time, stated at each landing
   * - 9
     - An energy bench that reads the package supply counts the neighbour,
       and the converters' VDD current and the 4 and 2 GHz buffers were
       missing (10.7 pJ/bit).
     - medium
     - The energy bench reads the slice's own supply branches, and the budget
       holds every item (8.8 pJ/bit planned).
     - energy row at typical

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 10
     - With one 4 GHz clock, the four first 1:2 cells capture at the same
       instants, and the edge streams, which move by ±31 ps over the eye scan,
       leave no capture instant that suits the whole scan.
     - high
     - The 4 GHz divider's I and Q phases are buffered separately. C4I clocks
       the first cells of D0 and E90 and C4Q those of D180 and E270.
     - rx_core wiring; the lane check of the edge bits at both scan ends is
       pending
   * - 11
     - The eye scan holds the data PI, so with a 200 ppm offset the held
       sampler drifts by half a UI within 156 ns and the scan measures drift.
     - high
     - During the scan only the phase votes stop. The integral keeps stepping
       both interpolators, and the loop re-locks between scan positions.
     - logic, not built yet (rule in the logic plan, pending)
   * - 12
     - CTLE2's DC gain rises tenfold from code 7 to code 0, so the CTLE
       offset can exceed the ±30 mV DAC at low codes.
     - medium
     - Budget the offset at every code, and add a coarse trim at CTLE1's
       output if the mismatch run shows it is needed.
     - front-end mismatch run at codes 0 and 7, pending
   * - 13
     - The 2 Gb/s handoff to the deserialisers had no defined edge, so both
       benches could pass while the slice samples at the transitions.
     - high
     - Launch on the rising edge of C2, capture on the falling edge of CK2G,
       data and clock through the same converter cell.
     - deser bench, driven through rx_cml2cmos with the clock loaded by all
       sixteen deserialisers
   * - 14
     - The CTLE layout is never checked for DRC or LVS, since CI ran only the
       configuration of kind models.
     - high
     - CI runs every configuration in signoff/, and the CTLE layout comes with
       its own configuration of kind analog.
     - layout not drawn yet (pending)

Lane review
-----------

The first transistor lane was reviewed against the specification and the
plan. Each finding below has its repair and the run or test that shows it.
Figures are from the schematic. Where a repair missed its target, the item
stands on signoff/pending with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - compare_lane found each output's shift on its own and checked it
       modulo 8, so D4 to D7 one word late, or eight outputs from eight words,
       gave 0 errors in 272 bits.
     - high
     - The eight outputs are interleaved in the demultiplexer's order into
       one 16 GBd stream with one shift. Each output is read through
       rx_deser4's setup and hold window at the corner (deser_capture), and a
       bit that moves inside it is an error.
     - tests/test_bits.py (both slips, swapped outputs and a change inside
       the window must fail); lane at every corner
   * - L2
     - Under CAL the tail ran through an undegenerated dummy pair (about
       28 mV σ at S1 against 6.6 mV σ in operation), and the sampler DACs
       cannot cover the front end at CTLE2 code 0 (about 37 mV at 3σ).
     - high
     - CAL opens series hv PMOS switches between the pads and rx_input's
       bases and ties the bases to VICM. FTRIM at rx_ctle1's load covers
       ±40.6 mV there and is searched first.
     - front_offset, 20 samples at CTLE2 codes 0, 1, 4 and 7: all 20 at
       0.76 to 3.68 mV, with node damping at every operating point;
       frontend_ac and return_loss run with the switches in
   * - L3
     - pi_step read its "before" window 0.8 ns after the last line changed,
       while rx_lvlshift needs up to 1.6 ns at slow, and reported 16.5 ps for
       one step.
     - medium
     - Every code is read after its lines have settled, and all 64 codes are
       swept at every corner, printing the largest step, INL and
       monotonicity.
     - pi_step at every corner (rows pi_monotonic, pi_inl): largest step
       2.26 ps and INL 0.34 step at slow
   * - L4
     - V_CE was judged at the operating point only. rx_pi's keep-alive reached
       1.542 V at fast, its pairs sat at V_BC = +0.7 V at slow, and the CTLE
       tails reached about 1.56 to 1.64 V at fast in long runs with ripple.
     - medium
     - rx_clkbuf takes its inputs through MIMs with their own bias, rx_pi's
       keep-alive tails are resistor bleeds, and the CTLE tails have emitter
       or collector resistors. The lane, front_step and pi_step print the
       largest V_CE over the whole transient.
     - rows lane_vce, front_vce, pi_vce; tests/test_waves.py and
       tests/test_vce_scan.py. rx_bias's VBT helper still reads 1.51 V at
       fast in the lane and front_step; 3.5 kΩ over it met the rule but cost
       front_step's operating point at cold (pending)
   * - L5
     - zero_tracks_pole read CTLE1 code 7 while the lane ran code 4.
     - medium
     - frontend_ac sweeps all eight CTLE1 codes and reports the ratio that
       lies farthest from 1.
     - frontend_ac at every corner; tests/test_front_decks.py
   * - L6
     - frontend_ac, front_step and return_loss loaded SP and SN with an
       undegenerated stand-in pair.
     - medium
     - Four real rx_sampler cells with their clocks, as in rx_core.
     - the three decks; rx_ctle2's output pole is now 22.6 GHz at slow (row
       ctle2_output_pole)
   * - L7
     - front_step's isolated bit was the peak within 2 UI.
     - low
     - It is read at the instant where the data sampler decides.
     - front_step; tests/test_front_decks.py
   * - L8
     - No bench flipped rx_lvlshift at cold, while training changes codes.
     - medium
     - The lvlshift bench flips a PI line, a DAC bit, a CTLE2 bit and CAL
       both ways at every corner into their real loads.
     - lvlshift (rows lvlshift_pi_rise, lvlshift_pi_fall, lvlshift_levels;
       the CTLE2 bit and CAL miss and are pending)
   * - L9
     - The dividers start in either state, so the word rotates by 2 or 4 UI.
     - medium
     - The logic aligns its words itself, the lane prints its rotation, and
       the logic bench runs all 16 start states.
     - lane (rotation_ui), logic bench on the model

Later findings
--------------

Training on the model and running the lane at every corner found these.
Figures are from the model or the schematic, as each says.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - L10
     - The CTLE code search took the widest eye, and 15 of its 16 points
       lay within 23 to 28 of 33 offsets, so six seeds chose six code pairs
       and the codes at ±200 ppm differed from those at 0 ppm (logic bench,
       model).
     - high
     - The search keeps the middle code unless another eye is wider by
       more than SEARCH_MARGIN (4 offsets); among the codes within the
       margin of the widest, the one nearest the middle wins.
     - logic bench: 0 failures, and a case whose middle eye is narrow must
       leave it; 60 trainings by hand all chose CTLE1 4, CTLE2 4
   * - L11
     - At the middle codes the CDR dithered over two codes, 3.95 ps against
       3.2 ps (logic bench, model), from the proportional path walking on
       the pattern's balanced votes and the integral path taking each vote.
     - medium
     - Each update votes on the last four groups and only past a margin of
       8; the integral step falls from 8/4096 to 1/4096 code a vote after
       acquisition.
     - row cdr_dither; tests/logic/cdr_bench.sv
   * - L12
     - The model's eye stood 14 to 21 % above the transistors' at every
       corner, and rnm_eye_error_pct read 20.61 at fast (lane, schematic),
       because the summed pulse cannot compress a long run as rx_input does.
     - high
     - The characterisation measures the front end's gain for a long run at
       the lane's swing against a small step, and the models scale the pulse
       by that ratio.
     - row rnm_agreement at every corner; tests/test_model_measure.py
   * - L13
     - KLU's operating point of the lane failed at some codes and corners,
       so the lane fell back to Sparse and took twice as long, or lost its
       figures.
     - medium
     - rshunt=1e11 and node damping in both KLU decks; the sources set no
       breakpoints, so the lane takes a third fewer time points.
     - lane and energy at every corner; tests/test_lane_driver.py and
       tests/test_stimulus.py
   * - L14
     - Four of front_offset's 20 mismatch samples gave no value: their
       operating points went to NaN in rx_bias's core, and one ran past the
       bench's time-out.
     - medium
     - Node damping at every operating point; a point without a solution
       now ends the run instead of reusing the previous point's value.
     - row front_offset, 20 samples; tests/test_front_offset.py


Layout review
-------------

Drawing rx_ctle1 and rx_ctle2 and putting their extraction into every bench
found these. Figures name their run: extracted means the drawn stage's
Magic extraction (capacitance only) with the other blocks on their
schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - On the extracted rx_ctle1 the first CTLE zero fell 7 % below the
       input pole at every code and corner: about 23 fF of wiring on each
       emitter node and 6 to 13 fF on each leg node. The first drawing read
       0.773 at fast against 0.8; the shorter tail tracks still left 0.811
       (ctle1_ac, extracted).
     - high
     - Every MIM of rx_ctle1 11 % smaller (C1 91 fF), so that the zero
       sits on the pole with the drawn wiring: 0.863 to 0.919 at fast,
       0.999 to 1.135 at slow (ctle1_ac, extracted, all eight codes).
     - row ctle1_zero_tracks_pole in signoff/rx_ctle1.toml; row
       zero_tracks_pole on the whole front end
   * - D2
     - rx_lvlshift drove the 320 µm of rx_ctle2's leg switches, rx_input's
       CAL switch, the FTRIM sign and the samplers' DAC signs from its latch:
       the CTLE2 bit never crossed VCC/2 within 8 ns (lvlshift, schematic).
     - high
     - rx_lvlshift_strong, the same latch with two tapered hv inverters, on
       the heavy lines; the interpolator lines keep the plain cell.
     - row lvlshift_levels at every corner
   * - D3
     - Once rx_ctle2 was drawn, the circuit fault on its schematic (the
       peaking MIM with a dropped digit) no longer reached frontend_ac,
       which simulates the extraction.
     - medium
     - That slip now stands where it is found, in LVS of the drawn stage,
       beside a slip in the layout script (the MIM's bottom plate left
       open). The front end's circuit fault now slips rx_input's pole
       capacitors, still schematic, and must move zero_tracks_pole.
     - faults of signoff/rx_ctle2.toml and signoff/sokami.toml
   * - D4
     - Magic extracts each finger of an hv NMOS switch as a device: the
       two stages hold 166 PSP instances where the schematic has 27, all
       of them static switches, and the lane pays for each (about 8 % more
       CPU in its own deck at typical, together with D2's buffers).
     - low
     - Open: a netlist of our own with the fingers merged, under the
       extracted key, would need its own match against the schematic.
     - signoff/pending, lane_run_time
   * - D5
     - The two stages are drawn apart. With their tops level, rx_ctle1's
       outputs leave its right edge on Metal2 at 5.9 and 7.1 µm below the
       top, and rx_ctle2's inputs enter its left edge on Metal3 at 11.9 and
       13.6 µm below it. No top cell joins them.
     - medium
     - Open: each extraction holds its own side of S2, and no wire load
       stands for a joint between them.
     - signoff/pending, ctle_abutment
   * - D6
     - The schematics give each MIM's bottom plate (Metal5) to the
       sensitive side: EN of rx_ctle1's legs, and OUTP and OUTN of
       rx_ctle2's feedback capacitors.
     - low
     - Open: swapping the terminals in the schematics takes a few fF off
       those nodes; the rows hold without it.
     - not covered
   * - D7
     - No tool here checks current density in the drawn wires; both
       scripts size them for at most 1 mA/µm on the thin metals, a figure
       that we assumed.
     - medium
     - Open.
     - not covered


Review of the extracted lane
----------------------------

Reading the netlists and waveforms of a slow lane on the extracted CTLE
stages, the front end's decks and the logic on the model found these. The
fixes are this change's; figures name their run, and open items stand on
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - D0 crosses zero 37.7 to 45.0 ps after DCK rises, and C4I rises 22.4
       to 24.2 ps after it, so the first 1:2 cell of D0 captured as its
       input moved: 3.0 ps of hold (lane, slow, extracted). C2 moved on
       C4I's rising edge with the first level's outputs, 19 ps of hold at
       the second level, while rx_demux14's comment and the model's
       demultiplexer deck put it on C4's falling edge. At the eye scan's
       −16 end E90's first cell had about −2 ps of hold.
     - high
     - D0's first cell on C4Q and D180's on C4I swapped; the edge
       streams' first cells on late copies of C4Q and C4I from a new leaf,
       rx_clkdelay (two CML stages of 0.25 mA), placed at the centre of the
       window that the ±12-code scan shares; C2 stays on the divider on C4I,
       so every word holds the same samples as before. The scan spans ±12
       codes. Open: the edge cells' setup at the +12 end reads 24.94 ps
       against 25 at fast (retiming, fast), because a delay moves with the
       corner while the window stays put.
     - lane rows lane_first_d_setup and _hold, lane_first_e_setup and
       _hold, lane_second_setup and _hold at every corner, and
       lane_scan_high_e_setup and _hold, lane_scan_low_e_setup and _hold
       and lane_edge_pairing at both scan ends, read in the lane's run with
       its edge code stepped; tests/test_retiming.py and
       tests/test_lane_scan.py
   * - X2
     - The sampler's 860 mVppd output drove the 1:2 bases with no level
       shift: forward V_BC of 0.442 V in the sampler's slave and 0.405 to
       0.418 V in rx_demux12 at slow, against 0.3 V, and the lane saved no
       base, so nothing judged it.
     - medium
     - The sampler's slave load from 1.3 kΩ to 780 Ω and every rx_demux12
       latch load from 1.75 kΩ to 1.05 kΩ, at the same currents: the slaves
       and latch pairs read 0.285 and 0.265 V at slow (lane, slow). The lane
       saves every base and prints the largest forward V_BC. Open: the tails
       under the clock pairs, the sampler's master and rx_cml2cmos's tail
       still exceed 0.3 V.
     - own rows lane_vbc and front_vbc at slow and cold, both on
       signoff/pending
   * - X3
     - The bench supply resonated at 235 MHz with a gain of 1.74 from board
       to die, so 50 mVpp of ripple became 82 mVpp, and rx_bias Q7 followed
       it to 1.51 V of V_CE at fast. The AC, return-loss and offset decks fed
       VCC through 1 nH into 20 pF of undamped MIM, which peaks at 81.6 Ω near
       1.07 GHz and rang VBT and VBFE.
     - high
     - One supply network for every bench, with the slice's decoupling
       damped: 101 pF direct and 799 pF behind 2.7 Ω a rail, which holds the
       gain from board to die at 1.12 to 1.15 (frontend_ac, every corner);
       3 kΩ over Q7 (1.479 V in front_step and 1.460 V in the lane at
       fast); the jitter budget takes 1.15 times 50 mVpp.
     - own rows supply_gain and supply_gain_vdd; rows lane_vce and
       front_vce at every corner; tests/test_supply.py
   * - X4
     - With the extracted stages 13 of front_offset's 20 samples found no
       operating point: each sample cold-started 12 to 18 operating points,
       and Magic's finger-by-finger switches (166 PSP instances where the
       schematics have 27) made each a gamble. The bench cost 139 CPU
       minutes.
     - high
     - The fingers of each drawn switch are merged into one device with
       their junctions summed (sokami/merge_fingers.py), under the
       configurations' extracted key, with both drawn stages still signed
       off. The whole search as one DC sweep was built and failed: ngspice
       restarted cold at the CTLE2 code steps, which the level shifters'
       latches make. Open: the bench still cold-starts each point.
     - row front_offset, 20 samples, on signoff/pending;
       tests/test_merge_fingers.py; SIGNOFF PASS of both drawn stages
   * - X5
     - front_step drove the pads with no channel, so the lone bit after a
       run arrived at full swing and the top code boosted it; through 14 dB
       the lowest code loses the lone bit to ISI alone.
     - medium
     - The top code runs through the 14 dB channel and the lowest code
       through a 3 dB channel of the same model, with the lane's driver and
       coupling capacitors. The top code's lone bit now reads 139.5 to
       145.9 mV against 150, an open row.
     - rows front_isolated_bit (on signoff/pending) and
       front_isolated_bit_low at every corner
   * - X6
     - The blocks bench clocked the sampler with ideal 0.8 Vppd pulses and
       loaded it with 4 fF, where the lane gives 392 mVppd at 9.3 V/ns and a
       1:2 cell, and it characterised the demultiplexer with C2 on C4's
       falling edge, unlike the lane.
     - medium
     - The demultiplexer deck is clocked as D0's demultiplexer in the lane.
       Open: a sampler deck on rx_clkbuf's clock (403 mVppd and 10.4 V/ns
       at typical) with each sampler's first rx_demux12 as its load read
       16.5 ps of aperture on its own, but its operating point failed on the
       merged cells of this change, so the ideal clock stays.
     - blocks bench (figures that the models read); sampler_deck_conditions,
       sampler_aperture and blocks_run_time on signoff/pending
   * - X7
     - The benches added to 363 CPU minutes without the faults' reruns, and
       a loaded machine took 2 h 09 min, so CI had no margin on 2 cores.
     - medium
     - Every bench's CPU time is read from ngspice's or the command's own
       process (ngspice's rusage gives wall time on this build), the faults'
       reruns and the drawn stages' configurations are counted, and CI
       prints the sum. The lane carries the retiming readings, front_offset
       runs outside CI (make front-offset), the characterisation and the
       short decks run under KLU with fewer operating points, and the lane
       and energy decks run at 3 ps: the CI run of commit 806034e read
       about 204 CPU minutes, still over 180, most of it the four lanes.
     - CI's CPU table; ci_run_time, lane_run_time, pi_step_run_time,
       deser_run_time and front_step_run_time on signoff/pending
   * - X8
     - The datasheet's deck rows came from an earlier run than the README's,
       and showed the top code's lone bit passing.
     - low
     - The datasheet carries the README's run and names it.
     - front_isolated_bit on signoff/pending

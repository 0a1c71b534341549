Design notes
============

Each note is a failure met while designing, with its cause and its fix. All
figures are from the schematic unless a note says otherwise, and each names
the deck or bench that showed it.

Channel and bench
-----------------

Ladder impedance
   With plain L and C set to Z0·τ and τ/Z0 the ladder sat near 42 Ω in band,
   because the skin branches add inductance and the dielectric branches add
   capacitance. The plain L and C are now what remains of 50 Ω and the ladder
   delay after the branches (channel check, model against ngspice).

Package resonance
   With only rail resistance and direct MIM decoupling, the package resonance
   peaked at 21 Ω near 318 MHz on VCC and 29 Ω near 460 MHz on VDD, close to
   the 500 MHz word clock. Damped banks (MIM behind an rppd) bring the peaks to
   3.1 and 6.1 Ω.

Current sense placement
   Sense sources upstream of the decoupling read its ripple current, about
   5 mA peak to peak in the neighbour's 49 pF. The sources now sit between the
   decoupling and the block, so the energy bench reads only the slice.

Node names that differ only in case
   Internal nodes vdd_neigh and vcc_slice clashed with ports of the same name,
   because ngspice ignores case, and shorted two sources. They are renamed.

Offset on the coupling capacitors
   The driver held its first bit before its start, so the operating point
   stored that level on the AC-coupling capacitors as an offset. The driver now
   rests at zero differential until it starts.

Ripple at the die
   The 50 mVpp ripple is applied at the board source, as the worse reading of
   the specification. The package resonance lifted it to about 86 mVpp on the
   die at 200 MHz. With the damped decoupling below the die sees about
   56 mVpp, still more than the specification asks for.

Damped on-die decoupling
   The bench network had 101 pF of direct MIM and 301 pF behind 2 Ω on VCC,
   and the neighbour a plain 49 pF on the same package node. It resonated
   with the package's 1 nH at 235 MHz with a gain of 1.74 from board to die,
   so the ripple reached the die at 82 mVpp, and rx_bias's Q7 crossed 1.5 V
   of V_CE at fast on its crests. VDD, with 101 pF behind 3.3 Ω, was worse.
   On each rail the slice now has a direct bank for the fast edges and a bank
   eight times larger behind rppd near its optimum damping resistance:

   .. list-table::
      :header-rows: 1

      * - part
        - size
        - MIM area
      * - direct bank
        - 101 pF, 27 plates of 50 × 50 µm
        - 67,500 µm²
      * - damped bank
        - 799 pF, 213 plates of 50 × 50 µm
        - 532,500 µm²
      * - damping resistor
        - 2.7 Ω, rppd 200 × 1.8 µm with its heads
        -

   Both rails together take 1.2 mm² of MIM at 1.5 fF/µm². With ideal parts
   and 0.2 Ω of package and rail resistance, 100 pF direct and 800 pF behind
   2.6 Ω peak at 1.13, where 500 pF behind 2.85 Ω would peak at 1.25. The
   peak stays within 1.13 to 1.14 from 2.4 to 3 Ω, so the rppd and MIM
   corners move it little. The direct bank leaves 0.2 Ω at 8 GHz for the
   CML edges, as before. The neighbour is another slice's front end, so it
   carries an eighth of the same network (11 pF direct, 101 pF behind
   21.7 Ω); with ideal parts its plain 49 pF alone would have lifted the peak
   to 1.24.

   The bench network alone, with the kit's devices and no load, peaked at
   1.87 on VCC and 2.71 on VDD before and peaks at 1.13 to 1.15 and 1.08 to
   1.11 now over the kit's typical, bcs and wcs passives from −20 to 105 °C
   (scratch AC deck). frontend_ac prints the peak with the front end as load:

   .. list-table::
      :header-rows: 1

      * - corner
        - VCC peak
        - VCC at 200 MHz
        - VDD peak
      * - typical
        - 1.120
        - 1.116
        - 1.085
      * - cold
        - 1.126
        - 1.121
        - 1.090
      * - fast
        - 1.145
        - 1.123
        - 1.106
      * - slow
        - 1.127
        - 1.122
        - 1.091

Front end
---------

Tails short of current
   The bias diode also supplied the base current of 72 tail units, and the
   tails ran 11 % low. An emitter-follower helper in rx_bias now buffers VBFE
   and VBT.

Wide tails ran low
   Nx = 6 tails ran 4 to 7 % low because their resistor was sized from a
   length formula, while the contact resistance does not scale with length.
   The resistor now has the unit's length and six times its width.

First CTLE zero drifted with the code
   f_z1 moved from 3.04 to 2.42 GHz across the codes, because the off switches
   leave their junction capacitance on the emitters. The base leg's MIM was cut
   from 152 to 104 fF, and each switched leg's MIM was raised by what its own
   switch leaves (14, 25 and 45 fF).

V_CE in the first rx_bias
   The replica tail, the reference and the helpers had their collectors near
   VCC and reached 2.3 V at the fast corner. A diode puts the replica tail at
   the stage's emitter level, and collector resistors of 2 to 5 kΩ take the
   rest. The worst is now 1.44 V at fast.

PTAT current 4 % high
   Channel-length modulation of the 1 µm hv PMOS mirror gave about 9 % of
   error. R1 was trimmed from 2.15 to 2.24 kΩ.

BIAS_OK too early, then a stalled transient
   BIAS_OK first rose 30 ns before the bias settled, and a 300 fF MIM on the
   sense node delayed it. The sense device was an npn13G2 that saturates
   deeply once the bias is up, and every transient of the front end then
   stopped at its first step (timestep too small in that transistor). It is
   now an lv NMOS on VBFE, which never saturates an HBT; BIAS_OK rises 45 ns
   after a 1 ns supply ramp at typical. A duplicated instance name in rx_bias
   was fixed with it.

CTLE1 output pole at slow
   rx_ctle1's output pole was 15.6 GHz at slow into rx_ctle2. R_L1 went from
   138 to 125 Ω, at 0.85 dB of DC gain.

Series switches in the CTLE2 legs
   An hv NMOS at the 1.35 V emitter node is 881 Ω at typical and 2.9 kΩ at
   cold for a 10 µm device, because of its low overdrive and body effect, and a
   near-flat code 0 would have needed legs of about 13 Ω, which at the same R·C
   is tens of pF. rx_ctle2 steers tail units between one peaking pair and three
   flat pairs instead.

CTLE2 peaking pair too small
   An Nx = 1 peaking pair (r_e 28.5 Ω and high injection near 2.25 mA) capped
   the top-code peaking at 8.9 dB. It is Nx = 4.

One flat pair for all bits
   A single flat pair doubled the DC gain of the top code and gave a 4.5 to
   5 dB step from code 6 to 7. Each code bit now has its own flat pair and
   degeneration.

Idle tails at fast
   Grounded-base idle tails under a floating flat-pair emitter reached a V_CE
   of 1.92 V at fast. The code switch now sits at the ground end of the emitter
   resistor, so an idle tail's emitter floats up.

Miller load on CTLE2
   C_bc of every device between output and input multiplied the output load
   through CTLE1's 125 Ω, and the output pole fell to 10.5 GHz. Cross
   neutralisation with 15 fF MIMs brought it to 16.2 GHz at typical.

First level shifter
   Its 0.3/1 µm loads reached only 1.73 V 3 ns after the edge at slow. It now
   has 0.6/0.4 µm loads, 3 µm pull-downs and output buffers sized for 0.75 pF.

front_step sampling point
   The first front_step measured the pad at the delay-shifted time (mid-edge at
   code 0, which read as 2 dB of compression), and its delay search caught the
   start-up edge. It now samples the pad at the bit centre and searches for the
   delay after the start.

Sampler
-------

Input follower at cold
   An emitter follower in front of the three-level stack left the data
   emitters at 0.37 V at the cold corner, with no room for the clock pair. The
   degenerated data pair (150 Ω) now takes DP and DN directly, and followers
   shift only the clock down.

Hysteresis
   The slave's input pair kicked the master through its base-collector
   capacitance, which gave 10 mV of hysteresis. Base-collector copies (Q17,
   Q18) cancel the charge; the bench now reads −0.56 to +0.75 mV.

Aperture
   Against a 400 mVppd clock the aperture was 16 ps. A clock amplifier ahead of
   the followers brought it to 10.3 ps at typical. A 1 mA master gave 8.7 ps
   and 3 mA in all 8.5 ps, so the 5 ps of the budget was not reached in three
   attempts; the master's load time constant and the clock slope set the
   floor. The horizontal budget is open on this item.

DAC sign switch
   One switch in series with the DAC loaded only one emitter, which gave about
   1 mV of offset and a slow tail. The DAC is now steered at the bottom into
   identical halves.

DAC bit switches
   With the bit switches in the collector path, off cells drew about 200 µA of
   base current from VBT and the DAC became expansive. The switches are in the
   emitter path.

DAC headroom
   DAC cells reached a V_CE of 1.55 to 1.6 V at fast while the master holds. A
   cascode on each side (40 µm by 1 µm, gate at 0.77·VCC) limits it, and one
   always-on LSB cell per side keeps the first steps linear.

Regeneration
   270 Ω master loads in place of 200 Ω took the regeneration time constant
   from 7.5 to 5.7 ps.

Trim bench decisions
   Nominal decisions at exactly 0 V stayed balanced, and a step just after an
   edge tipped a master still near balance. The search windows now sit
   slightly off zero, a balanced latch counts as high, and each input level is
   held until the slave has decided. A diode-connected bias fixture stalled the
   transient until it got Gear integration and 100 kΩ across its node.

Forward V_BC of the slave and the 1:2 cells
   The slave drove the 1:2 cells' bases from a 1.3 kΩ load (325 mV at
   typical) with no level shift. In a CML latch the high output sits at VCC,
   so the cell's own swing lies across the base-collector junction of its hold
   pair and of the next latch's data pair. The swing follows the PTAT tail
   current and grows by about a third at slow, which gave 0.43 to 0.45 V in
   the slaves and up to 0.43 V in the 1:2 latches against the 0.3 V of the
   architecture. The lane saved no bases, so nothing judged it. The slave now
   has 780 Ω (195 mV) and every 1:2 latch 1.05 kΩ (0.18 V), at the same
   currents, so the energy is unchanged. The master keeps its 270 Ω, because
   200 Ω had cost regeneration (see Regeneration above).

   The table gives the largest forward V_BC of each group. The short deck is
   front_step's front end at the top code (extracted CTLE stages), the four
   samplers and an rx_demux14 behind each, with C4 and C2 from 50 Ω pulse
   sources that peak at VCC, 5 to 8 ns of transient. The lane column is
   ``signoff sim signoff/sokami.toml lane --corner slow`` on this change (0
   errors in 280 bits, eye 121.07 mV and 0.843 UI). V_CE at fast in the short
   deck stays at 1.42 V or less in the samplers and 1.35 V in the 1:2 cells.

   .. list-table::
      :header-rows: 1

      * - devices
        - deck, slow, before
        - deck, slow
        - deck, cold
        - deck, fast
        - lane, slow
      * - slave pairs (Q15 to Q20)
        - 0.449
        - 0.279
        - 0.190
        - 0.197
        - 0.285
      * - 1:2 latch pairs
        - 0.432
        - 0.262
        - 0.180
        - 0.179
        - 0.265
      * - master pairs (Q8 to Q11)
        - 0.367
        - 0.360
        - 0.256
        - 0.256
        - 0.343
      * - master clock pair (Q12, Q13)
        - 0.342
        - 0.342
        - 0.230
        - 0.231
        - 0.327
      * - sampler tails (Q14, Q23)
        - 0.385
        - 0.388
        - 0.521
        - 0.251
        - 0.409
      * - 1:2 cell tails (Q17 to Q57)
        - 0.210
        - 0.212
        - 0.437
        - 0.213
        - 0.366
      * - rx_cml2cmos tail (QT)
        - 0.463
        - 0.454
        - 0.638
        - 0.566
        - 0.485

   front_step on this change reads 0.386 V at slow and 0.520 V at cold, both
   at the master's tail Q14. Its slaves reach 0.31 V at slow only at the first
   clock edge after the balanced operating point and 0.28 V after that.
   rx_ctle2's signal pairs read 0.307 V at slow and were left alone, because
   the stage is drawn and its load also sets its output pole and the eye.

   The tails stay open. A BJT tail under a clock pair whose bases follow the
   clock has its collector one V_BE below the clock pair's base, two below
   the clock's high level, so its V_BC is about 3·V_BE + 0.2 V minus that
   level. In the lane, whose C4 and C2 come from rx_div2, the 1:2 tails read
   0.15 V more than under the deck's clocks (0.37 V at slow), and V_BE at
   −20 °C adds about 0.23 V.
   The 1:2 cell's clock pair has 0.27 V or more to spare at slow in the lane,
   but a follower cannot lift its bases towards the data pair's emitters.
   Clock inputs through MIMs with the bases biased near VCC − V_BE, which
   would also drop the followers' 220 µA a cell, or resistor tails would free
   it. Both move the cell's timing and neither was tried here.
   rx_cml2cmos's VDD stage saturates its tail on purpose (about 0.2 V of
   V_CE) and was not changed.

Deserialiser
------------

Gate delays planned too low
   The first plan took 20 ps inverters and a 40 ps flip-flop; the kit gives 35
   to 40 ps and 75 ps at typical. A tree clocked from the 1 GHz divider would
   have let that edge drift across the bit over the corners. rx_deser4 is now a
   shift register on the falling edge of CK2G with one parallel load on CK05.

Divider on two edges
   The ÷2 stage ran on the rising edge and the ÷4 stage on the falling edge,
   and the ÷2 output needed 185 ps of the 250 ps half cycle, so CK05 never
   toggled. Both stages now count on the same edge.

Capture phase
   A misnamed stage of a three-inverter local buffer made the shift register
   capture on the rising edge of CK2, at the data transitions, and isolated
   bits were lost. The capture now takes the third stage, the falling edge.

Word load too late
   The first CK05 path loaded the word 464 ps after the shift at slow, 15 ps
   before the next one. A two-stage buffer in the divider and a light first
   stage in the deserialiser bring it to 312 ps at slow.

Bench supply ringing
   1 nH with a plain 100 pF rang near 500 MHz, the CK05 rate, and VDD swung to
   1.9 V in the deser bench. A damped 200 pF branch behind 3.3 Ω holds VDD
   within ±15 mV.

Lane run time
-------------

First full lane
   The first lane on transistors took 76 CPU minutes at typical, fourteen times
   the plan's estimate. ngspice's accounting on a 1.5 ns piece showed 22,294
   equations, with Sparse spending more time factoring than loading devices,
   and each PSP MOSFET costing about 50 times an npn13G2. The lane deck now
   uses KLU, which cut the piece from 876 to 380 CPU seconds, and
   rx_lvlshift lost its output inverters, which are not needed for static
   codes, taking 280 MOSFETs out of the lane.

Time step limit
   With no maximum step given, ngspice holds the step to the print step, so
   the lane never steps more than 2 ps. On a 1.5 ns piece of the typical
   lane a 5 ps limit took the transient from 4,108 to 2,742 Newton
   iterations, and a 10 ps limit gave little more (2,668), because the
   truncation error then sets the step. The whole lane with a 5 ps limit
   stalled under KLU, though, with too small a time step in the neighbour's
   rx_bias at 3.69 ns, and with the neighbour's channel in place in its
   rx_input at 2.69 ns. With a 3 ps limit it stalled at 0.75 ns in the
   slice's own rx_bias. The limit stays at 2 ps until we know why. Other
   settings did not pay on the 1.5 ns piece:
   reltol=2e-3 left the transient at 2,759 iterations, method=trap took 3,110,
   abstol=1e-10 with vntol=1e-5 took 2,626, and drivers and clocks as XSPICE
   filesource (which sets no breakpoints) took fewer steps but 3,208
   iterations. A channel of four sections instead of twelve passed the
   channel check but gave no gain (3,035).

Two operating points
   The control block solved an operating point and then ran the transient,
   which solves its own again from the start (about 1,650 iterations and half
   a CPU minute each time). The transient now runs alone, and the largest
   V_CE at the operating point is read from its first point.

KLU and the operating point
   On decks with a changed level shifter or with the slice's deserialisers,
   KLU's operating point failed where Sparse's did not. A solver switched with
   ``option klu`` after a Sparse operating point starts the transient's own
   operating point from nothing, and KLU refuses a ``.nodeset`` on a node
   with no diagonal entry in its matrix, so neither carries a Sparse solution
   over. The lane bench now runs its deck under KLU and, when it fails, runs
   it again whole under Sparse and says so in a note. The energy deck's
   operating point failed under KLU here as well (singular at an internal
   node of a sampler resistor), also with ngspice's transient operating point
   at 5 ps steps and with rshunt=1e12, so that deck stays under Sparse.

Neighbour without its channel
   The neighbour's own channel added about 400 elements. The neighbour's pads
   are now driven through the coupling capacitors with 200 fF each, so its
   front end sees the driver's edges unfiltered and draws sharper current
   from the shared package than it did behind the channel.

Clock loads as one instance
   The seventeen deserialiser inputs on CK2G share one net and one supply, so
   they are one instance with m=17, which is exactly the same load.

Four-transistor level shifter
   We tried rx_lvlshift without its input inverter: the pull-down of Y has its
   gate at VDD and its source on the code input, which would take 126
   MOSFETs out of the lane. The code input must then sink the latch's
   current. From a minimum inverter (0.3/0.15 um) Y stayed at 2.0 V at
   typical, and from a standard-cell sg13g2_inv_1 Y fell in 2.1 ns at slow
   and 2.3 ns at cold, against 1.0 and 0.8 ns for the six-transistor shifter
   from the minimum inverter and the 1.6 ns that the PI step allows. We kept
   six transistors. (Scratch deck with the PI line's switch gate as load, not
   kept.)

One mirror stage in rx_cml2cmos
   We tried rx_cml2cmos with one mirror stage and a three-inverter taper, 10
   MOSFETs against 24, which would take 238 out of the lane. Into the CK2G
   load the duty cycle was 43 % at typical. Resizing the first inverter gave
   51 % at typical but 48 % at fast and 69 % at slow, against 50 to 52 % for
   the converter with two mirror stages and the cross-coupled pair. The
   mirror's output edges are slow enough that the first inverter's threshold
   sets the duty. We kept the converter as it is. (Scratch deck with a 20 ps
   CML clock behind 50 ohm, not kept.)

Bench CPU minutes
   The lane and energy benches print ngspice's CPU minutes. CI prints a table
   of minutes for every bench and corner after ``make test``, read by
   ``python3 -m sokami.cputime`` from the run folders that signoff leaves.
   signoff records no CPU time of its own, so a deck bench's minutes there
   were its wall time, from its command file to the end of its log, until
   every bench printed its CPU time (CI time, CPU time of a deck).

   ============  =======  ======  =====  ==============================================
   bench         corner   before  after  run
   ============  =======  ======  =====  ==============================================
   lane          typical  26.4    26.5   ``signoff sim ... lane``, schematic, 330 bits
                                         simulated, 280 compared, both on a shared
                                         machine
   lane          fast     --      30.8   ``signoff sim ... lane --corner fast``,
                                         schematic, 330 bits simulated, 288 compared;
                                         not timed before
   energy        typical  48      31.5   before: the first lane under Sparse, not
                                         repeated here; after: ``signoff sim ...
                                         energy``, schematic, Sparse, 114 bits
                                         simulated, 64 in the window
   front_offset  typical  55      37.2   20 mismatch samples; before: the CI run of
                                         this change, wall time a sample, 4 samples
                                         without a value; after: ``signoff sim ...
                                         front_offset --samples 20``, schematic,
                                         ngspice CPU, eight samples at once
                                         (Calibration path and coarse trim)
   ============  =======  ======  =====  ==============================================

   The lane's figures were the same before and after: 0 errors in 280 bits
   compared, an eye of 187.38 mV and 0.7802 UI at the sampler input, and
   rotation 0. The energy came out at 8.62 pJ/bit against 8.57 before. The
   neighbour, which now draws its current without the channel, is the likely
   cause, but we did not run the two apart. The lane's largest
   V_CE over the transient is 1.413 V at typical and 1.544 V at fast, both
   at rx_pi's Q12 of the edge interpolator 0.044 ns into the run, against
   1.411 and 1.542 V at the operating point (rx_pi's Q10 of the data
   interpolator). The fast lane had 0 errors in 288 bits compared, an eye of
   186.50 mV and 0.8438 UI, and rotation 2. The other benches were not timed
   here. The lane
   alone at four corners is about 106 CPU minutes, so CI is well past the
   plan's 110 CPU minutes in all and past an hour on two cores. The levers
   above that would have paid (a 5 ps step limit, the leaner converter and
   level shifter) are open.

KLU with the samplers' starting states
   KLU's operating point of the slow lane failed under gmin and source
   stepping, and the lane fell back to Sparse, 32.5 minutes for the bench.
   With starting states on the four samplers' masters and slaves the same
   deck solved under KLU, and its transient took 13.6 CPU minutes (scratch
   copy of the slow lane's deck). The same starting states broke KLU's
   operating point at fast, where it passes without them, so the lane now
   tries KLU, then KLU with the starting states, then Sparse. After rx_clkbuf's
   feeds changed, KLU's first deck solved at every corner:

   ========  ===========  ==========  ==========================================
   corner    ngspice CPU  bench wall  run
   ========  ===========  ==========  ==========================================
   typical   15.4         19.8        ``signoff sim ... lane``
   slow      14.0         17.7        ``signoff sim ... lane --corner slow``
   cold      16.9         22.2        ``signoff sim ... lane --corner cold``
   fast      17.8         22.4        ``signoff sim ... lane --corner fast``
   ========  ===========  ==========  ==========================================

   Each ran on an 8-core machine shared with other benches, 330 bits simulated and
   280 compared; cold and fast ran with the 3.2 kΩ helper resistor of rx_bias
   that was later taken back. Signoff voids a run that printed a simulator
   failure, so a lane that needs its fallback after too small a time step
   gives no figures: the CI run with that resistor lost the slow lane that
   way. The energy bench took 19.9 CPU minutes under Sparse at typical; its
   deck's operating point fails under KLU even with CK2G held.

Breakpoints set the step
   ngspice's accounting of the typical lane (KLU, 330 bits) showed 15,981
   time points, 1.29 ps on average against the 2 ps limit, 57,214
   iterations, and 709 of its 951 transient seconds in loading the devices.
   A profile of a 1.2 ns piece put 30 % of the time in the PSP MOSFETs and
   4 % in the rppd resistors. Raising trtol from 7 to 14 changed nothing, so
   the truncation error was not what held the step: every corner of a pulse
   or PWL source is a breakpoint, at which ngspice cuts its step, and the
   four trapezoid clocks and the two drivers set one about every 12 ps. The
   clocks are now sines between the same levels, crossing where the
   trapezoids did, and the drivers behavioural sources of time, which set no
   breakpoints. On the piece (scratch copies of the typical lane deck,
   CTLE1 0, CTLE2 3, PID 6):

   ===================================  ======  ==========  =====  =================
   deck                                 points  iterations  CPU s  SP − SN against
                                                                   the first, mV
   ===================================  ======  ==========  =====  =================
   trapezoid clocks, PWL drivers        917     3297        61.7   --
   the same with trtol=14               916     3295        67.2   0.01
   the same with a 5 ps step limit      564     2181        40.5   2.6 rms, 5.6 max
   sine clocks                          672     2625        47.3   --
   sine clocks, behavioural drivers     612     2456        45.1   0.11 rms against
                                                                   sine clocks
   the same with a 3 ps step limit      424     1985        36.4   1.5 rms, 5.8 max
   the same with a 4 ps step limit      331     1700        30.3   1.6 rms, 5.5 max
   the same under Sparse                612     2389        56.2   --
   ===================================  ======  ==========  =====  =================

   The step limit stays at 2 ps, because 3 ps already moved SP − SN by up to
   6 mV. A behavioural source's pwl() extrapolates past its last point, so
   each driver ends in a point that holds its last level, and a test runs
   ngspice past the end of the bits.

KLU's operating point and rshunt
   With the codes of the new code search (CTLE1 4, CTLE2 4, PID 3) KLU's
   operating point of the typical lane failed, with or without the samplers'
   starting states, and with either the old or the new sources, while
   Sparse's passed in 1,855 iterations. KLU named singular matrices at nodes
   behind switches that are off, which have next to nothing on their
   diagonal. With rshunt=1e11 (10 pS from every node to ground, ten times
   ngspice's gmin) KLU's operating point of the same deck passed in 3,968
   iterations, and with 1e10 and 1e9 as well. Against Sparse's operating
   point without it, rshunt moved the bias and signal nodes by at most 25 µV;
   the 328 of 16,566 nodes that moved by more than 1 mV all sit in CTLE
   legs, trim and DAC legs and tail units that are switched off. Both
   KLU decks carry it. Nodesets on every transistor terminal from a Sparse
   operating point did not help KLU: its direct Newton still failed and its
   gmin steps took 2,469 iterations. With rx_bias's helper resistor at
   3.5 kΩ, KLU's operating point failed again at typical and slow. Node
   damping, which scales back Newton steps of more than 10 V at a node (it
   cured front_offset's mismatch samples, see Calibration path and coarse
   trim), made it pass at all four corners in 2,485 to 3,246 iterations,
   and the energy deck's in 2,953 (operating points of scratch copies of
   each corner's lane deck). itl2=20 with it failed at slow. Both KLU decks
   carry rshunt and node damping.

   With rx_ctle1 and rx_ctle2 extracted, KLU's operating point failed at fast
   and at cold, with and without the samplers' starting states, and both
   lanes fell back to Sparse in a whole CI run. The singular matrices named
   an inner node of an extracted rppd in rx_ctle2, rx_ctle1's trim bus and
   the code shifters' switches. rshunt=1e9 (1 nS) made the operating point
   pass at typical, slow and fast, and at cold with the samplers' starting
   states; 1e8 passed at cold without them but put SP, VBT and VBFE 3 to
   4 mV away from 1e9. Against 1e11, 1e9 moved them by 0.4 to 0.5 mV at
   typical (operating points of copies of that CI run's lane decks). Both
   KLU decks now carry 1e9.

Energy deck under KLU
   The energy deck's operating point under KLU failed on singular matrices at
   the 0 V sources that split each block's supply for its share of the power.
   Without them the deck's operating point passed under KLU, and the
   transient took 13.0 CPU minutes with the old sources (scratch copy,
   typical), against 19.9 under Sparse with them. The bench now gives the
   slice's energy from its two supply branches alone, and no longer each
   block's share.

   ========  =======  ======  =====  ==============================================
   bench     corner   before  after  run
   ========  =======  ======  =====  ==============================================
   lane      typical  16.5    14.0   ngspice's CPU minutes, ``signoff sim ...
                                     lane``, schematic, 330 bits simulated, 280
                                     compared; before: trapezoid clocks and PWL
                                     drivers, codes CTLE1 0, CTLE2 3; after: sine
                                     clocks, behavioural drivers and rshunt, codes
                                     CTLE1 4, CTLE2 4; both on a shared machine
   energy    typical  26      11.8   before: the CI run under Sparse; after:
                                     ``signoff sim ... energy``, KLU
   ========  =======  ======  =====  ==============================================

   The lane's transient took 10,325 time points and 40,980 iterations after,
   against 15,981 and 57,214 before, and 13.0 CPU minutes against 15.9. It
   gave 0 errors in 280 bits compared, an eye of 197.05 mV and 0.893 UI at
   the sampler input and rnm_eye_error_pct 14.35; the energy came out at
   8.661 pJ/bit, as before. The characterisation adds about 3.7 CPU minutes a
   corner, so a lane corner still costs about twice the 8 minutes planned.

CI before and after
   The minutes of every bench, summed over its corners and samples as CI
   prints them (ngspice's CPU for the lane, energy and blocks benches, wall
   time for the decks), in the CI run before this change and in the CI run
   of this change, both on an 8-core machine; the faults' reruns are not in
   either sum:

   ============  ======  =====  ==============================================
   bench         before  after  what changed
   ============  ======  =====  ==============================================
   lane          86.7    77.9   sine clocks, behavioural drivers, rshunt and
                                node damping; the characterisation's two
                                step transients added about 1.4 a corner
   front_offset  56.9    29.6   node damping, no sample lost
   pi_step       43.2    20.1   KLU, fewer saved nodes, shorter holds
   energy        26.4    12.0   KLU without the per-block sense sources
   deser         14.9    14.7
   front_step    9.0     9.4
   blocks        3.6     4.9    the two step transients
   others        14.7    14.0   frontend_ac, return_loss, sampler, lvlshift,
                                logic
   all           255.4   182.6
   ============  ======  =====  ==============================================

   CI took 44.7 minutes before and 31.6 after. On a 2-core machine the 183
   minutes come to about an hour and a half, within CI's 120 minutes but
   not the hour of the plan (signoff/pending, ci_run_time).

pi_step run time
   pi_step took 5.9 CPU minutes at slow and 19.0 at cold (``signoff sim ...
   pi_step --corner slow`` and ``--corner cold``, ngspice's CPU time read
   while it ran). At cold Sparse's pivoting gave four times the fill-in that
   it gave at slow (42,120 entries against 10,628), and factoring took 59 %
   of the transient. We tried one change at a time on 6 ns pieces of the slow
   deck and counted Newton iterations, because the CPU time of a piece
   varied from 39 to 63 seconds for the same iterations with the load that
   other runs put on the machine. Each piece's data clock crossings were
   compared with the same piece under a 1 ps step limit, the Q-clock trial's
   with the 5 ps piece:

   ==============================================  ==========  ================  =======
   trial                                           iterations  mean shift        kept
   ==============================================  ==========  ================  =======
   Sparse, 5 ps limit (before)                     8,410       +0.03 ps          --
   KLU                                             8,410       unchanged         yes
   7 ps limit                                      7,756       +0.16 ps          no
   20 ps limit                                     7,321       +0.17 ps          no
   clocks as behavioural sources, 5 ps limit       5,347       +0.32 ps          no
   the same, 3 ps limit                            7,643       +0.09 ps          no
   the same, 2.5 ps limit                          8,418       +0.06 ps          no
   only the Q clocks behavioural, 5 ps limit       6,758       +0.11 ps          no
   abstol 1e-10, vntol 1e-5                        8,335       unchanged         no
   ==============================================  ==========  ================  =======

   KLU took the factor time of the piece from 10.1 to 3.5 s at slow and from
   97.9 to 5.4 s at cold, and moved no crossing. Every coarser step moved the
   clocks later, by the mean shift given. The clock sources' corners are
   breakpoints, and the short steps that ngspice takes after each of them
   keep the edges accurate; behavioural sources of the same trapezoids set no
   breakpoints, so they need a 2.5 ps limit for the same accuracy, which costs
   as many iterations as the breakpoints. With behavioural clocks and a 3 ps
   limit the whole run at cold moved one code's reading by 0.21 ps. At cold,
   4 and 3 ps limits took more iterations than 5 ps (10,991 and 12,601
   against 10,048 on 6 ns), so a shorter step does not save Newton
   iterations there, and rshunt=1e12 changed nothing. method=gear with
   maxord=3 ran exactly as before, since ngspice raises the order only from
   one to two. The bench
   now runs under KLU, saves only the nodes that the V_CE list and the post
   script read (about 95 MB against 770 MB), and reads the 64 codes in
   38.15 ns instead of 44 (Clock path and demultiplexer, PI step schedule).
   Full runs, each against the reading of every code before:

   ==================================  ======  ======================  =========  ==========
   deck                                length  CPU minutes             code move  settle
                                                                                  margin
   ==================================  ======  ======================  =========  ==========
   KLU, saved nodes, 1.0 ns holds      39.2    slow 4.4, cold 4.3      0.07 ps    98 ps
   the same, behavioural clocks, 3 ps  39.2    slow 3.4, cold 4.0      0.21 ps    97 ps
   edge from 31, 0.95 ns holds         36.55   slow 3.9, cold 4.4,     0.30 ps    85 ps
                                               typical 4.7, fast 5.6
   edge from 31, 1.0 ns holds (kept)   38.15   below                   0.15 ps    112 ps
   ==================================  ======  ======================  =========  ==========

   These ran as ngspice alone on signoff's deck of each corner, timed by the
   system; the code move is the largest over the 64 codes and the corners
   run, and the settle margin the smallest over the holds. The kept deck
   under ``signoff sim ... pi_step --corner C``, schematic:

   ========  ===========  ===========  ==================  ============  =======
   corner    CPU minutes  CPU minutes  largest step (ps)   INL (steps)   V_CE
             before       after        before, after       before,       after
                                                           after         (V)
   ========  ===========  ===========  ==================  ============  =======
   typical   7.4          3.5          2.47, 2.44          0.42, 0.42    1.304
   slow      5.9          3.8          2.25, 2.27          0.36, 0.36    1.144
   fast      6.5          4.9          2.38, 2.30          0.37, 0.35    1.470
   cold      19.0         5.0          2.37, 2.44          0.46, 0.45    1.282
   ========  ===========  ===========  ==================  ============  =======

   The minutes are ngspice's CPU time. Before, typical and fast ran as
   ngspice alone on signoff's deck, slow and cold under signoff; the
   machine had 8 cores shared with four to eight other simulations. Every
   row is met at every corner: monotonic, no runt pulses or divider slips,
   and no code's reading moved by more than 0.15 ps. The run has 14,910 time
   points against 17,187. The -20 C corners take a fifth to a quarter more
   Newton iterations per time point than slow and typical (10,048 at cold and
   10,572 at fast against 8,432 at slow on 6 ns), so they stay above the 4
   minutes planned.

CI time
-------

CPU split against the plan
   The CI run of the change before counted 363 bench CPU minutes without the
   faults' reruns: front_offset 139, the four lanes 113, pi_step 23,
   front_step 18, deser 17, energy 11, blocks 7 and the rest about 35. The
   architecture's split of 120 gives the lanes 32, front_offset 8, pi_step
   10, the flow 15, sampler 8, energy 8, deser 5, front_step 5, retiming 5,
   blocks 4, frontend_ac 4, return_loss 1, logic 2, the drawn stages 3 and
   the faults 10. One ``.ci/run`` of this change on a clean clone (commit
   cb0ca16, 8 cores, with our own lane runs beside it) read, in CPU minutes
   over all corners: retiming 52 for three corners (fast still on its
   Sparse deck when read), energy 19.7, pi_step 25.8, frontend_ac 17.7,
   lvlshift 17.8, deser 16.1, sampler 12.6, front_step 8.6, logic 6.4,
   return_loss 1.3 and the drawn stages 6.3. Its lanes and typical blocks
   failed in the characterisation after 31 and 7 minutes, and we stopped its
   front_offset samples, so those three have no figure from it. A lane
   corner costs about 45 to 55 CPU minutes on a loaded machine (signoff sim
   of this change). With four lanes the sum is about 400, not 180, and the
   lanes, the retiming bench and front_offset are three quarters of it; it
   stands as ci_run_time on signoff/pending.

   After the changes that followed (the retiming readings in
   the lane, front_offset outside CI, the characterisation and short decks
   under KLU with fewer operating points, the logic built once, the lane and
   energy decks at 3 ps), the ``.ci/run`` of commit 806034e on 8 cores read,
   in CPU minutes: lanes 102.7 (20.7, 24.0, 33.5 and 24.4 at typical, slow,
   fast and cold), pi_step 21.1, energy 12.4, lvlshift 12.4, deser 11.1,
   sampler 10.7, front_step 6.5, blocks 5.2, frontend_ac 4.4, the
   frontend_ac fault 4.3, the drawn stages 3.5, logic 2.2 with its fault,
   return_loss 0.4 and tools 1.3, 199.0 in all without the sampler fault's
   blocks rerun, which we stopped with the run (about 5 more). Against the
   plan the lanes take three times their 32, pi_step twice its 10 and energy
   half again its 8; the sum stays over 180 (signoff/pending, ci_run_time).
   The fast lane's 33.5 include a second front deck under Sparse after
   KLU's operating point gave a response that no fit follows.

CPU time of a deck
   The CPU table took a deck's minutes from its files, from the command file
   that signoff writes as a run starts to the log that it writes at the end,
   which on a shared machine is wall time. ngspice's ``rusage`` is no better
   here: this build has OpenMP, so its "Total elapsed time" and "Total
   analysis time" are wall clock too. Two copies of one deck pinned to one
   core read 9.7 s in ``rusage`` and 4.9 s of CPU time in ``/usr/bin/time``.
   Every deck now ends its control section with a shell line that runs
   ``sokami/cpu_note.py``, which reads the CPU ticks of the ngspice process
   above it from /proc, and every command bench runs under ``python3 -m
   sokami.cpu_note run``, which counts the command and all that it started.
   The table adds up the faults' reruns and the drawn stages'
   configurations, and times their other tools (extraction, LVS, a fault's
   build) by their files, marked as wall time.

XSPICE and trtol in the deser bench
   The deser deck took 44,575 time points for 150 ns at typical, 12,075 of
   them rejected. ngspice printed "Reducing trtol to 1 for xspice 'A'
   devices": the XSPICE gates of its PRBS7 generator tightened the
   truncation error check seven times for the whole run, as it must have done
   in the lane's trial of XSPICE file sources (Time step limit, above). The
   data now come
   from a behavioural source of one PRBS7 period written by
   ``benches/deser_data.py``, and the same 150 ns took 17,961 time points. Clock
   sources without breakpoints alone gave nothing (459 CPU seconds against
   433, within the spread of a loaded machine). On 30 ns pieces at typical a
   100 ps step limit, smooth edges on the clock and data, and KLU changed the
   Newton iterations by less than 1 %. A 10 ps limit took 6 % fewer,
   trtol=10 took 11 % fewer but moved every CK05 and output edge by 3 to 5
   ps, and trtol=20 took 37 % fewer and moved them by 13 to 18 ps, so trtol
   stays at its default. The run is now 140 ns, which compares 264 bits after
   the 8 ns settling time.

pi_step's clocks and step limit
   The deck's clocks were repeating PWL sources, whose corners are eight
   breakpoints every 125 ps. Behavioural sources of the same trapezoids
   (checked to 1e-14 V on a small deck) set none, and at cold the run fell
   from 14,910 to 7,836 time points and from 63,766 to 41,633 Newton
   iterations; the 5 ps step limit now sets the time points. A
   10 ps limit stopped with too small a time step in rx_bias Q1 at 2.69 ns,
   and with node damping in Q7 at 0.56 ns. A 7 ps limit ran in 5,661 points
   but moved the step 15/16 from 1.94 to 2.21 ps and the window drift from
   0.15 to 0.42 ps; reading the crossings with a cubic through four points
   gave the same, so the solution moved and not its reading. The limit
   stays at 5 ps.

   On the bench supply network KLU's operating point failed at slow: gmin
   stepping, source stepping and the transient operating point all gave up.
   With rshunt=1e9, 1 nS from every node to ground as in the lane, it
   converged, and at cold the largest step moved by 0.002 ps, the INL by
   0.001 steps and V_CE by 0.8 mV against the run without it.

   With the bench supply network in both, the behavioural clocks delay
   every reading at cold by 0.40 ps against the PWL clocks, which cancels in
   the steps and the INL, and move single codes by at most 0.12 ps about that
   mean. The supply network alone moved them by at most 0.08 ps. The earlier
   runs above kept a deck that moved a code by 0.15 ps, so the behavioural
   clocks stay.

Results
   ``signoff sim signoff/sokami.toml BENCH --corner C``, schematic, one
   corner at a time on the 8-core machine shared with other simulations.
   The CPU seconds are ngspice's own, read from /proc, except the typical
   pi_step run before, which is ``/usr/bin/time`` over the whole ``signoff
   sim`` (post script included), and so is the slow run after. The same
   work varied by up to a quarter in CPU time with the machine's load (533
   and 589 s at cold for equal iterations, 264 and 328 s at typical without
   and with rshunt), so the iterations are the better measure.

   =======  =======  ======  ======  ==========  ===========  =================
   bench    corner   before  after   iterations  figures      figures after
                     (s)     (s)     before,     before
                                     after
   =======  =======  ======  ======  ==========  ===========  =================
   pi_step  typical  405     328     --, 33,679  step 2.435,  step 2.336,
                                                 INL 0.418,   INL 0.363,
                                                 V_CE 1.304   V_CE 1.300
   pi_step  slow     --      322     --          --           step 2.187,
                                                              INL 0.319,
                                                              V_CE 1.137
   pi_step  fast     --      418     --, 44,732  --           step 2.318,
                                                              INL 0.319,
                                                              V_CE 1.466
   pi_step  cold     533     370     63,766,     step 2.436,  step 2.334,
                                     41,677      INL 0.453,   INL 0.398,
                                                 V_CE 1.282   V_CE 1.280
   deser    typical  433     241     149,641,    0 errors in  0 errors in
                                     67,612      284 bits     264 bits
   deser    slow     --      186     --, 48,152  --           0 errors in
                                                              264 bits
   deser    fast     --      279     --, 83,452  --           0 errors in
                                                              264 bits
   deser    cold     437     185     127,590,    0 errors in  0 errors in
                                     54,660      284 bits     264 bits
   =======  =======  ======  ======  ==========  ===========  =================

   The step is the largest of the 64 in ps and the INL in steps. Every run
   was monotonic with no runt pulse or divider slip, and the deser runs
   found no undecided bit. Over the four corners pi_step took 24.0 CPU
   minutes here and deser 14.9. The corners run before and after fell to 74
   % and 49 % of their CPU time, so from the CI run of an earlier change (23
   and 17 minutes on a quieter machine) we expect about 17 and 8 minutes in
   CI, an estimate until CI runs. Neither bench reaches its share of the
   plan, which would take 2.5 CPU minutes a corner for pi_step and 1.25 for
   deser (signoff/pending, pi_step_run_time and deser_run_time). The devices'
   evaluation sets the price of both, mostly the PSP MOSFETs': the matrix
   load is 80 to 90 % of each run. The deser's time points are now set by
   the truncation error and pi_step's by its 5 ps limit.

The blocks bench
   The blocks bench took 14.9 CPU minutes at typical and 36.8 at cold
   (signoff sim of the change before; cold from the lane's characterisation),
   against about 3 a corner in the plan. ngspice's statistics showed three
   costs. Sparse's factorisation took as long as the device evaluation at
   typical, and in the interpolator deck at cold its pivoting filled the
   matrix in to 110,158 entries (31,774 at typical), so factoring took seven
   times as long as loading. The front deck ran seventeen operating points,
   each 750 to 1,100 Newton iterations of gmin stepping, because ngspice's
   first Newton attempt fails on these decks at once. And the front deck's
   two step transients ran on a 2 ps step limit, though they read the output
   only where it has settled.

   We kept five changes. Every deck runs under KLU except the front end's
   two noise runs, which ngspice refuses under KLU and which have a Sparse
   deck of their own. Each KLU deck is also written as a Sparse copy, which
   lane.simulate runs if KLU finds no operating point. The front end's
   common mode comes from the first point of the small-step transient,
   which starts from the same operating point, instead of a separate one.
   The step transients run on a 20 ps limit: the large-signal ratio moved by
   0.01 % (0.906707 to 0.906634 at typical, 0.815768 to 0.815786 at cold)
   and their Newton iterations fell from 10,267 to 933. The demultiplexer
   deck runs on a 2 ps limit, which moved its median delays by 0.11 to 0.14
   ps, as much as the 1 ps run itself carries, at 60 % of the iterations.
   Both trim ends come from one DC sweep of the sign line, whose second
   point falls back to gmin stepping as a second operating point would: run
   as its own ``op``, KLU's operating point of the first trim end failed
   under gmin and source stepping in two bench runs at typical, once with
   the noise runs ahead of it in the same deck and once without, and the
   whole front deck ran again under Sparse (314.6 CPU s in the first). The
   same operating point converged in 651 iterations in a scratch deck, and
   as the sweep's first point in all three runs that had it, so KLU's
   operating points here converge by luck and the Sparse copies stay.

   What we tried and dropped: a ``.nodeset`` on every node from a solved
   operating point (the first Newton attempt still failed, gmin stepping
   took 878 iterations, and every load took eighteen times as long, since
   ngspice walks the nodeset rows at each load); one nested DC sweep over
   the five DAC codes (the step from one code to the next failed Newton and
   fell back to gmin stepping at every code, so it saved no operating
   point); a DC iteration limit of 150 at cold (more iterations, and one
   sweep stopped short); gmin factors of 30, 100 and 1,000 (3,959, 1,626 and
   891 iterations against 745), spice3 gmin stepping and source stepping
   alone (both failed), and rshunt=1e9 (640 to 808 iterations, with SP
   moved by 0.4 mV); a 2 ps limit in the sampler deck, which moved the
   aperture from 16.82 to 17.40 ps and the hysteresis from 2.2 to 0.07 µV,
   so it stays at 1 ps.

   The held latches of the front deck decide some of its figures by chance.
   With the static clock the D180 and E270 masters hold, and the operating
   point leaves each either latched or balanced on its unstable equilibrium,
   depending on the solver's rounding along the gmin path: Sparse left them
   balanced at codes 2 and 4 at typical, KLU at codes 0 and 7 at cold
   (scratch operating points at each code). A balanced master loads SP and
   SN differently, and rx_ctle2's fitted output pole moves by 1.1 to 1.6 %
   at those codes (its zero by up to 0.36 %, its gamma by up to 0.25 % and
   rx_ctle1's output pole by up to 0.3 %). Starting states on the held latches did not survive gmin
   stepping (balanced at four of eight codes at typical), and 10 nA into each
   held master's P side left cold code 0 balanced as well. The item stands
   on signoff/pending as front_deck_latch_state.

   Against the parameter files of the runs before, every other parameter
   moved by less than 0.08 % at typical and 0.03 % at cold, except the DAC's
   full-scale step at cold (0.10 %, 1.7719 to 1.7737 mV, read between
   sweep points 2 mV apart). The Verilator build of the models' eye takes
   about one CPU minute of each run, and the rest is the decks:

   =======  =============  ======  ======  ===============
   corner   deck           before  after   Newton
                           (s)     (s)     iterations,
                                           before, after
   =======  =============  ======  ======  ===============
   typical  front          361.3   93.5    26,665, 13,205
   typical  sampler        216.0   95.8    14,793, 12,852
   typical  interpolator   137.5   52.5    3,620, 3,502
   typical  demux          112.8   34.0    7,102, 4,511
   typical  whole bench    894     343
   cold     front          646.9   126.6   25,377, 17,915
   cold     sampler        534.2   170.0   23,399, 26,010
   cold     interpolator   859.3   72.2    4,963, 4,708
   cold     demux          164.2   37.3    7,087, 4,808
   cold     whole bench    2,208   475
   =======  =============  ======  ======  ===============

   The CPU seconds are the bench's own notes from ``signoff sim`` on a
   loaded machine, and the whole bench is its cpu_minutes figure; the same
   work varied by a quarter with the load (the front deck took 78.9 and
   100.8 s at typical for equal iterations). The front deck's figures after
   include its Sparse noise deck (1,646 and 1,446 iterations). The bench
   now takes 5.7 CPU minutes at typical and 7.9 at cold against 14.9 and
   36.8, still over the plan (blocks_run_time on signoff/pending). What
   remains is fifteen cold operating points in the front end's decks, six
   in the sampler deck (sixteen at cold, where ten points of its DC sweeps
   fall back to gmin stepping), four in the interpolator deck of 10,191
   equations, and the sampler's 1 ps transient. We did not run slow or fast.

   In CI's first run with these decks the fast lane's characterisation
   stopped: under KLU the front deck's operating point at code 3 gave an
   AC whose input stage had a pole at 2.48 GHz against 3.9 GHz at the other
   codes, and a stage fit missed its data by 85 % (lane, fast, .ci/run of
   commit 8c20b92). Sparse had solved the same deck at fast with every fit
   within its limit (the change before). Where a fit misses its data, the
   front deck now runs once more from its Sparse copy and is fitted again,
   and the bench fails only if the Sparse run misses too.

   The same run stopped the slow lane's characterisation: the front deck's
   step transients on their 20 ps limit stopped with too small a time step
   in rx_bias Q6 0.48 ns in, and the note of the Sparse rerun quoted
   ngspice's error, which voids the run. The step reads are back on 2 ps.

Short benches
   Every operating point of frontend_ac and return_loss failed its direct
   Newton iteration on a singular matrix in rx_ctle2's extracted nodes and
   a NaN in the HBTs' self-heating, and converged by gmin stepping in about
   800 iterations on 4,832 equations. Sparse spent as long factoring as
   loading, so one operating point cost about 9 CPU seconds and frontend_ac's
   14 cost nearly all of its 181. Both decks now run under KLU, which reached
   the same solution (SP within 1 nV) in about 4 seconds. At fast none of
   frontend_ac's operating points needed source stepping under KLU, where
   under Sparse eight of them had (see Front-end benches and rx_ctle2
   tails). A reset reloads the whole deck, about 1.2 CPU seconds under KLU
   and more under Sparse, so the AC decks now set each code on the code
   bits' sources (``alter``, at the level of the VDD source) and never
   reset. frontend_ac also reads its top code from the tracking sweep's run
   at CTLE1 7, which is the same circuit with the line driven, so it runs
   13 operating points and no reload, where it ran 14 of each. ctle2_ac, in
   the drawn stage's own configuration, runs under KLU too. ctle1_ac, whose
   rx_ctle2 is schematic, stays under Sparse, because under KLU one of its
   operating points at fast failed gmin stepping, source stepping and the
   transient operating point after 267 CPU seconds; under Sparse the same
   corner met its row in 91 with reloads and 71 without. The deck tests'
   ideal fronts now read their codes from the code bits through
   behavioural sources.

   rshunt would have let KLU solve lvlshift's operating point, but 1 pS from
   every node moved the DAC bit's rise by 31 ps under either solver, through
   the nodes behind the sampler's off DAC switches, so lvlshift stays under
   Sparse without it. Its 17 ns transient sat on the 5 ps limit at every one
   of its 3,420 points. A 10 ps limit halved the run but read the rise
   delays up to 1.5 ps early, and a 20 ps limit up to 4.4 ps. The deck now
   runs under a 20 ps limit with a step pacer, a 20 GHz sine on a dummy
   1 pF for 1.7 ns after each flip, stopped by a second sine 34 periods
   later. It takes about 6,000 iterations, as the 10 ps limit did, and
   reads every delay within 0.25 ps of the 5 ps run. A 10 GHz pacer took
   4,600 iterations but moved delays by up to 1.1 ps.
   In CI's run of commit 8c20b92 the paced deck stopped at slow with too
   small a time step in rx_bias Q1, 0.35 ns into its run, before the first
   flip, where the 20 ps limit held alone; the deck is back on its 5 ps
   limit, and its CPU time with it.

   The sampler deck runs 37 operating points and 36 transients of 176
   points a sample, about half of its time in each. A 10 or 20 ps step
   limit stopped on too small a time step in the HBTs of the bias unit and
   the latch.
   Skipping the direct Newton attempt (noopiter) saved 10 % of the
   iterations in sample 1 and cost 21 % more in sample 2. KLU cut the
   factoring from 9.6 to 6.2 of about 40 CPU seconds but took 6 % more
   iterations, which leaves no gain that stands out of the machine's spread,
   so the deck is unchanged.

   `make logic` now builds the Verilator program of the logic bench and the
   Icarus image of the reset test once, and the logic bench, the blocks
   bench's models and the lane's training run them. The logic bench ran 74
   CPU seconds with its own build and runs 23 without it (typical, this
   machine); the build takes about 50.

   ===========  ========  ======  ======  ======================================
   bench        corner    before  after   figures that moved
                          (s)     (s)
   ===========  ========  ======  ======  ======================================
   frontend_ac  typical   181     67-68   ctle2_pole_top_ghz 24.097 to 24.096;
                                          output_pole and the rows' figures
                                          in their sixth digit
   frontend_ac  slow      --      65-80   --
   frontend_ac  fast      about   65-84   --
                          960
   frontend_ac  cold      --      74-79   --
   return_loss  typical   25.3    11-12   none (10.139 dB)
   return_loss  slow      --      11      --
   return_loss  fast      --      11-12   --
   ctle1_ac     typical   71      50      none (0.922402)
   ctle1_ac     fast      91      71      none (0.862749)
   ctle2_ac     typical   29.2    12-14   none (15.3663 dB)
   ctle2_ac     slow      --      14.8    --
   ctle2_ac     fast      --      16-17   --
   lvlshift     typical   162     90      within 0.25 ps: dac rise 1.1096
                                          to 1.1094 ns, pi fall 0.53022 to
                                          0.52998, trim fall 0.91287 to
                                          0.91265, the rest less; levels
                                          reached, all
   lvlshift     fast      --      86      --
   sampler      typical   34-39   --      unchanged deck, per sample
   front_step   typical   111     120     none; one reload fewer, which
                                          the machine's spread hides
   logic        typical   74      23      none (0 failures, 0 unknown
                                          outputs, 200 ppm, dither 0 ps)
   ===========  ========  ======  ======  ======================================

   The figures are ngspice's own CPU seconds from each deck's note (the logic
   bench's from its command note), from ``signoff sim`` of one corner at a
   time on a machine shared with other simulations, where equal work varied
   by up to a fifth: with reloads frontend_ac read 68 to 78 at typical in
   four runs and 65 at slow, and 80 at slow without, so a range gives every
   run of the final deck and of the one before it. The fast frontend_ac before is the 16
   minutes of the run noted above, and the other corners' figures before
   were not measured again. ctle1_ac's figures before already skipped one
   reload. Over four corners frontend_ac now takes about 4.8 CPU minutes
   against the plan's 4, return_loss 0.4 over its two corners against 1, the
   sampler about 12 for 20 samples against 8, and front_step about 7.5
   against 5 if the other corners cost what typical does (signoff/pending).

Lane length
   The lane ran 330 bits and compared 280, where the rows ask for 254. It
   now runs 314 bits (19.625 ns). The 3 ns start-up, which the rotation
   search and the word alignment need, stays as it was, and from the first
   CK2G edge after it the run holds 33 or 34 words within every corner's
   capture window, one word more than the rows need at any phase of that
   edge (tests/test_lane_scan.py). The cut is 1 ns of 20.6, about 5 % of the
   lane's own deck or 1 to 1.5 CPU minutes a corner. The retiming bench's 16
   to 23 CPU minutes a corner go with that bench (Demultiplexer retiming,
   Retiming in the lane).

   The first slow run of 314 bits, with the edge code on PWL sources,
   reached its end at 19.625 ns under KLU and then stopped with too small a
   time step (2.5e-24 s) in the neighbour's rx_input Q2, after 303 iterations
   on its last point. A second run that stopped 10 ps earlier, off the
   drivers' edges, failed in the same way at its own last point (lane, slow,
   signoff sim of this change). A PWL source's corners are breakpoints,
   after which ngspice restarts its step from a tenth, and the lanes that
   ended cleanly had none. The edge code lines are now behavioural sources
   of time like the drivers, which set no breakpoints, and the run ends on
   its last bit boundary again.

Energy bench
   CI's energy run (commit cb0ca16) took 19.7 CPU minutes, all of it under
   KLU: its operating point needed dynamic gmin stepping (1,571 iterations)
   but did not fall back to Sparse. Netlist expansion and parsing took 74 s,
   and the transient 14,671 iterations over 3,575 time points, every one at
   the 2 ps limit, with 1,015 of its 1,228 seconds in loading the devices.
   An iteration costs about twice a lane iteration, because the sixteen
   rx_deser4 and rx_cmosdiv add 2,446 MOSFETs to the core's 1,226. The
   start-up is 3 of the 7.125 ns, but the slice's VDD branch fills with the
   pattern until then: over a 64-bit window from 1, 2 and 3.125 ns CI's
   run reads 9.05, 9.38 and 9.69 mW on VDD (8.839, 8.863 and 8.890 pJ/bit),
   so a shorter start-up would read the deserialisers before they carry the
   pattern, and it stays. A 4 ps step limit stopped at 2.71 ns with too
   small a time step in rx_bias's Q6, after 10,322 transient iterations for
   703 time points; the run that followed at 2 ps had reached 2.34 ns in
   about the same CPU time when we stopped it (energy, typical, signoff sim
   of this change). The coarse step gains little before it stalls, so the
   limit stays at 2 ps and the bench is as it was (signoff/pending,
   energy_run_time).

Lane step limit
   The lane's first deck runs at a 3 ps step limit instead of 2 ps. We ran
   the decks that signoff had written for the lanes of this change's
   circuits at 3 ps: at typical and fast, against their own 2 ps runs,
   SP - SN differed by at most 3.6 and 4.2 mV (1.3 and 1.5 mV rms) on an
   eye of 191 and 230 mV, and the crossings of CK2G and of every word
   output by less than the 0.5 ps of the comparison grid; cold and slow
   (with the stepped edge code) ran through with no stall. The time points
   fell from 10,336 to 6,901 at typical and from 10,325 to 6,894 at fast,
   and ngspice's analysis time from 1,715 to 1,061 s and from 2,176 to
   1,459 s on a loaded machine. A 4 ps limit stopped with too small a time
   step in rx_bias Q6 at 2.42 ns, as the energy deck did at 2.71 ns, and an
   iteration limit of 40 did not help. The energy deck of this change ran
   at 3 ps in 2,404 time points against 3,575 and read 8.896 pJ/bit (VCC
   132.54 mW, VDD 9.79 mW) against 8.890 at 2 ps in CI's run of commit
   8c20b92 (132.54 and 9.69 mW), so its first deck runs at 3 ps too. The
   deck with the samplers' starting
   states and the Sparse deck, which run only when the first fails, keep
   2 ps. An earlier lane read 5.8 mV at most and 1.5 mV rms at 3 ps, and
   we kept 2 ps then (Lane run time). We take the 3 ps limit now because CI
   cannot carry four lanes at 2 ps within its CPU budget: the error is
   about 3 % of the eye, against the slow eye's 63 mV of margin over its
   60 mV row and the model's 8.6 % against its 20 % row, and it does not
   move a word output's edge.

Lane bench
----------

Stand-in latches
   The behavioural latches of the first closure held their nodes with no DC
   path, so the operating point failed with a singular matrix. A 1 GΩ leak on
   each held node cured it. The stand-ins stay in tests/behavioural and never
   enter the product lane.

AC coupling at the operating point
   A driver that held its first bit charged the 100 nF coupling capacitors to
   half the swing, and SP − SN sat about 120 mV off zero for the whole run,
   with about 25 % errors. The driver now rests at zero differential until the
   first bit.

Data phase
   With PI code 0 the data clock sampled near the crossings. The lane runs
   with PID 14 (DCK 85 ps after CKI, on the eye centre at typical) and PIE 30.

Cold start of the transient
   A transient with no operating point solved first failed at its first step in
   the neighbour's PTAT core. The control block solves the operating point
   first and starts the transient from it.

Eye fold
   The first eye fold wrapped at the bit boundary, pairing samples with the
   next bit's label, and a flat-topped eye picked its first phase. The fold now
   spans two UI around each bit and takes the middle of a flat top; the tests
   caught both.

KLU in the energy deck
   Under KLU the energy deck's operating point failed in rx_bias (timestep too
   small in the neighbour's PTAT diode), as one earlier lane run did at 8 ns.
   The lane deck keeps KLU, whose operating point and transient have run at
   every corner since, and the energy deck keeps Sparse.

Clock path and demultiplexer
----------------------------

rx_clkbuf, rx_pi, rx_div2, rx_demux12 and rx_cml2cmos landed in one change,
so their history holds no earlier versions. The notes below come from the
runs of the later changes to rx_clkbuf, rx_pi and rx_div2. Nothing is known of
failures met while rx_demux12 and rx_cml2cmos were designed, beyond the
reasons written beside their devices, and neither cell was changed or run
here.

PI step at the slow corner
   pi_step read a 16.5 ps step from 15 to 16 at slow. Its reading window
   opened 0.8 ns after the line changed at the 1.2 V side, while the level
   shifter's rising output needs up to 0.9 ns at slow, so the window saw the
   old code. The bench now finds when each line turns at rx_pi and reads a
   code only after the later latch node has crossed and the cells have
   settled; the post script fails the run when a hold is too short.

Bias stand-in hid the headroom
   The bench's bias was a fixed 250 µA into a replica, while rx_bias is PTAT.
   With the fixed bias every interpolator device met V_CE at fast, whereas
   the lane with rx_bias read 1.542 V on the keep-alive tail of rx_pi, and
   V_BC reached 0.39 V in rx_pi and 0.41 V in the input buffers at slow.
   pi_step now runs on rx_bias.

Input buffers forward-biased by the bench clock
   A bench clock that peaks at VCC drove the input buffers' bases above their
   collectors by 0.41 V at slow, and no output level served both these
   buffers and the interpolator behind them. rx_clkbuf now takes its inputs
   through 100 fF MIMs and sets its own input level, about VCC − 0.35 V, from
   its load node, so every buffer's V_BC is independent of its driver.

Weak sign switches
   An hv NMOS at an emitter node near 1.3 V has little overdrive with its
   gate at VCC. The 60 µm sign switches dropped 0.47 V with 15 cells on at
   slow, and the unit cells sat at V_BC = +0.27 V. They are 100 µm now, which
   drops 0.34 V and leaves the cells at +0.17 V at slow (operating point, code
   63).

Keep-alive tails at fast
   The keep-alive tails under idle pairs reached 1.542 V of V_CE at fast in
   the lane. They are plain rppd bleeds of about 40 kΩ now, which cannot
   break down, and the loads went from 270 to 175 Ω so that the pair carrying
   the most current stays within 0.3 V of forward V_BC at slow.

Cells without a path during a step
   With the I switch driven from the line's inverter and the Q switch from a
   second inverter behind it, one switch always opened before the other
   closed. During a step the cell's collector fell to ground, with V_BC of
   0.66 V at slow and 0.85 V at fast. Each switch now has its own inverter on
   its own side of the level-shifter latch (rx_pi takes L and LB), so the
   closing switch follows the side that falls and no cell floats. Note that a
   switch turns only when its gate is near VCC, which waits for the latch to
   finish, so both switches turn at about the time the later latch node
   crosses.

Sign steps settle slowly
   The sign switches' gate charge lifts the emitters of the idle pairs by up
   to 0.6 V, and the code reached by a sign step creeps for about 1.2 ns at
   slow after the lines have turned. That is within one CDR update but not
   within one bench hold, so pi_step holds those codes 1 ns longer.

PI step schedule
   The holds were 1.15 ns, and the post script's settling check left about
   285 ps of each one unused at every corner: a reading needs 350 ps after
   the later latch node crosses, a window of two and a half periods and
   200 ps before the next step. With 0.95 ns holds the check still passed
   with 85 ps, but at fast some codes' readings moved by up to 0.30 ps,
   because the phase there still creeps by about 0.3 ps within one window
   (window_drift_ps 0.32). With 1.0 ns holds no code moved by more than
   0.15 ps at any corner, and the check passes with at least 112 ps. The
   edge interpolator now starts at 31 instead of 32, so that its sign steps
   (31/32 and 47/48) fall on the data interpolator's (63/0 and 15/16) and
   the two share the longer holds after steps 1 and 17; the step from 31 to
   32 is the data interpolator's reading. The sweep takes 38.15 ns instead
   of 44 (Lane run time, pi_step run time).

Reading window alignment
   A fixed window of two periods held three, four or five clock crossings
   depending on where it fell, which weighs rising and falling crossings
   unevenly, and the cold run stopped on a window with three. The window is
   now half a period longer and the reading takes its last two rising and two
   falling crossings.

Divider headroom
   With the PTAT tails the clock pairs of rx_div2 reached 1.51 V of V_CE at
   fast and its data pairs 0.32 V of forward V_BC at slow. The common-mode
   resistor went from 450 to 670 Ω and the loads from 473 to 400 Ω.

Level shifter into large switches
   rx_lvlshift drives its loads straight from its latch, and the latch's
   0.6 µm pull-ups must stay weak so that the pull-downs win at ss and
   −20 °C. At slow the interpolator line turned in 0.91 ns and a sampler DAC
   bit in 1.9 ns, but CTLE2 bit 2, whose 320 µm of switches hang on the
   latch, did not cross VCC/2 within 8 ns at any corner run, and CAL took
   8.0 ns to rise at slow (lvlshift bench); on the circuits just before the
   repair CAL rose in 2.53 ns at slow (lvlshift, slow, schematic). A scratch
   probe that flipped every front-end bit, a sampler's sign and its bit 3 at
   once found two more lines that missed their levels within the hold at
   slow, CTLE2 bit 0 (80 µm a side) and the FTRIM sign (80 µm a side, 7.8 ns
   to cross VCC/2), and the sampler DAC sign (40 µm a side) took 7.05 ns to
   come within 10 % of its rail.

   Buffering every shifter would add two inverter delays to the CDR's
   latency and eight MOSFETs to each of the 36 interpolator line shifters
   in the lane, whose output inverters were taken out for that reason (Lane
   run time, First full lane). The heavy lines now take rx_lvlshift_strong,
   the same latch with a two-stage hv inverter taper on each side: the
   three CTLE2 bits, CAL, the FTRIM sign and the four sampler DAC signs. The
   lvlshift bench now flips the FTRIM sign and the DAC sign as well. The
   output stage was sized on the scratch probe at slow, by the time CTLE2
   bit 2 took to come within 10 % of its rail:

   .. list-table::
      :header-rows: 1

      * - buffer on each side
        - CTLE2 bit 2 within 10 %, later edge (ns)
      * - none
        - not within the 8 ns hold
      * - one inverter, 4 + 10 µm, behind the plain latch
        - 4.0
      * - one inverter, 6 + 14 µm, latch pull-ups 1.2 µm, pull-downs 6 µm
        - 3.1
      * - taper, 1 + 2.5 µm then 10 + 24 µm
        - 2.3
      * - taper, 1 + 2.5 µm then 6 + 14 µm (kept)
        - 2.7

   The kept taper leaves the latch as it was. Every kind of bit now reaches
   its levels at every corner (lvlshift, schematic, rise / fall in ns from
   the 1.2 V edge to the later node past VCC/2):

   .. list-table::
      :header-rows: 1

      * - bit
        - typical
        - slow
        - fast
        - cold
      * - CTLE2 bit 2
        - 1.15 / 1.20
        - 1.73 / 1.80
        - 0.87 / 0.89
        - 1.35 / 1.40
      * - CAL
        - 0.80 / 0.78
        - 1.26 / 1.23
        - 0.58 / 0.55
        - 0.96 / 0.95
      * - FTRIM sign
        - 0.83 / 0.89
        - 1.30 / 1.39
        - 0.60 / 0.64
        - 0.99 / 1.07
      * - sampler DAC sign
        - 0.78 / 0.84
        - 1.23 / 1.32
        - 0.56 / 0.61
        - 0.93 / 1.02
      * - PI line
        - 0.47 / 0.53
        - 0.82 / 0.91
        - 0.31 / 0.35
        - 0.61 / 0.70

   The lane carries 14 of the buffered cells (nine in the slice, five in the
   neighbour's front end), 112 MOSFETs more: 1,380 instead of 1,268. The
   cells draw no static current beyond leakage, 0.1 nA each at slow, and
   flipping a 320 µm line up and back drew 3.6 pC from VCC against 5.1 pC
   for the plain latch, whose pull-down fights its pull-up while the load
   charges slowly (scratch deck, typical, switch gates with sources and
   drains at VSS).

Samplers with a static clock
   A sampler whose clock sits balanced, as behind an AC-coupled buffer at
   rest, gave no operating point. Held high through 2 × 50 Ω, as in the
   sampler bench, it solves in a few seconds. pi_step still loads the
   clocks with copies of the sampler and demultiplexer clock inputs.

Demultiplexer retiming
----------------------

D0's first cell captured at its input's transition
   In the slow lane on the extracted CTLE stages (CTLE1 4, CTLE2 4, PID 10),
   D0 crossed zero 37.7 to 45.0 ps after DCK's rising edge, and C4I rose 22.4
   to 24.2 ps after it, so the first 1:2 cell of D0 captured while its input
   moved. It took the old bit on 69 of 69 toggles only because 24 to 54 mV of
   the old level was left. The cause is structural: rx_div2's I latch moves
   on the DCK edge on which D0 decides, and rx_core gave C4I to D0's and E90's
   first cells. C2 moves on C4I's rising edge, with those cells' outputs, so
   their second-level cells had about 19 ps of hold. The first retiming bench
   read the same case (retiming, slow, schematic with the extracted CTLE
   stages, before the fix):

   .. list-table::
      :header-rows: 1

      * - stage
        - setup (ps)
        - hold (ps)
      * - first 1:2 of D0 and D180
        - 112.2
        - 3.8
      * - first 1:2 of E90 and E270, normal code
        - 83.7
        - 29.5
      * - first 1:2 of E90 and E270, scan ends (±12 codes)
        - 60.6
        - 9.2
      * - second-level 1:2 cells
        - 166.0
        - 18.8

   Each first cell captures on both edges of its 4 GHz clock, so only the
   edge time modulo 125 ps counts. D0's and D180's first cells now take the
   other phase (D0 on C4Q, D180 on C4I). The edge streams' transitions move
   with ECK over the scan, and their first cells take late copies of C4Q
   (E90) and C4I (E270) from a new cell, rx_clkdelay, placed at the middle of
   the window that every scan position shares. The sequencer's eye scan now
   spans ±12 codes instead of ±16, because no fixed phase keeps 20 % of the
   bit over ±16 (logic bench, 0 failures with the new reach).

Word order with C2 from C4Q
   The first re-phasing took C2 from the Q latch of a divider on C4Q, which
   put C2's edges away from all four streams' first-level outputs (60 ps of
   setup and 72 ps of hold in the second-level cells at slow). But D180's
   words then held the sample before D0's, and the retiming bench's bit
   comparison read 41 errors in 160 bits. D180's and E270's first cells now
   take their C4 swapped, which moves their words by one sample and their
   first-level outputs by half a C4 period, and C2 stays on the divider on
   C4I. The outputs keep their order (benches/lane.py ORDER, the real-number
   models and rx_capture are unchanged), and the retiming bench checks it: the
   data bits against the PRBS, and the edge bits against the data bits that
   they must equal at the two scan ends.

Delay of the edge streams' clocks
   Over the scan at slow, before the forward V_BC repair of the sampler and
   1:2 cell loads, E90's transitions spanned 44 to 98 ps after DCK's
   rising edge (modulo 125 ps), so every position shared about 71 ps, centred
   near 133 ps, and the late copies needed about 35 ps from C4 at the latch
   tails. The repair moved the samplers' outputs about 10 ps earlier, and the
   late copies now need about 25 ps at slow and at typical. Because the
   sampler's clock-to-output and the divider's path move together, the delay
   needed is nearly the same at every corner, while any delay of CML stages
   moves with the corner. rx_clkdelay
   with 12 fF MIMs on its first stage gave 37.3 ps at slow and 20.9 ps at fast
   (scratch deck, the cell between an rx_clkbuf and two rx_demux12 loads), and
   at slow its clock came 12.9 ps late against the shared window's middle
   (23.9 ps of hold at the low scan end). Without the MIMs it gives 22.4, 30.6,
   16.7 and 27.3 ps at typical, slow, fast and cold (same scratch deck),
   which we expected to keep the error within about ±8 ps.

Measured margins
   The retiming bench runs the slice on transistors (rx_ctle1 and rx_ctle2
   extracted, the rest schematic) through the channel with PRBS7 at the
   lane's trained codes of each corner, and steps the edge code from −12 to
   +12 and then to the normal code (data code + 16). Each reading takes 2 ns
   that start 2 ns after the code is set, and the edge clock must hold within
   2 ps against DCK over it. The table gives the worst of each kind of stage
   (retiming, schematic with the extracted CTLE stages, this change):

   .. list-table::
      :header-rows: 1

      * - stage, setup / hold (ps)
        - typical
        - slow
        - fast
        - cold
        - limit
      * - first 1:2 of D0 and D180
        - 62.2 / 59.1
        - 64.8 / 55.4
        - 61.1 / 61.4
        - not run
        - 25
      * - first 1:2 of E90 and E270, normal code
        - 55.6 / 66.8
        - 65.8 / 54.7
        - 47.6 / 74.5
        - not run
        - 25
      * - first 1:2 of E90 and E270, low scan end (−12)
        - 80.5 / 41.8
        - 91.0 / 30.6
        - 72.5 / 50.4
        - not run
        - 25
      * - first 1:2 of E90 and E270, high scan end (+12)
        - 33.8 / 88.8
        - 43.3 / 77.6
        - 24.9 / 98.5
        - not run
        - 25
      * - second-level 1:2 cells
        - 95.3 / 63.4
        - 89.0 / 62.3
        - 102.5 / 64.3
        - not run
        - 50
      * - data bit errors, bits compared
        - 0, 160
        - 0, 152
        - 0, 152
        - not run
        - 0
      * - edge bits off their data bits at the scan ends, bits compared
        - 0, 56
        - 0, 56
        - 0, 56
        - not run
        - 0

   At the scan ends the first edge cells' clock sits 4 ps early at typical,
   6 ps late at slow and 13 ps early at fast against the middle of the shared
   window, because rx_clkdelay's delay moves with the corner while the window
   stays put. At fast the high scan end leaves 24.94 ps of setup, 0.06 ps
   short of the row (signoff/pending). The cold corner was not run on this
   change. A clock that holds its place over the corners needs a phase taken
   from the clock period, a fixed-weight interpolation of C4I and C4Q or a
   copy of the data interpolator on swapped inputs, rather than more delay
   stages.

Slow lane
   The lane at slow (lane, schematic with the extracted CTLE stages, trained
   codes CTLE1 4, CTLE2 4, PID 10, this change) read 0 errors in 280 bits
   compared of 330 simulated. Over its transient after start-up the first
   1:2 cells of D0 and D180 kept 64.6 ps of setup and 55.1 ps of hold, those
   of E90 and E270 65.7 and 53.8 ps at the trained edge code, and the
   second-level cells 88.9 and 62.3 ps. Its eye at the sampler input was
   121.1 mV and 0.843 UI, as before, and its ngspice decks took 25.9 CPU
   minutes after 25 of characterisation, on a loaded machine.

Retiming in the lane
   The retiming bench ran the same rx_core with the same channel, neighbour
   and supplies as the lane for another 13 ns at every corner (16 to 23 CPU
   minutes a corner), only to step the edge code. Its readings now ride on
   the lane, which simulates the same circuit, at no extra simulated time.
   The lane steps its edge code from the trained value to +12 codes at 6 ns
   and to −12 codes at 11 ns, through the level shifters' inputs with 50 ps
   edges, as the retiming bench set its codes. The edge streams' first cells
   are read at the trained code from the end of start-up (3 ns) to the first
   step, and at each scan end from 2 ns after its step (8 to 11 ns and 13 ns
   to the end of the run). The edge clock must stay within 2 ps of DCK over
   each reading, or the bench fails. The data streams' cells are read over
   the whole run after start-up, steps included, and the edge streams'
   second-level cells in the three readings. The edge bits are compared with
   the data bits that they must equal at both scan ends, in the words from
   3 ns after each step.

   The data path does not use the edge interpolator, so the bit comparison
   and the eye at the sampler input are read over the whole run as before.
   The edge samplers share the sampler input, though, and their kickback
   moves with ECK, so the lane prints the eye before the first step and over
   the scan apart as a note. The architecture's table of benches still lists
   retiming as a deck of its own.

   The slow lane with the stepped edge code (schematic with the extracted
   CTLE stages, trained codes CTLE1 4, CTLE2 4, PID 10 and PIE 26, 314 bits
   simulated) read:

   .. list-table::
      :header-rows: 1

      * - stage, setup / hold (ps)
        - slow
        - limit
      * - first 1:2 of D0 and D180, whole run after start-up
        - 64.7 / 55.2
        - 25
      * - first 1:2 of E90 and E270, trained code (3 to 6 ns)
        - 65.9 / 54.6
        - 25
      * - first 1:2 of E90 and E270, high scan end (+12, 8 to 11 ns)
        - 43.4 / 77.8
        - 25
      * - first 1:2 of E90 and E270, low scan end (−12, 13 to 19.6 ns)
        - 89.9 / 30.5
        - 25
      * - second-level 1:2 cells
        - 86.5 / 62.2
        - 50
      * - data bit errors, bits compared
        - 0, 264
        - 0, 254
      * - edge bits off their data bits at the scan ends, bits compared
        - 0, 120
        - 0, 96

   The scan ends agree with the retiming bench's slow run (43.3 / 77.6 and
   91.0 / 30.6 ps). ECK held within 0.87 ps of DCK over every reading. The
   eye at the sampler input was 123.5 mV and 0.838 UI over 280 bits, the
   same 123.5 mV before the first step (62 bits) and 131.6 mV over the scan
   (216 bits), so the edge samplers' moving kickback does not close it. The
   largest forward V_BC over the run, 0.542 V, is now in the edge
   interpolator's Q13 at 12.45 ns, 1.45 ns after the step to −12 (0.485 V
   at rx_cml2cmos QT in the lane before; signoff/pending, lane_vbc). The
   largest V_CE was 1.210 V. The lane's KLU deck solved its operating point
   and ran through without a fallback; its ngspice took 22.7 CPU minutes
   (9,825 time points, 38,557 iterations) after 15.8 of characterisation.
   The characterisation and training are from ``signoff sim ... lane --corner
   slow`` of this change; the deck's run after them is the bench's own
   lane() on that run's trained codes and model eye, started by hand after
   the change to behavioural code sources, so the training was not run
   twice.

rx_clkdelay
   Each cell is two stages of rx_clkbuf's design at a sixth of its current
   (one VBT unit, 0.25 mA) with 1 kΩ loads, so its output keeps rx_clkbuf's
   swing and common mode, and each stage has its own AC-coupled input. One
   cell draws 0.62 mA from VCC at typical, its bias dividers included
   (scratch deck of the cell behind an rx_clkbuf with two rx_demux12 loads,
   operating point and a 3 ns transient alike), so the two add 1.24 mA and
   about 0.19 pJ/bit to the energy row. The energy bench was not run on this
   change.

Front-end benches and rx_ctle2 tails
------------------------------------

Stand-in sampler load
   The front-end decks loaded SP and SN with four undegenerated Nx = 2 pairs of
   about 17 fF a side each, several times what the four rx_sampler inputs
   present. A Z_out run with that load put rx_ctle2's output pole at 13.0 GHz
   at slow and 14.3 GHz at cold. With the four rx_sampler cells, two tracking
   and two holding as at every instant of the running clocks, the same run
   gives 24.0 and 26.1 GHz at the top code and 22.6 and 24.0 GHz at the lowest.
   The decks now carry the real cells, and the top-code peaking at slow rose
   from 12.6 to 13.5 dB.

V_CE of the rx_ctle2 tails
   At the operating point the tails sat at 1.42 to 1.48 V at fast, and
   front_step showed the fixed peaking unit at 1.64 V over a long run on a
   crest of the die's ripple. A 1.1 kΩ rppd in each tail unit's collector takes
   0.23 V off, in step with the unit current. The worst rx_ctle2 device is now
   at 1.40 V at fast (front_step, schematic).

V_CE of rx_bias's helper
   The VBT base-current helper Q7 reached 1.516 V at fast over front_step's
   transient and 1.511 V over the lane's, on the ripple's crests, with 2.5 kΩ
   over it. With 3.2 kΩ front_step at fast read 1.486 V there (front_step,
   fast, schematic), but the characterisation's front-end deck then had no
   operating point at typical, with the timestep too small in rx_bias's core
   transistor Q1, KLU's operating point of the slow lane failed at the same
   device, and front_offset lost a fourth mismatch sample the same way. The
   helper carries about 45 µA, so the resistor does not move the bias; the
   core's operating point is what is fragile. The resistor is back at
   2.5 kΩ and the two V_CE rows are open (signoff/pending).

   A second attempt with 3.5 kΩ, once KLU's decks carried rshunt and node
   damping, read 1.466 V in the lane and 1.474 V in front_step at fast, and
   the lanes ran at every corner. But front_step had no operating point at
   cold (too small a step in a sampler's Q20 in the transient operating
   point), and two of front_offset's mismatch samples lost theirs in
   rx_bias's Q1 with node damping (CI run of that change). The resistor is
   back at 2.5 kΩ again; the cure is in rx_bias's core, whose start-up a
   scratch run also showed ringing.

   The helper follows VCC one for one, because its emitter is held at VBT by
   a MIM, so the cure is less ripple at the die and more drop in R20. With
   the damped decoupling the die sees about 56 mVpp. R20 is now 3 kΩ
   (rppd 1 × 11.33 µm). Q7 reads 1.479 V at fast over front_step's
   transient, front_step at cold solves its operating point (1.285 V), and
   the fast lane reads 1.460 V with no errors in 280 bits compared (lane,
   fast, schematic with the extracted CTLE stages, 330 bits simulated).

   The operating point at fast is still fragile. With 3 kΩ eight of
   frontend_ac's eleven operating points at fast failed gmin stepping and
   needed source stepping, and the bench took about 16 minutes at that
   corner against 3.4 to 4.5 at typical and cold. With 2.8 kΩ front_step at
   fast read 1.488 V, but frontend_ac's operating point at CTLE1 code 5 and
   fast failed gmin stepping, source stepping and the transient operating
   point. The same three operating points in a row (codes 7, 6 and 5)
   converge directly with 2.8 kΩ on the former 20 pF supply, and with
   2.5 kΩ on the damped one (scratch copies of the fast deck), so the
   failure needs both changes. Its cause is not found (signoff/pending,
   fast_operating_point). frontend_ac now runs under KLU, where none of its
   operating points at fast needs source stepping and the corner takes 84
   CPU seconds (CI time, Short benches).

Ringing of the bias core
   The 1 ns ringing that a transient of a front_offset mismatch sample showed
   in rx_bias was the deck's supply, not the core. front_offset, frontend_ac,
   return_loss, lvlshift, pi_step and the characterisation each fed VCC
   through 1 nH and 0.1 Ω into about 20 pF of plain MIM, whose impedance
   peaks at 81.6 Ω near 1.07 GHz, and VBT and VBFE rang with it. deser and
   deser_capture had their own networks, and the sampler deck an ideal
   source. A double-injection check of rx_bias's loops found them
   stable. Every deck is moved onto the damped network of benches/env, and
   tests/test_supply.py checks each one.

Ripple build-up
   The package resonance builds the die's ripple up over its first period: the
   first crest is 30 mV above the operating point and the later ones 40 mV.
   front_step therefore starts its pattern so that both long runs reach the
   pads near the second crest (6.7 ns at typical).

Lone bit without a channel
   front_step drove the pads directly, so the lone bit after a run of seven
   arrived at full swing and the top code boosted it (363 mV at typical and
   390 mV at slow). The case that matters is a ±350 mV run followed by a
   lone bit that the channel has shrunk. The deck now drives the lane's
   800 mVppd, 100 Ω driver with 15 ps edges through the coupling capacitors
   and the channel model. The top code goes through the 14 dB channel and the
   lowest code through a 3 dB channel of the same model, which ``make
   channel`` builds beside it. Through 14 dB the lowest code would lose the
   lone bit to ISI alone, because the pulse's first post-cursor is near half
   its main cursor and code 0 droops at 8 GHz (3.4 dB at slow), and that
   tests no compression.

   Each lone bit is read at its decision instant: its start at the driver,
   plus the mean delay of the pattern's six crossings at SP, plus half a UI.
   An edge at SP that never comes, as when a lone bit does not cross, leaves
   its code without figures. The long-run levels are read a bit and a half
   ahead of each node's own crossing out of the run, because through 14 dB
   the pads' edge has begun half a bit ahead of that crossing. The stages'
   gains on the long runs replace the compression figures, whose small-signal
   reference needed an AC run (see front_step run time).

   Through the channels the top code misses the 150 mV row at every corner,
   and the lowest code meets it, by 1.1 mV at cold (front_step, schematic
   with rx_ctle1 and rx_ctle2 extracted, one run a corner). The top code's
   miss is on signoff/pending. No circuit was changed.

   =======  ===============  ============  =====  =======
   corner   top code,        lowest code,  V_CE   CPU
            14 dB (mV)       3 dB (mV)     (V)    (s)
   =======  ===============  ============  =====  =======
   typical  145.9            208.6         1.354  183
   slow     139.5            153.6         1.264  163
   fast     140.3            245.8         1.515  159
   cold     144.0            151.1         1.288  160
   =======  ===============  ============  =====  =======

front_step run time
   front_step took 18 CPU minutes over the four corners in the CI run before
   this change, against 5 planned. Most of it was the 2 ps step limit over
   8 ns a code, and four operating points, because each code's AC run solved
   its own. We measured each lever at typical by the user time of the whole
   run (ngspice, one thread, and the V_CE scan):

   ======================================  =====  ==============================
   deck                                    CPU s  what it bought
   ======================================  =====  ==============================
   before, no channel, 2 ps, clocks        325
   running from the start, 16 zeros of
   lead-in, an AC run at each code
   channel, clocks at rest until the       291    time points of a code from
   pattern, eight zeros of lead-in                5,646 to 4,348
   step limit 5 ps                         199    a code's transient from 100
                                                  to 55 s
   no AC run                               170    its operating point took 22 s
                                                  at the top code and 11 s at
                                                  the lowest
   step limit 3 ps                         224    the lone bit 0.6 mV nearer
                                                  the 2 ps reading at cold
   step pacer through the pattern,         183    the settle's time points from
   20 ps limit ahead of it, kept                  about 1,770 to 265
   ======================================  =====  ==============================

   A coarser step reads the lone bit low. At cold the lowest code read
   151.7 mV at 2 ps, 150.5 at 3 ps and 149.9 at 5 ps, across the 150 mV row,
   so a plain 5 ps limit does not serve. A 10 ps limit took the run to 122 s,
   with the lone bit 2.5 and 5.0 mV below the 2 ps reading at typical, but it
   stopped with too small a step in rx_bias's core once the clocks moved by
   10 ps, and at 20 ps it stopped in the same core. The clocks as clipped
   sines, a behavioural source that sets no breakpoints, stopped in a sampler
   at 10 ps.

   Half the time points went to the 5.3 ns of settle ahead of the pattern,
   where nothing switches, so the step limit is now 20 ps and a pacer holds
   the step through the pattern: a 35 GHz sine on a dummy 1 pF from
   clock_start on, whose truncation error keeps the step near 1.5 ps. It read
   151.1 mV at cold. A 23 GHz pacer read 1 mV below the 3 ps limit at
   typical. The settle itself stays, because the first crest of the die
   ripple is 10 mV lower than the second and a pattern on it would read V_CE
   low.

   The operating points under KLU start with dynamic gmin stepping and take
   3,216 and 1,885 Newton iterations. Under Sparse they take about 610
   (7.6 and 6.6 s), but Sparse's transient of the lowest code took 111 s
   against KLU's 57 s at 5 ps, so the deck stays on KLU.

   Over the four corners the deck now takes 11.1 CPU minutes (159 to 183 s
   a corner, on a machine with every core busy), against the 5 planned
   (signoff/pending, front_step_run_time).

Logic
-----

Trim bisection wrapped
   The middle of a trim interval was taken in five signed bits, so −15 + −8
   wrapped to +9 and the coarse trim jumped to +4 mid-search, ending at −15
   (loop bench, one sampler 60 mV beyond the others). The sum and the width of
   the interval are now taken in six bits, and the loop bench has cases with a
   front-end offset of ±35 mV, near the end of the coarse trim's range.

Ties of eye width
   At −200 ppm CTLE1 codes 2 and 3 both scored 28 open offsets and the first
   won, so the chosen code followed the sign of the frequency offset (loop
   bench). Equal widths now go to the code with fewer crossings counted over
   the scan. The margin of the code search (below) has since replaced this
   rule.

Code search chose by noise
   On the model at typical, 15 of the 16 code points scored 23 to 28 open
   offsets of 33 and moved by up to two from run to run, so the widest eye
   followed the noise: six seeds gave six CTLE pairs, and the codes chosen at
   +200 and −200 ppm (CTLE1 4 and 1, CTLE2 1 and 1) were not those at 0 ppm
   (0 and 2), which failed two checks of the logic bench. Each sweep now keeps
   the middle code unless another eye is wider by more than SEARCH_MARGIN
   (four offsets at reset), and takes the code nearest the middle among those
   within the margin of the widest. The loop bench's jitter grows by 8 ps a
   code instead of 2, so that its best codes still stand out of the margin,
   and a case at 2 ps a code shows the middle codes kept.

Alignment on a run already passed
   The first alignment moved the boundary onto the run of seven ones that it
   had just found, which was already on its way into a word, so the next word
   to open on a run came 126 words later and the bench could not tell the
   alignment from chance. It now aims at the run three periods on, past the
   groups that the pipeline (and the three cycles of the detection) slipped
   the old way, and the bench sees that run open a word a few words after the
   alignment.

Sequencer size
   The five trim searches each had their own comparators and subtractors,
   and the sequencer came to about 7700 generic cells in Yosys. One shared
   datapath that takes a search a cycle, and one timer comparator for every
   wait, bring it to about 3700.

Registered settle flag
   Registering the edge interpolator's settle flag for timing let the scan
   start counting on an update that still reported the old offset, so the
   edge was still stepping while its votes were counted and every code point
   but one scored 2 to 9 open offsets (loop bench). The engine now passes
   over the first update after a new offset.

500 MHz paths
   A pre-layout timing estimate on the slow library put the loop's update,
   the vote counts and the PRBS count 4 to 10 ns past the 2 ns cycle, with
   32-input counts, ripple adders and a 16-bit saturating add in one cycle.
   The counts now go by nibbles over two cycles, the update only selects among
   prepared candidates, and the wide counters carry into their high part a
   cycle late. The same estimate still leaves the recovered domain 1.5 to
   2.0 ns short, and the loop latency grew from 5 to 9 ns after the launch.

Real-number models and logic bench
----------------------------------

Verilator build of the models
   The first build of the models alone gave 5 MB of C++ and took about a
   minute, because every module's call of the parameter reader was inlined
   and every small loop was unrolled. The slice's top now loads the file once
   and the other models wait for it, and the bench builds with
   ``--unroll-count 1``. The models with rx_logic now build in about 45 CPU
   seconds.

Codes that never changed
   A level shifter model passed a code on only when its input changed, so
   codes held from time zero never reached the front end, which sat at code
   0. Each level shifter now starts equal to its input.

Cursor on a ringing pulse
   The bit label of an instant follows the pulse's main cursor. On a clean
   rectangular pulse through poles near the grid's Nyquist frequency, the
   bilinear sections ring by 5 %, the peak fell on the first point of the
   flat top, and every label was one bit late. The cursor is now the middle
   of the span around the peak where the pulse stays above half of it.

Noise and ripple cost
   A sine for the ripple at every instant and a Box-Muller pair per
   Gaussian took 29 % of the bench's run time. The ripple is now taken once
   an 8 GHz cycle (it moves by at most 0.16 rad of its period in one) and the
   Gaussians come in pairs from the polar method.

Dither under a frequency offset
   At ±200 ppm the bench first read 104 codes of dither, because the peak to
   peak of 256 updates held the 0.41 code an update that the offset drifts.
   The dither is now taken about the straight line fitted to those updates.

No bias and no clock looked like hangs
   The bench's first limit (40,000 REFCLK cycles) was shorter than the
   logic's own time-out at its reset value (65,536 cycles), so both cases
   read as hangs. The bench now programs a time-out of 16,384 cycles and keeps
   its limit above twice that.

Stability of the code search
   With the search margin of four offsets, we trained the typical sample by
   hand at seeds other than the bench's, with the bench's registers (model,
   not in CI). Every training chose CTLE1 4 and CTLE2 4 with 0 PRBS errors.
   Over these 60 runs the widest CTLE1 code beat code 4 by at most three
   offsets and the widest CTLE2 code by at most four, each once. With a
   margin of three that CTLE2 run (+200 ppm, seed 103) chose CTLE2 3, which
   is why the margin is four. The bench's case with narrow eyes at both
   middle codes leaves them (CTLE1 5, CTLE2 2).

   ==============  =============  ======================
   seeds           frequency      CTLE1 4 and CTLE2 4
   ==============  =============  ======================
   101 to 124      0 ppm          24 of 24
   101 to 118      +200 ppm       18 of 18
   101 to 118      −200 ppm       18 of 18
   ==============  =============  ======================

Dither at the middle codes
   At CTLE1 4 and CTLE2 4 the typical training read 3.95 ps of dither (2.0
   codes peak to peak, seed 1), against 2.06 ps at the codes that the old
   search chose (CTLE1 0, CTLE2 2), and the cdr_dither row failed. The
   two-code dither followed where the eye's centre falls between two
   interpolator codes, not the CTLE code: with the codes given by hand
   (logic bench, model, seeds 101 to 124) 10 of 24 seeds read two codes at
   4, 4, none with the channel 1 ps later, and 13 of 24 at 4, 7 with the
   channel 1.5 ps later.

   Cause. We logged the loop at every update over 8192 updates a run on the
   model. When the centre falls on a code, the early and late counts of two
   groups there differ by −0.6 on average with a spread of 2.3, set mostly by
   which part of PRBS7 the 64 UI hold, while one code either side they
   differ by about 7 (at 4, 4; about 2 a code at 4, 7). Every update voted,
   so the phase accumulator walked across the centre code on these pattern
   votes and left it on both sides, and the integral path, which took every
   vote at 2/1024, carried the frequency register over ±16/1024 code an
   update at 0 ppm. Either alone gives three codes: with the integral step
   cut to a quarter the share of 256-update windows over three codes fell
   only from 85 to 74 % at the worst delay, and one cycle less of latency
   (the vote not registered, which puts its adder into the update's
   selection) only to 82 %. A margin on the two-group vote alone helped where
   the votes change steeply with the code (4, 4) but froze the loop where
   they change slowly (4, 7), and the slow steps then read over 3.2 ps about
   the fitted line.

   Fix. Each update now votes on the last four groups (128 UI, which covers
   PRBS7's period) and only when early and late differ by more than eight,
   and the integral step is 8/4096 code a vote while a lock acquires from a
   cleared register and 1/4096 afterwards (Receiver logic, Clock recovery).
   The frequency register holds two more bits for the fine step; the phase
   accumulator and the latency are as before.

   The windows below are from a copy of the logic bench that logs the loop at
   every update and runs on past its 256 updates, with the codes given by
   hand (model, sample parameters, seeds 401 to 416, 8192 updates each, one
   256-update window every 128 updates, 1104 windows a row); the share is of
   windows over 3.2 ps about the fitted line.

   ============  ===========  ===========  ===============  ==================
   CTLE1, CTLE2  extra delay  mean code    loop as it was   four groups, gears
   ============  ===========  ===========  ===============  ==================
   4, 4          0            59.9         29.2 %           0 %
   4, 4          0.25 ps      60.0         85.2 %           0 %
   4, 7          0.5 ps       57.3         0 %              0.3 %
   4, 7          0.75 ps      57.5         0 %              1.6 %
   4, 7          1.5 ps       58.0         70.3 %           0 %
   ============  ===========  ===========  ===============  ==================

   The windows over 3.2 ps at 4, 7 are windows in which the loop stays on one
   of the two codes either side of the centre and then steps to the other
   once; they read up to 3.6 ps about the fitted line, and none spans three
   codes. With one 256-update window after DONE a run, as the bench takes it
   (the same copy, model, sample parameters, seeds 101 to 112, 0 ppm unless
   named):

   ====================  ==================  ==================
   case                  loop as it was      four groups, gears
   ====================  ==================  ==================
   4, 4, 0 ps            4 of 12, 4.10 ps    0 of 12, 1.97 ps
   4, 4, 0.5 ps          1 of 12, 4.08 ps    0 of 12, 1.97 ps
   4, 4, 1.0 ps          0 of 12, 2.44 ps    0 of 12, 2.40 ps
   4, 4, 1.5 ps          0 of 12, 2.19 ps    0 of 12, 2.36 ps
   4, 7, 0 ps            0 of 12, 2.34 ps    0 of 12, 1.97 ps
   4, 7, 0.5 ps          0 of 12, 2.62 ps    0 of 12, 2.27 ps
   4, 7, 1.0 ps          0 of 12, 2.56 ps    0 of 12, 2.11 ps
   4, 7, 1.5 ps          4 of 12, 4.02 ps    0 of 12, 0.00 ps
   training              3 of 12, 4.06 ps    0 of 12, 1.97 ps
   training, +200 ppm    4 of 6, 3.54 ps     0 of 6, 2.68 ps
   training, −200 ppm    5 of 6, 3.65 ps     0 of 6, 2.85 ps
   ====================  ==================  ==================

   Each cell gives the runs over 3.2 ps and the worst run. Every training
   chose CTLE1 4 and CTLE2 4 and every run had 0 PRBS errors. The worst of
   all is 2.85 ps (−200 ppm, seed 104); at 0 ppm it is 2.40 ps (4, 4 with
   the channel 1 ps later). The margin leaves a dead band: the mean code sat
   up to 0.3 code from that of the loop as it was (60.91 against 60.62 at
   4, 4 with 1.5 ps), so the loop rests on the nearest code or its
   neighbour.

Block characterisation
----------------------

Static latches at the operating point
   With its clock held static, an rx_demux12 did not reach an operating point
   (gmin and source stepping both failed), and the samplers' held latches
   need gmin stepping at every operating point, about 1000 iterations each.
   The characterisation decks therefore stop at the samplers: their outputs
   carry the 4 fF wire to the first 1:2 cell but not the cell itself, and the
   C4 and C2 clocks carry their wire loads only. Each code change costs one
   such operating point, so the interpolator's step table comes from AC runs
   at codes 0, 8 and 16 and the weighted sum of the I and Q responses (code 8
   lands within 0.02 ps of the sum at typical) instead of 64 runs.

Noise after the AC runs
   A .noise run placed after the eight AC runs left no noise1 plot, and the
   bench stopped on the missing spectrum. The noise run now comes first, at
   the lane's codes, on the Sparse solver.

Two poles of one fit
   The two poles of H(s) are interchangeable, and rx_ctle1's upper pole lies
   beyond the 20 GHz of the fit (its fit ran to 10^17 GHz at code 0). Zeros and
   poles are now held below 100 GHz, and the lower pole of each CTLE fit is
   named the degeneration pole. A pole at 100 GHz is unresolved, not measured.

Reading the sampler's decision
   The master follows its input until about 10 ps after the clock's crossing
   at the pins, so a read at the crossing gave no aperture at all. Decisions
   are read 28 ps after the crossing, where a 1 mV input has grown to about
   50 mV and the latch has left the input behind.

Bias without its loads
   The sampler, interpolator and demultiplexer decks first took their bias
   from rx_bias alone. With VBFE unloaded, the follower that drives it ran
   nearly dry, and at the fast corner the interpolator's transient stopped
   110 ps in, with the timestep too small in that follower. These decks now
   carry the whole front end at the lane's codes, and the samplers of the
   interpolator deck take their data from it.

rx_input with its CAL switch
   Once the CAL series switches joined rx_input, its one-pole fit missed the
   response by 34.9 % at typical: the switch with the base adds a second
   pole near 13.7 GHz. rx_input is now fitted with two real poles, and the
   parameter file and the models carry the second as input_switch_pole_ghz.

Static clocks through MIMs
   rx_clkbuf now takes its inputs through MIMs, so the interpolator deck's
   static clocks no longer reached the interpolator and its output moved by
   0.05 nV on a line change. Reading the step from the output's phase with
   8 GHz clocks running worked at typical (2.2 CPU minutes), but at slow the
   operating point failed under gmin and source stepping and the transient
   crawled past 27 CPU minutes. The latency is now the shifter's delay, read
   with static clocks, plus one 8 GHz period for the cell and its output;
   pi_step measures the interpolator's own settling.

Aperture steps at the pins
   A sampler with a few millivolts of systematic offset kicks back more than
   the 2 mV aperture step at its pins, and the bench stopped finding the
   step. Steps are now timed at the data source. Such a sampler still stops
   the aperture scan, because every ±1 mV decision goes one way, so the model
   fault aims at the DAC's least step instead of the offset.

Starting states of the samplers
   The interpolator deck gave each sampler's master a starting state, since
   at slow its operating point failed without one. The same line in the
   front-end deck, whose static clock keeps the D0 and E90 masters tracking,
   stopped the front end's operating point at typical under gmin and source
   stepping, and then held the blocks bench until its time limit, which is
   how a CI run lost the two model rows and the DAC fault. A master given a
   state without its slave also failed in the interpolator deck at typical.
   Only decks whose sampler clocks sit balanced now carry starting states,
   on master and slave alike; an operating point of the interpolator deck
   converged at all four corners with them, and the front-end deck without
   them (op-only scratch copies of the blocks bench's decks).

The sampler deck under the lane's clock
   The sampler deck still clocks the samplers with ideal 0.8 Vppd pulses and
   loads each output with 4 fF, where the lane gives DCK at about 392 mVppd
   and 9.3 V/ns from rx_clkbuf and a first 1:2 cell. We built a deck with
   rx_clkbuf, the 4 GHz divider and its buffers, and each sampler's first
   rx_demux12 on its own C4 phase, under KLU with starting states on the
   latches. Alone it read 16.5 ps of aperture at typical and slow against
   17.8 ps on the ideal clock. On the merged cells of this change (damped
   supply, lower slave and 1:2 loads, late C4 phases for the edge streams)
   its operating point failed at typical after gmin and source stepping,
   with the two rx_clkdelay cells in the deck, with the undelayed phase in
   their place, with 2.5 kΩ over rx_bias Q7 and with Magic's per-finger
   extraction, and the lane, which characterises before it trains, lost
   every corner to it. We took the deck out again; the item stands on
   signoff/pending as sampler_deck_conditions.

Calibration path and coarse trim
--------------------------------

CAL dummy pair
   Under CAL the tail ran through an undegenerated dummy pair (Nx = 1, no
   emitter resistors). Its current split gave about 28 mV σ at S1 against about
   6.6 mV σ from the degenerated pair in operation, so calibration trimmed an
   offset that operation does not have. The dummy pair is gone. CAL now opens
   series switches between the pads and rx_input's bases and ties both bases to
   VICM, so the tail, the pair and every later stage run as in operation.

NMOS series switch
   The bases sit at VICM, about 0.2 V below VCC, so an hv NMOS with its gate at
   VCC has about 0.2 V of V_GS and stays off at every corner (467 GΩ at cold
   for 20 µm). The series switches are hv PMOS with the gate at VSS in
   operation, which gives about 2.2 V of V_SG. The base ties are small hv PMOS
   driven from CALHB.

Pole of the series switch
   An hv PMOS of 0.4 µm has about 9 kΩ·µm of on-resistance and about
   1.2 fF/µm on each side at slow, so its own R·C limits the pole with the base
   to about 15 GHz at any width, against 40 GHz in the plan. We took 24 µm, the
   widest whose pad-side load stays near 60 fF at slow. Its pole with the base
   is 8.8 GHz at slow, 11.8 GHz at cold, 13.3 GHz at typical and 18.8 GHz at
   fast (frontend_ac decks with a switch probe, schematic). Before the retune
   below, the top-code peaking at slow fell from 12.55 to 10.0 dB. The return
   loss fell from 11.2 to 10.1 dB at slow and from 12.0 to 10.2 dB at fast.

Input pole retuned
   frontend_ac reads the input pole with the switch in it, so the ratio of the
   CTLE1 zero to that pole rose to 1.16 at slow. The rx_input MIMs went from
   15.44 to 14.4 µm a side. The ratio is now 0.84 to 0.92 at fast and 1.04 to
   1.06 at slow over the eight CTLE1 codes, and the top-code peaking at slow is
   10.9 dB.

CTLE1 tails at fast
   With the die's 86 mVpp ripple and runs of seven at 800 mVppd, rx_ctle1's
   tails reached 1.56 V of V_CE at fast. A 100 Ω rppd between each emitter node
   and its tails takes 0.15 V off, and the worst is now 1.43 V. A cascode was
   not used, because at cold the tails have about 0.86 V to share. rx_input's
   tail keeps the 0.18 V drop that the old CAL steering switch gave, now from a
   58 Ω rppd.

Base-collector bias of rx_input
   A long run puts the whole single-ended pad swing across rx_input's
   base-collector junctions, 0.32 V forward at slow with V_CB at zero. VICM now
   sits one more load step (35 mV) below VLFE, which gives 0.27 V at slow and
   0.31 V at cold.

FTRIM
   The coarse trim draws binary-weighted PTAT current (21 µA unit) from one of
   rx_ctle1's loads through a cascode on VLFE, so the DAC cells keep their V_CE
   at 1.42 V at fast and the output node sees only the cascode's collector. The
   range is ±40.6 mV at rx_ctle1's output and ±53 mV at the sampler input at
   CTLE2 code 0.

front_offset run time
   Four real samplers with a static clock hold two regenerating latches each,
   and every operating point needs gmin stepping, about 6 to 9 s a point
   against about 1.3 s without the samplers. The bench therefore takes a
   binary search only at CTLE2 code 0 and walks the later codes from the code
   chosen before, twelve operating points in all, about 2 minutes a sample.

Operating points that do not converge
   In the 20-sample front_offset run, samples 2, 8 and 16 each met one or two
   operating points where gmin stepping, source stepping and the transient
   operating point all failed in rx_bias's PTAT core (xbias.xq1), so signoff
   voids those runs. Nodesets on the bias core, a finite common-mode resistance
   on the floating line driver, rshunt and longer iteration limits were each
   tried on sample 8 and none cured it. The other 17 samples give 0.77 to
   3.67 mV.

Node damping
   In the CI run of this change, samples 3, 18 and 20 stopped the same way,
   and sample 2 met six such points and ran past the bench's 15 minutes. Every
   node voltage ended as NaN, after the HBTs' self-heating had reported NaN.
   The deck went on with the offset of the point before, which is where sample
   20's 11.1 mV at CTLE2 code 4 came from. The points also fail as single
   operating points started fresh (scratch copies: sample 2 at FTRIM 3 and
   code 0, sample 3 at FTRIM 0 and 1 at code 1 and at FTRIM 0 and code 4,
   sample 18 at FTRIM 5 and code 4), so the points before them are not the
   cause. With the self-heating off in a scratch copy of the model library,
   the three of these that we tried converged; the bench keeps the
   self-heating. ngspice's node damping, which scales a Newton step of more
   than 10 V back in an operating point, made all five converge, within 4 µV
   of what a DC sweep from the neighbouring CTLE2 code gave where that
   converged (−1.022 mV for sample 18 at FTRIM 5 and code 4). The deck now
   damps every operating point and retries a gmin step after 20 iterations
   instead of 50, and a point without a solution ends the run with an error
   and no figures. Before is the CI run of this change, after is
   ``signoff sim signoff/sokami.toml front_offset --samples 20`` on it, both
   20 mismatch samples at typical from the schematic:

   ==========================  ====================  ==================
   figure                      before                after
   ==========================  ====================  ==================
   samples with a value        16                    20
   offset_max_mv               0.76 to 3.68          0.76 to 3.68
   operating points a sample   12 to 17              12 to 18
   CPU minutes, 20 samples     55 (wall per sample)  37.2 (ngspice CPU)
   ==========================  ====================  ==================

   The 16 samples that gave a value before choose the same trims, and their
   offsets agree within 7 µV; sample 2 reads 1.46 mV, 3 reads 3.68 mV, 18
   reads 2.23 mV and 20 reads 3.34 mV. The eight samples that signoff runs at
   once shared an 8-core machine with other benches, 56 to 241 CPU s a
   sample. A sample that converged before takes about a tenth more Newton
   iterations (sample 1: 21,635 against 19,504, scratch copies), so the
   saving is the failed points' source stepping and transient operating
   points and the samples that ran to the limit.

DC sweeps over the codes
   We tried replacing the operating points by DC sweeps, with B-sources
   deriving the FTRIM and CTLE2 inputs from one swept source, so that each
   point would start from the solution of the point before. It does not pay.
   On sample 1, Newton from the point before failed at each of the five FTRIM
   steps of a sweep over FTRIM 0 to 5, also with the bits ramped in 0.1 V
   steps, and still at two to five of them with 1 MΩ to ground at the nodes
   named below or with rshunt from 10 MΩ to 1 TΩ. It failed at one to three
   of the three steps of CTLE2 codes 0, 1, 4 and 7 on samples 1 and 3. At
   each such point ngspice starts gmin stepping from zero again, and without
   node damping, which ngspice applies to operating points only, so a sweep
   over all 124 points would need close to a hundred cold starts against the
   search's 12 to 18. Two things stop Newton: each code bit flips
   rx_lvlshift's latch, a fold that Newton has to jump, and some nodes float
   in DC once a switch opens: the unselected side of rx_ctle1's FTRIM DAC (YP
   or YN) and its cells that are off, and in rx_ctle2 the emitters of the
   idle tails and of the flat pairs whose tails are off. The circuits are
   unchanged here.

Bit comparison
--------------

Word slips passed the lane's comparison
   The first comparison aligned each 2 Gb/s output with the sent PRBS7 on its
   own and then checked only each shift modulo 8. Outputs D4 to D7 taken one
   word late gave 0 errors in 272 bits, and so did eight outputs from eight
   different words. The eight outputs are now interleaved in the
   demultiplexer's order (D0 to D7 carry slots 0, 2, 4, 6, 1, 3, 5 and 7 of
   each word) into one 16 GBd stream, which takes one shift against the sent
   sequence. The lane prints that shift as the rotation. Both slips, a swapped
   output pair and slots rotated across the word boundary are test cases that
   must count errors (tests/test_bits.py). The deser bench's check already
   compared its four outputs as one stream with one shift, and a test of two
   outputs one word late now holds it to that.

Sampling at the bare clock edge
   The outputs were read at the falling edge of CK2G alone, where the
   deserialiser's flop needs them steady over a window, so a bit that changed
   just after the edge still counted as good. Each output must now hold one
   clean level from the setup time before the edge to the hold time after it,
   and a bit that changes or leaves the clean band inside that window is an
   error. The window is rx_deser4's own, from the deser_capture bench at its
   D and CK2 pins, driven through the real converters (table below, from the
   schematic). Each figure is the worse of the rising and the falling data
   edge, and the pass point is the least time at which shift0 holds the
   captured bit at 1.1 times its clock-to-shift0 delay and still 300 ps after
   the edge, found by bisection to 0.8 ps. The lane takes the window of its
   corner, rounded up to the picosecond, and the widest setup and hold of the
   four at any other corner. The window at slow and cold is about 30 ps wider
   than at typical, so the typical window alone would have been lenient there.

.. list-table:: Capture window of rx_deser4 (deser_capture, schematic)
   :header-rows: 1

   * - corner
     - setup (ps)
     - hold (ps)
     - CK2 to shift0 (ps)
   * - typical
     - 1.1
     - 63.4
     - 198
   * - slow
     - 7.5
     - 88.5
     - 278
   * - fast
     - 0.1
     - 46.4
     - 143
   * - cold
     - 7.9
     - 90.6
     - 273

Crossed corners
---------------

The locked corners move process, passives and temperature together. We also
ran each block's short decks once at the crossings that the specification's
ranges allow, with ``make crossed`` (configuration benches/crossed/crossed.toml,
outside CI, table in build/crossed/). The runs are of the circuits as they
stood on this branch, from the schematic, while other blocks were being
repaired, so a later change to a block needs its own rerun. The sampler deck
ran its nominal sample only, so its mismatch row was not judged here, and the
lane and energy benches were not run at these corners.

.. list-table:: Crossed corners
   :header-rows: 1

   * - corner
     - MOSFET
     - res, cap
     - HBT
     - temperature
     - VDD, VCC (V)
   * - cold (locked)
     - ss
     - wcs
     - wcs
     - −20 °C
     - 1.14, 2.375
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 105 °C
     - 1.14, 2.375
   * - slow_devices_fast_passives
     - ss
     - bcs
     - wcs
     - 27 °C
     - 1.2, 2.5
   * - fast_devices_slow_passives
     - ff
     - wcs
     - bcs
     - 27 °C
     - 1.2, 2.5
   * - slow_devices_fast_passives_hot
     - ss
     - bcs
     - wcs
     - 105 °C
     - 1.14, 2.375
   * - fast_devices_slow_passives_cold
     - ff
     - wcs
     - bcs
     - −20 °C
     - 1.26, 2.625

The passive crossings ran first at 27 °C and nominal rails and then where
they should hurt most: slow devices hot at the low rails (least bandwidth and
headroom beside the fastest passives) and fast devices cold at the high rails
(most gain and peaking beside the slowest passives).

In the results below, the columns are the corners in the order of the table
above (cold, fast hot low, ss with bcs passives at 27 °C, ff with wcs passives
at 27 °C, the same two hot and cold). A limit in brackets is the
architecture's budget, which has no row.

.. list-table:: Crossed-corner results (schematic)
   :header-rows: 1

   * - figure (bench)
     - limit
     - cold
     - ff hot low
     - ss, bcs
     - ff, wcs
     - ss, bcs, hot
     - ff, wcs, cold
   * - peaking at 8 GHz, top code (frontend_ac, dB)
     - at least 10
     - 12.85
     - 13.15
     - 12.35
     - 14.16
     - 12.19
     - 14.25
   * - peaking at 8 GHz, code 0 (frontend_ac, dB)
     - at most 3
     - −2.87
     - −0.23
     - −1.16
     - −1.55
     - −1.44
     - −1.39
   * - first CTLE zero over input pole (frontend_ac)
     - 0.8 to 1.25
     - 1.056
     - 1.021
     - 0.990
     - 1.087
     - 1.004
     - 1.079
   * - input pole (frontend_ac, GHz)
     - 
     - 2.62
     - 3.75
     - 3.77
     - 2.63
     - 3.72
     - 2.65
   * - return loss, worst to 8 GHz (return_loss, dB)
     - at least 8
     - 11.19
     - 11.95
     - 11.91
     - 11.23
     - 11.89
     - 11.23
   * - lone bit, top / lowest code (front_step, mV)
     - at least 150 (own rows)
     - 290 / 198
     - 423 / 333
     - 333 / 234
     - 352 / 289
     - 378 / 255
     - 301 / 256
   * - offset after trim, nominal sample (sampler, mV)
     - at most 8
     - 2.12
     - 2.03
     - 0.04
     - 2.17
     - 0.01
     - run failed
   * - DAC range, + / − (sampler, mV)
     - (±30)
     - 32.1 / 32.1
     - 30.7 / 30.8
     - 29.1 / 29.2
     - 33.3 / 33.3
     - 30.0 / 29.9
     - run failed
   * - runt pulses, divider slips (pi_step)
     - 0, 0 (own rows)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - PI step 15/16 (pi_step, ps)
     - (1.95, INL within one step)
     - 5.56
     - 5.00
     - 6.34
     - 2.58
     - 16.44
     - 2.18
   * - PI steps 63/0 and 31/32 (pi_step, ps)
     - (1.95)
     - 2.21, 2.20
     - 2.02, 1.98
     - 2.40, 2.31
     - 2.00, 2.02
     - 2.28, 2.33
     - 2.07, 2.17
   * - errors, bits compared (deser)
     - 0, at least 256
     - 0, 284
     - 0, 284
     - 0, 284
     - 0, 284
     - 0, 284
     - 0, 284

Every locked and own row that these decks carry is met at every crossing
where its deck ran. The pole and zero of the tracked pair stay together when
the passives move against the devices (ratio 0.99 to 1.09), which is the case
that the shared replica has to hold, and the input pole moves from 2.6 to
3.8 GHz with the passives alone.

What failed or missed:

- The sampler deck does not run at fast_devices_slow_passives_cold. The
  transient stops with a time step too small at 205 ps in the deck's
  diode-connected bias fixture (XQB), and once in the latch's Q2, so no
  sampler figure from signoff at that crossing. The same deck runs at the
  locked fast corner, which differs only in the passives. By hand, the
  deck that signoff wrote ran through with trapezoidal integration, or with
  Gear at reltol 1e-4, chgtol 1e-16 and abstol 1e-13, and both gave 2.12 mV
  after trim and ±32.5 mV of DAC range. The failure is numerical, in the
  project's Gear option with default tolerances, and no circuit fault was
  seen. The project's options were left as they are.
- The offset DAC reaches ±29.1 mV with ss devices and bcs passives, and
  ±29.9 mV at the same crossing hot, against the ±30 mV of the
  specification's sampler description (no row). Its step follows the passives,
  and 15 steps of a nominal 2 mV leave no margin. The nominal sample at the
  locked fast corner reaches only ±28.8 mV (1.92 mV steps), so this miss
  is not special to the crossings; typical gives ±31.3 mV and slow ±33.7 mV.
- The PI step from code 15 to 16 is 16.4 ps with ss devices and bcs passives
  hot at the low rails, the same fault as at the locked slow corner, and 5.0
  to 6.3 ps at cold, fast hot low and ss with bcs passives at 27 °C, against
  3.3 ps at typical and a 1.95 ps step. The architecture's INL budget of one
  step is not met there. The other axis steps stay within 0.45 ps of 1.95 ps,
  and no runt or divider slip appeared.

Crossed corners after the repairs
   We ran ``make crossed`` again on the circuits of this change, after the
   front-end, clock-path and rx_clkbuf repairs (schematic, outside CI; the
   sampler's nominal sample only). The columns are as above.

   .. list-table:: Crossed-corner results after the repairs (schematic)
      :header-rows: 1

      * - figure (bench)
        - limit
        - cold
        - ff hot low
        - ss, bcs
        - ff, wcs
        - ss, bcs, hot
        - ff, wcs, cold
      * - peaking at 8 GHz, top / code 0 (frontend_ac, dB)
        - 10 / 3
        - 12.92 / −2.70
        - 13.03 / −0.35
        - 12.03 / −1.46
        - 14.68 / −0.93
        - 11.20 / −2.42
        - 14.97 / −0.55
      * - first CTLE zero over input pole, code farthest from 1
        - 0.8 to 1.25
        - 0.981
        - 0.930
        - 1.082
        - 0.849
        - 1.122
        - 0.832
      * - return loss, worst to 8 GHz (return_loss, dB)
        - at least 8
        - 9.93
        - 10.36
        - 10.45
        - 9.74
        - 10.61
        - 9.65
      * - lone bit, top / lowest code (front_step, mV)
        - 150 (own rows)
        - 302 / 205
        - 416 / 323
        - 328 / 224
        - 366 / 303
        - no operating point
        - 314 / 276
      * - largest V_CE over front_step (V)
        - 1.5 (own row)
        - 1.288
        - 1.243
        - 1.320
        - 1.371
        - no operating point
        - 1.504, rx_bias Q7
      * - DAC range, + / − (sampler, mV)
        - (±30)
        - 32.1 / 32.1
        - 30.7 / 30.8
        - 29.1 / 29.2
        - 33.3 / 33.3
        - 30.0 / 29.9
        - run failed
      * - PI largest step (ps), INL (steps)
        - (INL 1, own row)
        - 2.37, 0.46
        - 2.22, 0.31
        - 2.41, 0.56
        - 2.56, 0.25
        - 2.40, 0.53
        - 2.54, 0.27
      * - PI monotonic, runts, slips, largest V_CE (pi_step)
        - yes, 0, 0, 1.5 V
        - yes, 0, 0, 1.280
        - yes, 0, 0, 1.188
        - yes, 0, 0, 1.289
        - yes, 0, 0, 1.345
        - yes, 0, 0, 1.156
        - yes, 0, 0, 1.478
      * - errors, bits compared (deser)
        - 0, at least 256
        - 0, 284
        - 0, 284
        - 0, 284
        - 0, 284
        - 0, 284
        - 0, 284

   The interpolator now meets its rows at every crossing: the 16.4 ps step
   of the first run came from the bench, as at the locked slow corner. What
   fails: front_step has no operating point with ss devices and bcs passives
   hot at the low rails (transient operating point, timestep too small), the
   VBT helper in rx_bias reaches 1.504 V with ff devices and wcs passives
   cold, as at the locked fast corner, the sampler deck still stops at that
   crossing, and the DAC range stays under ±30 mV with ss devices and bcs
   passives. These stand on signoff/pending.

Trained lane
------------

Codes that no logic chose
   The lane ran with a fixed table of codes (PID 14, CTLE1 4, CTLE2 7, every
   trim at zero) that had been set by hand at typical, so the PRBS rows judged
   a lane that the logic never trained. The lane bench now characterises the
   blocks at its corner, runs the logic bench's training case on the model
   with that parameter file, and drives the transistor lane with the codes that
   rx_logic chose: the mean data code of the last 256 updates, the edge code 16
   above it, both CTLE codes, FTRIM and the four sampler DACs. The codes are
   printed as unjudged figures (code_pid, code_ctle1 and so on). The energy
   bench keeps the old table, because a code only steers current inside a cell.

Model eye against a longer run
   The model's eye file holds 4064 data instants after lock, and the
   transistor lane folds about 300 bits, so the two eyes covered different
   lengths of pattern and of the model's CDR dither. The model runs from the
   lane's own PRBS7 start state (0x7F), and its eye is folded over as many
   instants as the transistor eye, by the fold and best phase of
   model/eye_model.py. Note that the model's data clock moves with its loop
   during the eye run, about the mean code that the transistors hold.

Where the trained phase lands
   The parameter file carries the interpolator's phase against code 0 but no
   absolute delay of the clock path, so a code trained on the model need not
   sample the transistor eye at its centre. The lane prints where the data
   clock crosses against the best phase of the transistor eye
   (clock_offset_ps); the sampler decides about 10 ps after its crossing.

Latches balanced at the operating point
   With rx_clkbuf's inputs on MIMs, no static clock reaches the slice, so
   every sampler, demultiplexer and divider latch sits balanced at the
   operating point, where it has no preferred state. The characterisation's
   interpolator deck then failed its operating point at slow and crawled in
   the transient operating point; nodesets on the samplers' masters cured
   it. The energy deck's operating point failed the same way at typical, and
   starting states on the samplers, CK2G given as a nodeset at either rail,
   and a hundred gmin and source steps were not enough there (op-only scratch
   copies of the energy deck). rx_cml2cmos sits at mid-rail with its clock
   balanced, which puts every CMOS latch of the deserialisers and rx_cmosdiv
   at its threshold. The energy deck now holds CK2G low by an .ic, which
   binds only while the operating point is solved, and its operating point
   converges under dynamic gmin stepping. The slice then drew 8.66 pJ/bit at
   typical, 128.9 mW from VCC and 9.7 mW from VDD (energy, typical,
   schematic, CI run of this change).

Errors at cold and slow
   The trained lane at cold gave 4 errors in 280 bits compared with an eye of
   151 mV and 0.83 UI at the sampler input, and the slow lane, once it ran,
   gave 4 as well with an eye of 132 mV and 0.88 UI. The data clock's
   crossings spread over 26 to 27 ps peak to peak, against 1 ps on the edge
   clock in the same run. Its half periods read 89 and 37 ps at 3 ns and
   closed towards 62.5 ps over the next 5 ns: a duty-cycle error that decays
   with rx_clkbuf's input coupling. The interpolator's output has a mean
   differential level that depends on the code and is zero at the operating
   point, where every clock is static, and the 10 kΩ feeds behind the 100 fF
   MIMs took about 1 ns (1.7 ns at slow) to take it up. The feeds are 2.5 kΩ
   now, a corner near 600 MHz, which also lets a CDR step settle within one
   update. The slow lane then gave 0 errors in 280 bits compared, a 131 mV,
   0.86 UI eye and a data clock within 0.6 ps peak to peak (lane, slow,
   schematic, 330 bits simulated).

The model's eye was a fifth too tall
   At the codes of the new search (CTLE1 4, CTLE2 4) the fast lane read
   rnm_eye_error_pct 20.61 against 20: the model's eye was 270.67 mV and
   the transistors' 224.41 mV, and at every corner the model's eye stood
   14 to 21 % above the transistors'. front_step at fast showed the cause:
   rx_input compresses a long run at the lane's swing by 0.73 dB. The real-
   number front end is a pulse summed over the bits, which cannot compress.
   The characterisation now steps the bench driver at the lane's codes, once
   by 10 mV and once by the lane's 800 mV open-circuit swing, reads SP − SN
   1.5 ns after each step, and writes the ratio of the two gains as
   front_large_signal_ratio; the models scale the whole pulse by it. It read
   0.907, 0.946, 0.856 and 0.816 at typical, slow, fast and cold. The same
   lanes then gave:

   ========  ==============  ===============  ==============  =================
   corner    model eye (mV)  transistor (mV)  rnm_eye_error   errors / compared
   ========  ==============  ===============  ==============  =================
   typical   204.88          197.36           3.81 %          0 / 280
   fast      231.56          224.41           3.19 %          0 / 280
   cold      150.53          155.92           3.45 %          0 / 280
   ========  ==============  ===============  ==============  =================

   (lane at each corner, schematic, signoff sim on a shared machine, 330
   bits simulated; the slow lane of that set fell back to Sparse and was
   stopped for the CI run.) One ratio for the whole pulse treats the smaller
   swings of a pattern as if they were compressed as much as a long run
   (signoff/pending, model_compression).

One DC sweep for front_offset
   With the extracted stages, 13 of the 20 samples found no operating point
   in the CI run, each of their 12 to 18 points being a cold start. We tried
   running the whole search as one DC sweep over a point source that
   B-sources decoded into the CTLE2 and FTRIM inputs and the line level, so
   that each point would start from the solution before it: a scan of the 31
   FTRIM codes at each CTLE2 code, 132 points, with 1 nS from every node to
   ground as in the lane and 200 Newton iterations a point. The deck and its
   tests are in the history of this change. It does not work in ngspice on
   this front end, so the bench keeps its operating points with node
   damping, now with a gmin factor of 100 that shortens each cold start.

   Wherever Newton from the point before fails, ngspice starts that point
   cold, with gmin stepping and without node damping, which it applies to
   operating points only. On the nominal sample (no mismatch) that happened
   at every point where the FTRIM sign or a CTLE2 bit flipped together with
   other bits. Both go through rx_lvlshift_strong, and with that shifter
   replaced by ideal sources in a scratch copy the CTLE2 step converged.
   Flipping the sign only at magnitude 0 cured the sign step, and changing
   CTLE2 one bit at a time through code 5 did not cure the CTLE2 steps. With
   mismatch, Newton from the point before also failed at plain FTRIM steps,
   such as FTRIM 0 to 1 at code 0 of sample 2. None of these removed the
   fallbacks on sample 2 or on the nominal CTLE2 step: 1,000 iterations a
   point, shunts of 100 nS and 1 µS, gmin of 0.1 nS, KLU, each point taken
   twice so that the devices' predictor does not extrapolate a step, and
   ramping the CTLE2 bit in 0.1 V or 20 mV steps (0.1 V passed once and
   20 mV failed).

   Each fallback is a cold start, and on the mismatch samples a cold start
   cost 4,955 Newton iterations (49 CPU s, sample 1) against about 30 for a
   point from the point before (0.2 s). A gmin factor of 100 brought it to
   23 s, and with 40 iterations a point as well to 10.5 s. Node sets on the
   bias core, from the solved nominal point, left the first point's cost
   unchanged (2,859 iterations against 2,830 on the nominal sample), and
   with the samplers' latches added the dynamic gmin stepping failed, so we
   found no seed that helps. In the 20-sample run with the gmin factor,
   sample 1 fell back at three points and at point 100, CTLE2 code 5 to 7,
   the fallback failed its gmin and source stepping and the transient
   operating point (time step too small in rx_bias xq1), which ended the
   sweep. Samples 2 and 3 had fallen back at 16 and 12 points after 13 and
   5.6 CPU minutes when we stopped the run, so a sample costs more CPU than
   the operating-point search and can still be lost.

front_offset on the merged stages
   With the switch fingers merged (Layout, below), the bench supply network
   and a gmin factor of 100, samples 1 and 2 ran (3.17 and 3.34 mV, 17 and
   12 operating points), sample 4 found no operating point at its first
   point, with or without the gmin factor, and sample 3 spent 13 CPU minutes
   on its second point before we stopped the run (``signoff sim`` of
   front_offset at typical, two samples at once). Sample 2's untrimmed
   offset, 7.311 mV, agrees with what the DC sweep gave at the same point
   (7.323 mV). The cause of sample 4's failure is not found, and the row
   stays open.

front_offset as one transient
   On this change's circuits a cold ``op`` of sample 1 at CTLE2 code 0 and
   FTRIM 0 failed after 478 CPU s (dynamic and true gmin stepping, source
   stepping and the transient operating point, NaN in the HBTs'
   self-heating). We tried three ways round the cold start, each on samples
   1 to 4 or fewer, all at typical on the schematic with the merged
   extraction (ngspice run by hand on the deck that signoff writes).

   Node sets from a solved point did not help. We took all 1,587 circuit
   nodes from a 200 ns power-up transient of the nominal deck (no mismatch)
   and gave them to ``op`` as ``.nodeset``. The first Newton iteration still
   ran into NaN in the VBIC temperature limit, most likely because ngspice
   starts every junction at its critical voltage and the devices' internal
   nodes cannot take a node set, so every ``op`` went on to gmin stepping: 109 CPU s for
   sample 1, 207 s for sample 2, and 58 to 112 s for the nominal deck given
   its own solution. Node sets on the 550 nodes of the front end and samplers
   alone, leaving out the line and the supplies, failed the same way (87 s),
   and ``.ic`` with a pinned transient operating point took 136 s and then
   failed at the first time point. The two ``op`` solutions serve as the
   reference below: 26.013 mV for sample 1 and -0.5635 mV for sample 2 at
   code 0 and FTRIM 0.

   The search now runs as one transient from power-up, which is how the
   calibration meets the front end on the chip. The trim and code bits step
   through their own shifters from 200 Ω with 30 ps edges (``alter`` of
   pulse sources while the run is stopped), and SP − SN is read at the end
   of each 20 ns window after 200 ns of settling. KLU gave nothing here (52.7
   against 53.5 CPU s for 400 ns of power-up), and options changed while the
   run is stopped do not take effect when it resumes, so the step control is
   one setting for the whole run. Four things had to be fixed on the way.

   - Gear's second order rang in the line's common mode at large steps, by
     ±0.4 mV at SP − SN after 1 µs. The run uses backward Euler (maxord 1)
     with a 5 ns step limit. Over the last 100 ns of a settling run the
     ripple was 0.13 mV rms under Gear with a 2 ns limit (300 ns run) and
     0.04 mV rms under Euler with a 5 ns limit (400 ns run).
   - The floating line's common mode settled over more than 400 ns, so
     samples 1 and 2 read 0.40 and 0.13 mV below their ``op`` values. The
     line's common mode is now ramped to VCC − 0.25 V with the supplies and
     released at 100 ns; sample 1 then read 26.017 mV at 200 ns and sample 2
     -0.5600 mV.
   - Sample 1 then stopped with NaN at the first step of a window, with
     ngspice naming a sampler's idle DAC legs, which float between off
     switches. 1 nS from every node to ground (rshunt), as in the lane, let
     it through once, but with the common-mode ramp below it stopped the same
     way, and with the code edges 1 ns after each window's start it stopped
     at CTLE2 code 7. A junction gmin of 0.1 nS on top of the shunt let
     samples 1 to 5, 7 and 8 through and moves sample 1's untrimmed point by
     47 µV, to 26.060 mV. Sample 6 still stopped, 21 ns into power-up. A gmin
     of 1 nS let sample 6 through (1.43 mV) and moved sample 1 by 9 µV
     more, but stopped sample 2 at the start of its window at CTLE2 code 1,
     so the deck keeps 0.1 nS. On sample 6 a stricter pivot (pivrel 10⁻²)
     stopped at the same instant, and reltol 10⁻⁴ stopped 10 ps into
     power-up. The cause is not found.
   - Sample 3 stopped 15 ps into power-up while the common mode was still
     stepped to its level, which a 20 ns ramp with the supplies cured.

   A step limit free of the truncation error (trtol 10⁹) under backward
   Euler, which would have made each settled window a few DC-like steps,
   stopped 17 ns into power-up with time step too small. With every fix in
   place, ``signoff sim signoff/sokami.toml front_offset --samples 4 -j 1``
   (typical, schematic with the merged extraction) gave samples 1 to 4, and
   ngspice run by hand on the deck that signoff wrote, with the seed
   changed, gave samples 5 to 8:

   ======  =============================  ================  ==========  ======  =======
   sample  offset after the search (mV)   FTRIM chosen      untrimmed   search  CPU s
           at CTLE2 codes 0, 1, 4, 7                        (mV)        points
   ======  =============================  ================  ==========  ======  =======
   1       0.07, 3.29, 1.22, 0.36         −7, −6, −8, −10   26.060      16      157.6
   2       3.12, 0.42, 0.84, 0.85         1, 0, 0, 0        −0.560      13      139.3
   3       1.72, 1.80, 0.45, 0.17         −3, −3, −2, −2    12.128      12      135.2
   4       3.84, 2.40, 0.96, 0.78         1, 1, 0, 3        −0.029      15      164.1
   5       0.53, 1.18, 1.66, 0.89         −3, −3, −2, −1    12.393      12      133.1
   6       stopped at 21 ns                                                     42.8
   7       2.06, 2.41, 1.67, 0.34         −1, −1, 0, 0      5.937       12      134.1
   8       2.89, 0.56, 0.87, 0.54         4, 3, 1, −1       −11.019     17      151.4
   ======  =============================  ================  ==========  ======  =======

   Seven of the eight samples gave their figures, the worst being 3.84 mV
   against 8. CAL kept the line out to 0.02 to 0.13 mV, and the pads saw
   393 to 395 mV. A sample costs 2,276 to 2,719 time points at 55 to 62 ms
   each, about two thirds of them in the search's windows, so the 20 samples
   take about 48 CPU minutes against the architecture's 8. The row stays open
   on that, on sample 6, and on the samples that signoff has not run.

Layout
------

rx_ctle1 is drawn by ``layout/rx_ctle1.py`` from the kit's PCells. The figures
below are from the extracted netlist (signoff extract and the ctle1_ac row of
``signoff run signoff/rx_ctle1.toml``, or ``signoff sim`` of that bench at
fast), unless a note says schematic.

Off-grid shapes
   The first GDS had 5 nm grid errors and Via1 and Via2 squares of 0.191 µm.
   An npn13G2 turned by 90° and centred on its emitter strip sits 2.5 nm off
   grid, and every wire placed from it followed. Every coordinate is now
   snapped to 5 nm.

Via arrays
   Via arrays larger than 3 × 3 broke V1.b1 at 0.26 µm spacing. They are drawn
   at 0.30 µm.

Latch-up distance at the leg switches
   The three leg switches sit in the middle of the stage, more than 20 µm from
   the VSS rails, and broke LU.b. Small ptap1 islands in the gap above each
   leg, tied through the substrate, fixed it.

Sign switch gates shorted to YP and YN
   LVS found FTS on YP and FTSB on YN. The gate's via stack down to its
   Metal4 track had a Metal2 pad right where the YP and YN risers cross the
   gate bar. The gate riser now stands at the outer end of the device.

Zero fell away from the input pole at fast
   With R13 and R14 under the pair, TP and TN ran 60 µm down the edges and
   then side by side along the tail row, 21.6 fF each. Through 100 Ω they
   load the emitters almost directly, and f_z1 at code 7 fell from 3.76 GHz
   (schematic) to 3.01 GHz. The row read 0.773 at fast. R13 and R14 now sit
   under the legs, where the emitter buses end, and the tail row is compact
   with VBFE between the TP and TN tracks. TP and TN fell to 12 fF and the row
   to 0.812.

INN heavier than INP
   The VLFE track ran 0.4 µm beside INN, so INN carried 13.8 fF and INP
   10.1 fF. VLFE now runs 1.4 µm lower and the two read 10.1 and 10.5 fF. The
   row at fast went from 0.815 to 0.811.

   ========  =========  =========  ====================================
   corner    schematic  extracted  worst code on the extracted netlist
   ========  =========  =========  ====================================
   typical   0.935      0.866      7
   slow      1.059      0.936      7
   fast      0.845      0.811      7
   ========  =========  =========  ====================================

   (ctle1_ac, f_z1 over f_p,in at the code farthest from 1; schematic from
   ``signoff sim --schematic`` at each corner, extracted from the final
   ``signoff run signoff/rx_ctle1.toml``.) The legs' off-state nodes
   LA0 to LB2 carry 6 to 13 fF each, and at code 7 that charge passes through
   the leg MIMs to the emitters. The emitter-side wiring is why code 7, and
   no longer code 0, is the worst at every corner.

The notes below come from ``signoff extract`` and ``signoff run
signoff/rx_ctle2.toml`` on the drawn rx_ctle2.

rx_ctle2 tail units drawn as separate chains
   Each tail unit was one column (collector rppd, npn13G2, emitter rppd and
   switch) with its own inner nodes, and LVS counted 38 npn13g2 against 22 in
   the schematic, parallel ones as one. The schematic's m = 2 and m = 4 units
   and its bus instances share the collector, emitter and switch-drain nodes.
   The units of one group and side now lie in one row, joined by a bus at each
   of the three nodes, and the rows were regrouped (A and D, then B, C and F,
   then E and G) so that no group spans two rows.

rx_ctle2 switch gates open
   The nmosHV PCell joins neither its four gate fingers nor its drain and
   source strips. The script draws a poly bar under each switch with one
   contact, joins the drains over the top and takes the sources down to the
   row's VSS bar. The first Metal2 stub missed the Via1 on the gate contact
   (the extra deck's M2.c1 at all thirty switches); it now covers it.

rx_ctle2 output tap outside the load's Metal1
   The load resistors were placed from the Nx = 4 device's outer width
   (7.4 µm) instead of its emitter span (5.55 µm), so R1 and R2 sat 0.9 µm
   off their transistors and the OUTN tap left a 0.18 µm notch (M1.b). The
   loads are now centred on Q1 and Q2.

rx_ctle2 coupling between the lines of a pair
   The first layout put INP and INN 0.6 µm apart and OUTN and OUTP 1.15 µm
   apart, which gave 3.2 fF between the inputs and 2.0 fF between the outputs.
   With 1.3 µm and 2.2 µm they are 1.5 and 1.7 fF. The same change doubled
   the flat pairs' collector bars on Metal2 for their 1.75 mA, and the row fell
   by 0.05 dB at most (15.41, 15.65 and 14.88 dB before, 15.37, 15.61 and
   14.84 dB after, typical, slow and fast, extracted).

Switch fingers merged
   Magic extracts a multi-finger MOSFET as one device a finger, so the two
   drawn stages gave 166 hv NMOS instances where the schematics have 27, each
   finger with its own AD, AS, PD and PS. ``make merged`` writes Magic's
   netlist (``signoff extract`` of ``layout/extract.toml``) and merges the
   fingers that share their nets, length and model into one device with the
   summed width and gate count (``sokami/merge_fingers.py``). The switches
   are 13 devices in rx_ctle1 and 14 in rx_ctle2, and every configuration
   takes these netlists through ``extracted`` in the stages' cell entries.
   LVS matches them to the schematics, and the wiring capacitance is Magic's
   unchanged (745.9 fF in rx_ctle2).

   The merged device keeps the summed junctions of its fingers, each
   finger's drain and source taken from the side that becomes the merged
   device's drain and source. For a switch drawn as one PCell the sums equal
   what the model computes from ng (four 10 µm fingers: AD 7.6 µm² and AS
   10.6 µm² either way). A switch drawn as two or four PCells, the
   schematic's m = 2 and m = 4, has end diffusions at each PCell, which the
   model's formula for one device of the summed ng does not count: the four
   PCells of rx_ctle2's K2 switches have 42.4 µm² of source, the formula for
   ng = 16 gives 33.4 µm². So the sums are kept and the model's own values
   are not used.

   ==================================  ===========  ==========  ===========  ==========
   frontend_ac                         typical,     typical,    slow,        slow,
                                       per finger   merged      per finger   merged
   ==================================  ===========  ==========  ===========  ==========
   peaking at 8 GHz, top code (dB)     13.392       13.408      11.404       11.427
   peaking at 8 GHz, code 0 (dB)       −1.5415      −1.5415     −4.3051      −4.3052
   f_z1 over f_p,in, farthest code     0.92936      0.92938     1.1504       1.1504
   rx_ctle2 output pole (GHz)          23.28        23.28       19.067       19.067
   ngspice CPU (s)                     187          205         328          223
   ==================================  ===========  ==========  ===========  ==========

   (``signoff sim`` of frontend_ac at each corner, extracted stages, the
   per-finger runs from a copy of signoff/sokami.toml without ``extracted``;
   CPU is the user time of the run, on a machine shared with other runs.)
   The figures move by 0.02 dB at most. frontend_ac's time goes to its many
   operating points, each a gmin stepping, so its CPU time moved with that
   and not with the device count. The transient of front_step at typical
   took 385 CPU s per finger and 294 s merged, with the lone bit after a run
   at 363.11 and 363.09 mV (top code), 274.62 and 274.55 mV (code 0), and the
   largest V_CE at 1.3557 V in both (same kind of run). rx_ctle2's own row reads 15.37, 15.63 and
   14.84 dB at typical, slow and fast on the merged netlist, and rx_ctle1's
   0.922, 1.135 and 0.863 (``signoff run`` of each stage's configuration,
   both SIGNOFF PASS, rx_ctle2's two faults caught).

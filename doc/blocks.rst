Block interfaces
================

Every block of the slice is one xschem leaf cell in ``xschem/``, netlisted to
``build/xschem/CELL.spice``. The SPICE files in ``spice/`` compose the leaves
and carry the estimated wire loads, so no wire load is drawn inside a leaf.

Supplies and levels
-------------------

.. list-table::
   :header-rows: 1

   * - net
     - typical
     - range
     - use
   * - VCC
     - 2.5 V
     - 2.375 to 2.625 V
     - npn13G2 CML, rppd loads, sg13_hv devices
   * - VDD
     - 1.2 V
     - 1.14 to 1.26 V
     - thin-oxide CMOS (converters, deserialiser, code inputs)
   * - VSS
     - 0 V
     -
     - ground, substrate of every device

Signals between CML blocks are differential at the upper level: a common
mode between VCC − 0.15 V and VCC − 0.35 V, from rppd loads tied to VCC.
Every CML input is a base or an emitter follower, so it is high impedance at
that level. A block that needs a lower level (a stacked clock pair, say) makes
it inside with its own emitter followers.

Every npn13G2 keeps V_CE at or below 1.5 V at the fast corner (VCC 2.625 V,
−20 °C). The cold corner (ss, VCC 2.375 V, −20 °C) has the highest V_BE and the
least headroom, so every stack is checked there too.

Tail bias
---------

rx_bias drives VBT, the base of the unit tail: one npn13G2 (Nx = 1) with an
rppd emitter resistor of 800 Ω (w = 1 µm, l = 2.82 µm) to VSS, which carries
250 µA at the typical corner. A block takes N units with m = N on both the
transistor and the resistor. rx_input and rx_ctle1 take their own tail (VBFE)
and load bias (VLFE) from the shared replica in rx_bias.

The replica carries the tracking of rx_input's pole by rx_ctle1's zero. The
pole is rx_input's rppd load times its load capacitance, mostly MIM, and the
zero is rx_ctle1's rppd leg times its MIM, so the passive parts track by
material. The replica's reference is ΔV_BE over an rppd resistor, so it holds
g_m·R and the degeneration ratio γ over temperature, and VLFE holds the load
drop and the collector-base bias of both stages, so the junction part of the
capacitances stays put. About a third of the zero's capacitance is not MIM:
the off switches' junctions, the tail collectors seen through R13 and R14, and
about 22 fF of emitter wiring on the drawn stage. That part does not track the
MIM, and it spreads the zero over the pole from 0.869 at fast to 1.150 at slow
(frontend_ac, extracted, code farthest from 1).

Code bits
---------

Every digital input of the slice is 1.2 V CMOS. Each bit that drives a gate on
a 2.5 V node passes through its own level shifter, whose Y is VCC when A is at
VDD and whose YB is its complement. Code switches on 2.5 V nodes are
sg13_hv_nmos, except the CAL switches at rx_input's bases, which are
sg13_hv_pmos because the bases sit at VICM, about 0.2 V below VCC.

rx_lvlshift is an inverter on VDD and a cross-coupled latch on VCC, with no
static current, and Y and YB are its latch nodes. The latch's pull-ups are
0.6 µm wide so that the pull-downs win at ss and −20 °C with 1.14 V on their
gates, and so they charge a large switch gate slowly. rx_lvlshift_strong is
the same latch with a two-stage hv inverter taper on each side (1 and 2.5 µm,
then 6 and 14 µm), sized for the 320 µm of rx_ctle2 leg switches on either
side of its bit 2. Both cells have the same ports.

Lines whose switches the plain latch cannot charge within a hold take the
buffered cell. The interpolator lines keep the plain one, because they are
part of the CDR's latency and the lane carries 36 of them.

.. list-table::
   :header-rows: 1

   * - code bits
     - switch gate on Y / on YB
     - shifter
   * - PID, PIE (rx_pi lines)
     - 3 or 4 µm / the same, the line inverters
     - rx_lvlshift
   * - sampler DAC magnitude M0 to M3
     - 2 to 16 µm a side / none
     - rx_lvlshift
   * - sampler DAC sign
     - 40 µm / 40 µm
     - rx_lvlshift_strong
   * - CTLE1 bits 0 to 2
     - none / 16, 32, 64 µm
     - rx_lvlshift
   * - FTRIM bits 0 to 3
     - 4 to 32 µm a side / none
     - rx_lvlshift
   * - FTRIM sign (FTRIM_4)
     - 80 µm / 80 µm
     - rx_lvlshift_strong
   * - CTLE2 bits 0 to 2
     - 80, 160, 320 µm / the same
     - rx_lvlshift_strong
   * - CAL
     - 48 µm hv PMOS / 4 µm hv PMOS
     - rx_lvlshift_strong

The lvlshift bench flips one bit of each kind both ways into its own stage and
holds each level for 8 ns, the latency of two CDR updates. From the 1.2 V edge
to the later latch node past VCC/2 (lvlshift, schematic):

.. list-table::
   :header-rows: 1

   * - bit, rise / fall (ns)
     - typical
     - slow
     - fast
     - cold
   * - PI line
     - 0.47 / 0.53
     - 0.82 / 0.91
     - 0.31 / 0.35
     - 0.61 / 0.70
   * - sampler DAC bit 3
     - 1.13 / 1.12
     - 1.59 / 2.02
     - 0.88 / 0.68
     - 1.28 / 1.66
   * - sampler DAC sign
     - 0.78 / 0.84
     - 1.23 / 1.32
     - 0.56 / 0.61
     - 0.93 / 1.02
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

Every one of them is within 10 % of its rail before the end of its hold at all
four corners. The slowest plain line is FTRIM bit 3: the sign holds one side
of the trim DAC at VSS, so the switch on that side is fully on, and at slow
the line came within 10 % of its rail 5.4 ns after the edge (scratch probe
flipping every front-end bit, the sampler's sign and its bit 3 at once,
schematic).

Clock phases
------------

CKI and CKQ are the bench's 8 GHz quadrature clocks (Q lags I by 90°). The
data interpolator gives DCK and the edge interpolator ECK, 16 codes (90°)
later in normal operation. D0 and E90 sample on the rising edge of DCK and ECK,
and D180 and E270 on the falling edge (their clock pins are swapped). A
sampler's output changes a clock-to-output delay after its sampling edge and
holds for one 8 GHz period.

The first rx_div2, clocked by DCK, gives the 4 GHz phases C4I and C4Q, each
with its own buffer. Its I latch moves on DCK's rising edge, the same edge on
which D0 decides, so C4I's edges fall where D0's output moves. Each first 1:2
cell captures on both edges of its clock, and the data streams therefore take
the other phase: C4Q clocks D0's first cell and C4I (swapped) D180's, which
leaves 55 to 65 ps on each side at slow and typical. The edge streams'
transitions move with ECK over the eye scan, so their first cells take late
copies of C4Q and C4I from two rx_clkdelay cells, placed at the middle of the
window that every scan position (±12 codes) shares. E90 takes the late C4Q
and E270 the late C4I, swapped.

The second rx_div2, clocked by C4I, gives the buffered 2 GHz clock C2, whose
edges come about 30 ps after C4I's rising edge at slow. A first 1:2 cell's
outputs change about 42 ps after its clock's rising edge, so the swapped
phases of D180 and E270 put all four streams' first-level transitions away
from C2's edges. The swap also makes each stream's word hold the same samples
as before: D4 to D7 the D180 samples that follow D0 to D3's, and E0 to E7 the
edge samples that follow their data samples. The second-level 1:2 cells launch
their 2 Gb/s bits on the rising edge of C2, and rx_deser4 captures them on
the falling edge of the converted clock CK2G, a half period (250 ps) later.
Data and clock pass through the same rx_cml2cmos, so their converter delays
cancel to first order.

.. list-table::
   :header-rows: 1

   * - cells
     - clock
     - captures
   * - first 1:2 of D0
     - C4Q
     - D0 samples, 8 Gb/s
   * - first 1:2 of D180
     - C4I, swapped
     - D180 samples
   * - first 1:2 of E90
     - C4Q through rx_clkdelay
     - E90 samples, retimed onto the data clock
   * - first 1:2 of E270
     - C4I through rx_clkdelay, swapped
     - E270 samples, retimed onto the data clock
   * - second-level 1:2, all streams
     - C2
     - 4 Gb/s pairs

The lane reads the setup and hold of every stage over its run, with the edge
code at its trained value and at both scan ends.

Leaf cells
----------

.. list-table::
   :header-rows: 1

   * - cell
     - ports, in order
   * - rx_term
     - RXP RXN VICM VSS
   * - rx_bias
     - VICM VBFE VLFE VBT BIAS_OK VCC VDD VSS
   * - rx_input
     - INP INN OUTP OUTN CALH CALHB VICM VBFE VCC VSS
   * - rx_ctle1
     - INP INN OUTP OUTN K0 K1 K2 K0B K1B K2B FT0 FT1 FT2 FT3 FTS FTSB VBFE
       VLFE VCC VSS
   * - rx_ctle2
     - INP INN OUTP OUTN K0 K1 K2 K0B K1B K2B VBT VCC VSS
   * - rx_lvlshift
     - A Y YB VCC VDD VSS
   * - rx_lvlshift_strong
     - A Y YB VCC VDD VSS
   * - rx_sampler
     - DP DN CKP CKN QP QN S SB M0 M0B M1 M1B M2 M2B M3 M3B VBT VCC VSS
   * - rx_clkbuf
     - INP INN OUTP OUTN VBT VCC VSS
   * - rx_clkdelay
     - INP INN OUTP OUTN VBT VCC VSS
   * - rx_pi
     - IP IN QP QN OUTP OUTN L0 … L15 SI SQ VBT VCC VSS
   * - rx_div2
     - CKP CKN IP IN QP QN VBT VCC VSS
   * - rx_demux12
     - DP DN CKP CKN Q0P Q0N Q1P Q1N VBT VCC VSS
   * - rx_cml2cmos
     - INP INN OUT VBT VCC VDD VSS
   * - rx_deser4
     - D CK2 CK05 Q0 Q1 Q2 Q3 VDD VSS
   * - rx_cmosdiv
     - CK2 CK05 VDD VSS

Compositions
------------

.. list-table::
   :header-rows: 1

   * - file
     - subcircuit and ports
   * - spice/rx_front.spice
     - rx_front RXP RXN SP SN CTLE1_0 CTLE1_1 CTLE1_2 CTLE2_0 CTLE2_1 CTLE2_2
       CAL FTRIM_0 FTRIM_1 FTRIM_2 FTRIM_3 FTRIM_4 BIAS_OK VBT VCC VDD VSS
   * - spice/rx_clock.spice
     - rx_clock CKIP CKIN CKQP CKQN PID0 … PID17 PIE0 … PIE17 DCKP DCKN ECKP
       ECKN C4IP C4IN C4QP C4QN C4EIP C4EIN C4EQP C4EQN C2P C2N VBT VCC VDD
       VSS
   * - spice/rx_demux14.spice
     - rx_demux14 DP DN C4P C4N C2P C2N Q0 Q1 Q2 Q3 VBT VCC VDD VSS
   * - spice/rx_core.spice
     - rx_core, pad to the 2 Gb/s converter outputs (D0 … D7, E0 … E7, CK2G)
   * - spice/rx_slice.spice
     - rx_slice, rx_core with the deserialisers (DOUT[31:0], EOUT[31:0],
       CK500)

PID and PIE are the interpolator lines at 1.2 V: L0 to L15 are the
thermometer and L16 and L17 the I and Q signs. rx_front, rx_clock and rx_core
hold the level shifters of their own code bits.

Layout
------

rx_ctle1 and rx_ctle2 are drawn; every other block is still a schematic.
Each stage has its configuration of kind analog (signoff/rx_ctle1.toml and
signoff/rx_ctle2.toml) with DRC, LVS, extraction and its one row, and every
bench of signoff/sokami.toml simulates both extractions.

rx_ctle1
~~~~~~~~

rx_ctle1 is drawn by ``layout/rx_ctle1.py`` (``make layout``) from the kit's
PCells, in a cell of 64 × 202.2 µm (12,941 µm²). The stage's axis is
vertical, with the EP half on the left and the EN half on the right. From the
top come the VCC rail, the loads R2 and R1, and the pair Q1 and Q2 with the
FTRIM cascodes Q6 and Q5 inside them. The emitter buses run down the two sides
of the degeneration legs: the base leg (C1 on the axis, R5 and R6 at the
buses) and then legs 0, 1 and 2, each one row with its rppd and MIM side by
side at each bus and its switch on the axis. R13 and R14 end the buses, the
tail units sit in one common-centroid row (Q3[1], Q4[1], Q4[0], Q3[0]) over
their emitter resistors, and the core's VSS rail follows. The FTRIM array lies
below the core, its BUSN half on the left and its BUSP half mirrored on the
right, with the sign switches above the bottom VSS rail.

.. figure:: rx_ctle1_layout.png
   :width: 40%

   rx_ctle1 as drawn (``make layout-png``), inputs on the left and outputs on
   the right.

The extracted cell carries 578.3 fF of wiring capacitance
(rx_ctle1.wiring_fF). Its row, f_z1 over f_p,in at the code farthest from 1,
holds at every corner in ``signoff run signoff/rx_ctle1.toml`` on this layout
(code 7 the worst at typical and fast, code 0 at slow):

.. list-table::
   :header-rows: 1

   * - corner
     - schematic
     - extracted
     - limit
   * - typical
     - 1.042
     - 0.922
     - 0.8 to 1.25
   * - slow
     - 1.164
     - 1.135
     - 0.8 to 1.25
   * - fast
     - 0.931
     - 0.863
     - 0.8 to 1.25

The schematic column is from ``signoff sim signoff/rx_ctle1.toml ctle1_ac
--schematic`` at each corner. The drawn wiring lowers the zero by about 7 %
at every code: EP and EN carry about 23 fF each, TP and TN 11 to 12 fF, and
the legs' inner nodes 6 to 13 fF. At code 7 the leg switches are off, and the
charge of those inner nodes reaches the emitters through the legs' MIMs. The
MIMs are therefore drawn 11 % smaller than the schematic's first sizes
(C1 91 fF), so that the zero sits on the pole on the extracted stage, and the
schematic alone reads high.

Ports are labelled on the metal that carries them, in the cell's coordinates
(x = 0 on the axis, y = 0 at the pair's emitters):

.. list-table::
   :header-rows: 1

   * - ports
     - edge
     - layer
     - y (µm)
   * - OUTP, OUTN
     - right
     - Metal2
     - 3.3 to 3.7, 2.1 to 2.5
   * - INP, INN, VLFE
     - left
     - Metal2
     - −2.0 to −1.6, −2.8 to −2.4, −4.6 to −4.2
   * - K0, K1, K2 (no device in the schematic)
     - left
     - Metal2
     - −8.0 to −5.6
   * - K0B, K1B, K2B
     - left
     - Metal4
     - in the gap above each leg
   * - VBFE
     - left
     - Metal2
     - about −100.6
   * - FT0 to FT3, FTSB, FTS
     - left
     - Metal4
     - −178.1 to −174.1
   * - VCC, VSS
     - rails
     - Metal1
     - top rail; core and bottom rails

rx_ctle2
~~~~~~~~

``layout/rx_ctle2.py`` places the kit's PCells and writes
``build/gds/rx_ctle2.gds`` (``make layout``). The cell is 67.5 µm wide and
176.1 µm tall (11 884 µm²), mirrored about a vertical axis with the INP half
on the left and the INN half on the right. From the top:

- the VCC rail, on Metal1 and Metal2, 2.6 µm wide;
- R1 and R2, each over its Nx = 4 transistor, with C3 and C2 over the loads;
- the pair row: Q1 and Q2 sharing the ring on the axis, then the flat pairs
  Q3 to Q8 outwards, with common collector and base bars in each half;
- R3 across the axis under the emitters, C1 under R3, and R6, R5 and R4
  across the axis under C1, each reached from mirrored spines;
- three rows of ten tail units (collector rppd, npn13G2, emitter rppd and
  the 40 µm switch in one column), each row with its own VSS bar and
  substrate ties, and VSS straps down both sides.

The inputs enter on Metal3 at the left edge, 1.3 µm apart, and both run to
x = +11.3 µm, so they have the same length. The outputs leave on Metal4 at the
right edge, each from the inner end of its half, 2.2 µm apart. The code bits
and VBT leave on Metal4 at the bottom edge. The units of one group and side are
in parallel at every node, so each group lies in one row, in mirrored slots
with both sides' centroids on the axis:

.. list-table::
   :header-rows: 1

   * - row
     - slot 1 (next to the axis)
     - slots 2 to 5
     - gates
   * - 1
     - A1 left, A2 right
     - D1 D2 D2 D1
     - VCC, K2
   * - 2
     - B2 left, B1 right
     - C1 C2 F1 F2
     - K0, K1, K1B
   * - 3
     - E1 left, E2 right
     - G1 G2 G2 G1
     - K0B, K2B

Signoff's wiring capacitance is 746 fF (``rx_ctle2.wiring_fF``), most of it on
the rails, code buses and tail nodes. The signal nets carry 10.1 fF (INP),
10.7 fF (INN), 12.4 fF (OUTP), 12.5 fF (OUTN), 39.8 fF (EP1) and 44.1 fF (EP2),
with 1.5 fF between the inputs and 1.7 fF between the outputs. The row on the
extracted netlist, from ``signoff run signoff/rx_ctle2.toml``, beside the
schematic from ``signoff sim signoff/rx_ctle2.toml ctle2_ac --schematic``:

.. list-table::
   :header-rows: 1

   * - corner
     - ctle2_peaking_top, extracted
     - schematic
     - limit
   * - typical
     - 15.37 dB
     - 15.21 dB
     - at least 12 dB
   * - slow
     - 15.61 dB
     - 15.63 dB
     - at least 12 dB
   * - fast
     - 14.84 dB
     - 14.51 dB
     - at least 12 dB

The emitter nodes' wiring adds to C1 and lifts the peaking a little at typical
and fast; the outputs' wiring takes a little of it back.

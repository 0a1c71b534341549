Receiver logic
==============

rx_logic finishes the word, closes the clock recovery loop and trains the
slice. It takes the 32 data and 32 edge bits that the deserialisers launch at
500 Mb/s, drives both phase interpolators, trims the sampler offsets, picks
the CTLE codes and checks the PRBS, and hands a 128-bit word to the retimer
core at 125 MHz. It is synthesisable SystemVerilog in rtl/, one module a file.

Clocks
------

The logic has two clock domains. The recovered domain runs on the falling
edge of CK500, because the slice launches DOUT and EOUT on its rising edge,
so the capture has half a period (1 ns) of budget. Everything that follows
the data runs there: capture, loop filter, command engine, PRBS checker and
word assembly. The loop updates every second cycle (250 MHz, 64 UI), and
CLK125 is a divided flop of the same domain. The sequencer, its time-outs,
the clock-present detector and the register port run on REFCLK (156.25 MHz),
which passes through nothing of the slice, so a dead bias or a missing CKI
is reported on the register port rather than hanging it.

Every crossing goes through a two-flop synchroniser or a toggle handshake:

=============================  =========  ==================================================
signal                         direction  crossing
=============================  =========  ==================================================
RESET_N                        both       asynchronous assertion, synchronised release
BIAS_OK                        to REFCLK  two flops
CK500 present                  to REFCLK  a divided toggle through two flops, 32-cycle watchdog
engine command and results     both       toggle handshake; both buses held until it returns
loop, PRBS and slip status     to REFCLK  repeating toggle handshake (snapshot)
DONE (WORD_VALID), ALIGN       to CK500   two flops
PRBS clear, slip load          to CK500   toggle through two flops
=============================  =========  ==================================================

Data path
---------

The nominal map puts each group into time order: DOUT[4k+j] is time slot
8j + ORDER[k] with ORDER = 0, 2, 4, 6, 1, 3, 5, 7, and EOUT[4k+j] is the
edge sample half a UI after that slot. The even slots come from D0, so
DOUT[15:0] is D0, DOUT[31:16] D180, EOUT[15:0] E90 and EOUT[31:16] E270. The
dividers may start in any state, which rotates the group by an even number
of UI, so each half stays with its sampler and a group stays 32 consecutive
bits.

WORD[0] is the earliest bit. A slip of 0 to 127 delays the stream by that
many bits before the word is cut: the low five bits pick a 32-bit window
across two groups, the high two bits a delay of whole groups. WORD and
WORD_VALID change as CLK125 falls, so they are stable for 4 ns on either
side of its rising edge. WORD_VALID follows the sequencer's DONE.

The slip is written through the SLIP register. With ALIGN set, once the
PRBS checker has locked, the word assembly finds a run of seven ones and
moves the boundary so that the run three PRBS periods later starts at bit 0
of a word. Since 128 = 127 + 1, the seed then opens one word in 127.

Clock recovery
--------------

The loop is a second-order bang-bang loop. Each group gives Alexander votes
for its 32 transitions (the first reaching back into the previous group):
at a transition d[n-1] ≠ d[n], an edge sample equal to d[n-1] means the
clock is early, and equal to d[n] means late. A higher interpolator code
delays the clock, so an early majority raises the code. Every update looks
at the votes of the last four groups (128 UI) and votes only when early and
late differ there by more than VOTE_MARGIN; otherwise it leaves the phase
alone and the frequency register is still added.

=================  =======================  ============================================
path               value                    note
=================  =======================  ============================================
vote               last four groups         early and late must differ by more than 8
phase accumulator  6 code bits, 10 below    the code is the top six bits
proportional       128/1024 code a vote     1/8 code
integral, acquire  8/4096 code a vote       while a lock runs from a cleared register
integral, track    1/4096 code a vote       the rest of the time, an eighth of the above
frequency          13 bits, 1/4096 code     the top 11 bits (1/1024 code) go into the phase
frequency limit    ±895/1024 code           keeps a step within one code (about 425 ppm)
edge code          data code + 16 + offset  steps one code an update towards its target
=================  =======================  ============================================

At 200 ppm the data drifts 0.41 code an update, which the frequency register
carries (about 419/1024). The acquisition step is the step of the earlier
loop, so a lock from a cleared register still pulls in ±200 ppm within the
benches' 512 lock updates. The command engine raises the acquisition step
for the LOCK and FINAL_LOCK steps only; the re-locks of the code search and
the loop in DONE take the tracking step. Neither code moves more than one
step an update, and PID and PIE come from one register bank through the line
map of sokami/pi_code.py (a 16-line thermometer whose direction alternates
by quadrant and the I and Q sign lines).

The interpolator moves in whole codes, so the votes see the phase only where
it crosses a code. When the eye's centre falls on a code, the votes there
balance and follow the pattern rather than the phase; the phase accumulator
then walks across the whole code on them and leaves it on either side. With
a vote on every update from two groups, the earlier loop did this within 256
updates in up to 85 % of the windows on the model, and its integral path,
which took every pattern vote at 2/1024, wandered over ±16/1024 code an
update at 0 ppm, enough to drift a code in 64 updates. The code then spanned
three codes, two codes (3.9 ps) peak to peak. Four groups cover PRBS7's
127-bit period, so most of the pattern cancels in the sum, and the margin of
eight (an eighth of the about 64 transitions in 128 UI) keeps the balanced
votes from moving the phase. The fine tracking step keeps the frequency
register within about ±2/1024 code an update at 0 ppm.

With these, the code rests on the code nearest the eye's centre, or
alternates between the two codes either side of it when the centre falls
between them. After a step the accumulator still runs on by about
(D + ½)·K_p = (2.65 + ½)/8 ≈ 0.4 code before the votes turn, which stays
inside the next code, so the expected limit cycle is one step (1.95 ps) peak
to peak at 0 ppm, against ±(D + ½)·K_p + ½ step (±1.6 ps) in the budget. The
margin costs a dead band: the loop may rest up to about a third of a code
from the centre before it votes, so the code is the nearest one or its
neighbour. At ±200 ppm the code steps about every 2.4 updates and stays
within 1.5 codes (2.9 ps) of the drift line.

The recovered domain has 2 ns a cycle, about eight gates at the slow
corner, so the loop is a pipeline. After the capture, one cycle counts the
votes of each nibble, the next sums them into the group's difference of
early and late votes, and the next compares the newest group with two bounds
and registers the vote. The bounds hold the margin less the three older
groups and are built one group a cycle ahead, so the four-group vote adds no
cycle and no adder to the two-group vote's stage. The update itself only
selects: the cycle between two updates prepares the phase plus frequency (a
carry-select sum), the clamped frequency steps, and the codes and line sets
one step either side of both codes. The steps are one-hot up and down
signals. The wide counters of the engine, the checker and the mean code are
accumulators whose carry into the high part is registered, and each flags
the cycle in which a carry is pending.

The PID and PIE flops change 9 ns after the CK500 rising edge that launches
the newest group of a vote. With rx_lvlshift (about 1.6 ns at slow) that is
10.6 ns from the launch, or 2.65 updates, more than the two updates of the
plan; the four-group vote leaves this as it was, and the middle of its
window lies half an update further back than that of two groups. One cycle
less of latency, tried on the model, changed the share of windows that
spanned three codes at the worst delay from 85 to 82 %, so the latency was
not the cause of the dither. The loop bench, with the shifters' delay and
1 ns from the last sample to the launch, shows 1 code of dither peak to
peak at 0 ppm. The mean data code over each block of 256 updates is kept
for the transistor lane, with four fractional bits.

Training sequence
-----------------

A write of START runs the sequence. Each step shows its code in STATUS, and
each wait has a time-out.

====  ==============  ================================================================
step  name            action
====  ==============  ================================================================
1     BIAS            BIAS_OK and CK500 present for 64 cycles
2     CAL_WAIT        CAL on at CTLE codes 4 and 4, loop off, the coupling wait
3     CAL_FTRIM       coarse trim, all four samplers voting
4     CAL_DAC         the four sampler DACs side by side
5     LOCK            loop on from a cleared frequency register
6     SEARCH_CTLE2    CTLE2 0 to 7 at CTLE1 4
7     SEARCH_CTLE1    CTLE1 0 to 7 at the chosen CTLE2
8–10  RECAL           steps 2 to 4 again at the chosen codes
11    FINAL_LOCK      loop on from a cleared frequency register
12    PRBS            checker counters cleared, PRBS_TIME waited, lock required
13    DONE            the loop keeps running and WORD_VALID is high
14    MANUAL_PI       manual interpolator codes instead of steps 5 to 11
====  ==============  ================================================================

Offset calibration works under CAL, which ties rx_input's bases to VICM so
the samplers see only the offset of the whole front end, with noise and the
neighbour's crosstalk still on. Each step sets the codes, waits SETTLE
cycles, and counts the ones of 16 decisions a group over 2^CAL_SAMPLES
groups. A search is a bisection on the side of the majority. It first
measures both ends of the range (−15 and +15); if they fall on the same side
there is no sign change to find and the sequence ends with a flagged fault.
Otherwise it halves the interval until two neighbouring codes remain and
takes the one whose count lies nearer an even split. The bisection does not
depend on the trim's polarity. The coarse trim is searched first on the sum
of all four samplers, then the four DACs side by side.

The code search scores each of 16 code points by the width of its eye. At
each point the loop re-locks (LOCK_UPDATES), then the edge interpolator
visits the 25 offsets from −12 to +12, the reach over which the edge
streams' first 1:2 cells keep their setup and hold. At each offset only the
phase votes stop. The frequency register keeps stepping both interpolators, so a
frequency offset does not slide the held data sampler off the eye, and the
edge code moves one step an update to its offset. Four updates after it
arrives, the engine counts the early and late votes over SCAN_UPDATES
updates, brings the edge back and the loop re-locks for RELOCK_UPDATES
updates. An offset counts as open when the smaller of the two counts is at
most SCAN_THRESHOLD and there were at least eight transitions an update.

Each sweep keeps the middle code, 4, unless another code's eye is wider by
more than SEARCH_MARGIN offsets: of the codes within that margin of the
widest, the one nearest the middle wins, and at equal distance the wider, then
the lower. The margin (four at reset) lies above the scatter of a width from
one scan to the next, so noise does not pick the code, while an eye that is
really narrower at the middle still gives way.

The register bits MANUAL_CTLE, MANUAL_OFFSET and MANUAL_PI replace the search,
the calibration or the loop with the codes in the manual registers.

=====  =======  ===========================================================
fault  name     cause
=====  =======  ===========================================================
1      BIAS     BIAS_OK low at the first time-out, or lost during the run
2      CLOCK    no CK500 at a time-out
3      TIMEOUT  CK500 present but the recovered domain did not answer
4      FTRIM    no sign change of the four samplers' majority over the range
5      DAC      no sign change of a sampler; CAL_FLAGS names it
6      EYE      no open offset at any code point
7      PRBS     the checker has not locked after PRBS_TIME
=====  =======  ===========================================================

PRBS
----

The checker takes PRBS7 (x^7 + x^6 + 1, as sokami/prbs.py) in 32-bit
groups. While it hunts it predicts each group from the last seven bits
received, locks after eight clean groups and then predicts from its own
generator, so each bit error counts once. A group with eight or more errors
drops the lock. An all-zero group never counts as clean.

Registers
---------

A write takes effect on the REFCLK edge that sees REG_WE, and REG_RDATA shows
the register at REG_ADDR one edge after the address is applied. Trims read
as sign and magnitude (bit 4 set for negative).

=======  ================  ========================================================  ======  ======
address  name              fields                                                    reset   access
=======  ================  ========================================================  ======  ======
0x00     CONTROL           0 START (self-clearing), 1 MANUAL_CTLE, 2 MANUAL_OFFSET,  0x0000  rw
                           3 MANUAL_PI, 4 ALIGN, 5 PRBS_CLEAR (self-clearing)
0x01     STATUS            3:0 STEP, 6:4 FAULT, 8 BUSY, 9 DONE, 10 FAILED,           0x0000  ro
                           11 BIAS_OK, 12 CLOCK_PRESENT, 13 PRBS_LOCKED, 14 ALIGNED
0x02     MANUAL_CTLE       2:0 CTLE1, 6:4 CTLE2                                      0x0044  rw
0x03     MANUAL_PI         5:0 data code, 13:8 edge code                             0x1000  rw
0x04     MANUAL_FTRIM      4:0                                                       0x0000  rw
0x05     MANUAL_DAC_D      4:0 D0, 12:8 D180                                         0x0000  rw
0x06     MANUAL_DAC_E      4:0 E90, 12:8 E270                                        0x0000  rw
0x07     SLIP              6:0 a write loads the slip, a read gives the slip in use  0x0000  rw
0x08     CAL_WAIT          coupling wait, 256 REFCLK cycles a unit                   8       rw
0x09     CAL_SAMPLES       3:0 log2 of the groups a step (at most 12),               0x2008  rw
                           15:8 SETTLE in REFCLK cycles
0x0a     LOCK_UPDATES      updates of each lock                                      2048    rw
0x0b     RELOCK_UPDATES    updates of the re-lock between scan offsets               32      rw
0x0c     SCAN_UPDATES      updates counted at each scan offset, at most 1023         32      rw
0x0d     SCAN_THRESHOLD    largest minority count of an open offset                  0       rw
0x0e     TIMEOUT           64 REFCLK cycles a unit                                   1024    rw
0x0f     PRBS_TIME         256 REFCLK cycles a unit                                  16      rw
0x10     CODES             2:0 CTLE1, 6:4 CTLE2, 12:8 FTRIM, in use                          ro
0x11     DAC_D             4:0 D0, 12:8 D180, in use                                         ro
0x12     DAC_E             4:0 E90, 12:8 E270, in use                                        ro
0x13     PI_CODES          5:0 data code, 13:8 edge code                                     ro
0x14     PI_MEAN           9:0 mean data code of the last 256 updates,                       ro
                           four fractional bits
0x15     FREQUENCY         frequency register's top 11 bits, 1/1024 code an update,          ro
                           signed
0x16     PRBS_ERRORS       bit errors while locked, saturating                               ro
0x17     PRBS_GROUPS_LOW   32-bit groups checked while locked, low half                      ro
0x18     PRBS_GROUPS_HIGH  the same, high half                                               ro
0x19     CAL_FLAGS         no sign change: 0 FTRIM, 1 D0, 2 D180, 3 E90, 4 E270              ro
0x1a     BEST              5:0 width of the chosen eye, 10:8 CTLE1, 14:12 CTLE2              ro
0x1b     SEARCH_MARGIN     5:0 margin of the code search, in scan offsets            4       rw
0x20+p   WIDTH             5:0 eye width of code point p (0 to 15)                           ro
=======  ================  ========================================================  ======  ======

At the reset values the loop bench trains in about 0.45 ms, most of it in
the 16 code points. A bench can shorten it: the loop bench writes CAL_WAIT 1,
CAL_SAMPLES 0x1006, LOCK_UPDATES 512, RELOCK_UPDATES 16, SCAN_UPDATES 16,
TIMEOUT 256 and PRBS_TIME 4, and trains in about 0.21 ms (both read to the
bench's 0.1 ms polling of STATUS).

Verification
------------

The reset test (tests/logic/reset_test.sh, the `logic` bench) runs rx_logic
in Icarus, from the image that `make logic` builds, with REFCLK and CK500
running and every input at a known level. It
asserts RESET_N after the flops have seen clock edges in an unknown state,
walks REG_ADDR over the whole port, and counts every output bit that is
unknown at any time from 10 ns after the assertion to 3 µs after the release.
A copy with the word phase counter left without reset
(tests/faults/logic_reset_missing.patch) gives a count of one (CLK125).

The loop bench (tests/logic/loop_bench.sv, run through Verilator by
tests/logic/test_loop.py) trains rx_logic on a behavioural slice: a PRBS7
stream with crossing jitter that grows by 8 ps a code away from CTLE1 3 and
CTLE2 5, so that these codes beat the middle ones by more than the search
margin, the interpolator phase applied after 1.6 ns, CK500 moving with the
data interpolator, and a fixed offset with 1.5 mV rms of noise per sampler
under CAL. It is a check of the logic alone. The real-number models of the
slice close the loop in the logic bench.

==============================================  ==========================================
case                                            result (loop bench)
==============================================  ==========================================
nominal                                         DONE, CTLE1 3 and CTLE2 5, 0 PRBS errors
                                                in about 3900 groups, residual offsets
                                                0.4 mV, dither 1 code peak to peak,
                                                mean code within 1.5 codes of the code
reset values of every register                  the same, trained in about 0.45 ms
+200 and −200 ppm                               same codes, frequency register about
                                                −419 and +419 (0.41 code an update)
jitter growing by 2 ps a code, the best codes   CTLE1 4 and CTLE2 4 kept
two offsets wider than the middle ones
the same with SEARCH_MARGIN 0                   CTLE1 3 and CTLE2 5
channel delay of 1/4, 1/2 and 3/4 UI            same codes
divider start states 1, 6 and 15                same codes
front-end offset of ±35 mV                      coarse trim at 11 to 15 steps against it
ALIGN                                           a run of seven ones opens a word a few
                                                words after the alignment
MANUAL_PI at codes 21 and 37                    codes 21 and 37, mean code 21.0
no BIAS_OK                                      fault 1 at step 1
no CK500                                        fault 2 at step 1
one sampler 60 mV beyond the others             fault 5 at step 4, CAL_FLAGS 0x04
==============================================  ==========================================

Unit tests compare the interpolator decode with sokami/pi_code.py for all 64
codes and the PRBS generator with sokami/prbs.py, and check the accumulator's
late carry and saturation, and the loop's vote margin, its four-group window
and both integral steps (tests/logic/cdr_bench.sv). The design passes
`verilator --lint-only -Wall` without a warning and synthesises with
`yosys -p 'read_slang rtl/*.sv; synth -top rx_logic'` to 11433 generic cells,
2362 of them flops. Mapped by Yosys and ABC onto the kit's slow library
(1.08 V, 125 °C), the cells take 0.214 mm², 54 % of it in flops.

The OpenROAD flow is not built, so there is no sign-off timing. A pre-layout
estimate (the mapped netlist, the slow library without derate, ideal clocks,
wire-load models, OpenROAD's repair_design and repair_timing with no
placement) leaves the recovered domain 1.5 to 2.0 ns short of its 2 ns cycle
over the last runs, with about 400 failing endpoints in the command engine's
scan control, the word register, the edge code and the group difference,
and REFCLK up to 1.3 ns short. The estimate moves by half a nanosecond from
run to run. The recovered domain needs more pipelining, or its slower parts
on a divided clock, before the flow can close it.

We have not rerun that estimate since the four-group vote. A plainer
comparison of the loop before and after it (OpenSTA on the mapped netlist,
slow library, 2 ns clock, no repair and no wire loads, so every figure is
pessimistic) puts the vote flops 0.35 to 0.45 ns inside the cycle where they
were 0.2 to 0.35 ns outside it, the new bounds 0.4 ns outside, and the
13-bit frequency steps 0.5 ns outside where the 11-bit ones met it. The
loop's worst paths stay the edge code (3.5 ns outside) and the group
difference (1.3 ns), as before.

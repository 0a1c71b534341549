# sokami

sokami is the host-side receiver slice of an optical-module retimer: 16 GBd NRZ
from the pad to a 128-bit word, on IHP SG13G2 with npn13G2 HBT CML at 2.5 V and
thin-oxide CMOS at 1.2 V. The lane carries the data path on transistors from
the pads to the 2 Gb/s converter outputs and through the CMOS deserialiser,
and rx_logic (SystemVerilog) finishes the word, recovers the clock and trains
the slice. At each corner the lane characterises every block, trains the logic
on real-number models built from those figures, and runs the transistor lane
with the codes that the logic found. rx_ctle1 and rx_ctle2 are drawn, and
every bench simulates their extraction. The logic's flow and the IBIS-AMI
model come next (signoff/pending lists what is not built or not met).

```
RXP/RXN ─ pad ─ rx_term ─ rx_input ─ rx_ctle1 ─ rx_ctle2 ─┬─ rx_sampler D0, D180 ─ rx_demux14 ×2 ─┐
          (rx_bias: one replica for rx_input and rx_ctle1) └─ rx_sampler E90, E270 ─ rx_demux14 ×2 ─┤
CKI, CKQ 8 GHz ─ rx_clkbuf ─┬─ rx_pi data ─ rx_clkbuf ─ D samplers, rx_div2 ─ C4I, C4Q ─ rx_div2 ─ C2   │
                            │                     C4I, C4Q ─ rx_clkdelay ×2 ─ E 1:2 cells               │
                            └─ rx_pi edge ─ rx_clkbuf ─ E samplers                                     │
C2 ─ rx_cml2cmos ─ CK2G ─ rx_deser4 ×16, rx_cmosdiv ─ DOUT[31:0], EOUT[31:0], CK500 ◄────────────────┘
rx_logic: word to 128 bits at 125 MHz, CDR, PRBS, calibration, CTLE search, sequencer on REFCLK ─ codes back
```

The input stage is band-limited on purpose, and the first CTLE zero sits on
its pole. Both the pole (rx_input's rppd load with its MIM) and the zero
(rx_ctle1's rppd degeneration legs with theirs) are rppd times MIM, so they
track by material over process and temperature. Both stages take their tail
and load bias from one replica in rx_bias, which holds g_m·R, the degeneration
ratio γ and the collector-base bias of both, so the device part of each
capacitance stays put. About a third of the zero's capacitance is not MIM (the
off switches' junctions, the tail collectors through R13 and R14, and about
22 fF of emitter wiring), and that part spreads the zero over the pole from
0.869 at fast to 1.150 at slow (frontend_ac, CI run of commit 806034e).
rx_ctle2 carries the peaking. doc/blocks.rst
gives every block's ports, levels and clock phases.

## Results

Every figure is from the schematic with rx_ctle1 and rx_ctle2 extracted
(capacitance only, each switch's fingers merged) unless it says model; the
other blocks are schematics. The figures are from the `.ci/run` of commit
806034e on a clean clone with an empty HOME (8 cores), whose signoff run
failed only on a pending row that its fast lane had made stale (25.01 ps
against 25); the next commit removed that row. The lane simulates 314 bits
and compares 264 at every corner, at a 3 ps step limit. It runs PRBS7
through our own 14 dB channel model, with package supplies, ripple and a
switching neighbour, at the codes that the logic found on the models at that
corner, and steps the edge code to both ends of the eye scan while it runs;
a short run proves no error rate.

| figure | typical | slow | fast | cold | limit | run |
|---|---|---|---|---|---|---|
| PRBS7 errors, bits compared | 0, 264 | 0, 264 | 0, 264 | 0, 264 | 0 errors, 254 bits | lane, trained codes |
| eye height at the sampler input (mV) | 189.5 | 121.1 | 220.5 | 144.7 | 60 at slow | lane |
| eye width at the sampler input (UI) | 0.87 | 0.83 | 0.90 | 0.84 | 0.45 at slow | lane |
| model eye against the transistors' (%) | 5.54 | 11.32 | 6.48 | 4.39 | 20 | lane, model and schematic at the same codes |
| largest V_CE of any npn13G2 over the transient (V) | 1.297 | 1.210 | 1.460 | 1.303 | 1.5 (own row) | lane, with ripple |
| largest forward V_BC over the transient (V) | 0.559 | 0.542 | 0.589 | 0.657 | 0.3 at slow and cold (own row) | lane; on signoff/pending |
| first 1:2 of D, E and second 1:2: setup / hold (ps) | 62.2 / 59.1, 55.7 / 66.6, 95.2 / 63.3 | 64.8 / 55.3, 65.8 / 54.7, 86.5 / 62.1 | 61.0 / 61.5, 48.4 / 74.2, 101.1 / 64.2 | 62.2 / 58.2, 60.4 / 61.0, 89.3 / 61.8 | 25, 25, 50 (own rows) | lane, trained edge code |
| trained codes CTLE1, CTLE2, PID, PIE | 4, 4, 5, 21 | 4, 4, 10, 26 | 4, 4, 61, 13 | 4, 4, 8, 24 | | lane, logic on the model |
| first 1:2 of E at the high scan end, +12 codes: setup / hold (ps) | 33.8 / 88.9 | 43.4 / 77.8 | 25.01 / 98.6 | 37.2 / 84.1 | 25 (own rows) | lane with the stepped edge code; met by 0.01 ps at fast (signoff/pending, retiming_margin_fast) |
| first 1:2 of E at the low scan end, −12 codes: setup / hold (ps) | 80.1 / 41.5 | 89.9 / 30.5 | 72.2 / 50.5 | 85.1 / 35.8 | 25 (own rows) | the same |
| edge bits off their data bits at the scan ends, bits compared | 0, 120 | 0, 120 | 0, 120 | 0, 120 | 0, 96 bits (own rows) | the same |
| energy (pJ/bit), VCC 132.5 mW and VDD 9.8 mW | 8.90 | | | | 10 at typical | energy, fixed codes, 114 bits simulated, 3 ps step limit |
| peaking at 8 GHz, top code (dB) | 13.39 | 11.40 | 14.24 | 12.54 | 10 at slow | frontend_ac |
| peaking at 8 GHz, code 0 (dB) | −1.54 | −4.28 | 0.54 | −3.02 | 3 at slow | frontend_ac |
| first CTLE zero over input pole, code farthest from 1 | 0.929 | 1.150 | 0.869 | 1.095 | 0.8 to 1.25 | frontend_ac, all eight codes |
| rx_ctle2 output pole (GHz) | 23.3 | 19.3 | 28.2 | 20.4 | 16 (own row) | frontend_ac |
| supply gain from board to die, VCC / VDD, 10 MHz to 2 GHz | 1.120 / 1.085 | 1.127 / 1.091 | 1.145 / 1.106 | 1.126 / 1.089 | 1.2 (own rows) | frontend_ac |
| return loss, worst to 8 GHz (dB) |  | 10.13 | 10.16 |  | 8 at slow and fast | return_loss, CAL switches in |
| lone bit after a run, top code through 14 dB / lowest through 3 dB (mV) | 145.6 / 207.7 | 139.1 / 153.2 | 139.7 / 244.4 | 143.3 / 150.5 | 150 (own rows) | front_step, at the decision instant; the top code is on signoff/pending |
| largest V_CE over the front_step transient (V) | 1.313 | 1.250 | 1.474 | 1.285 | 1.5 (own row) | front_step, with ripple |
| largest forward V_BC over the front_step transient (V) | 0.340 | 0.396 | 0.307 | 0.529 | 0.3 at slow and cold (own row) | front_step; on signoff/pending |
| sampler offset after trim, worst of 20 samples (mV) | 2.03 | | | | 8 | sampler, 20 mismatch samples |
| front-end offset left after FTRIM (mV) | 3.29, 3.12, 1.80 and 3.84 in samples 1 to 4 | | | | 8 (own row) | front_offset, one transient a sample, signoff sim of this change, now outside CI (make front-offset); samples 5, 7 and 8 by hand read up to 2.89 and sample 6 stopped; on signoff/pending |
| deserialiser errors, bits compared | 0, 264 | 0, 264 | 0, 264 | 0, 264 | 0 errors, 256 bits | deser |
| PI largest step (ps), INL (steps), monotonic, runts, slips | 2.34, 0.36, yes, 0, 0 | 2.19, 0.32, yes, 0, 0 | 2.32, 0.32, yes, 0, 0 | 2.33, 0.40, yes, 0, 0 | INL 1 (own rows) | pi_step, CI run of commit cb0ca16; in the run above every row met, INL 0.32 to 0.40 |
| rx_lvlshift PI line rise / fall (ns) | 0.46 / 0.53 | 0.81 / 0.90 | 0.31 / 0.35 | 0.61 / 0.70 | 1.6 (own rows) | lvlshift |
| code bits at their levels within an 8 ns hold | yes | yes | yes | yes | yes (own row) | lvlshift, every kind of code bit both ways |
| logic bench cases failed | 0 | | | | 0 | logic, model with the sample parameters |
| unknown outputs after reset | 0 | | | | 0 | logic, Icarus |
| CDR dither (ps) | 0.00 | | | | 3.2 (own row) | logic, model, one 256-update window after one training at 0 ppm (seed 1), peak to peak about the drift line; no other window, seed or frequency offset is in this figure |

The damped on-die decoupling holds the board-to-die gain at 1.12 to 1.15,
so the die sees about 57 mVpp of the board's 50 mVpp ripple, and rx_bias's VBT
helper meets 1.5 V of V_CE at fast with 3 kΩ. The demultiplexers capture
their inputs 30 ps or more from the transitions at typical, slow and cold
over the whole ±12-code eye scan, which the lane steps and reads as it runs;
at fast the high scan end keeps 25.01 ps against 25. The top code's lone bit
through the 14 dB channel and the forward V_BC of the tails under the clock
pairs stay open, and the front-end offset run, at about 48 CPU minutes for
its 20 samples, runs outside CI (`make front-offset`). The benches of CI
added to about 200 CPU minutes in the CI run of commit 806034e, over the
plan of 120 and the limit of 180, and to 93.3 in the CI run of commit
48d7847, which changed only documents, on the same kind of 8-core machine
(signoff/pending, ci_run_time; doc/design_notes.rst, CI time).

The plots in doc/ are the channel loss, the eye of the typical lane
(doc/eye_typical.png, from the typical lane of the CI run of commit 806034e), the training
trace on the model (doc/training_typical.png) and the margin scan of the model
at slow (doc/margin_slow.png, an estimate). Open rows and budgets are on
signoff/pending with their best figures.

## Commands

On a fresh machine with the tools of this project's machine (ngspice, xschem,
Verilator, Icarus Verilog, Yosys, the IHP SG13G2 kit under PDK_ROOT and
`signoff`):

    make lane           # the typical lane: characterisation, training, transistors
    make layout         # build/gds/rx_ctle1.gds and rx_ctle2.gds from layout/
    make merged         # the stages' extraction with each switch's fingers merged (build/merged/)
    make layout-png     # doc/rx_ctle1_layout.png and doc/rx_ctle2_layout.png
    make test           # pytest, then signoff run on every configuration in signoff/
    make crossed        # short benches at the crossed corners, outside CI
    make front-offset   # the front end's offset over 20 mismatch samples, outside CI
    make margin         # the model's margin scan at slow (doc/margin_slow.png)
    make training-plot  # one training on the model (doc/training_typical.png)
    make channel-check  # the channel's pulse against an FFT of its S21

`make` builds the xschem netlists, the drawn stages with their merged
extraction, the 14 dB and 3 dB channel models, and the logic bench's
Verilator program and the reset test's Icarus image (`make logic`), which
every corner's run shares. `make plots` redraws
doc/channel_loss.png. .ci/run installs the Python packages, checks the tools,
runs `make test` and prints the CPU minutes of every bench and corner, the
faults' reruns included, with their sum.

## Sign-off

The project needs `signoff`, the machine's sign-off command: CI runs
`signoff run` whole on each configuration in signoff/, and only a last line of
SIGNOFF PASS is signed off. Until the specification is built, the run ends in
SIGNOFF OPEN, with every unmet row on signoff/pending and its reason.
signoff/sokami.toml holds the slice; signoff/rx_ctle1.toml and
signoff/rx_ctle2.toml hold each drawn stage with its DRC, LVS, extraction and
one row. The *.limits.toml files are our copies of the locked limits.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one block a file |
| spice/ | compositions above the leaves, with estimated wire loads |
| layout/ | KLayout scripts of the drawn stages, and the picture script |
| benches/ | ngspice decks, the lane, energy and training command benches, the bench environment, the crossed corners |
| rtl/ | rx_logic, one module a file |
| model/ | characterisation, fits, parameter file and noise and jitter budget; model/rnm/ the real-number models; model/bench/ the logic bench |
| sokami/ | channel model and check, PRBS and sources, bit comparison, eye, V_CE scan, code maps, CPU minutes |
| tests/ | pytest tests; tests/logic the reset test, tests/rnm the model tests, tests/faults the planted faults, tests/cases our inputs, tests/behavioural the stand-ins of the first closure |
| doc/ | datasheet, block interfaces, logic, models, characterisation, design notes, design review, plots |
| signoff/ | configuration, locked limits, open items |

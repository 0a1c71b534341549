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
0.869 at fast to 1.150 at slow. rx_ctle2 carries the peaking. doc/blocks.rst
gives every block's ports, levels and clock phases.

## Results

Every figure is from the schematic with rx_ctle1 and rx_ctle2 extracted
(capacitance only) unless it says model; the other blocks are schematics. The
deck figures are from the whole CI run of this change on a clean
clone (`.ci/run`, which calls `make test`). The lane runs 330 bits of PRBS7
through our own 14 dB channel model, with package supplies, ripple and a
switching neighbour, at the codes that the logic found on the models at that
corner, and compares 280 of them; a short run proves no error rate.

| figure | typical | slow | fast | cold | limit | run |
|---|---|---|---|---|---|---|
| PRBS7 errors, bits compared | 0, 280 | 0, 280 | 0, 280 | 0, 280 | 0 errors, 254 bits | lane (330 bits simulated), trained codes |
| eye height at the sampler input (mV) | 190 | 121 | 228 | 145 | 60 at slow | lane |
| eye width at the sampler input (UI) | 0.87 | 0.84 | 0.90 | 0.84 | 0.45 at slow | lane |
| model eye against the transistors' (%) | 5.58 | 11.06 | 3.21 | 4.00 | 20 | lane, model and schematic at the same codes |
| largest V_CE of any npn13G2 over the transient (V) | 1.304 | 1.217 | 1.510 | 1.308 | 1.5 (own row) | lane, with ripple |
| trained codes CTLE1, CTLE2, PID | 4, 4, 5 | 4, 4, 10 | 4, 4, 61 | 4, 4, 8 | | lane, logic on the model |
| energy (pJ/bit), VCC 129.1 mW and VDD 9.6 mW | 8.67 | | | | 10 at typical | energy, fixed codes, 114 bits simulated |
| peaking at 8 GHz, top code (dB) | 13.39 | 11.40 | 14.24 | 12.54 | 10 at slow | frontend_ac |
| peaking at 8 GHz, code 0 (dB) | −1.54 | −4.31 | 0.54 | −3.01 | 3 at slow | frontend_ac |
| first CTLE zero over input pole, code farthest from 1 | 0.929 | 1.150 | 0.869 | 1.096 | 0.8 to 1.25 | frontend_ac, all eight codes |
| rx_ctle2 output pole (GHz) | 23.3 | 19.1 | 28.2 | 20.4 | 16 (own row) | frontend_ac |
| return loss, worst to 8 GHz (dB) |  | 10.13 | 10.16 |  | 8 at slow and fast | return_loss, CAL switches in |
| lone bit after a run, top / lowest code (mV) | 363 / 275 | 390 / 212 | 320 / 299 | 308 / 208 | 150 (own rows) | front_step, top code through 14 dB, lowest through 3 dB, at the decision instant |
| largest V_CE over the front_step transient (V) | 1.356 | 1.273 | 1.516 | 1.288 | 1.5 (own row) | front_step, with ripple |
| sampler offset after trim, worst of 20 samples (mV) | 1.93 | | | | 8 | sampler, 20 mismatch samples |
| front-end offset left after FTRIM, 20 samples (mV) | 1.83 to 3.58 in 7 samples; 13 found no operating point | | | | 8 (own row) | front_offset, node damping; on signoff/pending |
| deserialiser errors, bits compared | 0, 284 | 0, 284 | 0, 284 | 0, 284 | 0 errors, 256 bits | deser |
| PI largest step (ps), INL (steps), monotonic | 2.44, 0.42, yes | 2.27, 0.36, yes | 2.30, 0.35, yes | 2.44, 0.45, yes | INL 1 (own rows) | pi_step, all 64 codes |
| PI steps 15/16, 31/32, 63/0: runts, divider slips | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0 (own rows) | pi_step |
| largest V_CE over the pi_step sweep (V) | 1.304 | 1.144 | 1.470 | 1.282 | 1.5 (own row) | pi_step |
| rx_lvlshift PI line rise / fall (ns) | 0.47 / 0.53 | 0.82 / 0.91 | 0.31 / 0.35 | 0.61 / 0.70 | 1.6 (own rows) | lvlshift |
| code bits at their levels within an 8 ns hold | yes | yes | yes | yes | yes (own row) | lvlshift, every kind of code bit both ways |
| logic bench cases failed, of 27 | 0 | | | | 0 | logic, model with the sample parameters |
| unknown outputs after reset | 0 | | | | 0 | logic, Icarus |
| CDR dither (ps) | 0.00 | | | | 3.2 (own row) | logic, model |

Every lane ran under KLU; at cold KLU's first operating point failed and the
deck with the samplers' starting states ran. On the extracted stages the slow
eye fell from 134 to 121 mV against the schematic stages of the CI run before
this change. rx_bias's VBT helper still exceeds 1.5 V of V_CE at fast. The
buffered code shifter, rx_lvlshift_strong, now flips the CTLE2 bits, CAL and
the sign bits within the 8 ns hold at every corner. front_offset is a
regression of this change: with the extracted stages 13 of its 20 mismatch
samples found no operating point (signoff/pending).

CI took 32 minutes on an 8-core machine, and its benches 183 CPU minutes in
all against 255 in the CI run before this change, which is still over the
plan (signoff/pending, ci_run_time). Open rows and budgets are on
signoff/pending with their best figures. The plots in doc/ are the channel
loss, the eye of the typical lane (doc/eye_typical.png, written by the lane
bench), the training trace on the model (doc/training_typical.png) and the
margin scan of the model at slow (doc/margin_slow.png, an estimate).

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
    make margin         # the model's margin scan at slow (doc/margin_slow.png)
    make training-plot  # one training on the model (doc/training_typical.png)
    make channel-check  # the channel's pulse against an FFT of its S21

`make` builds the xschem netlists, the drawn stages with their merged
extraction, and the 14 dB and 3 dB channel models. `make plots` redraws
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

#!/usr/bin/env python3
"""Lane and energy benches of the sokami slice, run by signoff as command benches."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import training  # noqa: E402
from sokami import bits as bitcheck  # noqa: E402
from sokami import eye as eyecheck  # noqa: E402
from sokami import source as netlist_source  # noqa: E402
from sokami import retiming, stimulus, waves  # noqa: E402
from sokami.pi_code import pi_lines  # noqa: E402
from sokami.prbs import prbs7  # noqa: E402

UI = 62.5e-12
SEED = 0x7F

# Bench driver: 800 mVppd into 100 ohm with 15 ps edges, first bit at DATA_START
SWING = 1.6
EDGE = 15e-12
DATA_START = 250e-12

# Lane run: 314 bits, of which the first 3 ns are start-up. From the first
# CK2G edge after start-up the run holds 33 or 34 words within every corner's
# capture window, one word more than the 254 bits compared that the rows ask.
LANE_BITS = 314
LANE_SETTLE = 3e-9
EYE_SETTLE = 2e-9
# Step limits. The first deck runs at 3 ps: against 2 ps decks of the same
# lanes, SP - SN moved by at most 3.6 mV (1.3 mV rms) at typical and 4.2 mV
# (1.5 mV rms) at fast and the word outputs' edges by under 0.5 ps, with a
# third fewer time points, and slow and cold ran through too (design notes,
# Lane step limit). The energy deck at 3 ps read 8.896 pJ/bit against 8.890
# at 2 ps. 4 ps stopped with too small a time step in rx_bias Q6. The decks
# that a failed run falls back on keep 2 ps.
STEP = 3e-12
FALLBACK_STEP = 2e-12

# KLU, with 1 nS from every node to ground. A node behind switches that are
# off has almost nothing on its diagonal, and KLU's gmin steps then failed on
# a singular matrix where Sparse's pivoting passed. 10 pS served the lane on the
# schematic CTLE, where only cold needed the samplers' starting states; with the
# extracted stages KLU's operating point failed at fast and cold, and both lanes
# fell back to Sparse. 1 nS moved SP, VBT and VBFE by 0.4 to 0.5 mV at the
# typical lane's operating point against 10 pS; 10 nS put them 3 to 4 mV away
# from 1 nS at cold, too far. Node damping scales back Newton steps of more
# than 10 V at a node.
KLU = [".option klu rshunt=1e9 nodedamping", ""]

# Eye scan of the edge streams' retiming. The edge code steps from its trained
# value to the sequencer's scan ends, +12 and then -12 codes, through the
# level shifters' inputs with 50 ps edges. Its lines are behavioural sources
# of time, which set no breakpoints: with PWL sources the slow lane stopped
# twice with too small a time step at its very last point. A reading starts 2 ns after its
# step, which covers rx_lvlshift's 0.9 ns at slow and the creep after a sign
# step, and lasts 2 ns at least. The trained code is read from the end of
# start-up to the first step.
SCAN_STEPS = ((6e-9, 12), (11e-9, -12))
SCAN_SETTLE = 2e-9
READING_MIN = 2e-9
CODE_EDGE = 50e-12

# Words that a scan end made: a code reaches a word at the deserialisers'
# side of the converters 0.6 ns after it is set at the earliest (fast), and
# 3 ns covers the level shifters, the creep after a sign step, the pipeline
# and one word at slow
WORD_EARLIEST = 0.6e-9
WORD_SETTLED = 3e-9

# The edge clock must hold within 2 ps against DCK over every reading
CLOCK_DRIFT_MAX = 2e-12

# Energy run: a 64-bit window after the same start-up
ENERGY_WINDOW = 64

# Inputs held in normal operation; the lane's other codes come from the training
HELD_CODES = {"CAL": 0, "PD_CTLE2": 0}

# Energy codes: a code only steers current inside a cell and leaves its tail
# alone, so the energy run keeps the codes of the first typical lane
ENERGY_CODES = {"CTLE1": 4, "CTLE2": 7, "FTRIM": 0, "DACD0": 0, "DACD180": 0, "DACE90": 0,
                "DACE270": 0, "PID": 14, "PIE": 30}

# Bit slot of D0..D7 in eight UI: D0 to D3 take the even bits of the D0
# stream in time order and D4 to D7 the odd bits of the D180 stream
ORDER = [0, 2, 4, 6, 1, 3, 5, 7]

# Stand-ins for the first closure, by group
BEHAVIOURAL = {
    "front": ("composition", "rx_front"),
    "clock": ("composition", "rx_clock"),
    "demux": ("composition", "rx_demux14"),
    "sampler": ("leaf", "rx_sampler"),
    "lvlshift": ("leaf", "rx_lvlshift"),
    "lvlshift_strong": ("leaf", "rx_lvlshift_strong"),
    "converter": ("leaf", "rx_cml2cmos"),
}


class BenchError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run under signoff: {', '.join(missing)} not set")
    values = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[name]).is_file():
            raise BenchError(f"{name} names a missing file {values[name]}")
    values["VDD"] = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(values["VDD"]):
        raise BenchError("SIGNOFF_VDD not set")
    return values


# Netlist pieces

def without_subcircuits(text, names):
    """The cells' netlist with the named subcircuits taken out."""
    for name in names:
        pattern = re.compile(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?",
                             re.IGNORECASE | re.MULTILINE | re.DOTALL)
        text, count = pattern.subn("", text)
        if count > 1:
            raise BenchError(f"{name} is in the cells' netlist {count} times")
    return text


def composition(path, folder, swapped):
    """A copy of a composition and of those that it includes, with the swapped
    ones pointed at their stand-ins."""
    source = ROOT / "spice" / path
    if not source.is_file():
        raise BenchError(f"missing composition {source}")
    lines = []
    for line in source.read_text().splitlines():
        match = re.match(r"\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
        if match:
            name = Path(match.group(1)).name
            if Path(name).stem in swapped:
                target = ROOT / "tests" / "behavioural" / name
                if not target.is_file():
                    raise BenchError(f"no stand-in {target}")
            else:
                target = composition(name, folder, swapped)
            line = f".include {target}"
        lines.append(line)
    copy = Path(folder) / path
    copy.write_text("\n".join(lines) + "\n")
    return copy


def ports(text, cell):
    subcircuits, _ = waves.parse_subcircuits(text)
    if cell.lower() not in subcircuits:
        raise BenchError(f"subcircuit {cell} not found")
    return subcircuits[cell.lower()][0]


def wrap(head, nodes, tail):
    lines = [head]
    for start in range(0, len(nodes), 12):
        lines.append("+ " + " ".join(nodes[start:start + 12]))
    lines[-1] += " " + tail
    return lines


def code_sources(core_ports, codes, steps=()):
    """DC sources at 0 or vdd for every code input, from the codes given and
    the held inputs; with steps, behavioural sources that step the edge code."""
    levels = {}
    for name, value in {**codes, **HELD_CODES}.items():
        if name in ("PID", "PIE"):
            for line, level in enumerate(pi_lines(value)):
                levels[f"{name}{line}"] = level
        elif name.startswith("DAC") or name == "FTRIM":
            magnitude = abs(value)
            if magnitude > 15:
                raise BenchError(f"{name} code {value} is outside +-15")
            for line in range(4):
                levels[f"{name}_{line}"] = (magnitude >> line) & 1
            levels[f"{name}_4"] = 1 if value < 0 else 0
        elif name.startswith("CTLE"):
            for line in range(3):
                levels[f"{name}_{line}"] = (value >> line) & 1
        else:
            levels[name] = value

    missing = [port for port in core_ports if re.fullmatch(
        r"(ctle[12]_\d|dac\w+_\d|ftrim_\d|pi[de]\d+|cal|pd_ctle2)", port)
        and port.upper() not in levels]
    if missing:
        raise BenchError(f"no code for {', '.join(missing)}")
    stepped = edge_code_steps(codes["PIE"], steps) if steps else {}
    lines = ["* Code inputs"]
    for net, level in levels.items():
        if net in stepped:
            points = ", ".join(f"{time:.6g}, {level}" for time, level in stepped[net])
            lines.append(f"Bcode_{net.lower()} {net} 0 V={{vdd}}*pwl(time, {points})")
        else:
            lines.append(f"Vcode_{net.lower()} {net} 0 dc {{{level}*vdd}}")
    return lines


def edge_code_steps(trained, steps):
    """(time, level) points of every edge interpolator line, by net, for a
    code that starts at `trained` and moves to trained + offset at each
    (time, offset). pwl() in a behavioural source extrapolates past its last
    point, so each line ends in a point that holds its last level."""
    codes = [trained] + [(trained + offset) % 64 for _time, offset in steps]
    levels = [pi_lines(code) for code in codes]
    points = {}
    for line in range(len(levels[0])):
        pairs = [(0.0, levels[0][line])]
        for (time, _offset), before, after in zip(steps, levels, levels[1:]):
            pairs += [(time, before[line]), (time + CODE_EDGE, after[line])]
        pairs.append((pairs[-1][0] + 1e-9, pairs[-1][1]))
        points[f"PIE{line}"] = pairs
    return points


LOADS = """* Copy of a deserialiser's data or clock input, the converters' next stage
.subckt deser_input IN VDD VSS
XMp OUT IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMn OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends deser_input
"""


def bench_lines(mode, core_ports, cell, instance, bit_count, codes, steps=()):
    """Sources, channel, supplies, neighbour and the slice instance."""
    sent = prbs7(bit_count, SEED)
    if mode == "lane":
        lines = ["* Supplies through the package, with ripple on VCC",
                 "Xsupply VCC_SLICE VDD_SLICE VCC_NEIGH VDD_NEIGH 0 bench_supply"]
    else:
        lines = ["* Supplies through the package. The energy run holds VCC without ripple, because",
                 "* the 200 MHz ripple moves charge through the decoupling that a 4 ns window",
                 "* would count as the slice's own.",
                 "Xsupply VCC_SLICE VDD_SLICE VCC_NEIGH VDD_NEIGH 0 bench_supply ripple_vpp=0"]
    lines.append("")

    # Driver, module coupling and channel
    lines += driver_lines(sent, "data", "DRVP", "DRVN")
    lines += ["* The module's coupling capacitors: the channel floats at the pads' common mode",
              "Ccouple_p DRVP CHP 100n",
              "Ccouple_n DRVN CHN 100n",
              "Xchannel CHP CHN RXP RXN channel", ""]

    # Clocks and neighbour
    lines += stimulus.quadrature_clocks(high="vcc", sine=True)
    lines.append("")
    lines += neighbour_lines(bit_count)
    lines.append("")

    # Codes and the slice
    lines += code_sources(core_ports, codes, steps)
    lines.append("")
    nets = {"vcc": "VCC_SLICE", "vdd": "VDD_SLICE", "vss": "0"}
    nodes = [nets.get(port, port.upper()) for port in core_ports]
    lines += wrap(f"{instance} " + nodes[0], nodes[1:], cell)
    return sent, lines


def driver_lines(sent, prefix, positive, negative):
    """A 50 ohm a side PWL driver that idles at zero differential until the
    first bit. The operating point then charges the coupling capacitors to the
    line's mean, where a driver holding its first bit would leave them offset
    by half the swing for the whole run.

    Each side is a behavioural source of time. A PWL voltage source makes
    every ramp corner a breakpoint, at which ngspice cuts its time step; this
    one sets none. Its pwl() extrapolates past the last point, so a last point
    one UI after the bits holds the final level."""
    points = stimulus.nrz_points(sent, SWING / 4, UI, DATA_START, EDGE)
    points = [(0.0, 0.0), (DATA_START - EDGE / 2, 0.0), (DATA_START + EDGE / 2, points[0][1])] + points[1:]
    points.append((DATA_START + (len(sent) + 1) * UI, points[-1][1]))
    lines = [f"* {prefix} driver: {len(sent)} bits of PRBS7 from {DATA_START * 1e12:g} ps, "
             f"{SWING * 500:g} mVppd into 100 ohm, {EDGE * 1e12:g} ps edges"]
    for side, node, sign in (("p", positive, 1.0), ("n", negative, -1.0)):
        pairs = [f"{stimulus.spice_number(time)}, {stimulus.spice_number(sign * value + 0.0)}"
                 for time, value in points]
        lines.append(f"B{prefix}_{side} {prefix}_open_{side} 0 V=pwl(time,")
        for start in range(0, len(pairs), 6):
            last = start + 6 >= len(pairs)
            lines.append("+ " + ", ".join(pairs[start:start + 6]) + (")" if last else ","))
        lines.append(f"R{prefix}_{side} {prefix}_open_{side} {node} 50")
    return lines


def neighbour_lines(bit_count):
    """The neighbour lane on the shared package, with its own PRBS7 seed."""
    text = (ROOT / "benches" / "env" / "neighbour.spice").read_text()
    subcircuits, _ = waves.parse_subcircuits(text)
    if "bench_neighbour" not in subcircuits:
        raise BenchError("benches/env/neighbour.spice does not define bench_neighbour")
    nets = {"vcc": "VCC_NEIGH", "vdd": "VDD_NEIGH", "vss": "0"}
    nodes = [nets.get(port, f"NEIGH_{port.upper()}") for port in subcircuits["bench_neighbour"][0]]
    if "NEIGH_DRVP" not in nodes or "NEIGH_DRVN" not in nodes:
        raise BenchError("bench_neighbour has no DRVP and DRVN ports")
    lines = driver_lines(prbs7(bit_count, stimulus.NEIGHBOUR_SEED), "neighbour", "NEIGH_DRVP", "NEIGH_DRVN")
    lines += wrap("Xneighbour " + nodes[0], nodes[1:], "bench_neighbour")
    return lines


def spiceinit(folder):
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise BenchError(f"missing {source}")
    text = source.read_text() + "\nset num_threads=1\n"
    (Path(folder) / ".spiceinit").write_text(text)


def write_deck(mode, settings, swapped, codes):
    """The whole deck in SIGNOFF_DIR, and the text of every subcircuit in it."""
    folder = Path(settings["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    leaves = [cell for kind, cell in (BEHAVIOURAL[group] for group in swapped) if kind == "leaf"]
    cells = without_subcircuits(Path(settings["SIGNOFF_NETLIST"]).read_text(), leaves)
    (folder / "cells.spice").write_text(cells)

    names = {cell for _kind, cell in (BEHAVIOURAL[group] for group in swapped)}
    top = "rx_core.spice" if mode == "lane" else "rx_slice.spice"
    core = composition(top, folder, names)
    cell = Path(top).stem
    behavioural = [ROOT / "tests" / "behavioural" / f"{name}.spice" for name in sorted(names)]
    texts = [cells] + [path.read_text() for path in sorted(folder.glob("rx_*.spice"))]
    texts += [path.read_text() for path in behavioural]
    core_ports = ports("\n".join(texts), cell)

    channel = ROOT / "build" / "channel" / "channel.spice"
    env = [ROOT / "benches" / "env" / "supply.spice", ROOT / "benches" / "env" / "neighbour.spice"]
    for path in [channel] + env:
        if not path.is_file():
            raise BenchError(f"missing {path}")

    if mode == "lane":
        bit_count = LANE_BITS
    else:
        bit_count = int(np.ceil(LANE_SETTLE / UI)) + ENERGY_WINDOW + 2
    stop = bit_count * UI
    instance = "Xcore" if mode == "lane" else "Xslice"
    steps = SCAN_STEPS if mode == "lane" else ()
    if steps:
        scan_windows(stop)
    sent, body = bench_lines(mode, core_ports, cell, instance, bit_count, codes, steps)

    title = "behavioural " + ",".join(swapped) if swapped else "transistors"
    lines = [f"* sokami {mode}, {settings['SIGNOFF_CORNER']} corner, {title}",
             f".include {settings['SIGNOFF_HEADER']}",
             f".include {folder / 'cells.spice'}"]
    lines += [f".include {path}" for path in behavioural if path.stem in leaves]
    lines += [f".include {channel}"] + [f".include {path}" for path in env]
    lines += [f".include {core}", "", LOADS]
    lines += body + [""]
    lines += load_lines(mode, core_ports)
    stressed = waves.device_nodes("\n".join(texts + lines), instance) if mode == "lane" else []

    # KLU, then for the lane KLU with the samplers' starting states, then
    # Sparse to fall back on
    if mode == "energy":
        lines += clock_start(instance)
    control = control_lines(mode, instance, stop, stressed, FALLBACK_STEP)
    (folder / f"{mode}_sparse.sp").write_text("\n".join(lines + control) + "\n")
    if mode == "lane":
        nodesets = sampler_nodesets("\n".join(texts + lines), instance)
        (folder / f"{mode}_nodeset.sp").write_text("\n".join(lines + nodesets + KLU + control) + "\n")
    lines += KLU
    control = control_lines(mode, instance, stop, stressed, STEP)
    (folder / f"{mode}.sp").write_text("\n".join(lines + control) + "\n")
    return folder, sent, stop, "\n".join(texts + lines), instance


def clock_start(instance):
    """CK2G held low for the energy deck's operating point.

    With rx_clkbuf's clocks balanced at DC, rx_cml2cmos sits at mid-rail and
    puts every latch of the deserialisers and rx_cmosdiv at its threshold;
    the operating point then failed under gmin and source stepping and in the
    transient's own, with or without starting states on the samplers. An .ic
    holds the node only while the operating point is solved, and the
    converter takes it over from the first time step."""
    return ["* CK2G low for the operating point only", f".ic v({instance.lower()}.ck2g)=0", ""]


def sampler_nodesets(text, instance):
    """A starting state for every sampler's master and slave.

    rx_clkbuf passes no static clock, so at the operating point every latch
    sits on a balanced clock with no preferred state. KLU's operating point of
    the lane failed at slow under gmin and source stepping without these, but
    with them it failed at fast, where it passes without, so they form a
    second deck."""
    samplers = waves.find_devices(text, "rx_sampler", instance)
    if not samplers:
        raise BenchError(f"no rx_sampler below {instance}")
    lines = ["* Starting state of each sampler, high on its P side"]
    lines += [sampler_nodeset(name, nodes[4], nodes[5]) for name, nodes in samplers]
    return lines + [""]


def sampler_nodeset(instance, high, low):
    """One sampler's master and slave output, both high on the P side."""
    return (f".nodeset v({instance}.masterp)={{vcc-0.1}} v({instance}.mastern)={{vcc-0.4}}"
            f" v({high})={{vcc-0.1}} v({low})={{vcc-0.4}}")


def load_lines(mode, core_ports):
    outputs = [port.upper() for port in core_ports if re.fullmatch(r"[de]\d", port)]
    lines = []
    if mode == "lane":
        lines.append("* Converter outputs: a deserialiser input and 50 um of wire each")
        for net in outputs:
            lines.append(f"Xload_{net.lower()} {net} VDD_SLICE 0 deser_input")
            lines.append(f"Xwire_{net.lower()} {net} 0 cparasitic c=8f")
        # The seventeen inputs share one net and one supply, so m=17 is exactly
        # seventeen copies in parallel, at the cost of one.
        lines.append("* CK2G clocks sixteen deserialisers and the divider")
        lines.append("Xload_ck2g CK2G VDD_SLICE 0 deser_input m=17")
    lines.append("* BIAS_OK runs to the logic")
    lines.append("Xwire_bias_ok BIAS_OK 0 cparasitic c=10f")
    for port in core_ports:
        if re.fullmatch(r"(dout|eout)\d+|ck500", port):
            lines.append(f"Xwire_{port} {port.upper()} 0 cparasitic c=20f")
    return lines + [""]


def control_lines(mode, instance, stop, stressed=(), step=FALLBACK_STEP):
    prefix = instance.lower()
    if mode == "lane":
        saved = [f"v({prefix}.sp)", f"v({prefix}.sn)", "v(ck2g)"]
        saved += [f"v({kind}{number})" for kind in "de" for number in range(8)]
    else:
        saved = ["v(vcc_slice)", "v(vdd_slice)", "i(v.xsupply.vslice_vcc)", "i(v.xsupply.vslice_vdd)"]
    lines = [".control", "set filetype=ascii", "save " + " ".join(saved)]

    # Collector, base and emitter of every npn13G2, for V_CE and V_BC over the
    # whole run
    stressed = [f"v({node})" for node in stressed if f"v({node})" not in saved]
    for start in range(0, len(stressed), 40):
        lines.append("save " + " ".join(stressed[start:start + 40]))

    lines += [f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
              "write tran.raw " + " ".join(saved)]
    if stressed:
        lines += ["set filetype=binary", "write stress.raw", "set filetype=ascii"]
    return lines + ["rusage all", ".endc", ".end"]


def simulate(folder, mode, nodeset=None):
    """Both decks run under KLU, which factors their 20,000 to 30,000
    equations about twice as fast as Sparse. KLU has failed in rx_bias's PTAT
    core on some decks, at the operating point or with too small a time step,
    and a solver switched after the operating point loses it, so such a run is
    repeated whole: the lane under KLU with the samplers' starting states and
    then under Sparse, the energy deck under Sparse."""
    variables = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    decks = [mode]
    if nodeset if nodeset is not None else mode == "lane":
        decks.append(f"{mode}_nodeset")
    decks.append(f"{mode}_sparse")
    try:
        for number, deck in enumerate(decks):
            try:
                run_ngspice(folder, deck, variables)
                break
            except BenchError as error:
                if number == len(decks) - 1:
                    raise
                print(f"note: {deck}.sp: {error}; the run is repeated with {decks[number + 1]}.sp")
    finally:
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        print(f"note: ngspice took {cpu / 60:.1f} CPU minutes")


def run_ngspice(folder, name, variables):
    for raw in ("tran.raw", "stress.raw"):
        (folder / raw).unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=variables)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if "The operating point could not be simulated" in text:
        raise BenchError(f"the operating point failed, see {folder / (name + '.log')}")
    for marker in ("Timestep too small", "Error", "error:", "simulation(s) aborted"):
        for line in text.splitlines():
            if marker in line and "warning" not in line.lower():
                raise BenchError(f"ngspice: {line[line.index(marker):].strip()[:200]}")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / (name + '.log')}")


def check_finished(plot, stop):
    if plot.time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"transient stopped at {plot.time[-1]:.4g} s of {stop:.4g} s")


def report_vce(folder, text, instance, stop):
    """Largest V_CE at the operating point, the transient's first point, and
    over the whole transient; the largest forward V_BC over the transient is
    printed as a figure of its own."""
    plot = waves.read_raw(folder / "stress.raw", plot="Transient")
    check_finished(plot, stop)
    start = waves.Plot("Operating Point", None, {name: plot[name][:1] for name in plot.names()})
    vce, device, count = waves.vce_max(text, start, instance)
    print(f"note: largest V_CE at the operating point {vce:.3f} V at {device}, of {count} npn13G2")
    vce, device, time, count = waves.vce_max_transient(text, plot, instance)
    print(f"note: largest V_CE over the transient {vce:.3f} V at {device}, {time * 1e9:.3f} ns,"
          f" of {count} npn13G2")
    vbc, device, time, _count = waves.vbc_max_transient(text, plot, instance)
    print(f"note: largest forward V_BC over the transient {vbc:.3f} V at {device}, {time * 1e9:.3f} ns")
    print(f"vbc_max_v = {vbc:.4f}")
    return vce


def scan_windows(stop):
    """The reading window of each edge code over the lane's run."""
    windows = retiming.scan_windows(SCAN_STEPS, SCAN_SETTLE, LANE_SETTLE, stop)
    short = [window for window in windows if window.stop - window.start < READING_MIN * (1 - 1e-9)]
    if short:
        raise BenchError(f"edge code {short[0].offset:+d} is read for less than {READING_MIN * 1e9:g} ns")
    return windows


def report_retiming(folder, text, instance, stop, windows):
    """Setup and hold of every demultiplexer stage after start-up, and of the
    edge streams' first cells at the trained code and at both scan ends. The
    V_CE scan has saved the cells' inputs, which are collectors, their clock
    followers' emitters and rx_clkbuf's outputs."""
    plot = waves.read_raw(folder / "stress.raw", plot="Transient")
    check_finished(plot, stop)
    prefix = instance.lower()

    # The edge clock must hold still against DCK through every reading
    dck = plot[f"{prefix}.dckp"] - plot[f"{prefix}.dckn"]
    eck = plot[f"{prefix}.eckp"] - plot[f"{prefix}.eckn"]
    for window in windows:
        drift, delay = retiming.clock_drift(plot.time, dck, eck, window.start, window.stop, UI)
        print(f"note: edge code {window.offset:+d}: ECK {delay * 1e12:.1f} ps after DCK, {drift * 1e12:.2f} ps pp"
              f" over {window.start * 1e9:.2f} to {window.stop * 1e9:.2f} ns")
        if drift > CLOCK_DRIFT_MAX:
            raise BenchError(f"ECK moves by {drift * 1e12:.2f} ps within the reading of edge code {window.offset:+d}")

    cells = retiming.stage_cells(text, instance)
    normal, ends = retiming.lane_readings(plot, cells, windows, LANE_SETTLE, stop)
    retiming.print_stages(normal)
    for offset in sorted(ends, reverse=True):
        retiming.print_stages(ends[offset], " high" if offset > 0 else " low")


def report_edge_pairing(data, edge, edges, windows):
    """Edge bits against the data bits that they must equal at each scan end."""
    data = np.array(data).T
    edge = np.array(edge).T
    total_errors = total_compared = 0
    for window in windows:
        if window.offset == 0:
            continue
        chosen = retiming.scan_words(edges, window, WORD_SETTLED, WORD_EARLIEST)
        end = "high" if window.offset > 0 else "low"
        errors, compared = retiming.edge_pairing_errors(data[chosen], edge[chosen], end)
        print(f"note: edge bits at the {end} scan end ({window.offset:+d}): {errors} of {compared} differ"
              f" from the data bits that they must equal, {np.count_nonzero(chosen)} words")
        total_errors += errors
        total_compared += compared
    print(f"edge_pairing_errors = {total_errors}")
    print(f"edge_pairing_compared = {total_compared}")


def report_codes(codes):
    """The trained codes, as a note and as unjudged figures."""
    print("note: codes from the logic trained on the model: "
          + ", ".join(f"{name} {value}" for name, value in codes.items()))
    for name, value in codes.items():
        print(f"code_{name.lower()} = {value}")


def lane(settings, swapped):
    # Codes from the logic on the model at this corner
    trained = training.train(settings["SIGNOFF_DIR"])
    report_codes(trained.codes)

    folder, sent, stop, text, instance = write_deck("lane", settings, swapped, trained.codes)
    windows = scan_windows(stop)
    simulate(folder, "lane")
    vce = report_vce(folder, text, instance, stop)

    # Bits at the falling edges of CK2G, where the deserialisers capture
    prefix = instance.lower()
    plot = waves.read_raw(folder / "tran.raw", plot="Transient",
                          required=["ck2g", f"{prefix}.sp", f"{prefix}.sn"])
    check_finished(plot, stop)
    vdd = settings["VDD"]
    edges = bitcheck.crossings(plot.time, plot["ck2g"], vdd / 2, rising=False)
    setup, hold = bitcheck.capture_window(settings["SIGNOFF_CORNER"])
    edges = edges[(edges >= LANE_SETTLE) & (edges <= stop - hold - 5e-12)]
    if len(edges) < 2:
        raise BenchError(f"CK2G has {len(edges)} falling edges after start-up")

    # Each output must hold its level through the capture flop's window
    outputs = [bitcheck.capture(plot.time, plot[f"d{number}"], edges, vdd, setup, hold)
               for number in range(8)]
    edge_outputs = [bitcheck.capture(plot.time, plot[f"e{number}"], edges, vdd, setup, hold)
                    for number in range(8)]

    # One stream in the demultiplexer's order, one shift within a PRBS7 period
    result = bitcheck.compare_lane(sent, outputs, ORDER, max_shift=126)
    print(f"note: {len(edges)} words from {edges[0] * 1e9:.3f} ns, rotation {result.shift} UI,"
          f" {result.undecided} bits not steady from {setup * 1e12:.0f} ps before to"
          f" {hold * 1e12:.0f} ps after the capture edge")

    # Eye at the sampler input
    difference = plot[f"{prefix}.sp"] - plot[f"{prefix}.sn"]
    eye = eyecheck.measure(plot.time, difference, sent, UI, start=DATA_START, settle=EYE_SETTLE)
    netlist = netlist_source.describe(Path(settings["SIGNOFF_NETLIST"]).read_text())
    source = "behavioural " + "+".join(swapped) if swapped else netlist
    title = f"{source}, {settings['SIGNOFF_CORNER']}, {eye.bits} bits"
    eyecheck.plot(folder / "eye.png", plot.time, difference, eye, UI, start=DATA_START,
                  settle=EYE_SETTLE, title=title)
    print(f"note: eye {title}, delay {eye.delay * 1e12:.1f} ps, best phase {eye.phase * 1e12:.1f} ps"
          f" after the bit start, plot {folder / 'eye.png'}")

    # The same eye before the first step of the edge code and over the scan
    first_step = windows[0].stop
    before = plot.time <= first_step
    trained_eye = eyecheck.measure(plot.time[before], difference[before], sent, UI, start=DATA_START,
                                   settle=EYE_SETTLE, delay=eye.delay)
    scan_eye = eyecheck.measure(plot.time, difference, sent, UI, start=DATA_START, settle=first_step,
                                delay=eye.delay)
    print(f"note: eye at the trained edge code {trained_eye.height_mv:.2f} mV, {trained_eye.width:.4f} UI"
          f" over {trained_eye.bits} bits; over the scan {scan_eye.height_mv:.2f} mV, {scan_eye.width:.4f} UI"
          f" over {scan_eye.bits} bits")

    print(f"bit_errors = {result.errors}")
    print(f"bits_compared = {result.compared}")
    print(f"eye_height_mv = {eye.height_mv:.2f}")
    print(f"eye_width_ui = {eye.width:.4f}")
    print(f"vce_max_v = {vce:.4f}")
    print(f"rotation_ui = {result.shift}")
    report_edge_pairing(outputs, edge_outputs, edges, windows)

    # Data clock against the eye's best phase. DCKP and DCKN are rx_clkbuf
    # collectors, so the V_CE scan has saved them.
    clock = waves.read_raw(folder / "stress.raw", plot="Transient", required=[f"{prefix}.dckp", f"{prefix}.dckn"])
    phase, spread = training.clock_phase(clock.time, clock[f"{prefix}.dckp"] - clock[f"{prefix}.dckn"],
                                         DATA_START + eye.delay, UI, after=LANE_SETTLE)
    offset = training.phase_offset(phase, eye.phase, UI)
    print(f"note: data clock crossings {phase * 1e12:.1f} ps after the bit start ({spread * 1e12:.1f} ps pp),"
          f" {offset * 1e12:+.1f} ps from the eye's best phase; the sampler decides a little after its crossing")
    print(f"clock_offset_ps = {offset * 1e12:.2f}")

    # Model eye over as many data instants as the transistor eye folds
    model = training.model_eye(trained.eye_file, instants=eye.bits)
    print(f"note: model eye {model.height_mv:.2f} mV over {eye.bits} instants at the same codes, "
          f"from {trained.eye_file}; transistor eye {eye.height_mv:.2f} mV")
    print(f"model_eye_height_mv = {model.height_mv:.2f}")
    print(f"rnm_eye_error_pct = {training.eye_error_pct(model.height_mv, eye.height_mv):.2f}")

    # Retiming last: a reading taken while the edge clock moved fails the bench
    report_retiming(folder, text, instance, stop, windows)


def energy(settings, swapped):
    folder, _sent, stop, _text, instance = write_deck("energy", settings, swapped, ENERGY_CODES)
    simulate(folder, "energy")
    plot = waves.read_raw(folder / "tran.raw", plot="Transient")
    check_finished(plot, stop)

    # Power of the slice's own branches over the window
    start = stop - ENERGY_WINDOW * UI
    total = 0.0
    for rail in ("vcc", "vdd"):
        power = waves.average_power(plot.time, plot[f"{rail}_slice"], plot[f"i(v.xsupply.vslice_{rail})"],
                                    start, stop)
        if power <= 0:
            raise BenchError(f"the slice's {rail} branch delivers {power:.4g} W")
        print(f"note: slice {rail} branch {1e3 * power:.2f} mW")
        total += power

    print(f"pj_per_bit = {1e12 * total * UI:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("lane", "energy"))
    parser.add_argument("--behavioural", default="",
                        help="stand-ins for the first closure: " + ",".join(BEHAVIOURAL))
    arguments = parser.parse_args(argv)
    swapped = [group for group in arguments.behavioural.split(",") if group]
    unknown = [group for group in swapped if group not in BEHAVIOURAL]
    if unknown:
        parser.error(f"unknown groups {', '.join(unknown)}")

    try:
        settings = environment()
        if swapped:
            print(f"note: behavioural stand-ins for {', '.join(swapped)}, not a sign-off run")
        (lane if arguments.mode == "lane" else energy)(settings, swapped)
    except (BenchError, training.TrainingError, retiming.RetimingError, ValueError, OSError) as error:
        print(f"lane.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Block characterisation of the sokami slice at one corner, run by signoff as the blocks bench."""

import argparse
import importlib.util
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import budget, fit, params  # noqa: E402
from sokami import channel, channel_check, waves  # noqa: E402
from sokami import source as netlist_source  # noqa: E402
from sokami.pi_code import pi_lines  # noqa: E402


def _load_lane():
    spec = importlib.util.spec_from_file_location("sokami_lane", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = _load_lane()
BenchError = lane.BenchError

UI_PS = 62.5
PULSE_STEP_PS = UI_PS / 32
PULSE_SPAN_PS = 2000.0
CLOCK_PERIOD = 125e-12

# Codes of the lane, at which the noise is taken
LANE_CTLE1 = 4
LANE_CTLE2 = 7

# Sampler data source: the rx_ctle2 load, 1.86/6 squares of rppd
DATA_SOURCE_OHM = 80

# Static data clock at the rx_clkbuf output: common mode and half swing
CLOCK_DROP = 0.21
CLOCK_HALF_SWING = 0.2


@dataclass
class Corner:
    name: str
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vcc: float
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    def figure(self, name, value, digits=4):
        self.figures[name] = value
        print(f"{name} = {value:.{digits}g}")

    def note(self, text):
        self.notes.append(text)
        print(f"note: {text}")


def environment(folder=None):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_VCC")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"run under signoff: {', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names a missing file {os.environ[name]}")
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in params.CORNERS:
        raise BenchError(f"unknown corner {corner}")
    return Corner(corner, Path(folder or os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                  Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                  float(os.environ["SIGNOFF_VCC"]))


# Deck pieces

def supply_lines():
    # The fits read small steps and offsets, which a 200 MHz ripple would
    # disturb; the lane carries the ripple.
    return [f".include {ROOT / 'benches' / 'env' / 'supply.spice'}",
            "* Supplies through the package and the on-die decoupling, no ripple",
            "Xsupply VCC VDD VCC_NEIGH VDD_NEIGH 0 bench_supply ripple_vpp=0"]


def bias_lines(corner):
    """The whole front end, for the benches of the blocks behind it.

    rx_bias must see its real loads: with only VBT loaded, the follower that
    drives VBFE runs nearly dry, and at the fast corner the transient stopped
    in it (timestep too small). Its outputs are FSP and FSN; the pads float
    as behind the module's coupling capacitors.
    """
    front_ports = composition_ports("rx_front.spice", "rx_front")
    nets = {"VSS": "0", "SP": "FSP", "SN": "FSN", "RXP": "FRXP", "RXN": "FRXN"}
    lines = ["* Front end at the lane's codes, for the bias and the samplers' data"]
    for port in front_ports:
        match = re.fullmatch(r"CTLE([12])_(\d)", port)
        if match:
            code = LANE_CTLE1 if match.group(1) == "1" else LANE_CTLE2
            lines.append(code_source(port, (code >> int(match.group(2))) & 1, corner))
        elif port == "CAL" or port.startswith("FTRIM"):
            lines.append(code_source(port, 0, corner))
    lines += lane.wrap("Xfront", [nets.get(port, port) for port in front_ports], "rx_front")
    lines += ["Xwire_fsp FSP 0 cparasitic c=8f",
              "Xwire_fsn FSN 0 cparasitic c=8f",
              "Xwire_bias_ok BIAS_OK 0 cparasitic c=10f"]
    return lines


def code_source(net, level, corner):
    return f"Vcode_{net.lower()} {net} 0 dc {level * corner.vdd:.4g}"


def alter_code(net, level, corner):
    return f"alter vcode_{net.lower()} dc = {level * corner.vdd:.4g}"


def header_lines(title, corner, compositions=()):
    lines = [f"* sokami blocks, {title}, {corner.name} corner",
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in compositions]
    return lines + [""]


def composition_ports(name, cell):
    text = (ROOT / "spice" / name).read_text()
    subcircuits, _ = waves.parse_subcircuits(text)
    if cell not in subcircuits:
        raise BenchError(f"spice/{name} does not define {cell}")
    return [port.upper() for port in subcircuits[cell][0]]


def sampler_lines(name, data, clock, sign_net, magnitude_nets, output_wire="4f", balanced_clock=False):
    """One rx_sampler, as in rx_core, with its output wire to the first 1:2 cell."""
    positive, negative = data
    clock_p, clock_n = clock
    magnitude = " ".join(f"{net} {net}B" for net in magnitude_nets)
    lines = [f"X{name} {positive} {negative} {clock_p} {clock_n} {name}_QP {name}_QN {sign_net} {sign_net}B "
             f"{magnitude} VBT VCC 0 rx_sampler",
             f"Xwire_{name}_qp {name}_QP 0 cparasitic c={output_wire}",
             f"Xwire_{name}_qn {name}_QN 0 cparasitic c={output_wire}"]

    # A latch whose clock pair sits balanced has no preferred state, and at
    # slow the operating point then failed under gmin and source stepping.
    # Master and slave start in the same state: a master alone stopped the
    # operating point at typical. With a static clock the tracking master
    # must stay free, and no nodeset is given.
    if balanced_clock:
        lines.append(lane.sampler_nodeset(f"x{name.lower()}", f"{name}_QP", f"{name}_QN"))
    return lines


def level_shifter(net, source):
    return f"Xls_{net.lower()} {source} {net} {net}B VCC VDD 0 rx_lvlshift"


# KLU factors these decks seven to ten times faster than Sparse at typical,
# and 75 times faster in the interpolator deck at cold, which Sparse's
# pivoting filled in. ngspice refuses .noise under KLU, so the front deck
# switches only after its noise runs.
SWITCH_TO_KLU = "option klu"


def write_deck(corner, name, lines, klu=True):
    """The deck under KLU, and the same deck under Sparse as `name`_sparse,
    which lane.simulate runs if KLU finds no operating point; with klu False,
    one deck that never switches."""
    switches = lines.count(SWITCH_TO_KLU)
    if switches != (1 if klu else 0):
        raise BenchError(f"the {name} deck switches to KLU {switches} times, not {1 if klu else 0}")
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    if klu:
        sparse = [line for line in lines if line != SWITCH_TO_KLU]
        (corner.folder / f"{name}_sparse.sp").write_text("\n".join(sparse) + "\n")
    return path


def simulate(corner, name, klu=True):
    """Run one deck; ngspice's own errors and a non-zero exit fail the bench.
    A KLU deck that fails is run again from its Sparse copy."""
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if klu:
        lane.simulate(corner.folder, name)
    else:
        lane.run_ngspice(corner.folder, name, dict(os.environ, PDK="ihp-sg13g2"))
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started


def read_table(path, columns=None):
    """An ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: the simulation wrote no data")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: ragged or non-finite data")
    if columns is not None and len(names) != columns:
        raise BenchError(f"{path}: {len(names)} columns, not {columns}")
    return names, data


def complex_columns(path, count):
    """Scale and `count` complex vectors from a wrdata file of an AC run."""
    names, data = read_table(path, 1 + 2 * count)
    return data[:, 0], [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(count)]


# Front end

FTRIM_CODES = (15, -15)
ZOUT_CODES = (0, 7)
NOISE_SUMMARY_HZ = 4e9
FIT_ERROR_LIMIT_PCT = 20

# Steps of the driver's open-circuit differential voltage for the large-signal
# gain: the lane's 800 mVppd into 100 ohm, and a small step to compare. The
# step starts at STEP_AT and the output is read just before it and after
# STEP_READ, when a long run has settled.
STEP_LARGE_V = 0.8
STEP_SMALL_V = 0.01
STEP_AT = 0.5e-9
STEP_EDGE = 15e-12
STEP_READ = 1.5e-9
STEP_STOP = 2.05e-9
# Both reads fall where the output has settled, and 20 ps moved the
# large-signal ratio by only 0.01 % against 2 ps at a sixth of the time
# points, but at slow it stopped with too small a time step in rx_bias Q6
# 0.48 ns into the run (CI, commit 8c20b92), so the limit stays at 2 ps.
STEP_MAX_STEP = 2e-12


def front_deck(corner):
    front_ports = composition_ports("rx_front.spice", "rx_front")
    nets = {"VSS": "0"}
    trims = [port for port in front_ports if re.fullmatch(r"FTRIM_\d", port)]
    if len(trims) != 5:
        raise BenchError(f"rx_front has {len(trims)} FTRIM ports, not 5")

    lines = header_lines("front end per code", corner, ["rx_front.spice"])
    lines += supply_lines() + [""]
    lines += ["* Bench driver, 100 ohm differential and AC-coupled as on the module",
              f"Vdrvp drvp 0 dc 0 ac 0.5 pwl({step_points(STEP_SMALL_V / 2)})",
              f"Vdrvn drvn 0 dc 0 ac -0.5 pwl({step_points(-STEP_SMALL_V / 2)})",
              "Rdrvp drvp drvp_r 50",
              "Rdrvn drvn drvn_r 50",
              "Cdrvp drvp_r RXP 100n",
              "Cdrvn drvn_r RXN 100n",
              "* Pad and ESD of the channel model",
              "Cpadp RXP 0 200f",
              "Cpadn RXN 0 200f", ""]

    lines.append("* Codes of the lane, CAL open, coarse trim at zero")
    for bit in range(3):
        lines.append(code_source(f"CTLE1_{bit}", (LANE_CTLE1 >> bit) & 1, corner))
        lines.append(code_source(f"CTLE2_{bit}", (LANE_CTLE2 >> bit) & 1, corner))
    lines.append(code_source("CAL", 0, corner))
    lines += [code_source(port, 0, corner) for port in trims]
    lines.append("")
    nodes = " ".join(nets.get(port, port) for port in front_ports)
    lines += lane.wrap("Xfront", nodes.split(), "rx_front") + [""]

    # Four samplers on SP and SN, each as in rx_core
    lines += ["* The four samplers, offset code 0, one shifter for each code line",
              code_source("DAC_SIGN", 0, corner), code_source("DAC_MAGNITUDE", 0, corner),
              level_shifter("DS", "DAC_SIGN"), level_shifter("DM", "DAC_MAGNITUDE"),
              "* Static data clock at the rx_clkbuf output: D0 and E90 track, D180 and E270",
              "* take it swapped and hold, as at any instant of the running clock",
              f"Vclock_p clock_p 0 {{vcc-{CLOCK_DROP}-{CLOCK_HALF_SWING}}}",
              f"Vclock_n clock_n 0 {{vcc-{CLOCK_DROP}+{CLOCK_HALF_SWING}}}",
              "Rclock_p clock_p CKP 50",
              "Rclock_n clock_n CKN 50"]
    for sampler, clock in (("sD0", ("CKP", "CKN")), ("sD180", ("CKN", "CKP")),
                           ("sE90", ("CKP", "CKN")), ("sE270", ("CKN", "CKP"))):
        lines += sampler_lines(sampler, ("SP", "SN"), clock, "DS", ["DM"] * 4)
    lines += ["* SP and SN run about 60 um to the samplers, as in rx_core",
              "Xwire_sp SP 0 cparasitic c=8f",
              "Xwire_sn SN 0 cparasitic c=8f",
              "Xwire_bias_ok BIAS_OK 0 cparasitic c=10f", "",
              "* Test current into the rx_ctle1 output, off but in the AC runs that read Z_out",
              "Izout_p 0 xfront.s2p dc 0 ac 0", "Izout_n 0 xfront.s2n dc 0 ac 0", ""]

    # Noise at the lane's codes in a deck of its own, with the Sparse solver:
    # ngspice refuses .noise under KLU. A KLU operating point of the trim ends
    # failed when the noise runs came first in the same deck.
    noise = [".control", "set wr_singlescale", "set wr_vecnames",
             f"noise v(sp,sn) vdrvp dec 20 1meg {budget.NOISE_MAX_HZ:g}",
             "setplot noise1",
             "wrdata front_noise.txt onoise_spectrum",
             "* Every device's share at 4 GHz, to the log, for the sign check",
             f"noise v(sp,sn) vdrvp lin 1 {NOISE_SUMMARY_HZ:g} {NOISE_SUMMARY_HZ:g} 1",
             "print all",
             "rusage all", ".endc", ".end"]
    noise_deck = write_deck(corner, "front_noise", lines + noise, klu=False)
    control = [".control", "set wr_singlescale", "set wr_vecnames", SWITCH_TO_KLU]

    # One AC run per code, both stages stepped together
    for code in range(params.CODES):
        for bit in range(3):
            level = (code >> bit) & 1
            control.append(alter_code(f"CTLE1_{bit}", level, corner))
            control.append(alter_code(f"CTLE2_{bit}", level, corner))
        control += ["ac dec 40 10meg 40g",
                    "let pad = v(rxp)-v(rxn)",
                    "let s1 = v(xfront.s1p)-v(xfront.s1n)",
                    "let s2 = v(xfront.s2p)-v(xfront.s2n)",
                    "let out = v(sp)-v(sn)",
                    "let input = s1/pad",
                    "let ctle1 = s2/s1",
                    "let ctle2 = out/s2",
                    "let front = out/pad",
                    f"wrdata front_{code}.txt input ctle1 ctle2 front"]
        if code in ZOUT_CODES:
            control += ["alter vdrvp acmag = 0", "alter vdrvn acmag = 0",
                        "alter izout_p acmag = 0.5", "alter izout_n acmag = -0.5",
                        "ac dec 40 10meg 40g",
                        "let zout = v(xfront.s2p)-v(xfront.s2n)",
                        f"wrdata front_zout_{code}.txt zout",
                        "alter vdrvp acmag = 0.5", "alter vdrvn acmag = -0.5",
                        "alter izout_p acmag = 0", "alter izout_n acmag = 0"]

    # Coarse trim at its ends. The two codes differ in the sign line alone, so
    # one DC sweep of that line takes both. Two `op` runs cost the same, but
    # KLU's first one failed under gmin and source stepping in two bench runs
    # at typical, and the deck ran again under Sparse; the sweep's first point
    # converged in the three runs that had it. Its second point falls back to
    # gmin stepping, as a second operating point would.
    magnitude = abs(FTRIM_CODES[0])
    if FTRIM_CODES != (magnitude, -magnitude) or "FTRIM_4" not in trims:
        raise BenchError(f"the trim codes {FTRIM_CODES} are not one magnitude with both signs")
    for bit in range(3):
        control.append(alter_code(f"CTLE1_{bit}", (LANE_CTLE1 >> bit) & 1, corner))
        control.append(alter_code(f"CTLE2_{bit}", (LANE_CTLE2 >> bit) & 1, corner))
    for port in trims:
        bit = int(port.rsplit("_", 1)[1])
        if bit != 4:
            control.append(alter_code(port, (magnitude >> bit) & 1, corner))
    control += [f"dc vcode_ftrim_4 0 {corner.vdd:.4g} {corner.vdd:.4g}",
                "wrdata front_trim.txt v(sp) v(sn)"]

    # Gain for a small step and for a long run at the full swing, trim at zero
    control += [alter_code(port, 0, corner) for port in trims]
    for name, step in (("small", STEP_SMALL_V), ("large", STEP_LARGE_V)):
        if name == "large":
            control += [f"alter @vdrvp[pwl] = [ {step_points(step / 2)} ]",
                        f"alter @vdrvn[pwl] = [ {step_points(-step / 2)} ]"]
        control += [f"tran 2p {STEP_STOP:.4g} 0 {STEP_MAX_STEP:.3g}",
                    "let pad = v(rxp)-v(rxn)",
                    "let out = v(sp)-v(sn)",
                    f"wrdata front_step_{name}.txt pad out"]
        # The run starts from the operating point at the lane's codes, whose
        # common mode the sampler deck takes
        if name == "small":
            control.append("wrdata front_op.txt v(sp) v(sn)")
    control += ["rusage all", ".endc", ".end"]
    return noise_deck, write_deck(corner, "front", lines + control), trims


def step_points(level):
    """PWL points of one driver side: 0 V, then a step to `level` at STEP_AT."""
    points = [(0.0, 0.0), (STEP_AT, 0.0), (STEP_AT + STEP_EDGE, level), (STEP_STOP + 1e-9, level)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def step_gain(path):
    """Change of SP - SN over the change at the pads, from just before the
    driver's step to STEP_READ after it."""
    _, data = read_table(path, 3)
    time, pad, out = data[:, 0], data[:, 1], data[:, 2]
    if time[0] > 0 or time[-1] < STEP_AT + STEP_READ:
        raise BenchError(f"{path} does not span the step and its read")
    before, after = STEP_AT - 0.05e-9, STEP_AT + STEP_READ
    pad_step = np.interp(after, time, pad) - np.interp(before, time, pad)
    if abs(pad_step) < 1e-4:
        raise BenchError(f"{path}: the pads moved by {1e3 * pad_step:.3f} mV, so there is no step to read")
    return (np.interp(after, time, out) - np.interp(before, time, out)) / pad_step


def large_signal_ratio(small_path, large_path):
    """The front end's gain for a long run at the full swing over its gain for
    a small step: how much the stages compress what the linear pulse sums."""
    small = step_gain(small_path)
    large = step_gain(large_path)
    if not (np.isfinite(small) and small > 0):
        raise BenchError(f"the small step's gain {small:.4g} is not positive")
    ratio = large / small
    if not 0 < ratio <= 1.5:
        raise BenchError(f"the large-signal ratio {ratio:.4g} is outside (0, 1.5]")
    return ratio


def fit_front(corner):
    """Stage fits and peaking of the front end's AC runs at every code."""
    fits = {"input": [], "ctle1": [], "ctle2": []}
    peaking = []
    for code in range(params.CODES):
        frequencies, (input_stage, ctle1, ctle2, front) = complex_columns(
            corner.folder / f"front_{code}.txt", 4)
        fits["input"].append(fit.fit_stage(frequencies, input_stage, with_zero=False))
        fits["ctle1"].append(fit.fit_stage(frequencies, ctle1))
        fits["ctle2"].append(fit.fit_stage(frequencies, ctle2))
        peaking.append([gain_at_8g_db(frequencies, response)
                        for response in (front, input_stage * ctle1, ctle2)])
    fits["ctle1"] = fit.assign_poles(fits["ctle1"])
    fits["ctle2"] = fit.assign_poles(fits["ctle2"])
    return fits, peaking


def front_fits(corner, rerun):
    """The fits, and once more after `rerun` where one misses its data. KLU
    has landed on an operating point whose AC no stage fit follows (fast,
    code 3: an input pole of 2.5 GHz against 3.9 at the other codes), so
    such a deck runs again from its Sparse copy."""
    fits, peaking = fit_front(corner)
    worst = max(stage_fit.error_pct for stage in fits.values() for stage_fit in stage)
    if worst > FIT_ERROR_LIMIT_PCT:
        corner.note(f"front end: a stage fit misses its data by {worst:.1f} %; the deck runs again under Sparse")
        rerun()
        fits, peaking = fit_front(corner)
    return fits, peaking


def characterise_front(corner):
    noise_deck, deck, trims = front_deck(corner)
    cpu = simulate(corner, noise_deck.stem, klu=False) + simulate(corner, deck.stem)
    corner.note(f"front end: 8 AC runs and a noise run took {cpu:.1f} CPU s")

    def rerun_sparse():
        started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        lane.run_ngspice(corner.folder, f"{deck.stem}_sparse", dict(os.environ, PDK="ihp-sg13g2"))
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
        corner.note(f"front end: the Sparse deck took {cpu:.1f} CPU s")

    fits, peaking = front_fits(corner, rerun_sparse)
    for code in ZOUT_CODES:
        frequencies, (impedance,) = complex_columns(corner.folder / f"front_zout_{code}.txt", 1)
        corner.figure(f"ctle1_zout_pole_ghz_{code}", impedance_pole(frequencies, impedance) / 1e9)

    # Figures per code
    for code in range(params.CODES):
        input_fit, ctle1_fit, ctle2_fit = (fits[stage][code] for stage in ("input", "ctle1", "ctle2"))
        corner.figure(f"input_pole_ghz_{code}", input_fit.out_pole_ghz)
        for stage, stage_fit in (("ctle1", ctle1_fit), ("ctle2", ctle2_fit)):
            corner.figure(f"{stage}_dc_gain_{code}", stage_fit.dc_gain)
            corner.figure(f"{stage}_zero_ghz_{code}", stage_fit.zero_ghz)
            corner.figure(f"{stage}_gamma_{code}", stage_fit.gamma)
            corner.figure(f"{stage}_out_pole_ghz_{code}", stage_fit.out_pole_ghz)
            corner.figure(f"{stage}_delay_ps_{code}", stage_fit.delay_ps, 3)
        corner.figure(f"zero_pole_ratio_{code}", ctle1_fit.zero_ghz / input_fit.out_pole_ghz)
        corner.figure(f"peaking_db_{code}", peaking[code][0])
        corner.figure(f"peaking_input_ctle1_db_{code}", peaking[code][1])
        corner.figure(f"peaking_ctle2_db_{code}", peaking[code][2])
        model_peaking = fitted_peaking(input_fit, ctle1_fit, ctle2_fit)
        corner.figure(f"model_peaking_db_{code}", model_peaking)
    errors = [stage_fit.error_pct for stage in fits.values() for stage_fit in stage]
    corner.figure("fit_error_pct_max", max(errors), 3)
    if max(errors) > FIT_ERROR_LIMIT_PCT:
        raise BenchError(f"a stage fit misses its data by {max(errors):.1f} %")

    # rx_input at the middle CTLE1 code, the load of the lane
    middle = fits["input"][LANE_CTLE1]
    corner.figure("input_dc_gain", middle.dc_gain)
    corner.figure("input_pole_ghz", middle.out_pole_ghz)
    corner.figure("input_switch_pole_ghz", middle.second_pole_ghz)
    poles = [stage_fit.out_pole_ghz for stage_fit in fits["input"]]
    corner.figure("input_pole_spread_pct", 100 * (max(poles) - min(poles)) / middle.out_pole_ghz, 3)
    ratios = [fits["ctle1"][code].zero_ghz / fits["input"][code].out_pole_ghz for code in range(params.CODES)]
    corner.figure("zero_pole_ratio_min", min(ratios))
    corner.figure("zero_pole_ratio_max", max(ratios))

    # Operating point and noise at the lane's codes
    _, operating = read_table(corner.folder / "front_op.txt", 3)
    if operating[0, 0] != 0:
        raise BenchError("front_op.txt does not start at the operating point")
    common_mode = float(np.mean(operating[0, 1:3]))
    frequencies, spectrum = read_noise(corner.folder / "front_noise.txt")
    contributions, negative = noise_contributions((corner.folder / "front_noise.log").read_text(errors="replace"))
    corner.figure("noise_negative_entries", negative, 3)
    if negative:
        raise BenchError(f"{negative} entries of the noise summary are negative, so the total would read low")
    power = {name: value ** 2 for name, value in contributions.items()}
    switches = sum(value for name, value in power.items() if ".xinput.xm" in name)
    corner.figure("noise_cal_switch_share_pct", 100 * switches / sum(power.values()), 3)
    corner.figure("noise_summary_density_nv", 1e9 * np.sqrt(sum(power.values())), 4)

    # Coarse trim step at the sampler input
    outputs = trim_outputs(corner.folder / "front_trim.txt", corner.vdd)
    trim_step = (outputs[0] - outputs[1]) / (FTRIM_CODES[0] - FTRIM_CODES[1])
    corner.figure("ftrim_step_mv", trim_step)

    # Compression of a long run at the lane's swing
    ratio = large_signal_ratio(corner.folder / "front_step_small.txt", corner.folder / "front_step_large.txt")
    corner.figure("front_large_signal_ratio", ratio, 4)
    return fits, common_mode, (frequencies, spectrum), trim_step, ratio


def trim_outputs(path, vdd):
    """SP - SN in mV at the two points of the sign line's sweep: 0 V, then VDD."""
    _, data = read_table(path, 3)
    if data.shape[0] != 2 or abs(data[0, 0]) > 1e-6 or abs(data[1, 0] - vdd) > 1e-6:
        raise BenchError(f"{path}: the sign sweep is not the two points 0 and {vdd:g} V")
    return [1e3 * (row[1] - row[2]) for row in data]


def gain_at_8g_db(frequencies, response):
    """Gain at 8 GHz over the gain at the lowest frequency of the sweep."""
    magnitude = np.abs(response)
    at_8g = np.interp(np.log(8e9), np.log(frequencies), magnitude)
    return float(20 * np.log10(at_8g / magnitude[0]))


def impedance_pole(frequencies, impedance):
    """Frequency where |Z| first falls 3 dB below its low-frequency value."""
    magnitude = np.abs(impedance)
    target = magnitude[0] / np.sqrt(2)
    below = np.flatnonzero(magnitude < target)
    if len(below) == 0 or below[0] == 0:
        raise BenchError("the output impedance does not fall 3 dB in the sweep")
    index = below[0]
    a, b = np.log(magnitude[index - 1]), np.log(magnitude[index])
    share = (a - np.log(target)) / (a - b)
    return float(np.exp(np.log(frequencies[index - 1]) + share * np.log(frequencies[index] / frequencies[index - 1])))


def fitted_peaking(*stage_fits):
    frequencies = np.array([1e6, 8e9])
    response = np.ones(2, dtype=complex)
    for stage_fit in stage_fits:
        response = response * stage_fit.response(frequencies)
    return float(20 * np.log10(abs(response[1]) / abs(response[0])))


def noise_contributions(log):
    """Output noise densities (V/sqrt(Hz)) from ngspice's noise summary in the log.

    Returns every device's total (a name that no other name extends) and the
    count of entries, parts included, that are negative or not a number: a
    device with negative noise power shows as one of those.
    """
    entries = re.findall(r"^onoise_([a-z]\.\S+) = (\S+)\s*$", log, re.MULTILINE)
    if not entries:
        raise BenchError("the noise summary is missing from the log")
    values = {}
    negative = 0
    for name, text in entries:
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"noise summary: {text!r} is not a number") from None
        negative += not value >= 0
        values.setdefault(name, value)
    totals = {name: value for name, value in values.items()
              if not any(name[:index] in values for index in range(len(name)) if name[index] == "_")}
    return totals, negative


def read_noise(path):
    names, data = read_table(path, 2)
    return data[:, 0], data[:, 1]


# Sampler

SAMPLER_NAMES = ("sD0", "sD180", "sE90", "sE270")
DAC_CODES = (0, 1, -1, 15, -15)
PRESET = 0.05
APERTURE_LEVEL = 0.001
APERTURE_DELAYS = (-20e-12, -8e-12, -2e-12, 4e-12, 10e-12, 16e-12, 24e-12)
CLOCK_START = 250e-12
# The master samples about 10 ps after the clock's crossing at its pins and
# regenerates with a time constant near 5 ps; 28 ps after the crossing it has
# left the input behind and a 1 mV decision is still well short of its swing.
READ_AFTER = 28e-12
REGENERATION_SPAN = 8e-12


def sampler_sequence():
    """Input level before and after a step for each decision, and what the decision is for.

    The hysteresis tests and the references follow a preset decision of the
    opposite sign. The aperture tests follow each other: the hysteresis
    they then carry is measured and far below their level.
    """
    cycles = [("settle", -PRESET, -PRESET, None), ("settle", PRESET, PRESET, None),
              ("preset", PRESET, PRESET, None), ("after_high", 0.0, 0.0, None),
              ("preset", -PRESET, -PRESET, None), ("after_low", 0.0, 0.0, None),
              ("preset", PRESET, PRESET, None), ("reference_low", -APERTURE_LEVEL, -APERTURE_LEVEL, None),
              ("preset", -PRESET, -PRESET, None), ("reference_high", APERTURE_LEVEL, APERTURE_LEVEL, None)]
    cycles += [("aperture", -APERTURE_LEVEL, APERTURE_LEVEL, delay) for delay in APERTURE_DELAYS]
    return cycles


def sampler_waveform(common_mode, cycles, edge=3e-12):
    """PWL points of DP and DN. Decision k is taken at the clock's rising
    crossing CLOCK_START + k periods; the step of an aperture test lands
    `delay` after it and the input returns to the next level mid-hold."""
    points = [(0.0, 0.0)]
    for index, (_kind, before, after, delay) in enumerate(cycles):
        decision = CLOCK_START + index * CLOCK_PERIOD
        track = decision - CLOCK_PERIOD / 2
        points.append((track + 10e-12, before))
        if delay is not None:
            points.append((decision + delay - edge / 2, before))
            points.append((decision + delay + edge / 2, after))
        points.append((decision + 40e-12, after))
    stop = CLOCK_START + len(cycles) * CLOCK_PERIOD
    points.append((stop, points[-1][1]))
    # Sort and drop points that do not move forward
    cleaned = []
    for when, level in points:
        if cleaned and when <= cleaned[-1][0]:
            when = cleaned[-1][0] + 0.5e-12
        cleaned.append((when, level))
    positive = " ".join(f"{when:.4g} {common_mode + level / 2:.6g}" for when, level in cleaned)
    negative = " ".join(f"{when:.4g} {common_mode - level / 2:.6g}" for when, level in cleaned)
    return positive, negative, stop


def sampler_deck(corner, common_mode):
    cycles = sampler_sequence()
    positive, negative, stop = sampler_waveform(common_mode, cycles)
    lines = header_lines("sampler", corner, ["rx_front.spice"])
    lines += supply_lines() + [""] + bias_lines(corner) + [""]
    lines += [f"* Data from the rx_ctle2 load, {DATA_SOURCE_OHM} ohm a side, at its common mode",
              f"Vdata_p data_p 0 dc {common_mode:.6g} pwl({positive})",
              f"Vdata_n data_n 0 dc {common_mode:.6g} pwl({negative})",
              f"Rdata_p data_p SP {DATA_SOURCE_OHM}",
              f"Rdata_n data_n SN {DATA_SOURCE_OHM}",
              "Xwire_sp SP 0 cparasitic c=8f",
              "Xwire_sn SN 0 cparasitic c=8f", ""]
    lines.append("* Offset code lines, shared by the four samplers")
    lines.append(code_source("DAC_SIGN", 0, corner))
    lines.append(level_shifter("DS", "DAC_SIGN"))
    for bit in range(4):
        lines.append(code_source(f"DAC_M{bit}", 0, corner))
        lines.append(level_shifter(f"DM{bit}", f"DAC_M{bit}"))
    period = CLOCK_PERIOD
    edge = 20e-12
    low = f"{{vcc-{CLOCK_DROP}-{CLOCK_HALF_SWING}}}"
    high = f"{{vcc-{CLOCK_DROP}+{CLOCK_HALF_SWING}}}"
    start = CLOCK_START - edge / 2
    lines += ["* Data clock, 50 ohm a side and 20 ps edges: every sampler tracks while CKP is low,",
              "* so the operating point and the DC sweeps see all four tracking",
              f"Vclock_p clock_p 0 dc {{vcc-{CLOCK_DROP}-{CLOCK_HALF_SWING}}} "
              f"pulse({low} {high} {start:.4g} {edge:.3g} {edge:.3g} {period / 2 - edge:.4g} {period:.4g})",
              f"Vclock_n clock_n 0 dc {{vcc-{CLOCK_DROP}+{CLOCK_HALF_SWING}}} "
              f"pulse({high} {low} {start:.4g} {edge:.3g} {edge:.3g} {period / 2 - edge:.4g} {period:.4g})",
              "Rclock_p clock_p CKP 50",
              "Rclock_n clock_n CKN 50",
              "Xwire_ckp CKP 0 cparasitic c=15f",
              "Xwire_ckn CKN 0 cparasitic c=15f"]
    for sampler in SAMPLER_NAMES:
        lines += sampler_lines(sampler, ("SP", "SN"), ("CKP", "CKN"), "DS", [f"DM{bit}" for bit in range(4)])
    lines.append("")

    control = [".control", "set wr_singlescale", "set wr_vecnames", SWITCH_TO_KLU]
    # Each code's sweep starts from a cold operating point: a nested sweep over
    # a code index tried the step from the last point of one code to the
    # first of the next, which failed at every code and fell back to gmin
    # stepping, for no gain
    for index, code in enumerate(DAC_CODES):
        control.append(alter_code("DAC_SIGN", 1 if code < 0 else 0, corner))
        for bit in range(4):
            control.append(alter_code(f"DAC_M{bit}", (abs(code) >> bit) & 1, corner))
        control += [f"dc vdata_p {common_mode - 0.04:.6g} {common_mode + 0.04:.6g} 0.002",
                    "let input = v(sp)-v(sn)"]
        control.append(f"wrdata sampler_dc_{index}.txt input "
                       + " ".join(f"v(x{name}.masterp)-v(x{name}.mastern)" for name in SAMPLER_NAMES))
    control.append(alter_code("DAC_SIGN", 0, corner))
    for bit in range(4):
        control.append(alter_code(f"DAC_M{bit}", 0, corner))
    # Aperture steps are timed at the source: at the pins the kickback of a
    # latch with a large offset can swamp a 2 mV step
    control += [f"tran 1p {stop:.4g}",
                "let input = v(data_p)-v(data_n)",
                "let clock = v(ckp)-v(ckn)",
                "let master = v(xsd0.masterp)-v(xsd0.mastern)",
                "wrdata sampler_tran.txt input clock master",
                "rusage all", ".endc", ".end"]
    return write_deck(corner, "sampler", lines + control), cycles


def balance_point(inputs, outputs):
    """Input at which a monotonic output crosses zero, by linear interpolation."""
    inputs, outputs = np.asarray(inputs), np.asarray(outputs)
    signs = np.sign(outputs)
    changes = np.flatnonzero(signs[:-1] * signs[1:] < 0)
    if len(changes) != 1:
        raise BenchError(f"the sampler's balance point was found {len(changes)} times in the sweep")
    index = changes[0]
    a, b = outputs[index], outputs[index + 1]
    return float(inputs[index] + (inputs[index + 1] - inputs[index]) * a / (a - b))


def crossing_times(time_axis, values, level=0.0, rising=True):
    values = np.asarray(values) - level
    if rising:
        indices = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
    else:
        indices = np.flatnonzero((values[:-1] > 0) & (values[1:] <= 0))
    a, b = values[indices], values[indices + 1]
    return time_axis[indices] + (time_axis[indices + 1] - time_axis[indices]) * a / (a - b)


def aperture_width(delays, fractions):
    """10 to 90 % width of the sampled fraction against the step's delay.

    The fraction falls from 1 (step well before the clock edge) to 0 (well
    after); the crossings are interpolated on the sorted delays.
    """
    order = np.argsort(delays)
    delays, fractions = np.asarray(delays)[order], np.asarray(fractions)[order]
    if not (fractions[0] > 0.9 and fractions[-1] < 0.1):
        raise BenchError("the aperture scan does not span the whole transition")
    times = []
    for level in (0.9, 0.1):
        below = np.flatnonzero(fractions < level)[0]
        a, b = fractions[below - 1], fractions[below]
        times.append(delays[below - 1] + (delays[below] - delays[below - 1]) * (a - level) / (a - b))
    return times[1] - times[0]


def rise_time(time_axis, values, near, level):
    """10 to 90 % rise of a step from -level to +level that crosses zero near `near`."""
    window = (time_axis > near - 20e-12) & (time_axis < near + 20e-12)
    low = crossing_times(time_axis[window], values[window], -0.8 * level, rising=True)
    high = crossing_times(time_axis[window], values[window], 0.8 * level, rising=True)
    if len(low) == 0 or len(high) == 0:
        raise BenchError(f"no input step near {near * 1e12:.0f} ps")
    return float(high[-1] - low[0])


def characterise_sampler(corner, common_mode):
    deck, cycles = sampler_deck(corner, common_mode)
    cpu = simulate(corner, deck.stem)
    corner.note(f"sampler: DC sweeps at codes {DAC_CODES} and a {len(cycles)}-decision transient "
                f"took {cpu:.1f} CPU s")

    # Threshold of each sampler at each code, mV at its input pins
    thresholds = np.empty((len(DAC_CODES), len(SAMPLER_NAMES)))
    for index in range(len(DAC_CODES)):
        _, data = read_table(corner.folder / f"sampler_dc_{index}.txt", 2 + len(SAMPLER_NAMES))
        for sampler in range(len(SAMPLER_NAMES)):
            thresholds[index, sampler] = 1e3 * balance_point(data[:, 1], data[:, 2 + sampler])
    # Input-referred offset: adds to SP - SN, so it is the code-0 trip point negated
    offsets = -thresholds[DAC_CODES.index(0)]
    full_scale = (thresholds[DAC_CODES.index(15)] - thresholds[DAC_CODES.index(-15)]) / 30
    least = (thresholds[DAC_CODES.index(1)] - thresholds[DAC_CODES.index(-1)]) / 2
    for sampler, name in enumerate(("d0", "d180", "e90", "e270")):
        corner.figure(f"sampler_offset_mv_{name}", offsets[sampler], 3)
        corner.figure(f"dac_step_mv_{name}", full_scale[sampler], 4)
        corner.figure(f"dac_lsb_mv_{name}", least[sampler], 4)

    # Decisions of the transient
    _, data = read_table(corner.folder / "sampler_tran.txt", 4)
    time_axis, inputs, clock, master = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    edges = crossing_times(time_axis, clock, rising=True)
    edges = edges[edges > CLOCK_START - CLOCK_PERIOD / 2]
    if len(edges) < len(cycles):
        raise BenchError(f"the sampler transient has {len(edges)} clock edges for {len(cycles)} decisions")
    decisions = analyse_decisions(time_axis, inputs, master, edges, cycles)
    for name in ("aperture_ps", "aperture_scan_ps", "input_edge_ps", "hysteresis_mv", "sensitivity_mv",
                 "regeneration_ps", "read_gain"):
        corner.figure(f"sampler_{name}", decisions[name], 4)
    return offsets, full_scale, decisions


def analyse_decisions(time_axis, inputs, master, edges, cycles):
    """Aperture, hysteresis and sensitivity from the master's early imbalance.

    Each decision's master voltage is read READ_AFTER its clock edge, while it
    still grows linearly with the input; a read REGENERATION_SPAN earlier gives
    the regeneration time constant.
    """
    reads, earlier = {}, {}
    delays, fractions = [], []
    swing = 0.0
    for index, (kind, _before, _after, delay) in enumerate(cycles):
        edge = edges[index]
        value = float(np.interp(edge + READ_AFTER, time_axis, master))
        early = float(np.interp(edge + READ_AFTER - REGENERATION_SPAN, time_axis, master))
        if kind == "preset":
            swing = max(swing, abs(float(np.interp(edge + CLOCK_PERIOD / 2 - 5e-12, time_axis, master))))
        if kind == "aperture":
            window = (time_axis > edge + delay - 6e-12) & (time_axis < edge + delay + 6e-12)
            middle = 0.5 * (np.min(inputs[window]) + np.max(inputs[window]))
            steps = crossing_times(time_axis[window], inputs[window], middle, rising=True)
            if len(steps) == 0:
                raise BenchError(f"no aperture step near {(edge + delay) * 1e12:.0f} ps")
            nearest = steps[np.argmin(np.abs(steps - edge - delay))]
            delays.append(nearest - edge)
            fractions.append(value)
        else:
            reads[kind] = value
            earlier[kind] = early
    for kind in ("after_high", "after_low", "reference_low", "reference_high"):
        if kind not in reads:
            raise BenchError(f"no {kind} decision in the sampler sequence")

    # Hysteresis and read gain. Each reference follows a preset of the other
    # sign, so it carries the hysteresis against it: the references read
    # G (A - h) and the zero-input tests G h, each with its sign.
    low, high = reads["reference_low"], reads["reference_high"]
    if not high - low > 0:
        raise BenchError("the master reads no larger for +1 mV than for -1 mV")
    ratio = (reads["after_high"] - reads["after_low"]) / (high - low)
    hysteresis = APERTURE_LEVEL * ratio / (1 + ratio)
    gain = (high - low) / (2 * (APERTURE_LEVEL - hysteresis))

    # Share of the step's new level that the latch took
    fractions = [(value - low) / (high - low) for value in fractions]
    raw = aperture_width(delays, fractions)
    # The step's own 10 to 90 % rise at the pins widens the scan; it is taken out in quadrature
    edge = rise_time(time_axis, inputs, edges[-1] + APERTURE_DELAYS[-1], APERTURE_LEVEL)
    if not raw > edge:
        raise BenchError(f"the aperture scan ({raw * 1e12:.2f} ps) is no wider than the input edge")
    aperture = np.sqrt(raw ** 2 - edge ** 2)

    # Regeneration from the two reads of the references
    growth = [reads[kind] / earlier[kind] for kind in ("reference_low", "reference_high")
              if earlier[kind] != 0]
    growth = [value for value in growth if value > 1]
    if not growth:
        raise BenchError("the master did not regenerate between the two reads")
    regeneration = REGENERATION_SPAN / np.log(np.mean(growth))
    # Input that reaches half the master's swing by the end of the hold
    remaining = CLOCK_PERIOD / 2 - READ_AFTER
    sensitivity = (swing / 2) / (gain * np.exp(remaining / regeneration))
    return {"aperture_ps": aperture * 1e12, "aperture_scan_ps": raw * 1e12, "input_edge_ps": edge * 1e12,
            "hysteresis_mv": hysteresis * 1e3,
            "sensitivity_mv": sensitivity * 1e3, "regeneration_ps": regeneration * 1e12,
            "read_gain": gain, "delays_ps": np.array(delays) * 1e12, "fractions": np.array(fractions)}


# Interpolator

PI_AC_CODES = (0, 8, 16)
PI_STEP_CODES = (0, 1)
PI_STEP_AT = 0.2e-9
CLOCK_HZ = 8e9

# rx_clkbuf takes its clocks through MIMs, so the interpolator passes no static
# clock and a line change cannot be read at its output with the clocks held.
# A read with the clocks running crawled at slow (over 27 CPU minutes), so we
# take the shifter's delay and allow one clock period for the cell and output.
PI_CELL_ALLOWANCE = 1 / CLOCK_HZ


def pi_deck(corner, hold):
    """rx_clock with its real loads: four samplers on the data and edge clocks."""
    clock_ports = composition_ports("rx_clock.spice", "rx_clock")
    lines = header_lines("interpolator", corner, ["rx_front.spice", "rx_clock.spice"])
    lines += supply_lines() + [""] + bias_lines(corner) + [""]

    # Quadrature clocks: AC on a balanced operating point, held in the transient
    lines.append("* 8 GHz clocks from 50 ohm: AC in quadrature, static in the transient")
    for name, phase in (("CKIP", 0), ("CKIN", 180), ("CKQP", -90), ("CKQN", 90)):
        lines.append(f"V{name.lower()} {name.lower()}_source 0 dc {{vcc-{CLOCK_HALF_SWING}}} "
                     f"ac {CLOCK_HALF_SWING} {phase}")
        lines.append(f"R{name.lower()} {name.lower()}_source {name} 50")
    lines.append("")

    # Interpolator lines: data code stepped, edge code 16 ahead
    first, second = PI_STEP_CODES
    lines.append(f"* Data lines at code {first}, code {second} from {PI_STEP_AT * 1e9:g} ns to "
                 f"{(PI_STEP_AT + hold) * 1e9:g} ns, 30 ps edges")
    for line, (low, high) in enumerate(zip(pi_lines(first), pi_lines(second))):
        start, back = PI_STEP_AT, PI_STEP_AT + hold
        if low == high:
            lines.append(f"Vpid{line} PID{line} 0 dc {low * corner.vdd:.4g}")
        else:
            a, b = low * corner.vdd, high * corner.vdd
            lines.append(f"Vpid{line} PID{line} 0 dc {a:.4g} pwl(0 {a:.4g} {start:.4g} {a:.4g} "
                         f"{start + 30e-12:.4g} {b:.4g} {back:.4g} {b:.4g} {back + 30e-12:.4g} {a:.4g})")
    for line, level in enumerate(pi_lines(first + 16)):
        lines.append(f"Vpie{line} PIE{line} 0 dc {level * corner.vdd:.4g}")
    lines.append("")

    nets = {"VSS": "0"}
    lines += lane.wrap("Xclock", [nets.get(port, port) for port in clock_ports], "rx_clock")
    lines.append("")

    # Samplers as in rx_core, on the front end's outputs
    lines += ["* Samplers on the front end, offset code 0",
              code_source("DAC_SIGN", 0, corner), code_source("DAC_MAGNITUDE", 0, corner),
              level_shifter("DS", "DAC_SIGN"), level_shifter("DM", "DAC_MAGNITUDE")]
    for sampler, clock in (("sD0", ("DCKP", "DCKN")), ("sD180", ("DCKN", "DCKP")),
                           ("sE90", ("ECKP", "ECKN")), ("sE270", ("ECKN", "ECKP"))):
        lines += sampler_lines(sampler, ("FSP", "FSN"), clock, "DS", ["DM"] * 4, balanced_clock=True)
    lines.append("")

    stop = PI_STEP_AT + 2 * hold
    control = [".control", "set wr_singlescale", "set wr_vecnames", SWITCH_TO_KLU]
    for code in PI_AC_CODES:
        for line, level in enumerate(pi_lines(code)):
            control.append(f"alter vpid{line} dc = {level * corner.vdd:.4g}")
        control += ["ac lin 1 8g 8g",
                    "let interpolator = v(xclock.pdp)-v(xclock.pdn)",
                    "let clock = v(dckp)-v(dckn)",
                    f"wrdata pi_ac_{code}.txt interpolator clock"]
    # Back to the first code, which the AC runs left behind
    for line, level in enumerate(pi_lines(PI_STEP_CODES[0])):
        control.append(f"alter vpid{line} dc = {level * corner.vdd:.4g}")
    # The clocks are static, so only the line edges need short steps
    control += [f"tran 2p {stop:.4g} 0 10p",
                f"wrdata pi_tran.txt v(pid{line_of_step()}) v(xclock.dl{line_of_step()})",
                "rusage all", ".endc", ".end"]
    return write_deck(corner, "pi", lines + control), stop


def line_of_step():
    first, second = (pi_lines(code) for code in PI_STEP_CODES)
    changed = [line for line in range(len(first)) if first[line] != second[line]]
    if len(changed) != 1:
        raise BenchError(f"the step {PI_STEP_CODES} changes {len(changed)} lines")
    return changed[0]


def weighted_sum_phases(unit_i, unit_q):
    """Delay of every code from the measured I-only and Q-only responses.

    Each code's output is the sum of the two responses weighted by its cells,
    with the signs of the code's quadrant: the interpolator is taken as linear
    in the cell currents, which the middle code checks.
    """
    from sokami.pi_code import pi_weights
    phases = []
    for code in range(params.PI_CODES):
        weight_i, weight_q = pi_weights(pi_lines(code))
        phasor = (weight_i * unit_i + weight_q * unit_q) / 16
        phases.append(np.angle(phasor))
    phases = np.unwrap(np.array(phases))
    reference = phases[0]
    delays = -(phases - reference) / (2 * np.pi * 8e9)
    return delays * 1e12, phases


def characterise_pi(corner):
    # rx_lvlshift is slowest at the low rails: up to about 1.6 ns
    hold = 1.0e-9 if corner.name in ("typical", "fast") else 1.8e-9
    deck, stop = pi_deck(corner, hold)
    cpu = simulate(corner, deck.stem)
    corner.note(f"interpolator: AC at codes {PI_AC_CODES} and a {stop * 1e9:.1f} ns transient "
                f"took {cpu:.1f} CPU s")

    responses = {}
    for code in PI_AC_CODES:
        _, (interpolator, _clock) = complex_columns(corner.folder / f"pi_ac_{code}.txt", 2)
        responses[code] = complex(interpolator[0])
    delays, _ = weighted_sum_phases(responses[0], responses[16])
    predicted = delays[8]
    measured = -np.angle(responses[8] / responses[0]) / (2 * np.pi * 8e9) * 1e12
    corner.figure("pi_middle_code_error_ps", measured - predicted, 3)
    corner.figure("pi_iq_gain_ratio", abs(responses[16]) / abs(responses[0]), 4)
    steps = np.diff(np.concatenate([delays, [delays[0] + 125.0]]))
    corner.figure("pi_step_min_ps", float(np.min(steps)), 4)
    corner.figure("pi_step_max_ps", float(np.max(steps)), 4)
    corner.figure("pi_wrap_ps", float(delays[-1] + steps[-1]), 4)
    ideal = np.arange(params.PI_CODES) * 125.0 / params.PI_CODES
    corner.figure("pi_inl_steps_max", float(np.max(np.abs(delays - ideal)) / (125.0 / params.PI_CODES)), 3)

    # Latency and shifter delays
    _, data = read_table(corner.folder / "pi_tran.txt", 3)
    time_axis, line_low, line_high = data.T
    latency = step_timing(corner, time_axis, line_low, line_high, hold)
    return delays, latency


def step_timing(corner, time_axis, line_low, line_high, hold):
    """Shifter rise and fall on one interpolator line, and the latency that
    follows from them with PI_CELL_ALLOWANCE for the cell and its output."""
    results = {}
    for direction, start in (("rise", PI_STEP_AT), ("fall", PI_STEP_AT + hold)):
        rising = direction == "rise"
        window = (time_axis >= start - 5e-12) & (time_axis <= start + hold - 5e-12)
        code_edge = crossing_times(time_axis[window], line_low[window], corner.vdd / 2, rising)
        shifted = crossing_times(time_axis[window], line_high[window], corner.vcc / 2, rising)
        for name, found in (("code line", code_edge), ("shifter output", shifted)):
            if len(found) == 0:
                raise BenchError(f"no {name} edge in the {direction} window")
        results[f"lvlshift_{direction}_ns"] = (shifted[0] - code_edge[0]) * 1e9
        results[f"pi_latency_{direction}_ns"] = results[f"lvlshift_{direction}_ns"] + PI_CELL_ALLOWANCE * 1e9
    for name, value in results.items():
        corner.figure(name, value, 4)
    results["pi_latency_ns"] = max(results["pi_latency_rise_ns"], results["pi_latency_fall_ns"])
    corner.figure("pi_latency_ns", results["pi_latency_ns"], 4)
    return results


# Demultiplexer and converters

# A 2 ps step limit moved the median delays by 0.11 to 0.14 ps against 1 ps
# (32.07 to 32.21 ps and 362.48 to 362.60 ps at typical), which is what the
# 1 ps run itself carries, at 60 % of its Newton iterations
DEMUX_MAX_STEP = 2e-12


def demux_deck(corner):
    """rx_demux14 clocked at 4 and 2 GHz from 50 ohm, with a sampler's data pattern."""
    lines = header_lines("demultiplexer", corner, ["rx_front.spice", "rx_demux14.spice"])
    lines += supply_lines() + [""] + bias_lines(corner) + [""]
    lines += ["* 4 GHz and 2 GHz clocks as the dividers' buffers give them, 20 ps edges. As D0's",
              "* demultiplexer in the lane, C4 is C4Q and C2 moves about 30 ps after C4I's rising",
              "* edge, 31 ps before C4Q's.",
              f"Vc4p c4p_source 0 pulse({{vcc-0.4}} {{vcc}} 115p 20p 20p 105p 250p)",
              f"Vc4n c4n_source 0 pulse({{vcc}} {{vcc-0.4}} 115p 20p 20p 105p 250p)",
              f"Vc2p c2p_source 0 pulse({{vcc-0.4}} {{vcc}} 84p 20p 20p 230p 500p)",
              f"Vc2n c2n_source 0 pulse({{vcc}} {{vcc-0.4}} 84p 20p 20p 230p 500p)",
              "Rc4p c4p_source C4P 50", "Rc4n c4n_source C4N 50",
              "Rc2p c2p_source C2P 50", "Rc2n c2n_source C2N 50"]
    # 8 Gb/s pattern 1100 1010, changing about 53 ps before each C4 edge as D0's
    # sampler output does in the lane
    pattern = [1, 1, 0, 0, 1, 0, 1, 0] * 3
    points_p, points_n = [], []
    for index, bit in enumerate(pattern):
        when = 85e-12 + index * 125e-12
        level = 0.15 if bit else -0.15
        points_p += [(when, level), (when + 100e-12, level)]
        points_n += [(when, -level), (when + 100e-12, -level)]
    positive = " ".join(f"{when:.4g} {{vcc-0.3+{level / 2:.3g}}}" for when, level in points_p)
    negative = " ".join(f"{when:.4g} {{vcc-0.3+{level / 2:.3g}}}" for when, level in points_n)
    lines += ["* Sampler output levels behind its 1.24 kohm load",
              f"Vdp dp_source 0 pwl(0 {{vcc-0.3}} {positive})",
              f"Vdn dn_source 0 pwl(0 {{vcc-0.3}} {negative})",
              "Rdp dp_source DP 1.24k", "Rdn dn_source DN 1.24k",
              "Xdemux DP DN C4P C4N C2P C2N Q0 Q1 Q2 Q3 VBT VCC VDD 0 rx_demux14",
              lane.LOADS]
    for output in range(4):
        lines.append(f"Xload_q{output} Q{output} VDD 0 deser_input")
    stop = 1.9e-9
    control = [".control", "set wr_singlescale", "set wr_vecnames", SWITCH_TO_KLU,
               f"tran 1p {stop:.4g} 0 {DEMUX_MAX_STEP:.3g}",
               "let c4 = v(c4p)-v(c4n)",
               "let c2 = v(c2p)-v(c2n)",
               "let even = v(xdemux.evenp)-v(xdemux.evenn)",
               "wrdata demux_tran.txt c4 c2 even v(q0) v(q1) v(q2) v(q3)",
               "rusage all", ".endc", ".end"]
    return write_deck(corner, "demux", lines + control)


def characterise_demux(corner):
    deck = demux_deck(corner)
    cpu = simulate(corner, deck.stem)
    corner.note(f"demultiplexer: a 1.9 ns transient took {cpu:.1f} CPU s")
    _, data = read_table(corner.folder / "demux_tran.txt", 8)
    time_axis, c4, c2, even = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    outputs = data[:, 4:]
    c4_edges = crossing_times(time_axis, c4, rising=True)
    c2_edges = crossing_times(time_axis, c2, rising=True)
    first = []
    for rising in (True, False):
        for when in crossing_times(time_axis, even, rising=rising):
            earlier = c4_edges[c4_edges < when]
            if len(earlier) and time_axis[0] + 0.5e-9 < when:
                first.append(when - earlier[-1])
    converter = []
    for column in range(4):
        for rising in (True, False):
            for when in crossing_times(time_axis, outputs[:, column], corner.vdd / 2, rising):
                earlier = c2_edges[c2_edges < when]
                if len(earlier) and when > 1.0e-9:
                    converter.append(when - earlier[-1])
    if not first or not converter:
        raise BenchError("the demultiplexer bench saw no output transitions")
    corner.figure("demux_first_delay_ps", 1e12 * float(np.median(first)), 4)
    corner.figure("demux_output_delay_ps", 1e12 * float(np.median(converter)), 4)
    corner.figure("demux_output_delay_spread_ps", 1e12 * float(np.ptp(converter)), 3)


# Channel

def channel_pulse():
    """Pulse at the pads for one +1 bit in an 800 mVppd stream, from the model's S21."""
    design = channel.design()
    step = channel_check.FREQUENCY_STEP
    frequencies = np.arange(int(round(channel_check.FREQUENCY_MAX / step)) + 1) * step
    s21, _ = channel.s_parameters(design, frequencies)
    # A +1 bit over -1s is an 800 mV step of the incident wave for one UI;
    # fft_pulse takes the open-circuit amplitude and the transfer per volt of it
    time_axis, values = channel_check.fft_pulse(frequencies, s21 / 2, 1.6, step=PULSE_STEP_PS * 1e-12,
                                                start=0.0)
    count = int(round(PULSE_SPAN_PS / PULSE_STEP_PS))
    return time_axis[:count], 1e3 * values[:count]


# The whole bench

def characterise(folder=None, run_models=True):
    """Characterise every block at the corner of the environment and write
    the parameter file; returns its path."""
    started = resource.getrusage(resource.RUSAGE_SELF).ru_utime + \
        resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    corner = environment(folder)
    corner.folder.mkdir(parents=True, exist_ok=True)
    lane.spiceinit(corner.folder)

    fits, common_mode, noise, trim_step, large_signal = characterise_front(corner)
    offsets, steps, decisions = characterise_sampler(corner, common_mode)
    pi_delays, latency = characterise_pi(corner)
    characterise_demux(corner)

    _, pulse = channel_pulse()
    corner.figure("pulse_peak_mv", float(np.max(pulse)))
    corner.figure("pulse_cursor_sum_mv", float(np.sum(pulse) * PULSE_STEP_PS / UI_PS))

    # Budget
    noise_mv = budget.noise_rms_mv(*noise)
    corner.figure("noise_mv_rms", noise_mv, 3)
    summary = budget.Budget(aperture_ps=decisions["aperture_ps"], noise_mv_rms=noise_mv,
                            sensitivity_mv=decisions["sensitivity_mv"],
                            pi_inl_ps=corner.figures["pi_inl_steps_max"] * 125.0 / params.PI_CODES)
    for name, value in summary.figures().items():
        corner.figure(name, value, 4)

    values = {
        "ui_ps": UI_PS, "pulse_step_ps": PULSE_STEP_PS, "pulse_mv": list(pulse),
        "input_dc_gain": fits["input"][LANE_CTLE1].dc_gain,
        "input_pole_ghz": fits["input"][LANE_CTLE1].out_pole_ghz,
        "input_switch_pole_ghz": fits["input"][LANE_CTLE1].second_pole_ghz,
        "front_large_signal_ratio": large_signal,
        "ftrim_step_mv": trim_step,
        "frontend_offset_mv": 0.0,
        "sampler_offset_mv": list(offsets), "dac_step_mv": list(steps),
        "sampler_aperture_ps": decisions["aperture_ps"],
        "sampler_hysteresis_mv": decisions["hysteresis_mv"],
        "sampler_sensitivity_mv": decisions["sensitivity_mv"],
        "pi_phase_ps": list(pi_delays),
        "pi_latency_ns": latency["pi_latency_ns"],
        "lvlshift_rise_ns": latency["lvlshift_rise_ns"], "lvlshift_fall_ns": latency["lvlshift_fall_ns"],
        "noise_mv_rms": noise_mv, "random_jitter_ps_rms": budget.RANDOM_JITTER_PS_RMS,
        "ripple_jitter_ps_pp": budget.RIPPLE_JITTER_PS_PP,
    }
    for stage in ("ctle1", "ctle2"):
        values[f"{stage}_dc_gain"] = [stage_fit.dc_gain for stage_fit in fits[stage]]
        values[f"{stage}_zero_ghz"] = [stage_fit.zero_ghz for stage_fit in fits[stage]]
        values[f"{stage}_gamma"] = [stage_fit.gamma for stage_fit in fits[stage]]
        values[f"{stage}_out_pole_ghz"] = [stage_fit.out_pole_ghz for stage_fit in fits[stage]]
    netlist = netlist_source.describe(Path(corner.netlist).read_text())
    notes = [f"written by model/characterise.py from simulations at this corner ({netlist})",
             "sampler thresholds: the sampler decides high when SP - SN + sampler_offset_mv > code * dac_step_mv,"
             " code signed (bit 4 set = negative)",
             "pi_phase_ps from AC runs at codes 0, 8 and 16 and the weighted sum of the I and Q responses"]
    path = params.write(corner.folder / "params.txt", corner.name, values, notes)
    print(f"note: parameter file {path}")

    # Python statistical eye at the lane's codes
    _, values = params.read(path)
    phases, ratios, shaped = budget.bathtub(values, LANE_CTLE1, LANE_CTLE2)
    corner.figure("model_sampler_pulse_peak_mv", float(np.max(shaped)))
    corner.figure("model_eye_width_ui_estimate", budget.eye_at_ber(phases, ratios))
    corner.note("the model eye width is an estimate at 1e-12 from a Python statistical eye with "
                f"{noise_mv:.2f} mV rms of noise, {budget.RANDOM_JITTER_PS_RMS} ps rms of random jitter and "
                f"{budget.RIPPLE_JITTER_PS_PP} ps pp of ripple jitter, offsets trimmed")

    if run_models:
        run_model_bench(corner, path)

    total = resource.getrusage(resource.RUSAGE_SELF).ru_utime + \
        resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    corner.figure("cpu_minutes", total / 60, 3)
    return path


def run_model_bench(corner, path):
    script = ROOT / "model" / "bench" / "run.sh"
    if not script.is_file():
        raise BenchError(f"missing {script}, so the models' eyes cannot run")
    eye = corner.folder / "model_eye.txt"
    result = subprocess.run(["bash", str(script), f"+params={path}", f"+eye={eye}"], cwd=ROOT,
                            capture_output=True, text=True)
    (corner.folder / "model_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model bench failed with {result.returncode}, see model_bench.log")
    print(result.stdout, end="")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-models", action="store_true", help="characterise only")
    arguments = parser.parse_args(argv)
    try:
        characterise(run_models=not arguments.no_models)
    except (BenchError, fit.FitError, params.ParameterError, waves.WaveError, OSError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The front end's equations in numpy, to hold the SystemVerilog model against."""

import math
import re
from pathlib import Path

import numpy as np

PRBS_MEAN = 64 / 127


def read_params(path):
    """Keys of a parameter file: scalars as floats, arrays as dicts by index."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"([a-z0-9_]+)(?:\[(\d+)\])?\s+(\S+)", line)
        if not match:
            raise ValueError(f"{path}:{number}: not a parameter line: {line!r}")
        name, index, value = match.groups()
        if index is None:
            values[name] = float(value)
        else:
            values.setdefault(name, {})[int(index)] = float(value)
    return values


def section(signal, zero_ghz, pole_ghz, step_ps):
    """(1 + s/wz)/(1 + s/wp) by the bilinear transform; zero_ghz None is a plain pole."""
    k = 2.0 / (step_ps * 1e-12)
    a0, a1 = 1 + k / (2 * math.pi * pole_ghz * 1e9), 1 - k / (2 * math.pi * pole_ghz * 1e9)
    if zero_ghz is None:
        b0 = b1 = 1.0
    else:
        b0, b1 = 1 + k / (2 * math.pi * zero_ghz * 1e9), 1 - k / (2 * math.pi * zero_ghz * 1e9)
    out = np.empty_like(signal)
    previous_in = previous_out = 0.0
    for index, value in enumerate(signal):
        previous_out = (b0 * value + b1 * previous_in - a1 * previous_out) / a0
        previous_in = value
        out[index] = previous_out
    return out


def front_end(params, ctle1, ctle2, signal=None):
    """The channel's pulse (or `signal` on the same grid) through rx_input, CTLE1 and CTLE2."""
    step = params["pulse_step_ps"]
    if signal is None:
        pulse = np.array([params["pulse_mv"][i] for i in range(int(params["pulse_points"]))])
        signal = np.concatenate([pulse, np.zeros(256)])
    out = params["input_dc_gain"] * section(signal, None, params["input_pole_ghz"], step)
    out = section(out, None, params["input_switch_pole_ghz"], step)
    for stage, code in (("ctle1", ctle1), ("ctle2", ctle2)):
        zero = params[f"{stage}_zero_ghz"][code]
        gamma = params[f"{stage}_gamma"][code]
        out = section(out, zero, gamma * zero, step)
        out = params[f"{stage}_dc_gain"][code] * section(out, None, params[f"{stage}_out_pole_ghz"][code], step)
    return out * params["front_large_signal_ratio"]


def prbs7_pattern(start):
    from sokami.prbs import prbs7
    return prbs7(127, seed=start)


def period_table(response, points_per_ui=32, pattern=None):
    """Sampler-input voltage at each of 32 phases of each bit of one PRBS7 period."""
    from sokami.prbs import prbs7
    pattern = np.array(prbs7(127) if pattern is None else pattern, dtype=float) - PRBS_MEAN
    count = len(pattern)
    length = len(response)
    table = np.zeros((count, points_per_ui))
    for phase in range(points_per_ui):
        taps = response[phase::points_per_ui]
        for bit in range(count):
            index = (bit - np.arange(len(taps))) % count
            table[bit, phase] = np.dot(pattern[index], taps)
    return table


def eye_height(table, bits=None):
    """Lowest one less highest zero at each phase, over one period, labelled by cursor."""
    from sokami.prbs import prbs7
    bits = np.array(prbs7(127) if bits is None else bits)
    return table[bits == 1].min(axis=0) - table[bits == 0].max(axis=0)

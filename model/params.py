"""Parameter file of the slice models: one `name value` a line, `#` comments, arrays as name[index]."""

import math
import re
from pathlib import Path

CORNERS = ("typical", "slow", "fast", "cold")
CODES = 8
SAMPLERS = 4
PI_CODES = 64

# Scalar keys, in the order that the writer gives them
SCALARS = (
    "corner_index", "ui_ps", "pulse_step_ps", "pulse_points",
    "input_dc_gain", "input_pole_ghz", "input_switch_pole_ghz", "front_large_signal_ratio",
    "ftrim_step_mv", "frontend_offset_mv",
    "sampler_aperture_ps", "sampler_hysteresis_mv", "sampler_sensitivity_mv",
    "pi_latency_ns", "lvlshift_rise_ns", "lvlshift_fall_ns",
    "noise_mv_rms", "random_jitter_ps_rms", "ripple_jitter_ps_pp",
)

STAGE_KEYS = ("dc_gain", "zero_ghz", "gamma", "out_pole_ghz")


def array_lengths(pulse_points):
    lengths = {"pulse_mv": pulse_points, "sampler_offset_mv": SAMPLERS, "dac_step_mv": SAMPLERS,
               "pi_phase_ps": PI_CODES}
    for stage in ("ctle1", "ctle2"):
        for key in STAGE_KEYS:
            lengths[f"{stage}_{key}"] = CODES
    return lengths


class ParameterError(ValueError):
    pass


def _number(value):
    return f"{value:.9g}"


def write(path, corner, values, notes=()):
    """Write the file. `values` maps each scalar key to a number and each
    array key to a sequence of its full length."""
    if corner not in CORNERS:
        raise ParameterError(f"unknown corner {corner!r}")
    values = dict(values)
    values["corner_index"] = CORNERS.index(corner)
    if "pulse_mv" not in values:
        raise ParameterError("missing key pulse_mv")
    values["pulse_points"] = len(values["pulse_mv"])
    check(values)

    lines = [f"# corner {corner}"] + [f"# {note}" for note in notes]
    for key in SCALARS:
        lines.append(f"{key} {_number(values[key])}")
    for key, length in array_lengths(values["pulse_points"]).items():
        lines += [f"{key}[{index}] {_number(value)}" for index, value in enumerate(values[key])]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def check(values):
    """Every key present once, every value a finite number, every array full."""
    missing = [key for key in SCALARS if key not in values]
    if missing:
        raise ParameterError(f"missing keys {', '.join(missing)}")
    for key in SCALARS:
        if not math.isfinite(float(values[key])):
            raise ParameterError(f"{key} is not a finite number")
    points = values["pulse_points"]
    if points != int(points) or points < 1:
        raise ParameterError(f"pulse_points {points} is not a count")
    for key, length in array_lengths(int(points)).items():
        array = values.get(key)
        if array is None:
            raise ParameterError(f"missing key {key}")
        if len(array) != length:
            raise ParameterError(f"{key} has {len(array)} values, not {length}")
        if not all(math.isfinite(float(value)) for value in array):
            raise ParameterError(f"{key} holds a value that is not finite")
    index = values["corner_index"]
    if index not in range(len(CORNERS)):
        raise ParameterError(f"corner_index {index} is outside 0..{len(CORNERS) - 1}")


LINE = re.compile(r"([a-z][a-z0-9_]*)(?:\[(\d+)\])?\s+(\S+)")


def read(path):
    """The values of a file, with arrays as lists, and its corner name."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    scalars, arrays, corner = {}, {}, None
    for number, text in enumerate(path.read_text().splitlines(), 1):
        stripped = text.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            match = re.fullmatch(r"#\s*corner\s+(\S+)", stripped)
            if match:
                corner = match.group(1)
            continue
        match = LINE.fullmatch(stripped)
        if not match:
            raise ParameterError(f"{path}:{number}: unreadable line {stripped!r}")
        name, index, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {text_value!r} is not a number") from None
        if index is None:
            if name in scalars:
                raise ParameterError(f"{path}:{number}: {name} given twice")
            scalars[name] = value
        else:
            entries = arrays.setdefault(name, {})
            if int(index) in entries:
                raise ParameterError(f"{path}:{number}: {name}[{index}] given twice")
            entries[int(index)] = value

    values = dict(scalars)
    for name, entries in arrays.items():
        if sorted(entries) != list(range(len(entries))):
            raise ParameterError(f"{path}: {name} has gaps in its indices")
        values[name] = [entries[index] for index in range(len(entries))]
    if "pulse_points" in values:
        values["pulse_points"] = int(values["pulse_points"])
    if "corner_index" in values:
        values["corner_index"] = int(values["corner_index"])
    check(values)
    if corner not in CORNERS or CORNERS.index(corner) != values["corner_index"]:
        raise ParameterError(f"{path}: the corner line {corner!r} does not match corner_index")
    return corner, values

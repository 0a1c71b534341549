"""Post script of the pi_step bench: the interpolators' steps, INL and glitches.

The deck steps the data interpolator from code 63 to 32 and the edge
interpolator from 31 to 63 at the same times, one line per step, and writes
the clocks and the rx_pi side of every line. Each hold is read in the last two
clock periods before the next step starts to move the clocks, and the reading
fails if that window opens before the current step has settled.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from sokami.pi_code import CELLS, CODES, SIGN_I, SIGN_Q, pi_lines
from sokami.waves import parse_subcircuits, read_wrdata

FILE = "pi_step.txt"
PERIOD = 125e-12
STEP = PERIOD / CODES

# Codes held between the steps, in order
DATA_CODES = [63] + list(range(0, 33))
EDGE_CODES = list(range(31, 64)) + [63]

# Reading windows. A cell switch turns only when its gate is within a threshold
# of VCC, which its inverter reaches once the falling latch node is pulled
# fully down, and that waits for the other node to rise. The phase therefore
# moves with the later latch node, from about 150 ps before it crosses VCC/2
# to about 300 ps after, at the slow corner.
WINDOW_PERIODS = 2
LEAD = 200e-12
SETTLE = 350e-12
START = 0.6e-9

# After a sign line has changed, the phase creeps for about 1.2 ns at the
# slow corner while the pairs' emitters recover from the sign switches' gate
# charge
SIGN_SETTLE = 1.3e-9

# Glitch rules
RUNT_WIDTH = 40e-12
RUNT_SHARE = 0.5
DIVIDER_MARGIN = 50e-3

CLOCKS = ("dck", "eck", "reference", "c4q")
PREFIXES = ("data", "edge")
LINE_COLUMNS = ("lines", "complements", "sign_i", "sign_i_complement", "sign_q",
                "sign_q_complement", "sources", "sign_sources")
COLUMNS = CLOCKS + tuple(f"{prefix}_{name}" for prefix in PREFIXES for name in LINE_COLUMNS) + (
    "supply", "logic_supply")


class MeasureError(ValueError):
    pass


def read_columns(path, required=COLUMNS):
    """Columns of the deck's wrdata file."""
    try:
        return read_wrdata(path, required)
    except (OSError, ValueError) as error:
        raise MeasureError(str(error)) from None


# Crossings

def crossings(time, value, level=0.0):
    """Times at which value passes level, linearly interpolated, with the
    direction of each (+1 rising, -1 falling)."""
    shifted = np.asarray(value) - level
    above = shifted > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    first, second = shifted[index], shifted[index + 1]
    times = time[index] + (time[index + 1] - time[index]) * first / (first - second)
    return times, np.where(second > first, 1, -1)


def staircase_crossings(time, value, unit):
    """Times at which a sum of lines, each 0 or unit, passes a half level."""
    count = np.floor(np.asarray(value) / unit + 0.5)
    index = np.nonzero(count[1:] != count[:-1])[0]
    times = []
    for position in index:
        low, high = sorted((count[position], count[position + 1]))
        for level in np.arange(low, high) + 0.5:
            first = value[position] - level * unit
            second = value[position + 1] - level * unit
            times.append(time[position] + (time[position + 1] - time[position]) * first / (first - second))
    return np.array(times)


# Schedule

def _thermometer(code):
    return sum(pi_lines(code)[:CELLS])


def scheduled_changes(codes):
    """For each column, the steps (index of the hold that a step starts) at
    which it changes."""
    changes = {name: [] for name in LINE_COLUMNS}
    for step in range(1, len(codes)):
        before, after = pi_lines(codes[step - 1]), pi_lines(codes[step])
        if _thermometer(codes[step - 1]) != _thermometer(codes[step]):
            for name in ("lines", "complements", "sources"):
                changes[name].append(step)
        if before[SIGN_I] != after[SIGN_I]:
            changes["sign_i"].append(step)
            changes["sign_i_complement"].append(step)
        if before[SIGN_Q] != after[SIGN_Q]:
            changes["sign_q"].append(step)
            changes["sign_q_complement"].append(step)
        if before[SIGN_I] != after[SIGN_I] or before[SIGN_Q] != after[SIGN_Q]:
            changes["sign_sources"].append(step)
    return changes


def step_events(columns, prefix, codes):
    """Per step: (source time, earliest and latest crossing at rx_pi, and
    whether a sign line changed)."""
    time = columns["time"]
    vcc = float(np.median(columns["supply"]))
    vdd = float(np.median(columns["logic_supply"]))
    found = {}
    for name in LINE_COLUMNS:
        unit = vdd if "sources" in name else vcc
        found[name] = staircase_crossings(time, columns[f"{prefix}_{name}"], unit)

    events = {}
    changes = scheduled_changes(codes)
    for name, steps in changes.items():
        times = found[name]
        if len(times) != len(steps):
            raise MeasureError(f"{prefix}_{name}: {len(times)} crossings where the schedule has "
                               f"{len(steps)}")
        for step, moment in zip(steps, times):
            events.setdefault(step, {"source": [], "line": []})
            events[step]["source" if "sources" in name else "line"].append(moment)

    result = {}
    for step, moments in events.items():
        if not moments["source"] or not moments["line"]:
            raise MeasureError(f"{prefix} step {step} has no source or no line crossing")
        result[step] = (min(moments["source"]), min(moments["line"]), max(moments["line"]),
                        step in changes["sign_sources"])
    return result


def windows(events, end, holds):
    """Reading window of every hold, from the events of both interpolators."""
    spans = []
    # Half a period more than the crossings read, so that the window always
    # holds them whatever its alignment with the clock
    width = (WINDOW_PERIODS + 0.5) * PERIOD
    for hold in range(holds):
        following = [pi[hold + 1][2] for pi in events if hold + 1 in pi]
        close = (min(following) if following else end) - LEAD
        opens = close - width
        settled = max([pi[hold][2] + (SIGN_SETTLE if pi[hold][3] else SETTLE)
                       for pi in events if hold in pi] or [START + SETTLE])
        if opens < settled:
            raise MeasureError(f"hold {hold} is too short: its window opens at {opens * 1e9:.3f} ns, "
                               f"before the lines settle at {settled * 1e9:.3f} ns")
        spans.append((opens, close))
    return spans


# Phase

def _wrap(value, period=PERIOD):
    return (value + period / 2) % period - period / 2


def window_phase(clock, reference, span, drift=None):
    """Mean delay of a clock's crossings after the reference's crossings of
    the same direction, modulo one period, in a window. The difference of the
    window's second half from its first goes into drift, if given."""
    clock_times, clock_directions = clock
    reference_times, reference_directions = reference
    # The last crossings before the window closes, as many rising as falling
    inside = (clock_times >= span[0]) & (clock_times < span[1])
    if np.count_nonzero(inside) < 2 * WINDOW_PERIODS:
        raise MeasureError(f"{np.count_nonzero(inside)} clock crossings in the window at "
                           f"{span[0] * 1e9:.3f} ns, expected {2 * WINDOW_PERIODS}")
    delays = []
    for moment, direction in list(zip(clock_times[inside], clock_directions[inside]))[-2 * WINDOW_PERIODS:]:
        earlier = reference_times[(reference_times <= moment) & (reference_directions == direction)]
        if len(earlier) == 0:
            raise MeasureError(f"no reference edge before the clock edge at {moment * 1e9:.4f} ns")
        delays.append(moment - earlier[-1])
    first = delays[0]
    relative = [_wrap(delay - first) for delay in delays]
    if drift is not None:
        half = len(relative) // 2
        drift.append(float(np.mean(relative[half:]) - np.mean(relative[:half])))
    return first + float(np.mean(relative))


def unwrap(phases):
    result = [phases[0]]
    for phase in phases[1:]:
        result.append(result[-1] + _wrap(phase - result[-1]))
    return result


def sweep(data_phases, edge_phases):
    """Steps and INL over the 64 codes from the two interpolators' readings.

    Phases are lags in seconds, one per hold, for DATA_CODES and EDGE_CODES.
    Steps come straight from one interpolator's consecutive holds. Both read
    the step from 31 to 32, and the data interpolator's reading is the one
    kept. For the INL the edge readings are shifted onto the data readings by
    the mean of their differences at codes 32 and 63.
    """
    data = unwrap(list(data_phases))
    edge = unwrap(list(edge_phases))
    if len(data) != len(DATA_CODES) or len(edge) != len(EDGE_CODES):
        raise MeasureError("a phase for every hold of both interpolators is needed")

    # Data reads 63 then 0 to 32, edge 31 to 63
    steps = {}
    for hold in range(1, len(DATA_CODES)):
        steps[DATA_CODES[hold - 1]] = data[hold] - data[hold - 1]
    for hold in range(2, 33):
        steps[EDGE_CODES[hold - 1]] = edge[hold] - edge[hold - 1]
    if sorted(steps) != list(range(CODES)):
        raise MeasureError("the schedule does not cover every step")

    # One lag axis: code 63 of the data reading is a period early
    edge_63 = float(np.mean(edge[32:]))
    offset_32 = data[33] - edge[1]
    offset_63 = data[0] + PERIOD - edge_63
    offset_63 = offset_32 + _wrap(offset_63 - offset_32)
    offset = (offset_32 + offset_63) / 2
    lags = np.array(data[1:34] + [phase + offset for phase in edge[2:32]] + [edge_63 + offset])

    codes = np.arange(CODES)
    slope, intercept = np.polyfit(codes, lags, 1)
    inl = lags - (slope * codes + intercept)
    ordered = [steps[code] for code in range(CODES)]
    return {
        "step_max_ps": 1e12 * max(ordered),
        "step_min_ps": 1e12 * min(ordered),
        "step_mean_ps": 1e12 * slope,
        "inl_max_steps": float(np.max(np.abs(inl))) / STEP,
        "monotonic": int(all(step > 0 for step in ordered)),
        "step_63_0_ps": 1e12 * steps[63],
        "step_15_16_ps": 1e12 * steps[15],
        "step_31_32_ps": 1e12 * steps[31],
        "step_47_48_ps": 1e12 * steps[47],
        "stitch_difference_ps": 1e12 * (offset_63 - offset_32),
    }


# Glitches

def runt_pulses(time, clock, start=START, normal_span=None):
    """Half periods shorter than RUNT_WIDTH, or whose peak is under RUNT_SHARE
    of the normal swing, after start."""
    times, _ = crossings(time, clock)
    times = times[times >= start]
    if len(times) < 3:
        raise MeasureError("the clock has fewer than three crossings")
    if normal_span is None:
        normal_span = (start, start + 4 * PERIOD)
    inside = (time >= normal_span[0]) & (time < normal_span[1])
    normal = float(np.max(np.abs(clock[inside])))
    if normal <= 0:
        raise MeasureError("the clock has no swing")
    count = 0
    for first, second in zip(times[:-1], times[1:]):
        inside = (time > first) & (time < second)
        peak = float(np.max(np.abs(clock[inside]))) if np.any(inside) else 0.0
        if second - first < RUNT_WIDTH or peak < RUNT_SHARE * normal:
            count += 1
    return count, len(times) - 1


def duty_error(time, clock, start=START):
    """Half the difference of the mean high and low times, after start."""
    times, directions = crossings(time, clock)
    keep = times >= start
    times, directions = times[keep], directions[keep]
    if len(times) < 5:
        raise MeasureError("the clock has fewer than five crossings")
    widths = np.diff(times)
    high = widths[directions[:-1] > 0]
    low = widths[directions[:-1] < 0]
    return abs(float(np.mean(high)) - float(np.mean(low))) / 2


def divider_slips(time, clock, divided, start=START):
    """Rising clock edges at which the divided clock did not change sign since
    the last one, or sits within DIVIDER_MARGIN of zero."""
    times, directions = crossings(time, clock)
    rising = times[(directions > 0) & (times >= start)]
    if len(rising) < 3:
        raise MeasureError("the clock has fewer than three rising edges")
    samples = np.interp(rising, time, divided)
    slips = 0
    for previous, current in zip(samples[:-1], samples[1:]):
        if previous * current > 0 or abs(current) < DIVIDER_MARGIN:
            slips += 1
    return slips, len(rising) - 1


# Run

def measure(columns, end=None):
    time = columns["time"]
    end = float(time[-1]) if end is None else end
    if end - time[0] < 10 * PERIOD:
        raise MeasureError("the run is too short")

    data_events = step_events(columns, "data", DATA_CODES)
    edge_events = step_events(columns, "edge", EDGE_CODES)
    spans = windows([data_events, edge_events], end, len(DATA_CODES))

    reference = crossings(time, columns["reference"])
    dck = crossings(time, columns["dck"])
    eck = crossings(time, columns["eck"])
    drift = []
    data_phases = [window_phase(dck, reference, span, drift) for span in spans]
    edge_phases = [window_phase(eck, reference, span, drift) for span in spans]
    figures = sweep(data_phases, edge_phases)
    figures["window_drift_ps"] = 1e12 * max(abs(value) for value in drift)

    runts_data, halves = runt_pulses(time, columns["dck"])
    runts_edge, _ = runt_pulses(time, columns["eck"])
    slips, rising = divider_slips(time, columns["dck"], columns["c4q"])
    delays = [late - source for events in (data_events, edge_events)
              for source, _, late, _ in events.values()]
    duty = max(duty_error(time, columns[name]) for name in ("dck", "eck", "c4q"))
    figures.update({
        "duty_error_ps": 1e12 * duty,
        "runt_pulses": runts_data + runts_edge,
        "divider_slips": slips,
        "line_delay_max_ns": 1e9 * max(delays),
        "half_periods": halves,
        "rising_edges": rising,
    })
    return figures


def count_devices(text, model="npn13g2"):
    """Instances of subcircuit `model` in a whole netlist."""
    subcircuits, top = parse_subcircuits(text)
    model = model.lower()

    def count(cell):
        if cell == model:
            return 1
        if cell not in subcircuits:
            return 0
        return sum(count(child) for _, _, child in subcircuits[cell][1])

    return sum(count(cell) for _, _, cell in top)


def printed(log, name):
    matches = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, flags=re.MULTILINE)
    if len(matches) != 1:
        raise MeasureError(f"the run log prints {name} {len(matches)} times, expected once")
    return float(matches[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pi_sweep: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        netlist = "\n".join((folder / name).read_text() for name in ("cells.spice", "run.sp"))
        listed = printed((folder / "run.log").read_text(errors="replace"), "vce_devices")
        present = count_devices(netlist)
        if listed != present:
            raise MeasureError(f"the deck's V_CE list holds {listed:.0f} devices, the netlist {present}")
        figures = measure(read_columns(folder / FILE))
    except (OSError, MeasureError) as error:
        print(f"pi_sweep: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Setup and hold of a retiming stage, read from its clock and its input."""

from dataclasses import dataclass

import numpy as np

from sokami import waves


class RetimingError(ValueError):
    pass


# Streams and the 1:4 demultiplexer of each in rx_core
STREAMS = {"xdd0": "D0", "xdd180": "D180", "xde90": "E90", "xde270": "E270"}
LEVELS = {"xfirst": "first", "xeven": "second", "xodd": "second"}


@dataclass
class Margin:
    setup: float
    hold: float
    edges: int
    setup_at: float
    hold_at: float


def zero_crossings(time, difference):
    """Instants where a differential signal crosses zero in either direction,
    linearly interpolated."""
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.ndim != 1 or time.shape != difference.shape or len(time) < 2:
        raise RetimingError("time and signal must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(difference))):
        raise RetimingError("the waveform has values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise RetimingError("time does not increase")

    # A point exactly at zero takes the sign of the point before it
    sign = np.sign(difference)
    for index in np.flatnonzero(sign == 0):
        sign[index] = sign[index - 1] if index > 0 else 0
    index = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    t0, t1 = time[index], time[index + 1]
    v0, v1 = difference[index], difference[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def margins(clock_edges, data_crossings, start, stop):
    """Worst setup and hold over the clock edges within [start, stop].

    Setup is the time from the input's last crossing to the edge, and hold
    from the edge to the input's next crossing. An edge with no crossing on
    one side within the record counts only on the other side."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    data_crossings = np.sort(np.asarray(data_crossings, dtype=float))
    if not stop > start:
        raise RetimingError("the reading window is empty")
    edges = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    if len(edges) < 2:
        raise RetimingError(f"{len(edges)} clock edges in the reading window")
    if len(data_crossings) == 0:
        raise RetimingError("the input never crosses zero")

    # Last crossing before and first crossing after each edge
    after = np.searchsorted(data_crossings, edges, side="left")
    setups = np.full(len(edges), np.inf)
    holds = np.full(len(edges), np.inf)
    has_before = after > 0
    setups[has_before] = edges[has_before] - data_crossings[after[has_before] - 1]
    has_after = after < len(data_crossings)
    holds[has_after] = data_crossings[after[has_after]] - edges[has_after]
    if not np.any(np.isfinite(setups)) or not np.any(np.isfinite(holds)):
        raise RetimingError("no input crossing on one side of the clock edges")

    worst_setup = int(np.argmin(setups))
    worst_hold = int(np.argmin(holds))
    return Margin(setup=float(setups[worst_setup]), hold=float(holds[worst_hold]), edges=len(edges),
                  setup_at=float(edges[worst_setup]), hold_at=float(edges[worst_hold]))


def worst(readings):
    """The smallest setup and the smallest hold of several readings, each
    with the edge where it was read."""
    readings = list(readings)
    if not readings:
        raise RetimingError("no readings")
    setup = min(readings, key=lambda margin: margin.setup)
    hold = min(readings, key=lambda margin: margin.hold)
    return Margin(setup=setup.setup, hold=hold.hold, edges=sum(margin.edges for margin in readings),
                  setup_at=setup.setup_at, hold_at=hold.hold_at)


def stage_margin(time, clock, data, start, stop):
    """Setup and hold of a cell whose latches switch on both edges of `clock`
    (the differential clock at its latch tails) against its differential
    input `data`."""
    return margins(zero_crossings(time, clock), zero_crossings(time, data), start, stop)


def edge_pairing_errors(data_words, edge_words, end):
    """Edge bits that disagree with the data bits that they must equal at an
    end of the eye scan.

    Rows are the words captured at successive deserialiser edges, columns
    D0..D7 and E0..E7, where D0..D3 hold the D0 stream and D4..D7 the D180
    stream, and E0..E3 and E4..E7 the E90 and E270 samples that follow them.
    At the low end every edge sample falls just after its data sample, so
    Ek equals Dk. At the high end it falls just before the next one, so E90
    equals D180 (E0..E3 against D4..D7) and E270 the next D0 sample (E4..E7
    against D1, D2, D3 and the next word's D0). An undecided bit counts as an
    error. Returns the errors and the bits compared."""
    data_words = np.asarray(data_words)
    edge_words = np.asarray(edge_words)
    if data_words.ndim != 2 or data_words.shape[1] != 8 or data_words.shape != edge_words.shape:
        raise RetimingError("data and edge words must be equal arrays of eight columns")
    if end == "low":
        expected = data_words
        received = edge_words
    elif end == "high":
        following = np.concatenate([data_words[:-1, 1:4], data_words[1:, :1]], axis=1)
        expected = np.concatenate([data_words[:-1, 4:8], following], axis=1)
        received = edge_words[:-1]
    else:
        raise RetimingError(f"unknown scan end {end!r}")
    if expected.size == 0:
        raise RetimingError("no words to compare")
    valid = (expected >= 0) & (received >= 0)
    errors = int(np.count_nonzero(~valid | (expected != received)))
    return errors, int(expected.size)


# Demultiplexer stages of rx_core

def stage_cells(text, instance):
    """Every rx_demux12 below the instance, as (stream, level, name, nodes)."""
    cells = []
    for name, nodes in waves.find_devices(text, "rx_demux12", instance):
        parts = name.lower().split(".")
        if len(parts) < 3 or parts[-2] not in STREAMS or parts[-1] not in LEVELS:
            raise RetimingError(f"rx_demux12 {name} is in no known demultiplexer")
        cells.append((STREAMS[parts[-2]], LEVELS[parts[-1]], name.lower(), [node.lower() for node in nodes]))
    if len(cells) != 12:
        raise RetimingError(f"{len(cells)} rx_demux12 cells below {instance}, 12 expected")
    return cells


def stage_nodes(cells):
    """Input pair and clock followers of every cell."""
    nodes = []
    for _stream, _level, name, ports in cells:
        nodes += [ports[0], ports[1], f"{name}.clocklowp", f"{name}.clocklown"]
    return nodes


def cell_margin(plot, ports, name, start, stop):
    clock = plot[f"{name}.clocklowp"] - plot[f"{name}.clocklown"]
    data = plot[ports[0]] - plot[ports[1]]
    return stage_margin(plot.time, clock, data, start, stop)


def stage_readings(plot, cells, windows):
    """Worst margin of each cell over the windows, by (stream, level)."""
    readings = {}
    for stream, level, name, ports in cells:
        margin = worst(cell_margin(plot, ports, name, start, stop) for start, stop in windows)
        readings.setdefault((stream, level), []).append(margin)
    return {key: worst(value) for key, value in readings.items()}


def print_stages(readings, tag=""):
    """One note a stage and the worst of each kind as figures."""
    for (stream, level), margin in sorted(readings.items()):
        print(f"note: {level} 1:2 of {stream}{tag}: setup {margin.setup * 1e12:.1f} ps at"
              f" {margin.setup_at * 1e9:.3f} ns, hold {margin.hold * 1e12:.1f} ps at"
              f" {margin.hold_at * 1e9:.3f} ns, {margin.edges} edges")
    groups = {"first_d": [("D0", "first"), ("D180", "first")],
              "first_e": [("E90", "first"), ("E270", "first")],
              "second": [key for key in readings if key[1] == "second"]}
    for group, keys in groups.items():
        present = [readings[key] for key in keys if key in readings]
        if not present:
            continue
        margin = worst(present)
        print(f"setup_{group}{tag.replace(' ', '_')}_ps = {margin.setup * 1e12:.2f}")
        print(f"hold_{group}{tag.replace(' ', '_')}_ps = {margin.hold * 1e12:.2f}")


def report(plot, text, instance, windows):
    """Every stage over the given windows, as notes and figures."""
    cells = stage_cells(text, instance)
    print_stages(stage_readings(plot, cells, windows))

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


def cell_margin(plot, ports, name, start, stop):
    clock = plot[f"{name}.clocklowp"] - plot[f"{name}.clocklown"]
    data = plot[ports[0]] - plot[ports[1]]
    return stage_margin(plot.time, clock, data, start, stop)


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


# Eye scan in the lane

@dataclass
class Window:
    offset: int
    start: float
    stop: float
    code_set: float


def scan_windows(steps, settle, start, stop):
    """Reading window of each edge code of a run whose edge code steps at the
    given (time, offset) pairs.

    The trained code (offset 0) is read from `start` to the first step, and
    each stepped code from `settle` after its step to the next step or to
    `stop`. Every code must keep a window of its own."""
    windows = []
    offset, begin, code_set = 0, start, 0.0
    for time, next_offset in steps:
        if time <= code_set:
            raise RetimingError("the edge code steps must follow one another in time")
        windows.append(Window(offset, begin, time, code_set))
        offset, begin, code_set = next_offset, time + settle, time
    windows.append(Window(offset, begin, stop, code_set))
    for window in windows:
        if not window.stop > window.start:
            raise RetimingError(f"edge code {window.offset:+d} has no reading window")
    if len({window.offset for window in windows}) != len(windows):
        raise RetimingError("an edge code is read twice")
    return windows


def clock_drift(time, reference, clock, start, stop, period):
    """Drift of a clock against a reference within [start, stop], both
    differential, from their zero crossings in either direction.

    Each crossing of the clock is timed from the reference's crossing before
    it, modulo `period` (the time between crossings, half a clock period).
    Returns the peak-to-peak drift and the mean delay."""
    reference = zero_crossings(time, reference)
    clock = zero_crossings(time, clock)
    reference = reference[(reference >= start) & (reference <= stop)]
    clock = clock[(clock >= start) & (clock <= stop)]
    if len(reference) < 4 or len(clock) < 4:
        raise RetimingError("too few clock crossings in the reading window")
    before = np.searchsorted(reference, clock, side="right") - 1
    delays = clock[before >= 0] - reference[before[before >= 0]]

    # Each delay about the first, within half a period either side, so that a
    # delay near zero or near the period does not wrap
    folded = (delays - delays[0] + period / 2) % period - period / 2
    return float(np.ptp(folded)), float((delays[0] + np.mean(folded)) % period)


def lane_readings(plot, cells, windows, start, stop):
    """Worst margin of every stage in a run whose edge code steps.

    The data streams' cells are read over the whole run from `start` to
    `stop`. The edge streams' first cells are read in the window of each
    edge code apart, and their second cells in all windows together, so that
    no reading falls while the edge clock moves. Returns the readings at the
    trained code by (stream, level), and those of the edge streams' first
    cells at each stepped code, by offset."""
    trained = [window for window in windows if window.offset == 0]
    if len(trained) != 1:
        raise RetimingError("the run has no window at the trained edge code")
    settled = [(window.start, window.stop) for window in windows]
    normal = {}
    ends = {window.offset: {} for window in windows if window.offset != 0}
    for stream, level, name, ports in cells:
        if not stream.startswith("E"):
            spans = [(start, stop)]
        elif level == "first":
            spans = [(trained[0].start, trained[0].stop)]
            for window in windows:
                if window.offset != 0:
                    margin = cell_margin(plot, ports, name, window.start, window.stop)
                    ends[window.offset].setdefault((stream, level), []).append(margin)
        else:
            spans = settled
        margin = worst(cell_margin(plot, ports, name, begin, end) for begin, end in spans)
        normal.setdefault((stream, level), []).append(margin)
    normal = {key: worst(value) for key, value in normal.items()}
    ends = {offset: {key: worst(value) for key, value in readings.items()}
            for offset, readings in ends.items()}
    return normal, ends


def scan_words(edges, window, settled, earliest):
    """Deserialiser edges whose words a stepped edge code made: from `settled`
    after the code was set to `earliest` after its window ends, the shortest
    time from a code to a word."""
    edges = np.asarray(edges, dtype=float)
    if window.offset == 0:
        raise RetimingError("the trained edge code has no scan words")
    chosen = (edges >= window.code_set + settled) & (edges <= window.stop + earliest)
    if np.count_nonzero(chosen) < 2:
        raise RetimingError(f"{np.count_nonzero(chosen)} words at edge code {window.offset:+d}")
    return chosen

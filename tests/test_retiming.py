import numpy as np
import pytest

from sokami import retiming, waves

PS = 1e-12


def square(edges, stop, step=0.5 * PS, rise=10 * PS, start_high=False):
    """Differential waveform of +-0.2 V toggling at the given instants, with
    linear edges centred on them."""
    time = np.arange(0.0, stop, step)
    level = np.full(len(time), -0.2 if not start_high else 0.2)
    sign = 1.0 if not start_high else -1.0
    for edge in edges:
        ramp = np.clip((time - edge) / rise + 0.5, 0.0, 1.0)
        level += sign * 0.4 * ramp
        sign = -sign
    return time, level


# Crossings

def test_crossings_are_found_both_ways():
    time, wave = square([100 * PS, 230 * PS, 400 * PS], 500 * PS)
    found = retiming.zero_crossings(time, wave)
    assert np.allclose(found, [100 * PS, 230 * PS, 400 * PS], atol=0.05 * PS)


def test_crossings_reject_garbled_input():
    time, wave = square([100 * PS], 200 * PS)
    with pytest.raises(retiming.RetimingError):
        retiming.zero_crossings(time[:-1], wave)
    with pytest.raises(retiming.RetimingError):
        retiming.zero_crossings(time[::-1], wave)
    garbled = wave.copy()
    garbled[10] = np.nan
    with pytest.raises(retiming.RetimingError):
        retiming.zero_crossings(time, garbled)
    with pytest.raises(retiming.RetimingError):
        retiming.zero_crossings([], [])


# Setup and hold

def test_known_setup_and_hold():
    # Clock edges every 125 ps from 80 ps; data moves 30 ps after every edge
    clock = 80 * PS + 125 * PS * np.arange(8)
    data = clock + 30 * PS
    margin = retiming.margins(clock, data, 0.0, 1e-9)
    assert margin.setup == pytest.approx(95 * PS)
    assert margin.hold == pytest.approx(30 * PS)
    assert margin.edges == 8


def test_swapped_edge_swaps_setup_and_hold():
    clock = 80 * PS + 125 * PS * np.arange(8)
    early = retiming.margins(clock, clock - 20 * PS, 0.0, 1e-9)
    late = retiming.margins(clock, clock + 20 * PS, 0.0, 1e-9)
    assert early.setup == pytest.approx(20 * PS)
    assert early.hold == pytest.approx(105 * PS)
    assert late.setup == pytest.approx(105 * PS)
    assert late.hold == pytest.approx(20 * PS)


def test_the_worst_edge_is_taken_wherever_it_falls():
    clock = 100 * PS * np.arange(1, 9)
    jitter = np.array([40, 40, 40, 12, 40, 40, 40, 40]) * PS
    first = retiming.margins(clock, clock + jitter, 0.0, 1e-9)
    second = retiming.margins(clock, clock + jitter[::-1], 0.0, 1e-9)
    assert first.hold == pytest.approx(12 * PS)
    assert second.hold == pytest.approx(12 * PS)
    assert first.hold_at == pytest.approx(400 * PS)
    assert second.hold_at == pytest.approx(500 * PS)


def test_worst_of_readings_in_both_orders():
    one = retiming.Margin(setup=30 * PS, hold=80 * PS, edges=4, setup_at=1e-9, hold_at=1e-9)
    two = retiming.Margin(setup=60 * PS, hold=20 * PS, edges=5, setup_at=2e-9, hold_at=2e-9)
    for readings in ([one, two], [two, one]):
        margin = retiming.worst(readings)
        assert margin.setup == pytest.approx(30 * PS)
        assert margin.hold == pytest.approx(20 * PS)
        assert margin.setup_at == 1e-9 and margin.hold_at == 2e-9
        assert margin.edges == 9


def test_a_data_run_counts_from_its_last_crossing():
    # No crossing near the middle edges: their setup runs back to the last one
    clock = 125 * PS * np.arange(1, 8)
    data = np.array([100, 700]) * PS
    margin = retiming.margins(clock, data, 0.0, 1e-9)
    assert margin.setup == pytest.approx(25 * PS)
    assert margin.hold == pytest.approx(75 * PS)


def test_stage_margin_reads_both_clock_edges():
    # A 4 GHz clock captures on both edges, so a transition 20 ps after a
    # falling edge is a 20 ps hold
    clock_time, clock = square(50 * PS + 125 * PS * np.arange(8), 1.1e-9)
    _time, data = square(np.array([195, 570, 820]) * PS, 1.1e-9)
    margin = retiming.stage_margin(clock_time, clock, data, 0.0, 1.1e-9)
    assert margin.hold == pytest.approx(20 * PS, abs=0.2 * PS)
    assert margin.setup == pytest.approx(105 * PS, abs=0.2 * PS)


def test_missing_input_fails():
    clock = 125 * PS * np.arange(1, 8)
    with pytest.raises(retiming.RetimingError):
        retiming.margins(clock, [], 0.0, 1e-9)
    with pytest.raises(retiming.RetimingError):
        retiming.margins([], [100 * PS], 0.0, 1e-9)
    with pytest.raises(retiming.RetimingError):
        retiming.margins(clock, [100 * PS], 2e-9, 3e-9)
    with pytest.raises(retiming.RetimingError):
        retiming.margins(clock, [2e-9], 0.0, 1e-9)
    with pytest.raises(retiming.RetimingError):
        retiming.worst([])


# Pairing of edge and data bits at the scan ends

def words(count, seed):
    return np.random.default_rng(seed).integers(0, 2, size=(count, 8))


def test_low_end_pairs_each_edge_bit_with_its_own_data_bit():
    data = words(6, 1)
    assert retiming.edge_pairing_errors(data, data.copy(), "low") == (0, 48)
    shifted = np.roll(data, 1, axis=0)
    errors, compared = retiming.edge_pairing_errors(data, shifted, "low")
    assert errors > compared // 4


def test_high_end_pairs_with_the_next_data_sample():
    data = words(6, 2)
    edge = np.zeros_like(data)
    edge[:-1, 0:4] = data[:-1, 4:8]
    edge[:-1, 4:7] = data[:-1, 1:4]
    edge[:-1, 7] = data[1:, 0]
    assert retiming.edge_pairing_errors(data, edge, "high") == (0, 40)

    # The low end's pairing is wrong at the high end, and the other way round
    assert retiming.edge_pairing_errors(data, data.copy(), "high")[0] > 10
    assert retiming.edge_pairing_errors(data, edge, "low")[0] > 10


def test_undecided_bits_count_as_errors():
    data = words(3, 3)
    edge = data.copy()
    edge[1, 5] = -1
    assert retiming.edge_pairing_errors(data, edge, "low") == (1, 24)


def test_pairing_rejects_garbled_words():
    data = words(3, 4)
    with pytest.raises(retiming.RetimingError):
        retiming.edge_pairing_errors(data, data[:, :7], "low")
    with pytest.raises(retiming.RetimingError):
        retiming.edge_pairing_errors(data, data, "middle")
    with pytest.raises(retiming.RetimingError):
        retiming.edge_pairing_errors(data[:1], data[:1], "high")


# Reading windows of the eye scan

def test_scan_windows_follow_the_steps():
    windows = retiming.scan_windows([(6e-9, 12), (11e-9, -12)], 2e-9, 3e-9, 19.625e-9)
    assert [window.offset for window in windows] == [0, 12, -12]
    assert [window.start for window in windows] == pytest.approx([3e-9, 8e-9, 13e-9])
    assert [window.stop for window in windows] == pytest.approx([6e-9, 11e-9, 19.625e-9])
    assert [window.code_set for window in windows] == pytest.approx([0.0, 6e-9, 11e-9])


def test_scan_windows_reject_a_bad_schedule():
    # A settle that runs past the next step, steps out of order, a code read
    # twice, and a first step before start-up ends
    with pytest.raises(retiming.RetimingError):
        retiming.scan_windows([(6e-9, 12), (7e-9, -12)], 2e-9, 3e-9, 20e-9)
    with pytest.raises(retiming.RetimingError):
        retiming.scan_windows([(11e-9, 12), (6e-9, -12)], 2e-9, 3e-9, 20e-9)
    with pytest.raises(retiming.RetimingError):
        retiming.scan_windows([(6e-9, 12), (11e-9, 12)], 2e-9, 3e-9, 20e-9)
    with pytest.raises(retiming.RetimingError):
        retiming.scan_windows([(2e-9, 12)], 2e-9, 3e-9, 20e-9)


# Edge clock drift

def clock_pair(delays, stop=2.2e-9, period=125 * PS):
    """A reference clock of the given period and a clock whose crossings lag
    each reference crossing by the given delays in turn."""
    crossings = np.arange(40 * PS, stop - 40 * PS, period / 2)
    lagged = crossings + np.resize(np.asarray(delays, dtype=float), len(crossings))
    time, reference = square(crossings, stop, rise=8 * PS)
    _time, clock = square(lagged, stop, rise=8 * PS)
    return time, reference, clock


def test_clock_drift_reads_a_fixed_delay():
    time, reference, clock = clock_pair([30 * PS])
    drift, delay = retiming.clock_drift(time, reference, clock, 0.0, 2.2e-9, 62.5 * PS)
    assert drift == pytest.approx(0.0, abs=0.05 * PS)
    assert delay == pytest.approx(30 * PS, abs=0.05 * PS)


def test_clock_drift_reads_a_moving_clock():
    time, reference, clock = clock_pair(np.linspace(20, 23, 34) * PS)
    drift, _delay = retiming.clock_drift(time, reference, clock, 0.0, 2.2e-9, 62.5 * PS)
    assert drift == pytest.approx(3 * PS, abs=0.1 * PS)


def test_clock_drift_does_not_wrap_near_zero():
    # Crossings 0.5 ps after and 0.5 ps before the reference's alternate
    # between about 0.5 and 62 ps modulo the crossing period: 1 ps of drift
    time, reference, clock = clock_pair([0.5 * PS, -0.5 * PS])
    drift, delay = retiming.clock_drift(time, reference, clock, 0.0, 2.2e-9, 62.5 * PS)
    assert drift == pytest.approx(1 * PS, abs=0.1 * PS)
    assert min(delay, 62.5 * PS - delay) < 0.2 * PS


def test_clock_drift_needs_crossings():
    time, reference, clock = clock_pair([30 * PS])
    with pytest.raises(retiming.RetimingError):
        retiming.clock_drift(time, reference, clock, 0.0, 0.1e-9, 62.5 * PS)
    with pytest.raises(retiming.RetimingError):
        retiming.clock_drift(time, reference, np.full(len(time), 0.2), 0.0, 2.2e-9, 62.5 * PS)


# Stage readings of a run with an eye scan

RUN = 3.0e-9
WINDOWS = [retiming.Window(0, 0.5e-9, 1.0e-9, 0.0), retiming.Window(12, 1.5e-9, 2.0e-9, 1.0e-9),
           retiming.Window(-12, 2.5e-9, RUN, 2.0e-9)]


def cell_waves(name, prefix, hold_by_span, glitch=None):
    """Clock and input of one cell: a 4 GHz clock with edges from 50 ps, and
    an input that moves after every other clock edge by the hold of the span
    that holds the edge, plus one transition at `glitch`."""
    edges = 50 * PS + 125 * PS * np.arange(int(RUN / (125 * PS)))
    moves = []
    for edge in edges[::2]:
        for begin, end, hold in hold_by_span:
            if begin <= edge < end:
                moves.append(edge + hold)
    if glitch is not None:
        moves = sorted(moves + [glitch])
    time, clock = square(edges, RUN)
    _time, data = square(moves, RUN)
    vectors = {"time": time, f"{name}.clocklowp": clock / 2, f"{name}.clocklown": -clock / 2,
               f"{prefix}p": data / 2, f"{prefix}n": -data / 2}
    return vectors, (name, [f"{prefix}p", f"{prefix}n"])


def scan_plot(specs):
    vectors = {}
    cells = []
    for stream, level, name, spans, glitch in specs:
        waves_of_cell, (cell, ports) = cell_waves(name, name + ".in", spans, glitch)
        vectors.update(waves_of_cell)
        cells.append((stream, level, cell, ports))
    return waves.Plot("Transient", "time", vectors), cells


def test_lane_readings_split_the_edge_cells_by_code():
    # E90's first cell holds 40 ps at the trained code, 20 ps at +12 and 70 ps
    # at -12, with a transition 5 ps after an edge while the code settles;
    # D0's first cell holds 30 ps throughout, and 8 ps once in a settle
    spans = [(0, 1.0e-9, 40 * PS), (1.0e-9, 2.0e-9, 20 * PS), (2.0e-9, RUN, 70 * PS)]
    plot, cells = scan_plot([
        ("E90", "first", "xcore.xde90.xfirst", spans, 1.175e-9 + 5 * PS),
        ("D0", "first", "xcore.xdd0.xfirst", [(0, RUN, 30 * PS)], 2.175e-9 + 8 * PS)])
    normal, ends = retiming.lane_readings(plot, cells, WINDOWS, 0.5e-9, RUN)
    assert normal[("E90", "first")].hold == pytest.approx(40 * PS, abs=0.2 * PS)
    assert ends[12][("E90", "first")].hold == pytest.approx(20 * PS, abs=0.2 * PS)
    assert ends[-12][("E90", "first")].hold == pytest.approx(70 * PS, abs=0.2 * PS)
    assert normal[("D0", "first")].hold == pytest.approx(8 * PS, abs=0.2 * PS)
    assert set(ends[12]) == {("E90", "first")}


def test_lane_readings_take_the_worse_cell_in_both_orders():
    late = [(0, RUN, 45 * PS)]
    early = [(0, RUN, 25 * PS)]
    for first, second in ((late, early), (early, late)):
        plot, cells = scan_plot([("E90", "first", "xcore.xde90.xfirst", first, None),
                                 ("E270", "first", "xcore.xde270.xfirst", second, None)])
        normal, ends = retiming.lane_readings(plot, cells, WINDOWS, 0.5e-9, RUN)
        assert retiming.worst(normal.values()).hold == pytest.approx(25 * PS, abs=0.2 * PS)
        assert retiming.worst(ends[-12].values()).hold == pytest.approx(25 * PS, abs=0.2 * PS)


def test_lane_readings_fail_without_their_nodes_or_trained_window():
    plot, cells = scan_plot([("E90", "first", "xcore.xde90.xfirst", [(0, RUN, 40 * PS)], None)])
    missing = [("E90", "first", "xcore.xde90.xfirst", ["xcore.nowhere", "xcore.xde90.xfirst.inn"])]
    with pytest.raises(waves.WaveError):
        retiming.lane_readings(plot, missing, WINDOWS, 0.5e-9, RUN)
    with pytest.raises(retiming.RetimingError):
        retiming.lane_readings(plot, cells, WINDOWS[1:], 0.5e-9, RUN)


# Words of each scan end

def test_scan_words_start_after_the_code_settles():
    edges = 3.19e-9 + 0.5e-9 * np.arange(33)
    window = retiming.Window(12, 8e-9, 11e-9, 6e-9)
    chosen = retiming.scan_words(edges, window, 3e-9, 0.6e-9)
    assert edges[chosen] == pytest.approx(9.19e-9 + 0.5e-9 * np.arange(5))
    with pytest.raises(retiming.RetimingError):
        retiming.scan_words(edges, retiming.Window(0, 3e-9, 6e-9, 0.0), 3e-9, 0.6e-9)
    with pytest.raises(retiming.RetimingError):
        retiming.scan_words(edges[:10], window, 3e-9, 0.6e-9)

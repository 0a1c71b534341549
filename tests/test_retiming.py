import numpy as np
import pytest

from sokami import retiming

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

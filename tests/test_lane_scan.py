"""The lane's eye scan: stepped edge code, its reading windows and the edge bits at the scan ends."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from sokami import bits as bitcheck  # noqa: E402
from sokami import retiming  # noqa: E402
from sokami.pi_code import pi_lines  # noqa: E402

STOP = lane.LANE_BITS * lane.UI


def levels_at(points, time):
    """The level of a line at a time, in units of vdd, as pwl() gives it:
    linear between points and extrapolated from the last two past the end."""
    times = np.array([moment for moment, _level in points])
    values = np.array([float(level) for _moment, level in points])
    if time > times[-1]:
        slope = (values[-1] - values[-2]) / (times[-1] - times[-2])
        return float(values[-1] + slope * (time - times[-1]))
    return float(np.interp(time, times, values))


# Stepped edge code

def test_edge_lines_step_through_both_scan_ends():
    # Trained code 21 steps to 33 at 6 ns and to 9 at 11 ns
    steps = ((6e-9, 12), (11e-9, -12))
    points = lane.edge_code_steps(21, steps)
    assert sorted(points) == sorted(f"PIE{line}" for line in range(18))
    for code, time in ((21, 5.9e-9), (33, 6.2e-9), (33, 10.9e-9), (9, 11.2e-9), (9, STOP)):
        read = tuple(int(levels_at(points[f"PIE{line}"], time)) for line in range(18))
        assert read == pi_lines(code), f"code {code} at {time * 1e9} ns"

    # Each line moves over one edge of 50 ps
    changing = [line for line in range(18) if pi_lines(21)[line] != pi_lines(33)[line]]
    assert changing
    line = points[f"PIE{changing[0]}"]
    assert levels_at(line, 6e-9 + 25e-12) == pytest.approx(0.5)


def test_edge_codes_wrap_round_the_interpolator():
    points = lane.edge_code_steps(58, ((6e-9, 12), (11e-9, -12)))
    read = tuple(int(levels_at(points[f"PIE{line}"], 7e-9)) for line in range(18))
    assert read == pi_lines(6)
    read = tuple(int(levels_at(points[f"PIE{line}"], 12e-9)) for line in range(18))
    assert read == pi_lines(46)


def test_code_sources_step_only_the_edge_code():
    ports = ["pie0", "pie17", "pid0", "ctle1_0", "cal"]
    codes = {"CTLE1": 4, "PID": 5, "PIE": 21}
    lines = lane.code_sources(ports, codes, ((6e-9, 12), (11e-9, -12)))
    stepped = [line for line in lines if "pwl(" in line]
    assert len(stepped) == 18 and all(line.startswith("Bcode_pie") for line in stepped)
    assert any(line.startswith("Bcode_pie17 PIE17 0 V={vdd}*pwl(time, 0, 0, 6e-09, 0, 6.05e-09, 1,")
               for line in lines)
    assert f"Vcode_pid0 PID0 0 dc {{{pi_lines(5)[0]}*vdd}}" in lines
    assert not any("pwl(" in line for line in lane.code_sources(ports, codes))


# Reading windows of the lane

def test_the_lane_reads_each_code_for_two_nanoseconds_at_least():
    windows = lane.scan_windows(STOP)
    assert [window.offset for window in windows] == [0, 12, -12]
    assert windows[0].start == lane.LANE_SETTLE
    assert all(window.stop - window.start >= 2e-9 * (1 - 1e-9) for window in windows)
    assert windows[-1].stop == STOP


def test_a_short_reading_fails(monkeypatch):
    monkeypatch.setattr(lane, "SCAN_STEPS", ((6e-9, 12), (9e-9, -12)))
    with pytest.raises(lane.BenchError):
        lane.scan_windows(STOP)


def test_the_run_holds_a_word_more_than_the_rows_ask():
    # CK2G falls every 0.5 ns; the first edge after start-up may come at any
    # phase, and each corner's hold ends the last usable edge early
    for corner, (_setup, hold) in bitcheck.CAPTURE_WINDOWS.items():
        for first in lane.LANE_SETTLE + np.linspace(0.0, 0.499e-9, 11):
            edges = first + 0.5e-9 * np.arange(60)
            words = np.count_nonzero(edges <= STOP - hold - 5e-12)
            assert words * 8 >= 254 + 8, f"{corner}: {words} words"


# Edge bits at the scan ends

def test_edge_pairing_reads_both_ends(capsys):
    windows = lane.scan_windows(STOP)
    edges = 3.19e-9 + 0.5e-9 * np.arange(33)
    rng = np.random.default_rng(5)
    data = rng.integers(0, 2, size=(len(edges), 8))
    edge = rng.integers(0, 2, size=(len(edges), 8))

    # High end words take the next data sample, low end words their own
    high = retiming.scan_words(edges, windows[1], lane.WORD_SETTLED, lane.WORD_EARLIEST)
    low = retiming.scan_words(edges, windows[2], lane.WORD_SETTLED, lane.WORD_EARLIEST)
    for index in np.flatnonzero(high):
        edge[index, 0:4] = data[index, 4:8]
        edge[index, 4:7] = data[index, 1:4]
        edge[index, 7] = data[index + 1, 0]
    edge[low] = data[low]
    lane.report_edge_pairing(list(data.T), list(edge.T), edges, windows)
    printed = capsys.readouterr().out
    assert "edge_pairing_errors = 0" in printed
    compared = 8 * (np.count_nonzero(high) - 1) + 8 * np.count_nonzero(low)
    assert f"edge_pairing_compared = {compared}" in printed

    # The two ends' pairings swapped leave errors at both
    swapped = edge.copy()
    swapped[high], swapped[low] = data[high], np.roll(data, -1, axis=0)[low]
    lane.report_edge_pairing(list(data.T), list(swapped.T), edges, windows)
    errors = int(re.search(r"edge_pairing_errors = (\d+)", capsys.readouterr().out).group(1))
    assert errors > compared // 4


def test_edge_pairing_fails_without_words_at_an_end():
    windows = lane.scan_windows(STOP)
    edges = 3.19e-9 + 0.5e-9 * np.arange(12)
    words = [np.zeros(len(edges), dtype=int)] * 8
    with pytest.raises(retiming.RetimingError):
        lane.report_edge_pairing(words, words, edges, windows)


def test_the_scan_ends_hold_enough_edge_bits():
    # lane_edge_pairing_bits asks for 96 edge bits; the high end compares
    # each of its words but the last
    windows = lane.scan_windows(STOP)
    for corner, (_setup, hold) in bitcheck.CAPTURE_WINDOWS.items():
        for first in lane.LANE_SETTLE + np.linspace(0.0, 0.499e-9, 11):
            edges = first + 0.5e-9 * np.arange(60)
            edges = edges[edges <= STOP - hold - 5e-12]
            high = retiming.scan_words(edges, windows[1], lane.WORD_SETTLED, lane.WORD_EARLIEST)
            low = retiming.scan_words(edges, windows[2], lane.WORD_SETTLED, lane.WORD_EARLIEST)
            compared = 8 * (np.count_nonzero(high) - 1) + 8 * np.count_nonzero(low)
            assert compared >= 96, f"{corner}: {compared} bits"

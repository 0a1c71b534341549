"""The pi_step measurements on synthetic clocks and lines with known answers."""

import numpy as np
import pytest

from sokami import pi_sweep
from sokami.pi_code import CODES
from sokami.pi_sweep import (DATA_CODES, EDGE_CODES, PERIOD, STEP, MeasureError, count_devices,
                             divider_slips, duty_error, read_columns, runt_pulses, scheduled_changes,
                             staircase_crossings, step_events, sweep, window_phase, windows)


def lag(code, offset=40e-12, slope=STEP, bumps=None):
    """A lag for each code, modulo one period as the bench reads it."""
    value = offset + slope * code + (bumps or {}).get(code, 0.0)
    return value % PERIOD


def readings(offset=40e-12, edge_offset=47e-12, slope=STEP, bumps=None):
    data = [lag(code, offset, slope, bumps) for code in DATA_CODES]
    edge = [lag(code, edge_offset, slope, bumps) for code in EDGE_CODES]
    return data, edge


# Steps, INL and monotonicity

def test_ideal_interpolator():
    figures = sweep(*readings())
    assert figures["step_max_ps"] == pytest.approx(1e12 * STEP, abs=1e-6)
    assert figures["step_min_ps"] == pytest.approx(1e12 * STEP, abs=1e-6)
    assert figures["step_mean_ps"] == pytest.approx(1.953125, abs=1e-6)
    assert figures["inl_max_steps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["monotonic"] == 1
    assert figures["step_63_0_ps"] == pytest.approx(1.953125, abs=1e-6)


def test_twice_the_step_is_seen():
    figures = sweep(*readings(slope=2 * STEP))
    assert figures["step_max_ps"] == pytest.approx(3.90625, abs=1e-6)
    assert figures["step_min_ps"] == pytest.approx(3.90625, abs=1e-6)


def test_code_that_moves_earlier_is_not_monotonic():
    figures = sweep(*readings(slope=-STEP))
    assert figures["monotonic"] == 0
    assert figures["step_max_ps"] == pytest.approx(-1.953125, abs=1e-6)


@pytest.mark.parametrize("code", [5, 20, 40, 60])
def test_one_code_out_of_line(code):
    figures = sweep(*readings(bumps={code: 1.5 * STEP}))
    # One point moves the best straight line a little, most at the ends
    assert figures["inl_max_steps"] == pytest.approx(1.5, abs=0.1)
    assert figures["step_max_ps"] == pytest.approx(2.5e12 * STEP, abs=1e-6)
    assert figures["step_min_ps"] == pytest.approx(-0.5e12 * STEP, abs=1e-6)
    assert figures["monotonic"] == 0


@pytest.mark.parametrize("order", [(10, 45), (45, 10)])
def test_largest_step_in_either_order(order):
    first, second = order
    figures = sweep(*readings(bumps={first: 0.8 * STEP, second: 0.3 * STEP}))
    assert figures["step_max_ps"] == pytest.approx(1.8e12 * STEP, abs=1e-6)
    assert figures["monotonic"] == 1


def test_axis_steps_are_named():
    bumps = {code: 0.5 * STEP for code in range(16, CODES)}
    figures = sweep(*readings(bumps=bumps))
    assert figures["step_15_16_ps"] == pytest.approx(1.5e12 * STEP, abs=1e-6)
    assert figures["step_63_0_ps"] == pytest.approx(0.5e12 * STEP, abs=1e-6)
    assert figures["step_31_32_ps"] == pytest.approx(1e12 * STEP, abs=1e-6)


def test_offset_between_the_interpolators_cancels():
    first = sweep(*readings(edge_offset=40e-12))
    second = sweep(*readings(edge_offset=95e-12))
    assert second["inl_max_steps"] == pytest.approx(first["inl_max_steps"], abs=1e-6)
    assert second["step_max_ps"] == pytest.approx(first["step_max_ps"], abs=1e-6)


def test_edge_reading_of_31_is_not_a_step():
    # The edge interpolator's first hold is read, but its step onto 32 is the
    # data interpolator's
    data, edge = readings()
    edge[0] += 0.9 * STEP
    figures = sweep(data, edge)
    assert figures["step_max_ps"] == pytest.approx(1e12 * STEP, abs=1e-6)
    assert figures["inl_max_steps"] == pytest.approx(0.0, abs=1e-6)


def test_sign_changes_of_both_interpolators_share_holds():
    changes = [scheduled_changes(codes) for codes in (DATA_CODES, EDGE_CODES)]
    assert changes[0]["sign_sources"] == [1, 17, 33]
    assert changes[1]["sign_sources"] == [1, 17]


def test_missing_readings_fail():
    data, edge = readings()
    with pytest.raises(MeasureError):
        sweep(data[:-1], edge)


# Phase of a window

def clock_edges(delay, periods=40, start=0.0):
    times = np.array([start + delay + k * PERIOD / 2 for k in range(periods * 2)])
    directions = np.array([1 if k % 2 == 0 else -1 for k in range(periods * 2)])
    return times, directions


@pytest.mark.parametrize("delay", [37e-12, 124.6e-12, 0.4e-12])
@pytest.mark.parametrize("close", [1.3125e-9, 1.3126e-9, 1.34e-9])
def test_window_phase_known_delay(delay, close):
    reference = clock_edges(0.0)
    clock = clock_edges(delay)
    phase = window_phase(clock, reference, (close - 2.5 * PERIOD, close))
    assert phase % PERIOD == pytest.approx(delay, abs=1e-15)


def test_window_phase_weighs_both_edges_alike():
    # Falling edges 4 ps late: the reading is the mean, wherever the window sits
    reference = clock_edges(0.0)
    times, directions = clock_edges(30e-12)
    times = times + np.where(directions < 0, 4e-12, 0.0)
    for close in (1.3e-9, 1.32e-9, 1.3426e-9, 1.36e-9):
        phase = window_phase((times, directions), reference, (close - 2.5 * PERIOD, close))
        assert phase == pytest.approx(32e-12, abs=1e-15)


def test_window_phase_of_inverted_clock_is_half_a_period():
    reference = clock_edges(0.0)
    times, directions = clock_edges(30e-12)
    phase = window_phase((times, -directions), reference, (1e-9, 1.25e-9))
    assert phase % PERIOD == pytest.approx(30e-12 + PERIOD / 2, abs=1e-15)


def test_window_without_edges_fails():
    reference = clock_edges(0.0)
    times, directions = clock_edges(30e-12, periods=4)
    with pytest.raises(MeasureError):
        window_phase((times, directions), reference, (1e-9, 1.25e-9))


# Line events and windows

def staircase(time, steps, unit, rise=40e-12):
    """A sum of lines that changes by one unit at each (time, sign)."""
    value = np.zeros_like(time)
    for moment, sign in steps:
        value += sign * unit * np.clip((time - moment) / rise, 0.0, 1.0)
    return value


def test_staircase_crossings_both_ways():
    time = np.linspace(0, 10e-9, 20001)
    value = 3 * 2.5 + staircase(time, [(1e-9, 1), (3e-9, 1), (5e-9, -1)], 2.5)
    found = staircase_crossings(time, value, 2.5)
    assert found == pytest.approx([1.02e-9, 3.02e-9, 5.02e-9], abs=1e-13)


def step_times(pitch, hold, holds=len(DATA_CODES)):
    """Start of every hold, the holds after a sign change lasting `hold` longer."""
    times = [0.0, pitch]
    for step in range(2, holds):
        times.append(times[-1] + pitch + (hold if step - 1 in (1, 17) else 0.0))
    return times


def synthetic_columns(pitch=1.0e-9, early=0.3e-9, late=0.7e-9, hold=1.0e-9):
    """Lines of both interpolators stepped as the deck does, with the rx_pi
    side turning `early` and `late` after the source."""
    starts = step_times(pitch, hold)
    time = np.linspace(0, starts[-1] + 3e-9, 200001)
    vcc, vdd = 2.5, 1.2
    columns = {"time": time, "supply": np.full_like(time, vcc), "logic_supply": np.full_like(time, vdd)}
    for prefix, codes in (("data", DATA_CODES), ("edge", EDGE_CODES)):
        changes = scheduled_changes(codes)
        for name in pi_sweep.LINE_COLUMNS:
            unit = vdd if "sources" in name else vcc
            delay = 0.0 if "sources" in name else (late if name in ("lines", "sign_i", "sign_q") else early)
            steps = [(starts[step] + delay, 1 if index % 2 == 0 else -1)
                     for index, step in enumerate(changes[name])]
            columns[f"{prefix}_{name}"] = 8 * unit + staircase(time, steps, unit)
    return columns


def test_step_events_find_early_and_late_sides():
    columns = synthetic_columns()
    events = step_events(columns, "data", DATA_CODES)
    assert sorted(events) == list(range(1, len(DATA_CODES)))
    source, early, late, sign = events[5]
    assert source == pytest.approx(6e-9 + 0.02e-9, abs=1e-12)
    assert early == pytest.approx(6.32e-9, abs=1e-12)
    assert late == pytest.approx(6.72e-9, abs=1e-12)
    assert not sign
    assert events[1][3] and events[17][3] and events[33][3]


def test_missing_line_crossing_fails():
    columns = synthetic_columns()
    columns["data_complements"] = np.full_like(columns["time"], 8 * 2.5)
    with pytest.raises(MeasureError):
        step_events(columns, "data", DATA_CODES)


def test_windows_open_after_the_lines_settle():
    columns = synthetic_columns()
    events = [step_events(columns, prefix, codes)
              for prefix, codes in (("data", DATA_CODES), ("edge", EDGE_CODES))]
    spans = windows(events, float(columns["time"][-1]), len(DATA_CODES))
    assert spans[5][1] == pytest.approx(7.72e-9 - pi_sweep.LEAD, abs=1e-12)
    assert spans[5][1] - spans[5][0] == pytest.approx(2.5 * PERIOD)


def test_hold_too_short_after_a_sign_change_fails():
    columns = synthetic_columns(hold=0.0)
    events = [step_events(columns, prefix, codes)
              for prefix, codes in (("data", DATA_CODES), ("edge", EDGE_CODES))]
    with pytest.raises(MeasureError, match="hold 1 is too short"):
        windows(events, float(columns["time"][-1]), len(DATA_CODES))


def test_hold_too_short_for_the_skew_fails():
    columns = synthetic_columns(pitch=0.7e-9, early=0.1e-9, late=0.65e-9)
    events = [step_events(columns, prefix, codes)
              for prefix, codes in (("data", DATA_CODES), ("edge", EDGE_CODES))]
    with pytest.raises(MeasureError, match="too short"):
        windows(events, float(columns["time"][-1]), len(DATA_CODES))


# Glitches

def square(time, period=PERIOD, delay=0.0):
    """A 0.2 V clock with edges of about 3 ps, rising at delay."""
    return np.clip(3 * np.sin(2 * np.pi * (time - delay) / period), -0.2, 0.2)


def test_clean_clock_has_no_runts():
    time = np.linspace(0, 5e-9, 50001)
    count, halves = runt_pulses(time, square(time, delay=20e-12))
    assert count == 0
    assert halves > 60


def test_dip_inside_a_half_period_counts_three_short_halves():
    time = np.linspace(0, 5e-9, 50001)
    clock = square(time, delay=20e-12)
    # A 20 ps dip in the middle of the high half that starts at 3.02 ns
    dip = (time > 3.041e-9) & (time < 3.061e-9)
    clock[dip] = -0.2
    count, _ = runt_pulses(time, clock)
    assert count == 3


@pytest.mark.parametrize("sign", [1, -1])
def test_weak_half_period_of_either_sign(sign):
    time = np.linspace(0, 5e-9, 50001)
    clock = square(time, delay=20e-12)
    weak = (time > 3.0e-9) & (time < 3.15e-9) & (sign * clock > 0)
    clock[weak] *= 0.3
    count, _ = runt_pulses(time, clock)
    assert count == 1


def test_divider_that_follows_has_no_slips():
    time = np.linspace(0, 5e-9, 50001)
    clock = square(time, delay=20e-12)
    divided = square(time, period=2 * PERIOD, delay=20e-12 + PERIOD / 2 + 30e-12)
    slips, edges = divider_slips(time, clock, divided)
    assert slips == 0
    assert edges > 30


def test_dead_divider_slips_at_every_edge():
    time = np.linspace(0, 5e-9, 50001)
    clock = square(time, delay=20e-12)
    slips, edges = divider_slips(time, clock, np.zeros_like(time))
    assert slips == edges


@pytest.mark.parametrize("shift", [2.5e-12, -2.5e-12])
def test_duty_error_of_either_sign(shift):
    time = np.linspace(0, 5e-9, 100001)
    # A threshold off zero moves every crossing by shift, each half the other
    # way, so the halves differ by four shifts
    clock = np.sin(2 * np.pi * (time - 20e-12) / PERIOD)
    level = np.sin(2 * np.pi * shift / PERIOD)
    assert duty_error(time, clock - level) == pytest.approx(2 * abs(shift), rel=1e-3)


def test_stopped_clock_fails():
    time = np.linspace(0, 5e-9, 50001)
    with pytest.raises(MeasureError):
        runt_pulses(time, np.full_like(time, 0.2))


# Files

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "pi_step.txt")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "pi_step.txt"
    names = ("time",) + pi_sweep.COLUMNS
    rows = [" ".join(names)] + [" ".join(["1e-9"] * len(names))] * 3
    rows[2] = rows[2].replace("1e-9", "x", 1)
    path.write_text("\n".join(rows))
    with pytest.raises(MeasureError):
        read_columns(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "pi_step.txt"
    names = ("time",) + pi_sweep.COLUMNS[:-1]
    rows = [" ".join(names)] + [" ".join([str(k * 1e-12)] * len(names)) for k in range(1, 4)]
    path.write_text("\n".join(rows))
    with pytest.raises(MeasureError):
        read_columns(path)


def test_device_count_walks_the_hierarchy():
    netlist = """
.subckt cell a b
XQ1 a b 0 0 npn13G2 Nx=1
XQ2 a b 0 0 npn13G2 Nx=2
XR1 a b 0 rppd w=1e-6 l=1e-6
.ends cell
.subckt pair a b
X1 a b cell
X2 a b cell
.ends pair
Xtop n1 n2 pair
Xone n1 n2 cell
XQ3 n1 n2 0 0 npn13G2
"""
    assert count_devices(netlist) == 7

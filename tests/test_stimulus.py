import re
import shutil
import subprocess

import numpy as np
import pytest

from sokami import stimulus
from sokami.prbs import prbs7

UI = 62.5e-12
PATTERN = [1, 1, 0, 1, 0, 0, 0, 1, 1, 0]


def sources(lines):
    """Join continuation lines and map each element name to its fields."""
    joined = []
    for line in lines:
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        elif not line.startswith("*"):
            joined.append(line)
    return {line.split()[0]: line for line in joined}


def pwl(line):
    body = re.search(r"pwl\((.*)\)", line).group(1).split()
    values = np.array([float(value) for value in body])
    return values[0::2], values[1::2]


def open_circuit(lines, prefix="data"):
    """Differential open-circuit voltage of the driver on a 0.1 ps grid."""
    elements = sources(lines)
    time = np.arange(0.0, 4e-9, 0.1e-12)
    positive = np.interp(time, *pwl(elements[f"V{prefix}_p"]))
    negative = np.interp(time, *pwl(elements[f"V{prefix}_n"]))
    return time, positive - negative


def test_levels_and_bit_order():
    delay = 100e-12
    time, voltage = open_circuit(stimulus.data_driver(PATTERN, "DP", "DN", delay=delay))
    centres = delay + (np.arange(len(PATTERN)) + 0.5) * UI
    levels = np.interp(centres, time, voltage)
    assert levels == pytest.approx([0.8 if bit else -0.8 for bit in PATTERN], abs=1e-9)


def test_line_rests_at_zero_before_delay():
    time, voltage = open_circuit(stimulus.data_driver([0, 1], "DP", "DN", delay=200e-12))
    assert np.all(voltage[time < 192.5e-12] == 0)
    assert np.interp(200e-12, time, voltage) == pytest.approx(-0.4)
    assert np.interp(207.5e-12, time, voltage) == pytest.approx(-0.8)


def test_points_can_hold_the_first_bit():
    points = np.array(stimulus.nrz_points([0, 1], 0.4, UI, 200e-12))
    assert points.ravel() == pytest.approx([0.0, -0.4, 255e-12, -0.4, 270e-12, 0.4])
    points = np.array(stimulus.nrz_points([0, 1], 0.4, UI, 200e-12, rest=True))
    assert points.ravel() == pytest.approx([0.0, 0.0, 192.5e-12, 0.0, 207.5e-12, -0.4,
                                            255e-12, -0.4, 270e-12, 0.4])


def test_start_without_delay_cuts_the_first_ramp():
    time, voltage = open_circuit(stimulus.data_driver([1, 0], "DP", "DN"))
    assert voltage[0] == pytest.approx(0.4)
    assert np.interp(7.5e-12, time, voltage) == pytest.approx(0.8)
    assert np.interp(UI, time, voltage) == pytest.approx(0.0, abs=1e-9)


def test_edges_are_centred_on_boundaries():
    delay = 100e-12
    lines = stimulus.data_driver(PATTERN, "DP", "DN", delay=delay, edge=15e-12)
    times, values = pwl(sources(lines)["Vdata_p"])
    changes = [k for k in range(1, len(PATTERN)) if PATTERN[k] != PATTERN[k - 1]]
    expected = [delay - 7.5e-12, delay + 7.5e-12]
    for k in changes:
        boundary = delay + k * UI
        expected += [boundary - 7.5e-12, boundary + 7.5e-12]
    assert times[1:] == pytest.approx(expected, abs=1e-16)
    assert values[0] == 0
    assert set(np.round(values[2:], 9)) == {0.4, -0.4}


def test_crossings_fall_on_boundaries():
    delay = 37e-12
    time, voltage = open_circuit(stimulus.data_driver(PATTERN, "DP", "DN", delay=delay))
    above = voltage > 0
    index = np.flatnonzero((above[:-1] != above[1:]) & (time[:-1] > delay + 10e-12))
    crossings = time[index] - voltage[index] * 0.1e-12 / (voltage[index + 1] - voltage[index])
    changes = [delay + k * UI for k in range(1, len(PATTERN)) if PATTERN[k] != PATTERN[k - 1]]
    assert crossings == pytest.approx(changes, abs=0.2e-12)


def test_source_impedance_and_common_mode():
    lines = stimulus.data_driver(PATTERN, "RXP_DRV", "RXN_DRV", prefix="lane",
                                 common_mode="vcc-0.3")
    elements = sources(lines)
    assert elements["Rlane_p"].split()[1:] == ["lane_open_p", "RXP_DRV", "50"]
    assert elements["Rlane_n"].split()[1:] == ["lane_open_n", "RXN_DRV", "50"]
    assert elements["Vlane_cm"].split()[1:] == ["lane_cm", "0", "dc", "{vcc-0.3}"]
    assert elements["Vlane_p"].split()[2] == "lane_cm"


def test_swing_sets_the_level():
    time, voltage = open_circuit(stimulus.data_driver([1, 0], "DP", "DN", swing=0.8))
    assert voltage.max() == pytest.approx(0.4)
    assert voltage.min() == pytest.approx(-0.4)


@pytest.mark.parametrize("bits", [[], [0, 2, 1], ["1", "0"], [True, False], [0.5], [None]])
def test_garbled_bits_fail(bits):
    with pytest.raises(ValueError):
        stimulus.data_driver(bits, "DP", "DN")


def test_bad_timing_fails():
    with pytest.raises(ValueError):
        stimulus.data_driver([0, 1], "DP", "DN", edge=70e-12)
    with pytest.raises(ValueError):
        stimulus.data_driver([0, 1], "DP", "DN", delay=-1e-12)
    with pytest.raises(ValueError):
        stimulus.data_driver([0, 1], "DP", "DN", common_mode="  ")


def test_neighbour_uses_its_own_seed():
    count = 40
    lines = stimulus.neighbour_driver(count)
    elements = sources(lines)
    assert "Rneighbour_p" in elements and elements["Rneighbour_p"].split()[2] == "DRVP"
    time, voltage = open_circuit(lines, prefix="neighbour")
    centres = (np.arange(count) + 0.5) * UI
    bits = [int(level > 0) for level in np.interp(centres, time, voltage)]
    assert bits == prbs7(count, stimulus.NEIGHBOUR_SEED)
    assert bits != prbs7(count)


def pulse(line):
    body = re.search(r"pulse\((.*)\)", line).group(1).split()
    return body[0], body[1], [float(value) for value in body[2:]]


def test_clock_levels_phases_and_edges():
    elements = sources(stimulus.quadrature_clocks(delay=10e-12))
    start = {}
    for name in ("ip", "in", "qp", "qn"):
        first, second, (delay, rise, fall, width, period) = pulse(elements[f"Vclock_{name}"])
        low_first = name.endswith("p")
        assert (first, second) == (("{vcc-0.4}", "{vcc}") if low_first else ("{vcc}", "{vcc-0.4}"))
        assert rise == fall == pytest.approx(20e-12)
        assert period == pytest.approx(125e-12)
        assert width + rise == pytest.approx(period / 2)
        start[name] = delay
        assert elements[f"Rclock_{name}"].split()[-1] == "50"
    assert start["ip"] == start["in"] == pytest.approx(10e-12)
    assert start["qp"] - start["ip"] == pytest.approx(31.25e-12)
    assert start["qn"] == start["qp"]
    assert elements["Rclock_qn"].split()[2] == "CKQN"


def test_clock_numeric_levels():
    elements = sources(stimulus.quadrature_clocks(high=2.5))
    first, second, _ = pulse(elements["Vclock_ip"])
    assert (float(first), float(second)) == pytest.approx((2.1, 2.5))


def sine(line):
    body = re.search(r"sin\((.*)\)", line).group(1).split()
    return body[0], [float(value) for value in body[1:]]


def sine_crossings(line, rising, stop=300e-12):
    """Times at which a sine line crosses its middle level, from its parameters."""
    _middle, (amplitude, frequency, delay, damping, phase) = sine(line)
    assert delay == 0 and damping == 0 and amplitude > 0
    time = np.arange(0.0, stop, 0.01e-12)
    value = np.sin(2 * np.pi * frequency * time + np.radians(phase))
    found = (value[:-1] < 0) & (value[1:] >= 0) if rising else (value[:-1] > 0) & (value[1:] <= 0)
    return time[1:][found]


def test_sine_clocks_cross_where_the_pulses_do():
    elements = sources(stimulus.quadrature_clocks(delay=10e-12, sine=True))
    for name, rising, first in (("ip", True, 20e-12), ("in", False, 20e-12),
                                ("qp", True, 51.25e-12), ("qn", False, 51.25e-12)):
        middle, (amplitude, frequency, *_rest) = sine(elements[f"Vclock_{name}"])
        assert middle == "{vcc-0.2}"
        assert amplitude == pytest.approx(0.2)
        assert frequency == pytest.approx(8e9)
        crossings = sine_crossings(elements[f"Vclock_{name}"], rising)
        assert crossings[:2] == pytest.approx([first, first + 125e-12], abs=0.02e-12)
        assert elements[f"Rclock_{name}"].split()[-1] == "50"


def test_sine_clock_numeric_levels():
    elements = sources(stimulus.quadrature_clocks(high=2.5, sine=True))
    middle, (amplitude, *_rest) = sine(elements["Vclock_qn"])
    assert (float(middle), amplitude) == pytest.approx((2.3, 0.2))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_sine_phase_is_read_in_degrees_by_ngspice(tmp_path):
    """ngspice's sin() takes its sixth value as a phase in degrees."""
    lines = stimulus.quadrature_clocks(high=2.5, sine=True)
    deck = ["* sine clocks"] + lines + [
        ".control", "tran 0.1p 200p", "wrdata clocks.txt v(ckip) v(ckqp)", ".endc", ".end"]
    (tmp_path / "clocks.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "clocks.sp"], cwd=tmp_path, capture_output=True, check=True)
    data = np.loadtxt(tmp_path / "clocks.txt")
    time = data[:, 0]
    for column, first in ((1, 10e-12), (3, 41.25e-12)):
        value = data[:, column] - 2.3
        found = np.where((value[:-1] < 0) & (value[1:] >= 0))[0]
        assert time[found[0]] == pytest.approx(first, abs=0.2e-12)

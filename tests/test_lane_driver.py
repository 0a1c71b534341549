"""The lane's bench driver: behavioural sources with a known bit pattern."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402

PATTERN = [1, 1, 0, 1, 0, 0, 0, 1, 1, 0]


def driver(lines, side):
    """The (time, value) points of one side's pwl(time, ...)."""
    text = " ".join(line[1:] if line.startswith("+") else line for line in lines)
    match = re.search(rf"Bdata_{side} data_open_{side} 0 V=pwl\(time,(.*?)\)", text)
    assert match, f"no behavioural source for side {side}"
    values = np.array([float(value) for value in match.group(1).split(",")])
    return values[0::2], values[1::2]


def test_levels_rest_and_hold():
    lines = lane.driver_lines(PATTERN, "data", "DRVP", "DRVN")
    time_p, value_p = driver(lines, "p")
    time_n, value_n = driver(lines, "n")
    assert np.all(np.diff(time_p) > 0)
    centres = lane.DATA_START + (np.arange(len(PATTERN)) + 0.5) * lane.UI
    levels = np.interp(centres, time_p, value_p) - np.interp(centres, time_n, value_n)
    assert levels == pytest.approx([0.8 if bit else -0.8 for bit in PATTERN], abs=1e-9)
    assert np.interp(lane.DATA_START - lane.EDGE, time_p, value_p) == 0
    assert time_p[-1] > lane.DATA_START + len(PATTERN) * lane.UI
    assert value_p[-1] == value_p[-2] == pytest.approx(-0.4)
    assert any("Rdata_p data_open_p DRVP 50" in line for line in lines)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_holds_the_last_bit(tmp_path):
    """pwl() in a behavioural source extrapolates past its last point; the
    driver's last point must keep the line at its final level."""
    lines = lane.driver_lines(PATTERN, "data", "DRVP", "DRVN")
    stop = lane.DATA_START + (len(PATTERN) + 3) * lane.UI
    deck = ["* driver"] + lines + [
        "Rload_p DRVP 0 1meg", "Rload_n DRVN 0 1meg",
        ".control", f"tran 1p {stop}", "wrdata driver.txt v(drvp) v(drvn)", ".endc", ".end"]
    (tmp_path / "driver.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "driver.sp"], cwd=tmp_path, capture_output=True, check=True)
    data = np.loadtxt(tmp_path / "driver.txt")
    difference = data[:, 1] - data[:, 3]
    assert difference[-1] == pytest.approx(-0.8, abs=1e-3)
    centres = lane.DATA_START + (np.arange(len(PATTERN)) + 0.5) * lane.UI
    levels = np.interp(centres, data[:, 0], difference)
    assert levels == pytest.approx([0.8 if bit else -0.8 for bit in PATTERN], abs=1e-3)

"""The lane's stress report: saved nodes and the V_CE and V_BC figures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from sokami import waves  # noqa: E402
from tests.test_waves import NETLIST, STRESS_NAMES, binary_raw, stress_rows  # noqa: E402


def test_every_terminal_is_saved():
    nodes = waves.device_nodes(NETLIST, "xcore")
    lines = lane.control_lines("lane", "Xcore", 3e-12, nodes)
    saved = " ".join(line for line in lines if line.startswith("save "))
    for node in ("in", "xcore.mid", "xcore.xa.col", "xcore.xb.emi"):
        assert f"v({node})" in saved.split()
    assert "write stress.raw" in lines


def write_stress(folder, rows, names=STRESS_NAMES):
    (folder / "stress.raw").write_bytes(binary_raw(names, rows))


def test_forward_vbc_is_printed_as_a_figure(tmp_path, capsys):
    # xa.xq1's collector dips to 0.7 V under its 1.0 V base at the second point
    rows = stress_rows(1.0, 1.0)
    rows[1][3] = 0.7
    write_stress(tmp_path, rows)
    vce = lane.report_vce(tmp_path, NETLIST, "xcore", 3e-12)
    printed = capsys.readouterr().out
    assert vce == pytest.approx(1.0)
    assert "vbc_max_v = 0.3000" in printed
    assert "forward V_BC over the transient 0.300 V at xcore.xa.xq1, 0.001 ns" in printed


def test_a_missing_base_fails(tmp_path, capsys):
    # IN is xa.xq1's base and no device's collector or emitter, so the V_CE
    # scan passes and the V_BC scan must fail
    names = [name for name in STRESS_NAMES if name != "v(in)"]
    rows = [row[:1] + row[2:] for row in stress_rows(1.0, 1.0)]
    write_stress(tmp_path, rows, names)
    with pytest.raises(waves.WaveError):
        lane.report_vce(tmp_path, NETLIST, "xcore", 3e-12)
    printed = capsys.readouterr().out
    assert "largest V_CE over the transient" in printed
    assert "vbc_max_v" not in printed


def test_a_short_run_fails(tmp_path):
    write_stress(tmp_path, stress_rows(1.0, 1.0))
    with pytest.raises(lane.BenchError):
        lane.report_vce(tmp_path, NETLIST, "xcore", 5e-12)

import pytest

from sokami import merge_fingers
from sokami.merge_fingers import MergeError, merge, value
from pathlib import Path

CASE = Path(__file__).resolve().parent / "cases" / "fingers_extracted.spice"


def devices(text):
    """MOSFET lines of a netlist by name: nets and numeric parameters."""
    found = {}
    for line in text.splitlines():
        device = merge_fingers.parse_mosfet(line)
        if device:
            name, nets, model, parameters = device
            found[name] = (nets, {key: value(text) for key, text in parameters.items() if key != "pre_layout"})
    return found


def test_fingers_become_one_device_each():
    text, count, fingers = merge(CASE.read_text())
    assert (count, fingers) == (2, 6)
    switches = devices(text)
    assert sorted(switches) == ["X0", "X4"]

    # Four fingers with their source on VSS, two of them written the other way round
    nets, sizes = switches["X0"]
    assert nets == ["A", "G", "VSS", "VSS"]
    assert sizes["w"] == pytest.approx(40e-6)
    assert sizes["ng"] == 4
    assert sizes["l"] == pytest.approx(0.45e-6)
    assert sizes["ad"] == pytest.approx(7.6e-12)
    assert sizes["as"] == pytest.approx(10.6e-12)
    assert sizes["pd"] == pytest.approx(41.52e-6)
    assert sizes["ps"] == pytest.approx(62.12e-6)


def test_pass_switch_keeps_each_side_its_own_junctions():
    text, _, _ = merge(CASE.read_text())
    nets, sizes = devices(text)["X4"]
    assert nets == ["A", "H", "B", "VSS"]
    assert sizes["w"] == pytest.approx(16e-6)
    assert sizes["ng"] == 2
    assert sizes["ad"] == pytest.approx(5.44e-12)
    assert sizes["as"] == pytest.approx(3.04e-12)
    assert sizes["pd"] == pytest.approx(33.36e-6)
    assert sizes["ps"] == pytest.approx(16.76e-6)


def test_other_lines_are_kept_in_order():
    text, _, _ = merge(CASE.read_text())
    lines = text.splitlines()
    assert lines[0].startswith("* two switches")
    assert lines[1] == ".subckt stage A B G H VSS"
    assert lines[-1] == ".ends stage"
    kept = [line.split()[0] for line in lines[2:-1]]
    assert kept == ["X0", "X4", "X6", "XQ1", "Cw0", "Cw1"]


def test_fingers_of_another_length_or_gate_stay_apart():
    text = CASE.read_text().replace("X2 A G VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u",
                                    "X2 A G VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.9u")
    text = text.replace("X5 A H B", "X5 A G B")
    merged, count, fingers = merge(text)
    assert (count, fingers) == (4, 6)
    sizes = {name: found[1] for name, found in devices(merged).items()}
    assert sizes["X0"]["ng"] == 3
    assert sizes["X2"]["l"] == pytest.approx(0.9e-6)
    assert sizes["X4"]["ng"] == 1


def test_multiplier_counts_each_copy():
    text = CASE.read_text().replace("w=10u l=0.45u pre_layout=0\nX1", "w=10u l=0.45u m=2 pre_layout=0\nX1", 1)
    merged, _, _ = merge(text)
    sizes = devices(merged)["X0"][1]
    assert sizes["ng"] == 5
    assert sizes["w"] == pytest.approx(50e-6)
    assert sizes["as"] == pytest.approx(14.0e-12)


@pytest.mark.parametrize("broken", [
    ("X1 VSS G A VSS sg13_hv_nmos", "X1 VSS G A sg13_hv_nmos"),
    ("ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u", "ad=1.9p pd=10.38u w=10u"),
    ("w=8u l=0.45u pre_layout=0\nX5", "w=8x l=0.45u pre_layout=0\nX5"),
    (".ends stage", ""),
    (".subckt stage A B G H VSS", ""),
])
def test_garbled_netlist_fails(broken):
    old, new = broken
    text = CASE.read_text()
    assert old in text
    with pytest.raises(MergeError):
        merge(text.replace(old, new, 1))


def test_command_writes_the_netlist(tmp_path):
    out = tmp_path / "merged" / "stage.spice"
    assert merge_fingers.main([str(CASE), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* fingers_extracted.spice with its MOSFET fingers merged")
    assert len(devices(text)) == 2


def test_command_fails_without_its_input(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "missing.spice"), "--out", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()

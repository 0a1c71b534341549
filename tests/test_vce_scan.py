"""V_CE scan over transients: binary raw files, the deck walk and the largest V_CE."""

import numpy as np
import pytest

from sokami import vce_scan, waves

DECK = """* test deck
.include cells.spice
Xtop IN OUT VCC 0 pair
Xlone VCC OUT LONE 0 npn13G2 Nx=1
Rload LONE 0 1k
.control
tran 1p 3p
.endc
.end
"""

CELLS = """* cells
.subckt pair IN OUT VCC VSS
Xq1 COL IN EMI VSS npn13G2 Nx=2
Xq2 VCC COL OUT VSS npn13G2 Nx=1
.ends pair
"""

NAMES = ["time", "v(in)", "v(out)", "v(vcc)", "v(lone)", "v(xtop.col)", "v(xtop.emi)"]


def raw_bytes(columns, flags="real"):
    points = len(columns[0])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(NAMES)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(NAMES)]
    data = np.array(columns, dtype="<f8").T.tobytes()
    return ("\n".join(header) + "\nBinary:\n").encode() + data


def write_case(folder, columns, name="a.raw"):
    (folder / "run.sp").write_text(DECK)
    (folder / "cells.spice").write_text(CELLS)
    (folder / name).write_bytes(raw_bytes(columns))
    return folder / name


def columns(col, emi, lone, time=(0.0, 1e-12, 2e-12)):
    # time, in, out, vcc, lone, xtop.col, xtop.emi
    return [list(time), [1.0] * 3, [1.7] * 3, [2.5] * 3, list(lone), list(col), list(emi)]


def test_largest_vce_over_time_and_devices(tmp_path):
    # xtop.xq1 peaks at 1.7 V in the middle point; the follower xq2 sits at
    # 0.8 V and xlone at 0.8 V
    path = write_case(tmp_path, columns([1.5, 1.9, 1.6], [0.2, 0.2, 0.3], [0.8, 0.8, 0.8]))
    plot = vce_scan.read_binary_raw(path)
    assert plot.time[-1] == pytest.approx(2e-12)
    vce, device, time, count = vce_scan.vce_max(vce_scan.deck_text(tmp_path / "run.sp"), [plot])
    assert count == 3
    assert vce == pytest.approx(1.7)
    assert device == "xtop.xq1"
    assert time == pytest.approx(1e-12)


# Run A has xtop.xq1 at 1.8 V on its last point; run B has xlone at 1.75 or
# 1.9 V. Each case runs in both orders.
@pytest.mark.parametrize("lone, expected, device", [(0.75, 1.8, "xtop.xq1"), (0.6, 1.9, "xlone")])
@pytest.mark.parametrize("reverse", [False, True])
def test_largest_vce_across_runs_in_either_order(tmp_path, lone, expected, device, reverse):
    runs = [columns([1.5, 1.6, 1.9], [0.2, 0.2, 0.1], [0.8, 0.8, 0.8]),
            columns([1.5, 1.6, 1.6], [0.2, 0.2, 0.2], [0.8, lone, 0.8])]
    if reverse:
        runs.reverse()
    plots = [vce_scan.read_binary_raw(write_case(tmp_path, data, f"run{number}.raw"))
             for number, data in enumerate(runs)]
    vce, name, _time, count = vce_scan.vce_max(vce_scan.deck_text(tmp_path / "run.sp"), plots)
    assert count == 3
    assert vce == pytest.approx(expected)
    assert name == device


def test_largest_forward_vbc(tmp_path):
    # xtop.xq1 has its base on IN at 1.0 V and its collector falling to 0.7 V;
    # xtop.xq2 has its base on xtop.col and its collector on VCC
    path = write_case(tmp_path, columns([1.5, 0.7, 0.9], [0.2, 0.2, 0.2], [0.8, 0.8, 0.8]))
    vbc, device, time, _count = vce_scan.vbc_max(vce_scan.deck_text(tmp_path / "run.sp"),
                                                 [vce_scan.read_binary_raw(path)])
    assert vbc == pytest.approx(0.3)
    assert device == "xtop.xq1"
    assert time == pytest.approx(1e-12)


def test_lone_device_at_the_top_is_found(tmp_path):
    path = write_case(tmp_path, columns([1.0, 1.0, 1.0], [0.5, 0.5, 0.5], [-0.4, -0.6, -0.5]))
    vce, device, _time, _count = vce_scan.vce_max(vce_scan.deck_text(tmp_path / "run.sp"),
                                                  [vce_scan.read_binary_raw(path)])
    assert device == "xlone"
    assert vce == pytest.approx(3.1)


def test_main_prints_the_figure(tmp_path, capsys):
    write_case(tmp_path, columns([1.5, 1.9, 1.6], [0.2, 0.2, 0.3], [0.8, 0.8, 0.8]))
    assert vce_scan.main(["--folder", str(tmp_path), "a.raw"]) == 0
    printed = capsys.readouterr().out
    assert "vce_max_v = 1.7000" in printed
    assert "xtop.xq1" in printed
    # Every junction is reversed; xtop.xq1's least, 0.5 V at its first point
    assert "note: largest forward V_BC -0.500 V at xtop.xq1, 0.000 ns" in printed
    assert "vbc_max_v = -0.5000" in printed


def test_missing_inputs_fail(tmp_path, capsys):
    write_case(tmp_path, columns([1.5, 1.9, 1.6], [0.2, 0.2, 0.3], [0.8, 0.8, 0.8]))
    assert vce_scan.main(["--folder", str(tmp_path), "absent.raw"]) == 1
    (tmp_path / "cells.spice").unlink()
    assert vce_scan.main(["--folder", str(tmp_path), "a.raw"]) == 1
    assert vce_scan.main([]) == 2
    printed = capsys.readouterr().out
    assert "vce_max_v" not in printed
    assert "vbc_max_v" not in printed


def test_a_node_missing_from_the_raw_fails(tmp_path):
    path = write_case(tmp_path, columns([1.5, 1.9, 1.6], [0.2, 0.2, 0.3], [0.8, 0.8, 0.8]))
    content = path.read_bytes().replace(b"v(xtop.emi)", b"v(xtop.eme)")
    path.write_bytes(content)
    with pytest.raises(waves.WaveError):
        vce_scan.vce_max(vce_scan.deck_text(tmp_path / "run.sp"), [vce_scan.read_binary_raw(path)])


def test_a_deck_without_the_device_fails(tmp_path):
    write_case(tmp_path, columns([1.5, 1.9, 1.6], [0.2, 0.2, 0.3], [0.8, 0.8, 0.8]))
    text = vce_scan.deck_text(tmp_path / "run.sp").replace("npn13G2", "npn13G2V")
    with pytest.raises(waves.WaveError, match="no npn13g2"):
        vce_scan.vce_max(text, [])


@pytest.mark.parametrize("change", [
    lambda content: content[:-8],
    lambda content: content.replace(b"Flags: real", b"Flags: complex"),
    lambda content: content.replace(b"No. Points: 3", b"No. Points: three"),
    lambda content: content.replace(b"Binary:\n", b"Values:\n"),
    lambda content: content.replace(b"\t3\tv(vcc)", b"\t9\tv(vcc)"),
    lambda content: b"",
])
def test_garbled_raw_files_fail(tmp_path, change):
    path = write_case(tmp_path, columns([1.5, 1.9, 1.6], [0.2, 0.2, 0.3], [0.8, 0.8, 0.8]))
    path.write_bytes(change(path.read_bytes()))
    with pytest.raises(waves.WaveError):
        vce_scan.read_binary_raw(path)


def test_time_must_increase(tmp_path):
    path = write_case(tmp_path, columns([1.5, 1.9, 1.6], [0.2, 0.2, 0.3], [0.8, 0.8, 0.8],
                                        time=(0.0, 2e-12, 1e-12)))
    with pytest.raises(waves.WaveError):
        vce_scan.read_binary_raw(path)

import numpy as np
import pytest

from sokami import waves

TRAN = """Title: * lane
Date: Sat Dec 19 19:39:34  2026
Command: ngspice-45
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(xcore.sp)\tvoltage
\t2\ti(vslice_vcc)\tcurrent
Values:
 0\t0.000000000000000e+00
\t1.000000000000000e+00
\t-2.000000000000000e-03

 1\t1.000000000000000e-12
\t1.500000000000000e+00
\t-2.500000000000000e-03

 2\t3.000000000000000e-12
\t2.000000000000000e+00
\t-3.000000000000000e-03

"""

OP = """Title: * lane
Date: Sat Dec 19 19:39:34  2026
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vcc)\tvoltage
\t1\tv(xcore.xa.col)\tvoltage
\t2\tv(xcore.xa.emi)\tvoltage
\t3\tv(xcore.xb.out)\tvoltage
Values:
 0\t2.500000000000000e+00
\t2.300000000000000e+00
\t8.000000000000000e-01
\t1.100000000000000e+00

"""

NETLIST = """* two levels
.subckt stage IN OUT VCC VSS
XQ1 COL IN EMI VSS npn13G2 Nx=2
XR1 VCC COL VSS rppd w=1e-6 l=2e-6
+ m=1 b=0
XQ2 VCC COL OUT VSS npn13G2 Nx=1
.ends
.subckt core IN VCC VSS
Xa IN MID VCC VSS stage
Xb MID OUT VCC VSS stage $ second stage
.ends
Xcore in vcc 0 core
Xneigh in vcc 0 stage
"""


def write(tmp_path, text, name="run.raw"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_transient_vectors_read_back(tmp_path):
    plot = waves.read_raw(write(tmp_path, TRAN), required=["v(xcore.sp)"])
    assert list(plot.time) == [0.0, 1e-12, 3e-12]
    assert list(plot["xcore.sp"]) == [1.0, 1.5, 2.0]
    assert list(plot["I(Vslice_vcc)"]) == [-2e-3, -2.5e-3, -3e-3]


def test_operating_point_values(tmp_path):
    plot = waves.read_raw(write(tmp_path, OP))
    assert plot.value("v(xcore.xa.col)") == pytest.approx(2.3)
    with pytest.raises(waves.WaveError):
        plot.time


def test_missing_file_and_vector_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        waves.read_raw(tmp_path / "absent.raw")
    with pytest.raises(waves.WaveError, match="not in plot"):
        waves.read_raw(write(tmp_path, TRAN), required=["v(xcore.sn)"])


def test_truncated_file_fails(tmp_path):
    cut = TRAN[:TRAN.index(" 2\t3.0")]
    with pytest.raises(waves.WaveError, match="truncated"):
        waves.read_raw(write(tmp_path, cut))


def test_garbled_files_fail(tmp_path):
    cases = [
        TRAN.replace("1.500000000000000e+00", "1.5x0"),
        TRAN.replace("No. Points: 3", "No. Points: three"),
        TRAN.replace("\t2\ti(vslice_vcc)\tcurrent\n", ""),
        TRAN.replace(" 1\t1.000000000000000e-12", " 1\t5.000000000000000e-12"),
        TRAN.replace("Values:", "Numbers:"),
        "",
        "not a raw file\n",
    ]
    for number, text in enumerate(cases):
        with pytest.raises(waves.WaveError):
            waves.read_raw(write(tmp_path, text, f"bad{number}.raw"))


def test_two_plots_need_a_name(tmp_path):
    path = write(tmp_path, OP + TRAN)
    with pytest.raises(waves.WaveError):
        waves.read_raw(path)
    assert waves.read_raw(path, plot="Transient").time[-1] == pytest.approx(3e-12)


def test_devices_are_found_with_ngspice_names():
    devices = waves.find_devices(NETLIST, "npn13G2", "xcore")
    assert devices == [
        ("xcore.xa.xq1", ["xcore.xa.col", "in", "xcore.xa.emi", "0"]),
        ("xcore.xa.xq2", ["vcc", "xcore.xa.col", "xcore.mid", "0"]),
        ("xcore.xb.xq1", ["xcore.xb.col", "xcore.mid", "xcore.xb.emi", "0"]),
        ("xcore.xb.xq2", ["vcc", "xcore.xb.col", "xcore.out", "0"]),
    ]


def test_vce_max_picks_the_largest_in_either_order(tmp_path):
    text = """Plotname: Operating Point
Flags: real
No. Variables: 8
No. Points: 1
Variables:
\t0\tv(vcc)\tvoltage
\t1\tv(in)\tvoltage
\t2\tv(xcore.xa.col)\tvoltage
\t3\tv(xcore.xa.emi)\tvoltage
\t4\tv(xcore.mid)\tvoltage
\t5\tv(xcore.xb.col)\tvoltage
\t6\tv(xcore.xb.emi)\tvoltage
\t7\tv(xcore.out)\tvoltage
Values:
 0\t2.5
\t1.0
\t{a_col}
\t0.2
\t1.6
\t{b_col}
\t0.8
\t1.7
"""
    # xa.xq1 and xb.xq1 take turns at 1.3 V; the followers sit at 0.9 and 0.8 V
    for a_col, b_col, name in ((1.5, 1.9, "xcore.xa.xq1"), (1.1, 2.1, "xcore.xb.xq1")):
        plot = waves.read_raw(write(tmp_path, text.format(a_col=a_col, b_col=b_col)))
        vce, device, count = waves.vce_max(NETLIST, plot, "xcore")
        assert count == 4
        assert vce == pytest.approx(1.3)
        assert device == name


def test_netlist_faults_fail():
    with pytest.raises(waves.WaveError):
        waves.find_devices(NETLIST, "npn13G2", "xabsent")
    with pytest.raises(waves.WaveError):
        waves.find_devices(NETLIST.replace(".ends\n.subckt core", ".subckt core"), "npn13G2", "xcore")
    with pytest.raises(waves.WaveError, match="ports"):
        waves.find_devices(NETLIST.replace("Xa IN MID VCC VSS stage", "Xa IN MID VSS stage"),
                           "npn13G2", "xcore")
    with pytest.raises(waves.WaveError, match="no npn13G2V"):
        waves.vce_max(NETLIST, None, "xcore", model="npn13G2V")


def test_average_power_of_a_steady_supply():
    time = np.linspace(0, 10e-9, 101)
    power = waves.average_power(time, np.full(101, 2.5), np.full(101, 0.04), 2e-9, 6e-9)
    assert power == pytest.approx(0.1)


def test_average_power_counts_only_the_window():
    # 10 mA until 5 ns, 30 mA after; windows on either side and across
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 0.01, 0.03)
    voltage = np.full_like(time, 1.2)
    assert waves.average_power(time, voltage, current, 1e-9, 4e-9) == pytest.approx(0.012, rel=1e-3)
    assert waves.average_power(time, voltage, current, 6e-9, 9e-9) == pytest.approx(0.036, rel=1e-3)
    assert waves.average_power(time, voltage, current, 3e-9, 7e-9) == pytest.approx(0.024, rel=1e-2)


def test_average_power_of_a_reactive_current_over_whole_periods():
    time = np.linspace(0, 10e-9, 4001)
    current = 0.05 + 0.01 * np.cos(2 * np.pi * 200e6 * time)
    power = waves.average_power(time, np.full_like(time, 2.5), current, 0.0, 10e-9)
    assert power == pytest.approx(0.125, rel=1e-4)


def test_average_power_rejects_bad_input():
    time = np.linspace(0, 1e-9, 11)
    ones = np.ones(11)
    with pytest.raises(waves.WaveError):
        waves.average_power(time, ones, ones, 0.5e-9, 2e-9)
    with pytest.raises(waves.WaveError):
        waves.average_power(time, ones, ones, 0.6e-9, 0.4e-9)
    with pytest.raises(waves.WaveError):
        waves.average_power(time, ones[:-1], ones, 0, 1e-9)
    garbled = ones.copy()
    garbled[4] = np.nan
    with pytest.raises(waves.WaveError):
        waves.average_power(time, ones, garbled, 0, 1e-9)
    with pytest.raises(waves.WaveError):
        waves.average_power([], [], [], 0, 1e-9)


def binary_raw(names, rows, plotname="Transient Analysis"):
    header = [f"Plotname: {plotname}", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    values = np.asarray(rows, dtype="<f8")
    return ("\n".join(["Title: * lane"] + header) + "\nBinary:\n").encode() + values.tobytes()


def test_binary_vectors_read_back(tmp_path):
    path = tmp_path / "stress.raw"
    path.write_bytes(binary_raw(["time", "v(xcore.sp)"], [[0, 1.0], [1e-12, 1.5], [3e-12, 2.0]]))
    plot = waves.read_raw(path, plot="Transient")
    assert list(plot.time) == [0.0, 1e-12, 3e-12]
    assert list(plot["xcore.sp"]) == [1.0, 1.5, 2.0]


def test_binary_faults_fail(tmp_path):
    good = binary_raw(["time", "v(a)"], [[0, 1.0], [1e-12, 1.5]])
    cases = [
        good[:-4],
        good.replace(b"No. Points: 2", b"No. Points: two"),
        good.replace(b"\t1\tv(a)\tvoltage\n", b""),
        binary_raw(["time", "v(a)"], [[0, 1.0], [0, 1.5]]),
        binary_raw(["time", "v(a)"], [[0, 1.0], [1e-12, np.nan]]),
    ]
    for number, data in enumerate(cases):
        path = tmp_path / f"bad{number}.raw"
        path.write_bytes(data)
        with pytest.raises(waves.WaveError):
            waves.read_raw(path)


STRESS_NAMES = ["time", "v(in)", "v(vcc)", "v(xcore.xa.col)", "v(xcore.xa.emi)", "v(xcore.mid)",
                "v(xcore.xb.col)", "v(xcore.xb.emi)", "v(xcore.out)"]


def stress_rows(a_peak, b_peak):
    """Three points; xa.xq1 peaks at the second, xb.xq1 at the third. The
    followers (xq2) stay near 0.9 V."""
    return [
        [0.0, 1.0, 2.5, 1.2, 0.2, 1.6, 1.7, 0.8, 1.7],
        [1e-12, 1.0, 2.5, 0.2 + a_peak, 0.2, 1.6, 1.7, 0.8, 1.7],
        [3e-12, 1.0, 2.5, 1.2, 0.2, 1.6, 0.8 + b_peak, 0.8, 1.7],
    ]


def test_vce_over_a_transient_picks_the_worst_in_either_order(tmp_path):
    path = tmp_path / "stress.raw"
    for a_peak, b_peak, name, time in ((1.45, 1.3, "xcore.xa.xq1", 1e-12),
                                       (1.3, 1.45, "xcore.xb.xq1", 3e-12)):
        path.write_bytes(binary_raw(STRESS_NAMES, stress_rows(a_peak, b_peak)))
        plot = waves.read_raw(path, plot="Transient")
        vce, device, at, count = waves.vce_max_transient(NETLIST, plot, "xcore")
        assert count == 4
        assert vce == pytest.approx(1.45)
        assert device == name
        assert at == pytest.approx(time)


def test_vce_over_a_transient_is_collector_minus_emitter(tmp_path):
    # A swapped collector and emitter would give about -0.4 V here, never 1.0 V
    rows = stress_rows(1.0, 0.5)
    path = tmp_path / "stress.raw"
    path.write_bytes(binary_raw(STRESS_NAMES, rows))
    vce, device, at, _count = waves.vce_max_transient(NETLIST, waves.read_raw(path), "xcore")
    assert (vce, device) == (pytest.approx(1.0), "xcore.xa.xq1")


def test_vce_over_a_transient_needs_every_node(tmp_path):
    names = [name for name in STRESS_NAMES if name != "v(xcore.xb.emi)"]
    rows = [row[:6] + row[7:] for row in stress_rows(1.0, 1.0)]
    path = tmp_path / "stress.raw"
    path.write_bytes(binary_raw(names, rows))
    with pytest.raises(waves.WaveError, match="not in plot"):
        waves.vce_max_transient(NETLIST, waves.read_raw(path), "xcore")
    with pytest.raises(FileNotFoundError):
        waves.read_raw(tmp_path / "absent.raw")


def test_device_nodes_list_collectors_bases_and_emitters_once():
    assert waves.device_nodes(NETLIST, "xcore") == [
        "xcore.xa.col", "in", "xcore.xa.emi", "vcc", "xcore.mid", "xcore.xb.col", "xcore.xb.emi",
        "xcore.out"]


def base_rows(a_collector, b_collector):
    """Three points with the bases of xa.xq1 (IN) at 1.0 V and of xb.xq1 (MID)
    at 1.6 V; each collector takes its given values. The followers' bases sit
    below VCC, so they stay reversed."""
    rows = stress_rows(1.0, 1.0)
    for row, a_value, b_value in zip(rows, a_collector, b_collector):
        row[3], row[6] = a_value, b_value
    return rows


def test_vbc_over_a_transient_is_a_known_forward_bias(tmp_path):
    # xa.xq1's collector dips to 0.62 V under its 1.0 V base at the second point
    path = tmp_path / "stress.raw"
    path.write_bytes(binary_raw(STRESS_NAMES, base_rows([1.2, 0.62, 1.2], [1.9, 1.9, 1.9])))
    vbc, device, at, count = waves.vbc_max_transient(NETLIST, waves.read_raw(path), "xcore")
    assert count == 4
    assert vbc == pytest.approx(0.38)
    assert device == "xcore.xa.xq1"
    assert at == pytest.approx(1e-12)


def test_vbc_over_a_transient_is_base_minus_collector(tmp_path):
    # Every junction is reversed: the least reverse bias, 0.2 V at xa.xq1, is
    # the answer, while collector minus base would read 1.5 V at the followers
    path = tmp_path / "stress.raw"
    path.write_bytes(binary_raw(STRESS_NAMES, base_rows([1.2, 1.2, 1.2], [1.9, 1.9, 1.9])))
    vbc, device, _at, _count = waves.vbc_max_transient(NETLIST, waves.read_raw(path), "xcore")
    assert vbc == pytest.approx(-0.2)
    assert device == "xcore.xa.xq1"


def test_vbc_over_a_transient_picks_the_worst_in_either_order(tmp_path):
    path = tmp_path / "stress.raw"
    for a_collector, b_collector, name, time in (
            ([1.2, 0.65, 1.2], [1.9, 1.9, 1.35], "xcore.xa.xq1", 1e-12),
            ([1.2, 0.75, 1.2], [1.9, 1.9, 1.25], "xcore.xb.xq1", 3e-12)):
        path.write_bytes(binary_raw(STRESS_NAMES, base_rows(a_collector, b_collector)))
        vbc, device, at, _count = waves.vbc_max_transient(NETLIST, waves.read_raw(path), "xcore")
        assert vbc == pytest.approx(0.35)
        assert device == name
        assert at == pytest.approx(time)


def test_vbc_over_a_transient_needs_every_base(tmp_path):
    names = [name for name in STRESS_NAMES if name != "v(in)"]
    rows = [row[:1] + row[2:] for row in base_rows([1.2, 0.62, 1.2], [1.9, 1.9, 1.9])]
    path = tmp_path / "stress.raw"
    path.write_bytes(binary_raw(names, rows))
    with pytest.raises(waves.WaveError, match="not in plot"):
        waves.vbc_max_transient(NETLIST, waves.read_raw(path), "xcore")
    with pytest.raises(waves.WaveError, match="no npn13G2V"):
        waves.vbc_max_transient(NETLIST, waves.read_raw(path), "xcore", model="npn13G2V")

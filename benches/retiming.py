#!/usr/bin/env python3
"""Retiming bench of the sokami slice: setup and hold of every demultiplexer
stage at the normal edge code and at both ends of the eye scan."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from sokami import bits as bitcheck  # noqa: E402
from sokami import retiming, waves  # noqa: E402
from sokami.pi_code import pi_lines  # noqa: E402

UI = lane.UI

# Codes of the lane's last training at each corner (CTLE1, CTLE2, PID)
CODES = {
    "typical": (4, 4, 5),
    "slow": (4, 4, 10),
    "fast": (4, 4, 61),
    "cold": (4, 4, 8),
}

# Eye scan of the sequencer, in PI codes about the normal edge code
SCAN = 12
EDGE_OFFSET = 16

# Edge code schedule: the low scan end from the start, then the high end,
# then the normal code, so that the words of both ends leave the deserialiser
# side within the run. A reading starts 2 ns after its code is set, which
# covers rx_lvlshift's 0.9 ns at slow and the 1.2 ns creep after a sign step.
START = 3e-9
SETTLE = 2e-9
WINDOW = 2e-9
LINE_EDGE = 50e-12

# Words that the edge code of a scan end made: from its setting to a word at
# the deserialiser's side of the converters takes 0.6 ns at least (fast), and
# 3 ns covers the level shifters, the creep after a sign step, the pipeline and
# one word at slow
WORD_EARLIEST = 0.6e-9
WORD_SETTLED = 3e-9


def schedule():
    """(offset, reading start, reading stop) of each edge code."""
    positions = []
    begin = START
    for number, offset in enumerate((-SCAN, SCAN, 0)):
        if number:
            begin += SETTLE
        positions.append((offset, begin, begin + WINDOW))
        begin += WINDOW
    return positions


def stepped_edge_codes(normal):
    """PWL sources for the edge interpolator's lines over the schedule."""
    positions = schedule()
    codes = [(normal + offset) % 64 for offset, _start, _stop in positions]
    changes = [stop for _offset, _start, stop in positions[:-1]]
    levels = [pi_lines(code) for code in codes]
    lines = [f"* Edge interpolator lines: codes {', '.join(str(code) for code in codes)}"]
    for line in range(len(levels[0])):
        points = [f"0 {{{levels[0][line]}*vdd}}"]
        for change, before, after in zip(changes, levels, levels[1:]):
            points.append(f"{change:.6g} {{{before[line]}*vdd}}")
            points.append(f"{change + LINE_EDGE:.6g} {{{after[line]}*vdd}}")
        lines.append(f"Vcode_pie{line} PIE{line} 0 pwl({' '.join(points)})")
    return codes, lines


def write_deck(settings):
    folder = Path(settings["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    lane.spiceinit(folder)
    cells_text = Path(settings["SIGNOFF_NETLIST"]).read_text()
    (folder / "cells.spice").write_text(cells_text)
    core = lane.composition("rx_core.spice", folder, set())
    texts = [cells_text] + [path.read_text() for path in sorted(folder.glob("rx_*.spice"))]
    core_ports = lane.ports("\n".join(texts), "rx_core")

    channel = ROOT / "build" / "channel" / "channel.spice"
    env = [ROOT / "benches" / "env" / "supply.spice", ROOT / "benches" / "env" / "neighbour.spice"]
    for path in [channel] + env:
        if not path.is_file():
            raise lane.BenchError(f"missing {path}")

    corner = settings["SIGNOFF_CORNER"]
    if corner not in CODES:
        raise lane.BenchError(f"no codes for corner {corner}")
    ctle1, ctle2, pid = CODES[corner]
    normal = (pid + EDGE_OFFSET) % 64
    codes = {"CTLE1": ctle1, "CTLE2": ctle2, "FTRIM": 0, "DACD0": 0, "DACD180": 0, "DACE90": 0,
             "DACE270": 0, "PID": pid, "PIE": normal}

    positions = schedule()
    stop = positions[-1][2]
    bit_count = int(np.ceil(stop / UI)) + 1
    instance = "Xcore"
    sent, body = lane.bench_lines("lane", core_ports, "rx_core", instance, bit_count, codes)
    edge_codes, stepped = stepped_edge_codes(normal)
    body = [line for line in body if not line.lower().startswith("vcode_pie")]
    body += [""] + stepped

    lines = [f"* sokami retiming, {corner} corner, transistors",
             f".include {settings['SIGNOFF_HEADER']}",
             f".include {folder / 'cells.spice'}",
             f".include {channel}"] + [f".include {path}" for path in env]
    lines += [f".include {core}", "", lane.LOADS] + body + [""]
    lines += lane.load_lines("lane", core_ports)

    text = "\n".join(texts + lines)
    cells = retiming.stage_cells(text, instance)
    prefix = instance.lower()
    saved = [f"v({node})" for node in retiming.stage_nodes(cells)]
    saved += [f"v({prefix}.{node})" for node in ("dckp", "dckn", "eckp", "eckn", "c4ip", "c4in",
                                                  "c4qp", "c4qn", "c2p", "c2n")]
    saved += ["v(ck2g)"] + [f"v({kind}{number})" for kind in "de" for number in range(8)]
    control = [".control", "set filetype=binary"]
    for start in range(0, len(saved), 40):
        control.append("save " + " ".join(saved[start:start + 40]))
    control += [f"tran {lane.STEP:.3g} {stop:.6g} 0 {lane.MAX_STEP:.3g}", "write tran.raw",
                "rusage all", ".endc", ".end"]

    nodesets = lane.sampler_nodesets(text, instance)
    (folder / "retiming.sp").write_text("\n".join(lines + lane.KLU + control) + "\n")
    (folder / "retiming_nodeset.sp").write_text("\n".join(lines + nodesets + lane.KLU + control) + "\n")
    (folder / "retiming_sparse.sp").write_text("\n".join(lines + control) + "\n")
    return folder, text, instance, stop, edge_codes, sent


def simulate(folder):
    lane.simulate(folder, "retiming", nodeset=True)


def clock_spread(plot, prefix, start, stop):
    """Peak-to-peak drift of ECK against DCK within a window, from their rising crossings."""
    dck = retiming.zero_crossings(plot.time, plot[f"{prefix}.dckp"]
                                  - plot[f"{prefix}.dckn"])
    eck = retiming.zero_crossings(plot.time, plot[f"{prefix}.eckp"]
                                  - plot[f"{prefix}.eckn"])
    dck = dck[(dck >= start) & (dck <= stop)]
    eck = eck[(eck >= start) & (eck <= stop)]
    if len(dck) < 4 or len(eck) < 4:
        raise lane.BenchError("too few clock crossings in a reading window")
    count = min(len(dck), len(eck))
    delay = (eck[:count] - dck[:count]) % (UI / 1)
    return float(np.ptp(delay)), float(np.mean(delay))


def check_order(plot, settings, sent, positions, stop):
    vdd = settings["VDD"]
    edges = bitcheck.crossings(plot.time, plot["ck2g"], vdd / 2, rising=False)
    setup, hold = bitcheck.capture_window(settings["SIGNOFF_CORNER"])
    edges = edges[(edges >= START) & (edges <= stop - hold - 5e-12)]
    if len(edges) < 4:
        raise lane.BenchError(f"CK2G has {len(edges)} falling edges after start-up")
    data = np.array([bitcheck.capture(plot.time, plot[f"d{number}"], edges, vdd, setup, hold)
                     for number in range(8)]).T
    edge = np.array([bitcheck.capture(plot.time, plot[f"e{number}"], edges, vdd, setup, hold)
                     for number in range(8)]).T

    result = bitcheck.compare_lane(sent, list(data.T), lane.ORDER, max_shift=126)
    print(f"note: {len(edges)} words from {edges[0] * 1e9:.3f} ns, rotation {result.shift} UI")
    print(f"bit_errors = {result.errors}")
    print(f"bits_compared = {result.compared}")

    total_errors = total_compared = 0
    for number, (offset, _start, stop_reading) in enumerate(positions):
        if offset == 0:
            continue
        earliest = positions[number - 1][2] + WORD_SETTLED if number else START
        chosen = (edges >= earliest) & (edges <= stop_reading + WORD_EARLIEST)
        end = "low" if offset < 0 else "high"
        errors, compared = retiming.edge_pairing_errors(data[chosen], edge[chosen], end)
        print(f"note: edge bits at the {end} scan end: {errors} of {compared} differ from the data bits"
              f" that they must equal, {np.count_nonzero(chosen)} words")
        total_errors += errors
        total_compared += compared
    print(f"edge_pairing_errors = {total_errors}")
    print(f"edge_pairing_compared = {total_compared}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        settings = lane.environment()
        folder, text, instance, stop, edge_codes, sent = write_deck(settings)
        simulate(folder)
        plot = waves.read_raw(folder / "tran.raw", plot="Transient")
        lane.check_finished(plot, stop)
        cells = retiming.stage_cells(text, instance)
        prefix = instance.lower()

        # The edge clock must have settled in each reading window
        positions = schedule()
        for (offset, start, stop_reading), code in zip(positions, edge_codes):
            spread, delay = clock_spread(plot, prefix, start, stop_reading)
            print(f"note: edge code {code} ({offset:+d}): ECK {delay * 1e12:.1f} ps after DCK,"
                  f" {spread * 1e12:.2f} ps pp over {start * 1e9:.1f} to {stop_reading * 1e9:.1f} ns")
            if spread > 2e-12:
                raise lane.BenchError(f"ECK moves by {spread * 1e12:.2f} ps within the reading window"
                                      f" of edge code {code}")

        # Data stages over every window, edge stages at each scan position
        windows = [(start, stop_reading) for _offset, start, stop_reading in positions]
        readings = retiming.stage_readings(plot, cells, windows)
        retiming.print_stages(readings)
        names = {-SCAN: " low", 0: " normal", SCAN: " high"}
        edge_cells = [cell for cell in cells if cell[0].startswith("E") and cell[1] == "first"]
        for offset, start, stop_reading in positions:
            retiming.print_stages(retiming.stage_readings(plot, edge_cells, [(start, stop_reading)]), names[offset])

        # Bit order: the data outputs against the PRBS, the edge outputs
        # against the data outputs at both scan ends
        check_order(plot, settings, sent, positions, stop)
    except (lane.BenchError, retiming.RetimingError, waves.WaveError, ValueError, OSError) as error:
        print(f"retiming.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Largest V_CE and forward V_BC of every npn13G2 of a deck over the whole of its transients."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from sokami import waves

ROOT = Path(__file__).resolve().parents[1]


def read_binary_raw(path):
    """The one real plot of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such raw file")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise waves.WaveError(f"{path}: no 'Binary:' section")
    lines = content[:marker].decode(errors="replace").splitlines()

    # Header
    header = {}
    position = 0
    while position < len(lines) and not lines[position].startswith("Variables:"):
        key, colon, text = lines[position].partition(":")
        if not colon:
            raise waves.WaveError(f"{path}:{position + 1}: unreadable header line")
        header[key.strip().lower()] = text.strip()
        position += 1
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise waves.WaveError(f"{path}: header lacks the variable or point count") from None
    if header.get("flags", "").split() != ["real"]:
        raise waves.WaveError(f"{path}: flags '{header.get('flags')}', only real plots are read")

    # Variables
    names = []
    for line in lines[position + 1:]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise waves.WaveError(f"{path}: unreadable variable line '{line.strip()}'")
        names.append(fields[1])
    if len(names) != count or count < 2:
        raise waves.WaveError(f"{path}: {len(names)} variables listed for {count}")

    # Values, one point a row
    data = content[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise waves.WaveError(f"{path}: {len(data)} bytes of values for {count} x {points}")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise waves.WaveError(f"{path}: values that are not finite")
    if points < 2 or np.any(np.diff(values[:, 0]) <= 0):
        raise waves.WaveError(f"{path}: time does not increase")
    vectors = {waves._key(name): values[:, index] for index, name in enumerate(names)}
    return waves.Plot(header.get("plotname", ""), waves._key(names[0]), vectors)


def deck_text(path, seen=None):
    """A deck with its .include files written in, each looked up beside the
    deck and then in the project."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such deck")
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise waves.WaveError(f"{path} includes itself")
    seen = seen | {path.resolve()}
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, flags=re.I)
        if not match:
            lines.append(line)
            continue
        name = Path(match.group(1).strip("'\""))
        found = [place for place in (name, path.parent / name, ROOT / name) if place.is_file()]
        if not found:
            raise FileNotFoundError(f"{path}: included file {name} is not found")
        lines.extend(["* " + line.strip()] + deck_text(found[0], seen).splitlines()[1:])
    return "\n".join(lines) + "\n"


def _node(plot, node):
    if node in ("0", "gnd"):
        return np.zeros_like(plot.time)
    return plot[node]


def junction_max(text, plots, positive, negative, model="npn13g2"):
    """Largest voltage from terminal `positive` to terminal `negative` (0 is
    the collector, 1 the base, 2 the emitter) over every plot of every instance
    of `model` in the deck, as (voltage, device, time, device count)."""
    _subcircuits, top = waves.parse_subcircuits(text)
    devices = []
    for name, _nodes, _cell in top:
        devices.extend(waves.find_devices(text, model, name))
    if not devices:
        raise waves.WaveError(f"no {model} in the deck")
    if not plots:
        raise waves.WaveError("no transient to scan")

    worst = None
    for plot in plots:
        time = plot.time
        for name, nodes in devices:
            voltage = _node(plot, nodes[positive]) - _node(plot, nodes[negative])
            index = int(np.argmax(voltage))
            if worst is None or voltage[index] > worst[0]:
                worst = (float(voltage[index]), name, float(time[index]))
    return worst + (len(devices),)


def vce_max(text, plots, model="npn13g2"):
    """Largest V_CE, as (V_CE, device, time, device count)."""
    return junction_max(text, plots, 0, 2, model)


def vbc_max(text, plots, model="npn13g2"):
    """Largest forward V_BC, as (V_BC, device, time, device count)."""
    return junction_max(text, plots, 1, 0, model)


def main(argv):
    if not argv:
        print("usage: python3 -m sokami.vce_scan RAW [RAW ...], in $SIGNOFF_DIR or --folder DIR",
              file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if argv[0] == "--folder" and len(argv) > 1:
        folder, argv = argv[1], argv[2:]
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    try:
        text = deck_text(folder / "run.sp")
        plots = [read_binary_raw(folder / name) for name in argv]
        vce, device, time, count = vce_max(text, plots)
        vbc, vbc_device, vbc_time, _count = vbc_max(text, plots)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"note: largest V_CE {vce:.3f} V at {device}, {time * 1e9:.3f} ns, of {count} npn13G2")
    print(f"note: largest forward V_BC {vbc:.3f} V at {vbc_device}, {vbc_time * 1e9:.3f} ns")
    print(f"vce_max_v = {vce:.4f}")
    print(f"vbc_max_v = {vbc:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Reading ngspice results: ASCII raw files and the device nodes of a netlist."""

import re
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


class Plot:
    def __init__(self, name, scale, vectors):
        self.name = name
        self.scale = scale
        self.vectors = vectors

    @property
    def time(self):
        if self.scale is None:
            raise WaveError(f"plot '{self.name}' has no time scale")
        return self.vectors[self.scale]

    def names(self):
        return list(self.vectors)

    def __contains__(self, name):
        return _key(name) in self.vectors

    def __getitem__(self, name):
        key = _key(name)
        if key not in self.vectors:
            raise WaveError(f"vector '{name}' is not in plot '{self.name}'")
        return self.vectors[key]

    def value(self, name):
        """One value of an operating point."""
        data = self[name]
        if len(data) != 1:
            raise WaveError(f"vector '{name}' has {len(data)} points, not one")
        return float(data[0])


def _key(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    return match.group(1) if match else name


def read_raw(path, plot=None, required=()):
    """The one plot of an ASCII raw file, or the one whose name starts with `plot`."""
    plots = read_plots(path)
    if plot is not None:
        plots = [p for p in plots if p.name.lower().startswith(plot.lower())]
    if len(plots) != 1:
        raise WaveError(f"{path}: {len(plots)} plots match '{plot}', expected one")
    chosen = plots[0]
    for name in required:
        chosen[name]
    return chosen


def read_plots(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such raw file")
    data = path.read_bytes()
    if b"\nBinary:\n" in data:
        return _read_binary_plots(path, data)
    lines = data.decode(errors="replace").splitlines()
    plots = []
    position = 0
    while position < len(lines):
        if not lines[position].strip():
            position += 1
            continue
        plot, position = _read_plot(path, lines, position)
        plots.append(plot)
    if not plots:
        raise WaveError(f"{path}: empty raw file")
    return plots


def _read_header(path, lines, position):
    """Header and variable list of one plot, up to its data marker."""
    header = {}
    variables = []

    # Header lines up to the variable list
    while True:
        if position >= len(lines):
            raise WaveError(f"{path}: header ends before its values")
        line = lines[position]
        position += 1
        if line.startswith("Variables:"):
            break
        if ":" not in line:
            raise WaveError(f"{path}:{position}: unreadable header line '{line}'")
        key, _, text = line.partition(":")
        header[key.strip().lower()] = text.strip()

    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: header lacks the variable or point count") from None
    if count < 1 or points < 0:
        raise WaveError(f"{path}: {count} variables and {points} points")
    if "complex" in header.get("flags", "real"):
        raise WaveError(f"{path}: complex plots are not read here")

    # Variable list
    for index in range(count):
        if position >= len(lines):
            raise WaveError(f"{path}: variable list is cut short")
        fields = lines[position].split()
        position += 1
        if len(fields) < 3 or fields[0] != str(index):
            raise WaveError(f"{path}:{position}: unreadable variable line")
        variables.append((fields[1].lower(), fields[2].lower()))
    return header, variables, points, position


def _plot(path, header, variables, data):
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not finite")
    vectors = {}
    scale = None
    for index, (name, kind) in enumerate(variables):
        key = _key(name)
        vectors[key] = data[:, index]
        if index == 0 and kind == "time":
            scale = key
    if scale is not None and len(data) > 1 and np.any(np.diff(data[:, 0]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return Plot(header.get("plotname", ""), scale, vectors)


def _read_binary_plots(path, data):
    """Plots of a raw file written with filetype=binary: an ASCII header, then
    every point's values as little-endian doubles."""
    plots = []
    offset = 0
    while offset < len(data):
        if not data[offset:].strip():
            break
        marker = data.find(b"\nBinary:\n", offset)
        if marker < 0:
            raise WaveError(f"{path}: plot without 'Binary:' at byte {offset}")
        lines = data[offset:marker].decode(errors="replace").splitlines()
        header, variables, points, position = _read_header(path, lines, 0)
        if position != len(lines):
            raise WaveError(f"{path}: unexpected lines after the variable list")
        start = marker + len(b"\nBinary:\n")
        size = points * len(variables) * 8
        if start + size > len(data):
            raise WaveError(f"{path}: truncated, {len(data) - start} of {size} bytes of values")
        values = np.frombuffer(data, dtype="<f8", count=points * len(variables), offset=start)
        plots.append(_plot(path, header, variables, values.reshape(points, len(variables))))
        offset = start + size
    if not plots:
        raise WaveError(f"{path}: empty raw file")
    return plots


def _read_plot(path, lines, position):
    header, variables, points, position = _read_header(path, lines, position)
    count = len(variables)
    if position >= len(lines) or not lines[position].startswith("Values:"):
        raise WaveError(f"{path}: 'Values:' missing after the variable list")
    position += 1

    # Values, one point a block
    data = np.empty((points, count))
    for point in range(points):
        for index in range(count):
            while position < len(lines) and not lines[position].strip():
                position += 1
            if position >= len(lines):
                raise WaveError(f"{path}: truncated at point {point} of {points}")
            fields = lines[position].split()
            position += 1
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise WaveError(f"{path}:{position}: expected point {point}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise WaveError(f"{path}:{position}: garbled value line")
                text = fields[0]
            try:
                data[point, index] = float(text)
            except ValueError:
                raise WaveError(f"{path}:{position}: '{text}' is not a number") from None
    return _plot(path, header, variables, data), position


# Netlist walk

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for mark in (" $ ", " ;", "\t$ "):
            if mark in line:
                line = line.split(mark, 1)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise WaveError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def _instance(fields):
    """Nodes and subcircuit name of an X line, parameters dropped."""
    plain = [field for field in fields[1:] if "=" not in field]
    if len(plain) < 2:
        raise WaveError(f"instance '{fields[0]}' has no nodes")
    return plain[:-1], plain[-1]


def parse_subcircuits(text):
    """Subcircuit definitions and the top-level X instances of a netlist."""
    subcircuits = {}
    top = []
    current = None
    for line in _logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise WaveError(f"subcircuit '{fields[1]}' opens inside '{current[0]}'")
            ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
            current = (fields[1], ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise WaveError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif fields[0].startswith("x"):
            nodes, cell = _instance(fields)
            (current[2] if current is not None else top).append((fields[0], nodes, cell))
    if current is not None:
        raise WaveError(f"subcircuit '{current[0]}' is never closed")
    return subcircuits, top


def find_devices(text, model, under):
    """Every instance of subcircuit `model` below top instance `under`, as
    (hierarchical name, [hierarchical node names]) in ngspice's own naming."""
    subcircuits, top = parse_subcircuits(text)
    model = model.lower()
    roots = [entry for entry in top if entry[0] == under.lower()]
    if len(roots) != 1:
        raise WaveError(f"top instance '{under}' not found once in the netlist")
    found = []

    def walk(name, nodes, cell, path):
        if cell == model:
            found.append((name, nodes))
            return
        if cell not in subcircuits:
            return
        ports, body = subcircuits[cell]
        if len(ports) != len(nodes):
            raise WaveError(f"'{name}' gives {len(nodes)} nodes to '{cell}' of {len(ports)} ports")
        mapping = dict(zip(ports, nodes))
        for child, child_nodes, child_cell in body:
            inner = [mapping.get(node, node if node == "0" else f"{path}.{node}")
                     for node in child_nodes]
            walk(f"{path}.{child}", inner, child_cell, f"{path}.{child}")

    name, nodes, cell = roots[0]
    walk(name, nodes, cell, name)
    return found


def node_voltage(plot, node):
    if node in ("0", "gnd"):
        return 0.0
    return plot.value(node)


def vce_max(text, plot, under, model="npn13g2"):
    """Largest collector-emitter voltage of the npn13G2 below `under` at an
    operating point, with the device that has it."""
    devices = find_devices(text, model, under)
    if not devices:
        raise WaveError(f"no {model} below '{under}'")
    worst = None
    for name, nodes in devices:
        vce = node_voltage(plot, nodes[0]) - node_voltage(plot, nodes[2])
        if worst is None or vce > worst[0]:
            worst = (vce, name)
    return worst[0], worst[1], len(devices)


def junction_max_transient(text, plot, under, positive, negative, model="npn13g2"):
    """Largest voltage from terminal `positive` to terminal `negative` (0 is
    the collector, 1 the base, 2 the emitter) of any `model` below `under`
    over a transient, as (voltage, device, time, device count)."""
    devices = find_devices(text, model, under)
    if not devices:
        raise WaveError(f"no {model} below '{under}'")
    time = plot.time
    worst = None
    for name, nodes in devices:
        high, low = (np.zeros_like(time) if node in ("0", "gnd") else plot[node]
                     for node in (nodes[positive], nodes[negative]))
        voltage = high - low
        index = int(np.argmax(voltage))
        if worst is None or voltage[index] > worst[0]:
            worst = (float(voltage[index]), name, float(time[index]))
    return worst[0], worst[1], worst[2], len(devices)


def vce_max_transient(text, plot, under, model="npn13g2"):
    """Largest collector-emitter voltage of any npn13G2 below `under` over a
    transient, as (V_CE, device, time, device count)."""
    return junction_max_transient(text, plot, under, 0, 2, model)


def vbc_max_transient(text, plot, under, model="npn13g2"):
    """Largest forward base-collector voltage of any npn13G2 below `under`
    over a transient, as (V_BC, device, time, device count)."""
    return junction_max_transient(text, plot, under, 1, 0, model)


def device_nodes(text, under, model="npn13g2"):
    """Collector, base and emitter nodes of every `model` below `under`, each
    once, ground left out."""
    nodes = []
    for _name, device in find_devices(text, model, under):
        for node in device[:3]:
            if node not in ("0", "gnd") and node not in nodes:
                nodes.append(node)
    return nodes


# Columns written by wrdata

def _column_name(text):
    text = text.strip().lower()
    if text.startswith("v(") and text.endswith(")"):
        text = text[2:-1]
    return text


def read_wrdata(path, required=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: the deck wrote no data")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data rows")

    names = [_column_name(field) for field in lines[0].split()]
    if not names or names[0] != "time":
        raise ValueError(f"{path}: the first line names no time column")
    missing = [name for name in required if name not in names]
    if missing:
        raise ValueError(f"{path}: columns {missing} are missing")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: a value is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


# Supply power

def average_power(time, voltage, current, start, stop):
    """Mean of voltage * current from start to stop, with the window's ends
    interpolated, in W for V and A."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or len(time) < 2 or voltage.shape != time.shape or current.shape != time.shape:
        raise WaveError("time, voltage and current must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise WaveError("voltage or current has values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s is not inside the waveform")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    power = np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2 / (stop - start))

"""SPICE sources for the benches: the data driver and the 8 GHz quadrature clocks."""

from pathlib import Path

from sokami.prbs import prbs7

UNIT_INTERVAL = 62.5e-12
CLOCK_FREQUENCY = 8e9
NEIGHBOUR_SEED = 0x35


def spice_number(value):
    """A number to twelve significant digits, so long PWL times keep their femtoseconds."""
    return f"{value:.12g}"


def _level(value):
    """A float as a number, a string as a brace expression for numparam."""
    if isinstance(value, str):
        text = value.strip()
        if not text:
            raise ValueError("an empty expression is not a level")
        return text if text.startswith("{") else "{" + text + "}"
    return spice_number(float(value))


def _check_bits(bits):
    bits = list(bits)
    if not bits:
        raise ValueError("the bit list is empty")
    for bit in bits:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise ValueError(f"bits must be 0 or 1, not {bit!r}")
    return [int(bit) for bit in bits]


def _wrap(head, points, tail=")"):
    """One PWL source over continuation lines of a few points each."""
    lines = [head]
    for start in range(0, len(points), 4):
        lines.append("+ " + " ".join(points[start:start + 4]))
    lines[-1] += tail
    return lines


def nrz_points(bits, amplitude, ui=UNIT_INTERVAL, delay=0.0, edge=15e-12, rest=False):
    """PWL (time, value) pairs of an NRZ stream of +-amplitude.

    Bit k is driven from delay + k*ui to delay + (k + 1)*ui. Each change of
    level is a linear ramp of `edge` (0 to 100 %) centred on its bit boundary,
    so the 50 % crossing falls exactly on the boundary. Before `delay` the
    line holds the first bit. With `rest` it rests at zero instead, and the
    first bit's ramp is centred on `delay`.
    """
    bits = _check_bits(bits)
    if not 0 < edge < ui:
        raise ValueError("the edge must be shorter than the unit interval")
    if delay < 0:
        raise ValueError("the start delay must not be negative")

    levels = [amplitude if bit else -amplitude for bit in bits]
    if not rest:
        points = [(0.0, levels[0])]
    elif delay > edge / 2:
        points = [(0.0, 0.0), (delay - edge / 2, 0.0), (delay + edge / 2, levels[0])]
    else:
        # A delay under half an edge cuts the first ramp short at t = 0
        points = [(0.0, levels[0] * (0.5 - delay / edge)), (delay + edge / 2, levels[0])]

    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = delay + k * ui
            points.append((boundary - edge / 2, levels[k - 1]))
            points.append((boundary + edge / 2, levels[k]))
    return points


def data_driver(bits, positive, negative, *, prefix="data", ui=UNIT_INTERVAL, delay=0.0,
                edge=15e-12, swing=1.6, common_mode=0.0, resistance=50.0):
    """SPICE lines of the bench's differential NRZ driver.

    Two ideal PWL sources, one a side, each behind `resistance` ohms to the
    nodes `positive` and `negative`. `swing` is the open-circuit differential
    peak-to-peak voltage (1.6 V gives 800 mVppd into 100 ohm), so each side
    moves +-swing/4 about `common_mode`, a number or a numparam expression
    such as "vcc-0.3". A 1 drives `positive` high. Edges are linear ramps of
    `edge` from 0 to 100 %, centred on the bit boundaries (see nrz_points).
    Element and internal node names start with `prefix`. Returns a list of
    lines, ground is node 0.

    The line rests at zero differential before `delay`, because an AC-coupled
    bench charges its coupling capacitors at the operating point: a line that
    held its first bit there would keep that level as an offset. Give a delay
    of at least half an edge so that the rest is exact.
    """
    points = nrz_points(bits, swing / 4, ui, delay, edge, rest=True)
    count = len(bits)
    common = f"{prefix}_cm"

    lines = [f"* {prefix} driver: {count} bits, UI {ui * 1e12:g} ps, "
             f"{edge * 1e12:g} ps linear edges (0 to 100 %), {swing:g} V pp differential open circuit"]
    lines.append(f"V{prefix}_cm {common} 0 dc {_level(common_mode)}")

    for side, node, sign in (("p", positive, 1.0), ("n", negative, -1.0)):
        pairs = [f"{spice_number(time)} {spice_number(sign * value + 0.0)}" for time, value in points]
        lines += _wrap(f"V{prefix}_{side} {prefix}_open_{side} {common} pwl(", pairs)
        lines.append(f"R{prefix}_{side} {prefix}_open_{side} {node} {spice_number(resistance)}")
    return lines


def neighbour_driver(count, positive="DRVP", negative="DRVN", *, seed=NEIGHBOUR_SEED,
                     prefix="neighbour", **options):
    """The neighbour lane's driver: `count` bits of PRBS7 from its own seed.

    The default seed (0x35) starts the neighbour 81 bits into the PRBS7 that
    0x7F starts, so the two lanes never carry the same bits at once.
    The other keyword arguments are those of data_driver.
    """
    return data_driver(prbs7(count, seed), positive, negative, prefix=prefix, **options)


def quadrature_clocks(*, ckip="CKIP", ckin="CKIN", ckqp="CKQP", ckqn="CKQN", prefix="clock",
                      frequency=CLOCK_FREQUENCY, delay=0.0, edge=20e-12, high="vcc", swing=0.4,
                      resistance=50.0, sine=False):
    """SPICE lines of the bench's 8 GHz quadrature clocks.

    Each of the four lines is an ideal pulse between high - swing and high
    (default {vcc-0.4} and {vcc}) behind `resistance` ohms, with linear edges
    of `edge` (0 to 100 %) and 50 % duty at the 50 % points. CKIP starts its
    first rising edge at `delay`, CKIN is its complement, and CKQP and CKQN
    lag CKIP and CKIN by a quarter period (31.25 ps at 8 GHz). `high` is a
    number or a numparam expression. Returns a list of lines.

    With `sine`, each line is a sine between the same levels whose 50 %
    crossings fall where the pulse's do. A pulse's corners are breakpoints,
    at which ngspice cuts its time step, four every 31 ps for the four lines;
    a sine sets none.
    """
    period = 1.0 / frequency
    if not 0 < edge < period / 2:
        raise ValueError("the clock edge must be shorter than half a period")
    if delay < 0:
        raise ValueError("the start delay must not be negative")
    if isinstance(high, str):
        top = _level(high)
        bottom = "{" + top.strip("{}") + f"-{spice_number(swing)}" + "}"
    else:
        top = _level(high)
        bottom = _level(float(high) - swing)
    width = period / 2 - edge

    if sine:
        lines = [f"* {prefix}: {frequency / 1e9:g} GHz quadrature sines, crossings as with "
                 f"{edge * 1e12:g} ps linear edges, Q lags I by {period / 4 * 1e12:g} ps"]
    else:
        lines = [f"* {prefix}: {frequency / 1e9:g} GHz quadrature, {edge * 1e12:g} ps linear edges "
                 f"(0 to 100 %), Q lags I by {period / 4 * 1e12:g} ps"]
    for name, node, start, inverted in (("ip", ckip, delay, False), ("in", ckin, delay, True),
                                        ("qp", ckqp, delay + period / 4, False),
                                        ("qn", ckqn, delay + period / 4, True)):
        if sine:
            # Rising through the middle level at start + edge/2, or falling there when inverted
            phase = -360.0 * frequency * (start + edge / 2) + (180.0 if inverted else 0.0)
            phase = (phase + 180.0) % 360.0 - 180.0
            middle = _middle(high, swing)
            source = f"sin({middle} {spice_number(swing / 2)} {spice_number(frequency)} 0 0 {spice_number(phase)})"
        else:
            first, second = (top, bottom) if inverted else (bottom, top)
            timing = " ".join(spice_number(value) for value in (start, edge, edge, width, period))
            source = f"pulse({first} {second} {timing})"
        lines.append(f"V{prefix}_{name} {prefix}_open_{name} 0 {source}")
        lines.append(f"R{prefix}_{name} {prefix}_open_{name} {node} {spice_number(resistance)}")
    return lines


def _middle(high, swing):
    """The level half a swing below `high`, as a number or a numparam expression."""
    if isinstance(high, str):
        return "{" + _level(high).strip("{}") + f"-{spice_number(swing / 2)}" + "}"
    return _level(float(high) - swing / 2)


def write_lines(path, lines):
    """Write SPICE lines to `path`, one a line, creating its folder."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path

"""RLGC model of the host trace and module connector, and its ngspice subcircuit."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

IMPEDANCE = 50.0


@dataclass(frozen=True)
class Parameters:
    """What the channel is fitted to. Resistance and delay are per side.

    Each side is a 50 ohm line and the sides are uncoupled. A short ladder of
    RLGC sections carries the loss and a lossless T line the rest of the
    delay, which is counted at the fit frequency.
    """

    loss_db: float = 14.0
    frequency: float = 8e9
    delay: float = 800e-12
    ladder_delay: float = 100e-12
    sections: int = 12
    pad_capacitance: float = 200e-15
    dc_resistance: float = 2.0
    conductor_share: float = 0.45
    skin_corners: tuple = tuple(np.geomspace(3e6, 1e11, 8))
    dielectric_corners: tuple = tuple(np.geomspace(3e7, 1e11, 7))


@dataclass
class Channel:
    """Element values of one side. Both sides are the same.

    Totals are those of the whole ladder: series R_dc and L with the skin
    branches (R_k parallel with L_k) in series, shunt C with the dielectric
    branches (R_k in series with C_k) in parallel.
    """

    parameters: Parameters
    attenuation: float
    skin_onset: float
    inductance: float
    capacitance: float
    skin_resistance: np.ndarray = field(repr=False)
    skin_inductance: np.ndarray = field(repr=False)
    dielectric_resistance: np.ndarray = field(repr=False)
    dielectric_capacitance: np.ndarray = field(repr=False)

    @property
    def line_delay(self):
        return self.parameters.delay - self.parameters.ladder_delay


def _nonnegative_fit(matrix, target):
    """Least squares with every coefficient at or above zero.

    Columns that come out negative are dropped one at a time, most negative
    first, and the rest refitted.
    """
    active = list(range(matrix.shape[1]))
    while active:
        solution, *_ = np.linalg.lstsq(matrix[:, active], target, rcond=None)
        if np.all(solution >= 0):
            result = np.zeros(matrix.shape[1])
            result[active] = solution
            return result
        del active[int(np.argmin(solution))]
    raise ValueError("no branch fits the target")


def _corner_response(frequencies, corners):
    ratio = (np.asarray(frequencies)[:, None] / np.asarray(corners)[None, :]) ** 2
    return ratio / (1 + ratio)


def _branches(parameters, attenuation):
    """Skin and dielectric branches for a line attenuation (Np at the fit frequency)."""
    z0 = IMPEDANCE
    grid = np.geomspace(1e6, 5e10, 300)

    # skin effect
    resistance_at_fit = 2 * z0 * parameters.conductor_share * attenuation
    if resistance_at_fit <= parameters.dc_resistance:
        raise ValueError("the conductor loss is below the DC resistance")
    onset = parameters.frequency / ((resistance_at_fit / parameters.dc_resistance) ** 2 - 1)
    excess = parameters.dc_resistance * (np.sqrt(1 + grid / onset) - 1)
    weight = 1 / excess
    skin = _nonnegative_fit(_corner_response(grid, parameters.skin_corners) * weight[:, None],
                            excess * weight)
    skin_inductance = skin / (2 * np.pi * np.asarray(parameters.skin_corners))

    # dielectric loss
    conductance_at_fit = 2 / z0 * (1 - parameters.conductor_share) * attenuation
    conductance = conductance_at_fit * grid / parameters.frequency
    weight = 1 / conductance
    admittance = _nonnegative_fit(
        _corner_response(grid, parameters.dielectric_corners) * weight[:, None],
        conductance * weight)
    used = admittance > 0
    corners = np.asarray(parameters.dielectric_corners)[used]
    dielectric_resistance = 1 / admittance[used]
    dielectric_capacitance = admittance[used] / (2 * np.pi * corners)

    used_skin = skin > 0
    return (onset, skin[used_skin], skin_inductance[used_skin],
            dielectric_resistance, dielectric_capacitance)


def _build(parameters, attenuation):
    onset, skin_r, skin_l, dielectric_r, dielectric_c = _branches(parameters, attenuation)
    channel = Channel(parameters=parameters, attenuation=attenuation, skin_onset=onset,
                      inductance=0.0, capacitance=0.0,
                      skin_resistance=skin_r, skin_inductance=skin_l,
                      dielectric_resistance=dielectric_r, dielectric_capacitance=dielectric_c)

    # The branches add internal inductance and dielectric capacitance, so the
    # plain L and C are what is left of 50 ohm and the ladder delay at the
    # fit frequency.
    omega = 2 * np.pi * parameters.frequency
    internal = series_impedance(channel, [parameters.frequency])[0].imag / omega
    dispersive = shunt_admittance(channel, [parameters.frequency])[0].imag / omega
    channel.inductance = IMPEDANCE * parameters.ladder_delay - internal
    channel.capacitance = parameters.ladder_delay / IMPEDANCE - dispersive
    if channel.inductance <= 0 or channel.capacitance <= 0:
        raise ValueError("the ladder delay is too short to hold this loss at 50 ohm")
    return channel


def design(parameters=None):
    """Fit the channel so that its loss at the fit frequency is `loss_db`.

    The line attenuation is found by bisection on the whole two-port, pads
    and T line included, keeping the conductor share fixed.
    """
    parameters = parameters or Parameters()
    if parameters.sections < 2 or not 0 < parameters.ladder_delay < parameters.delay:
        raise ValueError("the ladder needs two sections or more and a delay inside the total")
    # A line too lossy for the ladder's delay counts as too much loss
    low, high = 0.05, 5.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        try:
            channel = _build(parameters, middle)
            loss = insertion_loss_db(channel, [parameters.frequency])[0]
        except ValueError:
            loss = np.inf
        if loss > parameters.loss_db:
            high = middle
        else:
            low = middle

    channel = _build(parameters, 0.5 * (low + high))
    loss = insertion_loss_db(channel, [parameters.frequency])[0]
    if abs(loss - parameters.loss_db) > 0.01:
        raise ValueError(f"the fit reached {loss:.2f} dB, not {parameters.loss_db:g} dB")
    return channel


def series_impedance(channel, frequencies):
    """Series impedance of the whole ladder of one side."""
    omega = 2j * np.pi * np.asarray(frequencies, dtype=float)
    impedance = channel.parameters.dc_resistance + omega * channel.inductance
    for resistance, inductance in zip(channel.skin_resistance, channel.skin_inductance):
        impedance = impedance + resistance * omega * inductance / (resistance + omega * inductance)
    return impedance


def shunt_admittance(channel, frequencies):
    """Shunt admittance of the whole ladder of one side."""
    omega = 2j * np.pi * np.asarray(frequencies, dtype=float)
    admittance = omega * channel.capacitance
    for resistance, capacitance in zip(channel.dielectric_resistance,
                                       channel.dielectric_capacitance):
        admittance = admittance + omega * capacitance / (1 + omega * resistance * capacitance)
    return admittance


def _series(impedance):
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.stack([np.stack([one, impedance], -1), np.stack([zero, one], -1)], -2)


def _shunt(admittance):
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.stack([np.stack([one, zero], -1), np.stack([admittance, one], -1)], -2)


def abcd(channel, frequencies):
    """ABCD matrices of one side, shape (len(frequencies), 2, 2).

    The side is: pad capacitance, half a series section, then alternating
    shunt and series sections ending in half a series section, the T line,
    and the far pad capacitance.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    parameters = channel.parameters
    count = parameters.sections
    omega = 2j * np.pi * frequencies
    series = series_impedance(channel, frequencies) / count
    shunt = shunt_admittance(channel, frequencies) / count
    pad = _shunt(omega * parameters.pad_capacitance)

    matrix = pad @ _series(series / 2)
    for section in range(count):
        matrix = matrix @ _shunt(shunt)
        matrix = matrix @ _series(series if section < count - 1 else series / 2)

    phase = 2 * np.pi * frequencies * channel.line_delay
    cosine, sine = np.cos(phase) + 0j, np.sin(phase) + 0j
    line = np.stack([np.stack([cosine, 1j * IMPEDANCE * sine], -1),
                     np.stack([1j * sine / IMPEDANCE, cosine], -1)], -2)
    return matrix @ line @ pad


def s_parameters(channel, frequencies):
    """Differential S21 and S11 (100 ohm ports), equal to one side's with 50 ohm ports."""
    matrix = abcd(channel, frequencies)
    a, b, c, d = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    z0 = IMPEDANCE
    denominator = a + b / z0 + c * z0 + d
    return 2 / denominator, (a + b / z0 - c * z0 - d) / denominator


def insertion_loss_db(channel, frequencies):
    """Differential insertion loss in dB, positive."""
    s21, _ = s_parameters(channel, frequencies)
    return -20 * np.log10(np.abs(s21))


def _value(number):
    return f"{number:.6g}"


def _side_lines(channel, side, start, end):
    parameters = channel.parameters
    count = parameters.sections
    lines = [f"* side {side}: {start} to {end}",
             f"Cpad{side}a {start} 0 {_value(parameters.pad_capacitance)}"]

    def series(index, scale, node_in, node_out):
        scale /= count
        inner = f"{side}s{index}"
        lines.append(f"R{side}{index}dc {node_in} {inner}_0 "
                     f"{_value(parameters.dc_resistance * scale)}")
        for branch, (resistance, inductance) in enumerate(zip(channel.skin_resistance,
                                                              channel.skin_inductance)):
            a, b = f"{inner}_{branch}", f"{inner}_{branch + 1}"
            lines.append(f"R{side}{index}k{branch} {a} {b} {_value(resistance * scale)}")
            lines.append(f"L{side}{index}k{branch} {a} {b} {_value(inductance * scale)}")
        last = f"{inner}_{len(channel.skin_resistance)}"
        lines.append(f"L{side}{index} {last} {node_out} {_value(channel.inductance * scale)}")

    def shunt(index, node):
        lines.append(f"C{side}{index} {node} 0 {_value(channel.capacitance / count)}")
        for branch, (resistance, capacitance) in enumerate(zip(channel.dielectric_resistance,
                                                               channel.dielectric_capacitance)):
            inner = f"{side}d{index}_{branch}"
            lines.append(f"R{side}{index}d{branch} {node} {inner} {_value(resistance * count)}")
            lines.append(f"C{side}{index}d{branch} {inner} 0 {_value(capacitance / count)}")

    # ladder
    node = start
    for index in range(count):
        tap = f"{side}t{index}"
        series(index, 0.5 if index == 0 else 1.0, node, tap)
        shunt(index, tap)
        node = tap
    series(count, 0.5, node, f"{side}line")

    # delay and far pad
    lines.append(f"T{side} {side}line 0 {end} 0 Z0={_value(IMPEDANCE)} "
                 f"TD={_value(channel.line_delay)} rel=10")
    lines.append(f"Cpad{side}b {end} 0 {_value(parameters.pad_capacitance)}")
    return lines


def netlist(channel, name="channel"):
    """Text of the ngspice subcircuit `NAME INP INN OUTP OUTN`, ground node 0."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise ValueError(f"'{name}' is not a subcircuit name")
    parameters = channel.parameters
    line_loss_db = 20 * np.log10(np.e) * channel.attenuation
    header = [
        "* channel: generated by sokami/channel.py (python3 -m sokami.channel), do not edit",
        f"* differential insertion loss {parameters.loss_db:g} dB at "
        f"{parameters.frequency / 1e9:g} GHz between 100 ohm ports, sides uncoupled, "
        f"{IMPEDANCE:g} ohm each",
        f"* delay {parameters.delay * 1e12:g} ps: {parameters.sections} RLGC sections of "
        f"{parameters.ladder_delay * 1e12:g} ps in all, then a lossless T line of "
        f"{channel.line_delay * 1e12:g} ps",
        f"* pad and ESD {parameters.pad_capacitance * 1e15:g} fF at each end of each side, "
        f"DC resistance {parameters.dc_resistance:g} ohm a side",
        f"* line loss {line_loss_db:.3f} dB at {parameters.frequency / 1e9:g} GHz, "
        f"{parameters.conductor_share * 100:g} % in the conductor (skin onset "
        f"{channel.skin_onset / 1e6:.3g} MHz, R as sqrt(f)), the rest in the dielectric (G as f)",
        f"* {len(channel.skin_resistance)} skin branches (parallel R-L) and "
        f"{len(channel.dielectric_resistance)} dielectric branches (series R-C) a section",
        "",
        f".subckt {name} INP INN OUTP OUTN",
    ]
    body = _side_lines(channel, "p", "INP", "OUTP") + _side_lines(channel, "n", "INN", "OUTN")
    return "\n".join(header + body + [f".ends {name}", ""])


def plot_loss(channel, path):
    """Differential insertion loss from 0 to 16 GHz with the fit frequency marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parameters = channel.parameters
    frequencies = np.linspace(0, 16e9, 801)
    loss = insertion_loss_db(channel, frequencies)
    marked = insertion_loss_db(channel, [parameters.frequency])[0]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(frequencies / 1e9, -loss, color="tab:blue", label="model (RLGC ladder, pads, T line)")
    axes.axvline(parameters.frequency / 1e9, color="grey", linestyle="--", linewidth=0.8)
    axes.plot([parameters.frequency / 1e9], [-marked], "o", color="tab:red")
    axes.annotate(f"{marked:.1f} dB loss at {parameters.frequency / 1e9:g} GHz",
                  (parameters.frequency / 1e9, -marked), textcoords="offset points",
                  xytext=(8, 8))
    axes.set_xlim(0, 16)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential S21 (dB)")
    axes.set_title("Channel insertion loss, model")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sokami.channel",
                                     description="Write the channel subcircuit and its loss plot.")
    parser.add_argument("--out", help="subcircuit file to write")
    parser.add_argument("--plot", help="PNG of the insertion loss to write")
    parser.add_argument("--loss", type=float, default=Parameters.loss_db,
                        help="differential insertion loss at 8 GHz in dB (default %(default)g)")
    parser.add_argument("--name", default="channel", help="subcircuit name (default %(default)s)")
    arguments = parser.parse_args(argv)
    if not arguments.out and not arguments.plot:
        parser.error("give --out, --plot or both")
    if not arguments.loss > 0:
        parser.error("the loss must be above 0 dB")
    if not re.fullmatch(r"[A-Za-z_]\w*", arguments.name):
        parser.error(f"'{arguments.name}' is not a subcircuit name")

    try:
        channel = design(Parameters(loss_db=arguments.loss))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if arguments.out:
        path = Path(arguments.out)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist(channel, arguments.name))
    if arguments.plot:
        plot_loss(channel, arguments.plot)
    loss = insertion_loss_db(channel, [channel.parameters.frequency])[0]
    print(f"channel: {loss:.3f} dB at {channel.parameters.frequency / 1e9:g} GHz (model)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

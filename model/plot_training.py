#!/usr/bin/env python3
"""Interpolator codes through one training, and the eye width scored at each CTLE code point."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

HEADER = "# time_ns data_code edge_code step ctle1 ctle2 score"
CODES = 64
STEP_SEARCH_CTLE2 = 6
STEP_SEARCH_CTLE1 = 7
STEP_RECAL_WAIT = 8
STEP_DONE = 13
POINTS = 16
SCAN_OFFSETS = 33
LABEL_GAP = 0.015

# Short labels of the sequencer's steps
STEP_NAMES = {
    0: "idle", 1: "bias", 2: "cal wait", 3: "FTRIM", 4: "DAC", 5: "lock",
    6: "CTLE2 search", 7: "CTLE1 search", 8: "recal", 9: "FTRIM", 10: "DAC",
    11: "final lock", 12: "PRBS", 13: "done", 14: "manual PI",
}


class TraceError(ValueError):
    pass


@dataclass
class Trace:
    time_ns: list = field(default_factory=list)
    data_code: list = field(default_factory=list)
    edge_code: list = field(default_factory=list)
    step: list = field(default_factory=list)
    ctle1: list = field(default_factory=list)
    ctle2: list = field(default_factory=list)
    widths: list = field(default_factory=list)
    score_time_ns: list = field(default_factory=list)

    @property
    def chosen(self):
        """Final CTLE1 and CTLE2, from the last line after the search."""
        return self.ctle1[-1], self.ctle2[-1]

    @property
    def chosen_point(self):
        """Index of the chosen code point among the 16: CTLE1's sweep comes second."""
        return POINTS // 2 + self.ctle1[-1]


def integer(text, low, high, what, number):
    try:
        value = int(text)
    except ValueError:
        raise TraceError(f"line {number}: {what} '{text}' is not an integer") from None
    if not low <= value <= high:
        raise TraceError(f"line {number}: {what} {value} is outside {low} to {high}")
    return value


def read_trace(path):
    """Trace lines of the logic bench's +trace, checked for a whole code search."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TraceError(f"cannot read {path}: {error}") from None
    if not lines or lines[0].strip() != HEADER:
        raise TraceError(f"{path}: no trace header")

    trace = Trace()
    for number, line in enumerate(lines[1:], start=2):
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise TraceError(f"line {number}: {len(fields)} fields, 7 expected")
        try:
            time_ns = float(fields[0])
        except ValueError:
            raise TraceError(f"line {number}: time '{fields[0]}' is not a number") from None
        if trace.time_ns and time_ns < trace.time_ns[-1]:
            raise TraceError(f"line {number}: time runs backwards")
        trace.time_ns.append(time_ns)
        trace.data_code.append(integer(fields[1], 0, CODES - 1, "data code", number))
        trace.edge_code.append(integer(fields[2], 0, CODES - 1, "edge code", number))
        trace.step.append(integer(fields[3], 0, 14, "step", number))
        trace.ctle1.append(integer(fields[4], 0, 7, "CTLE1", number))
        trace.ctle2.append(integer(fields[5], 0, 7, "CTLE2", number))
        if fields[6] == "-":
            continue

        # A score belongs to the point its codes and step name
        point = len(trace.widths)
        width = integer(fields[6], 0, SCAN_OFFSETS, "score", number)
        if point >= POINTS:
            raise TraceError(f"line {number}: more than {POINTS} scores")
        expected_step = STEP_SEARCH_CTLE2 if point < POINTS // 2 else STEP_SEARCH_CTLE1
        swept = trace.ctle2[-1] if point < POINTS // 2 else trace.ctle1[-1]
        if trace.step[-1] != expected_step or swept != point % (POINTS // 2):
            raise TraceError(f"line {number}: score of point {point} at step {trace.step[-1]}, "
                             f"CTLE1 {trace.ctle1[-1]} CTLE2 {trace.ctle2[-1]}")
        trace.widths.append(width)
        trace.score_time_ns.append(time_ns)

    if len(trace.widths) != POINTS:
        raise TraceError(f"{path}: {len(trace.widths)} scores, {POINTS} expected")
    if trace.step[-1] < STEP_RECAL_WAIT or trace.step[-1] == 14:
        raise TraceError(f"{path}: the trace ends at step {trace.step[-1]}, before the chosen codes")
    return trace


def unwrapped(data_codes, edge_codes):
    """Codes followed the shorter way round: the edge code from 16 below the data code to 47 above.

    The edge code stays between the data code and 32 codes above it (16 plus
    an offset of -16 to +16), less a step or two while it moves.
    """
    data = []
    edge = []
    for index, code in enumerate(data_codes):
        if index:
            step = (code - data_codes[index - 1] + CODES // 2) % CODES - CODES // 2
            data.append(data[-1] + step)
        else:
            data.append(code)
        edge.append(data[-1] + (edge_codes[index] - code + CODES // 4) % CODES - CODES // 4)
    return data, edge


def bar_colours(trace):
    """The chosen point red, the CTLE2 sweep's choice cyan."""
    colours = ["tab:blue"] * POINTS
    colours[trace.chosen[1]] = "tab:cyan"
    colours[trace.chosen_point] = "tab:red"
    return colours


def plot(trace, path, title, note=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (codes_axes, widths_axes) = plt.subplots(
        2, 1, figsize=(8, 5), dpi=100, gridspec_kw={"height_ratios": [3, 2]})
    time_us = [time / 1e3 for time in trace.time_ns]

    # Codes against time, unwrapped
    data, edge = unwrapped(trace.data_code, trace.edge_code)
    codes_axes.step(time_us, edge, where="post", color="tab:orange", linewidth=0.6, label="edge code")
    codes_axes.step(time_us, data, where="post", color="tab:blue", linewidth=0.9, label="data code")
    low = 16 * (min(data + edge) // 16)
    high = 16 * (max(data + edge) // 16 + 1)
    codes_axes.set_xlim(0, time_us[-1])
    codes_axes.set_ylim(low, high)
    codes_axes.set_yticks(range(low, high + 1, 16))
    codes_axes.set_xlabel("time (µs)")
    codes_axes.set_ylabel("interpolator code, unwrapped")
    codes_axes.legend(loc="lower right", fontsize=7, framealpha=0.9)

    # Steps as bands, labelled above
    starts = [0]
    for index in range(1, len(trace.step)):
        if trace.step[index] != trace.step[index - 1]:
            starts.append(index)
    # Labels of short steps pushed apart, so they do not overlap
    label_gap = LABEL_GAP * time_us[-1]
    label_at = -label_gap
    for order, start in enumerate(starts):
        end = time_us[starts[order + 1]] if order + 1 < len(starts) else time_us[-1]
        if order % 2:
            codes_axes.axvspan(time_us[start], end, color="0.92", linewidth=0)
        codes_axes.axvline(time_us[start], color="0.6", linewidth=0.4)
        if trace.step[start] == 0:
            continue
        label_at = max((time_us[start] + end) / 2, label_at + label_gap)
        codes_axes.text(label_at, high + 1, STEP_NAMES[trace.step[start]],
                        rotation=90, fontsize=6, ha="center", va="bottom")

    # Width at each code point
    widths_axes.bar(range(POINTS), trace.widths, color=bar_colours(trace))
    widths_axes.set_xticks(range(POINTS))
    widths_axes.set_xticklabels([f"C2={point}" for point in range(POINTS // 2)]
                                + [f"C1={point}" for point in range(POINTS // 2)], fontsize=7)
    widths_axes.axvline(POINTS / 2 - 0.5, color="0.6", linewidth=0.6)
    widths_axes.set_ylim(0, max(trace.widths) * 1.3 + 1)
    widths_axes.set_ylabel(f"open edge offsets of {SCAN_OFFSETS}")
    widths_axes.set_xlabel(f"code point: CTLE2 at CTLE1 4, then CTLE1 at CTLE2 {trace.chosen[1]}")
    widths_axes.annotate(f"chosen: CTLE1 {trace.chosen[0]}, CTLE2 {trace.chosen[1]}",
                         (trace.chosen_point, trace.widths[trace.chosen_point]),
                         xytext=(0, 4), textcoords="offset points", ha="center", fontsize=7,
                         color="tab:red")
    widths_axes.annotate("chosen CTLE2", (trace.chosen[1], trace.widths[trace.chosen[1]]),
                         xytext=(0, 4), textcoords="offset points", ha="center", fontsize=7,
                         color="tab:cyan")

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Description": note})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot_training", description=__doc__)
    parser.add_argument("trace", help="trace written by the logic bench's +trace")
    parser.add_argument("--params", required=True, help="parameter file of the traced training, for the title")
    parser.add_argument("--out", required=True, help="PNG to write")
    arguments = parser.parse_args(argv)
    try:
        trace = read_trace(arguments.trace)
    except TraceError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    source = "sample parameters" if "tests/cases/" in arguments.params else "parameters"
    title = f"Training, real-number model, typical, {source} from {arguments.params}"
    note = f"Generated by python3 -m model.plot_training from {arguments.trace} (make training-plot)"
    plot(trace, arguments.out, title, note)
    print(f"chosen CTLE1 {trace.chosen[0]} CTLE2 {trace.chosen[1]}, "
          f"widths {' '.join(str(width) for width in trace.widths)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

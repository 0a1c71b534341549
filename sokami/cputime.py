"""CPU minutes per bench and corner, read from the run folders that signoff leaves."""

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

TARGET_MINUTES = 120
LIMIT_MINUTES = 180
CORNER_ORDER = ("typical", "slow", "fast", "cold")
NO_CORNER = "none"

NOTE = re.compile(r"^note: (ngspice|the bench) used (\S+) CPU seconds\s*$", re.MULTILINE)
NOTE_START = re.compile(r"^note: (ngspice|the bench) used\b", re.MULTILINE)
SAMPLE = re.compile(r"_sample_\d+$")

DECK_LINE = "shell python3 $ROOT/sokami/cpu_note.py ngspice"
COMMAND_PREFIX = "python3 -m sokami.cpu_note run"


class TimeError(ValueError):
    pass


@dataclass
class Run:
    group: str
    bench: str
    corner: str
    minutes: float
    source: str


def notes(text, who, where):
    """CPU seconds of every note of `who` (ngspice or the bench) in a log."""
    found = NOTE.findall(text)
    if len(found) != len(NOTE_START.findall(text)):
        raise TimeError(f"{where}: garbled CPU note")
    values = []
    for kind, value in found:
        if kind != who:
            continue
        try:
            seconds = float(value)
        except ValueError:
            raise TimeError(f"{where}: garbled CPU note") from None
        if not seconds >= 0:
            raise TimeError(f"{where}: CPU note of {value} seconds")
        values.append(seconds)
    return values


def read_log(folder, name):
    command, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    if not command.is_file():
        return None
    if not log.is_file():
        raise TimeError(f"{folder}: no {log.name} beside {command.name}")
    return log.read_text(errors="replace")


def run_seconds(folder):
    """CPU seconds of one bench run, and what they count.

    A deck's log holds ngspice's own CPU time, which grows through the run,
    so the last note counts. A command bench's log holds one note for the
    command and all that it started. A post script's note, if it prints one,
    adds to the deck's.
    """
    folder = Path(folder)
    deck = read_log(folder, "run")
    command = read_log(folder, "command")
    if deck is None and command is None:
        raise TimeError(f"{folder}: neither run.log.cmd nor command.log.cmd")

    if deck is not None:
        seconds = notes(deck, "ngspice", folder / "run.log")
        if not seconds:
            # A deck that asks for the note but was stopped before its end
            # (a time-out) counts its wall time, which bounds its CPU time
            if stopped(folder / "run.sp", "sokami/cpu_note.py ngspice"):
                return wall_seconds(folder / "run.log.cmd", folder / "run.log"), "wall, stopped"
            raise TimeError(f"{folder / 'run.log'}: no CPU note; the deck's control section must end with "
                            f"`{DECK_LINE}`")
        total = seconds[-1]
        post = read_log(folder, "post")
        if post is not None:
            total += sum(notes(post, "the bench", folder / "post.log"))
        return total, "ngspice"

    seconds = notes(command, "the bench", folder / "command.log")
    if not seconds and stopped(folder / "command.log.cmd", COMMAND_PREFIX):
        return wall_seconds(folder / "command.log.cmd", folder / "command.log"), "wall, stopped"
    if len(seconds) != 1:
        raise TimeError(f"{folder / 'command.log'}: {len(seconds)} CPU notes of the bench, expected one; "
                        f"the bench's command must start with `{COMMAND_PREFIX}`")
    return seconds[0], "command"


def stopped(path, marker):
    """Whether a run's deck or command asked for a CPU note, so that a log
    without one means the run was stopped before its end."""
    try:
        return marker in Path(path).read_text(errors="replace")
    except OSError:
        return False


def wall_seconds(command, log):
    """Wall time of a tool run: signoff writes the command file as the run
    starts and the log as it ends."""
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise TimeError(f"{log}: the log is older than its command file")
    return seconds


def corner_of(point):
    return SAMPLE.sub("", point)


def scan(output, group, runs):
    """Bench runs under output/spec, the reruns of every fault, and the
    other tools' runs of a signoff output folder."""
    spec = output / "spec"
    if spec.is_dir():
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            points = sorted(path for path in bench.iterdir() if path.is_dir())
            if not points:
                raise TimeError(f"{bench}: no run folders")
            for point in points:
                seconds, source = run_seconds(point)
                runs.append(Run(group, bench.name, corner_of(point.name), seconds / 60, source))

    nested = []
    faults = output / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            if (fault / "run").is_dir():
                name = fault.name.removeprefix("clean-")
                label = f"{group} clean run for {name}" if fault.name.startswith("clean-") else f"{group} fault {name}"
                nested.append(fault / "run")
                scan(fault / "run", label, runs)

    # Tools other than the benches (extraction, LVS, a fault's build), by wall time
    tools = defaultdict(float)
    for command in sorted(output.rglob("*.log.cmd")):
        inside = command.relative_to(output)
        if inside.parts[0] == "spec" or any(command.is_relative_to(path) for path in nested):
            continue
        text = command.read_text(errors="replace")
        if re.search(r"\bsignoff run\b|/signoff\S* run\b", text):
            continue
        log = command.with_suffix("")
        if not log.is_file():
            raise TimeError(f"{command.parent}: no {log.name} beside {command.name}")
        tools[inside.parts[0]] += wall_seconds(command, log)
    for check, seconds in sorted(tools.items()):
        runs.append(Run(group, f"{check} tools", NO_CORNER, seconds / 60, "wall"))


def collect(root):
    """Every run of the whole signoff runs under root, one folder a
    configuration; the folders of `signoff sim` (NAME.sim.BENCH) are left out."""
    root = Path(root)
    if not root.is_dir():
        raise TimeError(f"{root}: no such folder")
    runs = []
    for configuration in sorted(path for path in root.iterdir() if path.is_dir()):
        if ".sim." in configuration.name:
            continue
        scan(configuration, configuration.name, runs)
    if not any(run.source != "wall" for run in runs):
        raise TimeError(f"{root}: no bench run folders of a whole signoff run")
    return runs


def corners(runs):
    found = {run.corner for run in runs}
    listed = [name for name in CORNER_ORDER if name in found]
    return listed + sorted(found - set(listed) - {NO_CORNER}) + ([NO_CORNER] if NO_CORNER in found else [])


def table(runs):
    """Markdown lines: CPU minutes of each bench at each corner (several
    runs at a corner, as mismatch samples, add up), then the sums."""
    columns = corners(runs)
    rows = {}
    for run in runs:
        row = rows.setdefault((run.group, run.bench), {"minutes": defaultdict(float), "runs": 0, "sources": set()})
        row["minutes"][run.corner] += run.minutes
        row["runs"] += 1
        row["sources"].add(run.source)

    lines = ["| configuration | bench | " + " | ".join(columns) + " | runs | CPU minutes | from |",
             "|---|---|" + "---|" * len(columns) + "---|---|---|"]
    sums = defaultdict(float)
    for (group, bench), row in rows.items():
        cells = [f"{row['minutes'][name]:.2f}" if name in row["minutes"] else "" for name in columns]
        total = sum(row["minutes"].values())
        for name, minutes in row["minutes"].items():
            sums[name] += minutes
        lines.append(f"| {group} | {bench} | " + " | ".join(cells)
                     + f" | {row['runs']} | {total:.2f} | {', '.join(sorted(row['sources']))} |")
    total = sum(sums.values())
    lines.append("| all | | " + " | ".join(f"{sums[name]:.2f}" for name in columns)
                 + f" | {len(runs)} | {total:.2f} | |")
    return lines, total


def verdict(total, target=TARGET_MINUTES, limit=LIMIT_MINUTES):
    """A line on the sum, and whether it stays within the limit. Over the
    target is printed and fails nothing."""
    if total > limit:
        return f"CPU minutes in all: {total:.1f}, over the limit of {limit} (and the target of {target})", False
    if total > target:
        return f"CPU minutes in all: {total:.1f}, over the target of {target}, within the limit of {limit}", True
    return f"CPU minutes in all: {total:.1f}, within the target of {target}", True


def listed_as_open(pending, key="ci_run_time"):
    """Whether the open items list the CPU sum under its key."""
    try:
        text = Path(pending).read_text()
    except OSError as error:
        raise TimeError(f"cannot read the open items: {error}") from None
    return any(line.split()[:1] == [key] for line in text.splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff")
    parser.add_argument("--pending", default="signoff/pending",
                        help="open items, which must list ci_run_time while the sum is over the limit")
    arguments = parser.parse_args(argv)
    try:
        runs = collect(arguments.root)
        lines, total = table(runs)
        line, within = verdict(total)
        listed = within or listed_as_open(arguments.pending)
    except (TimeError, OSError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(line)
    if any(run.source == "wall" for run in runs):
        print("note: rows from wall are tools other than benches, timed by their files")
    if any(run.source == "wall, stopped" for run in runs):
        print("note: rows from 'wall, stopped' are runs stopped before their end, timed by their files")

    # A sum over the limit is unmet, and stands on the open items until it is met
    if not within:
        if not listed:
            print("cputime: the sum is over the limit and signoff/pending has no ci_run_time row",
                  file=sys.stderr)
            return 1
        print("note: the sum is over the limit, unmet, and listed as ci_run_time on signoff/pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())

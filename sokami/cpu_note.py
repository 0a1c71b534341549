"""CPU time notes for the CPU table, printed at the end of a deck or a command bench."""

import os
import resource
import subprocess
import sys

DECK_NOTE = "note: ngspice used {:.2f} CPU seconds"
BENCH_NOTE = "note: the bench used {:.2f} CPU seconds"


class NoteError(RuntimeError):
    pass


def parse_stat(text):
    """Name, parent and CPU ticks (own and waited-for children, user and
    system) from the text of /proc/PID/stat."""
    # The name sits in parentheses and may itself hold spaces or parentheses
    opening, closing = text.find("("), text.rfind(")")
    if opening < 0 or closing < opening:
        raise NoteError(f"unreadable process status: {text[:80]!r}")
    name = text[opening + 1:closing]
    fields = text[closing + 1:].split()
    if len(fields) < 15:
        raise NoteError(f"process status of {name} has {len(fields)} fields after its name")
    try:
        parent = int(fields[1])
        ticks = sum(int(value) for value in fields[11:15])
    except ValueError:
        raise NoteError(f"unreadable process status of {name}") from None
    return name, parent, ticks


def read_stat(pid):
    with open(f"/proc/{pid}/stat") as stream:
        return stream.read()


def ngspice_seconds(start=None, read=read_stat, ticks_per_second=None):
    """CPU seconds of the nearest ngspice among the ancestors of process
    start (default: this one's parent).

    ngspice's own rusage is no help: this build has OpenMP, so its "Total
    elapsed time" and "Total analysis time" are wall clock, which counts
    the time that other jobs take on a shared machine. A deck runs this file
    by path, outside the package, so it uses the standard library alone.
    """
    ticks_per_second = ticks_per_second or os.sysconf("SC_CLK_TCK")
    pid = os.getppid() if start is None else start
    # ngspice's shell runs us through sh -c, which may or may not exec us
    for _ in range(8):
        if pid <= 1:
            break
        name, parent, ticks = parse_stat(read(pid))
        if name == "ngspice":
            return ticks / ticks_per_second
        pid = parent
    raise NoteError("no ngspice process above this one")


def run_command(argv):
    """Run a bench command with the same output; return its exit code and
    the CPU seconds of it and all that it waited for."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(argv)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return done.returncode, seconds


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["ngspice"]:
        try:
            seconds = ngspice_seconds()
        except (NoteError, OSError) as error:
            print(f"cpu_note: {error}", flush=True)
            return 1
        print(DECK_NOTE.format(seconds), flush=True)
        return 0
    if len(argv) >= 2 and argv[0] == "run":
        sys.stdout.flush()
        code, seconds = run_command(argv[1:])
        print(BENCH_NOTE.format(seconds), flush=True)
        return code
    print("usage: cpu_note.py ngspice | cpu_note.py run COMMAND...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())

import subprocess
import sys
from pathlib import Path

import pytest

from sokami import cpu_note

ROOT = Path(__file__).resolve().parents[1]


def stat(pid, name, parent, user, system, children_user=0, children_system=0):
    """A /proc/PID/stat line with the fields that matter filled in."""
    fields = ["S", parent, pid, pid, 0, -1, 4194304, 100, 0, 0, 0,
              user, system, children_user, children_system] + [20, 0, 1, 0, 12345]
    return f"{pid} ({name}) " + " ".join(str(field) for field in fields) + "\n"


def test_stat_fields_in_order():
    name, parent, ticks = cpu_note.parse_stat(stat(42, "ngspice", 7, 1000, 200, 30, 4))
    assert (name, parent, ticks) == ("ngspice", 7, 1234)


def test_stat_name_with_spaces_and_parentheses():
    name, parent, ticks = cpu_note.parse_stat(stat(42, "odd (name) x", 7, 5, 1))
    assert (name, parent, ticks) == ("odd (name) x", 7, 6)


def test_nearest_ngspice_above_the_shell():
    table = {300: stat(300, "sh", 200, 1, 1), 200: stat(200, "ngspice", 100, 6000, 500),
             100: stat(100, "ngspice", 1, 99999, 0)}
    seconds = cpu_note.ngspice_seconds(300, read=table.__getitem__, ticks_per_second=100)
    assert seconds == pytest.approx(65.0)


def test_no_ngspice_above_fails():
    table = {300: stat(300, "sh", 200, 1, 1), 200: stat(200, "bash", 1, 5, 5)}
    with pytest.raises(cpu_note.NoteError, match="no ngspice"):
        cpu_note.ngspice_seconds(300, read=table.__getitem__, ticks_per_second=100)


def test_garbled_stat_fails():
    with pytest.raises(cpu_note.NoteError):
        cpu_note.parse_stat("42 ngspice S 7 42")
    with pytest.raises(cpu_note.NoteError):
        cpu_note.parse_stat("42 (ngspice) S 7 42 42 0")
    with pytest.raises(cpu_note.NoteError):
        cpu_note.parse_stat(stat(42, "ngspice", 7, "many", 1))


def test_command_counts_cpu_not_waiting():
    # Half a second of sleep costs no CPU, and a busy loop of its own length does
    _, idle = cpu_note.run_command([sys.executable, "-c", "import time; time.sleep(0.5)"])
    busy_loop = "import time\nend = time.process_time() + 0.5\nwhile time.process_time() < end: pass"
    code, busy = cpu_note.run_command([sys.executable, "-c", busy_loop])
    assert code == 0
    assert idle < 0.25
    assert 0.45 < busy < 1.0


def test_command_passes_on_its_exit_code_and_output():
    done = subprocess.run([sys.executable, "-m", "sokami.cpu_note", "run", sys.executable, "-c",
                           "print('bit_errors = 0'); raise SystemExit(3)"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 3
    lines = done.stdout.splitlines()
    assert lines[0] == "bit_errors = 0"
    assert lines[-1].startswith("note: the bench used ") and lines[-1].endswith(" CPU seconds")


def test_outside_ngspice_the_note_fails():
    done = subprocess.run([sys.executable, str(ROOT / "sokami" / "cpu_note.py"), "ngspice"],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no ngspice" in done.stdout


def test_unknown_arguments_fail():
    assert cpu_note.main([]) == 2
    assert cpu_note.main(["run"]) == 2
    assert cpu_note.main(["elapsed"]) == 2

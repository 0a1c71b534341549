import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]


def copy_of_bench(folder):
    """The logic bench's script beside the project's sources, with nothing built."""
    root = pathlib.Path(folder)
    (root / "model" / "bench").mkdir(parents=True)
    shutil.copy2(ROOT / "model" / "bench" / "run.sh", root / "model" / "bench" / "run.sh")
    for name in ("rtl", "model/rnm"):
        shutil.copytree(ROOT / name, root / name)
    return root


def run_bench(root, *arguments):
    environment = {key: value for key, value in os.environ.items() if key not in ("RTL_DIR", "SIGNOFF_DIR")}
    return subprocess.run(["bash", str(root / "model" / "bench" / "run.sh"), *arguments],
                          capture_output=True, text=True, env=environment, timeout=120)


def test_missing_program_fails_without_figures(tmp_path):
    root = copy_of_bench(tmp_path)
    result = run_bench(root)
    assert result.returncode != 0
    assert "make logic" in result.stderr
    assert "failures =" not in result.stdout


def test_stale_program_fails_without_figures(tmp_path):
    root = copy_of_bench(tmp_path)
    program = root / "build" / "logic" / "logic_bench"
    program.parent.mkdir(parents=True)
    program.write_text("#!/bin/sh\necho 'case train pass: stand-in'\n")
    program.chmod(0o755)
    earlier = (root / "rtl" / "rx_word.sv").stat().st_mtime - 10
    os.utime(program, (earlier, earlier))

    result = run_bench(root)
    assert result.returncode != 0
    assert "newer than" in result.stderr
    assert "failures =" not in result.stdout


def test_eye_run_needs_the_program_too(tmp_path):
    root = copy_of_bench(tmp_path)
    result = run_bench(root, "+params=none.txt", "+eye=eye.txt")
    assert result.returncode != 0
    assert "make logic" in result.stderr

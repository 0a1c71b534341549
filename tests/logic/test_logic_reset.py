import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "tests" / "logic" / "reset_test.sh"
FAULT = ROOT / "tests" / "faults" / "logic_reset_missing.patch"


def run_reset_test(rtl=None):
    environment = dict(os.environ)
    if rtl is not None:
        environment["RTL_DIR"] = str(rtl)
    return subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True, env=environment,
                          timeout=300)


def counts(result):
    return [int(line.split("=")[1]) for line in result.stdout.splitlines()
            if line.startswith("reset_unknown_outputs")]


def copy_of_rtl(folder):
    copy = pathlib.Path(folder) / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    return copy


def test_reset_leaves_no_unknown_output():
    result = run_reset_test()
    assert result.returncode == 0, result.stderr
    assert counts(result) == [0]


def test_register_without_reset_is_counted(tmp_path):
    copy = copy_of_rtl(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(FAULT)], check=True)
    assert "cycle          <= '0;" not in (copy / "rx_word.sv").read_text()

    result = run_reset_test(copy)
    assert result.returncode == 0, result.stderr
    # CLK125 alone
    assert counts(result) == [1]


def test_lowest_output_bit_is_watched(tmp_path):
    copy = copy_of_rtl(tmp_path)
    top = copy / "rx_logic.sv"
    text = top.read_text()
    assert "assign PD_CTLE2 = 1'b0;" in text
    top.write_text(text.replace("assign PD_CTLE2 = 1'b0;", "assign PD_CTLE2 = 1'bz;"))

    result = run_reset_test(copy)
    assert result.returncode == 0, result.stderr
    assert counts(result) == [1]


def test_missing_rtl_fails_without_a_count(tmp_path):
    result = run_reset_test(tmp_path)
    assert result.returncode != 0
    assert counts(result) == []


def test_broken_rtl_fails_without_a_count(tmp_path):
    copy = copy_of_rtl(tmp_path)
    top = copy / "rx_logic.sv"
    top.write_text(top.read_text().replace("endmodule", "", 1))

    result = run_reset_test(copy)
    assert result.returncode != 0
    assert counts(result) == []


# The built image: the test runs from a copy of the scripts and sources, so
# that the project's own build is left alone
def copy_of_project(folder):
    root = pathlib.Path(folder)
    (root / "tests" / "logic").mkdir(parents=True)
    for name in ("reset_test.sh", "reset_bench.sv"):
        shutil.copy2(ROOT / "tests" / "logic" / name, root / "tests" / "logic" / name)
    copy_of_rtl(root)
    return root


def run_copy(root, *arguments):
    environment = {key: value for key, value in os.environ.items() if key != "RTL_DIR"}
    return subprocess.run(["bash", str(root / "tests" / "logic" / "reset_test.sh"), *arguments],
                          capture_output=True, text=True, env=environment, timeout=300)


def test_missing_image_fails_without_a_count(tmp_path):
    root = copy_of_project(tmp_path)
    result = run_copy(root)
    assert result.returncode != 0
    assert "make logic" in result.stderr
    assert counts(result) == []


def test_built_image_runs_and_a_newer_source_fails(tmp_path):
    root = copy_of_project(tmp_path)
    built = run_copy(root, "--build", str(root / "build" / "logic" / "reset.vvp"))
    assert built.returncode == 0, built.stderr
    result = run_copy(root)
    assert result.returncode == 0, result.stderr
    assert counts(result) == [0]

    # A source edited after the build
    source = root / "rtl" / "rx_word.sv"
    later = (root / "build" / "logic" / "reset.vvp").stat().st_mtime + 10
    os.utime(source, (later, later))
    result = run_copy(root)
    assert result.returncode != 0
    assert "rx_word.sv" in result.stderr
    assert counts(result) == []

import os

import pytest

from sokami import cputime

START = 1_800_000_000


def write_log(folder, name, text, seconds=None):
    """A log and its command file, as signoff leaves them."""
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.log.cmd"
    command.write_text("cd somewhere && stdbuf -oL ngspice -b run.sp\n")
    if text is not None:
        log = folder / f"{name}.log"
        log.write_text(text)
        if seconds is not None:
            os.utime(command, (START, START))
            os.utime(log, (START + seconds, START + seconds))
    return folder


def deck_run(root, bench, point, text, configuration="sokami"):
    return write_log(root / configuration / "spec" / bench / point, "run", text, 3600)


def command_run(root, bench, point, text, configuration="sokami"):
    return write_log(root / configuration / "spec" / bench / point, "command", text, 3600)


def deck_text(seconds):
    return f"vce_max_v = 1.3\nnote: ngspice used {seconds} CPU seconds\n"


def bench_text(seconds):
    return f"note: ngspice took 0.1 CPU minutes\nbit_errors = 0\nnote: the bench used {seconds} CPU seconds\n"


def test_deck_reads_ngspice_cpu_not_the_wall_time(tmp_path):
    folder = deck_run(tmp_path, "deser", "slow", deck_text(90.0))
    assert cputime.run_seconds(folder) == (pytest.approx(90.0), "ngspice")


def test_deck_takes_the_last_of_its_growing_notes(tmp_path):
    folder = deck_run(tmp_path, "pi_step", "cold", deck_text(30.0) + deck_text(120.0))
    assert cputime.run_seconds(folder)[0] == pytest.approx(120.0)


def test_post_script_note_adds_to_the_deck(tmp_path):
    folder = deck_run(tmp_path, "deser", "cold", deck_text(60.0))
    write_log(folder, "post", "bit_errors = 0\nnote: the bench used 1.5 CPU seconds\n", 2)
    assert cputime.run_seconds(folder)[0] == pytest.approx(61.5)


def test_post_script_without_a_note_adds_nothing(tmp_path):
    folder = deck_run(tmp_path, "front_step", "fast", deck_text(60.0))
    write_log(folder, "post", "vce_max_v = 1.4\n", 2)
    assert cputime.run_seconds(folder)[0] == pytest.approx(60.0)


def test_command_bench_reads_its_own_note_only(tmp_path):
    folder = command_run(tmp_path, "lane", "typical", bench_text(480.0))
    assert cputime.run_seconds(folder) == (pytest.approx(480.0), "command")


def test_table_has_corners_in_order_samples_summed_and_the_total(tmp_path):
    command_run(tmp_path, "lane", "typical", bench_text(480.0))
    command_run(tmp_path, "lane", "fast", bench_text(360.0))
    command_run(tmp_path, "lane", "cold", bench_text(600.0))
    deck_run(tmp_path, "sampler", "typical_sample_1", deck_text(30.0))
    deck_run(tmp_path, "sampler", "typical_sample_2", deck_text(90.0))
    deck_run(tmp_path, "ctle1_ac", "slow", deck_text(6.0), configuration="rx_ctle1")
    # A signoff sim folder is not part of the run
    command_run(tmp_path, "lane", "typical", bench_text(9999.0), configuration="sokami.sim.lane")

    runs = cputime.collect(tmp_path)
    lines, total = cputime.table(runs)
    assert lines[0].startswith("| configuration | bench | typical | slow | fast | cold | runs |")
    assert "| sokami | lane | 8.00 |  | 6.00 | 10.00 | 3 | 24.00 | command |" in lines
    assert "| sokami | sampler | 2.00 |  |  |  | 2 | 2.00 | ngspice |" in lines
    assert "| rx_ctle1 | ctle1_ac |  | 0.10 |  |  | 1 | 0.10 | ngspice |" in lines
    assert lines[-1] == "| all | | 10.00 | 0.10 | 6.00 | 10.00 | 6 | 26.10 | |"
    assert total == pytest.approx(26.1)


def test_fault_reruns_and_their_tools_are_counted_once(tmp_path):
    command_run(tmp_path, "blocks", "typical", bench_text(240.0))
    fault = tmp_path / "sokami" / "faults" / "sampler_dac_lsb"
    write_log(fault, "build", "make: done\n", 30)
    write_log(fault, "run", "SIGNOFF FAIL\n", 600).joinpath("run.log.cmd").write_text(
        "cd /var/tmp/signoff-x/sokami && /opt/signoff/bin/signoff run signoff/sokami.toml --only =spec\n")
    command_run(fault / "run", "blocks", "typical", bench_text(300.0), configuration=".")

    runs = cputime.collect(tmp_path)
    found = {(run.group, run.bench, run.corner): (run.minutes, run.source) for run in runs}
    assert found[("sokami", "blocks", "typical")] == (pytest.approx(4.0), "command")
    assert found[("sokami fault sampler_dac_lsb", "blocks", "typical")] == (pytest.approx(5.0), "command")
    assert found[("sokami", "faults tools", "none")] == (pytest.approx(0.5), "wall")
    # The signoff rerun's own 10 minutes of wall time are its benches'
    assert len(runs) == 3
    assert cputime.table(runs)[1] == pytest.approx(9.5)


def test_verdict_flags_the_target_and_fails_over_the_limit():
    assert cputime.verdict(119.0) == ("CPU minutes in all: 119.0, within the target of 120", True)
    line, within = cputime.verdict(150.0)
    assert within and "over the target of 120, within the limit of 180" in line
    line, within = cputime.verdict(181.0)
    assert not within and "over the limit of 180" in line


def test_main_prints_the_table_and_needs_the_open_item_over_the_limit(tmp_path, capsys):
    runs = tmp_path / "runs"
    pending = tmp_path / "pending"
    pending.write_text("# open items\nlane_run_time   unmet plan\n")
    command_run(runs, "lane", "typical", bench_text(150 * 60.0))
    assert cputime.main([str(runs), "--pending", str(pending)]) == 0
    assert "over the target of 120" in capsys.readouterr().out

    # Over the limit without its open item fails; with it, it is printed as unmet
    command_run(runs, "lane", "slow", bench_text(40 * 60.0))
    assert cputime.main([str(runs), "--pending", str(pending)]) == 1
    pending.write_text("# open items\nci_run_time   unmet plan: 190 CPU minutes\n")
    assert cputime.main([str(runs), "--pending", str(pending)]) == 0
    assert "over the limit, unmet" in capsys.readouterr().out

    # A missing list fails too
    assert cputime.main([str(runs), "--pending", str(tmp_path / "absent")]) == 1


def test_open_item_key_is_the_first_word(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("lane_run_time   see ci_run_time\n# ci_run_time in a comment\n")
    assert not cputime.listed_as_open(pending)
    pending.write_text("ci_run_time   unmet plan\n")
    assert cputime.listed_as_open(pending)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(cputime.TimeError, match="no such folder"):
        cputime.collect(tmp_path / "absent")
    with pytest.raises(cputime.TimeError, match="no bench run folders"):
        cputime.collect(tmp_path)

    # A deck without the CPU line, as ngspice's rusage alone leaves it
    bare = deck_run(tmp_path / "a", "front_step", "typical", "Total elapsed time (seconds) = 61.2\n")
    with pytest.raises(cputime.TimeError, match="cpu_note.py ngspice"):
        cputime.run_seconds(bare)

    lost = write_log(tmp_path / "b" / "sokami" / "spec" / "lane" / "typical", "command", None)
    with pytest.raises(cputime.TimeError, match="no command.log"):
        cputime.run_seconds(lost)

    for text in ("note: ngspice used many CPU seconds\n", "note: ngspice used 12 CPU minutes\n",
                 "note: ngspice used nan CPU seconds\n", "note: ngspice used -3 CPU seconds\n"):
        garbled = deck_run(tmp_path / "c" / str(abs(hash(text))), "deser", "typical", text)
        with pytest.raises(cputime.TimeError, match="garbled|CPU note of"):
            cputime.run_seconds(garbled)

    unwrapped = command_run(tmp_path / "d", "logic", "typical", "failures = 0\n")
    with pytest.raises(cputime.TimeError, match="sokami.cpu_note run"):
        cputime.run_seconds(unwrapped)

    twice = command_run(tmp_path / "e", "lane", "typical", bench_text(10) + bench_text(20))
    with pytest.raises(cputime.TimeError, match="2 CPU notes"):
        cputime.run_seconds(twice)

    empty = tmp_path / "f" / "sokami" / "spec" / "lane"
    empty.mkdir(parents=True)
    with pytest.raises(cputime.TimeError, match="no run folders"):
        cputime.collect(tmp_path / "f")

    neither = tmp_path / "g" / "sokami" / "spec" / "lane" / "typical"
    neither.mkdir(parents=True)
    with pytest.raises(cputime.TimeError, match="neither"):
        cputime.collect(tmp_path / "g")

    tool = tmp_path / "h" / "rx_ctle1"
    deck_run(tmp_path / "h", "ctle1_ac", "typical", deck_text(5), configuration="rx_ctle1")
    write_log(tool / "lvs", "netgen", "Circuits match\n", -30)
    with pytest.raises(cputime.TimeError, match="older"):
        cputime.collect(tmp_path / "h")


def test_main_fails_loudly_without_runs(tmp_path, capsys):
    assert cputime.main([str(tmp_path)]) == 1
    assert "cputime:" in capsys.readouterr().err


def test_a_stopped_deck_counts_its_wall_time(tmp_path):
    # The deck asks for the note, and its log ends before it: a time-out
    folder = deck_run(tmp_path, "front_offset", "typical_sample_4", "Note: Starting source stepping\n")
    (folder / "run.sp").write_text("* deck\n.control\nshell python3 /root/sokami/cpu_note.py ngspice\n.endc\n")
    assert cputime.run_seconds(folder) == (pytest.approx(3600.0), "wall, stopped")

    # A deck that never asks for the note still fails
    (folder / "run.sp").write_text("* deck\n.control\nrusage all\n.endc\n")
    with pytest.raises(cputime.TimeError, match="no CPU note"):
        cputime.run_seconds(folder)


def test_a_stopped_command_counts_its_wall_time(tmp_path):
    folder = command_run(tmp_path, "lane", "cold", "note: ngspice took 0.1 CPU minutes\n")
    with pytest.raises(cputime.TimeError, match="0 CPU notes"):
        cputime.run_seconds(folder)
    (folder / "command.log.cmd").write_text("cd root && python3 -m sokami.cpu_note run python3 benches/lane.py lane\n")
    os.utime(folder / "command.log.cmd", (START, START))
    assert cputime.run_seconds(folder) == (pytest.approx(3600.0), "wall, stopped")

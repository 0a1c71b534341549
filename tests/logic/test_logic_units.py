import subprocess

import pytest

from sokami.pi_code import CODES, pi_lines
from sokami.prbs import prbs7
from tests.logic.benches import run_bench


def decoded_lines(folder):
    table = {}
    for line in run_bench("pi_decode_bench", folder).splitlines():
        if line.startswith("code "):
            _, code, _, levels = line.split()
            table[int(code)] = tuple(int(level) for level in levels)
    return table


def test_pi_decode_matches_the_code_map(tmp_path):
    table = decoded_lines(tmp_path)
    assert sorted(table) == list(range(CODES))
    for code in range(CODES):
        assert table[code] == pi_lines(code), code


def test_pi_decode_comparison_sees_a_swapped_sign():
    # Code 24 with SI and SQ swapped is the line set of a different quadrant
    lines = list(pi_lines(24))
    lines[16], lines[17] = lines[17], lines[16]
    assert tuple(lines) != pi_lines(24)
    assert tuple(lines) in {pi_lines(code) for code in range(CODES)}


@pytest.mark.parametrize("seed", [0x7F, 0x01, 0x5A])
def test_prbs_generator_matches_the_reference(tmp_path, seed):
    reference = prbs7(7 + 20 * 32, seed=seed)
    history = sum(bit << index for index, bit in enumerate(reference[:7]))
    groups = [line for line in run_bench("prbs_bench", tmp_path, [f"+history={history}"]).splitlines()
              if set(line) <= {"0", "1"} and len(line) == 32]
    assert len(groups) == 20
    generated = [int(bit) for group in groups for bit in group]
    assert generated == reference[7:]


def test_prbs_bench_needs_its_history(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run_bench("prbs_bench", tmp_path)


def accumulator_values(folder, addends):
    values, pendings, loaded = [], [], None
    for line in run_bench("accumulator_bench", folder, [f"+addends={addends}"]).splitlines():
        words = line.split()
        if words[:1] == ["value"]:
            values.append(int(words[1]))
            pendings.append(int(words[3]))
        elif words[:1] == ["loaded"]:
            loaded = int(words[1])
    return values, pendings, loaded


def test_accumulator_sums_with_a_late_carry(tmp_path):
    values, pendings, loaded = accumulator_values(tmp_path, 10)
    # Three additions of 100 pass 256: the low byte wraps and the carry lands a cycle later
    assert values[1] == 200 and pendings[1] == 0
    assert values[2] == 300 - 256 and pendings[2] == 1
    assert values[3] == 400
    assert values[-1] == 1000 and pendings[-1] == 0
    assert loaded == 5


def test_accumulator_saturates(tmp_path):
    values, _, _ = accumulator_values(tmp_path, 700)
    # 70000 is beyond 16 bits
    assert values[-1] == 0xFFFF
    assert max(values) == 0xFFFF
    assert values[654] < 0xFFFF


def cdr_updates(folder, plusargs):
    updates = []
    for line in run_bench("cdr_bench", folder, plusargs).splitlines():
        words = line.split()
        if words[:1] == ["update"]:
            updates.append((int(words[3]), int(words[5]), int(words[7])))
    return updates


@pytest.mark.parametrize("pattern, up, down", [
    ("3,2,2,2", 1, 0),      # 9 over four groups: past the margin of 8
    ("2,2,2,2", 0, 0),      # 8: within it
    ("-3,-2,-2,-2", 0, 1),
    ("-2,-2,-2,-2", 0, 0),
])
def test_cdr_votes_past_the_margin_of_four_groups(tmp_path, pattern, up, down):
    updates = cdr_updates(tmp_path, [f"+pattern={pattern}", "+updates=8"])
    assert len(updates) == 8
    # The first updates still hold groups from the reset
    assert all(vote[:2] == (up, down) for vote in updates[3:])


def test_cdr_vote_window_is_four_groups(tmp_path):
    # One group of 9 among zeros reaches the vote of two updates, 64 UI apart
    updates = cdr_updates(tmp_path, ["+pulse=9", "+updates=12"])
    assert sum(up for up, _, _ in updates) == 2
    assert sum(down for _, down, _ in updates) == 0


@pytest.mark.parametrize("acquire, per_vote", [(True, 8), (False, 1)])
def test_cdr_integral_step_while_acquiring_and_tracking(tmp_path, acquire, per_vote):
    plusargs = ["+pattern=3,3,3,3", "+updates=64"] + (["+acquire"] if acquire else [])
    updates = cdr_updates(tmp_path, plusargs)
    votes = sum(up for up, _, _ in updates)
    assert votes >= 60
    # The register reads in 1/1024 code, its steps are in 1/4096
    assert updates[-1][2] == votes * per_vote // 4

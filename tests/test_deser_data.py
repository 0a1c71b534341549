import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("deser_data", ROOT / "benches" / "deser_data.py")
deser_data = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(deser_data)


def level_at(points, phase):
    times, values = zip(*points)
    return np.interp(phase, times, values)


def test_deck_holds_what_the_generator_writes():
    deck = (ROOT / "benches" / "deser.sp").read_text().split("\n")
    start = deck.index(deser_data.BEGIN)
    end = deck.index(deser_data.END)
    assert deck[start:end + 1] == deser_data.lines()


def test_one_prbs7_period_at_the_bit_centres():
    points = deser_data.levels()
    centres = deser_data.CROSSING + (np.arange(127) + 0.5) * deser_data.UNIT_INTERVAL
    sent = level_at(points, centres)
    assert set(sent) == {0.0, 1.0}
    sent = sent.astype(int)
    # Start state 0101101, then b[n] = b[n - 6] xor b[n - 7]
    assert list(sent[:7]) == [0, 1, 0, 1, 1, 0, 1]
    assert np.all(sent[7:] == sent[1:-6] ^ sent[:-7])
    assert sent.sum() == 64


def test_edges_cross_mid_ramp_45_ps_after_the_clock():
    points = deser_data.levels()
    # Bit 0 is low after the period's last bit, which is high
    assert points[0] == (0.0, 1)
    assert level_at(points, 70e-12) == pytest.approx(0.5)
    assert level_at(points, 45e-12) == pytest.approx(1.0)
    assert level_at(points, 95e-12) == pytest.approx(0.0, abs=1e-9)
    assert level_at(points, 60e-12) == pytest.approx(0.7)
    # The period closes on the level that it opens with
    assert points[-1] == (127 * 500e-12, 1)

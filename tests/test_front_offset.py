"""front_offset deck: the FTRIM search and its figures, on an ideal front end with known offsets."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from test_front_decks import KIT as DECK_KIT
from test_front_decks import failed, run_deck

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# Plain stand-ins for the cells around rx_front
KIT = DECK_KIT + """
.subckt rx_lvlshift A Y YB VCC VDD VSS
Ry A Y 1k
Ryb VCC YB 1k
.ends rx_lvlshift
.subckt rx_sampler DP DN CKP CKN QP QN S SB M0 M0B M1 M1B M2 M2B M3 M3B VBT VCC VSS
Rdp DP VSS 100k
Rdn DN VSS 100k
Rqp QP VSS 1k
Rqn QN VSS 1k
.ends rx_sampler
"""

CHANNEL = """
.subckt channel INP INN OUTP OUTN
Rp INP OUTP 1
Rn INN OUTN 1
.ends channel
"""

PORTS = ("RXP RXN SP SN CTLE1_0 CTLE1_1 CTLE1_2 CTLE2_0 CTLE2_1 CTLE2_2 CAL"
         " FTRIM_0 FTRIM_1 FTRIM_2 FTRIM_3 FTRIM_4 BIAS_OK VBT VCC VDD VSS")

STEP = 2e-3


def front(offsets, step=STEP, leak=0.0, ports=PORTS, broken=None):
    """An ideal rx_front whose offset at SP, SN is the CTLE2 code's own offset
    plus step times the signed FTRIM code. With CAL low it passes the pads; with
    CAL high it passes leak times the pads. At `broken`, a (CTLE2 code, FTRIM
    code) pair, the operating point has no solution."""
    first, second, third, fourth = (f"{value:.6g}" for value in offsets)
    failure = ""
    if broken:
        code, trim = broken
        failure = (f"Bbroken BROKEN VSS V = sqrt(1 - 2*(abs(V(CODE) - {code}) < 0.5)"
                   f"*(abs(V(TRIM) - {trim}) < 0.5)) - 1")
    return f"""
.subckt rx_front {ports}
Vcm CM VSS 2
Rtp RXP CM 50
Rtn RXN CM 50
Rvbt VBT VSS 1k
Rok BIAS_OK VSS 1k
Bcode CODE VSS V = u(V(CTLE2_0) - 0.6) + 2*u(V(CTLE2_1) - 0.6) + 4*u(V(CTLE2_2) - 0.6)
Bmagnitude MAG VSS V = u(V(FTRIM_0) - 0.6) + 2*u(V(FTRIM_1) - 0.6) + 4*u(V(FTRIM_2) - 0.6) + 8*u(V(FTRIM_3) - 0.6)
Btrim TRIM VSS V = V(MAG)*(1 - 2*u(V(FTRIM_4) - 0.6))
Bown OWN VSS V = V(CODE) < 0.5 ? {first} : V(CODE) < 1.5 ? {second} : V(CODE) < 4.5 ? {third} : {fourth}
Bcal PASS VSS V = u(V(CAL) - 0.6) > 0.5 ? {leak} : 1
Bout OUT VSS V = V(OWN) + {step}*V(TRIM) + V(PASS)*V(RXP, RXN)
Vcm2 CM2 VSS 2.3
Esp SP CM2 OUT VSS 0.5
Esn SN CM2 OUT VSS -0.5
{failure}
.ends rx_front
"""


def run(fixture, tmp_path, channel=CHANNEL):
    # As signoff does, for the CPU note at the end of the control section
    text = (ROOT / "benches" / "front_offset.sp").read_text().replace("$ROOT", str(ROOT))
    assert ".include spice/rx_front.spice" in text
    assert ".include build/channel/channel.spice" in text
    assert ".include benches/env/supply.spice" in text
    text = text.replace(".include spice/rx_front.spice", KIT + fixture)
    text = text.replace(".include build/channel/channel.spice", channel)
    text = text.replace(".include benches/env/supply.spice", f".include {ROOT / 'benches/env/supply.spice'}")
    title, body = text.split("\n", 1)
    path = tmp_path / "front_offset.sp"
    path.write_text(title + "\n.param vdd=1.2 vcc=2.5\n" + body)
    return run_deck(path)


def expected(offsets, step=STEP):
    """The lowest code in -15..15 whose offset is not negative, or +15."""
    chosen, residual = [], []
    for own in offsets:
        code = next((code for code in range(-15, 16) if own + step * code >= 0), 15)
        chosen.append(code)
        residual.append(own + step * code)
    return chosen, residual


def searched_points(offsets, step=STEP):
    """Windows of the search: a binary search at CTLE2 code 0 from
    FTRIM 0, a walk from the code chosen before at each later code, and the
    line at its other level."""
    points = 0
    low, high = -16, 16
    while True:
        trim = (low + high) // 2 if high - low > 1 else 15
        points += 1
        if high - low <= 1:
            high = 15
            break
        if offsets[0] + step * trim >= 0:
            high = trim
        else:
            low = trim
        if high - low <= 1 and high < 16:
            break
    for own in offsets[1:]:
        trim, direction = high, 0
        while True:
            points += 1
            positive = own + step * trim >= 0
            if direction == 0:
                direction = -1 if positive else 1
            if positive:
                high = trim
                if direction > 0:
                    break
            elif direction < 0:
                break
            if direction < 0 and trim <= -15:
                break
            if direction > 0 and trim >= 15:
                high = 15
                break
            trim += direction
    return points + 1


@pytest.mark.parametrize("offsets", [(-7.3e-3, -2.1e-3, 5.5e-3, -9.9e-3), (4.1e-3, 9.9e-3, -6.5e-3, 0.3e-3)])
def test_search_finds_the_sign_change_at_every_code(tmp_path, offsets):
    figures, log = run(front(offsets), tmp_path)
    assert not failed(figures, log, "offset_max_mv")
    chosen, residual = expected(offsets)
    for index, code in enumerate((0, 1, 4, 7)):
        assert figures[f"trim_code{code}"] == chosen[index]
        assert figures[f"offset_code{code}_mv"] == pytest.approx(1000 * residual[index], abs=1e-3)
    assert figures["offset_max_mv"] == pytest.approx(1000 * max(abs(value) for value in residual), abs=1e-3)
    assert figures["offset_untrimmed_mv"] == pytest.approx(1000 * offsets[0], abs=1e-3)
    assert figures["search_points"] == searched_points(offsets)


@pytest.mark.parametrize("offsets", [(-0.1e-3, -1.9e-3, -1.5e-3, -1.7e-3), (-1.7e-3, -1.5e-3, -1.9e-3, -0.1e-3)])
def test_largest_residual_is_taken_in_either_order(tmp_path, offsets):
    figures, log = run(front(offsets), tmp_path)
    assert not failed(figures, log, "offset_max_mv")
    assert figures["offset_max_mv"] == pytest.approx(1.9, abs=1e-3)


def test_trim_of_the_wrong_sign_is_not_hidden(tmp_path):
    figures, log = run(front((-7.3e-3, -2.1e-3, 5.5e-3, -9.9e-3), step=-STEP), tmp_path)
    assert not failed(figures, log, "offset_max_mv")
    assert figures["offset_max_mv"] > 30


def test_offset_beyond_the_range_is_reported(tmp_path):
    figures, log = run(front((-40e-3, -40e-3, -40e-3, -40e-3)), tmp_path)
    assert figures["trim_code0"] == 15
    assert figures["offset_max_mv"] == pytest.approx(10, abs=1e-3)


def test_line_reaches_the_pads_and_cal_keeps_it_out(tmp_path):
    figures, log = run(front((0.5e-3, 0.5e-3, 0.5e-3, 0.5e-3)), tmp_path)
    assert not failed(figures, log, "cal_leak_mv")
    # 0.8 V open circuit into 50 + 1 + 50 + 50 + 1 + 50 ohm
    assert figures["line_level_mv"] == pytest.approx(1000 * 0.8 * 100 / 202, rel=1e-3)
    assert figures["cal_leak_mv"] < 1e-3


def test_cal_leak_is_measured(tmp_path):
    figures, log = run(front((0.5e-3, 0.5e-3, 0.5e-3, 0.5e-3), leak=0.01), tmp_path)
    pads = 0.8 * 100 / 202
    assert figures["cal_leak_mv"] == pytest.approx(1000 * 0.01 * 2 * pads, rel=1e-3)


def test_front_without_the_trim_ports_fails(tmp_path):
    old_ports = "RXP RXN SP SN CTLE1_0 CTLE1_1 CTLE1_2 CTLE2_0 CTLE2_1 CTLE2_2 CAL BIAS_OK VBT VCC VDD VSS"
    fixture = front((0.5e-3, 0.5e-3, 0.5e-3, 0.5e-3), ports=old_ports)
    figures, log = run(fixture, tmp_path)
    assert failed(figures, log, "offset_max_mv")


def test_missing_channel_fails(tmp_path):
    figures, log = run(front((0.5e-3, 0.5e-3, 0.5e-3, 0.5e-3)), tmp_path, channel="")
    assert failed(figures, log, "offset_max_mv")


# The walk at CTLE2 code 4 starts from code 1's choice, FTRIM 2, so the search
# reaches the broken point after it has good values at codes 0 and 1
def test_point_without_a_solution_ends_the_run(tmp_path):
    offsets = (-7.3e-3, -2.1e-3, 5.5e-3, -9.9e-3)
    assert expected(offsets)[0][:2] == [4, 2]
    figures, log = run(front(offsets, broken=(4, 2)), tmp_path)
    assert failed(figures, log, "offset_max_mv")
    assert "at CTLE2 code 4 and FTRIM 2" in log
    assert not any(name.startswith(("offset_", "trim_")) for name in figures)


def test_broken_point_off_the_search_path_is_not_visited(tmp_path):
    offsets = (-7.3e-3, -2.1e-3, 5.5e-3, -9.9e-3)
    figures, log = run(front(offsets, broken=(4, 12)), tmp_path)
    assert not failed(figures, log, "offset_max_mv")
    assert figures["trim_code4"] == expected(offsets)[0][2]

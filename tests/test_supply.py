"""The one bench supply network, and the supply gain that frontend_ac prints."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from test_front_decks import KIT, PARTS, ac_front, failed, run_deck

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = "benches/env/supply.spice"


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# Supply gain

def stand_in_supply(vcc=(1e-9, 0.1, 100e-12), vdd=(1e-9, 0.1, 100e-12), stimulus=True):
    """bench_supply as a series L and R into C on each rail, with the real ports."""
    lines = [".subckt bench_supply VCC_SLICE VDD_SLICE VCC_NEIGH VDD_NEIGH VSS ripple_vpp=0.05",
             "Vvcc vcc_source VSS dc {vcc} sin({vcc} {ripple_vpp/2} 200meg 0 0 0)",
             "Vvdd vdd_source VSS dc {vdd}"]
    for rail, (inductance, resistance, capacitance) in (("vcc", vcc), ("vdd", vdd)):
        if stimulus:
            lines.append(f"V{rail}_ac {rail}_board {rail}_source dc 0 ac 0")
        else:
            lines.append(f"V{rail}_wire {rail}_board {rail}_source 0")
        lines += [f"L{rail} {rail}_board {rail}_mid {inductance}",
                  f"R{rail} {rail}_mid {rail.upper()}_SLICE {resistance}",
                  f"C{rail} {rail.upper()}_SLICE VSS {capacitance}"]
    lines += ["Rneigh_vcc VCC_NEIGH VSS 1k", "Rneigh_vdd VDD_NEIGH VSS 1k", ".ends bench_supply"]
    return "\n".join(lines) + "\n"


def run_supply(tmp_path, supply_text):
    """frontend_ac on the ideal front of test_front_decks and a stand-in supply."""
    # As signoff does, for the CPU note at the end of the control section
    text = (ROOT / "benches" / "frontend_ac.sp").read_text().replace("$ROOT", str(ROOT))
    for part in PARTS:
        text = text.replace(f".include {part}", (ROOT / part).read_text())
    text = text.replace(".include spice/rx_front.spice", KIT + ac_front())
    (tmp_path / "supply.spice").write_text(supply_text)
    assert f".include {SUPPLY}" in text
    text = text.replace(f".include {SUPPLY}", f".include {tmp_path / 'supply.spice'}")
    text = text.replace(".include benches/env/samplers.spice", f".include {ROOT / 'benches/env/samplers.spice'}")
    title, body = text.split("\n", 1)
    path = tmp_path / "frontend_ac.sp"
    path.write_text(title + "\n.param vdd=1.2 vcc=2.5\n" + body)
    return run_deck(path)


def sampled_peak(inductance, resistance, capacitance):
    """Largest gain of the series RLC on the deck's grid, 100 points a decade from 10 MHz to 2 GHz."""
    frequency = 10e6 * 10 ** (np.arange(0, int(100 * math.log10(200)) + 1) / 100)
    s = 2j * math.pi * frequency[frequency <= 2e9 * (1 + 1e-9)]
    return float(np.max(np.abs(1 / (1 + s * resistance * capacitance + s * s * inductance * capacitance))))


# 1 nH into 20 pF behind 2 ohm peaks at 1.1 GHz; behind 8 ohm it is damped to
# about 1.3; 2 pF puts the peak at 3.6 GHz, past the band, where the figure is
# the gain at 2 GHz
RINGING = (1e-9, 2.0, 20e-12)
DAMPED = (1e-9, 8.0, 20e-12)
ABOVE = (1e-9, 2.0, 2e-12)


@needs_ngspice
@pytest.mark.parametrize("vcc, vdd", [(RINGING, DAMPED), (DAMPED, RINGING), (ABOVE, DAMPED)])
def test_supply_gain_is_the_peak_of_each_rail(tmp_path, vcc, vdd):
    figures, log = run_supply(tmp_path, stand_in_supply(vcc=vcc, vdd=vdd))
    assert not failed(figures, log, "supply_gain_peak")
    assert figures["supply_gain_peak"] == pytest.approx(sampled_peak(*vcc), rel=0.005)
    assert figures["supply_gain_peak_vdd"] == pytest.approx(sampled_peak(*vdd), rel=0.005)
    # The peaking and the pole of the front end are unchanged by the supply runs
    assert figures["peaking_top_db"] == pytest.approx(figures["gain_top_8g_db"] - figures["gain_top_dc_db"])


@needs_ngspice
def test_supply_gain_of_the_ringing_case_is_well_over_the_limit(tmp_path):
    figures, _ = run_supply(tmp_path, stand_in_supply(vcc=RINGING))
    assert sampled_peak(*RINGING) > 3
    assert figures["supply_gain_peak"] > 3


@needs_ngspice
def test_supply_gain_fails_without_the_stimulus(tmp_path):
    figures, log = run_supply(tmp_path, stand_in_supply(stimulus=False))
    assert failed(figures, log, "supply_gain_peak")
    assert failed(figures, log, "supply_gain_peak_vdd")


@needs_ngspice
def test_supply_gain_fails_without_the_network(tmp_path):
    text = stand_in_supply().replace("vcc_board", "vcc_node")
    figures, log = run_supply(tmp_path, text)
    assert failed(figures, log, "supply_gain_peak")


# Every deck takes the one network

def expanded(path, title=True):
    """A deck's text without its title line, with the bench parts of benches/env that it includes."""
    text = path.read_text()
    if title:
        text = text.split("\n", 1)[-1]
    for include in re.findall(r"^\.include\s+(benches/env/\S+)", text, flags=re.M | re.I):
        text += "\n" + expanded(ROOT / include, title=False)
    return text


def has_supply(text):
    return bool(re.search(r"\bvcc\b|\bvdd\b|\{vcc\}|\{vdd\}", text, flags=re.I))


def elements(text):
    """Element lines of the deck itself, outside subcircuits and the control section."""
    lines, depth, control = [], 0, False
    for line in text.splitlines():
        word = line.strip().split(" ")[0].lower() if line.strip() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif not control and depth == 0 and word and word[0].isalpha():
            lines.append(line.strip().lower().split())
    return lines


def supply_faults(text):
    faults = []
    if SUPPLY not in text:
        faults.append(f"does not include {SUPPLY}")
    instances = [fields for fields in elements(text) if "bench_supply" in fields]
    if len(instances) != 1:
        faults.append(f"has {len(instances)} bench_supply instances")
    for fields in elements(text):
        if fields[0].startswith("l"):
            faults.append(f"has its own inductor {fields[0]}")
        if fields[0].startswith("v") and len(fields) > 2:
            nodes = set(fields[1:3])
            if nodes & {"vcc", "vdd"} and nodes & {"0", "vss"}:
                faults.append(f"has its own supply source {fields[0]}")
    return faults


DECKS = sorted(path.name for path in (ROOT / "benches").glob("*.sp"))


@pytest.mark.parametrize("deck", DECKS)
def test_every_deck_with_a_supply_takes_the_bench_network(deck):
    text = expanded(ROOT / "benches" / deck)
    if not has_supply(text):
        pytest.skip(f"{deck} has no supply")
    assert supply_faults(text) == []


def test_the_deck_check_finds_a_supply_of_its_own():
    own = "* deck\nVvcc vcc_board 0 {vcc}\nLvcc vcc_board VCC 1n\nXdecap VCC 0 cap_cmim m=20\n"
    assert has_supply(own)
    assert supply_faults(own) == ["does not include benches/env/supply.spice", "has 0 bench_supply instances",
                                  "has its own inductor lvcc"]
    ideal = f".include {SUPPLY}\nVcc VCC 0 {{vcc}}\nXsupply VCC VDD VN VDN 0 bench_supply\n"
    assert supply_faults(ideal) == ["has its own supply source vcc"]
    good = f".include {SUPPLY}\nXsupply VCC VDD VN VDN 0 bench_supply\n.control\nlet l = 1\n.endc\n"
    assert supply_faults(good) == []


def test_the_decks_with_supplies_are_found():
    assert {"front_offset.sp", "pi_step.sp", "deser.sp", "frontend_ac.sp", "return_loss.sp", "lvlshift.sp", "sampler.sp", "deser_capture.sp"} <= set(DECKS)


def test_the_characterisation_takes_the_bench_network():
    from model import characterise
    text = "\n".join(characterise.supply_lines())
    assert str(ROOT / SUPPLY) in text
    assert supply_faults(text.replace(str(ROOT / SUPPLY), SUPPLY)) == []


"""Front-end deck measurements, run on ideal fronts with known answers."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sokami import vce_scan

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# Plain stand-ins for the kit cells that the decks use around rx_front
KIT = """
.subckt cap_cmim PLUS MINUS w=1e-6 l=1e-6 m=1
C1 PLUS MINUS {1.5e-3*w*l*m}
.ends cap_cmim
.subckt cparasitic PLUS MINUS c=0
C1 PLUS MINUS {c}
.ends cparasitic
.subckt npn13G2 C B E S Nx=1
R1 B E 1meg
.ends npn13G2
.subckt rppd P M S w=1e-6 l=1e-6 m=1 b=0
R1 P M {260*l/w/m}
.ends rppd
.subckt rx_sampler DP DN CKP CKN QP QN S SB M0 M0B M1 M1B M2 M2B M3 M3B VBT VCC VSS
R1 QP VSS 1k
R2 QN VSS 1k
.ends rx_sampler
"""

ENVIRONMENT = ("benches/env/supply.spice", "benches/env/samplers.spice")

# Matched lossless lines in place of the channel models, a delay each. Without
# rel=10 the lines' breakpoints stall the time step on these ideal fronts.
LONG_DELAY = 800e-12
SHORT_DELAY = 700e-12


def ideal_channel(name, delay):
    return "\n".join([f".subckt {name} INP INN OUTP OUTN",
                      f"Tp INP 0 OUTP 0 z0=50 td={delay:.6g} rel=10",
                      f"Tn INN 0 OUTN 0 z0=50 td={delay:.6g} rel=10",
                      f".ends {name}"])


CHANNELS = {"build/channel/channel.spice": ideal_channel("channel", LONG_DELAY),
            "build/channel/channel_3db.spice": ideal_channel("channel_3db", SHORT_DELAY)}

# Our own bench parts that a deck includes, inlined before the fixture goes in
PARTS = ("benches/env/front_ac.spice", "benches/env/ctle1_tracking.control")

PORTS = ("RXP RXN SP SN CTLE1_0 CTLE1_1 CTLE1_2 CTLE2_0 CTLE2_1 CTLE2_2 CAL"
         " FTRIM_0 FTRIM_1 FTRIM_2 FTRIM_3 FTRIM_4 BIAS_OK VBT VCC VDD VSS")

# The decks set their codes on the code bits' sources, so the ideal fronts
# read the codes from those bits: CTLE2's top bit, and CTLE1's whole code
TOP = "(V(CTLE2_2) > 0.6)"
CTLE1_CODE = "floor((V(CTLE1_0)+2*V(CTLE1_1)+4*V(CTLE1_2))/1.2+0.5)"



def run_deck(path):
    """Figures printed as `name = value` by an ngspice run of a deck, and its log."""
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)", log, flags=re.M):
        try:
            figures[name] = float(value.rstrip(","))
        except ValueError:
            figures[name] = math.nan
    return figures, log

def front(stage1, stage2, stage3, termination="50", inner=("S1", "S2"), extra=(), output=None):
    """An ideal rx_front: termination to a 2 V common mode and three stages.

    Each stage is SPICE text that drives node OUT, single-ended, from the
    differential input IN_P, IN_N. Two sources split OUT about 2 V again.
    `output` gives SP and SN a source resistance and a capacitance.
    """
    first, second = inner
    lines = [f".subckt rx_front {PORTS}", "Vcm CM VSS 2"]
    if isinstance(termination, tuple):
        top, low = termination
        lines += [f"Btp RXP CM I = V(RXP,CM)/({TOP} ? {top} : {low})",
                  f"Btn RXN CM I = V(RXN,CM)/({TOP} ? {top} : {low})"]
    else:
        lines += [f"Rtp RXP CM {{{termination}}}", f"Rtn RXN CM {{{termination}}}"]
    lines += ["Rvbt VBT VSS 1k", "Rok BIAS_OK VSS 1k"]
    chain = [(stage1, ("RXP", "RXN"), (f"{first}P", f"{first}N")),
             (stage2, (f"{first}P", f"{first}N"), (f"{second}P", f"{second}N")),
             (stage3, (f"{second}P", f"{second}N"), ("SPI", "SNI") if output else ("SP", "SN"))]
    for index, (text, (in_p, in_n), (out_p, out_n)) in enumerate(chain, start=1):
        lines.append(text.replace("IN_P", in_p).replace("IN_N", in_n).replace("OUT", f"O{index}"))
        lines.append(f"E{index}p {out_p} CM O{index} VSS 0.5")
        lines.append(f"E{index}n {out_n} CM O{index} VSS -0.5")
    if output:
        resistance, capacitance = output
        if isinstance(resistance, tuple):
            top, low = resistance
            lines += [f"Bop SPI SP I = V(SPI,SP)/({TOP} ? {top} : {low})",
                      f"Bon SNI SN I = V(SNI,SN)/({TOP} ? {top} : {low})"]
        else:
            lines += [f"Rop SPI SP {{{resistance}}}", f"Ron SNI SN {{{resistance}}}"]
        lines += [f"Cop SP VSS {{{capacitance}}}", f"Con SN VSS {{{capacitance}}}"]
    lines.extend(extra)
    lines.append(".ends rx_front")
    return "\n".join(lines)


def transfer(name, numerator, denominator):
    """An s_xfer stage; coefficients run from the highest power of s down."""
    def vector(values):
        return "[" + " ".join(f"{value:.9g}" for value in values) + "]"
    return (f"A{name} %vd(IN_P IN_N) %v(OUT) x{name}\n"
            f".model x{name} s_xfer(num_coeff={vector(numerator)} den_coeff={vector(denominator)})")


def gain(name, value):
    return f"E{name} OUT VSS IN_P IN_N {{{value}}}"


def run(deck, fixture, tmp_path, name=None, channels=None):
    """Run a deck on a fixture; returns the printed figures and the log."""
    # As signoff does, for the CPU note at the end of the control section
    text = (ROOT / "benches" / deck).read_text().replace("$ROOT", str(ROOT))
    for include, channel in (channels or CHANNELS).items():
        text = text.replace(f".include {include}", channel)
    for part in PARTS:
        text = text.replace(f".include {part}", (ROOT / part).read_text())
    assert ".include spice/rx_front.spice" in text
    text = text.replace(".include spice/rx_front.spice", KIT + fixture)
    for environment in ENVIRONMENT:
        text = text.replace(f".include {environment}", f".include {ROOT / environment}")
    title, body = text.split("\n", 1)
    path = tmp_path / (name or deck)
    path.write_text(title + "\n.param vdd=1.2 vcc=2.5\n" + body)
    return run_deck(path)


def failed(figures, log, name):
    """How signoff sees a run: an ngspice error, or a figure missing or not finite."""
    return bool(re.search(r"error", log, flags=re.I)) or not math.isfinite(figures.get(name, math.nan))


def response(frequency, numerator, denominator):
    s = 2j * math.pi * frequency
    return np.polyval(numerator, s) / np.polyval(denominator, s)


def tau(frequency):
    return 1 / (2 * math.pi * frequency)


# frontend_ac

POLE = 3e9
ZERO = 2.4e9
FAR = 300e9
CTLE2_ZERO = 1e9
CTLE2_POLE = 10e9


def ac_front(zero=ZERO, pole=POLE, inner=("S1", "S2"), moved=None, output=(50, 20e-15)):
    """Ideal front at frontend_ac's codes; `moved` gives CTLE1 codes their own zero."""
    stage3 = "\n".join([
        transfer("3", [tau(CTLE2_ZERO), 1], [tau(CTLE2_POLE), 1]).replace("%v(OUT)", "%v(PEAK)"),
        f"B3a OUT FLAT V = V(PEAK,VSS)*({TOP} ? 1 : 0)",
        f"B3b FLAT VSS V = V(IN_P,IN_N)*({TOP} ? 0 : 1)",
    ])
    stage2 = transfer("2", [tau(zero), 1], [tau(FAR), 1])
    if moved:
        # A stage for each moved code beside the common one, and the code picks
        blocks = [stage2.replace("%v(OUT)", "%v(OUT_COMMON)")]
        picked = []
        for code, value in moved.items():
            blocks.append(transfer(f"2c{code}", [tau(value), 1], [tau(FAR), 1])
                          .replace("%v(OUT)", f"%v(OUT_CODE{code})"))
            picked.append((f"V(OUT_CODE{code})", f"({CTLE1_CODE} == {code})"))
        common = " && ".join(f"!{condition}" for _, condition in picked)
        terms = " + ".join(f"{node}*({condition} ? 1 : 0)" for node, condition in picked)
        blocks.append(f"B2pick OUT VSS V = V(OUT_COMMON)*(({common}) ? 1 : 0) + {terms}")
        stage2 = "\n".join(blocks)
    return front(transfer("1", [1], [tau(pole), 1]), stage2, stage3, inner=inner, output=output)


def measured_zero(zero):
    """Where stage 2 has risen 3 dB, with its far pole."""
    grid = np.linspace(0.5 * zero, 2 * zero, 200001)
    rise = 20 * np.log10(abs(response(grid, [tau(zero), 1], [tau(FAR), 1])))
    return grid[np.argmax(rise >= 10 * math.log10(2))]


def expected_ac(zero=ZERO, pole=POLE):
    def total(frequency, top):
        h = response(frequency, [1], [tau(pole), 1]) * response(frequency, [tau(zero), 1], [tau(FAR), 1])
        if top:
            h = h * response(frequency, [tau(CTLE2_ZERO), 1], [tau(CTLE2_POLE), 1])
        return abs(h)
    top = 20 * math.log10(total(8e9, True) / total(1e6, True))
    low = 20 * math.log10(total(8e9, False) / total(1e6, False))
    return top, low, measured_zero(zero) / pole


def test_frontend_ac_reads_peaking_and_ratio(tmp_path):
    figures, log = run("frontend_ac.sp", ac_front(), tmp_path)
    assert not failed(figures, log, "peaking_top_db")
    top, low, ratio = expected_ac()
    assert figures["peaking_top_db"] == pytest.approx(top, abs=0.05)
    assert figures["peaking_low_db"] == pytest.approx(low, abs=0.05)
    assert figures["zero_pole_ratio"] == pytest.approx(ratio, rel=0.01)
    assert figures["input_pole_ghz"] == pytest.approx(POLE / 1e9, rel=0.01)


def test_frontend_ac_ratio_is_zero_over_pole_not_the_reverse(tmp_path):
    figures, _ = run("frontend_ac.sp", ac_front(zero=3.6e9, pole=2.4e9), tmp_path)
    assert figures["zero_pole_ratio"] == pytest.approx(expected_ac(zero=3.6e9, pole=2.4e9)[2], rel=0.01)
    assert figures["zero_pole_ratio"] > 1.4


# The farthest code sits first or last in the sweep, above or below 1, with a
# nearer code of the other sign at the other end
@pytest.mark.parametrize("moved, worst", [
    ({7: 1.3 * POLE, 0: 0.85 * POLE}, 1.3 * POLE),
    ({0: 1.3 * POLE, 7: 0.85 * POLE}, 1.3 * POLE),
    ({7: 0.7 * POLE, 0: 1.25 * POLE}, 0.7 * POLE),
    ({0: 0.7 * POLE, 7: 1.25 * POLE}, 0.7 * POLE),
])
def test_frontend_ac_ratio_is_the_code_farthest_from_one(tmp_path, moved, worst):
    figures, log = run("frontend_ac.sp", ac_front(zero=POLE, moved=moved), tmp_path)
    assert not failed(figures, log, "zero_pole_ratio")
    assert figures["zero_pole_ratio"] == pytest.approx(measured_zero(worst) / POLE, rel=0.01)
    notes = re.findall(r"^note: CTLE1 code (\d), .*: (\S+)$", log, flags=re.M)
    assert [int(code) for code, _ in notes] == [7, 6, 5, 4, 3, 2, 1, 0]
    for code, ratio in notes:
        expected = measured_zero(moved.get(int(code), POLE)) / POLE
        assert float(ratio) == pytest.approx(expected, rel=0.01)


def test_frontend_ac_fails_without_the_inner_nodes(tmp_path):
    figures, log = run("frontend_ac.sp", ac_front(inner=("T1", "T2")), tmp_path)
    assert failed(figures, log, "zero_pole_ratio")


# The output pole of each code is 1/(2 pi R C), with the deck's 8 fF of wire
# beside C; the worse code comes first or last
@pytest.mark.parametrize("top, low", [(80.0, 120.0), (120.0, 80.0)])
def test_frontend_ac_reads_the_output_pole_of_either_code(tmp_path, top, low):
    def pole_ghz(resistance):
        return 1 / (2 * math.pi * resistance * (100e-15 + 8e-15)) / 1e9
    fixture = ac_front(output=((top, low), 100e-15))
    figures, log = run("frontend_ac.sp", fixture, tmp_path)
    assert not failed(figures, log, "ctle2_pole_ghz")
    assert figures["ctle2_pole_top_ghz"] == pytest.approx(pole_ghz(top), rel=0.01)
    assert figures["ctle2_pole_low_ghz"] == pytest.approx(pole_ghz(low), rel=0.01)
    assert figures["ctle2_pole_ghz"] == pytest.approx(pole_ghz(120.0), rel=0.01)


def test_frontend_ac_output_pole_fails_on_an_ideal_output(tmp_path):
    figures, log = run("frontend_ac.sp", ac_front(output=None), tmp_path)
    assert failed(figures, log, "ctle2_pole_ghz")


# ctle1_ac and ctle2_ac

def test_ctle1_ac_reads_the_ratio_farthest_from_one(tmp_path):
    moved = {7: 1.3 * POLE, 0: 0.85 * POLE}
    figures, log = run("ctle1_ac.sp", ac_front(zero=POLE, moved=moved), tmp_path)
    assert not failed(figures, log, "zero_pole_ratio_worst")
    assert figures["zero_pole_ratio_worst"] == pytest.approx(measured_zero(1.3 * POLE) / POLE, rel=0.01)


def test_ctle1_ac_fails_without_the_inner_nodes(tmp_path):
    figures, log = run("ctle1_ac.sp", ac_front(inner=("T1", "T2")), tmp_path)
    assert failed(figures, log, "zero_pole_ratio_worst")


def ctle2_peaking(top):
    """8 GHz over DC of the ideal stage 3 alone."""
    if not top:
        return 0.0
    def gain(frequency):
        return abs(response(frequency, [tau(CTLE2_ZERO), 1], [tau(CTLE2_POLE), 1]))
    return 20 * math.log10(gain(8e9) / gain(1e6))


def test_ctle2_ac_reads_the_stage_alone(tmp_path):
    # The input pole and the first stage's zero lie in front of the stage, so
    # a reading over the pads would differ by their 8 GHz loss
    figures, log = run("ctle2_ac.sp", ac_front(), tmp_path)
    assert not failed(figures, log, "peaking_top_db")
    assert figures["peaking_top_db"] == pytest.approx(ctle2_peaking(True), abs=0.05)
    assert figures["peaking_low_db"] == pytest.approx(ctle2_peaking(False), abs=0.05)
    assert figures["peaking_top_db"] > 10


def test_ctle2_ac_fails_without_the_inner_nodes(tmp_path):
    figures, log = run("ctle2_ac.sp", ac_front(inner=("T1", "T2")), tmp_path)
    assert failed(figures, log, "peaking_top_db")


# return_loss

def expected_return_loss(resistance):
    """Worst return loss to 8 GHz of R a side to AC ground beside 200 fF of pad."""
    frequency = np.logspace(6, math.log10(8e9), 2000)
    side = 1 / (1 / resistance + 2j * math.pi * frequency * 200e-15)
    reflection = (2 * side - 100) / (2 * side + 100)
    return float(np.min(-20 * np.log10(abs(reflection))))


@pytest.mark.parametrize("top, low", [(40.0, 30.0), (30.0, 40.0)])
def test_return_loss_takes_the_worse_code(tmp_path, top, low):
    fixture = front(gain("1", 1), gain("2", 1), gain("3", 1), termination=(top, low))
    figures, log = run("return_loss.sp", fixture, tmp_path)
    assert not failed(figures, log, "rl_min_db")
    assert figures["rl_top_db"] == pytest.approx(expected_return_loss(top), abs=0.1)
    assert figures["rl_low_db"] == pytest.approx(expected_return_loss(low), abs=0.1)
    assert figures["rl_min_db"] == pytest.approx(expected_return_loss(30.0), abs=0.1)


def test_return_loss_of_an_open_front_is_zero(tmp_path):
    fixture = front(gain("1", 1), gain("2", 1), gain("3", 1), termination="1e9")
    figures, log = run("return_loss.sp", fixture, tmp_path)
    assert figures["rl_min_db"] < 1


# front_step

LIMIT = 0.4


def step_front(sign=1.0, inner=("S1", "S2"), delay=0, offset=0, extra=()):
    """Ideal front for front_step: CTLE1 compresses, CTLE2 halves the top code
    and may add a delay (a matched line) and an offset."""
    stage2 = f"B2 OUT VSS V={{2*{LIMIT}}}*tanh(V(IN_P,IN_N)/{LIMIT})"
    scale = f"{sign}*(ctle2 > 3.5 ? 0.5 : 1)"
    if delay:
        stage3 = "\n".join([
            f"E3d D3A VSS IN_P IN_N {{2*{scale}}}",
            "R3d D3A D3B 50",
            f"T3 D3B VSS D3C VSS z0=50 td={delay} rel=10",
            "R3e D3C VSS 50",
            f"B3 OUT VSS V=V(D3C)+{offset}",
        ])
    else:
        stage3 = f"B3 OUT VSS V={{{scale}}}*V(IN_P,IN_N)+{offset}"
    return front(gain("1", 1), stage2, stage3, inner=inner, extra=extra)


def test_front_step_reads_each_stage_on_the_runs_and_the_isolated_bit(tmp_path):
    figures, log = run("front_step.sp", step_front(), tmp_path)
    assert not failed(figures, log, "isolated_bit_low_mv")
    pad = 0.4
    compressed = 2 * LIMIT * math.tanh(pad / LIMIT)
    assert figures["input_run_gain"] == pytest.approx(1, abs=0.002)
    assert figures["ctle1_run_gain"] == pytest.approx(compressed / pad, abs=0.002)
    assert figures["ctle2_run_gain"] == pytest.approx(0.5, abs=0.002)
    assert figures["input_run_gain_low"] == pytest.approx(1, abs=0.002)
    assert figures["ctle1_run_gain_low"] == pytest.approx(compressed / pad, abs=0.002)
    assert figures["ctle2_run_gain_low"] == pytest.approx(1, abs=0.002)
    assert figures["long_run_mv"] == pytest.approx(1000 * 0.5 * compressed, rel=0.01)
    assert figures["isolated_bit_mv"] == pytest.approx(1000 * 0.5 * compressed, rel=0.01)
    assert figures["long_run_low_mv"] == pytest.approx(1000 * compressed, rel=0.01)
    assert figures["isolated_bit_low_mv"] == pytest.approx(1000 * compressed, rel=0.01)
    assert figures["front_delay_ps"] == pytest.approx(0, abs=1)
    assert figures["front_delay_low_ps"] == pytest.approx(0, abs=1)


# The two lines differ in delay alone, so each code's channel delay names the
# channel that it went through
@pytest.mark.parametrize("long, short", [(LONG_DELAY, SHORT_DELAY), (SHORT_DELAY, LONG_DELAY)])
def test_front_step_takes_the_top_code_through_14db_and_the_lowest_through_3db(tmp_path, long, short):
    channels = {"build/channel/channel.spice": ideal_channel("channel", long),
                "build/channel/channel_3db.spice": ideal_channel("channel_3db", short)}
    figures, log = run("front_step.sp", step_front(), tmp_path, channels=channels)
    assert not failed(figures, log, "isolated_bit_low_mv")
    assert figures["channel_delay_ps"] == pytest.approx(1e12 * long, abs=1)
    assert figures["channel_delay_low_ps"] == pytest.approx(1e12 * short, abs=1)


def test_front_step_reads_the_bit_at_the_eye_centre_behind_the_delay(tmp_path):
    # At the driver's bit centres plus the channel's delay, 40 ps ahead of
    # the delayed bit, the output still holds the run before it, so a reading
    # that missed the front end's delay would come out negative
    figures, log = run("front_step.sp", step_front(delay="40p"), tmp_path)
    assert not failed(figures, log, "isolated_bit_mv")
    compressed = 2 * LIMIT * math.tanh(0.4 / LIMIT)
    assert figures["channel_delay_ps"] == pytest.approx(1e12 * LONG_DELAY, abs=1)
    assert figures["front_delay_ps"] == pytest.approx(40, abs=1)
    assert figures["front_delay_low_ps"] == pytest.approx(40, abs=1)
    assert figures["isolated_bit_mv"] == pytest.approx(1000 * 0.5 * compressed, rel=0.01)
    assert figures["isolated_bit_low_mv"] == pytest.approx(1000 * compressed, rel=0.01)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_front_step_takes_the_weaker_isolated_bit(tmp_path, offset):
    figures, log = run("front_step.sp", step_front(offset=offset), tmp_path)
    assert not failed(figures, log, "isolated_bit_mv")
    compressed = 2 * LIMIT * math.tanh(0.4 / LIMIT)
    assert figures["isolated_bit_mv"] == pytest.approx(1000 * (0.5 * compressed - 0.05), rel=0.01)
    assert figures["isolated_bit_low_mv"] == pytest.approx(1000 * (compressed - 0.05), rel=0.01)


def test_front_step_fails_on_an_inverted_output(tmp_path):
    figures, log = run("front_step.sp", step_front(sign=-1.0), tmp_path)
    assert failed(figures, log, "isolated_bit_mv")
    assert figures.get("isolated_bit_mv", -1) < 0


def test_front_step_prints_no_figure_when_the_lone_bit_is_lost(tmp_path):
    # A 150 ps pole holds the output above zero through the lone zero, so its
    # edge search would run on to the next run's edge
    fixture = front(gain("1", 1), gain("2", 1), transfer("3", [1], [150e-12, 1]))
    figures, log = run("front_step.sp", fixture, tmp_path)
    assert failed(figures, log, "isolated_bit_mv")
    assert failed(figures, log, "isolated_bit_low_mv")
    assert "isolated_bit_mv" not in figures
    assert "an edge at SP is lost" in log


def test_front_step_fails_without_the_inner_nodes(tmp_path):
    figures, log = run("front_step.sp", step_front(inner=("T1", "T2")), tmp_path)
    assert failed(figures, log, "ctle1_run_gain")


# V_CE over the transients: S1P and S1N reach 2.2 V on their long runs, and
# S1P - S1N only 0.4 V
@pytest.mark.parametrize("devices, device", [
    (["XqA S1P RXP VSS VSS npn13G2", "XqB S1P RXP S1N VSS npn13G2"], "xfront.xqa"),
    (["XqA S1P RXP S1N VSS npn13G2", "XqB S1N RXP VSS VSS npn13G2"], "xfront.xqb"),
])
def test_front_step_vce_is_the_largest_over_both_runs(tmp_path, capsys, devices, device):
    figures, log = run("front_step.sp", step_front(extra=devices), tmp_path, name="run.sp")
    assert not failed(figures, log, "isolated_bit_mv")
    raws = ["front_step_code7.raw", "front_step_code0.raw"]
    assert vce_scan.main(["--folder", str(tmp_path)] + raws) == 0
    printed = capsys.readouterr().out
    assert float(re.search(r"^vce_max_v = (\S+)$", printed, flags=re.M).group(1)) == pytest.approx(2.2, abs=0.003)
    assert f"at {device}," in printed
    assert "of 2 npn13G2" in printed


def test_front_step_vce_fails_without_a_run(tmp_path, capsys):
    figures, log = run("front_step.sp", step_front(extra=["XqA S1P RXP VSS VSS npn13G2"]), tmp_path, name="run.sp")
    assert vce_scan.main(["--folder", str(tmp_path), "front_step_code7.raw", "front_step_code3.raw"]) == 1
    assert "vce_max_v" not in capsys.readouterr().out

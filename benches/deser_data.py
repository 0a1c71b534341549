"""Writes the data source lines of benches/deser.sp: python3 benches/deser_data.py."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sokami.prbs import PERIOD, prbs7  # noqa: E402
from sokami.stimulus import spice_number  # noqa: E402

UNIT_INTERVAL = 500e-12
SEED = 0b0101101
# Each bit crosses 45 ps after the clock's rising crossing at 25 ps
CROSSING = 70e-12
EDGE = 50e-12
BEGIN = "* Data source: written by benches/deser_data.py"
END = "* End of the data source"


def levels():
    """PWL pairs (phase, 0 or 1) of one PRBS7 period, starting at phase 0
    with the period's last bit."""
    bits = prbs7(PERIOD, SEED)
    points = [(0.0, bits[-1])]
    for index, bit in enumerate(bits):
        previous = bits[index - 1]
        if bit != previous:
            middle = CROSSING + index * UNIT_INTERVAL
            points.append((middle - EDGE / 2, previous))
            points.append((middle + EDGE / 2, bit))
    points.append((PERIOD * UNIT_INTERVAL, bits[-1]))
    return points


def lines():
    period = spice_number(PERIOD * UNIT_INTERVAL)
    pairs = [f"{spice_number(time)}, {level}" for time, level in levels()]
    text = [BEGIN,
            "* PRBS7 (x^7 + x^6 + 1, start state 0101101 from the output end), one period",
            "* repeated, 50 ps edges. A behavioural source of time sets no breakpoints,",
            "* and XSPICE gates would cut ngspice's trtol from 7 to 1 for the whole run.",
            f"Bprbs prbs_level 0 V=pwl(time - {period}*floor(time/{period}),"]
    for start in range(0, len(pairs), 6):
        last = start + 6 >= len(pairs)
        text.append("+ " + ", ".join(pairs[start:start + 6]) + (")" if last else ","))
    text += ["Bdata_p data_p_source 0 V={vcc-0.3} + 0.3*v(prbs_level)",
             "Bdata_n data_n_source 0 V={vcc} - 0.3*v(prbs_level)",
             END]
    return text


if __name__ == "__main__":
    print("\n".join(lines()))

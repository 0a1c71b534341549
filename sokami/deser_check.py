"""Bit compare for the deser bench: rx_deser4 words against the sent PRBS7."""

import os
import sys
from pathlib import Path

import numpy as np

from sokami import bits, waves

FILE = "deser.txt"
COLUMNS = ("clock_p", "clock_n", "data_p", "data_n", "ck05", "q0", "q1", "q2", "q3")

# Divider start from the operating point and pipeline fill
SETTLE = 8e-9


def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    return waves.read_wrdata(path, COLUMNS)


def sent_bits(time, clock, data):
    """The differential source's bits, sampled on the falling edges of its
    differential clock, which are mid bit."""
    instants = bits.crossings(time, clock, 0.0, rising=False)
    if len(instants) == 0:
        raise ValueError("the bench clock has no falling edge")
    level = np.interp(instants, time, data)
    swing = np.percentile(np.abs(data), 95)
    if swing <= 0 or np.any(np.abs(level) < 0.3 * swing):
        raise ValueError("the bench source is undecided at a sampling instant")
    sent = (level > 0).astype(int)
    if len(sent) < 8:
        raise ValueError(f"only {len(sent)} bits were sent")

    # PRBS7, x^7 + x^6 + 1
    if np.any(sent[7:] != sent[1:-6] ^ sent[:-7]):
        raise ValueError("the sent bits are not PRBS7")
    return sent


def received_bits(time, ck05, outputs, vdd, settle=SETTLE):
    """Words taken on the falling edges of CK05, in the 2 Gb/s order (Q0 first)."""
    instants = bits.crossings(time, ck05, vdd / 2, rising=False)
    instants = instants[instants >= settle]
    if len(instants) == 0:
        raise ValueError("CK05 has no falling edge after the settling time")
    words = np.array([bits.sample(time, output, instants, vdd) for output in outputs])
    return words.T.reshape(-1)


def check(path, vdd, settle=SETTLE):
    columns = read_columns(path)
    time = columns["time"]
    sent = sent_bits(time, columns["clock_p"] - columns["clock_n"],
                     columns["data_p"] - columns["data_n"])
    outputs = [columns[f"q{index}"] for index in range(4)]
    received = received_bits(time, columns["ck05"], outputs, vdd, settle)
    return bits.compare(sent, received)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("deser_check: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    result = check(Path(folder) / FILE, float(vdd))
    print(f"bit_errors = {result.errors}")
    print(f"bits_compared = {result.compared}")
    print(f"undecided bits {result.undecided}, sent sequence offset {result.shift} "
          f"(word rotation {result.shift % 4})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

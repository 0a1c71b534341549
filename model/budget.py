#!/usr/bin/env python3
"""Noise and jitter budget of the slice, and a statistical margin scan on the model's parameters."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import fit, params  # noqa: E402
from sokami.prbs import prbs7  # noqa: E402

UI_PS = 62.5
TARGET_BER = 1e-12
NOISE_MAX_HZ = 40e9

# Jitter that ngspice's silent devices cannot show
RANDOM_JITTER_PS_RMS = 0.5


class BudgetError(ValueError):
    pass


# Ripple at the die
# The bench puts 50 mVpp on the board's VCC, and the package with the damped
# on-die decoupling passes it with the gain that frontend_ac prints
# (supply_gain_peak, largest of the corners run, schematic).
BOARD_RIPPLE_MVPP = 50.0
SUPPLY_GAIN_PEAK = 1.15
# The budget's 1.7 ps pp went with 86 mVpp at the die, and the jitter scales
# with the ripple.
RIPPLE_JITTER_PS_PER_MVPP = 1.7 / 86.0


def ripple_jitter_ps_pp(supply_gain=SUPPLY_GAIN_PEAK, board_mvpp=BOARD_RIPPLE_MVPP):
    """Clock-path jitter from the ripple that reaches the die, peak to peak."""
    for name, value in (("supply gain", supply_gain), ("board ripple", board_mvpp)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BudgetError(f"{name} {value!r} is not a positive number")
    return supply_gain * board_mvpp * RIPPLE_JITTER_PS_PER_MVPP


RIPPLE_JITTER_PS_PP = round(ripple_jitter_ps_pp(), 2)

# Horizontal items of the architecture's Timing section that are not measured here
SKEW_PS = 2.0
DITHER_PS_PP = 3.2

# Vertical items of the same section that are not measured here
TRIMMED_OFFSET_MV = 2.0
FRONT_RESIDUAL_MV = 8.0
CROSSTALK_MV = 5.0

EYE_LIMIT_UI = 0.45
EYE_LIMIT_MV = 60.0


def q_factor(ber=TARGET_BER):
    """Q at which the Gaussian tail on one side equals `ber`."""
    if not 0 < ber < 0.5:
        raise BudgetError(f"bit error ratio {ber} is outside (0, 0.5)")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def noise_rms_mv(frequencies, density):
    """RMS of an output noise density (V/sqrt(Hz)) up to NOISE_MAX_HZ, in mV.

    A density that is not finite or negative means a device with negative
    thermal noise took part, and the total would read low, so it fails.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != density.shape or len(frequencies) < 2:
        raise BudgetError("noise frequencies and density must be equal 1-D arrays")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BudgetError("the noise density holds negative or non-finite values")
    if np.any(np.diff(frequencies) <= 0):
        raise BudgetError("noise frequencies must increase")
    band = frequencies <= NOISE_MAX_HZ * (1 + 1e-9)
    power = density[band] ** 2
    total = np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequencies[band]))
    return float(1e3 * np.sqrt(total))


@dataclass
class Budget:
    """The Timing section's horizontal and vertical budgets with measured figures."""

    aperture_ps: float
    noise_mv_rms: float
    sensitivity_mv: float
    pi_inl_ps: float = 1.953125
    random_jitter_ps_rms: float = RANDOM_JITTER_PS_RMS
    ripple_jitter_ps_pp: float = RIPPLE_JITTER_PS_PP
    ber: float = TARGET_BER

    def horizontal_items(self):
        q = q_factor(self.ber)
        return {"aperture": self.aperture_ps,
                "pi_inl_difference": 4 * self.pi_inl_ps,
                "even_odd_skew": SKEW_PS,
                "cdr_dither": DITHER_PS_PP,
                "ripple_jitter": self.ripple_jitter_ps_pp,
                "random_jitter": 2 * q * self.random_jitter_ps_rms}

    def vertical_items(self):
        q = q_factor(self.ber)
        return {"trimmed_offset": TRIMMED_OFFSET_MV,
                "front_residual": FRONT_RESIDUAL_MV,
                "sensitivity": self.sensitivity_mv,
                "noise": 2 * q * self.noise_mv_rms,
                "crosstalk": CROSSTALK_MV}

    def horizontal_ps(self):
        return sum(self.horizontal_items().values())

    def vertical_mv(self):
        return sum(self.vertical_items().values())

    def figures(self):
        return {"budget_horizontal_ps": self.horizontal_ps(),
                "budget_horizontal_ui": self.horizontal_ps() / UI_PS,
                "budget_vertical_mv": self.vertical_mv(),
                "budget_noise_pp_mv": self.vertical_items()["noise"],
                "budget_random_jitter_pp_ps": self.horizontal_items()["random_jitter"]}


# Statistical eye on the model's parameters

erfc = np.vectorize(math.erfc)


def front_response(values, frequencies, ctle1, ctle2):
    """Fitted response of rx_input, rx_ctle1 and rx_ctle2 at the two codes."""
    response = fit.stage_response(frequencies, values["input_dc_gain"], np.nan, np.nan,
                                  values["input_pole_ghz"] * 1e9, 0.0,
                                  values["input_switch_pole_ghz"] * 1e9)
    for stage, code in (("ctle1", ctle1), ("ctle2", ctle2)):
        response = response * fit.stage_response(
            frequencies, values[f"{stage}_dc_gain"][code], values[f"{stage}_zero_ghz"][code] * 1e9,
            values[f"{stage}_gamma"][code], values[f"{stage}_out_pole_ghz"][code] * 1e9)
    return response * values["front_large_signal_ratio"]


def sampler_pulse(values, ctle1, ctle2):
    """The channel pulse through the fitted front end, mV at the sampler input."""
    pulse = np.asarray(values["pulse_mv"], dtype=float)
    step = values["pulse_step_ps"] * 1e-12
    count = 4 * len(pulse)
    spectrum = np.fft.rfft(pulse, count)
    frequencies = np.fft.rfftfreq(count, step)
    return np.fft.irfft(spectrum * front_response(values, frequencies, ctle1, ctle2), count)[:len(pulse)]


def bathtub(values, ctle1=4, ctle2=7, bits=127, phases=64):
    """Estimated bit error ratio against the sampling phase.

    PRBS7 through the pulse at the sampler (superposition of one UI pulses),
    with Gaussian voltage noise of noise_mv_rms, Gaussian random jitter and a
    sinusoidal ripple jitter of ripple_jitter_ps_pp; the latch's offset is
    taken as trimmed and its sensitivity widens the decision band.
    """
    pulse = sampler_pulse(values, ctle1, ctle2)
    step = values["pulse_step_ps"]
    per_ui = int(round(values["ui_ps"] / step))
    if per_ui * step != values["ui_ps"]:
        raise BudgetError("the pulse step does not divide the UI")
    sent = np.array(prbs7(bits + len(pulse) // per_ui + 2), dtype=float) * 2 - 1

    # Noiseless waveform over one PRBS period, one sample a pulse step
    length = (len(sent) + 1) * per_ui + len(pulse)
    waveform = np.zeros(length)
    for index, bit in enumerate(sent):
        waveform[index * per_ui:index * per_ui + len(pulse)] += bit * pulse / 2
    # Phases count from the centre of the UI that holds most of the pulse
    cursor = int(np.argmax(np.convolve(pulse, np.ones(per_ui) / per_ui, mode="same")))
    settle = len(pulse) // per_ui + 1

    sigma_v = values["noise_mv_rms"]
    sigma_t = values["random_jitter_ps_rms"]
    ripple = values["ripple_jitter_ps_pp"] / 2
    band = values["sampler_sensitivity_mv"] / 2
    # Jitter as a quadrature over Gaussian and sinusoidal parts
    nodes, weights = np.polynomial.hermite_e.hermegauss(9)
    weights = weights / weights.sum()
    angles = np.linspace(0, 2 * np.pi, 8, endpoint=False)

    offsets = np.arange(phases) * values["ui_ps"] / phases - values["ui_ps"] / 2
    ratios = []
    for offset in offsets:
        total = 0.0
        for node, weight in zip(nodes, weights):
            for angle in angles:
                shift = offset + node * sigma_t + ripple * np.sin(angle)
                where = np.arange(settle, settle + bits) * per_ui + cursor + shift / step
                samples = np.interp(where, np.arange(length), waveform) * sent[settle:settle + bits]
                errors = 0.5 * erfc((samples - band) / (sigma_v * math.sqrt(2)))
                total += weight * np.mean(errors) / len(angles)
        ratios.append(total)
    return offsets / values["ui_ps"], np.array(ratios), pulse


def eye_at_ber(phases_ui, ratios, ber=TARGET_BER):
    """Width (UI) of the span around the best phase where the ratio stays below `ber`."""
    ratios = np.asarray(ratios)
    best = int(np.argmin(ratios))
    if ratios[best] > ber:
        return 0.0
    left = best
    while left > 0 and ratios[left - 1] <= ber:
        left -= 1
    right = best
    while right < len(ratios) - 1 and ratios[right + 1] <= ber:
        right += 1
    spacing = phases_ui[1] - phases_ui[0]
    return float((right - left + 1) * spacing)


def plot_bathtub(path, phases_ui, ratios, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogy(phases_ui, np.maximum(ratios, 1e-30), color="tab:blue")
    axes.axhline(TARGET_BER, color="grey", linestyle=":", linewidth=0.8)
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling phase from the pulse centre (UI)")
    axes.set_ylabel("estimated bit error ratio")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, format="png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file written by the blocks bench")
    parser.add_argument("--plot", help="PNG of the bathtub")
    parser.add_argument("--ctle1", type=int, default=4)
    parser.add_argument("--ctle2", type=int, default=7)
    arguments = parser.parse_args(argv)
    try:
        corner, values = params.read(arguments.params)
        phases_ui, ratios, pulse = bathtub(values, arguments.ctle1, arguments.ctle2)
    except (params.ParameterError, BudgetError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    # Budgets with the corner's figures
    phases = np.asarray(values["pi_phase_ps"])
    ideal = np.arange(len(phases)) * 2 * values["ui_ps"] / len(phases)
    summary = Budget(aperture_ps=values["sampler_aperture_ps"], noise_mv_rms=values["noise_mv_rms"],
                     sensitivity_mv=values["sampler_sensitivity_mv"],
                     pi_inl_ps=float(np.max(np.abs(phases - ideal))),
                     random_jitter_ps_rms=values["random_jitter_ps_rms"],
                     ripple_jitter_ps_pp=values["ripple_jitter_ps_pp"])
    for name, value in summary.horizontal_items().items():
        print(f"note: horizontal {name} {value:.2f} ps")
    for name, value in summary.vertical_items().items():
        print(f"note: vertical {name} {value:.2f} mV")
    for name, value in summary.figures().items():
        print(f"{name} = {value:.4g}")

    width = eye_at_ber(phases_ui, ratios)
    print(f"model_eye_width_ui_estimate = {width:.4f}")
    print(f"model_pulse_peak_mv = {np.max(pulse):.2f}")
    if arguments.plot:
        title = (f"Estimate from a Python statistical eye on the {corner} schematic fits, CTLE "
                 f"{arguments.ctle1}/{arguments.ctle2}, {values['noise_mv_rms']:.2f} mV and "
                 f"{values['random_jitter_ps_rms']:.2f} ps rms, {values['ripple_jitter_ps_pp']:.1f} ps pp")
        import textwrap
        plot_bathtub(arguments.plot, phases_ui, ratios, textwrap.fill(title, 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())

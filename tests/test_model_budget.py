import math

import numpy as np
import pytest

from model import budget


def test_q_factor_at_1e_12():
    assert budget.q_factor(1e-12) == pytest.approx(7.034, abs=2e-3)
    with pytest.raises(budget.BudgetError):
        budget.q_factor(0.7)


def test_architecture_case_adds_up():
    # The Timing section's figures: 10.3 ps aperture, 1.5 mV rms, 5 mV sensitivity
    case = budget.Budget(aperture_ps=10.3, noise_mv_rms=1.5, sensitivity_mv=5.0)
    horizontal = case.horizontal_items()
    assert horizontal["pi_inl_difference"] == pytest.approx(7.8125)
    assert horizontal["random_jitter"] == pytest.approx(7.034, abs=2e-3)
    assert horizontal["ripple_jitter"] == pytest.approx(budget.RIPPLE_JITTER_PS_PP)
    assert case.horizontal_ps() == pytest.approx(10.3 + 7.8125 + 2.0 + 3.2 + budget.RIPPLE_JITTER_PS_PP + 7.034,
                                                 abs=3e-3)
    assert case.vertical_items()["noise"] == pytest.approx(21.10, abs=0.01)
    assert case.vertical_mv() == pytest.approx(41.10, abs=0.01)
    figures = case.figures()
    assert figures["budget_horizontal_ui"] == pytest.approx(case.horizontal_ps() / 62.5)


def test_ripple_jitter_scales_with_the_ripple_at_the_die():
    # 86 mVpp at the die gave the old 1.7 ps; the damped network passes 50 mVpp
    # with its printed gain
    assert budget.ripple_jitter_ps_pp(86 / 50) == pytest.approx(1.7, rel=1e-9)
    assert budget.ripple_jitter_ps_pp(1.2) == pytest.approx(1.7 * 60 / 86, rel=1e-9)
    assert budget.ripple_jitter_ps_pp(1.2, board_mvpp=100) == pytest.approx(1.7 * 120 / 86, rel=1e-9)
    assert budget.RIPPLE_JITTER_PS_PP == pytest.approx(
        1.7 * budget.SUPPLY_GAIN_PEAK * budget.BOARD_RIPPLE_MVPP / 86, abs=0.005)
    assert budget.SUPPLY_GAIN_PEAK <= 1.2
    assert budget.Budget(aperture_ps=10, noise_mv_rms=1, sensitivity_mv=1).ripple_jitter_ps_pp == \
        budget.RIPPLE_JITTER_PS_PP


@pytest.mark.parametrize("gain", [0.0, -1.15, math.nan, math.inf, None, "1.15"])
def test_ripple_jitter_refuses_a_missing_or_garbled_gain(gain):
    with pytest.raises(budget.BudgetError):
        budget.ripple_jitter_ps_pp(gain)


def test_budget_moves_with_each_measured_figure():
    base = budget.Budget(aperture_ps=10.0, noise_mv_rms=1.0, sensitivity_mv=1.0)
    wider = budget.Budget(aperture_ps=20.0, noise_mv_rms=1.0, sensitivity_mv=1.0)
    noisier = budget.Budget(aperture_ps=10.0, noise_mv_rms=2.0, sensitivity_mv=1.0)
    assert wider.horizontal_ps() - base.horizontal_ps() == pytest.approx(10.0)
    assert noisier.vertical_mv() - base.vertical_mv() == pytest.approx(2 * budget.q_factor(), rel=1e-6)


def test_noise_rms_of_a_flat_density():
    frequencies = np.linspace(0, 40e9, 4001)
    assert budget.noise_rms_mv(frequencies, np.full_like(frequencies, 1e-8)) == pytest.approx(2.0, rel=1e-6)
    # Only the band up to 40 GHz counts
    wider = np.linspace(0, 80e9, 8001)
    assert budget.noise_rms_mv(wider, np.full_like(wider, 1e-8)) == pytest.approx(2.0, rel=1e-6)


def test_noise_rms_refuses_negative_or_missing_noise():
    frequencies = np.linspace(0, 40e9, 11)
    density = np.full(11, 1e-8)
    density[3] = -1e-9
    with pytest.raises(budget.BudgetError):
        budget.noise_rms_mv(frequencies, density)
    density[3] = math.nan
    with pytest.raises(budget.BudgetError):
        budget.noise_rms_mv(frequencies, density)
    with pytest.raises(budget.BudgetError):
        budget.noise_rms_mv(frequencies[:5], density)


def test_eye_at_ber_spans_the_open_phases():
    phases = -0.5 + 0.1 * np.arange(11)
    ratios = np.array([1e-3, 1e-6, 1e-13, 1e-20, 1e-25, 1e-20, 1e-14, 1e-9, 1e-4, 1e-3, 1e-2])
    assert budget.eye_at_ber(phases, ratios) == pytest.approx(5 * 0.1, rel=1e-6)
    assert budget.eye_at_ber(phases, np.full(11, 1e-3)) == 0.0


def test_bathtub_of_a_clean_pulse_is_open_at_the_centre():
    step = 62.5 / 32
    pulse = np.zeros(256)
    pulse[10:42] = 400.0
    values = {"pulse_mv": list(pulse), "pulse_step_ps": step, "ui_ps": 62.5,
              "input_dc_gain": 1.0, "input_pole_ghz": 1e4, "input_switch_pole_ghz": 1e4, "front_large_signal_ratio": 1.0,
              "noise_mv_rms": 2.0, "random_jitter_ps_rms": 0.5, "ripple_jitter_ps_pp": 1.7,
              "sampler_sensitivity_mv": 0.0}
    for stage in ("ctle1", "ctle2"):
        values[f"{stage}_dc_gain"] = [1.0] * 8
        values[f"{stage}_zero_ghz"] = [1e3] * 8
        values[f"{stage}_gamma"] = [1.0] * 8
        values[f"{stage}_out_pole_ghz"] = [1e4] * 8
    phases, ratios, shaped = budget.bathtub(values, 4, 7, bits=127, phases=16)
    assert np.max(shaped) == pytest.approx(400.0, rel=0.05)
    assert np.min(ratios) < 1e-30
    assert budget.eye_at_ber(phases, ratios) > 0.5


def clean_values():
    from model import params
    pulse = np.zeros(256)
    pulse[10:42] = 400.0
    values = {key: 0.0 for key in params.SCALARS if key not in ("corner_index", "pulse_points")}
    values.update({"pulse_mv": list(pulse), "pulse_step_ps": 62.5 / 32, "ui_ps": 62.5,
                   "input_dc_gain": 1.0, "input_pole_ghz": 100.0, "input_switch_pole_ghz": 100.0, "front_large_signal_ratio": 1.0,
                   "noise_mv_rms": 2.0,
                   "random_jitter_ps_rms": 0.5, "ripple_jitter_ps_pp": 1.7, "sampler_aperture_ps": 10.0,
                   "sampler_offset_mv": [0.0] * 4, "dac_step_mv": [2.0] * 4,
                   "pi_phase_ps": list(np.arange(64) * 125 / 64)})
    for stage in ("ctle1", "ctle2"):
        values[f"{stage}_dc_gain"] = [1.0] * 8
        values[f"{stage}_zero_ghz"] = [50.0] * 8
        values[f"{stage}_gamma"] = [1.0] * 8
        values[f"{stage}_out_pole_ghz"] = [100.0] * 8
    return values


def test_budget_command_reads_a_parameter_file(tmp_path, capsys):
    from model import params
    path = params.write(tmp_path / "params.txt", "slow", clean_values())
    assert budget.main([str(path), "--plot", str(tmp_path / "margin.png")]) == 0
    printed = capsys.readouterr().out
    assert "budget_horizontal_ps = 23.93" in printed
    assert (tmp_path / "margin.png").stat().st_size > 1000


def test_budget_command_fails_on_a_bad_file(tmp_path):
    assert budget.main([str(tmp_path / "missing.txt")]) == 1
    (tmp_path / "garbled.txt").write_text("# corner slow\nui_ps sixty\n")
    assert budget.main([str(tmp_path / "garbled.txt")]) == 1

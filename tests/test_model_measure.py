import numpy as np
import pytest

from model import characterise


def test_balance_point_interpolates_the_crossing():
    inputs = np.linspace(-0.04, 0.04, 41)
    assert characterise.balance_point(inputs, 3 * (inputs - 0.0031)) == pytest.approx(0.0031, abs=1e-9)
    assert characterise.balance_point(inputs, -3 * (inputs + 0.0052)) == pytest.approx(-0.0052, abs=1e-9)


def test_balance_point_refuses_no_or_two_crossings():
    inputs = np.linspace(-0.04, 0.04, 41)
    with pytest.raises(characterise.BenchError):
        characterise.balance_point(inputs, inputs + 1)
    with pytest.raises(characterise.BenchError):
        characterise.balance_point(inputs, inputs ** 2 - 1e-4)


def test_aperture_width_of_a_linear_ramp():
    delays = np.linspace(-20e-12, 20e-12, 9)
    fractions = np.clip(0.5 - delays / 20e-12, 0, 1)
    assert characterise.aperture_width(delays, fractions) == pytest.approx(16e-12, rel=1e-6)
    # Order of the scan does not matter
    order = np.array([4, 0, 8, 2, 6, 1, 7, 3, 5])
    assert characterise.aperture_width(delays[order], fractions[order]) == pytest.approx(16e-12, rel=1e-6)


def test_aperture_width_needs_the_whole_transition():
    delays = np.linspace(-5e-12, 5e-12, 5)
    with pytest.raises(characterise.BenchError):
        characterise.aperture_width(delays, np.clip(0.5 - delays / 20e-12, 0, 1))
    # A rising scan is a swapped sign, not a narrow aperture
    wide = np.linspace(-20e-12, 20e-12, 9)
    with pytest.raises(characterise.BenchError):
        characterise.aperture_width(wide, np.clip(0.5 + wide / 20e-12, 0, 1))


def test_crossing_times_of_a_sine():
    time_axis = np.linspace(0, 0.99e-9, 9901)
    wave = np.sin(2 * np.pi * 4e9 * time_axis)
    rising = characterise.crossing_times(time_axis, wave, rising=True)
    falling = characterise.crossing_times(time_axis, wave, rising=False)
    assert rising == pytest.approx([250e-12, 500e-12, 750e-12], abs=1e-15)
    assert falling == pytest.approx([125e-12, 375e-12, 625e-12, 875e-12], abs=1e-15)


def test_weighted_sum_of_ideal_quadrature():
    delays, _ = characterise.weighted_sum_phases(1.0 + 0j, np.exp(-0.5j * np.pi))
    assert delays[0] == 0
    assert delays[16] == pytest.approx(31.25, abs=1e-9)
    assert delays[32] == pytest.approx(62.5, abs=1e-9)
    assert delays[8] == pytest.approx(15.625, abs=1e-9)
    assert delays[4] == pytest.approx(np.degrees(np.arctan(4 / 12)) / 360 * 125, abs=1e-9)
    assert np.all(np.diff(delays) > 0)


def test_weighted_sum_with_q_leading_runs_backwards():
    delays, _ = characterise.weighted_sum_phases(1.0 + 0j, np.exp(0.5j * np.pi))
    assert delays[16] == pytest.approx(-31.25, abs=1e-9)


def test_weighted_sum_with_weak_q_bends_the_steps():
    delays, _ = characterise.weighted_sum_phases(1.0 + 0j, 0.5 * np.exp(-0.5j * np.pi))
    assert delays[16] == pytest.approx(31.25, abs=1e-9)
    assert delays[8] < 15.625 - 3


def test_channel_pulse_at_the_pads():
    time_axis, pulse = characterise.channel_pulse()
    step = characterise.PULSE_STEP_PS * 1e-12
    assert np.diff(time_axis) == pytest.approx(step, rel=1e-9)
    assert len(pulse) == 1024
    # 14 dB channel: the cursor is well below the 800 mV of the bit
    assert 100 < np.max(pulse) < 500
    # The T line carries about 700 ps of the delay
    assert 700e-12 < time_axis[np.argmax(pulse)] < 1000e-12
    # Area of the pulse: the DC loss of the channel on 800 mV for one UI
    assert np.sum(pulse) * step / 62.5e-12 == pytest.approx(800 * 100 / 104, rel=0.05)


def ramp(time_axis, start, low, high, edge=20e-12):
    return low + (high - low) * np.clip((time_axis - start) / edge, 0, 1)


def test_step_timing_of_known_delays(tmp_path):
    corner = characterise.Corner("typical", tmp_path, tmp_path, tmp_path, 1.2, 2.5)
    hold = 1e-9
    start = characterise.PI_STEP_AT
    time_axis = np.arange(0, start + 2 * hold, 1e-12)
    line = ramp(time_axis, start, 0, 1.2) - ramp(time_axis, start + hold, 0, 1.2)
    shifted = ramp(time_axis, start + 400e-12, 0, 2.5) - ramp(time_axis, start + hold + 150e-12, 0, 2.5)
    results = characterise.step_timing(corner, time_axis, line, shifted, hold)
    assert results["lvlshift_rise_ns"] == pytest.approx(0.400, abs=1e-3)
    assert results["lvlshift_fall_ns"] == pytest.approx(0.150, abs=1e-3)
    assert results["pi_latency_rise_ns"] == pytest.approx(0.525, abs=1e-3)
    assert results["pi_latency_fall_ns"] == pytest.approx(0.275, abs=1e-3)
    assert results["pi_latency_ns"] == pytest.approx(0.525, abs=1e-3)


def test_step_timing_takes_the_slower_direction(tmp_path):
    corner = characterise.Corner("slow", tmp_path, tmp_path, tmp_path, 1.14, 2.375)
    hold = 1.8e-9
    start = characterise.PI_STEP_AT
    time_axis = np.arange(0, start + 2 * hold, 1e-12)
    line = ramp(time_axis, start, 0, 1.14) - ramp(time_axis, start + hold, 0, 1.14)
    shifted = ramp(time_axis, start + 300e-12, 0, 2.375) - ramp(time_axis, start + hold + 900e-12, 0, 2.375)
    results = characterise.step_timing(corner, time_axis, line, shifted, hold)
    assert results["pi_latency_ns"] == pytest.approx(1.025, abs=1e-3)


def test_step_timing_refuses_a_shifter_that_never_moves(tmp_path):
    corner = characterise.Corner("typical", tmp_path, tmp_path, tmp_path, 1.2, 2.5)
    hold = 1e-9
    time_axis = np.arange(0, characterise.PI_STEP_AT + 2 * hold, 1e-12)
    line = ramp(time_axis, characterise.PI_STEP_AT, 0, 1.2)
    with pytest.raises(characterise.BenchError):
        characterise.step_timing(corner, time_axis, line, np.zeros_like(time_axis), hold)


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main(["--no-models"]) == 1


def test_impedance_pole_of_an_rc():
    frequencies = np.geomspace(10e6, 40e9, 161)
    impedance = 100 / (1 + 1j * frequencies / 16e9)
    assert characterise.impedance_pole(frequencies, impedance) == pytest.approx(16e9, rel=0.01)
    with pytest.raises(characterise.BenchError):
        characterise.impedance_pole(frequencies, np.full(161, 100.0 + 0j))


def test_gain_at_8g_of_a_zero_and_a_pole():
    frequencies = np.geomspace(10e6, 40e9, 161)
    boost = (1 + 1j * frequencies / 1e9) / (1 + 1j * frequencies / 10e9)
    expected = 20 * np.log10(abs((1 + 8j) / (1 + 0.8j)))
    assert characterise.gain_at_8g_db(frequencies, boost) == pytest.approx(expected, abs=0.05)
    assert characterise.gain_at_8g_db(frequencies, 1 / boost) == pytest.approx(-expected, abs=0.05)


SUMMARY = """frequency = 4.000000e+09
onoise_n.xfront.xinput.xm1.nsg13_hv_nmos = 3.000000e-09
onoise_n.xfront.xinput.xm1.nsg13_hv_nmos_idid = 2.000000e-09
onoise_q.xfront.xinput.xq1.qnpn13g2 = 4.000000e-09
onoise_q.xfront.xinput.xq1.qnpn13g2_ic = 3.500000e-09
onoise_n.xfront.xctle1.xr1.nr1 = 1.200000e-08
onoise_n.xfront.xctle1.xr1.nr1_body thermal noise = 1.100000e-08
"""


def test_noise_summary_totals_and_sign():
    totals, negative = characterise.noise_contributions(SUMMARY)
    assert negative == 0
    assert totals == {"n.xfront.xinput.xm1.nsg13_hv_nmos": 3e-9, "q.xfront.xinput.xq1.qnpn13g2": 4e-9,
                      "n.xfront.xctle1.xr1.nr1": 1.2e-8}


def test_noise_summary_counts_negative_and_missing_noise():
    _, negative = characterise.noise_contributions(SUMMARY.replace("= 2.000000e-09", "= -2.000000e-09"))
    assert negative == 1
    _, negative = characterise.noise_contributions(SUMMARY.replace("= 3.500000e-09", "= nan"))
    assert negative == 1
    with pytest.raises(characterise.BenchError):
        characterise.noise_contributions("frequency = 4.0e+09\n")
    with pytest.raises(characterise.BenchError):
        characterise.noise_contributions(SUMMARY.replace("= 4.000000e-09", "= four"))


def synthetic_sampler(sigma=5e-12, hysteresis=0.01e-3, gain=50.0, regeneration=5e-12):
    """A sampler whose master keeps a Gaussian-weighted input, 10 ps after each edge,
    plus a pull towards its previous decision."""
    from math import erf, sqrt

    cycles = characterise.sampler_sequence()
    positive, negative, stop = characterise.sampler_waveform(0.0, cycles)

    def points(text):
        values = [float(value) for value in text.split()]
        return np.array(values[0::2]), np.array(values[1::2])

    time_axis = np.arange(0, stop, 0.1e-12)
    inputs = np.interp(time_axis, *points(positive)) - np.interp(time_axis, *points(negative))
    edges = characterise.CLOCK_START + np.arange(len(cycles)) * characterise.CLOCK_PERIOD
    clock = np.sin(2 * np.pi * (time_axis - characterise.CLOCK_START) / characterise.CLOCK_PERIOD)

    master_times, master_values = [0.0], [0.0]
    previous = 1.0
    for edge in edges:
        weights = np.array([0.5 * (1 + erf((t - edge - 10e-12) / (sigma * sqrt(2)))) for t in time_axis])
        weights = np.diff(weights, prepend=0.0)
        sampled = float(np.sum(inputs * weights)) + hysteresis * previous
        read = gain * sampled
        early = read / np.exp(characterise.REGENERATION_SPAN / regeneration)
        swing = 0.2 * np.sign(read)
        master_times += [edge + characterise.READ_AFTER - characterise.REGENERATION_SPAN,
                         edge + characterise.READ_AFTER, edge + characterise.CLOCK_PERIOD / 2 - 5e-12,
                         edge + characterise.CLOCK_PERIOD - 20e-12]
        master_values += [early, read, swing, 0.0]
        previous = np.sign(read)
    master = np.interp(time_axis, master_times, master_values)
    return time_axis, inputs, clock, master, cycles


def decisions(**latch):
    time_axis, inputs, clock, master, cycles = synthetic_sampler(**latch)
    edges = characterise.crossing_times(time_axis, clock, rising=True)
    edges = edges[edges > characterise.CLOCK_START - characterise.CLOCK_PERIOD / 2]
    return characterise.analyse_decisions(time_axis, inputs, master, edges, cycles)


def test_sampler_decisions_of_a_known_latch():
    result = decisions()
    # 10 to 90 % of a Gaussian window is 2.563 sigma
    assert result["aperture_ps"] == pytest.approx(2.563 * 5, rel=0.06)
    assert result["hysteresis_mv"] == pytest.approx(0.01, rel=0.05)
    assert result["regeneration_ps"] == pytest.approx(5.0, rel=1e-3)
    assert result["read_gain"] == pytest.approx(50.0, rel=0.02)


def test_sampler_decisions_see_a_wider_aperture():
    assert decisions(sigma=8e-12)["aperture_ps"] == pytest.approx(2.563 * 8, rel=0.06)


def test_sampler_hysteresis_keeps_its_sign():
    assert decisions(hysteresis=0.05e-3)["hysteresis_mv"] == pytest.approx(0.05, rel=0.02)
    assert decisions(hysteresis=-0.05e-3)["hysteresis_mv"] == pytest.approx(-0.05, rel=0.02)


def test_read_table_refuses_garbled_files(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" frequency  v(a)  v(a)\n 1.0e6 0.5 0.1\n 2.0e6 0.4 0.2\n")
    frequencies, (value,) = characterise.complex_columns(path, 1)
    assert value == pytest.approx([0.5 + 0.1j, 0.4 + 0.2j])
    path.write_text(" frequency  v(a)  v(a)\n 1.0e6 0.5 nan\n")
    with pytest.raises(characterise.BenchError):
        characterise.read_table(path)
    path.write_text(" frequency  v(a)  v(a)\n 1.0e6 0.5\n")
    with pytest.raises(characterise.BenchError):
        characterise.read_table(path)
    path.write_text(" frequency  v(a)\n")
    with pytest.raises(characterise.BenchError):
        characterise.read_table(path)
    with pytest.raises(characterise.BenchError):
        characterise.read_table(tmp_path / "missing.txt")
    path.write_text(" frequency  v(a)  v(a)\n 1.0e6 0.5 0.1\n 2.0e6 0.4 0.2\n")
    with pytest.raises(characterise.BenchError):
        characterise.complex_columns(path, 2)


def write_step(path, pad_step, gain, settle=0.2e-9):
    """A wrdata file of a driver step at the pads and an output that follows
    it with `gain`, settling with a time constant `settle`."""
    time = np.arange(0.0, characterise.STEP_STOP, 2e-12)
    rising = np.clip((time - characterise.STEP_AT) / characterise.STEP_EDGE, 0, 1)
    pad = 0.01 + pad_step * rising
    late = np.where(time > characterise.STEP_AT, 1 - np.exp(-(time - characterise.STEP_AT) / settle), 0)
    out = -0.003 + gain * pad_step * late
    lines = ["time pad out"] + [f"{t:.6e} {p:.6e} {o:.6e}" for t, p, o in zip(time, pad, out)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_large_signal_ratio_known_answer(tmp_path):
    small = write_step(tmp_path / "small.txt", 0.005, 0.32)
    large = write_step(tmp_path / "large.txt", 0.4, 0.28)
    assert characterise.step_gain(small) == pytest.approx(0.32, rel=1e-3)
    assert characterise.large_signal_ratio(small, large) == pytest.approx(0.875, rel=1e-3)
    # Swapped, the ratio reads above 1
    assert characterise.large_signal_ratio(large, small) == pytest.approx(1 / 0.875, rel=1e-3)


def test_large_signal_ratio_refuses_bad_input(tmp_path):
    small = write_step(tmp_path / "small.txt", 0.005, 0.32)
    with pytest.raises(characterise.BenchError):
        characterise.large_signal_ratio(small, tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time pad out\n0 1 x\n")
    with pytest.raises(characterise.BenchError):
        characterise.large_signal_ratio(small, garbled)
    with pytest.raises(characterise.BenchError):
        characterise.large_signal_ratio(small, write_step(tmp_path / "flat.txt", 0.0, 0.28))
    with pytest.raises(characterise.BenchError):
        characterise.large_signal_ratio(write_step(tmp_path / "inverted.txt", 0.005, -0.32), small)


# Decks and tables of the faster runs

def test_deck_pair_differs_in_the_solver_line_alone(tmp_path):
    corner = characterise.Corner("typical", tmp_path, tmp_path, tmp_path, 1.2, 2.5)
    lines = ["* deck", "R1 a 0 1k", ".control", characterise.SWITCH_TO_KLU, "op", ".endc", ".end"]
    path = characterise.write_deck(corner, "probe", lines)
    klu = path.read_text().splitlines()
    sparse = (tmp_path / "probe_sparse.sp").read_text().splitlines()
    assert klu == lines
    assert sparse == [line for line in lines if line != characterise.SWITCH_TO_KLU]


def test_deck_without_or_with_two_solver_switches_fails(tmp_path):
    corner = characterise.Corner("typical", tmp_path, tmp_path, tmp_path, 1.2, 2.5)
    with pytest.raises(characterise.BenchError):
        characterise.write_deck(corner, "probe", [".control", "op", ".endc"])
    with pytest.raises(characterise.BenchError):
        characterise.write_deck(corner, "probe", [characterise.SWITCH_TO_KLU] * 2)
    with pytest.raises(characterise.BenchError):
        characterise.write_deck(corner, "probe", [characterise.SWITCH_TO_KLU], klu=False)


def test_sparse_deck_has_no_copy(tmp_path):
    corner = characterise.Corner("typical", tmp_path, tmp_path, tmp_path, 1.2, 2.5)
    path = characterise.write_deck(corner, "noise", [".control", "noise", ".endc"], klu=False)
    assert path.read_text() == ".control\nnoise\n.endc\n"
    assert not (tmp_path / "noise_sparse.sp").exists()


def test_trim_outputs_in_sweep_order(tmp_path):
    path = tmp_path / "front_trim.txt"
    path.write_text(" v-sweep v(sp) v(sn)\n 0 2.3296 2.3116\n 1.2 2.3116 2.3296\n")
    assert characterise.trim_outputs(path, 1.2) == pytest.approx([18.0, -18.0])


def test_trim_outputs_refuse_a_wrong_sweep(tmp_path):
    path = tmp_path / "front_trim.txt"
    path.write_text(" v-sweep v(sp) v(sn)\n 1.2 2.3116 2.3296\n 0 2.3296 2.3116\n")
    with pytest.raises(characterise.BenchError):
        characterise.trim_outputs(path, 1.2)
    path.write_text(" v-sweep v(sp) v(sn)\n 0 2.3296 2.3116\n")
    with pytest.raises(characterise.BenchError):
        characterise.trim_outputs(path, 1.2)
    path.write_text(" v-sweep v(sp) v(sn)\n 0 2.3296 2.3116\n 1.2 2.3116\n")
    with pytest.raises(characterise.BenchError):
        characterise.trim_outputs(path, 1.2)



def write_front_runs(folder, input_pole_hz, ripple=0.0):
    """AC files of the front deck: one pole for rx_input, a zero and two poles
    for each CTLE stage; a ripple on the input stage that no fit follows."""
    frequencies = np.logspace(8, np.log10(40e9), 120)
    s = 1j * frequencies
    input_stage = 0.9 / (1 + s / input_pole_hz) / (1 + s / 60e9)
    input_stage *= 1 + ripple * np.sin(frequencies / 0.7e9)
    ctle = 0.8 * (1 + s / 3e9) / (1 + s / 9e9) / (1 + s / 30e9)
    for code in range(characterise.params.CODES):
        columns = [frequencies]
        for response in (input_stage, ctle, ctle, input_stage * ctle * ctle):
            columns += [response.real, response.imag]
        names = "frequency " + " ".join(f"r{index} i{index}" for index in range(4))
        np.savetxt(folder / f"front_{code}.txt", np.column_stack(columns), header=names, comments="")


def test_front_fits_rerun_where_a_fit_misses(tmp_path):
    corner = characterise.Corner("fast", tmp_path, tmp_path, tmp_path, 1.26, 2.625)
    write_front_runs(tmp_path, 3.9e9, ripple=0.9)
    reruns = []

    def rerun():
        reruns.append(1)
        write_front_runs(tmp_path, 3.9e9)

    fits, _peaking = characterise.front_fits(corner, rerun)
    assert reruns == [1]
    assert fits["input"][3].out_pole_ghz == pytest.approx(3.9, rel=0.05)
    assert max(stage_fit.error_pct for stage in fits.values() for stage_fit in stage) < 5


def test_front_fits_keep_runs_that_fit(tmp_path):
    corner = characterise.Corner("typical", tmp_path, tmp_path, tmp_path, 1.2, 2.5)
    write_front_runs(tmp_path, 2.5e9)
    reruns = []
    fits, _peaking = characterise.front_fits(corner, lambda: reruns.append(1))
    assert reruns == []
    assert fits["input"][0].out_pole_ghz == pytest.approx(2.5, rel=0.05)


def test_front_fits_refuse_a_missing_run(tmp_path):
    corner = characterise.Corner("typical", tmp_path, tmp_path, tmp_path, 1.2, 2.5)
    with pytest.raises(characterise.BenchError):
        characterise.front_fits(corner, lambda: None)

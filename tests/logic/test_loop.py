"""rx_logic trained on the behavioural slice of tests/logic/loop_bench.sv."""

import pytest

from tests.logic.benches import build_verilator, run_figures

# The bench's jitter is least at these codes
BEST = (3, 5)

# Starting codes, kept unless another eye is wider by more than the margin
MIDDLE = (4, 4)
SEARCH_MARGIN = 4

# 200 ppm is 0.41 code an update, in 1/1024 code; the data runs fast, so the code falls
FREQUENCY_AT_200_PPM = -200e-6 * 64 * 32 * 1024


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return build_verilator("loop_bench", tmp_path_factory.mktemp("loop_bench"))


def assert_trained(figures, codes=BEST):
    assert figures["done"] == 1 and figures["failed"] == 0 and figures["fault"] == 0
    assert figures["step"] == 13
    assert (figures["ctle1"], figures["ctle2"]) == codes
    assert figures["prbs_locked"] == 1
    assert figures["prbs_errors"] == 0 and figures["prbs_groups"] > 100
    assert figures["word_valid"] == 1
    assert figures["words_checked"] >= 150 and figures["word_errors"] == 0
    assert figures["clk125_period_ps"] == pytest.approx(8000.0, abs=10.0)
    for sampler in range(4):
        assert abs(figures[f"residual_{sampler}_mv"]) <= 1.5


@pytest.fixture(scope="module")
def nominal(bench):
    return run_figures(bench)


def test_nominal_training(nominal):
    assert_trained(nominal)
    assert abs(nominal["frequency"]) < 40
    # Mean of the last 256 updates, against the code at the end
    offset = (nominal["mean_code"] - nominal["data_code"] + 32) % 64 - 32
    assert abs(offset) <= 1.5
    # The code rests on the centre's nearest code or alternates with one neighbour
    assert 0 <= nominal["dither_codes_pp"] <= 2


def test_eye_widths_order(nominal):
    ctle2_sweep = [nominal[f"width_{point}"] for point in range(8)]
    ctle1_sweep = [nominal[f"width_{point}"] for point in range(8, 16)]
    assert max(ctle2_sweep) == ctle2_sweep[BEST[1]]
    assert max(ctle1_sweep) == ctle1_sweep[BEST[0]] == nominal["best_width"]
    assert ctle2_sweep[0] < ctle2_sweep[BEST[1]] - 5
    # The middle codes lie beyond the margin, so the search must leave them
    assert ctle2_sweep[MIDDLE[1]] < ctle2_sweep[BEST[1]] - nominal["search_margin"]
    assert ctle1_sweep[MIDDLE[0]] < ctle1_sweep[BEST[0]] - nominal["search_margin"]


def test_best_code_within_the_margin_keeps_the_middle(bench):
    # 2 ps of jitter a code step: the best codes are two offsets wider than the middle
    figures = run_figures(bench, ["+jitter_step_ps=2"])
    assert_trained(figures, MIDDLE)
    assert figures["width_5"] - figures["width_4"] <= SEARCH_MARGIN
    assert figures["best_width"] == figures[f"width_{8 + MIDDLE[0]}"]


def test_margin_of_zero_takes_the_widest(bench):
    figures = run_figures(bench, ["+jitter_step_ps=2", "+search_margin=0"])
    assert_trained(figures)
    assert figures["search_margin"] == 0


def test_reset_values(bench):
    figures = run_figures(bench, ["+reset_values"])
    assert_trained(figures)
    assert figures["search_margin"] == SEARCH_MARGIN
    assert figures["training_us"] < 1000


@pytest.mark.parametrize("ppm", [200, -200])
def test_reset_values_with_frequency_offset(bench, ppm):
    figures = run_figures(bench, ["+reset_values", f"+ppm={ppm}"])
    assert_trained(figures)
    assert figures["frequency"] == pytest.approx(FREQUENCY_AT_200_PPM * ppm / 200, rel=0.15)


@pytest.mark.parametrize("ppm", [200, -200])
def test_frequency_offset(bench, nominal, ppm):
    figures = run_figures(bench, [f"+ppm={ppm}"])
    assert_trained(figures)
    assert (figures["ctle1"], figures["ctle2"]) == (nominal["ctle1"], nominal["ctle2"])
    expected = FREQUENCY_AT_200_PPM * ppm / 200
    assert figures["frequency"] == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("delay_ps", [15.625, 31.25, 46.875])
def test_channel_delay(bench, delay_ps):
    assert_trained(run_figures(bench, [f"+delay_ps={delay_ps}"]))


@pytest.mark.parametrize("rotation", [1, 6, 15])
def test_divider_start_state(bench, rotation):
    assert_trained(run_figures(bench, [f"+rotation={rotation}"]))


def test_alignment_on_the_prbs_seed(bench, nominal):
    figures = run_figures(bench, ["+align"])
    assert_trained(figures)
    assert figures["aligned"] == 1 and nominal["aligned"] == 0
    # The boundary moved, and the words stayed whole across the move
    assert figures["slip"] != nominal["slip"]
    # The run opens a word two or three words on, not by chance 127 words later
    assert 1 <= figures["seed_after_alignment"] <= 4
    assert nominal["seed_after_alignment"] == -1


@pytest.mark.parametrize("offset_mv", [35.0, -35.0])
def test_offset_near_the_end_of_the_coarse_trim(bench, offset_mv):
    figures = run_figures(bench, [f"+front_end_offset_mv={offset_mv}"])
    assert_trained(figures)
    # 2.6 mV a step in the bench, so about 13 steps against the offset
    assert figures["ftrim"] * offset_mv < 0
    assert 11 <= abs(figures["ftrim"]) <= 15


def test_manual_codes(bench):
    figures = run_figures(bench, ["+manual_pi"])
    assert (figures["data_code"], figures["edge_code"]) == (21, 37)
    # Held codes: the mean is exact
    assert figures["mean_code"] == 21.0


def test_no_bias(bench):
    figures = run_figures(bench, ["+no_bias"])
    assert figures["failed"] == 1 and figures["busy"] == 0
    assert (figures["step"], figures["fault"]) == (1, 1)


def test_no_clock(bench):
    figures = run_figures(bench, ["+no_clock"])
    assert figures["failed"] == 1 and figures["busy"] == 0
    assert (figures["step"], figures["fault"]) == (1, 2)


def test_offset_beyond_the_dac(bench):
    figures = run_figures(bench, ["+extra_offset_mv=60"])
    assert figures["failed"] == 1 and figures["busy"] == 0
    assert (figures["step"], figures["fault"]) == (4, 5)
    # D180 alone
    assert figures["cal_flags"] == 4

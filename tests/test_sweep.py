# ============================================================================
# test_sweep.py : signoff sim output and join figures for sweep.py
# ============================================================================
import math

import numpy as np
import pytest

import coarse_match
import sweep
from conftest import CASES


def parse(name, bench):
    return sweep.parse_output((CASES / name).read_text(), bench)


# ----------------------------------------------------------------------------
# signoff sim output
# ----------------------------------------------------------------------------

def test_met_row_and_figures():
    figures, sampled, verdicts, fault = parse("sim_met.txt", "divider")
    assert figures == {"div_ratio": 7.9998, "idd_ma": 1.7987, "buf_swing_v": 0.46053}
    assert sampled == {} and fault == ""
    assert verdicts["divider_ratio"][0] is True


def test_missed_row_is_a_failure_beside_met_ones():
    figures, _, verdicts, fault = parse("sim_missed.txt", "channel")
    assert figures["f_low_ghz"] == pytest.approx(2.3105)
    assert verdicts["channel_low"][0] is False
    assert verdicts["channel_high"][0] is True and verdicts["channel_lsb"][0] is True
    outcome = sweep.Outcome(None, figures, {}, verdicts, fault)
    assert outcome.failed


def test_broken_run_gives_no_figure_and_a_fault():
    figures, _, verdicts, fault = parse("sim_broken.txt", "divider")
    assert figures == {}
    assert "measure t_first failed" in fault
    assert verdicts["divider_ratio"][0] is False
    assert sweep.Outcome(None, figures, {}, verdicts, fault).failed


def test_missing_bench_is_a_failure():
    figures, sampled, _, fault = parse("sim_no_bench.txt", "voltages")
    assert figures == {} and sampled == {}
    assert "no bench voltages" in fault


def test_figure_without_value_is_a_fault():
    figures, _, _, fault = parse("sim_none.txt", "headroom")
    assert "headroom_mv=none" in fault
    assert sweep.Outcome(None, figures, {}, {}, fault).failed


def test_other_bench_output_is_not_taken():
    figures, _, _, fault = parse("sim_met.txt", "div")
    assert figures == {}
    assert fault


def test_plain_and_sampled_figures_are_kept_apart():
    figures, sampled, verdicts, fault = parse("sim_sampled.txt", "fine_dnl")
    assert figures["dnl_lsb"] == pytest.approx(0.051)
    low, high, sigma = sampled["dnl_lsb"]
    assert (low, high, sigma) == pytest.approx((0.061, 0.142, 0.024))
    assert set(verdicts) == {"fine_dnl", "fine_dnl_nominal"} and fault == ""


@pytest.mark.parametrize("text", ["", "nan", "inf", "1.2.3", "abc"])
def test_values_that_are_no_number(text):
    assert sweep.parse_value(text) is None


def test_value_and_spread():
    assert sweep.parse_value("-12.5") == -12.5
    low, high, sigma = sweep.parse_value("1..2")
    assert (low, high) == (1.0, 2.0) and math.isnan(sigma)


# ----------------------------------------------------------------------------
# Join between the banks
# ----------------------------------------------------------------------------

def ideal(ratio=21.0, step=0.3):
    coarse = np.full(coarse_match.COARSE, ratio * step)
    fine = 80.0 + step * np.arange(coarse_match.FINE + 1)
    return coarse, fine


def test_thresholds_round_like_the_mapper():
    # (k x scale + 32) >> 6, as the mapper's product and shift
    assert coarse_match.thresholds(1363)[:6] == [0, 21, 43, 64, 85, 106]
    assert coarse_match.thresholds(64 * 20) == [20 * k for k in range(16)]


def test_scale_word_of_whole_banks():
    coarse, fine = ideal(ratio=23.5)
    assert coarse_match.scale_word(coarse, fine) == round(64 * 23.5)


def test_ideal_banks_with_their_scale_join_exactly():
    coarse, fine = ideal(ratio=20.0)
    errors = coarse_match.join_errors(coarse, fine, 64 * 20)
    assert np.max(np.abs(errors)) < 1e-9


def test_wide_unit_is_a_gap_and_narrow_one_an_overlap():
    coarse, fine = ideal(ratio=20.0)
    coarse[3] += 0.5 * 0.3
    coarse[9] -= 0.25 * 0.3
    errors = coarse_match.join_errors(coarse, fine, 64 * 20)
    assert errors[3] == pytest.approx(0.5, abs=1e-9)
    assert errors[9] == pytest.approx(-0.25, abs=1e-9)
    assert np.count_nonzero(np.abs(errors) > 1e-9) == 2


def test_low_scale_word_leaves_a_gap_at_every_join():
    coarse, fine = ideal(ratio=22.0)
    errors = coarse_match.join_errors(coarse, fine, 64 * 20)
    assert errors == pytest.approx(np.full(15, 2.0))


def test_fractional_scale_rounds_the_fine_code():
    coarse, fine = ideal(ratio=21.3)
    errors = coarse_match.join_errors(coarse, fine, round(64 * 21.3))
    assert set(np.round(errors, 2)) <= {0.3, -0.7}


def test_fine_unit_below_the_join_moves_it():
    coarse, fine = ideal(ratio=20.0)
    fine[5:] += 0.1 * 0.3
    errors = coarse_match.join_errors(coarse, fine, 64 * 20)
    step = (fine[-1] - fine[0]) / 64
    assert errors[0] == pytest.approx((20 * 0.3 - (fine[19] - fine[0])) / step - 1)
    assert errors[0] < 0


def test_fine_code_saturates_at_the_full_bank():
    coarse, fine = ideal(ratio=70.0)
    errors = coarse_match.join_errors(coarse, fine, 64 * 70)
    assert errors == pytest.approx(np.full(15, 5.0))


def test_wrong_bank_sizes_fail():
    coarse, fine = ideal()
    with pytest.raises(coarse_match.MeasurementError):
        coarse_match.join_errors(coarse[:-1], fine, 1344)
    with pytest.raises(coarse_match.MeasurementError):
        coarse_match.join_errors(coarse, fine[:-1], 1344)


def test_dead_fine_bank_fails():
    coarse, fine = ideal()
    with pytest.raises(coarse_match.MeasurementError):
        coarse_match.join_errors(coarse, np.full(65, 80.0), 1344)
    with pytest.raises(coarse_match.MeasurementError):
        coarse_match.scale_word(coarse, np.full(65, 80.0))


def test_unit_spread_in_fine_steps():
    coarse, fine = ideal(ratio=20.0)
    coarse[0] += 0.3
    coarse[1] -= 0.3
    spread = coarse_match.unit_spread(coarse, fine)
    assert spread[0] == pytest.approx(1.0) and spread[1] == pytest.approx(-1.0)


def test_statistics_separate_rounding_from_mismatch():
    coarse, fine = ideal(ratio=21.0)
    coarse[4] += 0.2 * 0.3
    record = {"coarse_ff": list(coarse), "fine_ff": list(fine)}
    result = sweep.join_statistics([record, record], 64 * 21)
    assert result["unit_worst"] == pytest.approx(0.2 * 14 / 15, rel=1e-6)
    assert result["mismatch_part"] == pytest.approx(0.2 * 14 / 15, rel=1e-6)


# ----------------------------------------------------------------------------
# Rows of a configuration
# ----------------------------------------------------------------------------

def test_rows_come_through_the_includes():
    held = sweep.rows_of("signoff/sweeps/crossed.toml", "channel")
    assert held["f_low_ghz"] == [("channel_low", "at most 2.3 GHz")]
    assert held["f_high_ghz"] == [("channel_high", "at least 2.5 GHz")]
    rows = [row for row, _ in sweep.rows_of("signoff/sweeps/crossed.toml", "fine_dnl")["dnl_lsb"]]
    assert sorted(rows) == ["fine_dnl", "fine_dnl_nominal"]


def test_crossings_are_corners_of_their_own():
    corners = {entry["name"]: entry for entry in sweep.load_config("signoff/sweeps/crossed.toml")["corner"]}
    assert {"tt", "ss_cold", "ff_hot"} < set(corners)
    assert corners["ss_cold_rclow"]["process"] == "ss" and corners["ss_cold_rclow"]["cap"] == "low"


def test_including_itself_fails(tmp_path):
    loop = tmp_path / "loop.toml"
    loop.write_text(f'include = "{loop}"\n')
    with pytest.raises(sweep.MeasurementError):
        sweep.load_config(str(loop))

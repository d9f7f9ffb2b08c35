# ============================================================================
# test_coarse_match.py : joins between the coarse and fine banks
# ============================================================================
import numpy as np
import pytest

import coarse_match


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


def test_join_figures_in_both_orders():
    coarse, fine = ideal(ratio=20.0)
    coarse[3] += 0.5 * 0.3
    coarse[9] -= 0.25 * 0.3
    figures = coarse_match.join_figures(coarse, fine, 64 * 20, "calibrated")
    assert figures["join_calibrated_max_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert figures["join_calibrated_min_lsb"] == pytest.approx(-0.25, abs=1e-9)
    coarse[3], coarse[9] = coarse[9], coarse[3]
    swapped = coarse_match.join_figures(coarse, fine, 64 * 20, "calibrated")
    assert swapped == pytest.approx(figures)

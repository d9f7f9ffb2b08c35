# ============================================================================
# test_model.py : codes, anchor fit and worst error of the model bench
# ============================================================================
import math

import numpy as np
import pytest

import model
import model_params
from conftest import CASES
from freq import MeasurementError
from test_dco_model import tank_frequency


def parameters(leff=2.02e-9, c0=1.72e-12):
    return model_params.Parameters(leff=leff, c0=c0, coarse=6.3e-15, startup=20e-9,
                                   channel=[k * 1.04e-14 for k in range(64)],
                                   fine=[3.1e-16 - k * 2e-19 for k in range(64)])


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_mapped_units_follow_the_mapper_thresholds():
    # thresholds at scale 1363/64: 0, 21, 43, 64, 85, 106, ...; 319 for k = 15
    assert model.mapped(0) == (0, 0)
    assert model.mapped(20) == (0, 20)
    assert model.mapped(21) == (1, 0)
    assert model.mapped(115) == (5, 9)
    assert model.mapped(319 + 63) == (15, 63)
    assert model.mapped(319 + 64) == (15, 64)
    assert model.mapped(-3) == (0, 0)


def test_nine_codes_lie_strictly_between_the_anchors_and_rise():
    codes = model.modulation_codes()
    assert len(codes) == 9
    units = [coarse * 1363 / 64 + fine for coarse, fine in codes]
    assert all(low < high for low, high in zip(units, units[1:]))
    assert model.LOW_ANCHOR not in codes and model.HIGH_ANCHOR not in codes
    assert codes[4] == (9, 0)


def test_coarse_lines_only_turn_on_through_the_sequence():
    coarse = [code[0] for code in model.sequence()]
    assert coarse == sorted(coarse)


# ----------------------------------------------------------------------------
# Anchors
# ----------------------------------------------------------------------------

def test_anchor_fit_recovers_leff_and_c0():
    truth = parameters(leff=1.98e-9, c0=1.75e-12)
    low = truth.frequency(32, *model.LOW_ANCHOR)
    high = truth.frequency(32, *model.HIGH_ANCHOR)
    leff, c0 = model.fit_anchors(parameters(), low, high)
    assert leff == pytest.approx(1.98e-9, rel=1e-9)
    assert c0 == pytest.approx(1.75e-12, rel=1e-9)


def test_anchors_in_the_wrong_order_fail():
    truth = parameters()
    low = truth.frequency(32, *model.LOW_ANCHOR)
    high = truth.frequency(32, *model.HIGH_ANCHOR)
    with pytest.raises(MeasurementError, match="do not fall"):
        model.fit_anchors(parameters(), high, low)


def test_fitted_model_meets_an_ideal_tank_at_every_code():
    truth = parameters(leff=1.99e-9, c0=1.70e-12)
    fitted = parameters()
    fitted.leff, fitted.c0 = model.fit_anchors(
        fitted, truth.frequency(32, *model.LOW_ANCHOR), truth.frequency(32, *model.HIGH_ANCHOR))
    for code in model.modulation_codes():
        assert fitted.frequency(32, *code) == pytest.approx(truth.frequency(32, *code), rel=1e-12)


# ----------------------------------------------------------------------------
# Worst error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_is_the_largest_magnitude_in_either_order(order):
    transistors = np.array([2.40e9, 2.39e9, 2.38e9])
    model_side = transistors + np.array([-120e3, 40e3, 90e3])
    assert model.worst_error(model_side[::order], transistors[::order]) == pytest.approx(120e3)


def test_worst_error_is_in_hertz_not_a_ratio():
    assert model.worst_error([2.4e9 + 150e3], [2.4e9]) == pytest.approx(150e3)


@pytest.mark.parametrize("model_side, transistors", [
    ([2.4e9, 2.39e9], [2.4e9]),
    ([], []),
    ([math.nan], [2.4e9]),
])
def test_mismatched_or_broken_frequencies_fail(model_side, transistors):
    with pytest.raises(MeasurementError):
        model.worst_error(model_side, transistors)


# ----------------------------------------------------------------------------
# Bank ratio
# ----------------------------------------------------------------------------

def test_bank_ratio_of_an_ideal_tank():
    truth = parameters()
    codes = model.sequence()
    frequencies = [truth.frequency(32, *code) for code in codes]
    expected = truth.coarse / truth.fine[32]
    assert model.bank_ratio(codes, frequencies) == pytest.approx(expected, rel=1e-9)
    assert model.bank_ratio(codes[::-1], frequencies[::-1]) == pytest.approx(expected, rel=1e-9)


def test_bank_ratio_needs_one_frequency_a_code():
    with pytest.raises(MeasurementError, match="three or more"):
        model.bank_ratio([(0, 0), (15, 64)], [2.4e9, 2.35e9])


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

def test_model_frequencies_match_the_parameter_file(tmp_path):
    codes = [(0, 0), (9, 0), (15, 64)]
    found = model.model_frequencies(tmp_path, CASES / "model_params.txt", codes, channel=17)
    expected = [tank_frequency(CASES / "model_params.txt", 17, *code) for code in codes]
    assert found == pytest.approx(expected, rel=1e-9)


def test_code_outside_the_banks_stops_the_model_run(tmp_path):
    with pytest.raises(MeasurementError, match="dco_model failed"):
        model.model_frequencies(tmp_path, CASES / "model_params.txt", [(0, 65)], channel=17)


# ----------------------------------------------------------------------------
# Schedule of a stepped transient
# ----------------------------------------------------------------------------

def test_each_code_starts_where_the_phase_before_it_ends():
    steps, times = model.schedule(32, model.sequence())
    ends = model.phase_ends(32, len(model.sequence()))
    assert steps == model.sequence()
    assert times == ends[:-1]
    assert times[0] == model.FIRST_PHASE_NS


def test_short_schedule_holds_its_last_code_past_the_record():
    codes = [(1, 17), (9, 0), (15, 26)]
    steps, times = model.schedule(63, codes)
    ends = model.phase_ends(63, len(codes))
    assert steps[:3] == codes and all(step == codes[-1] for step in steps[3:])
    assert times[:2] == ends[:2]
    assert all(time > ends[-1] for time in times[2:])
    assert times == sorted(times) and len(set(times)) == len(times)


def test_schedule_longer_than_the_subcircuit_fails():
    with pytest.raises(MeasurementError, match="holds"):
        model.schedule(32, model.sequence() + [(15, 64)])

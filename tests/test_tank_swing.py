# ============================================================================
# test_tank_swing.py : swing and common mode from synthetic tank waveforms
# ============================================================================
import math

import numpy as np
import pytest

import tank_swing
from freq import MeasurementError

NS = 1e-9


def tank(amplitude=0.45, common=0.57, frequency=2.4e9, harmonic=0.0, skew=0.0, stop=10 * NS, step=2e-12):
    time = np.arange(0.0, stop, step)
    phase = 2 * math.pi * frequency * time
    positive = common + amplitude * (1 + skew) * np.sin(phase) - harmonic * np.sin(3 * phase)
    negative = common - amplitude * (1 - skew) * np.sin(phase) + harmonic * np.sin(3 * phase)
    return time, positive, negative


def test_known_tone():
    time, positive, negative = tank()
    figures = tank_swing.side_figures(time, positive, negative, 2 * NS, 10 * NS)
    assert figures["swing_v"] == pytest.approx(0.45, rel=1e-3)
    assert figures["half_pp_v"] == pytest.approx(0.45, rel=1e-3)
    assert figures["cm_v"] == pytest.approx(0.57, abs=1e-4)
    assert figures["f_ghz"] == pytest.approx(2.4, rel=1e-5)


def test_unequal_sides_give_their_mean():
    time, positive, negative = tank(skew=0.1)
    assert tank_swing.side_figures(time, positive, negative, 2 * NS, 10 * NS)["swing_v"] == pytest.approx(0.45, rel=1e-3)


def test_third_harmonic_moves_peaks_not_fundamental():
    time, positive, negative = tank(harmonic=0.05)
    figures = tank_swing.side_figures(time, positive, negative, 2 * NS, 10 * NS)
    assert figures["swing_v"] == pytest.approx(0.45, rel=1e-3)
    assert figures["half_pp_v"] == pytest.approx(0.50, rel=1e-3)
    assert figures["cm_v"] == pytest.approx(0.57, abs=1e-4)


def test_swapped_sides_read_the_same():
    time, positive, negative = tank(common=0.6)
    ahead = tank_swing.side_figures(time, positive, negative, 2 * NS, 10 * NS)
    behind = tank_swing.side_figures(time, negative, positive, 2 * NS, 10 * NS)
    assert ahead["swing_v"] == pytest.approx(behind["swing_v"], rel=1e-3)
    assert ahead["cm_v"] == pytest.approx(behind["cm_v"], abs=1e-4)


def test_flat_tank_fails():
    time = np.arange(0.0, 10 * NS, 2e-12)
    flat = np.full_like(time, 0.55)
    with pytest.raises(MeasurementError):
        tank_swing.side_figures(time, flat, flat, 2 * NS, 10 * NS)


def test_coarse_sampling_fails():
    time, positive, negative = tank(step=50e-12)
    with pytest.raises(MeasurementError):
        tank_swing.side_figures(time, positive, negative, 2 * NS, 10 * NS)


def test_growing_swing_is_not_settled():
    time, positive, negative = tank(stop=30 * NS)
    envelope = 0.5 + 0.5 * time / time[-1]
    common = 0.57
    with pytest.raises(MeasurementError):
        tank_swing.settled(time, common + (positive - common) * envelope, common + (negative - common) * envelope, 30 * NS)


def test_steady_swing_is_settled():
    time, positive, negative = tank(stop=30 * NS)
    tank_swing.settled(time, positive, negative, 30 * NS)

# ============================================================================
# test_post.py : bench figures from synthetic waveforms
# ============================================================================
import math

import numpy as np
import pytest

import post

NS = 1e-9
PHASES = [(0, 53, 2.400e9), (53, 76, 2.210e9), (76, 96, 2.235e9), (96, 126, 2.186e9), (126, 154, 2.600e9)]


def phase_of(time, ratios=(8, 8, 8, 8, 8)):
    """Tank and clock phase, continuous across the code changes."""
    frequency = np.zeros_like(time)
    division = np.ones_like(time)
    for (start, stop, value), ratio in zip(PHASES, ratios):
        inside = (time >= start * NS) & (time < stop * NS)
        frequency[inside] = value
        division[inside] = ratio
    steps = frequency[1:] * np.diff(time)
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(steps)])
    clock = 2 * math.pi * np.concatenate([[0.0], np.cumsum(steps / division[1:])])
    return phase, clock


def write_dco(path, ratios=(8, 8, 8, 8, 8), current=5e-3):
    time = np.arange(0.0, 154 * NS, 2e-12)
    tank_phase, clock_phase = phase_of(time, ratios)
    tank = 0.8 * np.sin(tank_phase)
    clock = np.where(np.sin(clock_phase) >= 0, 1.8, 0.0)
    supply = current + 1e-3 * np.sin(clock_phase)
    with open(path, "w") as handle:
        handle.write(" time vd vckv idd\n")
        for row in zip(time, tank, clock, supply):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.fixture(scope="module")
def dco_figures(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dco")
    write_dco(folder / "dco.dat")
    return post.dco(str(folder), 1.8)


def test_dco_carrier_and_current(dco_figures):
    assert dco_figures["f_ghz"] == pytest.approx(2.400, rel=1e-5)
    assert dco_figures["idd_ma"] == pytest.approx(5.0, rel=2e-3)


def test_dco_reach_has_the_right_signs(dco_figures):
    assert dco_figures["reach_up_mhz"] == pytest.approx(25.0, abs=0.05)
    assert dco_figures["reach_down_mhz"] == pytest.approx(24.0, abs=0.05)


def test_dco_carriers_at_both_ends(dco_figures):
    assert dco_figures["f_lowest_ghz"] == pytest.approx(2.186, rel=1e-5)
    assert dco_figures["f_highest_ghz"] == pytest.approx(2.600, rel=1e-5)


def test_dco_division_ratio_at_both_ends(dco_figures):
    assert dco_figures["div_ratio"] == pytest.approx([8.0, 8.0], rel=1e-3)


@pytest.mark.parametrize("ratios, expected", [((8, 8, 8, 4, 8), [4.0, 8.0]), ((8, 8, 8, 8, 4), [8.0, 4.0])])
def test_dco_division_ratio_of_four_is_caught_at_either_end(tmp_path, ratios, expected):
    write_dco(tmp_path / "dco.dat", ratios=ratios)
    assert post.dco(str(tmp_path), 1.8)["div_ratio"] == pytest.approx(expected, rel=1e-3)


def test_dco_prints_both_ratios(tmp_path, capsys):
    write_dco(tmp_path / "dco.dat", ratios=(8, 8, 8, 4, 8))
    assert post.main(["dco", str(tmp_path), "--vdd", "1.8"]) == 0
    printed = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
               if line.startswith("div_ratio")]
    assert printed == pytest.approx([4.0, 8.0], rel=1e-3)


def test_dead_clock_gives_no_figure(tmp_path, capsys):
    path = tmp_path / "dco.dat"
    time = np.arange(0.0, 154 * NS, 5e-12)
    with open(path, "w") as handle:
        handle.write(" time vd vckv idd\n")
        for sample in time:
            handle.write(f"{sample:.12e} {0.8 * math.sin(2 * math.pi * 2.4e9 * sample):.6e} 0 5e-3\n")
    assert post.main(["dco", str(tmp_path), "--vdd", "1.8"]) == 1
    assert capsys.readouterr().out == ""


def test_missing_supply_voltage_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["dco", str(tmp_path)]) == 1
    assert "supply voltage" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

INDUCTANCE = 2e-9


def lc_carrier(capacitance):
    return 1 / (2 * math.pi * np.sqrt(INDUCTANCE * capacitance))


def write_tone(path, frequency, stop=25 * NS):
    time = np.arange(0.0, stop, 2e-12)
    with open(path, "w") as handle:
        handle.write(" time vd\n")
        for sample in time:
            handle.write(f"{sample:.12e} {0.8 * math.sin(2 * math.pi * frequency * sample):.9e}\n")


def write_channel(folder, bank, fixed=1.80e-12):
    with open(folder / "channel_cap.txt", "w") as handle:
        handle.write("code cap_ff\n")
        for code, value in enumerate(bank):
            handle.write(f"{code} {value * 1e15:.9g}\n")
    for code in (63, 0):
        write_tone(folder / f"channel_{code}.dat", lc_carrier(fixed + bank[code]))


def bank_ladder(unit=10.5e-15, wide_code=None, wide=0.0):
    bank = 180e-15 + unit * np.arange(64)
    if wide_code is not None:
        bank[wide_code + 1:] += wide
    return bank


def test_channel_figures_from_a_known_ladder(tmp_path):
    bank = bank_ladder(wide_code=30, wide=5e-15)
    write_channel(tmp_path, bank)
    figures = post.channel(str(tmp_path), 1.8)
    carriers = lc_carrier(1.80e-12 + bank)
    assert figures["f_low_ghz"] == pytest.approx(carriers[63] / 1e9, rel=1e-6)
    assert figures["f_high_ghz"] == pytest.approx(carriers[0] / 1e9, rel=1e-6)
    inside = (carriers[:-1] > 2.30e9) & (carriers[1:] < 2.50e9)
    assert figures["lsb_max_mhz"] == pytest.approx(np.max(-np.diff(carriers)[inside]) / 1e6, rel=1e-4)
    assert figures["lsb_max_mhz"] == pytest.approx(-np.diff(carriers)[30] / 1e6, rel=1e-4)


def test_channel_step_outside_the_band_is_not_counted(tmp_path):
    bank = bank_ladder(wide_code=0, wide=15e-15)
    write_channel(tmp_path, bank)
    carriers = lc_carrier(1.80e-12 + bank)
    assert carriers[1] > 2.50e9
    assert post.channel(str(tmp_path), 1.8)["lsb_max_mhz"] < -np.diff(carriers)[0] / 1e6


def test_channel_with_a_missing_code_fails(tmp_path):
    write_channel(tmp_path, bank_ladder())
    lines = (tmp_path / "channel_cap.txt").read_text().splitlines()
    (tmp_path / "channel_cap.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(post.MeasurementError, match="64 expected"):
        post.channel(str(tmp_path), 1.8)


def test_channel_with_swapped_anchors_fails(tmp_path):
    bank = bank_ladder()
    write_channel(tmp_path, bank)
    high = (tmp_path / "channel_0.dat").read_text()
    (tmp_path / "channel_0.dat").write_text((tmp_path / "channel_63.dat").read_text())
    (tmp_path / "channel_63.dat").write_text(high)
    with pytest.raises(post.MeasurementError, match="does not fall"):
        post.channel(str(tmp_path), 1.8)


# ----------------------------------------------------------------------------
# Span and pushing
# ----------------------------------------------------------------------------

def write_span(folder, bank, banks, fixed=1.80e-12):
    with open(folder / "channel_cap.txt", "w") as handle:
        handle.write("code cap_ff\n")
        for code, value in enumerate(bank):
            handle.write(f"{code} {value * 1e15:.9g}\n")
    write_tone(folder / "span_off.dat", lc_carrier(fixed + bank[63]))
    write_tone(folder / "span_on.dat", lc_carrier(fixed + bank[63] + banks))
    write_tone(folder / "span_top.dat", lc_carrier(fixed + bank[0]))


def test_span_is_least_at_the_lowest_channel(tmp_path):
    bank = bank_ladder()
    write_span(tmp_path, bank, 115e-15)
    expected = lc_carrier(1.80e-12 + bank[63]) - lc_carrier(1.80e-12 + bank[63] + 115e-15)
    assert post.span(str(tmp_path), 1.8)["span_min_mhz"] == pytest.approx(expected / 1e6, rel=2e-3)


def test_span_with_banks_that_raise_the_frequency_fails(tmp_path):
    write_span(tmp_path, bank_ladder(), -115e-15)
    with pytest.raises(post.MeasurementError, match="do not lower"):
        post.span(str(tmp_path), 1.8)


@pytest.mark.parametrize("low, high", [(2.4000e9, 2.4005e9), (2.4005e9, 2.4000e9)])
def test_pushing_magnitude_in_either_direction(tmp_path, low, high):
    write_tone(tmp_path / "pushing_low.dat", low)
    write_tone(tmp_path / "pushing_high.dat", high)
    assert post.pushing(str(tmp_path), 1.8)["mhz_per_v"] == pytest.approx(5.0, abs=0.01)


def test_startup_of_a_known_envelope(tmp_path):
    time = np.arange(0.0, 300 * NS, 5e-12)
    enable = 10.025 * NS
    envelope = np.where(time > enable, 1 - np.exp(-(time - enable) / (20 * NS)), 0.0)
    with open(tmp_path / "startup.dat", "w") as handle:
        handle.write(" time vd\n")
        for sample, level in zip(time, envelope):
            handle.write(f"{sample:.12e} {0.8 * level * math.sin(2 * math.pi * 2.4e9 * sample):.9e}\n")
    assert post.startup(str(tmp_path), 1.8)["t90_ns"] == pytest.approx(20 * math.log(10), abs=0.3)

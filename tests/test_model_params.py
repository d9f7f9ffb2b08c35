# ============================================================================
# test_model_params.py : describing function, tables and parameter files
# ============================================================================
import math

import numpy as np
import pytest

import model_params
from conftest import CASES
from freq import MeasurementError

TAIL_CURRENT = 2.4e-3
COMMON_MODE = 0.55


def ideal_core(edge=0.004, step=0.005):
    """DC rows of a core that switches its whole tail current between the sides.

    The common mode is pulled back to COMMON_MODE, and the tail draws the
    mirror's current at 1.3 V.
    """
    nodes = np.arange(-0.3, 1.5 + step / 2, step)
    tails = np.array([1.1, 1.3, 1.5])
    tail, negative, positive = np.meshgrid(tails, nodes, nodes, indexing="ij")
    switched = TAIL_CURRENT * np.tanh((positive - negative) / edge)
    pull = 0.05 * (COMMON_MODE - 0.5 * (positive + negative))
    drawn = TAIL_CURRENT * (tail - 0.3)
    rows = np.column_stack([positive.ravel(), negative.ravel(), tail.ravel(),
                            switched.ravel() + pull.ravel(), -switched.ravel() + pull.ravel(),
                            drawn.ravel()])
    mirror = np.column_stack([np.linspace(0.8, 1.8, 11), np.full(11, TAIL_CURRENT)])
    return model_params.Core(rows, mirror)


# ----------------------------------------------------------------------------
# Describing function
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loss", [3.0e-3, 4.5e-3])
def test_switched_tail_current_gives_the_textbook_swing(loss):
    """The tank current is a square wave of I, so (4/pi) I = G 2a across the tank."""
    swing, level = ideal_core().swing(loss)
    assert swing == pytest.approx(2 / math.pi * TAIL_CURRENT / loss, rel=0.01)
    assert level == pytest.approx(COMMON_MODE, abs=1e-3)


def test_more_loss_gives_less_swing_in_either_order():
    core = ideal_core()
    low, high = core.swing(4.5e-3)[0], core.swing(3.0e-3)[0]
    assert low < high
    assert core.swing(3.0e-3)[0] == pytest.approx(high)


def test_core_that_cannot_cancel_the_loss_fails():
    with pytest.raises(MeasurementError, match="no single swing"):
        ideal_core().swing(0.2)


def test_incomplete_core_grid_fails():
    core = ideal_core()
    rows = np.array([[0.0, 0.0, 1.0, 0, 0, 0], [0.1, 0.0, 1.0, 0, 0, 0], [0.0, 0.1, 1.0, 0, 0, 0]])
    with pytest.raises(MeasurementError, match="incomplete"):
        model_params.Core(rows, np.column_stack([core.mirror_drain, core.mirror_current]))


# ----------------------------------------------------------------------------
# Tank and assembly
# ----------------------------------------------------------------------------

def test_parallel_inductance_of_a_lossy_inductor():
    frequency = np.array([2.0e9, 2.4e9, 2.8e9])
    tank = model_params.Tank(frequency, np.zeros(3), np.zeros(3), np.zeros(3), 2e-9, 3.02)
    quality = 2 * math.pi * 2.4e9 * 2e-9 / 3.02
    assert tank.leff() == pytest.approx(2e-9 * (1 + 1 / quality**2), rel=1e-12)
    assert tank.leff() == pytest.approx(2.0201e-9, rel=1e-4)


def test_fixed_capacitance_takes_out_the_inductor():
    frequency = np.array([2.0e9, 2.4e9, 2.8e9])
    omega = 2 * math.pi * frequency
    inductor = 1 / (3.02 + 1j * omega * 2e-9)
    total = 1.9e-12 + inductor.imag / omega
    tank = model_params.Tank(frequency, np.zeros(3), total, np.zeros(3), 2e-9, 3.02)
    assert tank.fixed_capacitance(2.4e9) == pytest.approx(1.9e-12, rel=1e-9)


def test_parameters_give_the_lc_frequency():
    parameters = model_params.Parameters(leff=2e-9, c0=1.8e-12, coarse=6e-15, startup=20e-9,
                                         channel=[k * 1e-14 for k in range(64)], fine=[3e-16] * 64)
    capacitance = 1.8e-12 + 0.32e-12 + 4 * 6e-15 + 10 * 3e-16
    expected = 1 / (2 * math.pi * math.sqrt(2e-9 * capacitance))
    assert parameters.frequency(32, 4, 10) == pytest.approx(expected, rel=1e-12)


def test_written_file_reads_back_exactly(tmp_path):
    parameters = model_params.Parameters(leff=2.02e-9, c0=1.71e-12, coarse=6.3e-15, startup=20e-9,
                                         channel=[k * 1.04e-14 for k in range(64)],
                                         fine=[3e-16 - k * 1e-19 for k in range(64)])
    path = tmp_path / "dco_model.txt"
    model_params.write(parameters, path)
    lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(lines) == 4 + 2 * 64
    assert float(dict(line for line in lines if len(line) == 2)["leff"]) == pytest.approx(2.02e-9, rel=1e-9)
    assert [float(line[2]) for line in lines if line[0] == "fine"] == pytest.approx(parameters.fine, rel=1e-9)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_deck_parameters_are_replaced_once():
    text = "title\n.param amp  = 0.48\n.param cm   = 0.55\n"
    changed = model_params.with_params(text, {"amp": 0.4, "cm": 0.6})
    assert ".param amp = 0.4\n" in changed and ".param cm = 0.6\n" in changed


def test_missing_deck_parameter_fails():
    with pytest.raises(MeasurementError, match="amp 0 times"):
        model_params.with_params("title\n.param cm = 0.55\n", {"amp": 0.4})


@pytest.mark.parametrize("case, message", [
    ("model_table_garbled.txt", "not a number"),
    ("model_table_short_row.txt", "4 fields, 5 expected"),
    ("no_such_table.txt", "no such file"),
])
def test_garbled_or_missing_table_fails(case, message):
    with pytest.raises(MeasurementError, match=message):
        model_params.read_table(CASES / case, 5)


def test_bank_file_missing_a_code_fails(tmp_path):
    rows = [f"{f:.3e} 0 {code} 1e-13 1e-4" for code in range(63) for f in (2.0e9, 2.4e9)]
    rows += [f"{f:.3e} 1 {code} 1e-13 1e-4" for code in (0, 15) for f in (2.0e9, 2.4e9)]
    (tmp_path / "model_banks.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasurementError, match="bank 0 has 126 rows"):
        model_params.read_banks(tmp_path)


# ----------------------------------------------------------------------------
# Channel bank table
# ----------------------------------------------------------------------------

def test_channel_table_reads_femtofarads_in_code_order(tmp_path):
    path = tmp_path / "channel_cap.txt"
    path.write_text("".join(f"{code} {190 + 10.5 * code}\n" for code in range(64)))
    table = model_params.read_channel_table(path)
    assert table[0] == pytest.approx(190e-15, rel=1e-12)
    assert table[63] == pytest.approx((190 + 10.5 * 63) * 1e-15, rel=1e-12)


@pytest.mark.parametrize("codes, message", [
    (list(range(63)), "codes 0 to 63"),
    ([1, 0] + list(range(2, 64)), "codes 0 to 63"),
    (list(range(63)) + [62], "codes 0 to 63"),
])
def test_channel_table_with_codes_missing_or_swapped_fails(tmp_path, codes, message):
    path = tmp_path / "channel_cap.txt"
    path.write_text("".join(f"{code} {190 + code}\n" for code in codes))
    with pytest.raises(MeasurementError, match=message):
        model_params.read_channel_table(path)


def test_channel_table_that_falls_fails(tmp_path):
    path = tmp_path / "channel_cap.txt"
    path.write_text("".join(f"{code} {900 - 10 * code}\n" for code in range(64)))
    with pytest.raises(MeasurementError, match="does not grow"):
        model_params.read_channel_table(path)


def test_garbled_channel_table_fails(tmp_path):
    path = tmp_path / "channel_cap.txt"
    path.write_text("0 190\n1 abc\n")
    with pytest.raises(MeasurementError, match="not a number"):
        model_params.read_channel_table(path)

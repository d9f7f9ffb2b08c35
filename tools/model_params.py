#!/usr/bin/env python3
# ============================================================================
# model_params.py : dco_model parameters from block runs at the corner
# ============================================================================
"""Write the parameter file of rtl/dco_model.sv from block runs at the corner.

No whole-oscillator transient is run. Leff comes from the lone inductor,
C0 from the small-signal capacitance of the whole oscillator held at the
tank common mode, the banks from their own decks, and the tank swing at
each channel from a describing function of the core's DC currents against
the tank's passive loss at that channel's frequency. The fine units and the
channel bank at every code are run large-signal at three swings and
interpolated to each channel's swing.

Against whole-oscillator transients at tt, ss_cold and ff_hot (the model
bench at channel 32, and the recorded tank swing at both band ends), the
swing came out 3 mV low to 9 mV high and the common mode 3.5 mV low to
5.5 mV high. The fine unit moves by about 0.3% for each millivolt of common
mode, which is most of the 1.2% by which the model's coarse-to-fine ratio
missed the transistors'. The carrier at channel 32 came out 25 MHz low to
0.4 MHz high. The textbook swing, (4/pi) I_tail R_p, reads 21 to 26% low at
tt, because the tail capacitance lets the core draw current peaks well
above the tail's mean current.
"""

import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

import deck
import freq
from freq import MeasurementError

CHANNELS = 64
COARSE = 15
FINE = 64
CENTRE_HZ = 2.4e9
MID_COARSE, MID_FINE = 8, 32

# The start-up record reaches 90% of its swing within 18.9 ns at every corner.
STARTUP_S = 20e-9

# Fine runs may be read this far outside the swings they cover.
SWING_SLACK_V = 0.01

# Describing function
AMPLITUDES = np.arange(0.10, 0.661, 0.01)
PHASES = 64


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Parameters:
    leff: float
    c0: float
    coarse: float
    startup: float
    channel: list
    fine: list
    swing: list = field(default_factory=list)
    common_mode: list = field(default_factory=list)

    def frequency(self, channel, coarse_units, fine_units):
        capacitance = (self.c0 + self.channel[channel] + coarse_units * self.coarse
                       + fine_units * self.fine[channel])
        return 1 / (2 * math.pi * math.sqrt(self.leff * capacitance))


def write(parameters, path, title="dco_model parameters"):
    lines = [f"# {title} (henries, farads, seconds)",
             f"leff    {parameters.leff:.9e}",
             f"c0      {parameters.c0:.9e}",
             f"coarse  {parameters.coarse:.9e}",
             f"startup {parameters.startup:.9e}"]
    lines += [f"channel {code:<2d} {value:.9e}" for code, value in enumerate(parameters.channel)]
    lines += [f"fine    {code:<2d} {value:.9e}" for code, value in enumerate(parameters.fine)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Rows of a numeric file with a fixed number of columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {columns} expected")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number") from None
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: value that is not finite")
    return table


def with_params(text, values):
    """Deck text with the named .param lines set to new values."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE)
        text, count = pattern.subn(f".param {name} = {value:.6g}", text)
        if count != 1:
            raise MeasurementError(f"the deck sets .param {name} {count} times, once expected")
    return text


# ----------------------------------------------------------------------------
# Tank, inductor and banks
# ----------------------------------------------------------------------------

@dataclass
class Tank:
    frequency: np.ndarray
    g_total: np.ndarray
    c_total: np.ndarray
    g_core: np.ndarray
    inductance: float
    resistance: float

    def inductor_admittance(self, frequency):
        return 1 / (self.resistance + 2j * math.pi * frequency * self.inductance)

    def fixed_capacitance(self, frequency):
        """Everything but the inductor, at channel 0 with the banks off."""
        total = np.interp(frequency, self.frequency, self.c_total)
        return total - self.inductor_admittance(frequency).imag / (2 * math.pi * frequency)

    def passive_loss(self, frequency):
        """Everything but the core, inductor included."""
        return np.interp(frequency, self.frequency, self.g_total - self.g_core)

    def leff(self, frequency=CENTRE_HZ):
        """Parallel inductance of the lossy inductor."""
        quality = 2 * math.pi * frequency * self.inductance / self.resistance
        return self.inductance * (1 + 1 / quality**2)


def read_tank(folder):
    path = str(pathlib.Path(folder) / "model_tank.dat")
    _, columns = freq.read_wrdata(path)
    frequency = next(iter(columns.values()))
    get = lambda name: freq.column(columns, name, path)
    inductance, resistance = get("l_inductor"), get("r_inductor")
    if np.ptp(inductance) > 1e-3 * np.mean(inductance) or not np.all(inductance > 0):
        raise MeasurementError(f"{path}: the inductor is not a fixed inductance")
    return Tank(frequency, get("g_total"), get("c_total"), get("g_core"),
                float(np.mean(inductance)), float(np.mean(resistance)))


@dataclass
class Banks:
    frequency: np.ndarray
    channel_c: np.ndarray
    channel_g: np.ndarray
    coarse_c: np.ndarray
    coarse_g: np.ndarray

    def channel_capacitance(self, frequency=CENTRE_HZ):
        return np.array([np.interp(frequency, self.frequency, row) for row in self.channel_c])

    def channel_loss(self, code, frequency):
        return float(np.interp(frequency, self.frequency, self.channel_g[code]))

    def coarse_unit(self, frequency=CENTRE_HZ):
        full = np.interp(frequency, self.frequency, self.coarse_c[1])
        empty = np.interp(frequency, self.frequency, self.coarse_c[0])
        return (full - empty) / COARSE

    def coarse_loss(self, units, frequency):
        full = np.interp(frequency, self.frequency, self.coarse_g[1])
        empty = np.interp(frequency, self.frequency, self.coarse_g[0])
        return float(empty + units / COARSE * (full - empty))


def read_banks(folder):
    path = pathlib.Path(folder) / "model_banks.txt"
    table = read_table(path, 5)
    frequency = np.unique(table[:, 0])
    shapes = {0: np.arange(CHANNELS), 1: np.array([0, COARSE])}
    parts = {}
    for bank, codes in shapes.items():
        rows = table[table[:, 1] == bank]
        if len(rows) != len(codes) * len(frequency):
            raise MeasurementError(f"{path}: bank {bank} has {len(rows)} rows")
        capacitance = np.empty((len(codes), len(frequency)))
        conductance = np.empty_like(capacitance)
        for index, code in enumerate(codes):
            mine = rows[rows[:, 2] == code]
            if len(mine) != len(frequency) or not np.array_equal(mine[:, 0], frequency):
                raise MeasurementError(f"{path}: bank {bank} code {code} is incomplete")
            capacitance[index], conductance[index] = mine[:, 3], mine[:, 4]
        parts[bank] = (capacitance, conductance)
    return Banks(frequency, *parts[0], *parts[1])


# ----------------------------------------------------------------------------
# Core describing function
# ----------------------------------------------------------------------------

class Core:
    """Large-signal core against a sinusoidal tank, from its DC currents.

    At a swing a side, the tank nodes sit at cm + a cos(theta) and
    cm - a cos(theta). The core drives no net current into the common mode,
    and the tail, whose capacitance holds it through the period, passes the
    mirror's current on average. The fundamental of the differential current
    then balances the tank's passive loss.
    """

    def __init__(self, core_rows, mirror_rows):
        positive, negative, tail = (np.unique(core_rows[:, index]) for index in (0, 1, 2))
        if len(core_rows) != len(positive) * len(negative) * len(tail):
            raise MeasurementError("the core's DC grid is incomplete")
        order = np.lexsort((core_rows[:, 0], core_rows[:, 1], core_rows[:, 2]))
        rows = core_rows[order]
        shape = (len(tail), len(negative), len(positive))
        grid = (tail, negative, positive)
        self.into_p = RegularGridInterpolator(grid, rows[:, 3].reshape(shape))
        self.into_n = RegularGridInterpolator(grid, rows[:, 4].reshape(shape))
        self.from_tail = RegularGridInterpolator(grid, rows[:, 5].reshape(shape))
        self.tail_range = (tail[0], tail[-1])
        self.node_range = (max(positive[0], negative[0]), min(positive[-1], negative[-1]))
        self.mirror_drain, self.mirror_current = mirror_rows[:, 0], mirror_rows[:, 1]
        self.theta = (np.arange(PHASES) + 0.5) * 2 * math.pi / PHASES
        self.table = None

    def currents(self, amplitude, common_mode, tail):
        swing = amplitude * np.cos(self.theta)
        points = np.column_stack([np.full(PHASES, tail), common_mode - swing, common_mode + swing])
        return self.into_p(points), self.into_n(points), self.from_tail(points)

    def operating_point(self, amplitude):
        """Common mode and tail voltage at a swing a side."""
        low, high = self.node_range
        low, high = low + amplitude + 1e-6, high - amplitude - 1e-6

        # A tail too low or too high for any common mode to balance is held
        # at the nearest end, which keeps the tail's search bracketed.
        def common_mode(tail):
            def net(level):
                into_p, into_n, _ = self.currents(amplitude, level, tail)
                return float(np.mean(into_p + into_n))
            if net(low) <= 0:
                return low
            if net(high) >= 0:
                return high
            return bracketed(net, low, high, "the tank's common mode")

        def tail_balance(tail):
            _, _, drawn = self.currents(amplitude, common_mode(tail), tail)
            return float(np.mean(drawn) - np.interp(tail, self.mirror_drain, self.mirror_current))

        tail = bracketed(tail_balance, *self.tail_range, "the tail voltage")
        level = common_mode(tail)
        if not low < level < high:
            raise MeasurementError(f"no common mode balances the core at {amplitude:.3g} V a side")
        return level, tail

    def conductance(self, amplitude):
        """Large-signal differential conductance that the core presents (negative)."""
        level, tail = self.operating_point(amplitude)
        into_p, into_n, _ = self.currents(amplitude, level, tail)
        fundamental = 2 * np.mean(0.5 * (into_p - into_n) * np.cos(self.theta))
        return -fundamental / (2 * amplitude), level

    def tabulate(self):
        """Conductance and common mode over the run of swings that the DC grid
        can balance. The least swings may need a tail above the grid, and the
        largest a common mode outside it."""
        if self.table is None:
            amplitudes, values = [], []
            for amplitude in AMPLITUDES:
                try:
                    values.append(self.conductance(amplitude))
                    amplitudes.append(amplitude)
                except MeasurementError:
                    if values:
                        break
            if len(values) < 2:
                raise MeasurementError("the core balances at no swing of the DC grid")
            self.table = (np.array(amplitudes), np.array([value[0] for value in values]),
                          np.array([value[1] for value in values]))
        return self.table

    def swing(self, loss):
        """Swing a side and common mode at which the core cancels a passive loss."""
        amplitudes, conductance, levels = self.tabulate()
        margin = conductance + loss
        crossing = np.nonzero((margin[:-1] < 0) & (margin[1:] >= 0))[0]
        if len(crossing) != 1:
            raise MeasurementError(f"no single swing cancels a loss of {loss * 1e3:.3g} mS")
        index = crossing[0]
        share = -margin[index] / (margin[index + 1] - margin[index])
        amplitude = amplitudes[index] + share * (amplitudes[index + 1] - amplitudes[index])
        return float(amplitude), float(np.interp(amplitude, amplitudes, levels))


def bracketed(function, low, high, what):
    try:
        return brentq(function, low, high, xtol=1e-6)
    except ValueError as error:
        raise MeasurementError(f"cannot solve for {what}: {error}") from None


def read_core(folder):
    folder = pathlib.Path(folder)
    return Core(read_table(folder / "model_core.txt", 7)[:, 1:], read_table(folder / "model_mirror.txt", 2))


# ----------------------------------------------------------------------------
# Fine array
# ----------------------------------------------------------------------------

def fine_unit(folder, amplitude, common_mode):
    """Large-signal capacitance of one fine unit, from the array off and full."""
    path = deck.ROOT / "benches" / "model_fine.sp"
    text = with_params(path.read_text(), {"amp": amplitude, "cm": common_mode})
    deck.run(text, "model_fine", folder)
    table = read_table(pathlib.Path(folder) / "model_fine.txt", 3)
    if len(table) != 2 or list(table[:, 0]) != [0, 1]:
        raise MeasurementError("model_fine.txt must hold the off and the full array")
    step = (table[1, 1] - table[0, 1]) / FINE * 1e-15
    if not step > 0:
        raise MeasurementError(f"the fine array does not grow when its lines are on ({step:.3g} F)")
    return step


# ----------------------------------------------------------------------------
# Channel bank
# ----------------------------------------------------------------------------

def channel_table(folder, amplitude, common_mode):
    """Large-signal capacitance of the channel bank at every code, from the
    bank's own step deck."""
    path = deck.ROOT / "benches" / "channel_step.sp"
    text = with_params(path.read_text(), {"amp": amplitude, "cm": common_mode})
    deck.run(text, "model_channel", folder)
    return read_channel_table(pathlib.Path(folder) / "channel_cap.txt")


def read_channel_table(path):
    """Capacitance in farads at codes 0 to 63, which must rise from code 0 to 63."""
    table = read_table(path, 2)
    if len(table) != CHANNELS or list(table[:, 0]) != list(range(CHANNELS)):
        raise MeasurementError(f"{path}: codes 0 to {CHANNELS - 1} expected, each once and in order")
    capacitance = table[:, 1] * 1e-15
    if not capacitance[-1] > capacitance[0]:
        raise MeasurementError(f"{path}: the bank does not grow from code 0 to code {CHANNELS - 1}")
    return capacitance


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def channel_swings(tank, banks, core, leff, c0, channel, coarse, fine):
    """Swing and common mode at each channel with the banks at mid-scale."""
    swings, levels = [], []
    for code in range(CHANNELS):
        capacitance = c0 + channel[code] + MID_COARSE * coarse + MID_FINE * fine[code]
        frequency = 1 / (2 * math.pi * math.sqrt(leff * capacitance))
        if not tank.frequency[0] <= frequency <= tank.frequency[-1]:
            raise MeasurementError(f"channel {code} at {frequency / 1e9:.3f} GHz is outside the AC runs")
        loss = (tank.passive_loss(frequency) + banks.channel_loss(code, frequency)
                - banks.channel_loss(0, frequency) + banks.coarse_loss(MID_COARSE, frequency)
                - banks.coarse_loss(0, frequency))
        swing, level = core.swing(loss)
        swings.append(swing)
        levels.append(level)
    return np.array(swings), np.array(levels)


def build(folder):
    """Parameters at the corner, from the block decks run in folder."""
    folder = pathlib.Path(folder)
    for name in ("model_tank.sp", "model_banks.sp", "model_core.sp"):
        deck.run_file(f"benches/{name}", folder)
    return derive(read_tank(folder), read_banks(folder), read_core(folder),
                  lambda swing, level: fine_unit(folder, swing, level),
                  lambda swing, level: channel_table(folder, swing, level))


def derive(tank, banks, core, fine_step, channel_step):
    """Parameters from the block results. fine_step(swing, level) runs the
    fine array and channel_step(swing, level) the channel bank at every code,
    large-signal.

    C0 is the small-signal capacitance of everything but the inductor and the
    channel bank. The channel bank then enters at each channel's own swing,
    because its off units' junctions follow the swing that the MIMs couple
    onto them."""
    leff = tank.leff()
    small = banks.channel_capacitance()
    c0 = float(tank.fixed_capacitance(CENTRE_HZ) - small[0])
    coarse = float(banks.coarse_unit())

    # Swings with no fine capacitance pick the three fine and channel runs.
    # Two passes with the runs' capacitances in place then move each swing by
    # a few millivolts.
    swings, levels = channel_swings(tank, banks, core, leff, c0, small, coarse, np.zeros(CHANNELS))
    run_swings = np.linspace(swings.min(), swings.max(), 3)
    if run_swings[-1] - run_swings[0] < 3 * SWING_SLACK_V:
        run_swings = swings.mean() + np.array([-1.5, 0, 1.5]) * SWING_SLACK_V
    run_levels = np.interp(run_swings, *sorted_pairs(swings, levels))
    steps = np.array([fine_step(swing, level) for swing, level in zip(run_swings, run_levels)])
    curve = np.polyfit(run_swings, steps, 2)
    tables = np.array([channel_step(swing, level) for swing, level in zip(run_swings, run_levels)])
    code_curves = [np.polyfit(run_swings, tables[:, code], 2) for code in range(CHANNELS)]

    def channel_at(swings):
        return np.array([np.polyval(code_curves[code], swing) for code, swing in enumerate(swings)])

    fine = np.polyval(curve, swings)
    channel = channel_at(swings)
    for _ in range(2):
        swings, levels = channel_swings(tank, banks, core, leff, c0, channel, coarse, fine)
        fine = np.polyval(curve, swings)
        channel = channel_at(swings)
    if swings.min() < run_swings[0] - SWING_SLACK_V or swings.max() > run_swings[-1] + SWING_SLACK_V:
        raise MeasurementError("a channel's swing moved outside the fine runs")

    return Parameters(leff=float(leff), c0=c0, coarse=coarse, startup=STARTUP_S,
                      channel=[float(value) for value in channel], fine=[float(value) for value in fine],
                      swing=[float(value) for value in swings], common_mode=[float(value) for value in levels])


def sorted_pairs(keys, values):
    order = np.argsort(keys)
    return keys[order], values[order]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="dco_model.txt", help="parameter file, relative to $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        parameters = build(folder)
        write(parameters, folder / arguments.out, f"dco_model parameters, corner {os.environ['SIGNOFF_CORNER']}")
    except KeyError as missing:
        print(f"error: {missing} is not set; run through signoff", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

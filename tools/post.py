#!/usr/bin/env python3
# ============================================================================
# post.py : bench figures from the waveforms that each deck writes
# ============================================================================
"""Print a bench's figures from the wrdata files that its decks wrote.

With --run, the decks are run first, in $SIGNOFF_DIR, as a command bench.
"""

import argparse
import math
import os
import sys

import numpy as np

import deck
import freq
import linearity
from freq import MeasurementError

NS = 1e-9


def load(path, *names):
    """Time and the named columns of one wrdata file."""
    _, columns = freq.read_wrdata(path)
    time = next(iter(columns.values()))
    return [time] + [freq.column(columns, name, path) for name in names]


def mean_over_periods(time, value, clock, level, start, stop):
    """Mean of value over the whole clock periods inside [start, stop]."""
    window_time, window_clock = freq.window(time, clock, start, stop)
    edges = freq.crossings(window_time, window_clock - level, rising=True)
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} clock edges in the averaging window")
    keep = (time >= edges[0]) & (time <= edges[-1])
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def dco(folder, vdd):
    """Carrier and current at mid-scale, reach at channel 63, ratio at both ends.

    The division ratio is printed twice, at the lowest and the highest
    frequency of the part, and each value is judged.
    """
    time, tank, clock, supply = load(os.path.join(folder, "dco.dat"), "vd", "vckv", "idd")

    def carrier(start, stop):
        return freq.frequency(time, tank, start * NS, stop * NS)

    def ratio(start, stop):
        return carrier(start, stop) / freq.frequency(time, clock - vdd / 2, start * NS, stop * NS)

    centre, top, bottom = carrier(68, 76), carrier(89, 96), carrier(110, 126)
    return {
        "idd_ma": 1e3 * mean_over_periods(time, supply, clock, vdd / 2, 43 * NS, 53 * NS),
        "f_ghz": carrier(43, 53) / 1e9,
        "reach_up_mhz": (top - centre) / 1e6,
        "reach_down_mhz": (centre - bottom) / 1e6,
        "f_lowest_ghz": bottom / 1e9,
        "f_highest_ghz": carrier(141, 154) / 1e9,
        "div_ratio": [ratio(110, 126), ratio(141, 154)],
    }


def carrier_line(codes, capacitance, anchors):
    """Carrier of every code from two transient anchors, 1/f^2 linear in C."""
    (low_code, low_f), (high_code, high_f) = sorted(anchors.items())
    slope = (1 / high_f**2 - 1 / low_f**2) / (capacitance[high_code] - capacitance[low_code])
    if not slope > 0:
        raise MeasurementError("the carrier does not fall as the capacitance grows")
    return 1 / np.sqrt(1 / low_f**2 + slope * (capacitance - capacitance[low_code]))


def channel(folder, vdd, band=(2.30e9, 2.50e9)):
    """Band edges from transients, the largest in-band step from the bank's C."""
    edges = {}
    for code in (63, 0):
        time, tank = load(os.path.join(folder, f"channel_{code}.dat"), "vd")
        edges[code] = freq.frequency(time, tank, 15 * NS, 25 * NS)

    codes, capacitance = linearity.read_codes(os.path.join(folder, "channel_cap.txt"))
    if len(codes) != 64:
        raise MeasurementError(f"{len(codes)} channel codes, 64 expected")
    carriers = carrier_line(codes, capacitance, edges)
    low, high = np.minimum(carriers[:-1], carriers[1:]), np.maximum(carriers[:-1], carriers[1:])
    inside = (high > band[0]) & (low < band[1])
    if not np.any(inside):
        raise MeasurementError("no channel step lies in the band")
    return {
        "f_low_ghz": edges[63] / 1e9,
        "f_high_ghz": edges[0] / 1e9,
        "lsb_max_mhz": float(np.max(np.abs(np.diff(carriers))[inside])) / 1e6,
    }


def span(folder, vdd):
    """Least modulation span over the 64 channel codes."""
    carriers = {}
    for state in ("off", "on", "top"):
        time, tank = load(os.path.join(folder, f"span_{state}.dat"), "vd")
        carriers[state] = freq.frequency(time, tank, 15 * NS, 25 * NS)

    codes, capacitance = linearity.read_codes(os.path.join(folder, "channel_cap.txt"))
    if len(codes) != 64:
        raise MeasurementError(f"{len(codes)} channel codes, 64 expected")
    off = carrier_line(codes, capacitance, {63: carriers["off"], 0: carriers["top"]})

    # The banks' capacitance, in the units of the bank probe, from channel 63
    slope = (1 / carriers["top"]**2 - 1 / carriers["off"]**2) / (capacitance[0] - capacitance[63])
    banks = (1 / carriers["on"]**2 - 1 / carriers["off"]**2) / slope
    if not banks > 0:
        raise MeasurementError("the modulation banks do not lower the carrier")
    on = 1 / np.sqrt(1 / off**2 + slope * banks)
    return {"span_min_mhz": float(np.min(off - on)) / 1e6}


def startup(folder, vdd, enable=10.025 * NS):
    """Time from the middle of en's edge to 90% of the settled swing."""
    time, tank = load(os.path.join(folder, "startup.dat"), "vd")
    return {"t90_ns": freq.settle_time(time, tank, enable) / NS}


def pushing(folder, vdd, step=0.10):
    """Magnitude of the carrier's slope against supply, over a 100 mV step."""
    carriers = []
    for side in ("low", "high"):
        time, tank = load(os.path.join(folder, f"pushing_{side}.dat"), "vd")
        carriers.append(freq.frequency(time, tank, 15 * NS, 25 * NS))
    return {"mhz_per_v": abs(carriers[1] - carriers[0]) / step / 1e6}


BENCHES = {"dco": dco, "channel": channel, "span": span, "startup": startup, "pushing": pushing}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=".")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--run", nargs="+", default=[], metavar="DECK",
                        help="decks to run in the folder before reading it")
    arguments = parser.parse_args(argv)

    path = arguments.folder
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    vdd = arguments.vdd
    if vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            print("error: no supply voltage (--vdd or SIGNOFF_VDD)", file=sys.stderr)
            return 1
        vdd = float(os.environ["SIGNOFF_VDD"])

    try:
        for name in arguments.run:
            deck.run_file(name, path)
        figures = BENCHES[arguments.bench](path, vdd)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    lines = []
    for name, values in figures.items():
        for value in values if isinstance(values, list) else [values]:
            if not math.isfinite(value):
                print(f"error: {name} is not finite", file=sys.stderr)
                return 1
            lines.append(f"{name} = {value:.9g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

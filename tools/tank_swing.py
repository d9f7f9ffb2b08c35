#!/usr/bin/env python3
# ============================================================================
# tank_swing.py : tank swing and common mode at the band ends
# ============================================================================
"""Swing a side and common mode of the tank at the lowest and highest carrier.

The lowest carrier is channel 63 with every modulation unit on, the highest
channel 0 with every unit off. Each is one whole-circuit transient. At
ss_cold the swing overshoots after the kick and settles only after about
25 ns, so the figures are taken over the last 8 ns of 30, whose two halves
must agree within 1%.
"""

import os
import pathlib
import sys

import numpy as np

import deck
import freq
import post
from freq import MeasurementError

NS = 1e-9
STOP_NS = 30
WINDOW_NS = 8
SETTLED_SHARE = 0.01

# channel, coarse and fine codes at each end of the band
ENDS = {"low": (63, 15, 64), "high": (0, 0, 0)}


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def side_figures(time, positive, negative, start, stop):
    """Fundamental amplitude a side, half peak-to-peak a side and common mode.

    Every figure is taken over the whole periods of the differential signal
    inside [start, stop]. The amplitude is the mean of the two sides.
    """
    window_time, difference = freq.window(time, positive - negative, start, stop)
    edges = freq.crossings(window_time, difference, rising=True)
    if len(edges) < 4:
        raise MeasurementError(f"{len(edges)} rising crossings in the window, 4 needed")
    first, last = edges[0], edges[-1]
    keep = (time >= first) & (time <= last)
    if np.count_nonzero(keep) < 16 * (len(edges) - 1):
        raise MeasurementError("fewer than 16 samples a period")
    rate = (len(edges) - 1) / (last - first)
    kept_time = time[keep]
    phase = 2 * np.pi * rate * (kept_time - first)

    def mean(value):
        return float(np.trapezoid(value, kept_time) / (kept_time[-1] - kept_time[0]))

    amplitudes, halves = [], []
    for side in (positive[keep], negative[keep]):
        in_phase = 2 * mean(side * np.cos(phase))
        quadrature = 2 * mean(side * np.sin(phase))
        amplitudes.append(float(np.hypot(in_phase, quadrature)))
        halves.append(0.5 * float(side.max() - side.min()))
    return {
        "swing_v": 0.5 * (amplitudes[0] + amplitudes[1]),
        "half_pp_v": 0.5 * (halves[0] + halves[1]),
        "cm_v": 0.5 * (mean(positive[keep]) + mean(negative[keep])),
        "f_ghz": rate / 1e9,
    }


def settled(time, positive, negative, stop):
    """Raise unless the two halves of the last window agree within 1%."""
    half = WINDOW_NS * NS / 2
    final = freq.swing(time, positive - negative, stop - half, stop)
    before = freq.swing(time, positive - negative, stop - 2 * half, stop - half)
    if abs(final - before) > SETTLED_SHARE * final:
        raise MeasurementError(f"swing not settled: {before:.4g} then {final:.4g} V differential")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def transient(folder, vdd, end):
    channel, coarse, fine = ENDS[end]
    name = f"swing_{end}"
    instance = (f"xdut vdd 0 ibias en bufp bufn ckv tankp tankn dco_coded\n"
                f"+ chcode={channel} ctcode={coarse} ftcode={fine} level={vdd}")
    text = deck.oscillator(f"tank swing at the {end} end of the band", vdd, instance, STOP_NS, name,
                           {"vp": "v(tankp)", "vn": "v(tankn)"})
    deck.run(text, name, folder)
    time, positive, negative = post.load(str(folder / f"{name}.dat"), "vp", "vn")
    stop = STOP_NS * NS
    settled(time, positive, negative, stop)
    return side_figures(time, positive, negative, stop - WINDOW_NS * NS, stop)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = {end: transient(folder, vdd, end) for end in ENDS}
    except (MeasurementError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for end, values in figures.items():
        for name, value in values.items():
            stem, unit = name.rsplit("_", 1)
            print(f"{stem}_{end}_{unit} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# fine_step.py : fine step at the channels nearest 2.30 and 2.50 GHz
# ============================================================================
"""Fine step by oscillator transient at four fine codes, at each band edge.

Two short transients near the band edges, with both banks at mid-scale, and
a lone channel bank (benches/channel_cap.sp) locate the channel nearest each
target, because 1/f^2 is linear in C. A transient at each of those channels
then steps the fine code through 0, 21, 43 and 64 with the coarse bank at
mid-scale. The step is the least-squares slope of frequency against fine
code.
"""

import os
import pathlib
import sys

import numpy as np

import deck
import freq
import linearity
import post
from freq import MeasurementError

NS = 1e-9
TARGETS = (2.30e9, 2.50e9)
FINE_CODES = (0, 21, 43, 64)
PHASE_ENDS_NS = (20, 28, 36, 44)
ANCHORS = (44, 9)
ANCHOR_NS = 20
COARSE_MID = 8
FINE_MID = 32


def bank_capacitance(folder):
    """Differential capacitance of a lone channel bank at each code, in fF."""
    deck.run_file("benches/channel_cap.sp", folder)
    codes, capacitance = linearity.read_codes(str(folder / "channel_cap.txt"))
    if len(codes) != 64:
        raise MeasurementError(f"{len(codes)} channel codes, 64 expected")
    return capacitance


def simulate(folder, vdd, name, instance, stop_ns):
    text = deck.oscillator("fine step run", vdd, instance, stop_ns, name, {"vd": "v(tankp) - v(tankn)"})
    deck.run(text, name, folder)
    return post.load(str(folder / f"{name}.dat"), "vd")


def anchor(folder, vdd, channel):
    """Carrier with both banks at mid-scale."""
    instance = (f"xdut vdd 0 ibias en bufp bufn ckv tankp tankn dco_coded\n"
                f"+ chcode={channel} ctcode={COARSE_MID} ftcode={FINE_MID} level={vdd}")
    time, tank = simulate(folder, vdd, f"anchor_{channel}", instance, ANCHOR_NS)
    return freq.frequency(time, tank, (ANCHOR_NS - 6) * NS, ANCHOR_NS * NS)


def transient(folder, vdd, channel):
    """Carrier at each of the four fine codes."""
    stops = PHASE_ENDS_NS
    instance = (f"xdut vdd 0 ibias en bufp bufn ckv tankp tankn dco_stepped\n"
                f"+ chcode={channel} ctcode={COARSE_MID} fine1={FINE_CODES[0]} fine2={FINE_CODES[1]}\n"
                f"+ fine3={FINE_CODES[2]} fine4={FINE_CODES[3]} time2={stops[0]}n time3={stops[1]}n\n"
                f"+ time4={stops[2]}n level={vdd}")
    time, tank = simulate(folder, vdd, f"step_{channel}", instance, stops[3])
    return np.array([freq.frequency(time, tank, (stop - 6) * NS, stop * NS) for stop in stops])


def slope(frequencies):
    """Frequency step per fine code, positive when codes lower the frequency."""
    fit = np.polyfit(np.array(FINE_CODES, dtype=float), frequencies, 1)
    return -fit[0]


def nearest_channels(capacitance, anchors):
    """Channels whose mid-scale carrier lies nearest each target."""
    codes = np.arange(64)
    carriers = post.carrier_line(codes, capacitance, anchors)
    return [int(np.argmin(np.abs(carriers - target))) for target in TARGETS]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        capacitance = bank_capacitance(folder)
        anchors = {channel: anchor(folder, vdd, channel) for channel in ANCHORS}
        chosen = nearest_channels(capacitance, anchors)
        runs = {channel: transient(folder, vdd, channel) for channel in chosen}
        steps = []
        for channel in chosen:
            if np.any(np.diff(runs[channel]) >= 0):
                raise MeasurementError(f"carrier does not fall with the fine code at channel {channel}")
            steps.append(slope(runs[channel]))
    except (MeasurementError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for channel, target in zip(chosen, TARGETS):
        print(f"channel_near_{round(target / 1e7)} = {channel}")
    for step in steps:
        print(f"step_khz = {step / 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

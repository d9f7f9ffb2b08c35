#!/usr/bin/env python3
# ============================================================================
# cal.py : calibrated gain error and INL, model with logic
# ============================================================================
"""Gain error and full-code INL after start-up calibration.

The model's parameters are made as the model bench makes them: block runs at
the corner (model_params.py), with Leff and C0 fitted to the two anchors of
the model bench's stepped transient at channel 32 (model.py). The model and
the whole logic then run in Icarus: one calibration, then every channel code
with every modulation code in range.
The gain error at a channel is |scale(ch) / r(ch) - 1|, with r(ch) the
model's coarse unit over its fine unit at that channel's swing, and the
figure is the worst channel. The INL is the largest distance of the carrier
from the line through the two end codes of the range, as a share of the
range, at the worst channel.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

import model
import model_params
from freq import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["rtl/dco_model.sv", "rtl/cal_fsm.sv", "rtl/mod_mapper.sv", "rtl/dco_logic.sv", "tb/cal_tb.sv"]
CHANNELS = 64
POINTS = (0, 32, 63)
Q6_6 = 64.0
SCALARS = ("cal_error", "scale_low", "scale_high", "scale_mid")


# ----------------------------------------------------------------------------
# Icarus run
# ----------------------------------------------------------------------------

def simulate(folder, parameters):
    image = folder / "cal_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "cal_tb", "-o", str(image)]
                           + [str(ROOT / source) for source in SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasurementError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    log = folder / "cal_tb.log"
    with open(log, "w") as handle:
        run = subprocess.run(["vvp", "-n", str(image), f"+model={parameters}"], cwd=folder,
                             stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if run.returncode != 0 or re.search(r"^(ERROR|FATAL)", text, re.MULTILINE):
        raise MeasurementError(f"the calibration testbench failed, see {log}")
    return parse(text)


def parse(text):
    """Calibration result, scale(ch) and the carrier of every code."""
    lines = text.splitlines()
    if "done" not in lines:
        raise MeasurementError("the calibration testbench did not finish")

    result = {"scale": {}, "codes": {}}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] in SCALARS and len(words) == 2:
            result[words[0]] = int(words[1])
        elif words[0] == "scale" and len(words) == 3:
            result["scale"][int(words[1])] = float(words[2])
        elif words[0] == "code" and len(words) == 6:
            channel, code, coarse, fine, carrier = int(words[1]), int(words[2]), int(words[3]), int(words[4]), float(words[5])
            result["codes"].setdefault(channel, []).append((code, coarse, fine, carrier))

    for key in SCALARS:
        if key not in result:
            raise MeasurementError(f"no {key} in the calibration testbench's output")
    if sorted(result["scale"]) != list(range(CHANNELS)) or sorted(result["codes"]) != list(range(CHANNELS)):
        raise MeasurementError("the testbench did not report every channel")
    return result


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def gain_error(scale, ratio):
    """Worst |scale / ratio - 1| in percent, and its channel."""
    error = np.abs(np.asarray(scale) / np.asarray(ratio) - 1) * 100
    worst = int(np.argmax(error))
    return float(error[worst]), worst


def inl(codes):
    """INL of one channel in percent of its range, from (code, coarse, fine, carrier) rows.

    Codes past either end, where the mapper saturates, are dropped, and the
    line runs through the two end codes of the range.
    """
    rows = sorted(codes)
    while len(rows) > 2 and rows[0][1:3] == rows[1][1:3]:
        rows.pop(0)
    while len(rows) > 2 and rows[-1][1:3] == rows[-2][1:3]:
        rows.pop()
    code = np.array([row[0] for row in rows], dtype=float)
    carrier = np.array([row[3] for row in rows])
    span = abs(carrier[-1] - carrier[0])
    if len(rows) < 3 or not span > 0:
        raise MeasurementError("the carrier does not move with the modulation code")
    line = carrier[0] + (carrier[-1] - carrier[0]) * (code - code[0]) / (code[-1] - code[0])
    return float(np.max(np.abs(carrier - line)) / span * 100)


def quadratic(values):
    """The quadratic through values at channels 0, 32 and 63, at every channel."""
    first, middle, last = (values[point] for point in POINTS)
    channel = np.arange(len(values))
    slope = (middle - first) / 32
    bend = ((last - middle) / 31 - slope) / 63
    return first + slope * channel + bend * channel * (channel - 32)


def interpolation_error(ratio):
    """Worst error of the quadratic through three channels in r and in 1/r, percent."""
    ratio = np.asarray(ratio, dtype=float)
    direct = quadratic(ratio)
    inverse = 1 / quadratic(1 / ratio)
    return float(np.max(np.abs(direct / ratio - 1)) * 100), float(np.max(np.abs(inverse / ratio - 1)) * 100)


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"error: {missing} is not set; run the bench through signoff", file=sys.stderr)
        return 1

    try:
        blocks = model_params.build(folder)
        parameters, path, _, _ = model.fitted(folder, vdd, corner, blocks)
        result = simulate(folder, path)

        ratio = np.array(parameters.coarse) / np.array(parameters.fine)
        scale = [result["scale"][channel] for channel in range(CHANNELS)]
        error, worst = gain_error(scale, ratio)
        linearity = [inl(result["codes"][channel]) for channel in range(CHANNELS)]
        direct, inverse = interpolation_error(ratio)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"cal_error = {result['cal_error']}")
    print(f"scale_low = {result['scale_low'] / Q6_6:.4f}")
    print(f"scale_mid = {result['scale_mid'] / Q6_6:.4f}")
    print(f"scale_high = {result['scale_high'] / Q6_6:.4f}")
    print(f"ratio_low = {ratio[-1]:.4f}")
    print(f"ratio_mid = {ratio[32]:.4f}")
    print(f"ratio_high = {ratio[0]:.4f}")
    print(f"gain_error_channel = {worst}")
    print(f"interpolation_scale_pct = {direct:.4f}")
    print(f"interpolation_inverse_pct = {inverse:.4f}")
    print(f"gain_error_pct = {error:.4f}")
    print(f"inl_pct = {max(linearity):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

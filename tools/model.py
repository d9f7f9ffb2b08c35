#!/usr/bin/env python3
# ============================================================================
# model.py : dco_model against one stepped oscillator transient
# ============================================================================
"""Largest model error against the transistors at nine modulation codes.

The block runs of model_params.py give the banks and each channel's fine
unit. A whole-oscillator transient at channel 32 then steps the code lines
through a low anchor (every unit off), nine modulation codes and a high
anchor (every unit on). Leff and C0 are fitted to the two anchors, and
dco_model runs in Icarus at the nine codes. One short transient at each of
channels 63 and 0 holds the middle code, where the same fitted model is
compared too, and printed apart.
"""

import dataclasses
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

import deck
import freq
import gen_lines
import model_params
import post
import tank_swing
from freq import MeasurementError

NS = 1e-9
CHANNEL = 32
OTHER_CHANNELS = (63, 0)
COARSE, FINE = 15, 64

# Nine modulation codes spread evenly between the anchors, mapped as the
# mapper maps them at its reset scale word.
SCALE_Q6 = 1363
LOW_ANCHOR, HIGH_ANCHOR = (0, 0), (COARSE, FINE)

# Timing, ns. The first phase holds the start-up. Every later phase settles
# for at least 3.5 ns, and each is measured over its last eight periods, one
# period of ckv, so that the dividers' pull on the tank averages out.
FIRST_PHASE_NS = 30
PHASE_NS = 7
PERIODS = 8

# At channels 63 and 0 the dividers pull the tank harder than at channel 32:
# the two halves of an eight-period window, each half a ckv period, differed
# by 180 kHz at channel 0. There the window holds 16 periods, so that each
# half is one whole ckv period. Each of those channels has a transient of
# its own, one phase long and started at its own common mode, because after
# a code or channel step the buffer's input bias follows the new swing with
# a time constant near 20 ns: 10 ns after a step of eight coarse units at
# channel 63 the carrier still drifted by 120 kHz a ckv period.
OTHER_PERIODS = 16
OTHER_PHASE_NS = 10

# Settling: the two halves of a window must agree this well.
SETTLED_HZ = 50e3
SETTLED_SWING = 0.01

MODEL_EDGES = 1000


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def mapped(units, scale_q6=SCALE_Q6):
    """Coarse and fine units that the mapper gives for a unit count."""
    thresholds = [(k * scale_q6 + 32) // 64 for k in range(COARSE + 1)]
    if units < 0:
        return 0, 0
    if units >= thresholds[COARSE] + FINE:
        return COARSE, FINE
    coarse = max(k for k in range(COARSE + 1) if units >= thresholds[k])
    return coarse, min(FINE, units - thresholds[coarse])


def modulation_codes(count=9, scale_q6=SCALE_Q6):
    """(coarse, fine) of count codes evenly spread inside the range."""
    top = (COARSE * scale_q6 + 32) // 64 + FINE
    return [mapped(round(index * top / (count + 1)), scale_q6) for index in range(1, count + 1)]


def sequence():
    """Codes at channel 32, from anchor to anchor."""
    return [LOW_ANCHOR] + modulation_codes() + [HIGH_ANCHOR]


def other_codes():
    """The middle of the nine codes, run at the other channels."""
    codes = modulation_codes()
    return [codes[len(codes) // 2]]


def runs():
    """(channel, codes) of each stepped transient, channel 32 first."""
    return [(CHANNEL, sequence())] + [(channel, other_codes()) for channel in OTHER_CHANNELS]


def phase_ends(channel, count):
    step = PHASE_NS if channel == CHANNEL else OTHER_PHASE_NS
    return [FIRST_PHASE_NS + step * index for index in range(count)]


# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

def schedule(channel, codes):
    """Codes of the sequenced subcircuit's phases and the start of each phase
    from the second on, in ns. Each code starts where the phase before it
    ends, and phases past the last code hold it, after the record."""
    ends = phase_ends(channel, len(codes))
    spare = gen_lines.SEQUENCE - len(codes)
    if spare < 0:
        raise MeasurementError(f"{len(codes)} codes, the subcircuit holds {gen_lines.SEQUENCE}")
    steps = list(codes) + [codes[-1]] * spare
    times = ends[:-1] + [ends[-1] + index for index in range(1, spare + 1)]
    return steps, times


def transient(folder, vdd, common_mode, channel=CHANNEL, codes=None):
    """Tank frequency at the end of every phase of one channel's transient,
    and the swing at its middle code.

    The tank starts at the common mode that the block runs predict. The
    buffer's input bias settles through its coupling capacitors with a time
    constant near 20 ns, and each millivolt of it moves the carrier by about
    10 kHz. From the tank's idle level (0.28 V at tt) the carrier still fell
    by 200 kHz after 30 ns and by 10 kHz after 90 ns.
    """
    codes = sequence() if codes is None else codes
    ends = phase_ends(channel, len(codes))
    periods = PERIODS if channel == CHANNEL else OTHER_PERIODS
    steps, times = schedule(channel, codes)
    settings = [f"channel{index}={channel} coarse{index}={coarse} fine{index}={fine}"
                for index, (coarse, fine) in enumerate(steps, 1)]
    instance = ("xdut vdd 0 ibias en bufp bufn ckv tankp tankn dco_sequenced\n"
                "+ {settings}\n+ {times} level={vdd}\n"
                ".ic v(tankp)={level:.4f} v(tankn)={level:.4f}").format(
        settings="\n+ ".join(settings),
        times=" ".join(f"time{index}={end}n" for index, end in enumerate(times, 2)),
        vdd=vdd, level=common_mode)
    name = f"model_{channel}"
    text = deck.oscillator(f"model codes at channel {channel}, one stepped transient", vdd, instance,
                           ends[-1], name, {"vp": "v(tankp)", "vn": "v(tankn)"})
    deck.run(text, name, folder)
    time, positive, negative = post.load(str(pathlib.Path(folder) / f"{name}.dat"), "vp", "vn")

    difference = positive - negative
    carriers = [settled_frequency(time, difference, end, periods) for end in ends]
    start, stop = settled_swing(time, difference, ends[len(codes) // 2], periods)
    return np.array(carriers), tank_swing.side_figures(time, positive, negative, start, stop)


def window(time, difference, end_ns, periods=PERIODS):
    """Rising crossings of the last whole periods before end_ns."""
    edges = freq.crossings(*freq.window(time, difference, stop=end_ns * NS))
    if len(edges) < periods + 1:
        raise MeasurementError(f"fewer than {periods} periods before {end_ns} ns")
    return edges[-(periods + 1):]


def span(edges):
    """Times that hold exactly the given crossings, a quarter period outside them."""
    margin = 0.25 * (edges[-1] - edges[0]) / (len(edges) - 1)
    return edges[0] - margin, edges[-1] + margin


def settled_frequency(time, difference, end_ns, periods=PERIODS):
    """Frequency over the last periods before end_ns, whose halves must agree."""
    edges = window(time, difference, end_ns, periods)
    half = len(edges) // 2
    first = freq.frequency(time, difference, *span(edges[:half + 1]), least_periods=half)
    second = freq.frequency(time, difference, *span(edges[half:]), least_periods=len(edges) - 1 - half)
    if abs(second - first) > SETTLED_HZ:
        raise MeasurementError(f"frequency not settled before {end_ns} ns: {first:.9g} then {second:.9g} Hz")
    return freq.frequency(time, difference, *span(edges), least_periods=len(edges) - 1)


def settled_swing(time, difference, end_ns, periods=PERIODS):
    """Start and stop of the window before end_ns, whose swing must be settled."""
    edges = window(time, difference, end_ns, periods)
    half = edges[len(edges) // 2]
    first, second = freq.swing(time, difference, edges[0], half), freq.swing(time, difference, half, edges[-1])
    if abs(second - first) > SETTLED_SWING * second:
        raise MeasurementError(f"swing not settled before {end_ns} ns: {first:.4g} then {second:.4g} V")
    return edges[0], edges[-1]


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def fit_anchors(parameters, low, high, codes=(LOW_ANCHOR, HIGH_ANCHOR), channel=CHANNEL):
    """Leff and C0 that put the model on both anchors, since 1/f^2 is linear in C."""
    def bank(code):
        coarse, fine = code
        return parameters.channel[channel] + coarse * parameters.coarse + fine * parameters.fine[channel]

    inverse = [1 / (2 * math.pi * frequency)**2 for frequency in (low, high)]
    leff = (inverse[1] - inverse[0]) / (bank(codes[1]) - bank(codes[0]))
    if not leff > 0:
        raise MeasurementError("the anchors do not fall in frequency as the capacitance grows")
    return leff, inverse[0] / leff - bank(codes[0])


def model_frequencies(folder, parameter_path, codes, channel=CHANNEL):
    """Tank frequency of dco_model at each code, run in Icarus. A code is a
    (coarse, fine) pair at channel, or a (channel, coarse, fine) triple."""
    folder = pathlib.Path(folder)
    image, code_path = folder / "dco_model_codes.vvp", folder / "model_codes.txt"
    triples = [code if len(code) == 3 else (channel, *code) for code in codes]
    code_path.write_text("".join(f"{number} {coarse} {fine}\n" for number, coarse, fine in triples))
    build = subprocess.run(["iverilog", "-g2012", "-s", "dco_model_codes", "-o", str(image),
                            str(deck.ROOT / "rtl" / "dco_model.sv"), str(deck.ROOT / "tb" / "dco_model_codes.sv")],
                           capture_output=True, text=True, check=False)
    if build.returncode != 0:
        raise MeasurementError(f"iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(image), f"+model={parameter_path}", f"+codes={code_path}",
                           f"+edges={MODEL_EDGES}"], capture_output=True, text=True, check=False)
    (folder / "dco_model_codes.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise MeasurementError(f"dco_model failed; see {folder / 'dco_model_codes.log'}")
    values = [float(line.split("=")[1]) for line in done.stdout.splitlines() if line.startswith("freq_hz = ")]
    if len(values) != len(codes):
        raise MeasurementError(f"dco_model gave {len(values)} frequencies for {len(codes)} codes")
    return np.array(values)


def bank_ratio(codes, frequencies):
    """Coarse unit over fine unit from a least-squares fit of 1/f^2 to the codes."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.shape != (len(frequencies), 2) or len(frequencies) < 3:
        raise MeasurementError("a ratio needs three or more codes, each with one frequency")
    design = np.column_stack([np.ones(len(codes)), codes])
    solution = np.linalg.lstsq(design, 1 / frequencies**2, rcond=None)[0]
    if not solution[2] > 0:
        raise MeasurementError("the fine units do not lower the carrier")
    return float(solution[1] / solution[2])


def worst_error(model, transistors):
    """Largest magnitude of model minus transistors."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise MeasurementError("the model and the transistors give different numbers of codes")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistors)):
        raise MeasurementError("a frequency is not finite")
    return float(np.max(np.abs(model - transistors)))


def fitted(folder, vdd, corner, blocks):
    """The block parameters with Leff and C0 fitted to the anchors of the
    transient at channel 32, and that transient's carriers and swing. Every
    bench that uses the model takes its parameters from here."""
    parameters = dataclasses.replace(blocks)
    carriers, swing = transient(folder, vdd, parameters.common_mode[CHANNEL])
    if np.any(np.diff(carriers) >= 0):
        raise MeasurementError("the carrier does not fall through the codes")
    parameters.leff, parameters.c0 = fit_anchors(parameters, carriers[0], carriers[-1])
    path = pathlib.Path(folder) / "dco_model.txt"
    model_params.write(parameters, path, f"dco_model parameters, corner {corner}, anchors fitted")
    return parameters, path, carriers, swing


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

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
        fast = blocks.frequency(CHANNEL, *LOW_ANCHOR)

        parameters, path, carriers, swing = fitted(folder, vdd, corner, blocks)
        ratio = bank_ratio(sequence(), carriers)

        model = model_frequencies(folder, path, modulation_codes())
        worst = worst_error(model, carriers[1:-1])

        # the same fitted model at the middle code of the other channels
        others = {}
        for channel, codes in runs()[1:]:
            measured, _ = transient(folder, vdd, parameters.common_mode[channel], channel, codes)
            others[channel] = worst_error(model_frequencies(folder, path, codes, channel), measured)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"error_khz = {worst / 1e3:.6g}")
    for channel, error in others.items():
        print(f"error_channel{channel}_khz = {error / 1e3:.6g}")
    print(f"error_channels_khz = {max(others.values()) / 1e3:.6g}")
    print(f"swing_transistors_v = {swing['swing_v']:.6g}")
    print(f"swing_model_v = {parameters.swing[CHANNEL]:.6g}")
    print(f"cm_transistors_v = {swing['cm_v']:.6g}")
    print(f"cm_model_v = {parameters.common_mode[CHANNEL]:.6g}")
    print(f"ratio_transistors = {ratio:.6g}")
    print(f"ratio_model = {parameters.coarse / parameters.fine[CHANNEL]:.6g}")
    print(f"fast_offset_model_mhz = {(fast - carriers[0]) / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

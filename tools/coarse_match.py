#!/usr/bin/env python3
# ============================================================================
# coarse_match.py : coarse units against the fine bank under mismatch
# ============================================================================
"""Coarse units against the fine bank, one mismatch sample a run.

The coarse units are read by AC at the tank's common mode from a lone bank
(benches/bank_cap.sp), as the model will take them, and the fine bank by the
fine_dnl testbench at the tank amplitude. Sixteen lone MIMs of the coarse unit's size show whether
the kit's MIM model draws mismatch. The joins are given twice, with the
scale word that the whole-circuit bench applies before calibration and with
the word that a calibration of the whole banks would find.
"""

import os
import pathlib
import re
import sys

import numpy as np

import deck
import linearity
from freq import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
COARSE = 15
FINE = 64
MIMS = 16
FREQUENCY = 2.4e9
COMMON_MODE = 0.55

# 1.0 in the Q6.6 scale word, and the word used before calibration
ONE = 64
DEFAULT_WORD = 1363


# ----------------------------------------------------------------------------
# Join between the banks
# ----------------------------------------------------------------------------

def thresholds(scale_word):
    """Unit counts at which the mapper adds each coarse unit (Q6.6 scale)."""
    return [(k * scale_word + ONE // 2) // ONE for k in range(COARSE + 1)]


def scale_word(coarse_steps, fine_caps):
    """Q6.6 scale that a calibration of the whole banks would find."""
    coarse_total = float(np.sum(coarse_steps))
    fine_total = fine_caps[-1] - fine_caps[0]
    if not (coarse_total > 0 and fine_total > 0):
        raise MeasurementError("a bank does not add capacitance")
    return int(round(ONE * (FINE / COARSE) * coarse_total / fine_total))


def join_errors(coarse_steps, fine_caps, word):
    """Error of the step at each coarse join, in mean fine steps.

    The mapper gives unit count u to coarse k and fine u - u_k, so the join
    into coarse k trades coarse unit k-1 for the first u_k - u_(k-1) - 1 fine
    units. A positive error is a gap, a negative one an overlap. The fine
    code saturates at the full bank, as in the mapper.
    """
    coarse_steps = np.asarray(coarse_steps, dtype=float)
    fine_caps = np.asarray(fine_caps, dtype=float)
    if len(coarse_steps) != COARSE or len(fine_caps) != FINE + 1:
        raise MeasurementError(f"{len(coarse_steps)} coarse units and {len(fine_caps)} fine codes, "
                               f"{COARSE} and {FINE + 1} expected")
    step = (fine_caps[-1] - fine_caps[0]) / FINE
    if not step > 0:
        raise MeasurementError("the fine bank does not add capacitance")
    counts = thresholds(word)
    errors = []
    for k in range(1, COARSE + 1):
        dropped = min(counts[k] - counts[k - 1] - 1, FINE)
        if dropped < 0:
            raise MeasurementError(f"scale word {word} leaves no fine code under a coarse unit")
        errors.append((coarse_steps[k - 1] - (fine_caps[dropped] - fine_caps[0])) / step - 1)
    return np.array(errors)


def join_figures(coarse_steps, fine_caps, word, label):
    """Largest gap (positive) and overlap (negative) over the 15 joins."""
    errors = join_errors(coarse_steps, fine_caps, word)
    return {f"join_{label}_max_lsb": float(np.max(errors)), f"join_{label}_min_lsb": float(np.min(errors))}


def unit_spread(coarse_steps, fine_caps):
    """Deviation of each coarse unit from the bank's mean, in mean fine steps."""
    coarse_steps = np.asarray(coarse_steps, dtype=float)
    step = (fine_caps[-1] - fine_caps[0]) / FINE
    if not step > 0:
        raise MeasurementError("the fine bank does not add capacitance")
    return (coarse_steps - coarse_steps.mean()) / step


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def mim_size():
    """Width and length of the coarse unit's MIM, from the netlist simulated."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"(?im)^xmimp\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", text)
    if not found:
        raise MeasurementError("no MIM named xmimp in the netlist")
    return found[1], found[2]


def lone_mims(folder):
    width, length = mim_size()
    lines = ["lone MIMs of the coarse unit's size"]
    for index in range(MIMS):
        lines.append(f"vmim{index} top{index} 0 dc {COMMON_MODE} ac 1")
        lines.append(f"xmim{index} top{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width} l={length}")
    lines += [".control", "set num_threads=1", "shell rm -f mim_cap.txt", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    for index in range(MIMS):
        lines.append(f"let cap_ff = 1e15*abs(imag(i(vmim{index})))/(2*pi*{FREQUENCY})")
        lines.append(f"echo \"{index} $&cap_ff\" >> mim_cap.txt")
    lines += [".endc", ".end", ""]
    deck.run("\n".join(lines), "mims", folder)
    _, values = linearity.read_codes(str(folder / "mim_cap.txt"))
    if len(values) != MIMS:
        raise MeasurementError(f"{len(values)} MIMs measured, {MIMS} expected")
    return values


def coarse_bank(folder):
    """Step of each coarse unit, in fF, from the bank_cap testbench."""
    deck.run_file("benches/bank_cap.sp", folder)
    codes, values = linearity.read_codes(str(folder / "coarse_cap.txt"))
    if len(codes) != COARSE + 1:
        raise MeasurementError(f"{len(codes)} coarse codes, {COARSE + 1} expected")
    return np.diff(values)


def fine_bank(folder):
    """The fine_dnl testbench as it stands, with the simulated netlist in place of its own cells."""
    lines = (ROOT / "benches" / "fine_dnl.sp").read_text().split("\n")
    kept = [line for line in lines if not re.match(r"(?i)\s*\.include\s+\S*circuits/", line)]
    deck.run("\n".join(kept), "fine", folder)
    codes, values = linearity.read_codes(str(folder / "fine_cap.txt"))
    if len(codes) != FINE + 1:
        raise MeasurementError(f"{len(codes)} fine codes, {FINE + 1} expected")
    return values


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        mim_caps = lone_mims(folder)
        coarse_steps = coarse_bank(folder)
        fine_caps = fine_bank(folder)
        spread = unit_spread(coarse_steps, fine_caps)
        word = scale_word(coarse_steps, fine_caps)
        joins = {**join_figures(coarse_steps, fine_caps, DEFAULT_WORD, "default"),
                 **join_figures(coarse_steps, fine_caps, word, "calibrated")}
    except (MeasurementError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    step = (fine_caps[-1] - fine_caps[0]) / FINE
    figures = {
        "mim_sigma_pct": 100 * float(np.std(mim_caps, ddof=1) / np.mean(mim_caps)),
        "coarse_unit_ff": float(np.mean(coarse_steps)),
        "fine_step_ff": float(step),
        "scale_word": word,
        "unit_sigma_lsb": float(np.std(spread, ddof=1)),
        "unit_worst_lsb": linearity.worst(spread),
        **joins,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

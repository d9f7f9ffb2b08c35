#!/usr/bin/env python3
# ============================================================================
# sweep.py : sweeps outside CI, recorded in doc/
# ============================================================================
"""Run signoff sim over a sweep and write its results as a document.

Every run is one call of signoff sim, two at a time. Its figures come from
the summary line that signoff prints for the bench, and each row's verdict
from signoff's own "row" line. A run that prints no figure is a failure.
"""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import textwrap
import tomllib

import numpy as np

import coarse_match
from freq import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARALLEL = 2


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    config: str
    bench: str
    corner: str
    folder: str
    samples: int = 0
    at: tuple = ()

    def command(self):
        words = ["signoff", "sim", self.config, self.bench, "--corner", self.corner,
                 "--samples", str(self.samples), "-j", "1", "--out", self.folder]
        for name, value in self.at:
            words += ["--at", f"{name}={value}"]
        return words


@dataclasses.dataclass
class Outcome:
    """figures are the plain run's, sampled the summary over mismatch samples."""

    run: Run
    figures: dict = dataclasses.field(default_factory=dict)
    sampled: dict = dataclasses.field(default_factory=dict)
    verdicts: dict = dataclasses.field(default_factory=dict)
    fault: str = ""
    cpu_s: float = 0.0

    @property
    def failed(self):
        return bool(self.fault) or not (self.figures or self.sampled) or any(not passed for passed, _ in self.verdicts.values())


def parse_value(text):
    """A number, a spread 'low..high(sigma s)' as (low, high, sigma), or None."""
    spread = re.fullmatch(r"(\S+?)\.\.(\S+?)(?:\(sigma (\S+)\))?", text)
    try:
        if spread:
            return tuple(float(part) if part else math.nan for part in spread.groups())
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_output(text, bench):
    """(figures, sampled, verdicts, fault) from the output of one signoff sim call.

    figures and sampled map a name to a number or a spread, for the plain
    run and for the mismatch samples. verdicts maps a row to (passed, text).
    fault is non-empty when a run of the bench gave no figure.
    """
    found, verdicts, faults = {False: {}, True: {}}, {}, []
    for line in text.splitlines():
        summary = re.match(rf"{re.escape(bench)} ([^:]+?)( mismatch)?: (.*)$", line)
        row = re.match(r"row (\S+), (.+?): (.*)$", line)
        if summary:
            figures = found[bool(summary[2])]
            for word in summary[3].split(", "):
                name, equals, value = word.partition("=")
                number = parse_value(value) if equals and re.fullmatch(r"\w+", name) else None
                if number is None:
                    faults.append(summary[3])
                    break
                figures[name] = number
        elif row:
            verdicts[row[1]] = (row[2].startswith(("met", "measured")), f"{row[2]}: {row[3]}")
        elif line.startswith(("SIGNOFF ERROR", "error")):
            faults.append(line)
    if not found[False] and not found[True] and not faults:
        faults.append("signoff printed no figure for the bench")
    return found[False], found[True], verdicts, "; ".join(dict.fromkeys(faults))


def execute(run):
    """Run one call, with the CPU time of the call and everything it started."""
    folder = ROOT / run.folder
    folder.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{folder.name}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(run.command(), cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    figures, sampled, verdicts, fault = parse_output(text, run.bench)
    if process.returncode != 0 and not fault and all(passed for passed, _ in verdicts.values()):
        fault = f"signoff sim exited with {process.returncode}; see {log.relative_to(ROOT)}"
    return Outcome(run, figures, sampled, verdicts, fault, usage.ru_utime + usage.ru_stime)


def execute_all(runs):
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        outcomes = list(pool.map(execute, runs))
    for outcome in outcomes:
        state = "FAIL" if outcome.failed else "pass"
        print(f"{state} {outcome.run.bench} {outcome.run.corner} {dict(outcome.run.at)} "
              f"{outcome.cpu_s / 60:.1f} CPU min {outcome.fault}".rstrip(), flush=True)
    return outcomes


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load_config(path, seen=()):
    """The rows and corners of a configuration with its included files."""
    path = ROOT / path
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    merged = {"spec": [], "corner": [], "cell": []}
    included = table.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        for key, entries in load_config(other, (*seen, path)).items():
            merged[key] += entries
    for key in merged:
        merged[key] += table.get(key, [])
    return merged


def netlists(config):
    """A sentence on which blocks are simulated from their extracted layout."""
    drawn = [cell["name"] for cell in load_config(config)["cell"] if cell.get("layout")]
    if not drawn:
        return "Every block is simulated from its schematic with estimated wire loads."
    return textwrap.fill(f"The drawn {' and '.join(drawn)} {'is' if len(drawn) == 1 else 'are'} simulated from the extracted layout, "
            "and every other block from its schematic with estimated wire loads.", 78)


def limit_text(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words) + (f" {row['unit']}" if row.get("unit") else "")


def rows_of(config, bench):
    """{figure name: (row name, limit text)} of the rows on this bench."""
    found = {}
    for row in load_config(config)["spec"]:
        source, _, name = row.get("figure", "").rpartition(".")
        if source == bench:
            found.setdefault(name.lower(), []).append((row["name"], limit_text(row)))
    return found


# ----------------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------------

def source_commit():
    """Commit of the circuits and benches, and whether they differ from it."""
    paths = ["circuits", "benches", "signoff", "tools"]
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *paths], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes to the circuits or benches" if changed else "")


def banner(name, description):
    rule = "   " + "=" * 75
    return ["..", rule, f"   {name} : {description}", rule, ""]


def title(text, mark="=", over=False):
    line = mark * len(text)
    return ([line] if over else []) + [text, line, ""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or ".."))
    return lines + [""]


def number(value, digits=5):
    if value is None:
        return "none"
    if isinstance(value, tuple):
        low, high, sigma = value
        return f"{low:.{digits}g} to {high:.{digits}g}" + (f" (sigma {sigma:.3g})" if math.isfinite(sigma) else "")
    return f"{value:.{digits}g}"


def write(path, lines):
    text = "\n".join(lines).rstrip() + "\n"
    (ROOT / path).write_text(text)
    print(f"wrote {path}")


def cpu_table(outcomes, key):
    totals = {}
    for outcome in outcomes:
        totals[key(outcome)] = totals.get(key(outcome), 0.0) + outcome.cpu_s
    rows = [[name, f"{seconds / 60:.1f}"] for name, seconds in totals.items()]
    rows.append(["all", f"{sum(totals.values()) / 60:.1f}"])
    return rows


# ----------------------------------------------------------------------------
# Crossed corners
# ----------------------------------------------------------------------------

BLOCKS = {
    "headroom": "core stack, dco_core on tail_mirror",
    "divider": "CML buffer and dividers",
    "bank_cap": "channel and coarse banks",
    "fine_dnl": "fine array",
    "channel": "band edges of the whole oscillator",
    "voltages": "device voltages of the whole oscillator",
}


def crossed(arguments):
    corners = {entry["name"]: entry for entry in load_config(arguments.config)["corner"]}
    plan = [(corner, bench) for corner in arguments.corners.split() for bench in arguments.benches.split()]
    plan += [(corner, bench) for corner in arguments.skewed.split() for bench in arguments.skewed_benches.split()]
    if unknown := sorted({corner for corner, _ in plan} - set(corners)):
        raise MeasurementError(f"no corner {', '.join(unknown)} in {arguments.config}")
    outcomes = execute_all([Run(arguments.config, bench, corner, f"{arguments.out}/{corner}/{bench}") for corner, bench in plan])
    done = {(outcome.run.corner, outcome.run.bench): outcome for outcome in outcomes}
    names = list(dict.fromkeys(corner for corner, _ in plan))

    lines = banner(pathlib.Path(arguments.doc).name, "crossed corners of the DCO, generated")
    lines += title("Crossed corners", over=True)
    lines += [
        "The locked corners pair the slow process with low supply, cold and high",
        "passives (ss_cold), and the fast process with high supply, hot and low",
        "passives (ff_hot). The crossings below move one of those conditions to the",
        "other end of the specification's range, or turn the passives against the",
        "transistors. Each block's shortest testbench runs once at each crossing,",
        "without mismatch.",
        "",
        netlists(arguments.config),
        "",
        f"This file is written by ``make crossed`` (``tools/sweep.py``) from the circuits",
        f"and testbenches of commit {source_commit()}. Edit the generator, not this file.",
        "",
    ]
    lines += title("1. Crossings")
    lines += ["The crossings are listed below. Passives are the kit's resistor and capacitor", "corners, moved together.", ""]
    lines += list_table(["Crossing", "Process", "Supply (V)", "Temperature (C)", "Passives"],
                        [[name, corners[name]["process"], f"{corners[name]['vdd']:.2f}", f"{corners[name]['temp']:g}",
                          corners[name].get("res", "typical")] for name in names])
    lines += title("2. Testbenches")
    lines += ["Each testbench stands for the block below.", ""]
    benches = list(dict.fromkeys(bench for _, bench in plan))
    lines += list_table(["Testbench", "Block", "Crossings"],
                        [[bench, BLOCKS.get(bench, ""), ", ".join(corner for corner, other in plan if other == bench)] for bench in benches])

    failures = []
    lines += title("3. Results")
    lines += [
        "Each table gives every figure that a testbench printed at each crossing, with",
        "the limit of the row that holds it where one does. A value marked fail misses",
        "its row, and a run that printed no figure is a failure. Where no row holds a",
        "testbench's figures, pass means only that every figure was printed.",
        "",
    ]
    for number_of_section, bench in enumerate(benches, start=1):
        held = rows_of(arguments.config, bench)
        ran = [corner for corner in names if (corner, bench) in done]
        figures = list(dict.fromkeys(name for corner in ran for name in done[corner, bench].figures))
        table = []
        for name in figures:
            rows = held.get(name.lower(), [])
            cells = [name, "; ".join(dict.fromkeys(limit for _, limit in rows)) or "none"]
            for corner in ran:
                outcome = done[corner, bench]
                value = outcome.figures.get(name)
                judged = [row for row, _ in rows if row in outcome.verdicts]
                missed = [row for row in judged if not outcome.verdicts[row][0]]
                if rows and not judged:
                    cells.append(number(value) + " not judged")
                    failures.append(f"{bench} at {corner}: {name} = {number(value)}, and no row judged it "
                                    f"({', '.join(row for row, _ in rows)} need samples)")
                else:
                    cells.append(number(value) + " fail" * bool(missed))
                for row in missed:
                    failures.append(f"{bench} at {corner}: row {row} {outcome.verdicts[row][1]}")
            table.append(cells)
        result = ["result", ""]
        for corner in ran:
            outcome = done[corner, bench]
            result.append("fail" if outcome.failed else "pass")
            if outcome.fault:
                failures.append(f"{bench} at {corner}: no figure ({outcome.fault})")
        table.append(result)
        lines += title(f"3.{number_of_section} {bench}", "-")
        lines += [f"The figures of the {bench} testbench are given below.", ""]
        lines += list_table(["Figure", "Limit", *ran], table)

    lines += title("4. Failures")
    if failures:
        lines += ["The runs below failed a row or printed no figure.", ""]
        lines += [f"- {failure}" for failure in failures] + [""]
    else:
        lines += ["Every run printed its figures and met every row that holds them.", ""]

    lines += title("5. Cost")
    lines += ["The CPU time of each run, signoff and ngspice together, is given below in minutes.", ""]
    lines += list_table(["Crossing", *benches, "all"],
                        [[corner] + [f"{done[corner, bench].cpu_s / 60:.1f}" if (corner, bench) in done else "not run" for bench in benches]
                         + [f"{sum(done[corner, bench].cpu_s for bench in benches if (corner, bench) in done) / 60:.1f}"] for corner in names])
    lines += [f"The whole sweep took {sum(outcome.cpu_s for outcome in outcomes) / 60:.1f} CPU minutes.", ""]
    write(arguments.doc, lines)
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Coarse unit mismatch
# ----------------------------------------------------------------------------

def kit_mim_coefficient():
    """The MIM mismatch coefficient of the kit's models, in % um."""
    text = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/continuous/models_global.spice").read_text()
    found = re.search(r"(?im)^\+?\s*sw_mm_cmim\s*=\s*(\S+)", text)
    if not found:
        raise MeasurementError("no sw_mm_cmim in the kit's global model parameters")
    return 100 * float(found[1])


def join_statistics(records, default_word):
    """Spread of the coarse unit and join errors, in fine steps, over samples."""
    spreads, before, after, quantized, words = [], [], [], [], []
    for record in records:
        coarse, fine = np.array(record["coarse_ff"]), np.array(record["fine_ff"])
        spreads.append(coarse_match.unit_spread(coarse, fine))
        word = coarse_match.scale_word(coarse, fine)
        words.append(word)
        before.append(coarse_match.join_errors(coarse, fine, default_word))
        after.append(coarse_match.join_errors(coarse, fine, word))
        ideal_coarse = np.full(coarse_match.COARSE, coarse.mean())
        ideal_fine = np.linspace(fine[0], fine[-1], coarse_match.FINE + 1)
        quantized.append(coarse_match.join_errors(ideal_coarse, ideal_fine, word))
    spreads, before, after, quantized = map(np.array, (spreads, before, after, quantized))
    pooled = float(np.sqrt(np.mean(np.var(spreads, axis=1, ddof=1))))
    return {
        "samples": len(records),
        "unit_sigma": pooled,
        "unit_worst": float(np.max(np.abs(spreads))),
        "scale_low": min(words) / coarse_match.ONE,
        "scale_high": max(words) / coarse_match.ONE,
        "before": (float(before.min()), float(before.max())),
        "after": (float(after.min()), float(after.max())),
        "mismatch_part": float(np.max(np.abs(after - quantized))),
    }


def mismatch(arguments):
    runs = [Run(arguments.config, "coarse_match", corner, f"{arguments.out}/{corner}", samples=arguments.samples)
            for corner in arguments.corners.split()]
    outcomes = execute_all(runs)
    failures = [f"coarse_match at {outcome.run.corner}: {outcome.fault or 'no figure'}" for outcome in outcomes if outcome.failed]
    coefficient = kit_mim_coefficient()
    statistics, mims = {}, {}
    for outcome in outcomes:
        records = [json.loads(path.read_text()) for path in sorted((ROOT / outcome.run.folder).glob("**/coarse_match.json"))]
        records = [record for record in records if record["seed"]]
        if len(records) != arguments.samples:
            failures.append(f"coarse_match at {outcome.run.corner}: {len(records)} samples recorded, {arguments.samples} asked for")
            continue
        statistics[outcome.run.corner] = join_statistics(records, arguments.default_scale)
        values = np.array([record["mim_ff"] for record in records])
        mims[outcome.run.corner] = (float(values.mean()), 100 * float(values.std(ddof=1) / values.mean()))

    lines = banner(pathlib.Path(arguments.doc).name, "coarse unit mismatch in fine steps, generated")
    lines += title("Coarse unit mismatch", over=True)
    lines += [
        "The coarse bank joins the fine bank at every coarse unit, so the join is as",
        "good as each coarse unit's match to the scale word, counted in fine steps.",
        "Each sample below is one fixed-seed mismatch draw of the lone coarse bank (AC",
        "at the tank's 0.55 V common mode, 2.4 GHz), of the fine array in the fine_dnl",
        "testbench (large-signal at its 0.53 V a side), and of 16 lone MIMs of the",
        "coarse unit's size.",
        "",
        netlists(arguments.config),
        "",
        f"This file is written by ``make mismatch`` (``tools/sweep.py`` and",
        f"``tools/coarse_match.py``) from the circuits and testbenches of commit",
        f"{source_commit()}. Edit the generator, not this file.",
        "",
    ]
    lines += title("1. MIM mismatch in the models")
    lines += [
        "The kit's MIM model (sky130_fd_pr__cap_mim_m3_1 in the combined models that",
        "signoff loads) scales its capacitance by one Gaussian draw an instance, with a",
        f"sigma of {coefficient:.2f} % um over the square root of the plate area. The lone MIMs",
        "below show that ngspice draws it, a new value for each instance and sample.",
        "",
    ]
    lines += list_table(["Corner", "Samples", "MIM (fF)", "Sigma (%)"],
                        [[corner, statistics[corner]["samples"], f"{mims[corner][0]:.3f}", f"{mims[corner][1]:.3f}"] for corner in statistics])
    lines += title("2. Coarse unit in fine steps")
    lines += [
        "The table below gives each coarse unit's deviation from its own bank's mean,",
        "in that sample's mean fine step, pooled over the 15 units and the samples. The",
        "MIMs and the NMOS switch each draw their own mismatch.",
        "",
    ]
    lines += list_table(["Corner", "Samples", "Sigma (LSB)", "Worst (LSB)", "Calibrated scale"],
                        [[corner, value["samples"], f"{value['unit_sigma']:.3f}", f"{value['unit_worst']:.3f}",
                          f"{value['scale_low']:.2f} to {value['scale_high']:.2f}"] for corner, value in statistics.items()])
    lines += title("3. Join between the banks")
    lines += [
        "At each of the 15 joins the mapper trades one coarse unit for the fine units",
        "below it, as many as the scale word gives. The error of the step at a join is",
        "given in fine steps, a gap when positive and an overlap when negative, worst",
        f"over the joins and samples. Before calibration the scale word is {arguments.default_scale}",
        f"({arguments.default_scale / coarse_match.ONE:.3f}), the word of the whole-circuit testbench.",
        "After calibration it is the Q6.6 word of the whole coarse bank (15 units)",
        "against the whole fine bank (64 units), and the counts' own error of 0.2 to",
        "0.3% is left out. The mismatch part is the error after calibration less that",
        "of ideal banks with the same word, which only rounds the fine code. An error",
        "below -1 is a step that goes backwards.",
        "",
    ]
    lines += list_table(["Corner", "Before (LSB)", "After (LSB)", "Mismatch part (LSB)"],
                        [[corner, f"{value['before'][0]:+.2f} to {value['before'][1]:+.2f}",
                          f"{value['after'][0]:+.2f} to {value['after'][1]:+.2f}", f"{value['mismatch_part']:.3f}"]
                         for corner, value in statistics.items()])
    lines += title("4. Failures")
    lines += (["The runs below failed.", ""] + [f"- {failure}" for failure in failures] + [""]) if failures else [
        "Every sample gave its figures.", ""]
    lines += title("5. Cost")
    lines += ["The CPU time of each corner's samples is given below in minutes.", ""]
    lines += list_table(["Corner", "CPU (min)"], cpu_table(outcomes, lambda outcome: outcome.run.corner))
    write(arguments.doc, lines)
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Tank swing and fine DNL over it
# ----------------------------------------------------------------------------

def tank_swing(arguments):
    outcomes = execute_all([Run(arguments.config, "tank_swing", corner, f"{arguments.out}/{corner}") for corner in arguments.corners.split()])
    failures = [f"tank_swing at {outcome.run.corner}: {outcome.fault or 'no figure'}" for outcome in outcomes if outcome.failed]
    table, ends = [], []
    for outcome in outcomes:
        for end, words in (("low", "channel 63, every unit on"), ("high", "channel 0, every unit off")):
            figures = outcome.figures
            values = [figures.get(f"{stem}_{end}_{unit}") for stem, unit in (("f", "ghz"), ("swing", "v"), ("half_pp", "v"), ("cm", "v"))]
            table.append([outcome.run.corner, words, *map(lambda value: number(value, 4), values)])
            if None not in values:
                ends.append((values[1], values[3], outcome.run.corner, words))

    lines = banner(pathlib.Path(arguments.doc).name, "tank swing at the band ends, generated")
    lines += title("Tank swing", over=True)
    lines += [
        "The fine units' capacitance follows the tank's swing and common mode, which",
        "move with the carrier and the corner. Each row below is one whole-circuit",
        "transient of 30 ns, measured over its last 8 ns, whose two halves agree",
        "within 1%. The swing is the fundamental amplitude of one side,",
        "the mean of the two, and the common mode is the mean of the two sides.",
        "",
        netlists(arguments.config),
        "",
        f"This file is written by ``make tank-swing`` (``tools/sweep.py`` and",
        f"``tools/tank_swing.py``) from the circuits and testbenches of commit",
        f"{source_commit()}. Edit the generator, not this file.",
        "",
    ]
    lines += title("1. Results")
    lines += ["The carrier, swing and common mode at each end of the band are listed below.", ""]
    lines += list_table(["Corner", "Codes", "Carrier (GHz)", "Swing a side (V)", "Half peak-to-peak (V)", "Common mode (V)"], table)
    if ends:
        least, largest = min(ends), max(ends)
        lines += [
            f"The least swing is {least[0]:.3f} V a side at {least[1]:.3f} V common mode ({least[2]},",
            f"{least[3]}), and the largest is {largest[0]:.3f} V a side at {largest[1]:.3f} V",
            f"({largest[2]}, {largest[3]}). These set the swing variables of ``make dnl-swing``.",
            "",
        ]
    lines += title("2. Failures")
    lines += (["The runs below failed.", ""] + [f"- {failure}" for failure in failures] + [""]) if failures else [
        "Every run gave its figures.", ""]
    lines += title("3. Cost")
    lines += ["The CPU time of each corner's two transients is given below in minutes.", ""]
    lines += list_table(["Corner", "CPU (min)"], cpu_table(outcomes, lambda outcome: outcome.run.corner))
    write(arguments.doc, lines)
    return 1 if failures else 0


def dnl_swing(arguments):
    swings = {"least": (arguments.least, arguments.least_cm), "largest": (arguments.largest, arguments.largest_cm)}
    sampled = arguments.sampled.split()
    runs = [Run(arguments.config, "fine_dnl", corner, f"{arguments.out}/{corner}_{end}",
                samples=arguments.samples if corner in sampled else 0, at=(("amp", amplitude), ("cm", common)))
            for corner in arguments.corners.split() for end, (amplitude, common) in swings.items()]
    outcomes = execute_all(runs)
    failures, table = [], []
    for outcome in outcomes:
        amplitude, common = (value for _, value in outcome.run.at)
        figures, spread = outcome.figures, outcome.sampled.get("dnl_lsb")
        table.append([outcome.run.corner, f"{amplitude:g}", f"{common:g}", number(figures.get("step_ff"), 4),
                      number(figures.get("dnl_lsb"), 3), number(spread[1], 3) if spread else "not run",
                      "fail" if outcome.failed else "pass"])
        for row, (passed, text) in outcome.verdicts.items():
            if not passed:
                failures.append(f"fine_dnl at {outcome.run.corner}, {amplitude:g} V a side: row {row} {text}")
        if outcome.fault:
            failures.append(f"fine_dnl at {outcome.run.corner}, {amplitude:g} V a side: no figure ({outcome.fault})")

    lines = banner(pathlib.Path(arguments.doc).name, "fine DNL over the tank swing, generated")
    lines += title("Fine DNL over the tank swing", over=True)
    lines += [
        "The fine_dnl testbench drives the fine array at one swing and common mode. The",
        "tank reaches a range of swings over the channels and corners, so the array is",
        "driven here at the least and the largest swing of that range, each at its own",
        "common mode, from the tank swing record. The DNL is held to the",
        "specification's 0.5 LSB, without mismatch at every corner, and over the",
        f"locked row's {arguments.samples} fixed-seed samples at {', '.join(sampled)}.",
        "",
        netlists(arguments.config),
        "",
        f"This file is written by ``make dnl-swing`` (``tools/sweep.py``) from the",
        f"circuits and testbenches of commit {source_commit()}. Edit the generator, not this",
        "file.",
        "",
    ]
    lines += title("1. Results")
    lines += ["The step and DNL at each corner and swing are listed below. Swing and common", "mode are in volts.", ""]
    lines += list_table(["Corner", "Swing a side", "Common mode", "Step (fF)", "DNL (LSB)",
                         f"DNL, worst of {arguments.samples} samples (LSB)", "Result"], table)
    lines += title("2. Failures")
    lines += (["The runs below failed.", ""] + [f"- {failure}" for failure in failures] + [""]) if failures else [
        "Every run met the DNL limit.", ""]
    lines += title("3. Cost")
    lines += ["The CPU time of each run is given below in minutes.", ""]
    lines += list_table(["Run", "CPU (min)"],
                        cpu_table(outcomes, lambda outcome: f"{outcome.run.corner}, {outcome.run.at[0][1]:g} V"))
    write(arguments.doc, lines)
    return 1 if failures else 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="sweep", required=True)

    for name in ("crossed", "mismatch", "tank-swing", "dnl-swing"):
        command = commands.add_parser(name)
        command.add_argument("--config", required=True)
        command.add_argument("--corners", required=True)
        command.add_argument("--out", required=True)
        command.add_argument("--doc", required=True)
        if name == "crossed":
            command.add_argument("--benches", required=True)
            command.add_argument("--skewed", default="")
            command.add_argument("--skewed-benches", default="")
        if name in ("mismatch", "dnl-swing"):
            command.add_argument("--samples", type=int, required=True)
        if name == "mismatch":
            command.add_argument("--default-scale", type=int, required=True)
        if name == "dnl-swing":
            command.add_argument("--sampled", required=True)
            for end in ("least", "largest"):
                command.add_argument(f"--{end}", type=float, required=True)
                command.add_argument(f"--{end}-cm", type=float, required=True)
    arguments = parser.parse_args(argv)

    sweeps = {"crossed": crossed, "mismatch": mismatch, "tank-swing": tank_swing, "dnl-swing": dnl_swing}
    try:
        return sweeps[arguments.sweep](arguments)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

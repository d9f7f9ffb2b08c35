#!/usr/bin/env python3
# ============================================================================
# sweep.py : signoff sim over a sweep, recorded in doc/
# ============================================================================
"""Run signoff sim for each job of a sweep and record what it printed.

A job is a corner, a bench and any further signoff sim options. Each runs in
a folder of its own, two at a time unless --parallel says otherwise. The
document holds the sweep's description, a table of the jobs with their exit
status and CPU time, and each job's output word for word, failures
included. Nothing is judged here: the verdicts are signoff's own lines.
"""

import argparse
import concurrent.futures
import os
import pathlib
import shlex
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

SWEEPS = {
    "crossed": ("Crossed corners", """
The locked corners pair the slow process with low supply, cold and high
passives (ss_cold), and the fast process with high supply, hot and low
passives (ff_hot). The crossings of signoff/sweeps/crossed.toml move one of
those conditions to the other end of the specification's range (1.71 to
1.89 V, -20 to 85 C), or turn the passives against the transistors, and sf
and fs skew the process at typical conditions. Each block's shortest
testbench runs once at each crossing, without mismatch: headroom for the core
stack, divider for the buffer and dividers, bank_cap for the channel and
coarse banks, fine_dnl for the fine array, channel for the band edges and
voltages for the device voltages. The rows of signoff/dco.toml hold where
their corners allow, and signoff/sweeps/nominal.toml adds the divider and
DNL rows without mismatch.
"""),
    "mismatch": ("Coarse unit mismatch", """
Each sample is one fixed-seed mismatch draw of the lone coarse bank (AC at the
tank's 0.55 V common mode, 2.4 GHz), of the fine array in the fine_dnl
testbench, and of 16 lone MIMs of the coarse unit's size (bench coarse_match).
Its figures are the MIMs' spread (mim_sigma_pct), the coarse unit and the
fine step, the scale word that a calibration of the whole banks would find,
each coarse unit's deviation from its bank's mean in fine steps, and the
largest gap (join_..._max_lsb) and overlap (join_..._min_lsb) over the 15
joins, with the whole-circuit bench's scale word 1363 before calibration and
with the calibrated word.
"""),
    "tank-swing": ("Tank swing", """
The fine units' capacitance follows the tank's swing and common mode, which
move with the carrier and the corner. Bench tank_swing runs the whole circuit
for 30 ns at each end of the band (low: channel 63 with every modulation unit
on; high: channel 0 with every unit off) and gives the fundamental amplitude
a side, the half peak-to-peak a side and the common mode over the last 8 ns,
whose two halves must agree within 1%.
"""),
    "dnl-swing": ("Fine DNL over the tank swing", """
The fine_dnl testbench drives the array at 0.53 V a side and 0.55 V common
mode at every corner. Here it runs at the least and the largest swing of the
tank over channels and corners, each at its own common mode, as measured by
make tank-swing, with 12 mismatch samples.
"""),
    "supply-ramp": ("Supply ramp", """
The device_voltage row records the enable step and the fall of en. Here the
supply itself rises from 0 V to the corner's level in 20 ns with en, ibias
and the code lines following it (channel 1, coarse 1, fine 1), and the
record runs on for 20 ns. The largest voltage between two terminals of any
1.8 V device is held to the same 1.95 V by the row device_voltage_ramp of
signoff/sweeps/supply_ramp.toml.
"""),
}


# ----------------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------------

def run(config, number, job, folder):
    """One signoff sim call; its exit status, CPU minutes and output."""
    corner, bench, *options = shlex.split(job)
    folder = ROOT / folder / f"{number:02d}_{corner}_{bench}"
    folder.mkdir(parents=True, exist_ok=True)
    words = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(folder), *options]
    log = folder.with_suffix(".log")
    with open(log, "w") as stream:
        process = subprocess.Popen(words, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    return os.waitstatus_to_exitcode(status), minutes, log.read_text(errors="replace")


def source():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=False).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=False).stdout.strip()
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def document(name, target, jobs, results, origin):
    title, description = SWEEPS[name]
    path = ROOT / "doc" / f"{name.replace('-', '_')}.rst"
    rule = "=" * 75
    lines = ["..", f"   {rule}", f"   {path.name} : {title.lower()}, generated", f"   {rule}", "",
             "=" * len(title), title, "=" * len(title), ""]
    lines += description.strip().split("\n") + [""]
    lines += [f"This file is written by ``make {target}`` (``tools/sweep.py``) from the",
              f"circuits and testbenches of {origin}.", "Edit the generator, not this file.", ""]

    lines += ["1. Runs", "=======", "",
              "Each job below is one call of ``signoff sim`` with the corner, bench and options",
              "shown. A non-zero exit status means that the call failed.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Job", "     - Exit status", "     - CPU (min)"]
    for job, (status, minutes, _) in zip(jobs, results):
        lines += [f"   * - ``{job}``", f"     - {status}", f"     - {minutes:.1f}"]
    total = sum(minutes for _, minutes, _ in results)
    lines += ["   * - all", f"     - {max(status for status, _, _ in results)}", f"     - {total:.1f}", ""]

    lines += ["2. Output", "=========", "",
              "What signoff printed for each job follows, unchanged.", ""]
    for number, (job, (_, _, output)) in enumerate(zip(jobs, results), start=1):
        heading = f"2.{number} {job}"
        lines += [heading, "-" * len(heading), "", "::", ""]
        lines += [f"    {line}" if line.strip() else "" for line in output.rstrip().split("\n")] + [""]
    path.write_text("\n".join(lines).rstrip() + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("--config", required=True)
    parser.add_argument("--out", required=True, help="folder for the runs, under the project")
    parser.add_argument("--job", action="append", required=True,
                        help="corner, bench and signoff sim options, as one string")
    parser.add_argument("--parallel", type=int, default=2, help="jobs at a time")
    arguments = parser.parse_args(argv)

    origin = source()
    with concurrent.futures.ThreadPoolExecutor(arguments.parallel) as pool:
        results = list(pool.map(lambda pair: run(arguments.config, *pair, arguments.out),
                                enumerate(arguments.job, start=1)))
    path = document(arguments.sweep, arguments.sweep, arguments.job, results, origin)
    failed = [job for job, (status, _, _) in zip(arguments.job, results) if status != 0]
    for job in failed:
        print(f"error: signoff sim failed on {job}", file=sys.stderr)
    print(f"{path.relative_to(ROOT)} written, {len(arguments.job)} jobs, {len(failed)} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

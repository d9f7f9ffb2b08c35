#!/usr/bin/env python3
# ============================================================================
# bench_cost.py : run time of each bench in a sign-off run
# ============================================================================
"""Minutes of simulation per bench, from the run folders of a sign-off run.

Each run folder under build/signoff/CONFIG/spec/BENCH/ is one corner or
sample. Its run time is the span from the first to the last file written in
it. Every run is one single-threaded simulator process, and signoff starts at
most one a core, so the sum over a bench's runs stands for its CPU time.
Planted faults are counted the same way, from their own folders.
"""

import argparse
import pathlib
import sys

from freq import MeasurementError


def span_minutes(folder):
    """Minutes from the first to the last file written under folder."""
    times = [path.stat().st_mtime for path in pathlib.Path(folder).rglob("*") if path.is_file()]
    if len(times) < 2:
        raise MeasurementError(f"{folder}: fewer than two files, so no run time")
    return (max(times) - min(times)) / 60


def costs(root):
    """{(configuration, bench): (runs, minutes)}, faults under the bench 'faults'."""
    root = pathlib.Path(root)
    table = {}
    for config in sorted(path for path in root.iterdir() if path.is_dir() and "." not in path.name):
        for bench in sorted(path for path in (config / "spec").glob("*") if path.is_dir()):
            runs = [path for path in bench.iterdir() if path.is_dir()]
            table[config.name, bench.name] = (len(runs), sum(span_minutes(run) for run in runs))
        faults = [path for path in (config / "faults").glob("*") if path.is_dir()]
        if faults:
            table[config.name, "faults"] = (len(faults), sum(span_minutes(fault) for fault in faults))
    if not table:
        raise MeasurementError(f"{root}: no sign-off run folders")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff")
    arguments = parser.parse_args(argv)
    try:
        table = costs(arguments.root)
    except (MeasurementError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{'configuration':<14} {'bench':<12} {'runs':>5} {'minutes':>8}")
    for (config, bench), (runs, minutes) in table.items():
        print(f"{config:<14} {bench:<12} {runs:>5} {minutes:>8.1f}")
    print(f"{'all':<14} {'':<12} {sum(runs for runs, _ in table.values()):>5} "
          f"{sum(minutes for _, minutes in table.values()):>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

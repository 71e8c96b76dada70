#!/usr/bin/env python3
"""Runs and time of every bench in a finished signoff run, from its run folders, as a markdown table.

A run's time is from its first file to its last. Every run is one single-threaded simulation or script, so
on a machine that runs no more jobs than it has cores its time is also its CPU time."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

LOGS = ("run.log", "command.log")


def run_folders(top):
    """Folders of single runs, spec/BENCH/RUN. A planted fault's own folder holds its patch, its build and a
    whole signoff run, whose bench runs are counted on their own."""
    for log in sorted(Path(top).rglob("*.log")):
        if log.name in LOGS and log.parent.parent.parent.name == "spec":
            yield log.parent


def run_seconds(folder):
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    return max(times) - min(times)


def bench_of(folder, top):
    """(configuration and phase, bench) of a run folder such as woosa/spec/cal/typical_sample_3, or one
    under a planted fault's copy."""
    parts = folder.relative_to(top).parts
    if len(parts) < 4:
        raise ValueError(f"unexpected run folder {folder}")
    return "/".join(parts[:-3]), parts[-2]


def table(top):
    runs = defaultdict(list)
    for folder in run_folders(top):
        runs[bench_of(folder, top)].append(run_seconds(folder))
    if not runs:
        raise ValueError(f"no run folders under {top}")

    lines = ["| Run | Bench | Runs | Minutes | Longest run (s) |", "|---|---|---|---|---|"]
    total = 0.0
    for (where, bench), seconds in sorted(runs.items(), key=lambda item: -sum(item[1])):
        total += sum(seconds)
        lines.append(f"| {where} | {bench} | {len(seconds)} | {sum(seconds) / 60:.1f} | {max(seconds):.0f} |")
    lines.append(f"| all | | {sum(len(s) for s in runs.values())} | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)
    try:
        print(table(args.top))
    except (OSError, ValueError) as error:
        print(f"ci_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Core-minutes of each bench in a sign-off build folder, from the times of its run folders.

Every ngspice run is one thread, so the time from a run's command file to its newest file is
the core time it took. A command bench that runs simulations side by side writes the CPU time
of all its child processes to cpu_seconds in its run folder, and that is counted instead. A
command bench without that file is counted once, so its share is a lower bound. Runs are
grouped by configuration, check group and bench.
"""

import argparse
import os
import sys


CPU_FILE = "cpu_seconds"


def cpu_seconds(path):
    with open(path) as handle:
        text = handle.read().strip()
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path}: {text!r} is not a number of seconds") from None
    if not value >= 0:
        raise ValueError(f"{path}: {text!r} is not a number of seconds")
    return value


def run_folders(top):
    for folder, _, files in os.walk(top):
        for command in ("run.log.cmd", "command.log.cmd"):
            if command in files:
                yield folder, files, command
                break


def shares(top):
    totals = {}
    for folder, files, command in run_folders(top):
        if CPU_FILE in files:
            seconds = cpu_seconds(os.path.join(folder, CPU_FILE))
        else:
            start = os.path.getmtime(os.path.join(folder, command))
            seconds = max(os.path.getmtime(os.path.join(folder, name)) for name in files) - start
        parts = os.path.relpath(folder, top).split(os.sep)
        if len(parts) < 3:
            raise ValueError(f"{folder}: not CONFIG/GROUP/BENCH/RUN")
        key = tuple(parts[:3])
        minutes, runs = totals.get(key, (0.0, 0))
        totals[key] = (minutes + seconds / 60, runs + 1)
    if not totals:
        raise ValueError(f"{top}: no run folder")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)
    try:
        totals = shares(args.build)
    except (OSError, ValueError) as error:
        print(f"run_shares: {error}", file=sys.stderr)
        return 1
    print("| configuration | group | bench | runs | core-minutes |")
    print("|---|---|---|---|---|")
    for (config, group, bench), (minutes, runs) in sorted(totals.items(), key=lambda item: -item[1][0]):
        print(f"| {config} | {group} | {bench} | {runs} | {minutes:.1f} |")
    whole = sum(minutes for minutes, _ in totals.values())
    print(f"| all | | | {sum(runs for _, runs in totals.values())} | {whole:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

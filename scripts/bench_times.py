#!/usr/bin/env python3
"""Wall time of every bench run of a signoff run folder, from the times its files were written."""

import argparse
import pathlib
import sys

# what a run writes first: the deck, or the command line of a command bench
STARTS = ("run.sp", "command.log.cmd")


def run_seconds(folder):
    """(wall, simulator) seconds of one run, or None where the folder holds no run.

    Wall time runs from the first file written to the last. Each deck runs on one thread, so the
    simulator time is the sum over the decks of the time from each deck to the last line of its log.
    """
    files = [path for path in folder.iterdir() if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.name in STARTS]
    if not starts:
        return None
    wall = max(path.stat().st_mtime for path in files) - min(starts)
    decks = sorted(folder.glob("*run.sp"))
    if not decks:
        # A command bench that runs no deck of its own here is counted at its wall time.
        return wall, wall
    simulator = 0.0
    for deck in decks:
        log = folder / ("run.log" if deck.name == "run.sp" else deck.name.replace(".run.sp", ".log"))
        if not log.is_file():
            raise ValueError(f"{deck} has no log")
        simulator += log.stat().st_mtime - deck.stat().st_mtime
    return wall, simulator


def bench_times(spec):
    """{bench: [(wall, simulator) seconds of each run]} for the run folders below a spec folder."""
    times = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = run_seconds(run)
            if seconds is not None:
                times.setdefault(bench.name, []).append(seconds)
    if not times:
        raise ValueError(f"{spec}: no bench run found")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=pathlib.Path, help="a spec folder of signoff, build/signoff/NAME/spec")
    args = parser.parse_args(argv)
    try:
        times = bench_times(args.spec)
    except (OSError, ValueError) as error:
        print(f"bench_times: error: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | Simulator time (min) | Longest run, wall (min) |")
    print("|---|---|---|---|")
    rows = sorted(times.items(), key=lambda item: -sum(simulator for _, simulator in item[1]))
    for bench, runs in rows:
        simulator = sum(value for _, value in runs)
        print(f"| {bench} | {len(runs)} | {simulator / 60:.1f} | {max(wall for wall, _ in runs) / 60:.1f} |")
    total = sum(value for runs in times.values() for _, value in runs)
    print(f"| all | {sum(len(runs) for runs in times.values())} | {total / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

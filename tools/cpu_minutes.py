#!/usr/bin/env python3
"""Bench time of a sign-off run: the sum over its run folders of the time each took.

Each run is one ngspice thread or one command, so the sum is the CPU time the benches
need on any number of cores."""

import argparse
import sys
from pathlib import Path


class TimeError(RuntimeError):
    pass


def run_seconds(folder):
    """Time from the first file written in a run folder to the last one changed."""
    stamps = [path.stat() for path in Path(folder).rglob("*") if path.is_file()]
    if not stamps:
        raise TimeError(f"{folder}: an empty run folder")
    start = min(min(stamp.st_mtime, stamp.st_ctime) for stamp in stamps)
    return max(stamp.st_mtime for stamp in stamps) - start


def bench_seconds(out):
    """Seconds by bench, from every run folder spec/BENCH/RUN under a sign-off out folder,
    the planted faults' reruns included."""
    out = Path(out)
    specs = sorted(path for path in out.rglob("spec") if path.is_dir())
    if not specs:
        raise TimeError(f"{out}: no spec folder, so no bench ran")
    totals = {}
    for spec in specs:
        where = spec.parent.relative_to(out)
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            runs = [path for path in bench.iterdir() if path.is_dir()]
            if runs:
                key = bench.name if where == Path() else f"{bench.name} ({where})"
                totals[key] = (len(runs), sum(run_seconds(run) for run in runs))
    if not totals:
        raise TimeError(f"{out}: no run folders")
    return totals


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", nargs="+", help="sign-off out folders, such as build/signoff/diavern")
    args = parser.parse_args()
    total = 0.0
    try:
        for out in args.out:
            for bench, (runs, seconds) in bench_seconds(out).items():
                print(f"{Path(out).name} {bench}: {runs} runs, {seconds / 60:.1f} CPU-minutes")
                total += seconds
    except TimeError as problem:
        sys.exit(f"cpu_minutes: {problem}")
    print(f"sign-off bench time: {total / 60:.1f} CPU-minutes")


if __name__ == "__main__":
    main()

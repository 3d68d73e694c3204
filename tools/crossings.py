#!/usr/bin/env python3
"""Each block's shortest bench at the crossings that the supply and temperature ranges allow.

Runs outside the sign-off, one ngspice thread a run, and writes every printed figure to
build/crossings/results.csv; doc/crossings.md records what was run and each verdict."""

import argparse
import csv
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from diavern import sim  # noqa: E402

OUT = ROOT / "build" / "crossings"

CROSSINGS = {
    "ss_cold": ["--corner", "ss", "--temp", "-40", "--vdd", "1.14"],
    "ff_hot_low": ["--corner", "ff", "--temp", "125", "--vdd", "1.14"],
    "ss_bcs": ["--corner", "ss", "--res", "bcs", "--cap", "bcs"],
    "ff_wcs": ["--corner", "ff", "--res", "wcs", "--cap", "wcs"],
}

# bench, its command, and the crossings it runs at, longest first
BENCHES = [
    ("loop", ["benches/model.py", "--loop"], ["ss_cold", "ff_hot_low"]),
    ("divider", ["benches/divider.py"], list(CROSSINGS)),
    ("vco", ["benches/vco.py"], list(CROSSINGS)),
    ("pump", ["benches/pump.py"], list(CROSSINGS)),
    ("monitor", ["benches/monitor.py"], list(CROSSINGS)),
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(text):
    return [(match.group(1), match.group(2)) for match in map(FIGURE.match, text.splitlines()) if match]


def run(bench, command, crossing):
    folder = OUT / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    started = time.time()
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        process = subprocess.Popen([sys.executable, *command, *CROSSINGS[crossing], "--dir", str(folder)], cwd=ROOT,
                                   env=environment, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    found = figures((folder / "stdout.txt").read_text())
    return bench, crossing, process.returncode, time.time() - started, cpu, found


def kept_rows(done):
    """Rows of an earlier results file for the runs that this one leaves out."""
    path = OUT / "results.csv"
    if not path.is_file():
        return []
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["crossing", "bench", "figure", "value"]:
        raise SystemExit(f"{path} is not a results table; remove it or run every bench")
    return [row for row in rows[1:] if (row[1], row[0]) not in done]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=2, help="runs at a time")
    parser.add_argument("--only", help="benches, with commas between them, whose rows replace their own in an earlier results file")
    args = parser.parse_args()
    names = args.only.split(",") if args.only else [entry[0] for entry in BENCHES]
    unknown = set(names) - {entry[0] for entry in BENCHES}
    if unknown:
        parser.error(f"unknown bench {', '.join(sorted(unknown))}")

    # the benches take the extracted cells through sim.dev_netlist; a missing one stops here
    try:
        sim.extracted_cells()
    except sim.SimError as error:
        raise SystemExit(str(error))
    jobs = [(bench, command, crossing) for bench, command, where in BENCHES if bench in names for crossing in where]
    OUT.mkdir(parents=True, exist_ok=True)
    earlier = kept_rows({(bench, crossing) for bench, _, crossing in jobs}) if args.only else []
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))

    failed = 0
    total = 0.0
    with open(OUT / "results.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["crossing", "bench", "figure", "value"])
        table.writerows(earlier)
        for bench, crossing, code, seconds, cpu, found in results:
            print(f"{crossing} {bench}: exit {code}, {seconds / 60:.1f} min, {cpu:.0f} CPU-s, {len(found)} figures")
            if code != 0 or not found:
                failed += 1
            total += cpu
            table.writerow([crossing, bench, "exit_code", code])
            table.writerow([crossing, bench, "minutes", f"{seconds / 60:.2f}"])
            table.writerow([crossing, bench, "cpu_s", f"{cpu:.0f}"])
            table.writerows([crossing, bench, name, value] for name, value in found)
    print(f"figures in {OUT / 'results.csv'}, {total / 60:.1f} CPU-minutes, {failed} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

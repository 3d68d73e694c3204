#!/usr/bin/env python3
"""Each block's shortest bench at the crossings that the supply and temperature ranges allow.

Runs outside the sign-off, one ngspice thread a run, and writes every printed figure to
build/crossings/results.csv; doc/crossings.md records what was run and each verdict."""

import argparse
import csv
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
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
    started = time.time()
    done = subprocess.run([sys.executable, *command, *CROSSINGS[crossing], "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)
    (folder / "stdout.txt").write_text(done.stdout)
    (folder / "stderr.txt").write_text(done.stderr)
    return bench, crossing, done.returncode, time.time() - started, figures(done.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=4, help="runs at a time")
    parser.add_argument("--only", help="benches, with commas between them")
    args = parser.parse_args()
    chosen = [entry for entry in BENCHES if not args.only or entry[0] in args.only.split(",")]
    jobs = [(bench, command, crossing) for bench, command, where in chosen for crossing in where]
    with ThreadPoolExecutor(max_workers=args.j) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    OUT.mkdir(parents=True, exist_ok=True)
    failed = 0
    with open(OUT / "results.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["crossing", "bench", "figure", "value"])
        for bench, crossing, code, seconds, found in results:
            print(f"{crossing} {bench}: exit {code}, {seconds / 60:.1f} min, {len(found)} figures")
            if code != 0:
                failed += 1
            table.writerow([crossing, bench, "exit_code", code])
            table.writerow([crossing, bench, "minutes", f"{seconds / 60:.2f}"])
            table.writerows([crossing, bench, name, value] for name, value in found)
    print(f"figures in {OUT / 'results.csv'}; {failed} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Datasheet plots from the run folders of the vco and loop benches."""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import model  # noqa: E402
import vco  # noqa: E402
from diavern import measure, sim  # noqa: E402


def tuning_curves(folders, labels, output, run):
    figure, axes = plt.subplots(figsize=(6, 4))
    for folder, label, colour in zip(folders, labels, ("C0", "C1", "C2", "C3", "C4", "C5")):
        log = (Path(folder) / "vco.log").read_text()
        low, high = (float(value) for value in re.search(r"^window (\S+) (\S+)", log, re.M).groups())
        volts = np.array([low, (low + high) / 2, high])
        with open(Path(folder) / "bands.csv") as handle:
            bands = list(csv.DictReader(handle))
        if len(bands) != vco.CODES:
            raise SystemExit(f"{folder}: {len(bands)} bands in bands.csv, expected {vco.CODES}")
        # a band that did not oscillate after its kick has no tuning curve
        for band in bands:
            if band["live"] != "1":
                continue
            freqs = [float(band[key]) for key in ("f_low_ghz", "f_mid_ghz", "f_high_ghz")]
            axes.plot(volts, freqs, color=colour, linewidth=0.8, label=label if band["code"] == "0" else None)
    axes.axhspan(3.12, 3.28, color="0.85", zorder=0, label="3.12 to 3.28 GHz")
    axes.set_xlabel("vctrl across the control window (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    axes.set_title(f"Bank codes 0 to 31, {run}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def lock_transient(folder, output, run):
    names = [f"v({node})" for node in model.SAVED] + ["i(vvdd)"]
    wave = sim.read_wrdata(Path(folder) / "loop.txt", names)
    vdd = float(np.max(wave["v(ref_pfd)"]))
    ref = model.rising(wave, "ref_pfd", vdd)
    fb = model.rising(wave, "fb_pfd", vdd)
    ref = ref[ref > model.RELEASE]
    paired, error = measure.pair_edges(ref, fb, 0.5 / model.FREF)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(wave["time"] * 1e9, wave["v(vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(f"Lock from a 200 ps reference lead, {run}", fontsize=9)
    lower.plot(paired * 1e9, error * 1e12, marker=".", linewidth=0.8)
    lower.axhspan(-50, 50, color="0.85", zorder=0)
    lower.set_ylabel("fb - ref at the PFD (ps)")
    lower.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vco", nargs="+", default=[], help="vco bench run folders")
    parser.add_argument("--labels", nargs="+", default=[])
    parser.add_argument("--loop", help="loop bench run folder")
    parser.add_argument("--run", required=True, help="words naming the runs, for the titles")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()
    Path(args.out).mkdir(parents=True, exist_ok=True)
    if args.vco:
        if len(args.labels) != len(args.vco):
            parser.error("give one label a vco folder")
        tuning_curves(args.vco, args.labels, Path(args.out) / "tuning.png", args.run)
    if args.loop:
        lock_transient(args.loop, Path(args.out) / "lock.png", args.run)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Compare two files of the monitor's calibration codes element by element, for example the
co-simulation's against the table route's. Exits 0 when they agree, 1 when they differ and
2 when a file cannot be read."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from diavern import moncodes  # noqa: E402


def report(first, second, out=sys.stdout):
    found = moncodes.differences(first, second)
    for name, field, one, two, delta in found:
        if field == "sel":
            out.write(f"{name} sel {one:02b} against {two:02b}\n")
        else:
            unit = "trim positions" if field == "trim" else "offset codes"
            out.write(f"{name} {field} {one} against {two} ({delta:+d} {unit})\n")
    trims = [abs(delta) for _, field, _, _, delta in found if field == "trim"]
    offsets = [abs(delta) for _, field, _, _, delta in found if field == "off"]
    out.write(f"differing_codes = {len(found)}\n")
    out.write(f"differing_elements = {len({item[0] for item in found})}\n")
    out.write(f"largest_trim_difference = {max(trims, default=0)}\n")
    out.write(f"largest_offset_difference = {max(offsets, default=0)}\n")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split(".")[0])
    parser.add_argument("first", help="codes file, for example the co-simulation's")
    parser.add_argument("second", help="codes file, for example the table route's")
    args = parser.parse_args(argv)
    try:
        first, first_format = moncodes.read(args.first)
        second, second_format = moncodes.read(args.second)
    except moncodes.CodeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{args.first}: {first_format} format")
    print(f"{args.second}: {second_format} format")
    return 1 if report(first, second) else 0


if __name__ == "__main__":
    sys.exit(main())

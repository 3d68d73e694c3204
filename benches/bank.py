#!/usr/bin/env python3
"""bank bench: differential capacitance of the bank at every code, at 3.2 GHz, control at mid-window."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from diavern import sim  # noqa: E402
from diavern.bankstep import step_dnl  # noqa: E402
from diavern.measure import MeasureError  # noqa: E402

CODES = 32
FREQUENCY = 3.2e9


def deck(ctx, netlist):
    vdd = ctx.vdd
    lines = [
        "* bank step bench",
        f".include {ctx.header}",
        f".include {netlist}",
        "xbank outp outn vctrl band4 band3 band2 band1 band0 vdd vss bank",
        f"vsup vdd 0 {vdd:.6g}",
        "vgnd vss 0 0",
        f"vctl vctrl 0 {0.5 * vdd:.6g}",
        # the tank sits at vdd through the coil's centre tap; a differential test signal rides on it
        f"vp outp 0 dc {vdd:.6g} ac 0.5",
        f"vn outn 0 dc {vdd:.6g} ac 0.5 180",
    ]
    lines += [f"vb{bit} band{bit} 0 0" for bit in range(5)]
    lines += [".control", "set wr_singlescale"]
    for code in range(CODES):
        for bit in range(5):
            lines.append(f"alter vb{bit} dc = {vdd * ((code >> bit) & 1):.6g}")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        lines.append(f"let cdiff{code} = -imag(i(vp) - i(vn)) / (4 * pi * {FREQUENCY:g})")
        lines.append(f"print cdiff{code}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitances(log):
    values = sim.meas_values(log)
    missing = [code for code in range(CODES) if f"cdiff{code}" not in values]
    if missing:
        raise MeasureError(f"no capacitance for codes {missing}")
    caps = [values[f"cdiff{code}"] for code in range(CODES)]
    if not all(math.isfinite(value) for value in caps):
        raise MeasureError("a code's capacitance is not a number")
    return caps


def main():
    parser = sim.corner_arguments(argparse.ArgumentParser())
    parser.add_argument("--bank", help="bank netlist to use by hand, such as build/extracted/bank.spice")
    args = parser.parse_args()
    ctx = sim.context_from(args)
    netlist = ctx.netlist
    if args.bank and "SIGNOFF_NETLIST" not in os.environ:
        netlist = Path(args.bank).resolve()

    log = sim.run(deck(ctx, netlist), ctx.folder, "bank")
    caps = capacitances(log)
    dnl, lsb = step_dnl(caps)
    steps = [b - a for a, b in zip(caps, caps[1:])]
    worst = max(range(len(steps)), key=lambda k: abs(steps[k] - lsb))
    figures = {
        "step_dnl_lsb": dnl,
        "lsb_ff": lsb * 1e15,
        "cdiff_code0_ff": caps[0] * 1e15,
        "cdiff_code31_ff": caps[-1] * 1e15,
        "worst_step_code": worst,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"cpu time {used:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Loop swaps: the loop closed on behavioural stand-ins, then one group of transistor blocks more at each step."""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402

import loop  # noqa: E402
from diavern import measure, pll, sim  # noqa: E402
from diavern.pll import FREF, RATIO  # noqa: E402

MODELS = HERE / "models.spice"
NOMINAL = FREF * RATIO
COARSE = 25e-12
FINE = pll.STEP

# instances of spice/pll.spice by group
GROUPS = {
    "xebr": "edge", "xebf": "edge",
    "xpfd": "pfd",
    "xbias": "pump", "xvr": "pump", "xcp": "pump", "xrep": "pump", "xdump": "pump",
    "xlf": "filter",
    "xvco": "osc", "xcoil": "osc", "xbank": "osc",
    "xdiv": "divider",
    "xout": "outbuf",
    "xwin": "window",
}

# stand-ins for the groups of more than one leaf; the others take their leaf's line with _beh added
MERGED = {
    "pump": "xcp up upb dn dnb vctrl ibias_div ibias_c2c ibias_out ibias_win itail vpre vcm vwin_hi\n"
            "+ vwin_lo bias_en vdd vss pumpbias_beh",
    "osc": "xosc outp outn vctrl band4 band3 band2 band1 band0 itail vdd vss osc_beh sine={sine} fnom={nominal:.6g}",
    "outbuf": "* output buffer left out: its load on the tank is in osc_beh's fitted frequency\n"
              "rclk clk_out vss 1k",
}

# each step adds its groups to the transistor blocks of the steps before it
STEPS = (
    ("s0", "all behavioural", ()),
    ("s1", "edge buffers and PFD", ("edge", "pfd")),
    ("s2", "pump, pump_amp and bias", ("pump",)),
    ("s3", "filter, window comparators and monitor input stage", ("filter", "window", "monitor")),
    ("s4", "divider, from the behavioural oscillator's sine", ("divider",)),
)

SAVED = ("ref_pfd", "fb_pfd", "vctrl", "xpll.outp", "xpll.outn")


def statements(text):
    """Lines of a netlist joined with their '+' continuations."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += "\n" + line
        elif line.strip():
            joined.append(line)
    return joined


def transistor_groups(step):
    groups = set()
    for name, _, added in STEPS:
        groups.update(added)
        if name == step:
            return groups
    raise KeyError(step)


def pll_level(groups):
    """spice/pll.spice with every group not in groups replaced by its stand-in, as .subckt pll_swap."""
    sine = int("divider" in groups)
    lines, placed = [], set()
    for statement in statements((ROOT / "spice" / "pll.spice").read_text()):
        words = statement.split()
        if words[0].lower() == ".subckt":
            lines.append(statement.replace(".subckt pll ", ".subckt pll_swap ", 1))
            continue
        if words[0].lower() == ".ends":
            lines.append(".ends pll_swap")
            continue
        if statement.startswith("*"):
            continue
        group = GROUPS[words[0].lower()]
        if group in groups:
            lines.append(statement)
        elif group in MERGED:
            if group not in placed:
                lines.append(MERGED[group].format(sine=sine, nominal=NOMINAL))
        else:
            lines.append(statement + "_beh")
        placed.add(group)
    if placed != set(GROUPS.values()):
        raise sim.SimError(f"spice/pll.spice lacks groups {set(GROUPS.values()) - placed}")
    return "\n".join(lines)


def loads(groups):
    if "monitor" in groups:
        return pll.LOADS
    return pll.LOADS.replace(" moninbuf\n", " moninbuf_beh\n", 1)


def deck(ctx, groups, ref_delay, release, stop, band, name):
    vdd = ctx.vdd
    half = 0.5 / FREF
    step = FINE if "divider" in groups else COARSE
    if release is None:
        control = f"vrst rst_src 0 {vdd:.6g}\nvpen pen_src 0 {vdd:.6g}\nvpenb penb_src 0 0"
    else:
        fall = f"pwl(0 {vdd:.6g} {release:.6g} {vdd:.6g} {release + 50e-12:.6g} 0)"
        rise = f"pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {vdd:.6g})"
        control = f"vrst rst_src 0 {fall}\nvpen pen_src 0 {fall}\nvpenb penb_src 0 {rise}"
    saved = " ".join(f"v({node})" for node in SAVED)
    return f"""* loop swaps {name}, {ctx.corner} at {ctx.temp:g} C, vdd {vdd:g} V
{ctx.preamble()}.include {ROOT / "spice" / "divider.spice"}
.include {MODELS}
{pll_level(groups)}
vvdd vdd 0 {vdd:.6g}
vvss vss 0 0
vref ref_src 0 pulse(0 {vdd:.6g} {ref_delay:.6g} 150p 150p {half - 150e-12:.6g} {1 / FREF:.6g})
rref ref_src ref_in 50
{pll.band_sources(vdd, band)}
{control}
rrst rst_src pfd_rst 1k
rpen pen_src pre_en 1k
rpenb penb_src pre_enb 1k
ren bias_en vdd 1k
{pll.INSTANCE.rstrip()}_swap
{loads(groups)}
.options method=trap
.save {saved}
.control
set wr_singlescale
set wr_vecnames
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata {name}.txt {saved}
.endc
.end
"""


def oscillator_edges(wave, groups):
    time_axis = wave["time"]
    difference = wave["v(xpll.outp)"] - wave["v(xpll.outn)"]
    if "divider" in groups:
        return measure.crossings(time_axis, difference, 0.0, "rise")
    # without a sine the tank nets carry the phase less NOMINAL * time, in cycles
    return measure.crossings(time_axis, np.sin(2 * np.pi * (NOMINAL * time_axis + difference)), 0.0, "rise")


def run_step(step, folder, stop):
    start = time.time()
    groups = transistor_groups(step)
    ctx = sim.Context("tt", folder=folder)
    band = pll.band_for(ctx.corner)
    names = [f"v({node})" for node in SAVED]

    # free-running up to just past release, PFD held in reset: where does fb land?
    sim.run(deck(ctx, groups, loop.PRERUN_DELAY, None, loop.RELEASE + 14e-9, band, "prerun"), ctx.folder, "prerun")
    wave = sim.read_wrdata(ctx.folder / "prerun.txt", names)
    fb = loop.edges(wave, "fb_pfd", ctx.vdd)
    after = fb[fb > loop.RELEASE + 2e-9]
    if after.size == 0:
        raise measure.MeasureError(f"{step}: no feedback edge after release in the free-running run")
    ref = loop.edges(wave, "ref_pfd", ctx.vdd)
    launched = loop.PRERUN_DELAY + np.arange(ref.size) / FREF
    target = after[0] - loop.PHASE_ERROR - float(np.mean(ref - launched))
    ref_delay = target - np.floor(target * FREF) / FREF

    sim.run(deck(ctx, groups, ref_delay, loop.RELEASE, stop, band, "loop"), ctx.folder, "loop")
    wave = sim.read_wrdata(ctx.folder / "loop.txt", names)
    ref = loop.edges(wave, "ref_pfd", ctx.vdd)
    fb = loop.edges(wave, "fb_pfd", ctx.vdd)
    ref = ref[ref > loop.RELEASE]
    held = measure.held_cycles(ref, fb, oscillator_edges(wave, groups), RATIO, loop.HOLD_LIMIT)
    _, error = measure.pair_edges(ref, fb, 0.5 / FREF)
    lock_time = ref[ref.size - 1 - held] - loop.RELEASE if held > 0 else float("nan")
    window = wave["time"] >= wave["time"][-1] - 20 / FREF
    return {
        "held_cycles": held,
        "initial_error_ps": error[0] * 1e12,
        "final_error_ps": error[-1] * 1e12,
        "lock_time_ns": lock_time * 1e9,
        "vctrl_final_v": float(np.mean(wave["v(vctrl)"][window])),
        "wall_s": time.time() - start,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=str(ROOT / "build" / "swaps"))
    parser.add_argument("--steps", default=",".join(name for name, _, _ in STEPS))
    parser.add_argument("--stop", type=float, default=loop.STOP)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()
    steps = args.steps.split(",")
    known = [name for name, _, _ in STEPS]
    if any(step not in known for step in steps):
        parser.error(f"steps are {', '.join(known)}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {step: pool.submit(run_step, step, Path(args.dir) / step, args.stop) for step in steps}
        results = {step: future.result() for step, future in futures.items()}
    for step in steps:
        for name, value in results[step].items():
            if np.isfinite(value):
                print(f"{step}_{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError) as problem:
        print(f"loop swaps failed: {problem}", file=sys.stderr)
        sys.exit(1)

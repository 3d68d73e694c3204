#!/usr/bin/env python3
"""divider bench: toggle limit of the first tspc2, converter duty, chain ratio and the window comparators."""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from diavern import divide, measure, sim  # noqa: E402

# toggle search, ascending, fixed so that every corner runs the same cases
TOGGLE_GHZ = (1.6, 1.7, 1.8, 1.9, 2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.3, 3.6)
TOGGLE_SETTLE = 12
TOGGLE_PERIODS = 12

CHAIN_GHZ = 1.6
CHAIN_SETTLE = 40e-9
CHAIN_STOP = 160e-9

# cml drive standing in for cmldiv2: swing, load resistance, edge and node capacitance
CML_SWING = 0.3
CML_LOAD = "2.7k"
CML_EDGE = 50e-12
CML_NODE = "10f"

RAMP_SPAN = 0.06
RAMP_RATE = 20e3


def cml_source():
    return f"""* cml drive: complementary pulses between vdd and vdd - swing, through the load resistance
vsp sp 0 pulse({{vdd}} {{vdd - swing}} 0 {{edge}} {{edge}} {{period / 2 - edge}} {{period}})
vsn sn 0 pulse({{vdd - swing}} {{vdd}} 0 {{edge}} {{edge}} {{period / 2 - edge}} {{period}})
rsp sp divp {CML_LOAD}
rsn sn divn {CML_LOAD}
cdp divp 0 {CML_NODE}
cdn divn 0 {CML_NODE}
"""


def toggle_deck(ctx):
    lines = [f"* divider bench, toggle search, {ctx.corner} at {ctx.temp:g} C, vdd {ctx.vdd:g} V",
             ctx.preamble(),
             f".param period={1e-9 / TOGGLE_GHZ[0]:.6e} edge={CML_EDGE:.4g} swing={CML_SWING:.4g}",
             f"vvdd vdd 0 {ctx.vdd:.6g}",
             "vvss vss 0 0",
             "ibias vdd ibias_c2c 20u",
             cml_source(),
             "xc2c divp divn clk2 ibias_c2c vdd vss cml2cmos",
             "xt1 clk2 clk4 clk4b vdd vss tspc2",
             "* next stage as the load",
             "xt2 clk4 clk8 clk8b vdd vss tspc2",
             ".options method=trap",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames"]
    for index, ghz in enumerate(TOGGLE_GHZ):
        period = 1e-9 / ghz
        stop = (TOGGLE_SETTLE + 2 * TOGGLE_PERIODS + 8) * period
        lines += [f"alterparam period={period:.6e}",
                  "reset",
                  f"tran {period / 50:.4e} {stop:.4e} 0 {period / 50:.4e} uic",
                  f"wrdata toggle_{index:02d}.txt v(divp) v(divn) v(clk2) v(clk4)",
                  "destroy"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def chain_deck(ctx):
    period = 1e-9 / CHAIN_GHZ
    return f"""* divider bench, converter and four tspc2 from power-up, {ctx.corner} at {ctx.temp:g} C, vdd {ctx.vdd:g} V
{ctx.preamble()}
.param period={period:.6e} edge={CML_EDGE:.4g} swing={CML_SWING:.4g}
* supply ramps up under a running clock, every node starting at 0
vvdd vdd 0 pwl(0 0 2n {ctx.vdd:.6g})
vvss vss 0 0
ibias vdd ibias_c2c 20u
{cml_source()}
xc2c divp divn clk2 ibias_c2c vdd vss cml2cmos
xt1 clk2 clk4 clk4b vdd vss tspc2
xt2 clk4 clk8 clk8b vdd vss tspc2
xt3 clk8 clk16 clk16b vdd vss tspc2
xt4 clk16 fb fbb vdd vss tspc2
* edgebuf input, about 5 fF
xload fb vss cap_cmim w=1.83u l=1.83u m=1
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {period / 50:.4e} {CHAIN_STOP:.4e} 0 {period / 50:.4e} uic
wrdata chain.txt v(divp) v(divn) v(clk2) v(fb) i(vvdd)
.endc
.end
"""


def ramp_points(vdd):
    """vctrl segments: start at 0.2 vdd, ramp across each threshold and back, end at 0.8 vdd.

    Returns the pwl pairs and the time windows of the four slow ramps."""
    high, low = 0.75 * vdd, 0.25 * vdd
    ramp = 2 * RAMP_SPAN / RAMP_RATE
    points, windows = [(0.0, 0.2 * vdd)], {}
    now = 0.0

    def go(duration, value):
        nonlocal now
        now += duration
        points.append((now, value))

    go(1e-6, 0.2 * vdd)
    go(50e-9, low - RAMP_SPAN)
    go(0.3e-6, low - RAMP_SPAN)
    windows["lo_rise"] = (now, now + ramp)
    go(ramp, low + RAMP_SPAN)
    go(0.3e-6, low + RAMP_SPAN)
    windows["lo_fall"] = (now, now + ramp)
    go(ramp, low - RAMP_SPAN)
    go(0.3e-6, low - RAMP_SPAN)
    go(50e-9, high - RAMP_SPAN)
    go(0.3e-6, high - RAMP_SPAN)
    windows["hi_rise"] = (now, now + ramp)
    go(ramp, high + RAMP_SPAN)
    go(0.3e-6, high + RAMP_SPAN)
    windows["hi_fall"] = (now, now + ramp)
    go(ramp, high - RAMP_SPAN)
    go(0.3e-6, high - RAMP_SPAN)
    go(50e-9, 0.8 * vdd)
    go(1e-6, 0.8 * vdd)
    return points, windows


def window_deck(ctx, points):
    vdd = ctx.vdd
    pwl = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    steps = np.linspace(0.2 * vdd, 0.8 * vdd, 13)
    lines = [f"* divider bench, window comparators, {ctx.corner} at {ctx.temp:g} C, vdd {vdd:g} V",
             ctx.preamble(),
             f"vvdd vdd 0 {vdd:.6g}",
             "vvss vss 0 0",
             "ibias vdd ibias_win 10u",
             "* thresholds from an rppd string, about 20k of source impedance",
             f"vhi hi_src 0 {0.75 * vdd:.6g}",
             "rhi hi_src vwin_hi 20k",
             f"vlo lo_src 0 {0.25 * vdd:.6g}",
             "rlo lo_src vwin_lo 20k",
             "* control voltage through the filter resistance onto the filter capacitance",
             f"vc vc_src 0 pwl({pwl})",
             "rc vc_src vctrl 1k",
             "cc vctrl 0 0.6p",
             "xwin vctrl vwin_hi vwin_lo above below ibias_win vdd vss wincmp",
             "* synchroniser inputs",
             "xla above vss cap_cmim w=1.83u l=1.83u m=1",
             "xlb below vss cap_cmim w=1.83u l=1.83u m=1",
             "* input capacitance, from a stiff source at each step of the range",
             "vcap vcap_src 0 dc 0 ac 1",
             "icap vdd ibias_cap 10u",
             "xcap vcap_src vwin_hi vwin_lo above_c below_c ibias_cap vdd vss wincmp",
             "xlca above_c vss cap_cmim w=1.83u l=1.83u m=1",
             "xlcb below_c vss cap_cmim w=1.83u l=1.83u m=1",
             ".options method=trap",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 2n {points[-1][0]:.6e} 0 2n",
             "wrdata window.txt v(vctrl) v(above) v(below)"]
    for index, value in enumerate(steps):
        lines += [f"alter vcap dc = {value:.6f}",
                  "ac lin 1 10meg 10meg",
                  "let cin = -imag(i(vcap)) / (2 * pi * 10e6)",
                  f"echo \"vctrl_cap {index} $&cin\"",
                  "destroy"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def toggle_figure(ctx):
    sim.run(toggle_deck(ctx), ctx.folder, "toggle")
    passed = []
    for index, ghz in enumerate(TOGGLE_GHZ):
        period = 1e-9 / ghz
        wave = sim.read_wrdata(ctx.folder / f"toggle_{index:02d}.txt", ["v(divp)", "v(divn)", "v(clk4)"])
        t = wave["time"]
        clock = measure.differential(t, wave["v(divp)"], wave["v(divn)"], "rise")
        divided = measure.crossings(t, wave["v(clk4)"], ctx.vdd / 2, "rise")
        divided = divided[(divided > TOGGLE_SETTLE * period) & (divided < clock[-1])]
        passed.append(divide.divides_exactly(clock, divided, 2, TOGGLE_PERIODS))
    return divide.highest_passing(TOGGLE_GHZ, passed), passed


def chain_figures(ctx):
    sim.run(chain_deck(ctx), ctx.folder, "chain")
    wave = sim.read_wrdata(ctx.folder / "chain.txt", ["v(divp)", "v(divn)", "v(clk2)", "v(fb)", "i(vvdd)"])
    t = wave["time"]
    late = t > CHAIN_SETTLE
    clock = measure.differential(t, wave["v(divp)"], wave["v(divn)"], "rise")
    fb = measure.crossings(t, wave["v(fb)"], ctx.vdd / 2, "rise")
    fb = fb[(fb > CHAIN_SETTLE) & (fb < clock[-1])]
    rises = measure.crossings(t[late], wave["v(clk2)"][late], ctx.vdd / 2, "rise")
    falls = measure.crossings(t[late], wave["v(clk2)"][late], ctx.vdd / 2, "fall")
    power = -measure.average_power(t[late], wave["i(vvdd)"][late], ctx.vdd)
    return {
        "chain_ratio": divide.edge_ratio(clock, fb),
        "chain_periods": len(fb) - 1,
        "c2c_duty_pct": 100 * divide.duty_cycle(rises, falls),
        "chain_power_uw": power * 1e6,
    }


def window_figures(ctx):
    vdd = ctx.vdd
    points, windows = ramp_points(vdd)
    log = sim.run(window_deck(ctx, points), ctx.folder, "window")
    wave = sim.read_wrdata(ctx.folder / "window.txt", ["v(vctrl)", "v(above)", "v(below)"])
    t, vctrl = wave["time"], wave["v(vctrl)"]
    half = vdd / 2

    def trip(signal, edge, window):
        return divide.trip_point(t, vctrl, wave[signal], half, edge, *windows[window])

    hi, lo = 0.75 * vdd, 0.25 * vdd
    errors = {
        "win_hi_rise_error_mv": (trip("v(above)", "rise", "hi_rise") - hi) * 1e3,
        "win_hi_fall_error_mv": (trip("v(above)", "fall", "hi_fall") - hi) * 1e3,
        "win_lo_rise_error_mv": (trip("v(below)", "fall", "lo_rise") - lo) * 1e3,
        "win_lo_fall_error_mv": (trip("v(below)", "rise", "lo_fall") - lo) * 1e3,
    }
    figures = dict(errors)
    figures["win_hi_error_mv"] = divide.worst([errors["win_hi_rise_error_mv"], errors["win_hi_fall_error_mv"]])
    figures["win_lo_error_mv"] = divide.worst([errors["win_lo_rise_error_mv"], errors["win_lo_fall_error_mv"]])
    figures["hysteresis_hi_mv"] = errors["win_hi_rise_error_mv"] - errors["win_hi_fall_error_mv"]
    figures["hysteresis_lo_mv"] = errors["win_lo_rise_error_mv"] - errors["win_lo_fall_error_mv"]
    figures["hysteresis_mv"] = min(figures["hysteresis_hi_mv"], figures["hysteresis_lo_mv"])

    # levels at both ends of the range, after 1 us of settling
    first = (t > 0.8e-6) & (t < 1e-6)
    last = t > t[-1] - 0.2e-6
    expected = ((first, "v(above)", 0), (first, "v(below)", 1), (last, "v(above)", 1), (last, "v(below)", 0))
    wrong = 0
    for where, signal, level in expected:
        values = wave[signal][where]
        if values.size == 0:
            raise measure.MeasureError(f"no samples of {signal} at the end of the range")
        good = values > 0.9 * vdd if level else values < 0.1 * vdd
        wrong += int(not np.all(good))
    figures["win_range_errors"] = wrong

    caps = [float(line.split()[2]) for line in log.splitlines() if line.startswith("vctrl_cap ")]
    if len(caps) != 13:
        raise sim.SimError(f"expected 13 vctrl_cap lines in the log, found {len(caps)}")
    figures["vctrl_cap_ff"] = max(caps) * 1e15
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args()
    ctx = sim.Context(args.corner, folder=args.dir, temp=args.temp, vdd=args.vdd)
    started = time.time()

    toggle, passed = toggle_figure(ctx)
    figures = {"tspc_toggle_max_ghz": toggle}
    figures.update(chain_figures(ctx))
    figures.update(window_figures(ctx))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cases = " ".join(f"{ghz:g}:{'ok' if ok else 'fail'}" for ghz, ok in zip(TOGGLE_GHZ, passed))
    print(f"toggle cases {cases}", file=sys.stderr)
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()

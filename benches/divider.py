#!/usr/bin/env python3
"""divider bench: the feedback divider on the tank, the toggle limit of the first tspc2 and the window comparators."""

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from diavern import divide, measure, sim  # noqa: E402

STEP = 6.25e-12
CODES = 32

# chain run: the divider level on the tank, from the kick to at least three feedback half periods,
# on the highest band at the top of the window, where the chain runs fastest
CHAIN_CODE = 0
CHAIN_CONTROL = "1"
CHAIN_START = 3e-9
CHAIN_STOP = 24e-9

# toggle search, clk2 frequencies in GHz, ascending and the same at every corner
TOGGLE_GHZ = (1.9, 2.0, 2.2, 2.4)
TOGGLE_START = 6
TOGGLE_SETTLE = 3
TOGGLE_COUNT = 8
TOGGLE_STEPS = 40

# half the coil's parallel loss resistance at 3.2 GHz (Q 12, 2 nH), per side
TANK_SOURCE = 240

# band sweep (--bands): centre of the window at every code, then both ends of the range
BAND_SETTLE = 2e-9
BAND_COUNT = 4e-9
BAND_TAIL = 1e-9

RAMP_SPAN = 0.06
RAMP_RATE = 20e3


def bias_lines():
    """The bias block with its V/R amplifier; a diode like its consumer's on each output the deck leaves unused."""
    return """* bias
xbias ibias_div ibias_c2c ibias_out ibias_win ibias_rep ibias_dump ibias_vr icp itail vpre vcm vwin_hi
+ vwin_lo vr_fb vr_gate en vdd vss bias
xamp_vr vwin_lo vr_fb vr_gate ibias_vr vdd vss pump_amp
ren en vdd 1k
xdrep ibias_rep ibias_rep vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xddump ibias_dump ibias_dump vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdicp icp icp vss vss sg13_lv_nmos w=36u l=0.8u ng=9 m=1"""


def pll_instances(names):
    """Instance lines of the pll level, with their continuations, so that the tank follows its ports."""
    found, current = {}, None
    for line in (ROOT / "spice" / "pll.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in names:
            current = words[0].lower()
            found[current] = [line]
        elif current and line.startswith("+"):
            found[current].append(line)
        else:
            current = None
    missing = [name for name in names if name not in found]
    if missing:
        raise sim.SimError(f"spice/pll.spice has no instance {', '.join(missing)}")
    return "\n".join("\n".join(found[name]) for name in names)


def tank_lines(vdd, band_sources, control):
    """Oscillator, coil, bank and output buffer as the pll level connects them, band and control driven."""
    return f"""* band code through a driver impedance
{band_sources}
* control voltage from the window thresholds, through the filter's resistance onto the rest of the node
evc vc_src 0 vol='v(vwin_lo) + ({control}) * (v(vwin_hi) - v(vwin_lo))'
rvc vc_src vctrl 500
xcv vctrl vss cap_cmim w=13.4u l=13.4u m=1

* oscillator, started by a short kick because a symmetric circuit without noise stays at its dc point
ikick outp outn pulse(0 1m 0 20p 20p 100p 1)
{pll_instances(("xvco", "xcoil", "xbank", "xout"))}
cout clk_out vss 100f
xdwin ibias_win ibias_win vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1"""


def divider_lines():
    """The divider level on its own supply ammeter, its bias through ammeters, and the feedback edge buffer
    loaded like the pll level: pfd and moninbuf inputs and the logic's clock branch."""
    return """vmdiv vdd vdd_div 0
vmbdiv ibias_div ibias_div_in 0
vmbc2c ibias_c2c ibias_c2c_in 0
xdiv outp outn vcm fb ibias_div_in ibias_c2c_in vdd_div vss divider
xebf fb fb_pfd vdd vss edgebuf
xpfd vss fb_pfd vss up upb dn dnb vdd vss pfd
xmib vss fb_pfd vss vss mref msig vdd vss moninbuf
cclkf fb_pfd vss 6f"""


def fixed_band(vdd, code):
    return "\n".join(f"vb{bit} b{bit}_src 0 {vdd if (code >> bit) & 1 else 0:.6g}\nrb{bit} b{bit}_src band{bit} 1k"
                     for bit in range(5))


def chain_deck(ctx):
    return f"""* divider bench, divider on the tank at code {CHAIN_CODE}, {ctx.corner} at {ctx.temp:g} C, vdd {ctx.vdd:g} V
{ctx.preamble()}
.include {ROOT / 'spice' / 'divider.spice'}
vvdd vdd 0 {ctx.vdd:.6g}
vvss vss 0 0
{bias_lines()}
{tank_lines(ctx.vdd, fixed_band(ctx.vdd, CHAIN_CODE), CHAIN_CONTROL)}
{divider_lines()}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {STEP:.4g} {CHAIN_STOP:.4g} 0 {STEP:.4g}
wrdata chain.txt v(outp) v(outn) v(xdiv.divp) v(xdiv.divn) v(xdiv.clk2) v(fb) i(vmdiv) i(vmbdiv) i(vmbc2c)
.endc
.end
"""


def chain_figures(ctx):
    sim.run(chain_deck(ctx), ctx.folder, "chain")
    names = ["v(outp)", "v(outn)", "v(xdiv.divp)", "v(xdiv.divn)", "v(xdiv.clk2)", "v(fb)",
             "i(vmdiv)", "i(vmbdiv)", "i(vmbc2c)"]
    wave = sim.read_wrdata(ctx.folder / "chain.txt", names)
    t = wave["time"]
    start, stop = CHAIN_START, CHAIN_STOP
    late = t > start
    tank = measure.differential(t, wave["v(outp)"], wave["v(outn)"], "rise")
    divided = measure.differential(t, wave["v(xdiv.divp)"], wave["v(xdiv.divn)"], "rise")
    clk2 = measure.crossings(t, wave["v(xdiv.clk2)"], ctx.vdd / 2, "rise")
    falls = measure.crossings(t, wave["v(xdiv.clk2)"], ctx.vdd / 2, "fall")
    # both feedback edges count, because each half period of a chain of toggles holds half the ratio
    fb = divide.both_edges(measure.crossings(t, wave["v(fb)"], ctx.vdd / 2, "rise"),
                           measure.crossings(t, wave["v(fb)"], ctx.vdd / 2, "fall"))
    low, high = divide.levels(t, wave["v(outp)"], start, stop)
    cml_low, cml_high = divide.levels(t, wave["v(xdiv.divp)"] - wave["v(xdiv.divn)"], start, stop)
    clk2_low, clk2_high = divide.levels(t, wave["v(xdiv.clk2)"], start, stop)
    chain = divide.window_counts(divided, fb, start, stop)
    figures = {
        "chain_ratio": 2 * divide.cascade_ratio(chain)[0],
        "chain_half_periods": chain.size,
        "ratio": 2 * divide.cascade_ratio(divide.window_counts(tank, fb, start, stop))[0],
        "tank_ghz": measure.mean_frequency(tank[tank > start]) / 1e9,
        "tank_swing_v": (high - low) / 2,
        "cml_swing_v": (cml_high - cml_low) / 2,
        "clk2_low_v": clk2_low,
        "clk2_high_v": clk2_high,
        "c2c_duty_pct": 100 * divide.duty_cycle(clk2[clk2 > start], falls[falls > start]),
        "divider_power_uw": measure.average_power(t[late], wave["i(vmdiv)"][late], ctx.vdd) * 1e6,
        "ibias_div_ua": float(np.mean(wave["i(vmbdiv)"][late])) * 1e6,
        "ibias_c2c_ua": float(np.mean(wave["i(vmbc2c)"][late])) * 1e6,
    }
    return figures


def phase_points(frequencies, start, settle, count):
    """PWL points of the drive's phase, each clk2 frequency held for settle + count of its periods.

    The first frequency also settles the start from the operating point, for start more periods,
    and the last runs two periods on so that its final divided edge has clock edges after it.
    Returns the points and the (start, stop) of each counting window."""
    points, windows = [(0.0, 0.0)], []
    now, phase = 0.0, 0.0
    for index, ghz in enumerate(frequencies):
        period = 1e-9 / ghz
        if index == 0:
            now += start * period
            phase += 2 * np.pi * 2 * start
            points.append((now, phase))
        windows.append((now + settle * period, now + (settle + count) * period))
        duration = (settle + count + (2 if index == len(frequencies) - 1 else 0)) * period
        now += duration
        phase += 2 * np.pi * 2 * ghz * 1e9 * duration
        points.append((now, phase))
    return points, windows


def toggle_deck(ctx, amplitude, points):
    pwl = " ".join(f"{t:.6e} {p:.6f}" for t, p in points)
    step = 1e-9 / (2 * max(TOGGLE_GHZ)) / TOGGLE_STEPS
    return f"""* divider bench, toggle search, {ctx.corner} at {ctx.temp:g} C, vdd {ctx.vdd:g} V
{ctx.preamble()}
vvdd vdd 0 {ctx.vdd:.6g}
vvss vss 0 0
{bias_lines()}
xdout ibias_out ibias_out vss vss sg13_lv_nmos w=15u l=0.3u ng=4 m=1
xdwin ibias_win ibias_win vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xditl itail itail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
* the tank tops out near 3.6 GHz, so above it cmldiv2 is driven by sines of the tank's measured
* amplitude, in antiphase about vdd, through the tank's loss resistance
vph phase 0 pwl({pwl})
bsp sp 0 v = {ctx.vdd:.6g} + {amplitude:.6g} * sin(v(phase))
bsn sn 0 v = {ctx.vdd:.6g} - {amplitude:.6g} * sin(v(phase))
rsp sp outp {TANK_SOURCE}
rsn sn outn {TANK_SOURCE}
xcml outp outn vcm divp divn ibias_div vdd vss cmldiv2
xc2c divp divn clk2 ibias_c2c vdd vss cml2cmos
xt1 clk2 clk4 clk4b vdd vss tspc2
* next stage as the load
xt2 clk4 clk8 clk8b vdd vss tspc2
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step:.4e} {points[-1][0]:.4e} 0 {step:.4e}
wrdata toggle.txt v(outp) v(outn) v(divp) v(divn) v(clk2) v(clk4)
.endc
.end
"""


def toggle_figure(ctx, amplitude):
    points, windows = phase_points(TOGGLE_GHZ, TOGGLE_START, TOGGLE_SETTLE, TOGGLE_COUNT)
    sim.run(toggle_deck(ctx, amplitude, points), ctx.folder, "toggle")
    wave = sim.read_wrdata(ctx.folder / "toggle.txt", ["v(outp)", "v(outn)", "v(divp)", "v(divn)", "v(clk2)",
                                                       "v(clk4)"])
    t = wave["time"]
    drive = measure.differential(t, wave["v(outp)"], wave["v(outn)"], "rise")
    divided = measure.differential(t, wave["v(divp)"], wave["v(divn)"], "rise")
    clk2 = measure.crossings(t, wave["v(clk2)"], ctx.vdd / 2, "rise")
    clk4 = measure.crossings(t, wave["v(clk4)"], ctx.vdd / 2, "rise")
    passed = []
    for start, stop in windows:
        try:
            first = divide.window_counts(drive, divided, start, stop)
            second = divide.window_counts(clk2, clk4, start, stop)
        except measure.MeasureError:
            passed.append(False)
            continue
        passed.append(first.size >= TOGGLE_COUNT - 2 and bool(np.all(first == 2))
                      and second.size >= TOGGLE_COUNT // 2 - 1 and bool(np.all(second == 2)))
    return divide.highest_passing(TOGGLE_GHZ, passed), passed


def band_schedule():
    """(code, control) of each segment of the band sweep: every code at the window centre, then the
    highest band at the top of the window and the lowest at its bottom."""
    return [(code, 0.5) for code in range(CODES)] + [(0, 1.0), (CODES - 1, 0.0)]


def band_deck(ctx, schedule):
    segment = BAND_SETTLE + BAND_COUNT
    sources = []
    for bit in range(5):
        points = []
        for index, (code, _) in enumerate(schedule):
            level = ctx.vdd if (code >> bit) & 1 else 0
            points.append(f"{index * segment + 20e-12:.6e} {level:.6g} {(index + 1) * segment:.6e} {level:.6g}")
        sources.append(f"vb{bit} b{bit}_src 0 pwl(0 {points[0].split()[1]} {' '.join(points)})\n"
                       f"rb{bit} b{bit}_src band{bit} 1k")
    control = " ".join(f"{index * segment + 20e-12:.6e} {level:.3g} {(index + 1) * segment:.6e} {level:.3g}"
                       for index, (_, level) in enumerate(schedule))
    # the last code runs on a little, so that its final clk4 edge still has tank crossings after it
    stop = len(schedule) * segment + BAND_TAIL
    return f"""* divider bench, band sweep, {ctx.corner} at {ctx.temp:g} C, vdd {ctx.vdd:g} V
{ctx.preamble()}
.include {ROOT / 'spice' / 'divider.spice'}
vvdd vdd 0 {ctx.vdd:.6g}
vvss vss 0 0
{bias_lines()}
vfrac frac 0 pwl(0 {schedule[0][1]:.3g} {control})
{tank_lines(ctx.vdd, chr(10).join(sources), "v(frac)")}
{divider_lines()}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}
wrdata bands.txt v(outp) v(outn) v(xdiv.divp) v(xdiv.divn) v(xdiv.clk2) v(xdiv.clk4) v(fb)
.endc
.end
"""


def band_figures(ctx):
    """Tank cycles per clk4 period in each segment, times clk4 periods per feedback period over the run."""
    schedule = band_schedule()
    sim.run(band_deck(ctx, schedule), ctx.folder, "bands")
    names = ["v(outp)", "v(outn)", "v(xdiv.divp)", "v(xdiv.divn)", "v(xdiv.clk2)", "v(xdiv.clk4)", "v(fb)"]
    wave = sim.read_wrdata(ctx.folder / "bands.txt", names)
    t = wave["time"]
    tank = measure.differential(t, wave["v(outp)"], wave["v(outn)"], "rise")
    clk4 = measure.crossings(t, wave["v(xdiv.clk4)"], ctx.vdd / 2, "rise")
    fb = measure.crossings(t, wave["v(fb)"], ctx.vdd / 2, "rise")
    segment = BAND_SETTLE + BAND_COUNT
    tail = divide.window_counts(clk4, fb, BAND_SETTLE, len(schedule) * segment)
    figures, wrong = {}, 0
    cml = wave["v(xdiv.divp)"] - wave["v(xdiv.divn)"]
    for index, (code, control) in enumerate(schedule):
        start, stop = index * segment + BAND_SETTLE, (index + 1) * segment
        head = divide.window_counts(tank, clk4, start, stop)
        ratio, exact = divide.cascade_ratio(head, tail)
        name = f"band_{code:02d}" + ("" if control == 0.5 else "_top" if control > 0.5 else "_bottom")
        low, high = divide.levels(t, cml, start, stop)
        clk2_low, clk2_high = divide.levels(t, wave["v(xdiv.clk2)"], start, stop)
        inside = tank[(tank >= start) & (tank <= stop)]
        figures[f"{name}_ratio"] = ratio
        figures[f"{name}_ghz"] = measure.mean_frequency(inside) / 1e9
        figures[f"{name}_cml_swing_v"] = (high - low) / 2
        figures[f"{name}_clk2_low_v"] = clk2_low
        figures[f"{name}_clk2_high_v"] = clk2_high
        wrong += int(not (exact and ratio == 32))
    figures["band_ratio_errors"] = wrong
    return figures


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
             bias_lines(),
             "xddiv ibias_div ibias_div vss vss sg13_lv_nmos w=25u l=0.5u ng=4 m=2",
             "xdc2c ibias_c2c ibias_c2c vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
             "xdout ibias_out ibias_out vss vss sg13_lv_nmos w=15u l=0.3u ng=4 m=1",
             "xditl itail itail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
             "* control voltage through 1k onto the loop filter, precharge off",
             f"vc vc_src 0 pwl({pwl})",
             "rc vc_src vctrl 1k",
             "xlf vctrl vpre vss vdd vdd vss filter",
             "xwin vctrl vwin_hi vwin_lo above below ibias_win vdd vss wincmp",
             "* synchroniser inputs",
             "xla above vss cap_cmim w=1.83u l=1.83u m=1",
             "xlb below vss cap_cmim w=1.83u l=1.83u m=1",
             ".options method=trap",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran 10n {points[-1][0]:.6e} 0 10n",
             "wrdata window.txt v(vctrl) v(above) v(below) v(vwin_hi) v(vwin_lo)",
             ".endc",
             ".end",
             ""]
    cap = [f"* divider bench, window comparator input capacitance, {ctx.corner} at {ctx.temp:g} C, vdd {vdd:g} V",
           ctx.preamble(),
           f"vvdd vdd 0 {vdd:.6g}",
           "vvss vss 0 0",
           bias_lines(),
           "xddiv ibias_div ibias_div vss vss sg13_lv_nmos w=25u l=0.5u ng=4 m=2",
           "xdc2c ibias_c2c ibias_c2c vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
           "xdout ibias_out ibias_out vss vss sg13_lv_nmos w=15u l=0.3u ng=4 m=1",
           "xditl itail itail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
           "* input capacitance, from a stiff source at each step of the range",
           "vcap vctrl 0 dc 0 ac 1",
           "xwin vctrl vwin_hi vwin_lo above below ibias_win vdd vss wincmp",
           "xla above vss cap_cmim w=1.83u l=1.83u m=1",
           "xlb below vss cap_cmim w=1.83u l=1.83u m=1",
           ".control"]
    # each value goes to its own file, because a warning on stderr can split an echoed line in the log
    cap += ["set wr_singlescale", "set wr_vecnames"]
    for index, value in enumerate(steps):
        cap += [f"alter vcap dc = {value:.6f}",
                "ac lin 1 10meg 10meg",
                "let cin = -imag(i(vcap)) / (2 * pi * 10e6)",
                f"wrdata vctrl_cap_{index:02d}.txt cin",
                "destroy"]
    cap += [".endc", ".end", ""]
    return "\n".join(lines), "\n".join(cap)


def window_figures(ctx):
    vdd = ctx.vdd
    points, windows = ramp_points(vdd)
    ramp_text, cap_text = window_deck(ctx, points)
    sim.run(ramp_text, ctx.folder, "window")
    sim.run(cap_text, ctx.folder, "window_cap")
    wave = sim.read_wrdata(ctx.folder / "window.txt", ["v(vctrl)", "v(above)", "v(below)", "v(vwin_hi)",
                                                       "v(vwin_lo)"])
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
    figures["vwin_hi_v"] = float(np.mean(wave["v(vwin_hi)"]))
    figures["vwin_lo_v"] = float(np.mean(wave["v(vwin_lo)"]))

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

    caps = [sim.read_wrdata(ctx.folder / f"vctrl_cap_{index:02d}.txt", ["cin"])["cin"][0] for index in range(13)]
    figures["vctrl_cap_ff"] = float(max(caps)) * 1e15
    return figures


def main():
    parser = sim.corner_arguments(argparse.ArgumentParser())
    parser.add_argument("--bands", action="store_true",
                        help="also run the divider on the tank at every band (about 4 CPU-minutes)")
    args = parser.parse_args()
    ctx = sim.context_from(args)

    figures = chain_figures(ctx)
    toggle, passed = toggle_figure(ctx, figures["tank_swing_v"])
    figures["tspc_toggle_max_ghz"] = toggle
    figures.update(window_figures(ctx))
    if args.bands:
        figures.update(band_figures(ctx))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cases = " ".join(f"{ghz:g}:{'ok' if ok else 'fail'}" for ghz, ok in zip(TOGGLE_GHZ, passed))
    print(f"toggle cases {cases}", file=sys.stderr)
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"cpu time {used:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()

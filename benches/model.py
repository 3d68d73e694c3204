#!/usr/bin/env python3
"""model and loop benches: block measurements, the fit of the real-number models, the models
around the logic, and with --loop the transistor loop against the model on a phase step."""

import argparse
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from diavern import loopfilter, measure, model_fit, modelsim, montables, pll, sim  # noqa: E402
from diavern.model_fit import FitError  # noqa: E402
from diavern.pll import FREF, RATIO, STEP  # noqa: E402

TARGET = FREF * RATIO
TEMPS = (-40.0, 27.0, 125.0)

# oscillator: five bands at five control levels at each temperature, the 32 codes at vpre
BANDS = (0, 8, 16, 24, 31)
CODES = 32
RATIO_BAND = 2
RATIO_STOP = 25e-9

# Control levels as shares of the supply. The middle one is vpre, which the bias holds within a
# few mV of half the supply, so a band's middle window is also its point of the sweep. A band
# steps up through them, and the steps to the top two levels move the swing and settle slower.
LEVELS = (0.1, 0.3, None, 0.7, 0.9)
LEVEL_SETTLE = (0.0, 0.1e-9, 0.1e-9, 0.2e-9, 0.4e-9)
LEVEL_EDGE = 50e-12
MEASURE = 0.6e-9

# Every run starts from its operating point with the tank kicked by .ic to about the swing it
# settles to, and is read after 1.25 ns (a kick 40% too large needed 4.5 ns). The next kick is
# this one scaled by the square of the swing reached over the swing the kick gave, because at
# ff and -40 C the swing still grows after a short run. A band starts at its lowest level, whose
# swing is 1 to 3% below that at vpre, so the ratio of the two in the last band carries the kick
# across. Each temperature starts with a longer run of code 0 that only sets the kick.
KICK = 0.026
KICK_LIMITS = (0.5, 2.0)
KICK_SWING = 0.4e-9
START = 1.25e-9
FIRST_START = 2.5e-9
HELD_SHARE = 0.5

# The start of the tank lifts the tail device's gate, behind its RC filter, by about 1.7 mV,
# which creeps back over 100 ns, and the frequency read 1.25 ns after the kick stood 0.9 MHz
# under the settled one at tt. Each run therefore starts the gate under its operating point,
# by the offset that left the run before within its window, so that the window sees the
# settled tail.
TAIL_GATE = "xvco.tailg"
TAIL_LIMIT = 0.02

# pump, window and bias decks
PUMP_POINTS = 16
WINDOW_SPAN = 0.06
WINDOW_RATE = 100e3
WINDOW_HOLD = 0.15e-6
WINDOW_STEP = 5e-9
BIAS_EN = 50e-9
BIAS_STOP = 3e-6
BIAS_TOLERANCE = 0.01

# phase detector deck: vctrl held at vpre, and the divider's last stage clocked a little fast
# so that the feedback edge moves from about 250 ps behind the reference to 250 ps ahead of it
# at typical; the slower or faster buffers of the other corners shift that by about 150 ps
PFD_RELEASE = 4e-9
PFD_FIRST_REF = 7e-9
PFD_CLOCK = 2.045e-9
PFD_SLIP = 100e-12
PFD_CYCLES = 6
PFD_STOP = PFD_FIRST_REF + (PFD_CYCLES + 0.2) / FREF
PFD_STEP = 10e-12
PFD_BAND = 16

# the filter's admittance sweep
FILTER_START = 1e5
FILTER_STOP = 1e10

# the filter re-reads a pump current above BUSY_CURRENT every BUSY_PACE, because the current
# follows vctrl over a long pulse; otherwise every IDLE_PACE for the window comparators
BUSY_CURRENT = 20e-6
BUSY_PACE_PS = 100.0
IDLE_PACE_PS = 20000.0

# share of the bias at which the oscillator runs, a model choice: its tail follows the bias
START_SHARE = 0.9

UNUSED_BIAS = {
    "ibias_div": "w=20u l=1u ng=4 m=1",
    "ibias_c2c": "w=1u l=0.13u ng=1 m=1",
    "ibias_out": "w=20u l=1u ng=4 m=1",
    "ibias_win": "w=2u l=2u ng=1 m=1",
    "ibias_rep": "w=10u l=1u ng=2 m=1",
    "ibias_dump": "w=10u l=1u ng=2 m=1",
    "icp": "w=36u l=0.8u ng=9 m=1",
    "itail": "w=2u l=0.5u ng=1 m=1",
}


# the PFD inputs' other branches: the monitor's input stage, idle, and the logic's clocks
PFD_LOADS = """xmib ref_pfd fb_pfd mcal men mref msig vdd vss moninbuf
rmcal mcal vss 1k
rmen men vss 1k
cclkr ref_pfd vss 6f
cclkf fb_pfd vss 6f"""


def unused_bias(*used):
    """A diode like its consumer on every bias output that a deck leaves unconnected."""
    return "\n".join(f"xd_{name} {name} {name} vss vss sg13_lv_nmos {size}"
                     for name, size in UNUSED_BIAS.items() if name not in used)


def supplies(vdd):
    return f"vvdd vdd 0 {vdd:.6g}\nvvss vss 0 0\nven en_src 0 {vdd:.6g}\nren en_src bias_en 1k"


def control_head():
    return ".control\nset wr_singlescale\nset wr_vecnames"


def temperature_order(ctx):
    """The three temperatures with the corner's own first, and each one's index in TEMPS."""
    if not any(abs(ctx.temp - temp) < 0.5 for temp in TEMPS):
        raise FitError(f"the corner's temperature {ctx.temp:g} C is not one of {TEMPS}")
    own = min(range(3), key=lambda j: abs(TEMPS[j] - ctx.temp))
    return [own] + [j for j in range(3) if j != own]


def check_temperatures(text, expected):
    """Every analysis of a session at the temperatures asked, as many times each."""
    found = {}
    for line in text.splitlines():
        if line.startswith("Doing analysis at TEMP = "):
            temp = round(float(line.split("=")[1].split()[0]), 3)
            found[temp] = found.get(temp, 0) + 1
    wanted = {round(float(temp), 3): count for temp, count in expected.items()}
    if found != wanted:
        raise sim.SimError(f"analyses ran at {found} C, not at {wanted} C")


def log_rows(text, tag, count):
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]
    if len(rows) != count:
        raise sim.SimError(f"expected {count} '{tag}' lines in the log, found {len(rows)}")
    return [[float(word) for word in row] for row in rows]


# window comparators and the bias's taps at the three temperatures

def window_points(vdd):
    """vctrl across each threshold, up and back, and the window of each slow ramp."""
    ramp = 2 * WINDOW_SPAN / WINDOW_RATE
    points, windows, now = [(0.0, 0.5 * vdd)], {}, 0.0

    def go(duration, value):
        nonlocal now
        now += duration
        points.append((now, value))

    go(WINDOW_HOLD, 0.5 * vdd)
    for name, centre in (("hi", 0.75 * vdd), ("lo", 0.25 * vdd)):
        go(50e-9, centre - WINDOW_SPAN if name == "hi" else centre + WINDOW_SPAN)
        go(WINDOW_HOLD, points[-1][1])
        windows[f"{name}_first"] = (now, now + ramp)
        go(ramp, centre + WINDOW_SPAN if name == "hi" else centre - WINDOW_SPAN)
        go(WINDOW_HOLD, points[-1][1])
        windows[f"{name}_second"] = (now, now + ramp)
        go(ramp, centre - WINDOW_SPAN if name == "hi" else centre + WINDOW_SPAN)
        go(WINDOW_HOLD, points[-1][1])
    return points, windows, now


def window_deck(ctx, order):
    vdd = ctx.vdd
    points, _, stop = window_points(vdd)
    pwl = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    lines = [f"* window comparators and bias taps, {ctx.corner}, vdd {vdd:g} V", ctx.preamble(), supplies(vdd),
             pll.instances(ROOT, ["xbias", "xvr", "xwin"]), unused_bias("ibias_win"),
             "* vctrl through 1k, with an AC source for the input capacitance",
             f"vc vc_src 0 dc {0.5 * vdd:.6g} ac 1 pwl({pwl})",
             "rc vc_src vctrl 1k",
             "* synchroniser inputs",
             "xla above vss cap_cmim w=1.83u l=1.83u m=1",
             "xlb below vss cap_cmim w=1.83u l=1.83u m=1",
             ".options method=trap",
             control_head()]
    for j in order:
        lines += ["reset", f"option temp = {TEMPS[j]:g}", "op",
                  "let tap_pre = v(vpre)", "let tap_hi = v(vwin_hi)", "let tap_lo = v(vwin_lo)",
                  f"echo \"taps {j} $&tap_pre $&tap_hi $&tap_lo\""]
        if j == order[0]:
            lines += ["ac lin 1 10meg 10meg", "let cin = -imag(i(vc)) / (2 * pi * 10e6)",
                      "echo \"window_cap $&cin\"", "destroy all"]
        lines += ["reset", f"option temp = {TEMPS[j]:g}", f"tran {WINDOW_STEP:.6g} {stop:.6e} 0 {WINDOW_STEP:.6g}",
                  f"wrdata window_t{j}.txt v(vctrl) v(above) v(below)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def window_figures(ctx, order):
    vdd = ctx.vdd
    log = sim.run(window_deck(ctx, order), ctx.folder, "window")
    check_temperatures(log, {TEMPS[j]: 3 if j == order[0] else 2 for j in order})
    _, windows, _ = window_points(vdd)
    taps = {int(row[0]): row[1:] for row in log_rows(log, "taps", len(order))}
    capacitance = log_rows(log, "window_cap", 1)[0][0]
    trips = np.zeros((3, 4))
    for j in order:
        wave = sim.read_wrdata(ctx.folder / f"window_t{j}.txt", ["v(vctrl)", "v(above)", "v(below)"])
        t, v = wave["time"], wave["v(vctrl)"]
        half = vdd / 2
        trips[j] = [model_fit.trip_voltage(t, v, wave["v(above)"], half, "rise", *windows["hi_first"]),
                    model_fit.trip_voltage(t, v, wave["v(above)"], half, "fall", *windows["hi_second"]),
                    model_fit.trip_voltage(t, v, wave["v(below)"], half, "rise", *windows["lo_first"]),
                    model_fit.trip_voltage(t, v, wave["v(below)"], half, "fall", *windows["lo_second"])]
    for j in range(3):
        if j not in order:
            taps[j], trips[j] = taps[order[0]], trips[order[0]]
    if np.any(trips[:, 0] <= trips[:, 1]) or np.any(trips[:, 2] >= trips[:, 3]):
        raise FitError("a window comparator has no hysteresis or the wrong one")
    return dict(taps=np.array([taps[j] for j in range(3)]), trips=trips, capacitance=capacitance)


# bias settling

def bias_deck(ctx):
    vdd = ctx.vdd
    return f"""* bias start-up, {ctx.corner} at {ctx.temp:g} C, vdd {vdd:g} V
{ctx.preamble()}vvdd vdd 0 {vdd:.6g}
vvss vss 0 0
ven en_src 0 pwl(0 0 {BIAS_EN:.6g} 0 {BIAS_EN + 1e-9:.6g} {vdd:.6g})
ren en_src bias_en 1k
{pll.instances(ROOT, ["xbias", "xvr"])}
{unused_bias("icp")}
vicp icp icp_load 0
xd_icp icp_load icp_load vss vss sg13_lv_nmos {UNUSED_BIAS["icp"]}
.options method=trap
{control_head()}
tran 2n {BIAS_STOP:.6g} 0 2n
wrdata bias.txt i(vicp) v(vpre)
.endc
.end
"""


def bias_figures(ctx):
    sim.run(bias_deck(ctx), ctx.folder, "bias")
    wave = sim.read_wrdata(ctx.folder / "bias.txt", ["i(vicp)", "v(vpre)"])
    settle = max(model_fit.settle_time(wave["time"], wave["i(vicp)"], BIAS_EN, BIAS_TOLERANCE),
                 model_fit.settle_time(wave["time"], wave["v(vpre)"], BIAS_EN, BIAS_TOLERANCE))
    return dict(settle=settle)


# pump currents and the pump's capacitance on vctrl

def pump_deck(ctx, order):
    vdd = ctx.vdd
    step = vdd / (PUMP_POINTS - 1)
    lines = [f"* pump currents over vctrl, {ctx.corner}, vdd {vdd:g} V", ctx.preamble(), supplies(vdd),
             pll.instances(ROOT, ["xbias", "xvr", "xcp", "xrep", "xdump"]),
             unused_bias("icp", "ibias_rep", "ibias_dump"),
             f"vhold vctrl 0 dc {0.5 * vdd:.6g} ac 1"]
    for name in ("up", "upb", "dn", "dnb"):
        lines.append(f"v{name} {name}_src 0 0\nr{name} {name}_src {name} 1k")
    lines += [control_head()]
    cases = (("up", vdd, 0, 0, vdd), ("dn", 0, vdd, vdd, 0), ("idle", 0, vdd, 0, vdd))
    for j in order:
        lines.append(f"option temp = {TEMPS[j]:g}")
        for name, up, upb, dn, dnb in cases:
            lines += [f"alter vup dc = {up:.6g}", f"alter vupb dc = {upb:.6g}", f"alter vdn dc = {dn:.6g}",
                      f"alter vdnb dc = {dnb:.6g}", f"dc vhold 0 {vdd + step / 2:.6g} {step:.6g}",
                      f"wrdata pump_t{j}_{name}.txt i(vhold)", "destroy all"]
        if j == order[0]:
            lines += ["op", "ac lin 1 10meg 10meg", "let cin = imag(i(vhold)) / (2 * pi * 10e6)",
                      "echo \"pump_cap $&cin\"", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pump_figures(ctx, order):
    log = sim.run(pump_deck(ctx, order), ctx.folder, "pump")
    check_temperatures(log, {TEMPS[j]: 5 if j == order[0] else 3 for j in order})
    tables = {}
    levels = None
    for j in order:
        for name in ("up", "dn", "idle"):
            data = sim.read_wrdata(ctx.folder / f"pump_t{j}_{name}.txt", ["i(vhold)"])
            if data["time"].size != PUMP_POINTS:
                raise FitError(f"pump sweep {name} at {TEMPS[j]:g} C has {data['time'].size} points")
            levels = data["time"]
            tables[j, name] = data["i(vhold)"]
    for j in range(3):
        for name in ("up", "dn", "idle"):
            tables.setdefault((j, name), tables[order[0], name])
    up = np.array([tables[j, "up"] for j in range(3)])
    dn = -np.array([tables[j, "dn"] for j in range(3)])
    idle = np.array([tables[j, "idle"] for j in range(3)])
    inside = (levels >= 0.25 * ctx.vdd) & (levels <= 0.75 * ctx.vdd)
    if np.any(up[:, inside] <= 0) or np.any(dn[:, inside] <= 0):
        raise FitError("a pump current has the wrong sign inside the window")
    capacitance = -log_rows(log, "pump_cap", 1)[0][0]
    if not capacitance > 0:
        raise FitError(f"pump capacitance on vctrl {capacitance} is not positive")
    return dict(levels=levels, up=up - idle, dn=dn + idle, idle=idle, capacitance=capacitance)


# filter

def filter_deck(ctx):
    vdd = ctx.vdd
    return f"""* loop filter admittance at vctrl, {ctx.corner} at {ctx.temp:g} C
{ctx.preamble()}vvdd vdd 0 {vdd:.6g}
vvss vss 0 0
vvpre vpre 0 {0.5 * vdd:.6g}
vpen pre_en 0 0
vpenb pre_enb 0 {vdd:.6g}
{pll.instances(ROOT, ["xlf"])}
vac vctrl 0 dc {0.5 * vdd:.6g} ac 1
{control_head()}
ac dec 20 {FILTER_START:.6g} {FILTER_STOP:.6g}
let yr = -real(i(vac))
let yi = -imag(i(vac))
wrdata filter_ac.txt yr yi
destroy all
alter vpen dc = {vdd:.6g}
alter vpenb dc = 0
ac lin 1 {FILTER_START:.6g} {FILTER_START:.6g}
let gate = -real(i(vac))
echo "gate $&gate"
.endc
.end
"""


def filter_figures(ctx):
    log = sim.run(filter_deck(ctx), ctx.folder, "filter")
    data = sim.read_wrdata(ctx.folder / "filter_ac.txt", ["yr", "yi"])
    r, c1, c_node = model_fit.filter_fit(data["time"], data["yr"] + 1j * data["yi"])
    admittance = log_rows(log, "gate", 1)[0][0]
    if not admittance > 0:
        raise FitError(f"the preset gate's conductance {admittance} is not positive")
    r_closed = 1.0 / admittance
    return dict(r=r, c1=c1, c_node=c_node, gate=r_closed)


# phase detector and edge buffers

def pfd_deck(ctx, vpre):
    vdd = ctx.vdd
    period = 1 / FREF
    clock = 0.5 * (period - PFD_SLIP)
    release = f"pwl(0 {vdd:.6g} {PFD_RELEASE:.6g} {vdd:.6g} {PFD_RELEASE + 50e-12:.6g} 0)"
    blocks = pll.instances(ROOT, ["xbias", "xvr", "xebr", "xebf", "xpfd", "xcp", "xrep", "xdump", "xlf", "xwin",
                                  "xcoil", "xbank"])
    blocks, count = re.subn(r"^(xcp up upb dn dnb) vctrl ", r"\1 pump_out ", blocks, flags=re.M)
    if count != 1:
        raise sim.SimError("the pump's instance in spice/pll.spice does not start with its switch and vctrl pins")
    return f"""* phase detector, pump and edge buffers, {ctx.corner} at {ctx.temp:g} C, vdd {vdd:g} V
{ctx.preamble()}{supplies(vdd)}
{blocks}
{unused_bias("icp", "ibias_rep", "ibias_dump", "ibias_win")}
{PFD_LOADS}
* vctrl on the filter, the window comparators and the bank, whose tank rests without its
* oscillator; the pump's current through vpump
vpump pump_out vctrl 0
xla above vss cap_cmim w=1.83u l=1.83u m=1
xlb below vss cap_cmim w=1.83u l=1.83u m=1
{pll.band_sources(vdd, PFD_BAND)}
* reference from a 50 ohm source, feedback from the divider's last stage
vref ref_src 0 pulse(0 {vdd:.6g} {PFD_FIRST_REF:.6g} 150p 150p {0.5 * period - 150e-12:.6g} {period:.6g})
rref ref_src ref_in 50
vclk clk_src 0 pulse(0 {vdd:.6g} {PFD_CLOCK:.6g} 40p 40p {0.5 * clock - 40e-12:.6g} {clock:.6g})
rclk clk_src clk16 100
xt4 clk16 fb fbb vdd vss tspc2
vrst rst_src 0 {release}
rrst rst_src pfd_rst 1k
* the preset holds vctrl at vpre until the PFD leaves reset
vpen pen_src 0 {release}
vpenb penb_src 0 pwl(0 0 {PFD_RELEASE:.6g} 0 {PFD_RELEASE + 50e-12:.6g} {vdd:.6g})
rpen pen_src pre_en 1k
rpenb penb_src pre_enb 1k
.options method=trap
{control_head()}
tran {PFD_STEP:.6g} {PFD_STOP:.6g} 0 {PFD_STEP:.6g}
wrdata pfd.txt v(ref_in) v(ref_pfd) v(fb) v(fb_pfd) v(up) v(dn) v(vctrl) i(vpump)
.endc
.end
"""


def pfd_figures(ctx, vpre, pump, own):
    """Delays of the edge buffers and the PFD, the pump's charge per cycle against the phase
    offset at the PFD inputs, and the pump's switched loads, with vctrl free on the filter."""
    sim.run(pfd_deck(ctx, vpre), ctx.folder, "pfd")
    names = ["v(ref_in)", "v(ref_pfd)", "v(fb)", "v(fb_pfd)", "v(up)", "v(dn)", "v(vctrl)", "i(vpump)"]
    wave = sim.read_wrdata(ctx.folder / "pfd.txt", names)
    t = wave["time"]
    half = ctx.vdd / 2
    window = 1e-9
    edges = {name: {edge: measure.crossings(t, wave[name], half, edge) for edge in ("rise", "fall")}
             for name in names[:6]}
    for name in ("v(ref_in)", "v(fb)"):
        for edge, times in edges[name].items():
            edges[name][edge] = times[times < PFD_STOP - window]
    after = PFD_RELEASE + 1e-9
    ref_rise = edges["v(ref_pfd)"]["rise"]
    fb_rise = edges["v(fb_pfd)"]["rise"]
    up_rise = edges["v(up)"]["rise"]
    dn_rise = edges["v(dn)"]["rise"]
    ref_rise, fb_rise = ref_rise[ref_rise > after], fb_rise[fb_rise > after]
    up_rise, dn_rise = up_rise[up_rise > after], dn_rise[dn_rise > after]
    if up_rise.size != dn_rise.size:
        raise FitError("the PFD gave unequal numbers of up and dn pulses")
    later = np.maximum(up_rise, dn_rise)
    later = later[later < PFD_STOP - window]

    # one cycle of charge about each reference edge
    cycles = ref_rise[ref_rise < PFD_STOP - 0.8 / FREF]
    _, offsets = measure.pair_edges(cycles, fb_rise, 0.5 / FREF)
    if offsets.size != cycles.size:
        raise FitError("a reference edge has no feedback edge beside it")
    starts, stops = cycles - 0.2 / FREF, cycles + 0.8 / FREF
    current = wave["i(vpump)"]
    charges = model_fit.cycle_charges(t, current, starts, stops)
    zero, gain = model_fit.charge_zero(offsets, charges)

    # the static tables at the corner's temperature, switched by the PFD's outputs
    vctrl = wave["v(vctrl)"]
    up_on = wave["v(up)"] > half
    dn_on = wave["v(dn)"] > half
    static = (up_on * np.interp(vctrl, pump["levels"], pump["up"][own])
              - dn_on * np.interp(vctrl, pump["levels"], pump["dn"][own])
              + np.interp(vctrl, pump["levels"], pump["idle"][own]))

    # The loads are fitted over the offsets that the loop's step covers. The deck's larger
    # offsets move vctrl by up to 200 mV a pulse and gave a dn load up to 20% larger.
    step = np.abs(offsets) <= PHASE_ERROR
    switched_up, switched_dn = model_fit.switched_loads(
        t, current, static, vctrl, [(edges["v(up)"]["rise"], edges["v(up)"]["fall"]),
                                    (edges["v(dn)"]["rise"], edges["v(dn)"]["fall"])], starts[step], stops[step])
    return dict(
        ref_rise=model_fit.edge_delay(edges["v(ref_in)"]["rise"], edges["v(ref_pfd)"]["rise"], window),
        ref_fall=model_fit.edge_delay(edges["v(ref_in)"]["fall"], edges["v(ref_pfd)"]["fall"], window),
        fb_rise=model_fit.edge_delay(edges["v(fb)"]["rise"], edges["v(fb_pfd)"]["rise"], window),
        fb_fall=model_fit.edge_delay(edges["v(fb)"]["fall"], edges["v(fb_pfd)"]["fall"], window),
        up=model_fit.edge_delay(ref_rise[ref_rise < PFD_STOP - window], up_rise, window),
        dn=model_fit.edge_delay(fb_rise[fb_rise < PFD_STOP - window], dn_rise, window),
        up_reset=model_fit.edge_delay(later, edges["v(up)"]["fall"], window),
        dn_reset=model_fit.edge_delay(later, edges["v(dn)"]["fall"], window),
        zero=zero, gain=gain, offsets=offsets, switched_up=switched_up, switched_dn=switched_dn)


# oscillator: the five bands at the three temperatures, and the sweep at the corner's

def level_volts(vdd, vpre):
    return [vpre if share is None else share * vdd for share in LEVELS]


def run_windows(start, band):
    """Windows of a run measured from start, each with its level's index: the middle level
    (vpre) alone for a code of the sweep, every level for a band. Returns the pairs and the
    end of the last window."""
    if not band:
        middle = LEVELS.index(None)
        return [(middle, (start, start + MEASURE))], start + MEASURE
    windows, end = [], start
    for level, settle in enumerate(LEVEL_SETTLE):
        windows.append((level, (end + settle, end + settle + MEASURE)))
        end += settle + MEASURE
    return windows, end


def oscillator_runs(order):
    """Temperature index, code (None for the run that sets the first kick), band index (None
    for a code of the sweep alone), start of the windows and stop of every run, in the deck's
    order: the 32 codes at the corner's temperature, then the five bands at each other one."""
    runs = []
    for j in order:
        runs.append((j, None, 0, FIRST_START, FIRST_START + MEASURE))
        for code in range(CODES) if j == order[0] else BANDS:
            band = BANDS.index(code) if code in BANDS else None
            if j == order[0] and band == RATIO_BAND:
                stop = RATIO_STOP
            else:
                stop = run_windows(START, band is not None)[1]
            runs.append((j, code, band, START, stop))
    return runs


def oscillator_circuit(ctx, vpre):
    vdd = ctx.vdd
    windows, _ = run_windows(0.0, True)
    volts = level_volts(vdd, vpre)
    points = ["0", f"{volts[0]:.6g}"]
    for (level, (begin, _)), settle in zip(windows[1:], LEVEL_SETTLE[1:]):
        step = begin - settle
        points += [f"{{start+{step:.6g}}}", f"{volts[level - 1]:.6g}",
                   f"{{start+{step + LEVEL_EDGE:.6g}}}", f"{volts[level]:.6g}"]
    lines = [ctx.preamble() + pll.levels(ROOT), supplies(vdd),
             pll.instances(ROOT, ["xbias", "xvr", "xvco", "xcoil", "xbank", "xdiv", "xout", "xebf"]),
             unused_bias("ibias_div", "ibias_c2c", "ibias_out", "itail"),
             f".param start={FIRST_START:.6g} kick={KICK:.6g}",
             "* control voltage: vpre for a code of the sweep, the levels for a band",
             f"vlevels levels 0 pwl({' '.join(points)})",
             f"vdc dc_part 0 {vpre:.6g}",
             "elevels force dc_part levels 0 0",
             "rforce force forced 10",
             "vmeas forced vctrl 0",
             "* band code through 1k"]
    for bit in range(5):
        lines.append(f"vb{bit} b{bit}_src 0 0\nrb{bit} b{bit}_src band{bit} 1k")
    lines += ["* next stages: the clock output's load and the feedback branches after the edge buffer",
              "cout clk_out vss 100f",
              "cfb fb_pfd vss 20f"]
    return lines


def oscillator_op(ctx, vpre, temp, name="oscillator_op"):
    """Node voltages at code 0 and vpre. From them every run's operating point converges in a
    few iterations, where it took gmin stepping and about 2,000 iterations from scratch."""
    lines = [f"* oscillator operating point, {ctx.corner} at {temp:g} C, vdd {ctx.vdd:g} V",
             *oscillator_circuit(ctx, vpre), control_head(), f"option temp = {temp:g}", "op", "print all",
             ".endc", ".end", ""]
    log = sim.run("\n".join(lines), ctx.folder, name)
    check_temperatures(log, {temp: 1})
    nodes = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0] and "(" not in words[0]:
            try:
                nodes[words[0]] = float(words[2])
            except ValueError:
                continue
    if not {"outp", "outn", "vctrl", "itail"} <= nodes.keys():
        raise sim.SimError("the oscillator's operating point printed no node voltages")
    return nodes


def oscillator_deck(ctx, vpre, runs, nodes):
    vdd = ctx.vdd
    if TAIL_GATE not in nodes:
        raise sim.SimError(f"the oscillator's operating point has no node {TAIL_GATE}")
    gate = nodes[TAIL_GATE]
    names = [name for name in nodes if name not in ("outp", "outn", TAIL_GATE)]
    lines = [f"* oscillator bands and code sweep, {ctx.corner}, vdd {vdd:g} V", *oscillator_circuit(ctx, vpre)]
    for first in range(0, len(names), 8):
        lines.append((".nodeset " if first == 0 else "+ ") +
                     " ".join(f"v({name})={nodes[name]:.6g}" for name in names[first:first + 8]))
    lines += [".param tail=0",
              f".ic v(outp)={{{vdd:.6g}+kick}} v(outn)={{{vdd:.6g}-kick}} v({TAIL_GATE})={{{gate:.6g}+tail}}",
              ".options method=trap",
              control_head(),
              f"let kick = {KICK:.6g}",
              "let tail = 0",
              "let low = 1"]
    floor, ceiling = (KICK * limit for limit in KICK_LIMITS)
    saved = "v(outp) v(outn) v(fb) v(vctrl) i(vmeas)"
    middle = LEVELS.index(None)

    # reset before every run, because ngspice starts a second tran from a stale state of the
    # coil's coupled inductors otherwise; reset reloads the header's temperature, so it is set
    # after
    for n, (j, code, band, start, stop) in enumerate(runs):
        windows = dict(run_windows(start, band is not None)[0])
        here = 0 if band is not None else middle
        after = 0 if n + 1 < len(runs) and runs[n + 1][2] is not None else middle
        lines += ["alterparam kick = $&kick", "alterparam tail = $&tail", f"alterparam start = {start:.6g}",
                  "reset", f"option temp = {TEMPS[j]:g}"]
        lines += [f"alter vb{bit} dc = {vdd * (((code or 0) >> bit) & 1):.6g}" for bit in range(5)]
        lines += [f"alter elevels gain = {0 if band is None else 1}",
                  f"alter vdc dc = {vpre if band is None else 0:.6g}",
                  f"echo \"kick {j} {-1 if code is None else code} $&kick $&tail\"",
                  f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}"]
        if code is not None:
            lines.append(f"wrdata osc_t{j}_c{code:02d}.txt {saved}")
        lines += ["let swing = v(outp) - v(outn)",
                  f"meas tran kicked pp swing from=0 to={KICK_SWING:.6g}",
                  f"meas tran reached pp swing from={windows[here][0]:.6g} to={windows[here][1]:.6g}",
                  "let kick = kick * (reached / kicked) * (reached / kicked)",
                  f"meas tran tail_gate avg v({TAIL_GATE}) from={windows[here][0]:.6g} to={windows[here][1]:.6g}",
                  f"echo \"gate {j} {-1 if code is None else code} $&tail_gate\"",
                  f"let tail = tail - (tail_gate - {gate:.6g})",
                  f"let tail = tail * (abs(tail) le {TAIL_LIMIT:.6g}) + {TAIL_LIMIT:.6g} * (tail gt {TAIL_LIMIT:.6g})"
                  f" - {TAIL_LIMIT:.6g} * (tail lt -{TAIL_LIMIT:.6g})"]
        if code is not None and band is not None:
            lines += [f"meas tran held pp swing from={windows[middle][0]:.6g} to={windows[middle][1]:.6g}",
                      "let low = reached / held"]
        if here != after:
            lines.append("let kick = kick * low" if after == 0 else "let kick = kick / low")
        lines += [f"let kick = kick * (kick ge {floor:.6g}) + {floor:.6g} * (kick lt {floor:.6g})",
                  f"let kick = kick * (kick le {ceiling:.6g}) + {ceiling:.6g} * (kick gt {ceiling:.6g})",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def oscillator_figures(ctx, vpre, order, log=None):
    """Band curves and the sweep. With order holding the corner's temperature alone, its
    curves stand for all three."""
    own = order[0]
    runs = oscillator_runs(order)
    kicks, gates = [], []

    # Each temperature runs in a session of its own from the nodesets of its own operating
    # point. At ss the -40 C operating point failed gmin and source stepping from the
    # nodesets of 125 C.
    for j in order:
        nodes = oscillator_op(ctx, vpre, TEMPS[j], f"oscillator_op_t{j}")
        here = [run for run in runs if run[0] == j]
        text = sim.run(oscillator_deck(ctx, vpre, here, nodes), ctx.folder, f"oscillator_t{j}")
        check_temperatures(text, {TEMPS[j]: len(here)})
        rows = log_rows(text, "kick", len(here))
        kicks += [row[2] for row in rows]
        if j == own:
            starts = {int(row[1]): (row[2], row[3]) for row in rows if row[1] >= 0}
        gates += [abs(row[2] - nodes[TAIL_GATE]) for row in log_rows(text, "gate", len(here)) if row[1] >= 0]
    if log is not None:
        log.write(f"oscillator kicks {min(kicks):.4g} to {max(kicks):.4g} V, tail gate within "
                  f"{1e3 * max(gates):.3g} mV of its operating point\n")
    names = ["v(outp)", "v(outn)", "v(fb)", "v(vctrl)", "i(vmeas)"]
    curves = np.zeros((3, len(BANDS), len(LEVELS)))
    volts = np.zeros(len(LEVELS))
    sweep = np.zeros(CODES)
    middle = LEVELS.index(None)
    capacitance = None
    for j, code, band, start, stop in runs:
        if code is None:
            continue
        wave = sim.read_wrdata(ctx.folder / f"osc_t{j}_c{code:02d}.txt", names)
        t, positive, negative = wave["time"], wave["v(outp)"], wave["v(outn)"]
        windows, end = run_windows(start, band is not None)
        model_fit.swing_held(t, positive, negative, KICK_SWING, [window for _, window in windows], HELD_SHARE)
        found = {level: model_fit.zero_crossing_frequency(t, positive, negative, *window)
                 for level, window in windows}
        if j == own:
            sweep[code] = found[middle]
        if band is None:
            continue
        for level, window in windows:
            curves[j, band, level] = found[level]
            if j == own and band == 0:
                volts[level] = float(np.mean(wave["v(vctrl)"][(t >= window[0]) & (t <= window[1])]))
        if j == own and band == RATIO_BAND:
            capacitance = model_fit.node_capacitance(t, wave["i(vmeas)"], wave["v(vctrl)"], positive, negative,
                                                     windows[middle - 1][1], windows[middle][1])
            tank = measure.differential(t, positive, negative, "rise")
            fb = measure.crossings(t, wave["v(fb)"], ctx.vdd / 2, "rise")
            ratio, delay = model_fit.divider_timing(tank, fb[fb > end])

    if np.any(np.diff(sweep) >= 0):
        raise FitError("the code sweep does not fall with every code")
    for j in range(3):
        if j not in order:
            curves[j] = curves[own]
    return dict(curves=curves, volts=volts, sweep=sweep, ratio=ratio, delay=delay, capacitance=capacitance,
                kicks=starts)


# the fit

def measure_blocks(ctx, log, one_temperature=False):
    order = temperature_order(ctx)
    own = order[0]
    blocks = {"order": order}
    measured = [own] if one_temperature else order
    steps = (("window", lambda: window_figures(ctx, measured)),
             ("bias", lambda: bias_figures(ctx)),
             ("pump", lambda: pump_figures(ctx, measured)),
             ("filter", lambda: filter_figures(ctx)),
             ("pfd", lambda: pfd_figures(ctx, blocks["window"]["taps"][own][0], blocks["pump"], own)))
    for name, step in steps:
        started = time.time()
        blocks[name] = step()
        log.write(f"{name}: {time.time() - started:.1f} s\n")
    vpre = blocks["window"]["taps"][own][0]
    started = time.time()
    blocks["oscillator"] = oscillator_figures(ctx, vpre, measured, log)
    log.write(f"oscillator: {time.time() - started:.1f} s\n")
    blocks["vpre"] = vpre
    return blocks


def parameters(ctx, blocks):
    """The loop model's parameters by name, from the block measurements."""
    values = {"reference_hz": FREF, "vdd": ctx.vdd}
    for j, temp in enumerate(TEMPS):
        values[f"temp_{j}"] = temp
    window, pump, osc = blocks["window"], blocks["pump"], blocks["oscillator"]

    values["bias_settle_ns"] = blocks["bias"]["settle"] * 1e9
    for j in range(3):
        values[f"bias_vpre_t{j}"] = window["taps"][j][0]

    pfd = blocks["pfd"]
    for name, key in (("ref_rise", "edgebuf_ref_rise_ps"), ("ref_fall", "edgebuf_ref_fall_ps"),
                      ("fb_rise", "edgebuf_fb_rise_ps"), ("fb_fall", "edgebuf_fb_fall_ps"),
                      ("up", "pfd_up_ps"), ("dn", "pfd_dn_ps"), ("up_reset", "pfd_up_reset_ps")):
        values[key] = pfd[name] * 1e12

    # The pump's currents switch later than the PFD's outputs cross half the supply, and
    # unequally, so dn's reset delay is set where the model's charge a cycle crosses zero at
    # the transistors' offset.
    own = blocks["order"][0]
    up_at = float(np.interp(blocks["vpre"], pump["levels"], pump["up"][own]))
    dn_at = float(np.interp(blocks["vpre"], pump["levels"], pump["dn"][own]))
    values["pfd_dn_reset_ps"] = 1e12 * model_fit.balanced_reset(pfd["up"], pfd["dn"], pfd["up_reset"], pfd["zero"],
                                                                up_at, dn_at)

    values["pump_points"] = PUMP_POINTS
    for i, level in enumerate(pump["levels"]):
        values[f"pump_level_{i}"] = level
        for j in range(3):
            values[f"pump_up_t{j}_{i}"] = pump["up"][j][i]
            values[f"pump_dn_t{j}_{i}"] = pump["dn"][j][i]
            values[f"pump_idle_t{j}_{i}"] = pump["idle"][j][i]

    values["pump_switched_up_f"] = pfd["switched_up"]
    values["pump_switched_dn_f"] = pfd["switched_dn"]

    filt = blocks["filter"]
    values["filter_r_ohm"] = filt["r"]
    values["filter_c1_f"] = filt["c1"]
    values["filter_c2_f"] = osc["capacitance"] + pump["capacitance"] + window["capacitance"] + filt["c_node"]
    values["filter_gate_ohm"] = filt["gate"]
    values["filter_busy_current_a"] = BUSY_CURRENT
    values["filter_busy_pace_ps"] = BUSY_PACE_PS
    values["filter_idle_pace_ps"] = IDLE_PACE_PS

    values["vco_levels"] = len(LEVELS)
    values["vco_bands"] = len(BANDS)
    for i, volts in enumerate(osc["volts"]):
        values[f"vco_level_{i}"] = volts
    for k, code in enumerate(BANDS):
        values[f"vco_band_{k}"] = code
        for j in range(3):
            for i in range(len(LEVELS)):
                values[f"vco_curve_t{j}_b{k}_l{i}"] = osc["curves"][j, k, i]
    for code in range(CODES):
        values[f"vco_sweep_{code}"] = osc["sweep"][code]
    values["vco_sweep_level"] = blocks["vpre"]
    values["vco_sweep_temp"] = blocks["order"][0]
    values["vco_start_share"] = START_SHARE
    values["divider_ratio"] = osc["ratio"]
    values["divider_delay_ps"] = osc["delay"] * 1e12

    for j in range(3):
        hi_rise, hi_fall, lo_fall, lo_rise = window["trips"][j]
        values[f"wincmp_hi_rise_t{j}"] = hi_rise
        values[f"wincmp_hi_fall_t{j}"] = hi_fall
        values[f"wincmp_lo_fall_t{j}"] = lo_fall
        values[f"wincmp_lo_rise_t{j}"] = lo_rise
    return values


def oscillator_law(values):
    """The oscillator as the model evaluates it, from its parameters."""
    bands = int(values["vco_bands"])
    levels = int(values["vco_levels"])
    curves = np.array([[[values[f"vco_curve_t{j}_b{k}_l{i}"] for i in range(levels)] for k in range(bands)]
                       for j in range(3)])
    return model_fit.Oscillator([values[f"temp_{j}"] for j in range(3)],
                                [values[f"vco_level_{i}"] for i in range(levels)],
                                [values[f"vco_band_{k}"] for k in range(bands)], curves,
                                [values[f"vco_sweep_{c}"] for c in range(CODES)],
                                values["vco_sweep_level"], int(values["vco_sweep_temp"]))


# the models around the logic

CASE_TIMEOUT = 2e-3
RAMP_LEG = 2e-3
RAMP_TICK = 1e-6
TRIAL = 1024
HOLDOFF = 300


def model_runs(ctx, values, params, monitor, simulator, trips=True):
    """Cold start at the corner's temperature, with the forced trips after it or up to the
    landing alone. Returns the build, the figures and the chosen code."""
    command = modelsim.build(ROOT, "system", ctx.folder, simulator)
    files = {"loop_params": params, "monitor_params": monitor}
    case = "coldstart" if trips else "search"
    text = modelsim.run(command, dict(files, case=case, temp_c=f"{ctx.temp:g}",
                                      timeout_ps=f"{CASE_TIMEOUT * 1e12:.6g}"), ctx.folder, f"model_{case}")
    figures = {}
    period = 1 / FREF

    # search: vctrl held at vpre through every trial, and the code it chooses
    release = [float(row[0]) * 1e-12 for row in modelsim.records(text, "pfd_rst") if row[1] == "0"]
    release = [t for t in release if t > 0]
    if not release:
        raise modelsim.ModelError("the model never released the PFD")
    release = release[0]
    changes = [(float(row[0]) * 1e-12, int(row[1])) for row in modelsim.records(text, "band")]
    chosen = [code for t, code in changes if t < release][-1]
    samples = [[float(row[0]) * 1e-12, float(row[1]), float(row[2])] for row in modelsim.records(text, "s")]
    if not samples:
        raise modelsim.ModelError("no samples of vctrl in the search")
    # a trial ends at each band change of the search; the code set at reset is none
    during = [t for t, _ in changes if samples[0][0] + TRIAL * period < t < release]
    deviation = modelsim.search_deviation(samples, during + [release], TRIAL * period)
    sweep = np.array([values[f"vco_sweep_{code}"] for code in range(CODES)])
    figures["search_vctrl_dev_mv"] = deviation * 1e3
    figures["search_code"] = chosen
    figures["search_code_error"] = chosen - model_fit.nearest_code(sweep, TARGET)

    # landing one hold-off after the release, against the thresholds at the corner's temperature
    landing = modelsim.record(text, "landing")
    vctrl = float(landing[2])
    temps = [values[f"temp_{j}"] for j in range(3)]
    upper = model_fit.blend(ctx.temp, temps, [values[f"wincmp_hi_rise_t{j}"] for j in range(3)])
    lower = model_fit.blend(ctx.temp, temps, [values[f"wincmp_lo_fall_t{j}"] for j in range(3)])
    figures["release_vctrl_v"] = vctrl
    figures["release_window_margin_mv"] = 1e3 * min(vctrl - lower, upper - vctrl)

    if not trips:
        return command, figures, chosen
    run = modelsim.record(text, "run")
    figures["coldstart_run_us"] = float(run[0]) * 1e-6
    for side in ("above", "below"):
        rows = [row for row in modelsim.records(text, "trip") if row[:2] == [side, "steps"]]
        if len(rows) != 1:
            raise modelsim.ModelError(f"the forced trip at {side} did not finish")
        figures[f"trip_{side}_steps"] = int(rows[0][2])
    return command, figures, chosen


def ramp_run(ctx, command, params, monitor):
    text = modelsim.run(command, {"loop_params": params, "monitor_params": monitor, "case": "ramp",
                                  "low_c": f"{TEMPS[0]:g}", "high_c": f"{TEMPS[2]:g}",
                                  "leg_ps": f"{RAMP_LEG * 1e12:.6g}", "tick_ps": f"{RAMP_TICK * 1e12:.6g}",
                                  "timeout_ps": f"{(2 * RAMP_LEG + CASE_TIMEOUT) * 1e12:.6g}"},
                        ctx.folder, "model_ramp")
    start = modelsim.record(text, "run")
    figures = {"ramp_locked_at_start": int(start[3])}
    for name in ("ramp_lol_flags", "ramp_band_steps", "ramp_max_phase_error_ps"):
        figures[name] = float(modelsim.record(text, name)[0])
    return figures


# the transistor loop

RELEASE = 20e-9
STOP = 0.54e-6
PHASE_ERROR = 200e-12
HOLD_LIMIT = 50e-12
PRERUN_DELAY = 1e-9
RELEASE_MEAN = 2e-9
SEARCH_CYCLES = 10
SEARCH_OFFSET = 0.03
# Steps of 20 ps, as in the pump bench, read the held vctrl within about 5 uV of 10 ps steps
# in half the time.
SEARCH_STEP = 20e-12
SAVED = ("ref_pfd", "fb_pfd", "clk_out", "vctrl", "xpll.outp", "xpll.outn")
LOOP_TAIL_GATE = "xpll." + TAIL_GATE


def loop_circuit(ctx, ref_delay, release, band, start=None):
    """The whole loop; start holds the tank's kick and the tail gate's voltage at the start of
    a transient, and an operating point takes none."""
    vdd = ctx.vdd
    half = 0.5 / FREF
    if release is None:
        control = f"vrst rst_src 0 {vdd:.6g}\nvpen pen_src 0 {vdd:.6g}\nvpenb penb_src 0 0"
    else:
        fall = f"pwl(0 {vdd:.6g} {release:.6g} {vdd:.6g} {release + 50e-12:.6g} 0)"
        rise = f"pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {vdd:.6g})"
        control = f"vrst rst_src 0 {fall}\nvpen pen_src 0 {fall}\nvpenb penb_src 0 {rise}"
    return f"""{ctx.preamble()}{pll.levels(ROOT)}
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
{pll.INSTANCE}
{pll.LOADS}
{"" if start is None else loop_kick(vdd, *start)}
"""


def loop_kick(vdd, kick, gate):
    """The tank kicked and the tail gate set as the oscillator session found them for the
    band at vpre, so that the loop starts from the swing and tail it settles to."""
    return (f".ic v({pll.KICKED[0]})={vdd + kick:.6g} v({pll.KICKED[1]})={vdd - kick:.6g} "
            f"v({LOOP_TAIL_GATE})={gate:.6g}")


def loop_guesses(ctx, band):
    """Node voltages of the loop at the start, PFD in reset, as .nodeset lines for the prerun
    and the loop run, which start from the same operating point. From scratch it needs gmin
    or source stepping, about 3,600 iterations each time. KLU is left out here, because with
    it this operating point failed at ss, -40 C and 1.14 V."""
    deck = f"""* loop operating point, {ctx.corner} at {ctx.temp:g} C, vdd {ctx.vdd:g} V, band {band}
{loop_circuit(ctx, PRERUN_DELAY, None, band)}.control
op
print all > loop_op.txt
.endc
.end
"""
    sim.run(deck, ctx.folder, "loop_op")
    path = ctx.folder / "loop_op.txt"
    gate = [line.split("=")[1] for line in path.read_text().splitlines()
            if line.split("=")[0].strip() == LOOP_TAIL_GATE]
    if len(gate) != 1:
        raise sim.SimError(f"{path}: no single voltage of {LOOP_TAIL_GATE}")
    return sim.nodesets(path, leave=pll.KICKED + (LOOP_TAIL_GATE,)), float(gate[0])


def loop_deck(ctx, ref_delay, release, stop, band, name, guesses, start):
    saved = " ".join(f"v({node})" for node in SAVED)
    analysis = f"tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}"
    if release is None:
        # The free run pauses after the release, waits for fb to be low and ends once it has
        # risen, because the prerun reads nothing after that edge.
        analysis = "\n".join([f"stop when time > {RELEASE + 2e-9:.6g}", analysis,
                               "delete all", f"stop when v(fb_pfd) < {0.3 * ctx.vdd:.6g}", "resume",
                               "delete all", f"stop when v(fb_pfd) > {0.7 * ctx.vdd:.6g}", "resume"])
    return f"""* loop {name}, {ctx.corner} at {ctx.temp:g} C, vdd {ctx.vdd:g} V, band {band}
{loop_circuit(ctx, ref_delay, release, band, start)}{guesses}
{pll.OPTIONS}
.save {saved} i(vvdd)
{control_head()}
{analysis}
wrdata {name}.txt {saved} i(vvdd)
.endc
.end
"""


def search_deck(ctx, stop):
    """The search state: PFD held in reset and vctrl preset while ref and fb run apart."""
    vdd = ctx.vdd
    fast = FREF * (1 + SEARCH_OFFSET)
    return f"""* search state, fb {SEARCH_OFFSET * 100:g}% fast, {ctx.corner} at {ctx.temp:g} C
{ctx.preamble()}vvdd vdd 0 {vdd:.6g}
vvss vss 0 0
ren bias_en vdd 1k
{pll.instances(ROOT, ["xbias", "xvr", "xcp", "xrep", "xdump", "xlf", "xebr", "xebf", "xpfd"])}
{unused_bias("icp", "ibias_rep", "ibias_dump")}
{PFD_LOADS}
vref ref_src 0 pulse(0 {vdd:.6g} 1n 150p 150p {0.5 / FREF - 150e-12:.6g} {1 / FREF:.6g})
rref ref_src ref_in 50
vfb fb_src 0 pulse(0 {vdd:.6g} 3n 40p 40p {0.5 / fast - 40e-12:.6g} {1 / fast:.6g})
rfb fb_src fb 300
vrst pfd_rst 0 {vdd:.6g}
vpen pre_en 0 {vdd:.6g}
vpenb pre_enb 0 0
.options method=trap
{control_head()}
tran 10p {stop:.6g} 0 {SEARCH_STEP:.6g}
wrdata search.txt v(vctrl) v(vpre)
.endc
.end
"""


def rising(wave, node, vdd):
    return measure.crossings(wave["time"], wave[f"v({node})"], vdd / 2, "rise")


def transistor_loop(ctx, band, log, kick):
    """Search hold, then the loop released from the preset with the reference PHASE_ERROR
    ahead of the feedback edge, the tank started by kick (its .ic and the tail gate's offset).
    Returns the figures and the run's waveform."""
    figures = {}
    started = time.time()
    sim.run(search_deck(ctx, (SEARCH_CYCLES + 2) / FREF), ctx.folder, "search")
    wave = sim.read_wrdata(ctx.folder / "search.txt", ["v(vctrl)", "v(vpre)"])
    window = wave["time"] > 2 / FREF
    figures["search_vctrl_dev_mv"] = 1e3 * float(np.max(np.abs(wave["v(vctrl)"][window] - wave["v(vpre)"][window])))
    log.write(f"search deck: {time.time() - started:.1f} s\n")

    # free-running up to just past the release, PFD held in reset: where does fb land?
    started = time.time()
    guesses, gate = loop_guesses(ctx, band)
    start = (kick[0], gate + kick[1])
    names = [f"v({node})" for node in SAVED] + ["i(vvdd)"]
    sim.run(loop_deck(ctx, PRERUN_DELAY, None, RELEASE + 14e-9, band, "prerun", guesses, start), ctx.folder,
            "prerun")
    wave = sim.read_wrdata(ctx.folder / "prerun.txt", names)
    fb = rising(wave, "fb_pfd", ctx.vdd)
    after = fb[fb > RELEASE + 2e-9]
    if after.size == 0:
        raise measure.MeasureError("no feedback edge after the release in the free-running run")
    # the source's edge reaches the PFD later by its rise and the edge buffer
    ref = rising(wave, "ref_pfd", ctx.vdd)
    path = float(np.mean(ref - (PRERUN_DELAY + np.arange(ref.size) / FREF)))
    target = after[0] - PHASE_ERROR - path
    ref_delay = target - np.floor(target * FREF) / FREF
    log.write(f"prerun: {time.time() - started:.1f} s\n")

    started = time.time()
    sim.run(loop_deck(ctx, ref_delay, RELEASE, STOP, band, "loop", guesses, start), ctx.folder, "loop")
    wave = sim.read_wrdata(ctx.folder / "loop.txt", names)
    log.write(f"loop: {time.time() - started:.1f} s\n")
    t = wave["time"]
    ref = rising(wave, "ref_pfd", ctx.vdd)
    fb = rising(wave, "fb_pfd", ctx.vdd)
    tank = measure.differential(t, wave["v(xpll.outp)"], wave["v(xpll.outn)"], "rise")
    ref = ref[ref > RELEASE]
    held = measure.held_cycles(ref, fb, tank, RATIO, HOLD_LIMIT)
    paired, error = measure.pair_edges(ref, fb, 0.5 / FREF)
    if paired.size != ref.size or paired[0] != ref[0]:
        raise measure.MeasureError("a reference edge after the release has no feedback edge beside it")
    if held > 0:
        lock_start = ref[ref.size - 1 - held]
        locked = t >= lock_start
        figures["lock_time_ns"] = (lock_start - RELEASE) * 1e9
    else:
        locked = t >= t[-1] - 20 / FREF
    figures["held_cycles"] = held
    figures["initial_error_ps"] = error[0] * 1e12
    figures["final_error_ps"] = error[-1] * 1e12
    figures["power_mw"] = 1e3 * measure.average_power(t[locked], -wave["i(vvdd)"][locked], ctx.vdd)
    figures["vctrl_locked_v"] = float(np.mean(wave["v(vctrl)"][locked]))
    # vctrl held by the preset just before the release: the gate's charge injection at the
    # release is left out, because C1 holds nearly all the charge. It is averaged over whole
    # tank periods, because the tank's ripple on vctrl is tens of mV (a single sample at ff
    # read 33 mV under the mean).
    figures["vctrl_release_v"] = model_fit.period_mean(t, wave["v(vctrl)"], tank, RELEASE - RELEASE_MEAN, RELEASE)
    figures["band_code"] = band
    return figures, paired, error


def loop_margin(ctx, values, band, vctrl):
    """Crossover and phase margin, with the PFD's sampling lag, from the measured oscillator
    gain, pump current and control node at the locked control voltage."""
    oscillator = oscillator_law(values)
    kvco = oscillator.gain(band, vctrl, ctx.temp)
    own = temperature_order(ctx)[0]
    points = int(values["pump_points"])
    levels = [values[f"pump_level_{i}"] for i in range(points)]
    up = np.interp(vctrl, levels, [values[f"pump_up_t{own}_{i}"] for i in range(points)])
    dn = np.interp(vctrl, levels, [values[f"pump_dn_t{own}_{i}"] for i in range(points)])
    icp = 0.5 * (up + dn)
    fc, margin = loopfilter.crossover(icp, kvco, RATIO, values["filter_r_ohm"], values["filter_c1_f"],
                                      values["filter_c2_f"], FREF)
    return {"kvco_mhz_per_v": kvco / 1e6, "icp_ua": icp * 1e6, "node_cap_ff": values["filter_c2_f"] * 1e15,
            "fc_mhz": fc / 1e6, "margin_deg": margin}


def model_step(ctx, values, params, monitor, band, vctrl, error, cycles):
    """The model from the transistor loop's release state; its phase error at each reference edge."""
    command = modelsim.build(ROOT, "step", ctx.folder, "icarus", logic=False)
    release = 1e-6 + 2e-9 * values["bias_settle_ns"]
    stop = release + (cycles + 3) / FREF
    text = modelsim.run(command, {"loop_params": params, "monitor_params": monitor, "band": band,
                                  "release_ps": f"{release * 1e12:.6g}", "error_ps": f"{error * 1e12:.6g}",
                                  "stop_ps": f"{stop * 1e12:.6g}", "temp_c": f"{ctx.temp:g}",
                                  "vctrl_start": f"{vctrl:.6g}"}, ctx.folder, "model_step")
    reference, feedback = modelsim.edges(text)
    paired, model_error = measure.pair_edges(reference, feedback, 0.5 / FREF)
    if paired.size != reference.size:
        raise modelsim.ModelError("a reference edge of the model has no feedback edge beside it")
    return model_error


def write_edges(path, ctx, band, paired, error):
    header = (f"# generated by benches/model.py --loop (make loop-edges): rising edge times in s at the\n"
              f"# PFD inputs of the transistor loop deck, {ctx.corner} at {ctx.temp:g} C, vdd {ctx.vdd:g} V,\n"
              f"# band {band}, released at {RELEASE:g} s with the reference {PHASE_ERROR * 1e12:g} ps ahead\n")
    rows = "\n".join(f"{r:.6e},{r + e:.6e}" for r, e in zip(paired, error))
    Path(path).write_text(header + "ref_s,fb_s\n" + rows + "\n")


# figures of the fit itself

def fit_figures(ctx, values, blocks):
    oscillator = oscillator_law(values)
    own = temperature_order(ctx)[0]
    vpre = values["vco_sweep_level"]
    sweep = np.array([values[f"vco_sweep_{code}"] for code in range(CODES)])
    code = model_fit.nearest_code(sweep, TARGET)
    curves = blocks["oscillator"]["curves"][own]
    return {"fit_code": code,
            "fit_kvco_mhz_per_v": oscillator.gain(code, vpre, ctx.temp) / 1e6,
            "fit_icp_ua": 1e6 * float(np.interp(vpre, blocks["pump"]["levels"], blocks["pump"]["up"][own])),
            "fit_r_kohm": values["filter_r_ohm"] / 1e3,
            "fit_c1_pf": values["filter_c1_f"] * 1e12,
            "fit_c2_ff": values["filter_c2_f"] * 1e15,
            "fit_shape_error_mhz": model_fit.shape_error(values_levels(values), BANDS, curves) / 1e6,
            "divider_ratio": values["divider_ratio"]}


def idle_monitor(path):
    """A monitor table for runs that never enable the monitor: every cell and comparator alike."""
    values = {}
    for name in montables.CELLS:
        values.update({f"{name}_ref": 20e-12, f"{name}_sig": 20e-12, f"{name}_ref_load": 3e-12,
                       f"{name}_sig_load": 3e-12, f"{name}_ref_after": 0.0, f"{name}_sig_after": 0.0})
        values.update({f"{name}_trim{bit}": 0.2e-12 * 2**bit for bit in range(4)})
    for name in montables.CMPS:
        values.update({f"{name}_code{code}": (code - 4) * 1e-12 for code in range(montables.CODES)})
        values[f"{name}_delay"] = 0.5e-9
    values.update(inbuf_ref=50e-12, inbuf_sig=50e-12, inbuf_cal_ref=60e-12, inbuf_cal_sig=60e-12)
    model_fit.write_params(path, values, "monitor idle in this run: every cell and comparator alike, not measured")


def values_levels(values):
    return [values[f"vco_level_{i}"] for i in range(int(values["vco_levels"]))]


def main():
    parser = sim.corner_arguments(argparse.ArgumentParser())
    parser.add_argument("--loop", action="store_true", help="go on to the transistor loop and the comparison")
    parser.add_argument("--simulator", choices=("verilator", "icarus"),
                        help="simulator of the runs around the logic: by default Verilator for the model "
                             "bench, whose ramp is 400,000 reference cycles, and Icarus for the loop bench")
    parser.add_argument("--fit-only", action="store_true", help="measure and fit, and run no model")
    parser.add_argument("--params", help="copy the loop model's parameter file here")
    parser.add_argument("--monitor-params", help="copy the monitor model's parameter file here")
    parser.add_argument("--edges", help="write the transistor loop's edge times to this file")
    parser.add_argument("--title", default="benches/model.py", help="generator named in the parameter files")
    parser.add_argument("--idle-monitor", action="store_true",
                        help="leave the monitor's tables unmeasured, for runs whose figures do not use it")
    args = parser.parse_args()
    started = time.time()
    ctx = sim.context_from(args)
    figures = {}
    with open(ctx.folder / "model_bench.txt", "w", buffering=1) as log:
        # The loop bench runs no temperature ramp and never enables the monitor, so it measures
        # the window, pump and oscillator at the corner's temperature alone and leaves the
        # monitor idle.
        blocks = measure_blocks(ctx, log, one_temperature=args.loop)
        values = parameters(ctx, blocks)
        title = (f"generated by {args.title} from block measurements at {ctx.process}, "
                 f"{ctx.temp:g} C, {ctx.vdd:g} V")
        if args.loop:
            title += f", the window, pump and oscillator at {ctx.temp:g} C alone"
        params = ctx.folder / "loop_params.txt"
        model_fit.write_params(params, values, title)
        if args.params:
            model_fit.write_params(args.params, values, title)
        monitor = ctx.folder / "monitor_params.txt"
        step_started = time.time()
        if args.loop or args.idle_monitor:
            idle_monitor(monitor)
        else:
            montables.write_params(ctx, monitor)
            log.write(f"monitor tables: {time.time() - step_started:.1f} s\n")
        if args.monitor_params:
            text = monitor.read_text().split("\n", 1)
            Path(args.monitor_params).write_text(f"# generated by {args.title}, {text[0].lstrip('# ')}\n{text[1]}")
        figures.update(fit_figures(ctx, values, blocks))

        if not args.fit_only:
            step_started = time.time()
            simulator = args.simulator or ("icarus" if args.loop else "verilator")
            command, found, chosen = model_runs(ctx, values, params, monitor, simulator, trips=not args.loop)
            if args.loop:
                found = {key: found[key] for key in ("search_code", "search_code_error")}
            figures.update(found)
            log.write(f"model cold start: {time.time() - step_started:.1f} s\n")
            if not args.loop:
                step_started = time.time()
                figures.update(ramp_run(ctx, command, params, monitor))
                log.write(f"model ramp: {time.time() - step_started:.1f} s\n")
            else:
                loop, paired, error = transistor_loop(ctx, chosen, log, blocks["oscillator"]["kicks"][chosen])
                figures.update(loop)
                figures.update(loop_margin(ctx, values, chosen, loop["vctrl_locked_v"]))
                model_error = model_step(ctx, values, params, monitor, chosen, loop["vctrl_release_v"],
                                         error[0], error.size)
                figures["step_error_pct"], settled = modelsim.step_error(error, model_error)
                figures["step_settled_cycles"] = settled
                with open(ctx.folder / "step_compare.txt", "w") as table:
                    table.write("cycle transistor_ps model_ps\n")
                    for n, (tr, mo) in enumerate(zip(error, model_error)):
                        table.write(f"{n} {tr * 1e12:.3f} {mo * 1e12:.3f}\n")
                if args.edges:
                    write_edges(args.edges, ctx, chosen, paired, error)
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        if not np.isfinite(value):
            raise FitError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def run():
    try:
        main()
    except (sim.SimError, measure.MeasureError, FitError, modelsim.ModelError, montables.TableError,
            loopfilter.LoopError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run()

#!/usr/bin/env python3
"""vco bench: the bands stepped through in four runs from a small kick, with the whole feedback divider on the tank."""

import argparse
import csv
import re
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from diavern import pll, sim, tuning  # noqa: E402
from diavern.measure import MeasureError, crossings  # noqa: E402

CODES = 32
TARGET = 3.2e9
RATIO = 32
STEP = 6.25e-12
EDGE = 50e-12

# start-up kick, tens of uA so that only a live oscillator reaches full swing
KICK = 50e-6
KICK_WIDTH = 100e-12
KICK_SPAN = (0.0, 0.6e-9)

# band runs: each group of eight codes sharing band4 and band3 starts from its own operating
# point at its lowest code and steps up through the rest. A step of band3 or band4 in a running
# tank takes tens of ns to settle, because the plates of its units charge through the bank's
# 12 kOhm bias resistors, so those steps are made by starting the next run instead.
GROUP_BITS = 3
START = 6.5e-9
COUNT_FROM = START

# wait after a band step, by the highest bit that it switches in, for the frequency to come
# within about 0.6 MHz of its settled value. The runs step up although steps down settle
# sooner, because each step down left the band about 0.35 MHz higher than a fresh start would
# (2.7 MHz after seven steps at ff, -40 C) and each step up under 0.1 MHz.
BAND_SETTLE = {0: 3.0e-9, 1: 5.0e-9, 2: 9.0e-9}

# wait after a control step, then a window of at least two periods of the slowest corner, which
# holds one whole cycle or two. Three periods took a tenth more of each band run and read every
# band within 0.5 MHz of this.
SETTLE = 0.6e-9
WINDOW_PERIODS = 2.1
WINDOW_CYCLES = 1

# every band holds at least this many slow periods, so that a feedback edge of one direction
# or the other falls inside it and closes a whole period over it
HOLD_PERIODS = 16.5

# code 0's highest control level is read for longer, for the divided clock's frequency
TOGGLE = 2e-9

# gain run: +-25 mV pairs about 3.2 GHz and at FRACTIONS of vdd, then a ramp through the centre
GAIN_FIRST = 8.5e-9
SEGMENT = 2.5e-9
PAIR = 0.025
FRACTIONS = (0.3, 0.5, 0.7)
RAMP = 0.05
RAMP_HOLD = 2e-9
RAMP_TIME = 4e-9
GAIN_SETTLE = 1e-9

# admittance sweeps for the start-up margin; the tail rises with the code more slowly than the
# tank loss, so the margin falls towards code 31
AC_CODES = (0, 15, 31)
AC_POINTS = 41
AC_LOW = 2.4e9
AC_HIGH = 4.0e9

DIVIDER = "xdiv outp outn vcm fb ibias_div ibias_c2c vdd vss divider"
DIVIDER_LEVEL = ROOT / "spice" / "divider.spice"

# the gain run keeps the divider up to its second tspc2 stage, the first one's load, because
# the later stages and the edge buffer cannot reach the tank
FRONT_STAGES = 2
BAND_SAVED = ("outp", "outn", "xdiv.divp", "xdiv.divn", "fb_pfd")
GAIN_SAVED = ("outp", "outn", "vctrl", "clk_out")


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def slow_period(code):
    """A period a little longer than the band's at the slowest corner."""
    return 1 / (3.40e9 - 20.5e6 * code)


def groups(codes):
    """The codes of each band run in the order they are stepped, highest group first."""
    runs = {}
    for code in codes:
        runs.setdefault(code >> GROUP_BITS, []).append(code)
    return [sorted(runs[key]) for key in sorted(runs, reverse=True)]


def schedule(codes):
    """Switch time, low, middle and high control windows and end of each band of one run."""
    bands, start = [], 0.0
    for k, code in enumerate(codes):
        if k == 0:
            low, least = START, COUNT_FROM
        else:
            highest = (codes[k - 1] ^ code).bit_length() - 1
            if code < codes[k - 1] or highest not in BAND_SETTLE:
                raise sim.SimError(f"no settling time for a step from code {codes[k - 1]} to {code}")
            low, least = start + BAND_SETTLE[highest], start
        length = WINDOW_PERIODS * slow_period(code)
        windows = [(low, low + length)]
        for _ in range(2):
            begin = windows[-1][1] + SETTLE
            windows.append((begin, begin + length))
        if code == 0:
            windows[2] = (windows[2][0], windows[2][0] + max(length, TOGGLE))
        end = max(windows[2][1], least + HOLD_PERIODS * slow_period(code))
        bands.append(dict(code=code, start=start, windows=tuple(windows), end=end))
        start = end
    return bands


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def staircase(values, times):
    """PWL points holding each value until the next time, with EDGE between."""
    points = [(0.0, values[0])]
    for when, before, after in zip(times, values, values[1:]):
        points += [(when, before), (when + EDGE, after)]
    return points


def band_sources(bands, vdd, volts):
    """Band bit and control sources of one band run."""
    bit_sources = []
    for bit in range(5):
        values = [bits(band["code"])[bit] * vdd for band in bands]
        bit_sources.append(pwl(staircase(values, [band["start"] for band in bands[1:]])))
    levels, times = [], []
    for k, band in enumerate(bands):
        if k:
            times.append(band["start"])
        levels += list(volts)
        times += [band["windows"][0][1], band["windows"][1][1]]
    return bit_sources, pwl(staircase(levels, times))


def bias_lines():
    """The bias block with its V/R amplifier, and a diode like its consumer's on each output the bench leaves open."""
    return """* bias
xbias ibias_div ibias_c2c ibias_out ibias_win ibias_rep ibias_dump ibias_vr icp itail vpre vcm vwin_hi
+ vwin_lo vr_fb vr_gate en vdd vss bias
xamp_vr vwin_lo vr_fb vr_gate ibias_vr vdd vss pump_amp
ren en vdd 1k
xdwin ibias_win ibias_win vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xdrep ibias_rep ibias_rep vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xddump ibias_dump ibias_dump vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdicp icp icp vss vss sg13_lv_nmos w=36u l=0.8u ng=9 m=1
"""


def feedback_lines():
    """The divider on the tank and the feedback edge buffer with the load of its branches."""
    return f"""* divider on the tank, then the feedback edge buffer
{DIVIDER}
xebf fb fb_pfd vdd vss edgebuf
* the fb inputs of the pfd, held in reset, and of the idle monitor input stage take 15 fF over
* a whole edge at tt, as this cap_cmim does. As transistors they cost a fifth of each band run.
xfbload fb_pfd vss cap_cmim w=3.1u l=3.1u m=1
* logic clock branch
cclkf fb_pfd vss 6f
"""


def divider_front(level=DIVIDER_LEVEL, stages=FRONT_STAGES):
    """The divider level cut after its first stages tspc2 stages, as subckt divider_front.

    Returns the subckt text, the instance line that places it where DIVIDER places the whole
    divider, and the node names under xdiv that the cut leaves out."""
    ports, kept, dropped, inside, count = None, [], [], False, 0
    for line in Path(level).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == "divider":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            (kept if count < stages else dropped).append(words)
            count += words[-1].lower() == "tspc2"
    if ports is None or count < stages or not dropped:
        raise sim.SimError(f"{level}: no divider with more than {stages} tspc2 stages")
    used = {node for words in kept for node in words[1:-1]}
    nets = dict(zip(ports, DIVIDER.split()[1:-1]))
    front = [port for port in ports if port in used]
    lines = [f".subckt divider_front {' '.join(front)}"] + [" ".join(words) for words in kept] + [".ends divider_front"]
    instance = f"xdiv {' '.join(nets[port] for port in front)} divider_front"
    left = [f"xdiv.{words[0].lower()}." for words in dropped]
    left += [f"xdiv.{node.lower()}" for words in dropped for node in words[1:-1] if node not in used and node not in ports]
    return "\n".join(lines) + "\n", instance, sorted(set(left))


def front_feedback():
    """The gain run's divider front in place of feedback_lines(), and the names and name
    prefixes of the operating point's nodes that it leaves out."""
    subckt, instance, left = divider_front()
    kept = set(instance.split()[1:-1])
    for line in feedback_lines().splitlines():
        words = line.split()
        if not words or words[0].lower() in ("*", "xdiv"):
            continue
        if words[0][0].lower() == "x":
            left.append(f"{words[0].lower()}.")
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        else:
            nodes = words[1:3]
        left += [node.lower() for node in nodes if node not in kept]
    return f"* divider up to its second tspc2 stage\n{subckt}{instance}\n", sorted(set(left))


def guesses_without(path, left):
    """.nodeset lines from an operating point, leaving out the nodes named in left, where a
    name ending in a dot stands for every node under that instance."""
    path = Path(path)
    if not path.exists():
        raise sim.SimError(f"{path}: missing")
    names = [line.split("=")[0].strip() for line in path.read_text().splitlines() if "=" in line]
    prefixes = tuple(name for name in left if name.endswith("."))
    gone = [name for name in names if name.lower() in left or name.lower().startswith(prefixes)]
    return sim.nodesets(path, leave=gone)


def gain_levels(vdd, vstar):
    """Control voltage of the gain run as (time, volts) PWL points, and the run's stop time."""
    levels = [vstar - PAIR, vstar + PAIR]
    for fraction in FRACTIONS:
        levels += [fraction * vdd - PAIR, fraction * vdd + PAIR]
    times = [GAIN_FIRST + k * SEGMENT for k in range(len(levels) - 1)]
    end = GAIN_FIRST + (len(levels) - 1) * SEGMENT
    low, high = 0.5 * vdd - RAMP, 0.5 * vdd + RAMP
    points = staircase(levels + [low], times + [end])
    points += [(end + RAMP_HOLD, low), (end + RAMP_HOLD + RAMP_TIME, high)]
    return points, end + 2 * RAMP_HOLD + RAMP_TIME


def gain_windows():
    """Measurement windows of the gain run: eight level segments, then the two ramp holds."""
    windows = [(START, GAIN_FIRST)]
    start = GAIN_FIRST
    for _ in range(7):
        windows.append((start + GAIN_SETTLE, start + SEGMENT))
        start += SEGMENT
    holds = ((start + GAIN_SETTLE, start + RAMP_HOLD),
             (start + RAMP_HOLD + RAMP_TIME, start + 2 * RAMP_HOLD + RAMP_TIME))
    return windows, holds


def cell_devices(netlist, cell):
    """Instance names of the MOSFETs inside .subckt cell of a netlist file."""
    devices, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            model = re.search(r"\b(sg13_lv_[np]mos)\b", line)
            if model:
                devices.append((words[0].lower(), model.group(1)))
    if not devices:
        raise sim.SimError(f"no MOSFETs found in cell {cell} of {netlist}")
    return devices


def divider_instance(level, cell):
    """Instance name of cell inside the divider level."""
    for line in Path(level).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower().startswith("x") and words[-1].lower() == cell:
            return words[0].lower()
    raise sim.SimError(f"no {cell} instance in {level}")


def wrdata_names(names):
    return " ".join(f"v({name})" for name in names)


def circuit(ctx, bit_sources, control, feedback=None):
    """The bench's netlist with the given band bit and control sources, without output or analysis lines.

    feedback replaces the divider and what follows it, by default feedback_lines()."""
    vdd = ctx.vdd
    kick = f"pulse(0 {KICK:.4g} 0 20p 20p {KICK_WIDTH:.4g} 1)"
    lines = [f"* vco bench, {ctx.corner} at {ctx.temp:g} C, vdd {vdd:g} V", ctx.preamble(),
             f".include {DIVIDER_LEVEL}"]
    lines.append(f"""
vvdd vdd 0 {vdd:.6g}
vvss vss 0 0
vct ct 0 {vdd:.6g}
{bias_lines()}
* band code through a driver impedance
""")
    for bit, source in enumerate(bit_sources):
        lines.append(f"vb{bit} b{bit}_src 0 {source}\nrb{bit} b{bit}_src band{bit} 1k")
    lines.append(f"""
* control voltage through the filter's output resistance
vc vc_src 0 {control}
rvc vc_src vctrl_drive 200
* the rest of the control node (pump op-amp inputs, 0.27 pF) shunts the varactors' second harmonic
xc2 vctrl_drive vss cap_cmim w=13.4u l=13.4u m=1
vmeas vctrl_drive vctrl 0

* start-up kicks, standing in for noise: the tank, and the divider's latch, which a
* symmetric circuit would otherwise hold at its balance point for nanoseconds
ikick outp outn {kick}
ikdiv xdiv.divp xdiv.divn pulse(0 20u 0.3n 20p 20p 100p 1)
* iac drives the admittance sweeps only
iac outn outp dc 0 ac 1

xcoil outp outn ct vss coil
* current probes between the tank and the pair, for the pair's own admittance
vprobep outp corep 0
vproben outn coren 0
xvco corep coren itail band4 band3 band2 band1 band0 vdd vss vco
xbank outp outn vctrl band4 band3 band2 band1 band0 vdd vss bank
xout outp outn vcm clk_out ibias_out vdd vss outbuf
xlout clk_out vss cap_cmim w=8.1u l=8.1u m=1
{feedback_lines() if feedback is None else feedback}
.options method=trap
""")
    return "\n".join(lines)


def static_circuit(ctx):
    """The netlist with the band bits and control voltage on plain DC sources, for op and ac."""
    return circuit(ctx, ["dc 0"] * 5, f"dc {0.25 * ctx.vdd:.6g}")


def op_deck(ctx):
    """A plain operating point at code 0, every node voltage printed to a file."""
    return static_circuit(ctx) + """.control
op
print all > opvals.txt
.endc
.end
"""


def static_deck(ctx, div_devices, codes, guesses):
    """Window thresholds, divider saturation, tank current at every code and the admittance sweeps."""
    vdd = ctx.vdd
    lines = [static_circuit(ctx), f"""{guesses}
.save v(outp) v(outn) v(vwin_lo) v(vwin_hi) i(vct) i(vprobep) i(vproben)
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let wlo = v(vwin_lo)
let whi = v(vwin_hi)
let whalf = (whi - wlo) / 2
echo "window $&wlo $&whi"
"""]
    for dev, model in div_devices:
        ref = f"@n.xdiv.{dev}.n{model}"
        lines.append(f"let vds = {ref}[vds]\nlet vdss = {ref}[vdss]\necho \"opsat {dev} $&vds $&vdss\"")
    lines.append("alter vc dc = wlo")
    for code in codes:
        lines += [f"alter vb{bit} dc = {value * vdd:.6g}" for bit, value in enumerate(bits(code))]
        lines.append(f"""op
let itank = -i(vct)
echo "optank {code} $&itank"
destroy
setplot op1""")
        if code in AC_CODES:
            lines.append(f"""alter vc dc = wlo + whalf
ac lin {AC_POINTS} {AC_LOW:.4g} {AC_HIGH:.4g}
let vd = v(outp) - v(outn)
let ytre = real(1 / vd)
let ytim = imag(1 / vd)
let ypre = real((i(vprobep) - i(vproben)) / 2 / vd)
let ypim = imag((i(vprobep) - i(vproben)) / 2 / vd)
wrdata ac_{code:02d}.txt ytre ytim ypre ypim
destroy
setplot op1
alter vc dc = wlo""")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def band_deck(ctx, bands, volts, guesses):
    """One band run: a kick at the first code, then every step, with the tank and divider saved."""
    bit_sources, control = band_sources(bands, ctx.vdd, volts)
    stop = bands[-1]["end"]
    return circuit(ctx, bit_sources, control) + f"""{guesses}
{pll.OPTIONS}
.save {wrdata_names(BAND_SAVED)}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}
wrdata band_{bands[0]['code']:02d}.txt {wrdata_names(BAND_SAVED)}
.endc
.end
"""


def gain_deck(ctx, code, vstar, guesses):
    """The gain run on one band, started from its own kick, with the divider's front alone."""
    points, stop = gain_levels(ctx.vdd, vstar)
    bit_sources = [f"dc {value * ctx.vdd:.6g}" for value in bits(code)]
    front, _ = front_feedback()
    return circuit(ctx, bit_sources, pwl(points), front) + f"""{guesses}
{pll.OPTIONS}
.save {wrdata_names(GAIN_SAVED)} i(vmeas)
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {STEP:.4g} {stop:.6g} 0 {STEP:.4g}
wrdata kvco.txt {wrdata_names(GAIN_SAVED)} i(vmeas)
.endc
.end
"""


def parse_log(text, tag, count):
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]
    if len(rows) != count:
        raise sim.SimError(f"expected {count} '{tag}' lines in the log, found {len(rows)}")
    return rows


def window_volts(log, vdd):
    lo, hi = (float(value) for value in parse_log(log, "window", 1)[0])
    if not 0 < lo < hi < vdd:
        raise sim.SimError(f"window thresholds {lo} and {hi} out of order")
    return np.array([lo, (lo + hi) / 2, hi])


def band_counts(data, vdd, bands):
    """Tank cycles in every whole feedback period over each band of a run, both edge directions."""
    t = data["time"]
    tank = crossings(t, data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    edges = []
    for edge in ("rise", "fall"):
        feedback = crossings(t, data["v(fb_pfd)"], vdd / 2, edge)
        # an edge after the last tank crossing has no cycle to close its period
        edges.append(feedback[(feedback >= COUNT_FROM) & (feedback <= tank[-1])])
    return [np.concatenate([tuning.overlapping_counts(tank, feedback, band["start"], band["end"])
                            for feedback in edges]) for band in bands]


def margin(folder, code):
    path = folder / f"ac_{code:02d}.txt"
    data = sim.read_wrdata(path, ["ytre", "ytim", "ypre", "ypim"])
    total = data["ytre"] + 1j * data["ytim"]
    pair = data["ypre"] + 1j * data["ypim"]
    return tuning.startup_margin(data["time"], total, pair)


def measure_bands(folder, vdd, codes, currents):
    """One row per code, lowest first, from the band runs and admittance sweeps."""
    rows = {}
    for run in groups(codes):
        bands = schedule(run)
        data = sim.read_wrdata(folder / f"band_{run[0]:02d}.txt", [f"v({n})" for n in BAND_SAVED])
        t, p, n = data["time"], data["v(outp)"], data["v(outn)"]
        if t[-1] < bands[-1]["end"] * (1 - 1e-6):
            raise sim.SimError(f"band run {run[0]} stopped at {t[-1]:.4g} s")
        counts = band_counts(data, vdd, bands)
        floor = 0.8 * tuning.kick_swing(t, p, n, KICK_SPAN)
        for k, band in enumerate(bands):
            windows = band["windows"]
            if k == 0:
                live = tuning.oscillates(t, p, n, KICK_SPAN, (windows[0][0], band["end"]))
            else:
                live = tuning.sustains(t, p, n, windows[0][0], band["end"], floor)
            sides = [swing for window in windows for swing in tuning.tank_swings(t, p, n, *window)]
            freqs = [tuning.frequency(t, p, n, *window, WINDOW_CYCLES) if live else np.nan for window in windows]
            toggle = 0
            if band["code"] == 0 and live:
                f_tank = tuning.frequency(t, p, n, *windows[2])
                f_div = tuning.frequency(t, data["v(xdiv.divp)"], data["v(xdiv.divn)"], *windows[2])
                toggle = int(tuning.halves(f_tank, f_div))
            code = band["code"]
            start_margin, resonance = margin(folder, code) if code in AC_CODES else (np.nan, np.nan)
            rows[code] = dict(code=code, live=int(live), tank_ma=currents[code] * 1e3,
                              f_low_ghz=freqs[0] / 1e9, f_mid_ghz=freqs[1] / 1e9, f_high_ghz=freqs[2] / 1e9,
                              swing_min_v=min(sides), swing_max_v=max(sides), margin=start_margin,
                              resonance_ghz=resonance / 1e9, counts=" ".join(str(c) for c in counts[k]),
                              divides=int(live and tuning.divides_by(counts[k], RATIO)), toggle=toggle)
    return [rows[code] for code in sorted(rows)]


def write_bands(folder, rows):
    with open(folder / "bands.csv", "w", newline="") as handle:
        fields = [key for key in rows[0] if key != "toggle"]
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def sweep_figures(rows, volts, log, div_devices):
    """Figures of the band runs; the frequency figures only when every band oscillated."""
    codes = [row["code"] for row in rows]
    table = np.array([[row["f_low_ghz"], row["f_mid_ghz"], row["f_high_ghz"]] for row in rows]) * 1e9
    figures = {}
    figures["swing_min_v"] = min(row["swing_min_v"] for row in rows)
    figures["swing_max_v"] = max(row["swing_max_v"] for row in rows)
    margins = {row["code"]: row["margin"] for row in rows if row["code"] in AC_CODES}
    if margins:
        worst = min(margins, key=margins.get)
        figures["startup_margin"] = margins[worst]
        figures["startup_margin_code"] = worst
    figures["div_miscount_bands"] = sum(1 for row in rows if not row["divides"])
    figures["tank_current_ma"] = rows[0]["tank_ma"]
    figures["tank_current_top_ma"] = rows[-1]["tank_ma"]
    sat = parse_log(log, "opsat", len(div_devices))
    figures["cmldiv2_unsaturated"] = sum(1 for _, vds, vdss in sat if float(vds) < float(vdss))
    figures["vwin_lo_v"] = volts[0]
    figures["vwin_hi_v"] = volts[2]
    dead = [row["code"] for row in rows if not row["live"]]
    if dead:
        return figures, dead, table

    f_low, f_mid, f_high = table[:, 0], table[:, 1], table[:, 2]
    figures["fmin_ghz"] = f_low[-1] / 1e9
    figures["fmax_ghz"] = f_high[0] / 1e9
    figures["overlap_min_mhz"] = tuning.overlaps(f_low, f_high).min() / 1e6
    step = tuning.steps(f_mid)
    figures["step_min_mhz"] = step.min() / 1e6
    figures["step_max_mhz"] = step.max() / 1e6
    figures["step_share_max"] = tuning.step_shares(f_low, f_mid, f_high).max()
    figures["landing_margin_mv"] = tuning.landing_margins(volts, f_low, f_mid, f_high).min() * 1e3
    figures["div_toggle"] = rows[0]["toggle"] if codes[0] == 0 else 0
    return figures, [], table


def gain_figures(folder, vdd, volts, table, band, code):
    """Figures of the gain run on the band nearest the target; a dead start gives none."""
    data = sim.read_wrdata(folder / "kvco.txt", [f"v({n})" for n in GAIN_SAVED] + ["i(vmeas)"])
    t, p, n, control = data["time"], data["v(outp)"], data["v(outn)"], data["v(vctrl)"]
    windows, holds = gain_windows()
    if not tuning.oscillates(t, p, n, KICK_SPAN, windows[0]):
        return {}, [code]
    freqs = [tuning.frequency(t, p, n, *window) for window in windows]
    levels = [np.mean(control[(t >= start) & (t <= stop)]) for start, stop in windows]
    gains = [tuning.kvco(freqs[k], freqs[k + 1], levels[k], levels[k + 1]) / 1e6 for k in range(0, 8, 2)]
    f_low, f_mid, f_high = table[band]
    figures = {}
    figures["kvco_mhz_per_v"] = gains[0]
    figures["kvco_band"] = code
    figures["kvco_vctrl_v"] = (levels[0] + levels[1]) / 2
    figures["kvco_lo_mhz_per_v"] = gains[1]
    figures["kvco_mid_mhz_per_v"] = gains[2]
    figures["kvco_hi_mhz_per_v"] = gains[3]
    figures["kvco_centre_mhz_per_v"] = gains[2]
    # average slopes of that band over the lower and upper half of the window
    figures["kvco_low_half_mhz_per_v"] = (f_mid - f_low) / (volts[1] - volts[0]) / 1e6
    figures["kvco_high_half_mhz_per_v"] = (f_high - f_mid) / (volts[2] - volts[1]) / 1e6
    capacitance = tuning.ramp_capacitance(t, data["i(vmeas)"], control, p, n, *holds)
    figures["vctrl_cap_ff"] = capacitance * 1e15
    figures["outbuf_duty_pct"] = 100 * tuning.duty_cycle(t, data["v(clk_out)"], vdd / 2, *windows[1])
    return figures, []


def run(ctx, codes, div_devices):
    """Every deck of the bench in turn; returns the figures and the codes that did not oscillate."""
    folder, vdd = ctx.folder, ctx.vdd
    # every later operating point starts from this one: without a guess the op of some bands
    # needs over 2000 iterations at ss, -40 C, and at one band ngspice found none
    sim.run(op_deck(ctx), folder, "op")
    guesses = sim.nodesets(folder / "opvals.txt")
    log = sim.run(static_deck(ctx, div_devices, codes, guesses), folder, "vco")
    # a control-script vector that was never made reads as false in an if, which ngspice only warns about
    missing = [line for line in log.splitlines() if line.startswith("Warning from checkvalid")]
    if missing:
        raise sim.SimError(missing[0])
    volts = window_volts(log, vdd)
    currents = {int(code): float(value) for code, value in parse_log(log, "optank", len(codes))}
    for group in groups(codes):
        sim.run(band_deck(ctx, schedule(group), volts, guesses), folder, f"band_{group[0]:02d}")

    rows = measure_bands(folder, vdd, codes, currents)
    write_bands(folder, rows)
    figures, dead, table = sweep_figures(rows, volts, log, div_devices)
    if dead:
        return figures, dead
    band, vstar = tuning.nearest_band(volts, table[:, 0], table[:, 1], table[:, 2], TARGET)
    _, left = front_feedback()
    sim.run(gain_deck(ctx, codes[band], vstar, guesses_without(folder / "opvals.txt", left)), folder, "kvco")
    gains, dead = gain_figures(folder, vdd, volts, table, band, codes[band])
    figures.update(gains)
    return figures, dead


def main():
    parser = sim.corner_arguments(argparse.ArgumentParser())
    parser.add_argument("--codes", help="comma-separated codes, for development runs")
    args = parser.parse_args()
    ctx = sim.context_from(args)
    codes = sorted({int(c) for c in args.codes.split(",")}) if args.codes else list(range(CODES))
    cml = divider_instance(ROOT / "spice" / "divider.spice", "cmldiv2")
    div_devices = [(f"{cml}.{dev}", model) for dev, model in cell_devices(ctx.netlist, "cmldiv2")]
    started = time.time()
    try:
        figures, dead = run(ctx, codes, div_devices)
    except (MeasureError, sim.SimError) as error:
        raise SystemExit(f"vco bench: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"wall time {time.time() - started:.0f} s, ngspice cpu time {used.ru_utime + used.ru_stime:.0f} s",
          file=sys.stderr)
    if dead:
        raise SystemExit(f"vco bench: no oscillation held at code {', '.join(map(str, dead))}")


if __name__ == "__main__":
    main()

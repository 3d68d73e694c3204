#!/usr/bin/env python3
"""vco bench: every band started from a small kick, with the whole feedback divider on the tank."""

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

from diavern import sim, tuning  # noqa: E402
from diavern.measure import MeasureError, crossings  # noqa: E402

CODES = 32
TARGET = 3.2e9
RATIO = 32
STEP = 6.25e-12

# start-up kick, tens of uA so that only a live oscillator reaches full swing
KICK = 50e-6
KICK_WIDTH = 100e-12
KICK_SPAN = (0.0, 0.6e-9)

# band run, in s: start-up at the low control level, then the middle and the high one
START = 6.5e-9
LOW_END = 8.5e-9
MID_END = 11.5e-9
SETTLE = 1e-9
MEASURE = 2e-9

# feedback count over whole periods from START, once the tank has settled: the divider's delay
# still moves by a quarter of a tank cycle while the swing grows at ss, 125 C. A band runs until
# its third edge is due, reckoned from the band before with a period a little longer than the
# slowest corner's, and runs again for longer if the edges have not come.
COUNT_FROM = START
FIRST_EDGE = 11e-9
GUARD = 1e-9
RERUN = 1.4

# gain run: +-25 mV pairs about 3.2 GHz and at FRACTIONS of vdd, then a ramp through the centre
SEGMENT = 2.5e-9
PAIR = 0.025
FRACTIONS = (0.3, 0.5, 0.7)
RAMP = 0.05
RAMP_HOLD = 2e-9
RAMP_TIME = 4e-9

# admittance sweeps for the start-up margin; the tail rises with the code more slowly than the
# tank loss, so the margin falls towards code 31
AC_CODES = (0, 15, 31)
AC_POINTS = 41
AC_LOW = 2.4e9
AC_HIGH = 4.0e9

DIVIDER = "xdiv outp outn vcm fb ibias_div ibias_c2c vdd vss divider"
SAVED = ("outp", "outn", "vctrl", "xdiv.divp", "xdiv.divn", "fb_pfd", "clk_out")


def ramp(levels):
    """PWL points holding each level up to the end of its segment, with 50 ps steps between."""
    ends = (LOW_END, MID_END)
    points = [f"0 {levels[0]}"]
    for end, before, after in zip(ends, levels, levels[1:]):
        points.append(f"{end:.4g} {before} {end + 50e-12:.4g} {after}")
    return " ".join(points)


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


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


def feedback_lines(vdd):
    """The divider, the feedback edge buffer and what it drives in the IP during the band search."""
    return f"""* divider on the tank, then the feedback edge buffer
{DIVIDER}
xebf fb fb_pfd vdd vss edgebuf
* pfd held in reset as in the band search, with its reference input low
vrst rst_src 0 {vdd:.6g}
rrst rst_src pfd_rst 1k
rref ref_pfd vss 1k
xpfd ref_pfd fb_pfd pfd_rst up upb dn dnb vdd vss pfd
* monitor input stage, idle, and the logic's clock branch
xmib ref_pfd fb_pfd mcal men mref msig vdd vss moninbuf
rmcal mcal vss 1k
rmen men vss 1k
cclkf fb_pfd vss 6f
"""


def band_windows():
    """Measurement windows of a band run: the low, middle and high control levels."""
    return ((START, LOW_END), (LOW_END + SETTLE, MID_END), (MID_END + SETTLE, MID_END + SETTLE + MEASURE))


def gain_levels(vdd):
    """Control steps of the gain run, as (time, volts) PWL points, and the run's stop time.

    The first two levels are offsets about the 3.2 GHz point, which the deck adds itself."""
    levels = [-PAIR, PAIR]
    for fraction in FRACTIONS:
        levels += [fraction * vdd - PAIR, fraction * vdd + PAIR]
    points = [(0.0, levels[0])]
    end = LOW_END
    for before, after in zip(levels, levels[1:]):
        points += [(end, before), (end + 50e-12, after)]
        end += SEGMENT
    low, high = 0.5 * vdd - RAMP, 0.5 * vdd + RAMP
    points += [(end, levels[-1]), (end + 50e-12, low)]
    points += [(end + RAMP_HOLD, low), (end + RAMP_HOLD + RAMP_TIME, high)]
    return points, end + 2 * RAMP_HOLD + RAMP_TIME


def gain_windows():
    """Measurement windows of the gain run: eight level segments, then the two ramp holds."""
    windows = [(START, LOW_END)]
    start = LOW_END
    for _ in range(7):
        windows.append((start + SETTLE, start + SEGMENT))
        start += SEGMENT
    holds = ((start + SETTLE, start + RAMP_HOLD), (start + RAMP_HOLD + RAMP_TIME, start + 2 * RAMP_HOLD + RAMP_TIME))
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


def slow_period(code):
    """A period a little longer than the band's at the slowest corner."""
    return 1 / (3.40e9 - 20.5e6 * code)


def wrdata_names(names):
    return " ".join(f"v({name})" for name in names)


def band_setup(code, vdd):
    # reset before every run: ngspice starts a second tran from a stale state of the
    # coil's coupled inductors otherwise
    lines = ["reset"]
    lines += [f"alter vb{bit} dc = {value * vdd:.6g}" for bit, value in enumerate(bits(code))]
    return "\n".join(lines)


def band_tran(vdd):
    """A band's transient from the control script's stop, with its feedback edges counted."""
    return f"""alter vc0 dc = wlo
alter esweep gain = whalf
tran {STEP:.4g} $&stop 0 {STEP:.4g}
set tp = $curplot
let fbh = v(fb_pfd) gt {vdd / 2:.6g}
let npts = length(fbh)
let fbch = abs(fbh[1,npts-1] - fbh[0,npts-2]) * (time[1,npts-1] gt {COUNT_FROM:.4g})
let moves = mean(fbch) * (npts - 1)
let tfirst = vecmin(time[1,npts-1] + (1 - fbch))
setplot op1
let moves = {{$tp}}.moves
let tfirst = {{$tp}}.tfirst"""


def band_block(code, vdd):
    """Control lines of one band: admittance sweep where asked, then the kicked transient."""
    windows = band_windows()
    lines = [band_setup(code, vdd)]
    if code in AC_CODES:
        lines.append(f"""alter vc0 dc = wlo + whalf
alter esweep gain = 0
ac lin {AC_POINTS} {AC_LOW:.4g} {AC_HIGH:.4g}
let vd = v(outp) - v(outn)
let ytre = real(1 / vd)
let ytim = imag(1 / vd)
let ypre = real((i(vprobep) - i(vproben)) / 2 / vd)
let ypim = imag((i(vprobep) - i(vproben)) / 2 / vd)
wrdata ac_{code:02d}.txt ytre ytim ypre ypim
destroy
setplot op1""")
    lines.append(f"""let stop = tfb + {GUARD:.4g} + {33.5 * slow_period(code):.6g}
if stop lt {windows[2][1] + 0.2e-9:.4g}
  let stop = {windows[2][1] + 0.2e-9:.4g}
end
{band_tran(vdd)}
if moves lt 2.5
  destroy $tp
  let stop = stop * {RERUN:g}
  echo "rerun {code} $&stop"
{band_setup(code, vdd)}
{band_tran(vdd)}
end
if moves gt 0.5
  let tfb = tfirst
end
setplot $tp
let itank = -i(vct)[0]
echo "optank {code} $&itank"
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=1 td={windows[0][0]:.4g}
meas tran tb when vd=0 rise=5 td={windows[0][0]:.4g}
meas tran tc when vd=0 rise=1 td={windows[1][0]:.4g}
meas tran td when vd=0 rise=5 td={windows[1][0]:.4g}
meas tran te when vd=0 rise=1 td={windows[2][0]:.4g}
meas tran tf when vd=0 rise=5 td={windows[2][0]:.4g}
wrdata code_{code:02d}.txt {wrdata_names(SAVED)}
setplot op1
let flo[{code}] = 4 / ({{$tp}}.tb - {{$tp}}.ta)
let fmid[{code}] = 4 / ({{$tp}}.td - {{$tp}}.tc)
let fhi[{code}] = 4 / ({{$tp}}.tf - {{$tp}}.te)
destroy $tp""")
    return "\n".join(lines)


def circuit(ctx):
    """The bench's netlist, without output or analysis lines."""
    vdd = ctx.vdd
    points, _ = gain_levels(vdd)
    kick = f"pulse(0 {KICK:.4g} 0 20p 20p {KICK_WIDTH:.4g} 1)"
    lines = [f"* vco bench, {ctx.corner} at {ctx.temp:g} C, vdd {vdd:g} V", ctx.preamble(),
             f".include {ROOT / 'spice' / 'divider.spice'}"]
    lines.append(f"""
vvdd vdd 0 {vdd:.6g}
vvss vss 0 0
vct ct 0 {vdd:.6g}
{bias_lines()}
* band code through a driver impedance
""")
    for bit in range(5):
        lines.append(f"vb{bit} b{bit}_src 0 0\nrb{bit} b{bit}_src band{bit} 1k")
    lines.append(f"""
* control voltage, the sweep scaled to the probed window or the gain run's levels
vsweep sweep 0 pwl({ramp((0, 1, 2))})
vfirst first 0 pwl(0 1 {LOW_END + SEGMENT:.4g} 1 {LOW_END + SEGMENT + 50e-12:.4g} 0)
vlevels levels 0 pwl({' '.join(f'{t:.5g} {v:.6g}' for t, v in points)})
vc0 vc0_node 0 {0.25 * vdd:.6g}
esweep vc1 vc0_node sweep 0 {0.25 * vdd:.6g}
efirst vc2 vc1 first 0 0
elevels vc_src vc2 levels 0 0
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
{feedback_lines(vdd)}
.options method=trap
""")
    return "\n".join(lines)


def op_deck(ctx):
    """A plain operating point at code 0, every node voltage printed to a file."""
    return circuit(ctx) + """.control
op
print all > opvals.txt
.endc
.end
"""


def nodesets(folder):
    """.nodeset lines from the node voltages of op_deck.

    Branch currents and the resistors' thermal nodes are left out."""
    path = Path(folder) / "opvals.txt"
    if not path.exists():
        raise sim.SimError(f"{path}: missing")
    values = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and "#" not in match.group(1) and not match.group(1).endswith(".dt"):
            values.append(f"v({match.group(1)})={float(match.group(2)):.6g}")
    if len(values) < 20:
        raise sim.SimError(f"{path}: only {len(values)} node voltages")
    return "\n".join(".nodeset " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8))


def deck(ctx, div_devices, codes, guesses=""):
    vdd = ctx.vdd
    _, stop = gain_levels(vdd)
    lines = [circuit(ctx)]
    lines.append(f"""{guesses}
.save {wrdata_names(SAVED)} v(vwin_lo) v(vwin_hi) i(vct) i(vmeas) i(vprobep) i(vproben)
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let wlo = v(vwin_lo)
let whi = v(vwin_hi)
let whalf = (whi - wlo) / 2
echo "window $&wlo $&whi"
""")
    for dev, model in div_devices:
        ref = f"@n.xdiv.{dev}.n{model}"
        lines.append(f"let vds = {ref}[vds]\nlet vdss = {ref}[vdss]\necho \"opsat {dev} $&vds $&vdss\"")
    lines.append(f"""let flo = vector({CODES})*0
let fmid = vector({CODES})*0
let fhi = vector({CODES})*0
""")
    lines.append(f"let tfb = {FIRST_EDGE:.4g}")
    for code in codes:
        lines.append(band_block(code, vdd))
    # gain run: band with its mid-window frequency nearest the target, +-25 mV about 3.2 GHz
    lines.append(f"""let best = 1e12
let band = {codes[0]}
""")
    for code in codes:
        lines.append(f"""if abs(fmid[{code}] - {TARGET:.6g}) < best
  let best = abs(fmid[{code}] - {TARGET:.6g})
  let band = {code}
end""")
    lines.append(f"""let f0 = flo[band]
let f1 = fmid[band]
let f2 = fhi[band]
let vstar = wlo + whalf
if {TARGET:.6g} <= f1
  let vstar = wlo + whalf * ({TARGET:.6g} - f0) / (f1 - f0)
else
  let vstar = wlo + whalf + whalf * ({TARGET:.6g} - f1) / (f2 - f1)
end
if vstar < wlo
  let vstar = wlo
end
if vstar > whi
  let vstar = whi
end
echo "kvband $&band"
echo "kvstar $&vstar"
let bit0 = band - 2 * floor(band / 2)
let bit1 = floor(band / 2) - 2 * floor(band / 4)
let bit2 = floor(band / 4) - 2 * floor(band / 8)
let bit3 = floor(band / 8) - 2 * floor(band / 16)
let bit4 = floor(band / 16)
""")
    lines.append("reset")
    for bit in range(5):
        lines.append(f"let vbit = bit{bit} * {vdd:.6g}\nalter vb{bit} dc = vbit")
    lines.append(f"""alter vc0 dc = 0
alter esweep gain = 0
alter efirst gain = vstar
alter elevels gain = 1
tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}
wrdata kvco.txt {wrdata_names(SAVED)} i(vmeas)
.endc
.end
""")
    return "\n".join(lines)


def parse_log(text, tag, count):
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]
    if len(rows) != count:
        raise sim.SimError(f"expected {count} '{tag}' lines in the log, found {len(rows)}")
    return rows


def band_run(folder, code):
    return sim.read_wrdata(folder / f"code_{code:02d}.txt", [f"v({n})" for n in SAVED])


def divider_count(data, vdd):
    """Tank cycles in every whole feedback period of a band run, both edge directions."""
    t = data["time"]
    tank = crossings(t, data["v(outp)"] - data["v(outn)"], 0.0, "rise")
    counts = []
    for edge in ("rise", "fall"):
        feedback = crossings(t, data["v(fb_pfd)"], vdd / 2, edge)
        # an edge after the last tank crossing has no cycle to close its period
        counts.append(tuning.feedback_counts(tank, feedback[(feedback >= COUNT_FROM) & (feedback <= tank[-1])]))
    return np.concatenate(counts)


def margin(folder, code):
    path = folder / f"ac_{code:02d}.txt"
    data = sim.read_wrdata(path, ["ytre", "ytim", "ypre", "ypim"])
    total = data["ytre"] + 1j * data["ytim"]
    pair = data["ypre"] + 1j * data["ypim"]
    return tuning.startup_margin(data["time"], total, pair)


def measure(ctx, codes, log, div_devices):
    folder = ctx.folder
    vdd = ctx.vdd
    lo, hi = (float(value) for value in parse_log(log, "window", 1)[0])
    if not 0 < lo < hi < vdd:
        raise sim.SimError(f"window thresholds {lo} and {hi} out of order")
    currents = {int(code): float(value) for code, value in parse_log(log, "optank", len(codes))}
    volts = np.array([lo, (lo + hi) / 2, hi])
    windows = band_windows()

    rows, dead = [], []
    table = np.full((len(codes), 3), np.nan)
    swings = np.zeros((len(codes), 2))
    toggle = 0
    for i, code in enumerate(codes):
        data = band_run(folder, code)
        t, p, n = data["time"], data["v(outp)"], data["v(outn)"]
        live = all(tuning.oscillates(t, p, n, KICK_SPAN, window) for window in windows)
        sides = [swing for window in windows for swing in tuning.tank_swings(t, p, n, *window)]
        swings[i] = min(sides), max(sides)
        counts = divider_count(data, vdd)
        good = live and tuning.divides_by(counts, RATIO)
        start_margin, resonance = margin(folder, code) if code in AC_CODES else (np.nan, np.nan)
        if live:
            table[i] = [tuning.frequency(t, p, n, *window) for window in windows]
        else:
            dead.append(code)
        if code == 0 and live:
            f_div = tuning.frequency(t, data["v(xdiv.divp)"], data["v(xdiv.divn)"], *windows[2])
            toggle = int(tuning.halves(table[i, 2], f_div))
        rows.append(dict(code=code, live=int(live), tank_ma=currents[code] * 1e3,
                         f_low_ghz=table[i, 0] / 1e9, f_mid_ghz=table[i, 1] / 1e9, f_high_ghz=table[i, 2] / 1e9,
                         swing_min_v=swings[i, 0], swing_max_v=swings[i, 1], margin=start_margin,
                         resonance_ghz=resonance / 1e9, counts=" ".join(str(c) for c in counts),
                         divides=int(good)))

    with open(folder / "bands.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})

    figures = {}
    figures["swing_min_v"] = swings[:, 0].min()
    figures["swing_max_v"] = swings[:, 1].max()
    margins = {row["code"]: row["margin"] for row in rows if row["code"] in AC_CODES}
    if margins:
        worst = min(margins, key=margins.get)
        figures["startup_margin"] = margins[worst]
        figures["startup_margin_code"] = worst
    figures["div_miscount_bands"] = sum(1 for row in rows if not row["divides"])
    figures["tank_current_ma"] = currents[codes[0]] * 1e3
    figures["tank_current_top_ma"] = currents[codes[-1]] * 1e3
    sat = parse_log(log, "opsat", len(div_devices))
    figures["cmldiv2_unsaturated"] = sum(1 for _, vds, vdss in sat if float(vds) < float(vdss))
    figures["vwin_lo_v"] = lo
    figures["vwin_hi_v"] = hi
    if dead:
        return figures, dead

    f_low, f_mid, f_high = table[:, 0], table[:, 1], table[:, 2]
    figures["fmin_ghz"] = f_low[-1] / 1e9
    figures["fmax_ghz"] = f_high[0] / 1e9
    figures["overlap_min_mhz"] = tuning.overlaps(f_low, f_high).min() / 1e6
    step = tuning.steps(f_mid)
    figures["step_min_mhz"] = step.min() / 1e6
    figures["step_max_mhz"] = step.max() / 1e6
    figures["step_share_max"] = tuning.step_shares(f_low, f_mid, f_high).max()
    figures["landing_margin_mv"] = tuning.landing_margins(volts, f_low, f_mid, f_high).min() * 1e3
    figures["div_toggle"] = toggle

    # the deck picks the band from its own crossing counts; a near tie may differ from ours
    band = codes.index(int(float(parse_log(log, "kvband", 1)[0][0])))
    if band != tuning.nearest_band(volts, f_low, f_mid, f_high, TARGET)[0]:
        print(f"kvco band {codes[band]} differs from the nearest by the sweep", file=sys.stderr)
    data = sim.read_wrdata(folder / "kvco.txt", [f"v({n})" for n in SAVED] + ["i(vmeas)"])
    t, p, n, control = data["time"], data["v(outp)"], data["v(outn)"], data["v(vctrl)"]
    windows, holds = gain_windows()
    if not tuning.oscillates(t, p, n, KICK_SPAN, windows[0]):
        return figures, [codes[band]]
    freqs = [tuning.frequency(t, p, n, *window) for window in windows]
    levels = [np.mean(control[(t >= start) & (t <= stop)]) for start, stop in windows]
    gains = [tuning.kvco(freqs[k], freqs[k + 1], levels[k], levels[k + 1]) / 1e6 for k in range(0, 8, 2)]
    figures["kvco_mhz_per_v"] = gains[0]
    figures["kvco_band"] = codes[band]
    figures["kvco_vctrl_v"] = (levels[0] + levels[1]) / 2
    figures["kvco_lo_mhz_per_v"] = gains[1]
    figures["kvco_mid_mhz_per_v"] = gains[2]
    figures["kvco_hi_mhz_per_v"] = gains[3]
    figures["kvco_centre_mhz_per_v"] = gains[2]
    # average slopes of that band over the lower and upper half of the window
    figures["kvco_low_half_mhz_per_v"] = (f_mid[band] - f_low[band]) / (volts[1] - volts[0]) / 1e6
    figures["kvco_high_half_mhz_per_v"] = (f_high[band] - f_mid[band]) / (volts[2] - volts[1]) / 1e6
    capacitance = tuning.ramp_capacitance(t, data["i(vmeas)"], control, p, n, *holds)
    figures["vctrl_cap_ff"] = capacitance * 1e15
    figures["outbuf_duty_pct"] = 100 * tuning.duty_cycle(t, data["v(clk_out)"], vdd / 2, *windows[1])
    return figures, []


def main():
    parser = sim.corner_arguments(argparse.ArgumentParser())
    parser.add_argument("--codes", help="comma-separated codes, for development runs")
    args = parser.parse_args()
    ctx = sim.context_from(args)
    codes = [int(c) for c in args.codes.split(",")] if args.codes else list(range(CODES))
    cml = divider_instance(ROOT / "spice" / "divider.spice", "cmldiv2")
    div_devices = [(f"{cml}.{dev}", model) for dev, model in cell_devices(ctx.netlist, "cmldiv2")]
    started = time.time()
    # every later operating point starts from this one: without a guess the op of some bands
    # needs over 2000 iterations at ss, -40 C, and at one band ngspice found none
    sim.run(op_deck(ctx), ctx.folder, "op")
    log = sim.run(deck(ctx, div_devices, codes, nodesets(ctx.folder)), ctx.folder, "vco")
    # a control-script vector that was never made reads as false in an if, which ngspice only warns about
    missing = [line for line in log.splitlines() if line.startswith("Warning from checkvalid")]
    if missing:
        raise SystemExit(f"vco bench: {missing[0]}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in log.splitlines():
        if line.startswith("rerun "):
            print(f"band {line.split()[1]} ran again for its third feedback edge", file=sys.stderr)
    try:
        figures, dead = measure(ctx, codes, log, div_devices)
    except MeasureError as error:
        raise SystemExit(f"vco bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"wall time {time.time() - started:.0f} s, ngspice cpu time {used.ru_utime + used.ru_stime:.0f} s",
          file=sys.stderr)
    if dead:
        raise SystemExit(f"vco bench: no oscillation left after the kick at code {', '.join(map(str, dead))}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""vco bench: band sweep, Kvco, control capacitance, divider toggle and .op saturation in one ngspice session."""

import argparse
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from diavern import sim, tuning  # noqa: E402

CODES = 32
TARGET = 3.2e9

# segment times of one band run, in s
KICK_END = 5e-9
LOW_END = 8e-9
MID_END = 12e-9
HIGH_END = 16e-9
SETTLE = 1e-9
STEP = 6.25e-12

# gain run: +-25 mV pairs about 3.2 GHz and at FRACTIONS of vdd, then a ramp through the centre
SEGMENT = 4e-9
PAIR = 0.025
FRACTIONS = (0.3, 0.5, 0.7)
RAMP = 0.05
RAMP_HOLD = 2e-9
RAMP_TIME = 6e-9

SAVED = ("outp", "outn", "vctrl", "divp", "divn", "clk_out")


def ramp(levels):
    """PWL points holding each level over one segment, with 50 ps steps between."""
    ends = (LOW_END, MID_END, HIGH_END)
    points = [f"0 {levels[0]}"]
    for end, before, after in zip(ends, levels, levels[1:]):
        points.append(f"{end:.4g} {before} {end + 50e-12:.4g} {after}")
    return " ".join(points)


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def bias_lines():
    """The bias block with its V/R amplifier, and a diode like its consumer's on each unused current output."""
    return """* bias
xbias ibias_div ibias_c2c ibias_out ibias_win ibias_rep ibias_dump ibias_vr icp itail vpre vcm vwin_hi
+ vwin_lo vr_fb vr_gate en vdd vss bias
xamp_vr vwin_lo vr_fb vr_gate ibias_vr vdd vss pump_amp
ren en vdd 1k
xdc2c ibias_c2c ibias_c2c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdwin ibias_win ibias_win vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xdrep ibias_rep ibias_rep vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xddump ibias_dump ibias_dump vss vss sg13_lv_nmos w=10u l=1u ng=2 m=1
xdicp icp icp vss vss sg13_lv_nmos w=36u l=0.8u ng=9 m=1
"""


def gain_levels(vdd):
    """Control steps of the gain run, as (time, volts) PWL points.

    The first two segments are offsets about the 3.2 GHz point, which the deck adds itself."""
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


def band_windows():
    """Measurement windows of a band run: the low, middle and high control levels."""
    return ((KICK_END, LOW_END), (LOW_END + SETTLE, MID_END), (MID_END + SETTLE, HIGH_END))


def gain_windows():
    """Measurement windows of the gain run: eight level segments, then the two ramp holds."""
    windows = [(KICK_END, LOW_END)]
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


def deck(ctx, div_devices, codes):
    vdd = ctx.vdd
    points, stop = gain_levels(vdd)
    lines = [f"* vco bench, {ctx.corner} at {ctx.temp:g} C, vdd {vdd:g} V", ctx.preamble()]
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
vsweep sweep 0 pwl({ramp((0, 1, 2, 2))})
vfirst first 0 pwl(0 1 {LOW_END + SEGMENT:.4g} 1 {LOW_END + SEGMENT + 50e-12:.4g} 0)
vlevels levels 0 pwl({' '.join(f'{t:.5g} {v:.6g}' for t, v in points)})
vc0 vc0_node 0 {0.25 * vdd:.6g}
esweep vc1 vc0_node sweep 0 {0.25 * vdd:.6g}
efirst vc2 vc1 first 0 0
elevels vc_src vc2 levels 0 0
rvc vc_src vctrl_drive 500
* the rest of the control node (pump op-amp inputs, 0.27 pF) shunts the varactors' second harmonic
xc2 vctrl_drive vss cap_cmim w=13.4u l=13.4u m=1
vmeas vctrl_drive vctrl 0

* start-up kicks, because a symmetric circuit without noise would never leave its dc point
ikick outp outn pulse(0 2m 0 20p 20p 100p 1)
ikdiv divp divn pulse(0 50u 2n 20p 20p 100p 1)

xcoil outp outn ct vss coil
xvco outp outn itail vdd vss vco
xbank outp outn vctrl band4 band3 band2 band1 band0 vdd vss bank
xdiv outp outn vcm divp divn ibias_div vdd vss cmldiv2
xout outp outn vcm clk_out ibias_out vdd vss outbuf

* next stages: cml2cmos gates on the divider, 100 fF on the clock output
xldp divp vss cap_cmim w=2.5u l=2.5u m=1
xldn divn vss cap_cmim w=2.5u l=2.5u m=1
xlout clk_out vss cap_cmim w=8.1u l=8.1u m=1

.options method=trap
.save {' '.join(f'v({n})' for n in SAVED)} v(vwin_lo) v(vwin_hi) i(vct) i(vmeas)
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
let itank = -i(vct)
echo "optank $&itank"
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
    for code in codes:
        # reset before every run: ngspice starts a second tran from a stale state of the
        # coil's coupled inductors otherwise
        lines.append("reset")
        for bit, value in enumerate(bits(code)):
            lines.append(f"alter vb{bit} dc = {value * vdd:.6g}")
        lines.append(f"""alter vc0 dc = wlo
alter esweep gain = whalf
tran {STEP:.4g} {HIGH_END:.4g} 0 {STEP:.4g}
set tp = $curplot
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=2 td={KICK_END:.4g}
meas tran tb when vd=0 rise=8 td={KICK_END:.4g}
meas tran tc when vd=0 rise=1 td={LOW_END + SETTLE:.4g}
meas tran td when vd=0 rise=7 td={LOW_END + SETTLE:.4g}
meas tran te when vd=0 rise=1 td={MID_END + SETTLE:.4g}
meas tran tf when vd=0 rise=7 td={MID_END + SETTLE:.4g}
wrdata code_{code:02d}.txt {' '.join(f'v({n})' for n in SAVED)}
setplot op1
let flo[{code}] = 6 / ({{$tp}}.tb - {{$tp}}.ta)
let fmid[{code}] = 6 / ({{$tp}}.td - {{$tp}}.tc)
let fhi[{code}] = 6 / ({{$tp}}.tf - {{$tp}}.te)
destroy $tp
""")
    # gain run: band with its mid-window frequency nearest the target, +-25 mV about 3.2 GHz
    first = codes[0]
    lines.append(f"""let best = 1e12
let band = {first}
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
wrdata kvco.txt {' '.join(f'v({n})' for n in SAVED)} i(vmeas)
.endc
.end
""")
    return "\n".join(lines)


def parse_log(text, tag, count):
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith(tag + " ")]
    if len(rows) != count:
        raise sim.SimError(f"expected {count} '{tag}' lines in the log, found {len(rows)}")
    return rows


def measure(ctx, codes, log, div_devices):
    folder = ctx.folder
    vdd = ctx.vdd
    lo, hi = (float(value) for value in parse_log(log, "window", 1)[0])
    if not 0 < lo < hi < vdd:
        raise sim.SimError(f"window thresholds {lo} and {hi} out of order")
    volts = np.array([lo, (lo + hi) / 2, hi])
    table = np.zeros((len(codes), 3))
    swing = 0.0
    toggle = 0
    for i, code in enumerate(codes):
        data = sim.read_wrdata(folder / f"code_{code:02d}.txt", [f"v({n})" for n in SAVED])
        t, p, n = data["time"], data["v(outp)"], data["v(outn)"]
        windows = band_windows()
        for j, (start, stop) in enumerate(windows):
            table[i, j] = tuning.frequency(t, p, n, start, stop)
            swing = max(swing, tuning.peak_swing(t, p, start, stop), tuning.peak_swing(t, n, start, stop))
        if code == 0:
            start, stop = windows[2]
            f_div = tuning.frequency(t, data["v(divp)"], data["v(divn)"], start, stop)
            toggle = int(tuning.halves(table[i, 2], f_div))

    f_low, f_mid, f_high = table[:, 0], table[:, 1], table[:, 2]
    figures = {}
    figures["fmin_ghz"] = f_low[-1] / 1e9
    figures["fmax_ghz"] = f_high[0] / 1e9
    figures["overlap_min_mhz"] = tuning.overlaps(f_low, f_high).min() / 1e6
    step = tuning.steps(f_mid)
    figures["step_min_mhz"] = step.min() / 1e6
    figures["step_max_mhz"] = step.max() / 1e6
    figures["step_share_max"] = tuning.step_shares(f_low, f_mid, f_high).max()
    figures["landing_margin_mv"] = tuning.landing_margins(volts, f_low, f_mid, f_high).min() * 1e3
    figures["vwin_lo_v"] = lo
    figures["vwin_hi_v"] = hi

    # the deck picks the band from its own crossing counts; a near tie may differ from ours
    band = codes.index(int(float(parse_log(log, "kvband", 1)[0][0])))
    if band != tuning.nearest_band(volts, f_low, f_mid, f_high, TARGET)[0]:
        print(f"kvco band {codes[band]} differs from the nearest by the sweep", file=sys.stderr)
    data = sim.read_wrdata(folder / "kvco.txt", [f"v({n})" for n in SAVED] + ["i(vmeas)"])
    t, p, n, control = data["time"], data["v(outp)"], data["v(outn)"], data["v(vctrl)"]
    windows, holds = gain_windows()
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
    figures["div_toggle"] = toggle

    sat = parse_log(log, "opsat", len(div_devices))
    figures["cmldiv2_unsaturated"] = sum(1 for _, vds, vdss in sat if float(vds) < float(vdss))
    figures["swing_max_v"] = swing
    figures["tank_current_ma"] = float(parse_log(log, "optank", 1)[0][0]) * 1e3
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--codes", help="comma-separated codes, for development runs")
    args = parser.parse_args()
    ctx = sim.Context(args.corner, folder=args.dir, temp=args.temp, vdd=args.vdd)
    codes = [int(c) for c in args.codes.split(",")] if args.codes else list(range(CODES))
    div_devices = cell_devices(ctx.netlist, "cmldiv2")
    started = time.time()
    log = sim.run(deck(ctx, div_devices, codes), ctx.folder, "vco")
    figures = measure(ctx, codes, log, div_devices)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"wall time {time.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    main()

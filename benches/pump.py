#!/usr/bin/env python3
"""PFD and charge pump bench."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from diavern import measure, pll, sim, spur  # noqa: E402

FREF = 100e6
PERIOD = 1 / FREF
FIRST_REF = 7e-9
RELEASE = 4.5e-9
MAX_STEP = 20e-12
EDGE = 100e-12
ALIGN_STOP = FIRST_REF + 0.25 * PERIOD
SPUR_STOP = FIRST_REF + 5.5 * PERIOD
SPUR_PERIODS = 3
SPE_SPREADS = (5e-12, 2e-12, 2e-12)
SPE_MARGIN = 0.3e-9
SPE_TOLERANCE = 3e-12
START_LAG = 1e-9
LEVELS = (("low", 0.25), ("mid", 0.5), ("high", 0.75))

# single wide pulses: the reference edge 4 ns ahead of the feedback edge in the second cycle
# and 4 ns behind it in the third
PULSE = 4e-9
PULSE_OFFSETS = (0.0, PULSE, -PULSE)
PULSE_HIGH = 0.5 * PERIOD - 150e-12
CHARGE_BEFORE = 1e-9
CHARGE_AFTER = 4e-9

# band choice with vctrl at 0.5 vdd, where vpre presets it: two codes for an estimate, then the
# two codes about it, which also give the gain
TARGET = pll.FREF * pll.RATIO
FIRST_CODES = (8, 24)
BAND_TRIES = 3
GAIN_STEP = 0.05
TANK_START = 6e-9
TANK_SEGMENT = 2.5e-9
TANK_SETTLE = 0.7e-9
TANK_RAMP = 0.2e-9

OUTPUTS = ["ibias_div", "ibias_c2c", "ibias_out", "ibias_win", "ibias_rep", "ibias_dump", "ibias_vr",
           "icp", "itail"]
PUMP_FED = ["icp", "ibias_rep", "ibias_dump", "ibias_vr"]


class BenchError(RuntimeError):
    pass


def circuit(ctx, pump_inputs="up upb dn dnb", amp_inputs=("vrep", "dump", "vr_fb")):
    """The blocks under test with their loads.

    Every deck uses this same list in this order, so that one mismatch seed draws the
    same devices in the DC deck and in every transient."""
    vdd = ctx.vdd
    lines = [f"vdd_bias vdd_bias 0 {vdd}", f"vdd_pump vdd_pump 0 {vdd}", f"vdd_pfd vdd_pfd 0 {vdd}",
             f"vdd_fb vdd_fb 0 {vdd}", f"ven en_s 0 {vdd}", "ren en_s en 1k"]

    # bias; outputs not used here feed a diode as in their consumers
    lines.append("xbias " + " ".join(OUTPUTS) + " vpre vcm vwin_hi vwin_lo vr_fb vr_gate en vdd_bias 0 bias")
    lines.append(f"xamp_vr vwin_lo {amp_inputs[2]} vr_gate ibias_vr_in vdd_pump 0 pump_amp")
    for name in OUTPUTS:
        lines.append(f"vs_{name} {name} {name}_in 0")
        if name not in PUMP_FED:
            lines.append(f"xload_{name} {name}_in {name}_in 0 0 sg13_lv_nmos w=20u l=1u ng=4 m=1")

    # pump with its two amplifiers
    lines.append(f"xpump {pump_inputs} vctrl icp_in dump dgate vbp vrep vdd_pump 0 pump")
    lines.append(f"xamp_rep {amp_inputs[0]} vctrl vbp ibias_rep_in vdd_pump 0 pump_amp")
    lines.append(f"xamp_dump {amp_inputs[1]} vctrl dgate ibias_dump_in vdd_pump 0 pump_amp")

    # filter; the bank and the window comparators put about 0.30 pF on vctrl (vco bench)
    lines.append("xfilter vctrl vpre_in pre_en pre_enb vdd_pump 0 filter")
    lines.append("xvaractor vctrl 0 cap_cmim w=14.1u l=14.1u m=1")

    # edge buffers, each with the other branches' load, the PFD and the last divider stage
    lines.append("xbuf_ref ref_in ref vdd_pfd 0 edgebuf")
    lines.append("xload_ref ref 0 cap_cmim w=4.1u l=4.1u m=1")
    lines.append("xdiv clk fb_div fb_divb vdd_fb 0 tspc2")
    lines.append("xbuf_fb fb_div fb vdd_pfd 0 edgebuf")
    lines.append("xload_fb fb 0 cap_cmim w=4.1u l=4.1u m=1")
    lines.append("xpfd ref fb rst up upb dn dnb vdd_pfd 0 pfd")
    return "\n".join(lines) + "\n"


def static_sources(ctx, level):
    """Sources that hold the PFD in reset and drive the pump inputs statically."""
    vdd = ctx.vdd
    return f"""vhold vctrl 0 {level}
vvpre vpre_in 0 {0.5 * vdd}
vpre_en pre_en 0 0
vpre_enb pre_enb 0 {vdd}
vrst rst 0 {vdd}
vref ref_in 0 0
vclk clk 0 0
vup ups_s 0 0
rup ups_s ups 1k
vupb upbs_s 0 {vdd}
rupb upbs_s upbs 1k
vdn dns_s 0 0
rdn dns_s dns 1k
vdnb dnbs_s 0 {vdd}
rdnb dnbs_s dnbs 1k
"""


def dc_deck(ctx):
    vdd = ctx.vdd
    return f"""* pump currents over the control window
{ctx.preamble()}
{circuit(ctx, "ups upbs dns dnbs")}{static_sources(ctx, 0.5 * vdd)}
.control
set wr_singlescale
set wr_vecnames
alter vup dc = {vdd}
alter vupb dc = 0
dc vhold {0.25 * vdd} {0.75 * vdd} {0.01 * vdd}
wrdata {ctx.folder}/dc_up.dat i(vhold)
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = {vdd}
alter vdnb dc = 0
dc vhold {0.25 * vdd} {0.75 * vdd} {0.01 * vdd}
wrdata {ctx.folder}/dc_dn.dat i(vhold)
.endc
.end
"""


def loop_deck(ctx, name, loop, level):
    """Loop gain of one amplifier's loop, broken at its input by an inductor that closes it at DC."""
    index = {"replica": 0, "dump": 1, "vr": 2}[loop]
    inputs = ["vrep", "dump", "vr_fb"]
    ret = inputs[index]
    inputs[index] = "loop_in"
    return f"""* {name}
{ctx.preamble()}
{circuit(ctx, "ups upbs dns dnbs", tuple(inputs))}{static_sources(ctx, level)}
lbreak {ret} loop_in 1e6
cinject loop_in loop_ac 1
vinject loop_ac 0 dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1e4 1e10
let loop_re = real(-v({ret})/v(loop_in))
let loop_im = imag(-v({ret})/v(loop_in))
wrdata {ctx.folder}/{name}.dat loop_re loop_im
.endc
.end
"""


def reference_pulses(vdd, offsets, skew):
    """PWL of a reference edge for each feedback edge, offsets[k] ahead of it (fb minus ref)."""
    points = ["0 0"]
    for k, offset in enumerate(offsets):
        rise = FIRST_REF + k * PERIOD + skew - offset
        points.append(f"{rise:.6g} 0 {rise + 150e-12:.6g} {vdd} {rise + PULSE_HIGH:.6g} {vdd} "
                      f"{rise + PULSE_HIGH + 150e-12:.6g} 0")
    return f"pwl({' '.join(points)})"


def tran_circuit(ctx, level, shift, mode, reference=None):
    """The blocks with the sources of a transient from the released PFD reset and vctrl preset.

    mode 'hold' holds vctrl at level with a source; 'filter' leaves vctrl on the loop filter,
    preset to level until the release. reference replaces the 100 MHz reference with another
    waveform."""
    vdd = ctx.vdd
    hold = f"vhold vctrl 0 {level}\n" if mode == "hold" else ""
    clock_delay = FIRST_REF - 0.5 * PERIOD + shift
    if reference is None:
        reference = f"pulse(0 {vdd} {FIRST_REF} 150p 150p {0.5 * PERIOD - 150e-12} {PERIOD})"
    return f"""{circuit(ctx)}{hold}vvpre vpre_s 0 {level}
rvpre vpre_s vpre_in 10k
vpre_en pre_en_s 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + EDGE} 0)
rpre_en pre_en_s pre_en 1k
vpre_enb pre_enb_s 0 pwl(0 0 {RELEASE} 0 {RELEASE + EDGE} {vdd})
rpre_enb pre_enb_s pre_enb 1k
vrst rst_s 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + EDGE} 0)
rrst rst_s rst 1k
vref ref_s 0 {reference}
rref ref_s ref_in 50
vclk clk_s 0 pulse(0 {vdd} {clock_delay} 40p 40p {0.25 * PERIOD - 40e-12} {0.5 * PERIOD})
rclk clk_s clk 100
"""


def op_guesses(ctx, level):
    """Node voltages before the release with vctrl held at level, as .nodeset lines for every
    transient. From scratch each operating point took about 600 iterations."""
    deck = f"""* operating point before the release
{ctx.preamble()}
{tran_circuit(ctx, level, 0.0, "hold")}.control
op
print all > {ctx.folder}/tran_op.txt
.endc
.end
"""
    sim.run(deck, ctx.folder, "tran_op")
    return sim.nodesets(ctx.folder / "tran_op.txt")


def tran_deck(ctx, name, level, shift, mode, stop, reference=None, guesses=""):
    """One transient from the released PFD reset and vctrl preset, recording the current of
    vhold in mode 'hold' and vctrl in mode 'filter'."""
    probe = "i(vhold)" if mode == "hold" else "v(vctrl)"
    return f"""* {name}
{ctx.preamble()}
* the default trtol left the net charge of a locked cycle 1.5 fC (3 ps of offset) off
.options method=trap trtol=1
{tran_circuit(ctx, level, shift, mode, reference)}{guesses}
.control
set wr_singlescale
set wr_vecnames
tran 2p {stop} 0 {MAX_STEP}
wrdata {ctx.folder}/{name}.dat v(ref) v(fb) v(up) v(dn) v(dump) {probe} i(vdd_pump) i(vdd_pfd) i(vdd_bias) {' '.join(f'i(vs_{n})' for n in OUTPUTS)}
.endc
.end
"""


def tank_circuit(ctx, code, force):
    """The pll with the PFD in reset, the band at code and vctrl forced through 10 ohm from force."""
    vdd = ctx.vdd
    return f"""{ctx.preamble()}{pll.levels(ROOT)}
vvdd vdd 0 {vdd:.6g}
vvss vss 0 0
{pll.band_sources(vdd, code)}
vref ref_in 0 0
vrst pfd_rst 0 {vdd:.6g}
vpen pre_en 0 0
vpenb pre_enb 0 {vdd:.6g}
ren bias_en vdd 1k
vforce force 0 {force}
rforce force vctrl 10
{pll.INSTANCE}
{pll.LOADS}
{pll.kick(vdd)}
"""


def tank_guesses(ctx, code, level):
    """Node voltages of the pll at one code and control level, as .nodeset lines for the tank
    runs. From scratch the operating point needs gmin stepping, about 3,600 iterations."""
    deck = f"""* tank operating point, code {code}
{tank_circuit(ctx, code, f"dc {level:.6g}")}.control
op
print all > tank_op.txt
.endc
.end
"""
    sim.run(deck, ctx.folder, "tank_op")
    return sim.nodesets(ctx.folder / "tank_op.txt", leave=pll.KICKED)


def tank_deck(ctx, name, code, levels, guesses):
    """The pll with the PFD in reset and vctrl forced through 10 ohm, started by its kick at one
    code, holding vctrl at each of levels for TANK_SEGMENT in turn.

    Every code gets a deck of its own, because the bank's switched nodes settle for tens of
    nanoseconds when a code changes within a run. A deck apiece also lets KLU factor the matrix,
    which stops with "out of memory" in a transient after a reset."""
    windows = tank_windows(levels)
    points = []
    for k, (level, (begin, end)) in enumerate(zip(levels, windows)):
        start = begin - TANK_SETTLE + (TANK_RAMP if k else 0)
        points.append(f"{start:.6g} {level:.6g} {end:.6g} {level:.6g}")
    stop = windows[-1][1]
    return f"""* tank at forced control levels, code {code}
{tank_circuit(ctx, code, f"pwl({' '.join(points)})")}{guesses}
{pll.OPTIONS}
.save v(xpll.outp) v(xpll.outn)
.control
set wr_singlescale
set wr_vecnames
tran {pll.STEP:.6g} {stop:.6g} 0 {pll.STEP:.6g}
wrdata {ctx.folder}/{name}.txt v(xpll.outp) v(xpll.outn)
.endc
.end
"""


def tank_windows(levels):
    """Measurement window of each level: the first after the start-up, each later one after a ramp."""
    first = TANK_START - TANK_SEGMENT
    return [(first + k * TANK_SEGMENT + TANK_SETTLE, first + (k + 1) * TANK_SEGMENT) for k in range(len(levels))]


def tank_frequencies(ctx, name, codes, levels, guesses):
    """Tank frequency for each code (rows) at each level (columns)."""
    rows = []
    for k, code in enumerate(codes):
        sim.run(tank_deck(ctx, f"{name}_{k}", code, levels, guesses), ctx.folder, f"{name}_{k}")
        wave = sim.read_wrdata(ctx.folder / f"{name}_{k}.txt", ["v(xpll.outp)", "v(xpll.outn)"])
        edges = measure.differential(wave["time"], wave["v(xpll.outp)"], wave["v(xpll.outn)"], "rise")
        rows.append(spur.window_frequencies(edges, tank_windows(levels)))
    return np.array(rows)


def choose_band(ctx, log):
    """The code whose frequency at 0.5 vdd lies nearest 3.2 GHz, as the band controller's search
    ends, and the oscillator gain there.

    Two codes give an estimate, then the two codes about it run at 0.5 vdd less and plus the
    gain step twice over, and move until they bracket the target."""
    centre = 0.5 * ctx.vdd
    codes = list(FIRST_CODES)
    guesses = tank_guesses(ctx, codes[0], centre)
    frequencies = tank_frequencies(ctx, "band_0", codes, [centre], guesses)[:, 0]
    estimate = spur.band_estimate(codes, frequencies, TARGET)
    log.write(f"band: {codes} at {np.round(frequencies / 1e6, 1)} MHz, estimate {estimate:.2f}\n")
    low = int(np.clip(np.floor(estimate), 0, 30))
    levels = [centre - GAIN_STEP, centre + GAIN_STEP] * 2
    for index in range(BAND_TRIES):
        codes = [low, low + 1]
        rows = tank_frequencies(ctx, f"band_{index + 1}", codes, levels, guesses)
        frequencies = rows.mean(axis=1)
        gains = np.array([spur.alternating_gain(row, GAIN_STEP) for row in rows])
        log.write(f"band: {codes} at {np.round(frequencies / 1e6, 1)} MHz, gain {np.round(gains / 1e6, 1)} MHz/V\n")
        if frequencies.min() <= TARGET <= frequencies.max():
            band = spur.nearest_code(codes, frequencies, TARGET)
            gain = float(gains[codes.index(band)])
            if not gain > 0:
                raise BenchError(f"oscillator gain {gain / 1e6:.3g} MHz/V at code {band} is not positive")
            return band, gain
        following = int(np.clip(low + (1 if frequencies.min() > TARGET else -1), 0, 30))
        if following == low:
            break
        low = following
    raise BenchError(f"codes {low} and {low + 1} do not bracket {TARGET / 1e9:.3g} GHz at 0.5 vdd")


class Bench:
    def __init__(self, ctx, log):
        self.ctx = ctx
        self.log = log
        self.parity = 0.0
        self.skew = 0.0
        self.guesses = ""

    def run_tran(self, name, level, shift, mode, stop, reference=None):
        deck = tran_deck(self.ctx, name, level, shift + self.parity, mode, stop, reference, self.guesses)
        sim.run(deck, self.ctx.folder, name)
        probe = "i(vhold)" if mode == "hold" else "v(vctrl)"
        names = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(dump)", probe, "i(vdd_pump)", "i(vdd_pfd)", "i(vdd_bias)"]
        names += [f"i(vs_{n})" for n in OUTPUTS]
        return sim.read_wrdata(self.ctx.folder / f"{name}.dat", names)

    def rising(self, data, node, after):
        edges = measure.crossings(data["time"], data[f"v({node})"], 0.5 * self.ctx.vdd, "rise")
        return edges[edges > after]

    def edges(self, data, after=RELEASE + PERIOD):
        """Reference edges after the release and the offset of the feedback edge to each."""
        ref = self.rising(data, "ref", after)
        fb = self.rising(data, "fb", RELEASE)
        if ref.size < 1 or fb.size < 1:
            raise BenchError("too few reference or feedback edges")
        _, offset = measure.pair_edges(ref, fb, 0.5 * PERIOD)
        if offset.size != ref.size:
            raise BenchError("a reference edge has no feedback edge within half a period")
        return ref, offset

    def cycle_points(self, data):
        """Edge offset and net pump charge of each cycle after the first, the charge taken over
        the reference period about its feedback edge."""
        ref, offset = self.edges(data, after=RELEASE)
        points = []
        for edge, lag in zip(ref[1:], offset[1:]):
            fb = edge + lag
            if fb + 0.75 * PERIOD <= data["time"][-1]:
                charge = spur.net_charge(data["time"], data["i(vhold)"], fb - 0.25 * PERIOD, fb + 0.75 * PERIOD)
                points.append((float(lag), charge))
        return points

    def align(self, level):
        """Offset of the feedback edge at no shift, from the first cycle after the release, and
        the divider's phase. phase_error refines the offset on later cycles."""
        data = self.run_tran("align", level, 0.0, "hold", ALIGN_STOP)
        ref = self.rising(data, "ref", RELEASE)
        fb = self.rising(data, "fb", 0.0)
        if ref.size == 0 or fb.size == 0:
            raise BenchError("no reference or feedback edge after the release")
        lag = fb[min(np.searchsorted(fb, ref[0] - 0.5 * PERIOD), fb.size - 1)] - ref[0]
        if abs(lag) > 0.25 * PERIOD:
            # the divider left its operating point in the other phase
            self.parity = 0.5 * PERIOD
            data = self.run_tran("align", level, 0.0, "hold", ALIGN_STOP)
            ref = self.rising(data, "ref", RELEASE)
            fb = self.rising(data, "fb", 0.0)
        _, offset = measure.pair_edges(ref[:1], fb, 0.25 * PERIOD)
        if offset.size != 1:
            raise BenchError("the divider's first feedback edge is not near the reference edge")
        self.skew = float(offset[0])

    def phase_error(self, key, level, start):
        """Offset of zero net charge at one level.

        Each run holds a settling cycle at centre and then one cycle on either side of it, and
        the line through those two gives the zero. The run is repeated about that zero, closer
        in, until the zero lies within reach of the two points."""
        centre = start
        for index, spread in enumerate(SPE_SPREADS):
            offsets = (centre, centre - spread, centre + spread)
            reference = reference_pulses(self.ctx.vdd, offsets, self.skew)
            stop = FIRST_REF + (len(offsets) - 0.25) * PERIOD + self.skew + SPE_MARGIN
            data = self.run_tran(f"spe_{key}_{index + 1}", level, 0.0, "hold", stop, reference)
            points = self.cycle_points(data)
            if len(points) != len(offsets) - 1:
                raise BenchError(f"{key}: {len(points)} whole cycles after the first, {len(offsets) - 1} expected")
            lags, charges = np.array(points).T
            zero, slope = spur.zero_crossing(lags, charges)
            self.log.write(f"{key}: offsets {np.round(lags * 1e12, 2)} ps, charges {np.round(charges * 1e15, 2)} fC, "
                           f"zero {zero * 1e12:.2f} ps, slope {slope * 1e6:.1f} uA\n")

            # the divider's first edge can come late under mismatch, so the skew that align
            # took from it is corrected by what the later cycles show
            self.skew += float(np.mean(lags - np.array(offsets[1:])))
            if lags.min() - SPE_TOLERANCE <= zero <= lags.max() + SPE_TOLERANCE:
                return zero
            centre = zero
        raise BenchError(f"{key}: no zero of net charge within {SPE_TOLERANCE * 1e12:g} ps of the runs")

    def pulse_charges(self, key, level):
        """Charge into vctrl of a 4 ns UP pulse and of a 4 ns DN pulse, and the largest distance
        of dump from vctrl while they run."""
        reference = reference_pulses(self.ctx.vdd, PULSE_OFFSETS, self.skew)
        stop = FIRST_REF + (len(PULSE_OFFSETS) - 1) * PERIOD + self.skew + PULSE + CHARGE_AFTER + 0.5e-9
        data = self.run_tran(f"charge_{key}", level, 0.0, "hold", stop, reference)
        ref, offset = self.edges(data, after=RELEASE)
        if ref.size != len(PULSE_OFFSETS) or np.any(np.abs(offset - PULSE_OFFSETS) > 0.1 * PULSE):
            raise BenchError(f"pulse run at {key}: edge offsets {np.round(offset * 1e9, 3)} ns")
        charges = []
        excursion = 0.0
        for edge, width in zip(ref[1:], offset[1:]):
            first, last = min(edge, edge + width) - CHARGE_BEFORE, max(edge, edge + width) + CHARGE_AFTER
            charges.append(spur.net_charge(data["time"], data["i(vhold)"], first, last))
            inside = (data["time"] >= first) & (data["time"] <= last)
            excursion = max(excursion, float(np.max(np.abs(data["v(dump)"][inside] - level))))
        self.log.write(f"charge {key}: up {charges[0] * 1e15:.1f} fC, dn {charges[1] * 1e15:.1f} fC, "
                       f"dump within {excursion * 1e3:.0f} mV\n")
        return charges, excursion

    def reset_width(self, data):
        """Width of the dn pulses, which at lock is the PFD's reset delay."""
        half = 0.5 * self.ctx.vdd
        rises = measure.crossings(data["time"], data["v(dn)"], half, "rise")
        falls = measure.crossings(data["time"], data["v(dn)"], half, "fall")
        rises = rises[rises > RELEASE + PERIOD]
        widths = [falls[falls > t][0] - t for t in rises if np.any(falls > t)]
        if not widths:
            raise BenchError("no dn pulse to measure the reset delay")
        return float(np.mean(widths))


def dc_figures(ctx):
    sim.run(dc_deck(ctx), ctx.folder, "dc")
    up = sim.read_wrdata(ctx.folder / "dc_up.dat", ["i(vhold)"])
    dn = sim.read_wrdata(ctx.folder / "dc_dn.dat", ["i(vhold)"])
    iup = up["i(vhold)"]
    idn = -dn["i(vhold)"]
    if iup.size != idn.size or np.any(iup <= 0) or np.any(idn <= 0):
        raise BenchError("a pump current is missing or has the wrong sign in the window")
    centre = np.argmin(np.abs(up["time"] - 0.5 * ctx.vdd))
    mismatch = 100 * np.max(np.abs(iup / idn - 1))
    return iup[centre], idn[centre], mismatch


def margin_figures(ctx):
    """Worst phase margin of each amplifier loop over the control window."""
    margins = {}
    for loop in ("replica", "dump", "vr"):
        shares = (0.5,) if loop == "vr" else tuple(share for _, share in LEVELS)
        worst = []
        for share in shares:
            name = f"loop_{loop}_{share}"
            sim.run(loop_deck(ctx, name, loop, share * ctx.vdd), ctx.folder, name)
            data = sim.read_wrdata(ctx.folder / f"{name}.dat", ["loop_re", "loop_im"])
            worst.append(spur.phase_margin(data["time"], data["loop_re"] + 1j * data["loop_im"])[1])
        margins[loop] = min(worst)
    return margins


def power_figures(ctx, data):
    """Power of the pump with its amplifiers, of the bias, and of the PFD with its edge buffers.

    Bias currents that feed the pump's amplifiers count with the pump; every current the
    bias delivers is taken off its own figure."""
    time = data["time"]
    window = time > time[-1] - 2 * PERIOD
    mean = {key: measure.average_power(time[window], data[key][window], 1.0) for key in data if key.startswith("i(")}
    delivered = sum(mean[f"i(vs_{n})"] for n in OUTPUTS)
    fed = sum(mean[f"i(vs_{n})"] for n in PUMP_FED)
    vdd = ctx.vdd
    pump = vdd * (-mean["i(vdd_pump)"] + fed)
    bias = vdd * (-mean["i(vdd_bias)"] - delivered)
    pfd = vdd * -mean["i(vdd_pfd)"]
    return pump * 1e3, bias * 1e3, pfd * 1e3


def main():
    parser = sim.corner_arguments(argparse.ArgumentParser())
    parser.add_argument("--include", default=None, help="extra netlist, such as a stand-in for a missing leaf")
    parser.add_argument("--kvco-mhz-per-v", type=float, default=None,
                        help="oscillator gain for a development run; by default the band is chosen and its gain measured")
    args = parser.parse_args()

    ctx = sim.context_from(args)
    if args.include:
        extra = Path(args.include).resolve()
        base = ctx.preamble
        ctx.preamble = lambda: base() + f".include {extra}\n"
    vdd = ctx.vdd
    sample = bool(ctx.seed)
    figures = {}

    with open(ctx.folder / "pump_bench.txt", "w") as log:
        bench = Bench(ctx, log)
        bench.guesses = op_guesses(ctx, 0.5 * vdd)

        # static phase error at the window ends and centre
        bench.align(0.5 * vdd)
        zeros = {"mid": bench.phase_error("mid", 0.5 * vdd, 0.0)}
        for key, share in LEVELS:
            if key != "mid":
                zeros[key] = bench.phase_error(key, share * vdd, zeros["mid"])
        figures["static_phase_error_ps"] = spur.worst([zeros[key] * 1e12 for key, _ in LEVELS])

        # a mismatch sample is judged on the static phase error alone
        if not sample:
            figures.update(corner_figures(ctx, bench, log, zeros, args.kvco_mhz_per_v))

    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


def corner_figures(ctx, bench, log, zeros, kvco_mhz_per_v):
    vdd = ctx.vdd
    icp_up, icp_dn, mismatch = dc_figures(ctx)
    figures = {"icp_up_ua": icp_up * 1e6, "icp_dn_ua": icp_dn * 1e6, "updn_mismatch_pct": mismatch}
    for loop, margin in margin_figures(ctx).items():
        figures[f"{loop}_margin_deg"] = margin

    # charge of wide pulses, as in acquisition
    up, down, excursions = [], [], []
    for key, share in LEVELS:
        charges, excursion = bench.pulse_charges(key, share * vdd)
        up.append(charges[0])
        down.append(charges[1])
        excursions.append(excursion)
    figures["charge_up_fc"] = float(np.mean(up)) * 1e15
    figures["charge_dn_fc"] = float(-np.mean(down)) * 1e15
    figures["charge_mismatch_pct"] = spur.charge_mismatch(up, down)
    figures["dump_excursion_mv"] = max(excursions) * 1e3

    # oscillator gain on the band the search would choose
    if kvco_mhz_per_v is None:
        band, kvco = choose_band(ctx, log)
        figures["band_code"] = band
    else:
        kvco = kvco_mhz_per_v * 1e6
    figures["kvco_mhz_per_v"] = kvco / 1e6

    # ripple of the locked loop on the filter
    spurs = []
    for key, share in LEVELS:
        data = bench.run_tran(f"spur_{key}", share * vdd, zeros[key] - bench.skew, "filter", SPUR_STOP)
        amplitude = spur.fundamental_amplitude(data["time"], data["v(vctrl)"], FREF, SPUR_PERIODS)
        spurs.append(spur.spur_dbc(kvco, amplitude, FREF))
        log.write(f"spur {key}: ripple {amplitude * 1e3:.3f} mV, {spurs[-1]:.1f} dBc\n")
        if key == "mid":
            figures["pfd_reset_ps"] = bench.reset_width(data) * 1e12
            figures["pump_power_mw"], figures["bias_power_mw"], figures["pfd_power_mw"] = power_figures(ctx, data)
    figures["ref_spur_dbc"] = max(spurs)

    # start-up from vctrl at ground with the reference leading
    data = bench.run_tran("startup_held", 0.0, START_LAG - bench.skew, "hold", FIRST_REF + 1.5 * PERIOD)
    ref, _ = bench.edges(data)
    plateau = (data["time"] > ref[-1] + 0.3e-9) & (data["time"] < ref[-1] + 0.9e-9)
    figures["startup_up_ua"] = float(np.mean(data["i(vhold)"][plateau])) * 1e6
    figures["startup_up_pct"] = figures["startup_up_ua"] / figures["icp_dn_ua"] * 100
    data = bench.run_tran("startup_filter", 0.0, START_LAG - bench.skew, "filter", FIRST_REF + 3.5 * PERIOD)
    last = data["time"] > data["time"][-1] - PERIOD
    figures["startup_vctrl_mv"] = float(np.mean(data["v(vctrl)"][last])) * 1e3
    return figures


if __name__ == "__main__":
    main()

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
SPE_STOP = FIRST_REF + 2.8 * PERIOD
SPUR_STOP = FIRST_REF + 5.5 * PERIOD
SPUR_PERIODS = 3
STEP_PS = 15.0
START_LAG = 1e-9
LEVELS = (("low", 0.25), ("mid", 0.5), ("high", 0.75))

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


def tran_deck(ctx, name, level, shift, mode, stop):
    """One transient from the released PFD reset and vctrl preset.

    mode 'hold' holds vctrl at level with a source and records its current; 'filter'
    leaves vctrl on the loop filter, preset to level until the release."""
    vdd = ctx.vdd
    edge = 100e-12
    hold = f"vhold vctrl 0 {level}\n" if mode == "hold" else ""
    probe = "i(vhold)" if mode == "hold" else "v(vctrl)"
    clock_delay = FIRST_REF - 0.5 * PERIOD + shift
    return f"""* {name}
{ctx.preamble()}
.options method=trap
{circuit(ctx)}{hold}vvpre vpre_s 0 {level}
rvpre vpre_s vpre_in 10k
vpre_en pre_en_s 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + edge} 0)
rpre_en pre_en_s pre_en 1k
vpre_enb pre_enb_s 0 pwl(0 0 {RELEASE} 0 {RELEASE + edge} {vdd})
rpre_enb pre_enb_s pre_enb 1k
vrst rst_s 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + edge} 0)
rrst rst_s rst 1k
vref ref_s 0 pulse(0 {vdd} {FIRST_REF} 150p 150p {0.5 * PERIOD - 150e-12} {PERIOD})
rref ref_s ref_in 50
vclk clk_s 0 pulse(0 {vdd} {clock_delay} 40p 40p {0.25 * PERIOD - 40e-12} {0.5 * PERIOD})
rclk clk_s clk 100
.control
set wr_singlescale
set wr_vecnames
tran 2p {stop} 0 {MAX_STEP}
wrdata {ctx.folder}/{name}.dat v(ref) v(fb) v(up) v(dn) {probe} i(vdd_pump) i(vdd_pfd) i(vdd_bias) {' '.join(f'i(vs_{n})' for n in OUTPUTS)}
.endc
.end
"""


class Bench:
    def __init__(self, ctx, log):
        self.ctx = ctx
        self.log = log
        self.parity = 0.0
        self.skew = 0.0

    def run_tran(self, name, level, shift, mode, stop):
        deck = tran_deck(self.ctx, name, level, shift + self.parity, mode, stop)
        sim.run(deck, self.ctx.folder, name)
        probe = "i(vhold)" if mode == "hold" else "v(vctrl)"
        names = ["v(ref)", "v(fb)", "v(up)", "v(dn)", probe, "i(vdd_pump)", "i(vdd_pfd)", "i(vdd_bias)"]
        names += [f"i(vs_{n})" for n in OUTPUTS]
        return sim.read_wrdata(self.ctx.folder / f"{name}.dat", names)

    def edges(self, data):
        """Reference edges after the release and the offset of the feedback edge to each."""
        half = 0.5 * self.ctx.vdd
        ref = measure.crossings(data["time"], data["v(ref)"], half, "rise")
        fb = measure.crossings(data["time"], data["v(fb)"], half, "rise")
        ref = ref[ref > RELEASE + PERIOD]
        if ref.size < 1 or fb.size < 2:
            raise BenchError("too few reference or feedback edges")
        _, offset = measure.pair_edges(ref, fb, 0.5 * PERIOD)
        if offset.size != ref.size:
            raise BenchError("a reference edge has no feedback edge within half a period")
        return ref, offset

    def offset_and_charge(self, data):
        """Edge offset and net pump charge of the last two whole reference cycles."""
        ref, offset = self.edges(data)
        whole = ref + 0.75 * PERIOD <= data["time"][-1]
        ref, offset = ref[whole][-2:], offset[whole][-2:]
        if ref.size < 2:
            raise BenchError("fewer than two whole reference cycles")
        charges = [spur.net_charge(data["time"], data["i(vhold)"], t - 0.25 * PERIOD, t + 0.75 * PERIOD)
                   for t in ref]
        return float(np.mean(offset)), float(np.mean(charges))

    def align(self, level):
        """First run of the search, which also finds the divider's phase."""
        data = self.run_tran("spe_mid_0", level, 0.0, "hold", SPE_STOP)
        half = 0.5 * self.ctx.vdd
        ref = measure.crossings(data["time"], data["v(ref)"], half, "rise")
        fb = measure.crossings(data["time"], data["v(fb)"], half, "rise")
        ref = ref[ref > RELEASE]
        if ref.size == 0 or fb.size == 0:
            raise BenchError("no reference or feedback edge after the release")
        lag = fb[min(np.searchsorted(fb, ref[0] - 0.5 * PERIOD), fb.size - 1)] - ref[0]
        if abs(lag) > 0.25 * PERIOD:
            # the divider left its operating point in the other phase
            self.parity = 0.5 * PERIOD
            data = self.run_tran("spe_mid_0", level, 0.0, "hold", SPE_STOP)
        offset, charge = self.offset_and_charge(data)
        self.skew = offset
        return offset, charge

    def phase_error(self, key, level, guess, first=None):
        """Zero of net charge against edge offset, from two runs on either side of a guess.

        An earlier run is added only when it lies close enough to be on the same line."""
        points = [first] if first is not None and abs(first[0] - guess) < 2.5 * STEP_PS * 1e-12 else []
        for index, target in enumerate((guess - STEP_PS * 1e-12, guess + STEP_PS * 1e-12)):
            data = self.run_tran(f"spe_{key}_{index + 1}", level, target - self.skew, "hold", SPE_STOP)
            points.append(self.offset_and_charge(data))
        offsets, charges = np.array(points).T
        zero, slope = spur.zero_crossing(offsets, charges)
        if not offsets.min() <= zero <= offsets.max():
            # one more run at the estimate, then the nearest point on each side of zero charge
            data = self.run_tran(f"spe_{key}_3", level, zero - self.skew, "hold", SPE_STOP)
            points.append(self.offset_and_charge(data))
            points.sort(key=lambda point: abs(point[0] - zero))
            below = [point for point in points if point[1] < 0]
            above = [point for point in points if point[1] >= 0]
            pair = [below[0], above[0]] if below and above else points[:2]
            offsets, charges = np.array(pair).T
            zero, slope = spur.zero_crossing(offsets, charges)
        self.log.write(f"{key}: offsets {np.round(offsets * 1e12, 2)} ps, charges {np.round(charges * 1e15, 2)} fC, "
                       f"zero {zero * 1e12:.2f} ps, slope {slope * 1e6:.1f} uA\n")
        return zero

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
    mean = {key: float(np.mean(data[key][window])) for key in data if key.startswith("i(")}
    delivered = sum(mean[f"i(vs_{n})"] for n in OUTPUTS)
    fed = sum(mean[f"i(vs_{n})"] for n in PUMP_FED)
    vdd = ctx.vdd
    pump = vdd * (-mean["i(vdd_pump)"] + fed)
    bias = vdd * (-mean["i(vdd_bias)"] - delivered)
    pfd = vdd * -mean["i(vdd_pfd)"]
    return pump * 1e3, bias * 1e3, pfd * 1e3


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default=None)
    parser.add_argument("--temp", type=float, default=None)
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--include", default=None, help="extra netlist, such as a stand-in for a missing leaf")
    parser.add_argument("--kvco-mhz-per-v", type=float, default=None,
                        help="oscillator gain for a development run; by default it is measured on the pll")
    args = parser.parse_args()

    ctx = sim.Context(args.corner, folder=args.dir, temp=args.temp, vdd=args.vdd)
    if args.include:
        extra = Path(args.include).resolve()
        base = ctx.preamble
        ctx.preamble = lambda: base() + f".include {extra}\n"
    vdd = ctx.vdd
    figures = {}
    if args.kvco_mhz_per_v is None:
        kvco, _ = pll.kvco_measured(ctx, ROOT, pll.band_for(ctx.corner), 0.5 * vdd)
    else:
        kvco = args.kvco_mhz_per_v * 1e6

    # pump currents
    icp_up, icp_dn, mismatch = dc_figures(ctx)
    figures["icp_up_ua"] = icp_up * 1e6
    figures["icp_dn_ua"] = icp_dn * 1e6
    figures["updn_mismatch_pct"] = mismatch
    for loop, margin in margin_figures(ctx).items():
        figures[f"{loop}_margin_deg"] = margin

    with open(ctx.folder / "pump_bench.txt", "w") as log:
        bench = Bench(ctx, log)

        # static phase error at the window ends and centre
        first = bench.align(0.5 * vdd)
        guess = first[0] - first[1] / (0.5 * (icp_up + icp_dn))
        zeros = {"mid": bench.phase_error("mid", 0.5 * vdd, guess, first)}
        for key, share in LEVELS:
            if key != "mid":
                zeros[key] = bench.phase_error(key, share * vdd, zeros["mid"])
        figures["static_phase_error_ps"] = spur.worst([zeros[key] * 1e12 for key, _ in LEVELS])

        # ripple of the locked loop on the filter
        spurs = []
        for key, share in LEVELS:
            data = bench.run_tran(f"spur_{key}", share * vdd, zeros[key] - bench.skew, "filter", SPUR_STOP)
            amplitude = spur.fundamental_amplitude(data["time"], data["v(vctrl)"], FREF, SPUR_PERIODS)
            spurs.append(spur.spur_dbc(kvco, amplitude, FREF))
            log.write(f"spur {key}: ripple {amplitude * 1e3:.3f} mV, {spurs[-1]:.1f} dBc\n")
            if key == "mid":
                figures["pfd_reset_ps"] = bench.reset_width(data) * 1e12
                figures["pump_power_mw"], figures["bias_power_mw"], figures["pfd_power_mw"] = \
                    power_figures(ctx, data)
        figures["ref_spur_dbc"] = max(spurs)
        figures["kvco_mhz_per_v"] = kvco / 1e6

        # start-up from vctrl at ground with the reference leading
        data = bench.run_tran("startup_held", 0.0, START_LAG - bench.skew, "hold", FIRST_REF + 1.5 * PERIOD)
        ref, _ = bench.edges(data)
        plateau = (data["time"] > ref[-1] + 0.3e-9) & (data["time"] < ref[-1] + 0.9e-9)
        figures["startup_up_ua"] = float(np.mean(data["i(vhold)"][plateau])) * 1e6
        figures["startup_up_pct"] = figures["startup_up_ua"] / figures["icp_dn_ua"] * 100
        data = bench.run_tran("startup_filter", 0.0, START_LAG - bench.skew, "filter", FIRST_REF + 3.5 * PERIOD)
        last = data["time"] > data["time"][-1] - PERIOD
        figures["startup_vctrl_mv"] = float(np.mean(data["v(vctrl)"][last])) * 1e3

    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

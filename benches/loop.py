#!/usr/bin/env python3
"""loop bench: the whole transistor loop from preset codes and vctrl with a reference phase error."""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from diavern import loopfilter, measure, pll, sim  # noqa: E402
from diavern.pll import FREF, RATIO, STEP  # noqa: E402

RELEASE = 20e-9
STOP = 0.54e-6
PHASE_ERROR = 200e-12
HOLD_LIMIT = 50e-12
PRERUN_DELAY = 1e-9
SEARCH_CYCLES = 10
SEARCH_OFFSET = 0.03

SAVED = ("ref_pfd", "fb_pfd", "clk_out", "vctrl", "xpll.outp", "xpll.outn")

BIAS = """xbias ibias_div ibias_c2c ibias_out ibias_win ibias_rep ibias_dump ibias_vr icp itail vpre vcm vwin_hi
+ vwin_lo vr_fb vr_gate bias_en vdd vss bias
xvr vwin_lo vr_fb vr_gate ibias_vr vdd vss pump_amp
ren bias_en vdd 1k
xddiv ibias_div ibias_div vss vss sg13_lv_nmos w=20u l=1u ng=4 m=1
xdc2c ibias_c2c ibias_c2c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xdout ibias_out ibias_out vss vss sg13_lv_nmos w=20u l=1u ng=4 m=1
xdwin ibias_win ibias_win vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xdtail itail itail vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1"""

PUMP = """xcp up upb dn dnb vctrl icp dump dgate vbp vrep vdd vss pump
xrep vrep vctrl vbp ibias_rep vdd vss pump_amp
xdump dump vctrl dgate ibias_dump vdd vss pump_amp"""


def loop_deck(ctx, ref_delay, release, stop, band, name):
    vdd = ctx.vdd
    half = 0.5 / FREF
    if release is None:
        control = f"vrst rst_src 0 {vdd:.6g}\nvpen pen_src 0 {vdd:.6g}\nvpenb penb_src 0 0"
    else:
        fall = f"pwl(0 {vdd:.6g} {release:.6g} {vdd:.6g} {release + 50e-12:.6g} 0)"
        rise = f"pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {vdd:.6g})"
        control = f"vrst rst_src 0 {fall}\nvpen pen_src 0 {fall}\nvpenb penb_src 0 {rise}"
    saved = " ".join(f"v({node})" for node in SAVED)
    return f"""* loop bench {name}, {ctx.corner} at {ctx.temp:g} C, vdd {vdd:g} V
{ctx.preamble()}{pll.levels(ROOT)}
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
{pll.kick(vdd)}
.options method=trap
.save {saved} i(vvdd)
.control
set wr_singlescale
set wr_vecnames
tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}
wrdata {name}.txt {saved} i(vvdd)
.endc
.end
"""


def filter_deck(ctx, level, segment=12e-9):
    """The filter alone: the same ramp as the gain deck, then its admittance by AC."""
    vdd = ctx.vdd
    return f"""* loop filter alone at {level:.4g} V
{ctx.preamble()}
vvdd vdd 0 {vdd:.6g}
vvss vss 0 0
vvpre vpre 0 {level:.6g}
vpen pre_en 0 0
vpenb pre_enb 0 {vdd:.6g}
xlf vctrl vpre pre_en pre_enb vdd vss filter
vforce force 0 {pll.forcing(level - 0.05, level + 0.05, segment)}
rforce force vctrl 10
iac 0 vctrl dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
tran 1p {segment + pll.RAMP + 1e-9:.6g} 0 1p
wrdata filter_ramp.txt v(vctrl) i(vforce)
alter rforce 10meg
ac dec 20 100k 100meg
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata filter_ac.txt zr zi
.endc
.end
"""


def pump_deck(ctx, level):
    """Pump currents into vctrl held at level: up alone, down alone, neither."""
    vdd = ctx.vdd
    return f"""* pump current at {level:.4g} V
{ctx.preamble()}
vvdd vdd 0 {vdd:.6g}
vvss vss 0 0
{BIAS}
{PUMP}
vctl vctrl 0 {level:.6g}
vup up 0 {vdd:.6g}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd:.6g}
.control
op
let upon = i(vctl)
print upon
alter vup dc=0
alter vupb dc={vdd:.6g}
alter vdn dc={vdd:.6g}
alter vdnb dc=0
op
let dnon = i(vctl)
print dnon
alter vdn dc=0
alter vdnb dc={vdd:.6g}
op
let idle = i(vctl)
print idle
.endc
.end
"""


def search_deck(ctx, stop):
    """The search state: PFD held in reset and vctrl preset while ref and fb run apart."""
    vdd = ctx.vdd
    fast = FREF * (1 + SEARCH_OFFSET)
    return f"""* search state, fb {SEARCH_OFFSET * 100:g}% fast
{ctx.preamble()}
vvdd vdd 0 {vdd:.6g}
vvss vss 0 0
{BIAS}
{PUMP}
xlf vctrl vpre pre_en pre_enb vdd vss filter
xebr ref_in ref_pfd vdd vss edgebuf
xebf fb_in fb_pfd vdd vss edgebuf
xpfd ref_pfd fb_pfd pfd_rst up upb dn dnb vdd vss pfd
vref ref_src 0 pulse(0 {vdd:.6g} 1n 150p 150p {0.5 / FREF - 150e-12:.6g} {1 / FREF:.6g})
rref ref_src ref_in 50
vfb fb_src 0 pulse(0 {vdd:.6g} 3n 40p 40p {0.5 / fast - 40e-12:.6g} {1 / fast:.6g})
rfb fb_src fb_in 300
vrst pfd_rst 0 {vdd:.6g}
vpen pre_en 0 {vdd:.6g}
vpenb pre_enb 0 0
.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 10p {stop:.6g} 0 10p
wrdata search.txt v(vctrl) v(vpre)
.endc
.end
"""


def edges(wave, node, vdd):
    return measure.crossings(wave["time"], wave[f"v({node})"], vdd / 2, "rise")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--stop", type=float, default=STOP)
    parser.add_argument("--edges", help="write the reference and feedback edge times to this file")
    args = parser.parse_args()
    start = time.time()
    ctx = sim.Context(args.corner, folder=args.dir)
    band = pll.band_for(ctx.corner)
    names = [f"v({node})" for node in SAVED] + ["i(vvdd)"]
    figures = {}

    # search state: the pump must leave the preset alone
    search_stop = (SEARCH_CYCLES + 2) / FREF
    sim.run(search_deck(ctx, search_stop), ctx.folder, "search")
    wave = sim.read_wrdata(ctx.folder / "search.txt", ["v(vctrl)", "v(vpre)"])
    window = wave["time"] > 2 / FREF
    figures["search_vctrl_dev_mv"] = 1e3 * float(np.max(np.abs(wave["v(vctrl)"][window] - wave["v(vpre)"][window])))

    # free-running run up to just past release, PFD held in reset: where does fb land?
    sim.run(loop_deck(ctx, PRERUN_DELAY, None, RELEASE + 14e-9, band, "prerun"), ctx.folder, "prerun")
    wave = sim.read_wrdata(ctx.folder / "prerun.txt", names)
    fb = edges(wave, "fb_pfd", ctx.vdd)
    after = fb[fb > RELEASE + 2e-9]
    if after.size == 0:
        raise measure.MeasureError("no feedback edge after release in the free-running run")
    # the source edge reaches the PFD input later by the source's rise and the edge buffer
    ref = edges(wave, "ref_pfd", ctx.vdd)
    launched = PRERUN_DELAY + np.arange(ref.size) / FREF
    path = float(np.mean(ref - launched))
    target = after[0] - PHASE_ERROR - path
    ref_delay = target - np.floor(target * FREF) / FREF

    # the loop itself
    sim.run(loop_deck(ctx, ref_delay, RELEASE, args.stop, band, "loop"), ctx.folder, "loop")
    wave = sim.read_wrdata(ctx.folder / "loop.txt", names)
    time_axis = wave["time"]
    ref = edges(wave, "ref_pfd", ctx.vdd)
    fb = edges(wave, "fb_pfd", ctx.vdd)
    tank = measure.differential(time_axis, wave["v(xpll.outp)"], wave["v(xpll.outn)"], "rise")
    ref = ref[ref > RELEASE]
    held = measure.held_cycles(ref, fb, tank, RATIO, HOLD_LIMIT)
    paired_ref, error = measure.pair_edges(ref, fb, 0.5 / FREF)
    if held > 0:
        lock_start = ref[ref.size - 1 - held]
        lock_time = lock_start - RELEASE
        window = time_axis >= lock_start
    else:
        lock_time = float("nan")
        window = time_axis >= time_axis[-1] - 20 / FREF
    locked = float(np.mean(wave["v(vctrl)"][window]))
    figures["held_cycles"] = held
    figures["initial_error_ps"] = error[0] * 1e12
    figures["final_error_ps"] = error[-1] * 1e12
    figures["lock_time_ns"] = lock_time * 1e9
    figures["power_mw"] = 1e3 * measure.average_power(time_axis[window], -wave["i(vvdd)"][window], ctx.vdd)
    figures["vctrl_locked_v"] = locked
    figures["band_code"] = band

    # the loop's crossover from its measured parts at the locked control voltage
    kvco, loaded = pll.kvco_measured(ctx, ROOT, band, locked)
    log = sim.run(pump_deck(ctx, locked), ctx.folder, "pump")
    values = sim.meas_values(log)
    icp = 0.5 * (values["upon"] - values["dnon"])
    sim.run(filter_deck(ctx, locked), ctx.folder, "filter")
    ramp = sim.read_wrdata(ctx.folder / "filter_ramp.txt", ["v(vctrl)", "i(vforce)"])
    segment = 12e-9
    bare, _ = measure.ramp_admittance(ramp["time"], -ramp["i(vforce)"], ramp["v(vctrl)"],
                                      segment + 0.15 * pll.RAMP, segment + 0.85 * pll.RAMP, 1 / 3.2e9)
    node = loaded - bare
    sweep = sim.read_wrdata(ctx.folder / "filter_ac.txt", ["zr", "zi"])
    frequency = sweep["time"]
    admittance = 1 / (sweep["zr"] + 1j * sweep["zi"]) + 2j * np.pi * frequency * node
    fc, margin = loopfilter.crossover_sampled(frequency, 1 / admittance, icp, kvco, RATIO, FREF)
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["icp_ua"] = icp * 1e6
    figures["node_cap_ff"] = node * 1e15
    figures["fc_mhz"] = fc / 1e6
    figures["margin_deg"] = margin

    if args.edges:
        header = (f"# generated by benches/loop.py (make loop-edges): rising edge times in s at the\n"
                  f"# PFD inputs of the transistor loop deck, {ctx.corner} at {ctx.temp:g} C, vdd {ctx.vdd:g} V,\n"
                  f"# band {band}, released at {RELEASE:g} s with the reference {PHASE_ERROR * 1e12:g} ps ahead\n")
        rows = "\n".join(f"{r:.6e},{r + e:.6e}" for r, e in zip(paired_ref, error))
        Path(args.edges).write_text(header + "ref_s,fb_s\n" + rows + "\n")

    figures["wall_s"] = time.time() - start
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, measure.MeasureError, loopfilter.LoopError) as problem:
        print(f"loop bench failed: {problem}", file=sys.stderr)
        sys.exit(1)

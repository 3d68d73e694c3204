#!/usr/bin/env python3
"""Monitor bench: the transistor monitor measured in place, calibrated by moncal on its model,
and judged on transistors with the codes that moncal found."""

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

from diavern import inplace, measure, modelsim, montables, ngshared, sim, vernier  # noqa: E402
from diavern.inplace import TABLE_SETTINGS  # noqa: E402
from diavern.montables import (CELLS, CMPS, FB_EDGE, FINE, OFFSET, Q_LOAD, REF_EDGE, SOURCE_OHMS,  # noqa: E402
                               monitor_ports, topology)

CLOCK_OHMS = 4000
TABLE_KEYS = ("ref", "sig", "ref_load", "sig_load", "ref_after", "sig_after", "trim0", "trim1", "trim2", "trim3")
PATH_LOAD = "6f"
MAX_STEP = "5p"
PATH_CASES = (0, 10, -10)
DRIFT = (-40, 125)
EDGES = ROOT / "tests" / "cases" / "loop_edges_tt.csv"
TYPICAL = ROOT / "model" / "monitor_params_tt.txt"

# lean delays in cell delays (about 115 ps at tt), measured on a short chain at the corner
EARLY_LEAN, LATE_LEAN, SHORTEST_LEAN = 1.0, 2.5, 0.7

# latch separation a step from the threshold, one cell delay after the later input (tt), for a
# first estimate where the points sit too close together to give their own slope
EARLY_SLOPE = 0.11

# knob points about each threshold estimate, in steps
SEARCH_OFFSETS = (-0.45, 0.45)
NARROW = 1.0
BRACKET_LIMIT = 2.5

# the comparators' q must be settled within this time of the later input, where the logic's
# falling-edge capture lies
EVALUATION = 4.5e-9
ENERGY_PERIOD = 10e-9
RESET_TAIL = 1.5e-9


class BenchError(RuntimeError):
    pass


def crossings(data, net, vdd, edge="rise", level=0.5):
    return measure.crossings(data["time"], data[net], level * vdd, edge)


def pulses(rises, width, edge, vdd):
    """Points of a PWL source with rising edges at rises, each falling width later."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + width, vdd), (rise + width + edge, 0.0)]
    return points


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def steps_of(values, switches, vdd, edge=10e-12):
    """PWL points of a code pin that takes values[n] from switches[n - 1] on."""
    points = [(0.0, values[0] * vdd)]
    for value, (before, at) in zip(values[1:], zip(values, switches)):
        if value != before:
            points += [(at, before * vdd), (at + edge, value * vdd)]
    points.append((1.0, values[-1] * vdd))
    return points


def code_bits(sel, trim):
    return {"sel1": sel >> 1 & 1, "sel0": sel & 1, **{f"trim{k}": trim >> k & 1 for k in range(4)}}


def edges_after(found, inputs, window):
    """The first of the found edges within window after each input edge, and the found edges
    that follow no input edge."""
    found, inputs = np.asarray(found, dtype=float), np.asarray(inputs, dtype=float)
    taken = []
    for rise in inputs:
        near = found[(found > rise) & (found < rise + window)]
        if near.size == 0:
            raise BenchError(f"no output edge within {window * 1e9:g} ns of the input edge at {rise * 1e9:.3f} ns")
        taken.append(near[0])
    taken = np.array(taken)
    return taken, found[~np.isin(found, taken)]


def read_edges(path):
    rows = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    try:
        table = list(csv.DictReader(rows))
        pairs = [(float(row["ref_s"]), float(row["fb_s"])) for row in table]
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"{path}: need columns ref_s and fb_s of numbers") from None
    if not pairs:
        raise BenchError(f"{path}: no edge pairs")
    return np.array(pairs)


class Stage:
    """Small decks of the input stage alone: its delays, a chain that times the pulses, and the
    replay of recorded edges."""

    def __init__(self, ctx, log):
        self.ctx = ctx
        self.vdd = ctx.vdd
        self.log = log
        self.preamble = ctx.preamble()

    def at_temperature(self, temp):
        """Later decks at another die temperature, with the corner's process and supply."""
        text = Path(self.ctx.header).read_text()
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.M | re.I)
        if count != 1:
            raise BenchError(f"{self.ctx.header} sets no single .temp")
        header = self.ctx.folder / f"header_{temp:g}.spice"
        header.write_text(text)
        self.preamble = f".include {header}\n.include {self.ctx.netlist}\n"

    def head(self, title):
        return (f"* {title}\n{self.preamble}.include {montables.STDCELLS}\n.options method=trap klu\n"
                + montables.supplies(self.vdd))

    def path_stage(self, ref_points, clock_points):
        # every deck places both edge buffers and then the divider stage first, so that they
        # draw the same mismatch as in the monitor deck
        return (f"vref ref_s 0 pwl({pwl_text(ref_points)})\nrref ref_s ref_a {SOURCE_OHMS}\n"
                f"vclk clk_s 0 pwl({pwl_text(clock_points)})\nrclk clk_s clk {CLOCK_OHMS}\n"
                "xebr ref_a ref_m vdrv 0 edgebuf\nxebf fb_a fb_m vdrv 0 edgebuf\n"
                "xdiv clk fb_a fb_b vdrv 0 tspc2\n"
                f"cbr ref_m 0 {PATH_LOAD}\ncbf fb_m 0 {PATH_LOAD}\n"
                + self.input_stage("lo hi hi lo lo lo") + montables.logic_drivers({"cal": "lo", "en": "hi"}))

    @staticmethod
    def input_stage(o1_codes):
        return ("xin ref_m fb_m cal en ir is vmon 0 moninbuf\n"
                f"xo ir is or os {o1_codes} vmon 0 moncell_fine\n"
                "xlr1 or vmon 0 monload\nxlr2 or vmon 0 monload\nxls1 os vmon 0 monload\nxls2 os vmon 0 monload\n")

    def delays(self):
        """Delay from each source to its edge buffer's output with the divider stage clocked at
        200 MHz, and the delay of a fine cell in a chain at difference off."""
        vdd = self.vdd
        start, period = 50e-12, 5e-9
        clock = pulses([start + k * period for k in range(4)], period / 2, FB_EDGE, vdd)
        ref = pulses([0.3e-9], period, REF_EDGE, vdd)
        chain = [montables.pwl("vch", "ch_s", [0.3e-9], FB_EDGE, vdd), f"rch ch_s ch0 {SOURCE_OHMS}"]
        for n in range(1, 6):
            chain += [f"xch{n} ch{n - 1} ch{n - 1} ch{n} chs{n} lo lo hi lo lo lo vmon 0 moncell_fine",
                      f"xchl{n} ch{n} vmon 0 monload", f"xchm{n} chs{n} vmon 0 monload"]
        stop = start + 3 * period + 1.5e-9
        nets = ["ref_m", "fb_m", "ir", "is"] + [f"ch{n}" for n in range(1, 6)]
        deck = (self.head("input stage delays and a cell chain") + self.path_stage(ref, clock) + "\n".join(chain)
                + f"\n.ic v(xdiv.q)={vdd}\n.tran 1p {stop:.6e} 0 {MAX_STEP}\n.control\nrun\n"
                + montables.wrdata(self.ctx.folder, "monitor_stage", nets) + ".endc\n.end\n")
        sim.run(deck, self.ctx.folder, "monitor_stage")
        data = sim.read_wrdata(self.ctx.folder / "monitor_stage.dat", [f"v({net})" for net in nets])
        data = {key.strip("v()") if key != "time" else key: value for key, value in data.items()}
        rises = crossings(data, "fb_m", vdd)
        if rises.size != 2:
            raise BenchError(f"the divider stage gave {rises.size} rising edges on four clock edges")
        fb_delay = rises[1] - (start + 3 * period)
        ref_delay = crossings(data, "ref_m", vdd)[0] - 0.3e-9
        chain = [crossings(data, f"ch{n}", vdd)[0] for n in (2, 5)]
        cell = (chain[1] - chain[0]) / 3
        self.log.write(f"source to edge buffer: ref {ref_delay * 1e12:.2f} ps, fb {fb_delay * 1e12:.2f} ps "
                       f"from the clock edge; fine cell at difference off {cell * 1e12:.2f} ps\n")
        return ref_delay, fb_delay, cell

    def replay(self, pairs, ref_delay, fb_delay):
        """Every recorded pair through the sources and edge buffers, each pair in a slot of its
        own so that the transient keeps a 5 ps step without simulating the quiet of each 10 ns
        period; returns the difference at the edge buffers' outputs of each pair."""
        vdd = self.vdd
        slot = 1.5e-9
        fb_times = slot + fb_delay + slot * np.arange(len(pairs))
        ref_times = fb_times - (pairs[:, 1] - pairs[:, 0]) - ref_delay
        clocks = []
        for rise in fb_times - fb_delay:
            clocks += [rise - slot / 2, rise]
        clock_points = pulses(clocks, slot / 4, FB_EDGE, vdd)
        ref_points = pulses(ref_times, slot / 2, REF_EDGE, vdd)
        stop = fb_times[-1] + 1e-9
        deck = (self.head("recorded loop edges through the input stage") + self.path_stage(ref_points, clock_points)
                + f".ic v(xdiv.q)={vdd}\n.tran 1p {stop:.6e} 0 {MAX_STEP}\n.control\nrun\n"
                + montables.wrdata(self.ctx.folder, "monitor_replay", ["ref_m", "fb_m"]) + ".endc\n.end\n")
        sim.run(deck, self.ctx.folder, "monitor_replay")
        data = sim.read_wrdata(self.ctx.folder / "monitor_replay.dat", ["v(ref_m)", "v(fb_m)"])
        data = {"time": data["time"], "ref_m": data["v(ref_m)"], "fb_m": data["v(fb_m)"]}
        ref, fb = crossings(data, "ref_m", vdd), crossings(data, "fb_m", vdd)
        if ref.size != len(pairs) or fb.size != len(pairs):
            raise BenchError(f"the replay gave {ref.size} reference and {fb.size} feedback edges "
                             f"for {len(pairs)} pairs")
        return fb - ref

    def mode_skew(self):
        """Skew of the input stage's outputs (sig less ref) with one edge on both inputs, in
        calibration and in run: cal high for the first two reference cycles and low for the next
        two, o1 at difference off and trim 8. Returns the skews of the second edge of each."""
        vdd = self.vdd
        period = 10e-9
        rises = [0.3e-9 + k * period for k in range(4)]
        ref = pulses(rises, period / 2, REF_EDGE, vdd)
        switch = rises[1] + 0.75 * period
        cal = [(0.0, vdd), (switch, vdd), (switch + FB_EDGE, 0.0), (1.0, 0.0)]
        stop = rises[-1] + 1.5e-9
        deck = (self.head("input stage skew in calibration and in run")
                + f"vref ref_s 0 pwl({pwl_text(ref)})\nrref ref_s ref_a {SOURCE_OHMS}\nrfb ref_s fb_a {SOURCE_OHMS}\n"
                "xebr ref_a ref_m vdrv 0 edgebuf\nxebf fb_a fb_m vdrv 0 edgebuf\n" + montables.IDLE_DIVIDER
                + f"cbr ref_m 0 {PATH_LOAD}\ncbf fb_m 0 {PATH_LOAD}\n" + self.input_stage(montables.MID_OFF)
                + f"vcal cal_d 0 pwl({pwl_text(cal)})\n" + montables.logic_drivers({"cal": "cal_d", "en": "hi"})
                + f".tran 1p {stop:.6e} 0 {MAX_STEP}\n.control\nrun\n"
                + montables.wrdata(self.ctx.folder, "monitor_mode", ["ref_m", "ir", "is", "cal"])
                + ".endc\n.end\n")
        sim.run(deck, self.ctx.folder, "monitor_mode")
        names = ["ref_m", "ir", "is", "cal"]
        data = sim.read_wrdata(self.ctx.folder / "monitor_mode.dat", [f"v({net})" for net in names])
        data = {"time": data["time"], **{net: data[f"v({net})"] for net in names}}
        inputs = crossings(data, "ref_m", vdd)
        if inputs.size != len(rises):
            raise BenchError(f"the edge buffer gave {inputs.size} edges for {len(rises)} source edges")

        # the select switching between the cycles may put a pulse of its own on an output, which
        # is logged and not taken
        outputs = {}
        for net in ("ir", "is"):
            found = crossings(data, net, vdd)
            outputs[net], stray = edges_after(found, inputs, 1e-9)
            if stray.size:
                self.log.write(f"input stage: a rising edge on {net} at "
                               + ", ".join(f"{time * 1e9:.3f}" for time in stray)
                               + f" ns that no input edge made; cal switches at {switch * 1e9:.3f} ns\n")
        skews = outputs["is"] - outputs["ir"]
        sag = vdd - np.min(data["cal"][data["time"] < switch])
        self.log.write("input stage skew, sig less ref, one edge on both inputs: "
                       + ", ".join(f"{skew * 1e12:+.3f} ps" for skew in skews)
                       + f" (cal high, high, low, low); cal dips {sag * 1e3:.1f} mV at most while high\n")
        return skews[1], skews[3]


class Monitor:
    """The whole transistor monitor in one ngspice session, with every code pin on a source."""

    def __init__(self, ctx, log, netlist_text=None, title="monitor"):
        self.ctx = ctx
        self.vdd = ctx.vdd
        self.log = log
        text = netlist_text if netlist_text is not None else montables.MONITOR.read_text()
        self.ports = monitor_ports(text)
        self.cells, self.comparators, self.stage = topology(text)
        self.monitor_file = ctx.folder / "monitor_level.spice"
        self.monitor_file.write_text(text)
        self.text = text
        self.session = ngshared.Session(ctx.folder, "monitor_session.log")
        self.session.load(self.deck(title))
        self.transients = 0
        self.simulated = 0.0

        # Every source and option as last set, so that a transient asked for again with nothing
        # changed is taken from the earlier run. A search pass whose knobs cannot move repeats
        # the codes of the pass before it exactly.
        self.sources = {}
        self.options = {}
        self.done = {}
        self.reused = 0
        self.iterations = 0

    def deck(self, title):
        vdd = self.vdd
        # Each transient's operating point fails its plain Newton iterations (100 of them, a
        # twentieth of the run) and then converges by gmin stepping, so noopiter goes there first.
        lines = [f"* {title}", self.ctx.preamble().strip(), f".include {montables.STDCELLS}",
                 f".include {self.monitor_file}",
                 ".options method=trap klu noopiter", montables.supplies(vdd).strip(),
                 "vref ref_s 0 pwl(0 0 1 0)", f"rref ref_s ref_a {SOURCE_OHMS}",
                 "vclk clk_s 0 pwl(0 0 1 0)", f"rclk clk_s clk {CLOCK_OHMS}",
                 "xebr ref_a ref_m vdrv 0 edgebuf", "xebf fb_a fb_m vdrv 0 edgebuf", "xdiv clk fb_a fb_b vdrv 0 tspc2",
                 f"cbr ref_m 0 {PATH_LOAD}", f"cbf fb_m 0 {PATH_LOAD}",
                 f"ven en_d 0 pwl(0 {vdd} 1 {vdd})", "vcal cal_d 0 pwl(0 0 1 0)", "vgate gate 0 pwl(0 0 1 0)"]
        nets = []
        for port in self.ports:
            if port in ("ref", "fb"):
                nets.append(f"{port}_m")
            elif port in ("cal", "en") or re.fullmatch(r"q\d+", port):
                nets.append(port)
            elif port == "vdd":
                nets.append("vmon")
            elif port == "vss":
                nets.append("0")
            else:
                nets.append(f"p_{port}")
                lines.append(f"v_{port} p_{port} 0 pwl(0 0 1 0)")
        lines.append("xmon " + " ".join(nets) + " monitor")
        lines += [f"cq{i} q{i} 0 {Q_LOAD}" for i in range(1, 17)]
        lines.append(montables.logic_drivers({"cal": "cal_d", "en": "en_d"}).strip())

        # A source that counts the comparators holding a decision, gated by vgate. Each comparator
        # gets a source of its own: one expression over all 64 nets cost about a tenth of every
        # transient's load time in its derivatives.
        for name in CMPS:
            s, sb, q, qb = (f"v(xmon.x{name}.s)", f"v(xmon.x{name}.sb)", f"v(q{name[1:]})", f"v(xmon.qb{name[1:]})")
            lines.append(f"bdone_{name} done_{name} 0 v=v(gate) * ("
                         f"({s} < {sb} - {0.5 * vdd:g} && {q} > {0.9 * vdd:g} && {qb} < {0.1 * vdd:g}) || "
                         f"({sb} < {s} - {0.5 * vdd:g} && {q} < {0.1 * vdd:g} && {qb} > {0.9 * vdd:g}) ? 1 : 0)")
        lines.append("bdone done 0 v=" + " + ".join(f"v(done_{name})" for name in CMPS))

        # the monitor at rest, so that the operating point needs no gmin stepping at cold
        rest = []
        for net, level in rest_levels(self.text).items():
            rest.append(f"v({net if net in self.ports else 'xmon.' + net})={level * vdd:g}")
        # The rest levels are held as initial conditions, not nodesets: a transient's operating
        # point in the library session leaves every comparator latch at its metastable point
        # with nodesets alone.
        # with q low the divider's output is low at rest and its first clock edge raises it
        rest.append("v(xdiv.q)=0")
        lines.append(".ic " + " ".join(rest))
        lines.append(".end")
        return "\n".join(lines)

    # sources
    def set_source(self, name, points):
        text = pwl_text(points)
        if self.sources.get(name) != text:
            self.session.command(f"alter @{name}[pwl] = [ {text} ]")
            self.sources[name] = text

    def option(self, name, value):
        self.session.command(f"option {name}={value}")
        self.options[name] = value

    def set_codes(self, cell_codes, comparator_codes, switches=None):
        """cell_codes: name -> list of (sel, trim), one a pulse; switches: name -> times between
        them. comparator_codes: name -> code."""
        for name, settings in cell_codes.items():
            bits = [code_bits(*setting) for setting in settings]
            for pin in bits[0]:
                values = [entry[pin] for entry in bits]
                times = switches[name] if switches and len(settings) > 1 else []
                self.set_source(f"v_{name}_{pin}", steps_of(values, times, self.vdd))
        for name, code in comparator_codes.items():
            for bit in range(3):
                level = (code >> bit & 1) * self.vdd
                self.set_source(f"v_{name}_off{bit}", [(0, level), (1, level)])

    def level(self, name, value):
        self.set_source(name, [(0, value), (1, value)])

    def probes(self):
        nets = {"ref_m", "fb_m"}
        for cell in self.cells.values():
            nets.update(cell[key] for key in ("ref_in", "sig_in", "ref_out", "sig_out"))
        names = {net if net in ("ref_m", "fb_m") else f"xmon.{net}" for net in nets}
        for name in CMPS:
            names.update({f"xmon.x{name}.s", f"xmon.x{name}.sb", f"q{name[1:]}"})
        return sorted(names)

    def run(self, name, stop, extra=(), stop_when=None, max_step=MAX_STEP):
        probes = self.probes() + list(extra) + (["done"] if stop_when else [])
        key = (f"{stop:.6e}", max_step, tuple(probes), tuple(stop_when or ()), tuple(sorted(self.sources.items())),
               tuple(sorted(self.options.items())))
        if key in self.done:
            earlier, out = self.done[key]
            self.reused += 1
            self.log.write(f"{name}: every source as in {earlier}, its result reused\n")
            return out
        started = time.process_time()
        # the library cuts long command lines, so the list goes in pieces
        self.session.command("delete all")
        for start in range(0, len(probes), 20):
            self.session.command("save " + " ".join(probes[start:start + 20]))
        self.session.tran("1p", stop, max_step, stop_when)
        out = {"time": self.session.vector("time")}
        for probe in probes:
            vector = re.sub(r"^i\((\w+)\)$", r"\1#branch", probe)
            out[probe[5:] if probe.startswith("xmon.") else probe] = self.session.vector(vector)
        np.savez_compressed(self.ctx.folder / f"{name}.npz", **out)
        self.done[key] = (name, out)
        self.transients += 1
        self.simulated += out["time"][-1]
        iterations = self.session.iterations()
        self.log.write(f"{name}: {out['time'][-1] * 1e9:.2f} ns in {time.process_time() - started:.1f} s, "
                       f"{out['time'].size} points, {iterations - self.iterations} iterations\n")
        self.iterations = iterations
        self.log.flush()
        return out


def rest_levels(text):
    """Logic levels of the monitor level's nets at rest, inputs low."""
    levels = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        master, nets = words[-1], words[1:-1]
        if master.startswith("moncell"):
            levels.update({nets[2]: 0, nets[3]: 0})
        elif master == "moninbuf":
            levels.update({nets[4]: 0, nets[5]: 0})
        elif master == "moncmp":
            levels.update({nets[2]: 0, nets[3]: 1})
    if not levels:
        raise BenchError("the monitor level holds no cells or comparators")
    return levels


class Bench:
    def __init__(self, ctx, log, netlist_text=None, temp=None):
        self.ctx = ctx
        self.vdd = ctx.vdd
        self.log = log
        self.stage = Stage(ctx, log)
        self.monitor = Monitor(ctx, log, netlist_text)
        if temp is not None:
            self.temperature(temp)
        else:
            self.ref_delay, self.fb_delay, self.cell = self.stage.delays()
        self.cells = self.monitor.cells
        self.comparators = self.monitor.comparators
        self.typical = montables.read(TYPICAL)
        self.thresholds = {}

    def temperature(self, temp):
        self.stage.at_temperature(temp)
        self.monitor.option("temp", f"{temp:g}")
        self.ref_delay, self.fb_delay, self.cell = self.stage.delays()
        self.log.write(f"die temperature {temp:g} C from here on\n")

    # timing
    def predicted_arrivals(self, start):
        """Arrival of a rising edge at every net of the line, from the typical table's shape and
        the chain's cell delay at this corner."""
        fine = np.mean([self.typical[f"{name}_ref"] for line in FINE for name in line])
        scale = self.cell / fine
        arrivals = {"ref_m": start + self.ref_delay}
        arrivals[self.monitor.stage["ref"]] = arrivals["ref_m"] + 1.2 * self.cell
        order = OFFSET + [f"c{j}" for j in range(1, 9)] + [name for line in FINE for name in line]
        for name in order:
            cell = self.cells[name]
            arrivals[cell["ref_out"]] = arrivals[cell["ref_in"]] + self.typical[f"{name}_ref"] * scale
        return arrivals

    def rises(self, runs, net):
        """First rising crossing of a net in each run."""
        times = []
        for n, data in enumerate(runs):
            found = crossings(data, net, self.vdd)
            if found.size != 1:
                raise BenchError(f"{net}: {found.size} rising edges in run {n + 1}, expected 1")
            times.append(found[0])
        return np.array(times)

    def cal_runs(self, name, cell_codes, comparator_codes, count, stop_after, until=None, early=()):
        """One rising edge from the reference source with cal high in each run, each cell in its
        setting of that run. The input stage takes about 3.6 ns at tt to reset after a falling
        edge, so every edge gets a transient of its own from the operating point. The runs
        numbered in early (from 0) end once the line ends have risen."""
        vdd = self.vdd
        start = 50e-12
        arrivals = self.predicted_arrivals(start)
        self.monitor.level("vcal", vdd)
        self.monitor.set_source("vref", pulses([start], 5e-9, REF_EDGE, vdd))
        self.monitor.level("vclk", 0.0)
        runs = []
        for n in range(count):
            self.monitor.set_codes({cell: [settings[n]] for cell, settings in cell_codes.items()},
                                   comparator_codes)
            last = arrivals[until] if until else max(arrivals.values())
            if n not in early:
                runs.append(self.monitor.run(f"{name}_{n + 1}", last + stop_after))
                continue

            # The run stops at the first point where the latest line ends are high, which leaves
            # the points before it as in the whole run. Where some other net has not risen by
            # then, the run is repeated to its end.
            conditions = [f"v(xmon.{net}) > {0.6 * vdd:g}" for net in self.latest_ends(arrivals)]
            data = self.monitor.run(f"{name}_{n + 1}", last + stop_after, stop_when=conditions)
            if not self.all_risen(data):
                self.log.write(f"{name}_{n + 1}: a net had not risen where the line ends had, run again in full\n")
                data = self.monitor.run(f"{name}_{n + 1}", last + stop_after)
            runs.append(data)
        return runs

    def latest_ends(self, arrivals, count=2):
        """Both outputs of the count line-end cells whose reference outputs arrive last."""
        inputs = {cell[key] for cell in self.cells.values() for key in ("ref_in", "sig_in")}
        ends = sorted((cell for cell in self.cells.values() if cell["ref_out"] not in inputs),
                      key=lambda cell: arrivals[cell["ref_out"]])
        return [cell[key] for cell in ends[-count:] for key in ("ref_out", "sig_out")]

    def all_risen(self, data):
        nets = {cell[key] for cell in self.cells.values() for key in ("ref_in", "sig_in", "ref_out", "sig_out")}
        return all(crossings(data, net, self.vdd).size for net in nets)

    def step_here(self):
        """A quarter of c1's difference at the present temperature, from two edges that stop once
        they have left c1."""
        cell = self.cells["c1"]
        codes = {name: [(0b00, 8), (0b11, 8)] for name in CELLS}
        runs = self.cal_runs("step", codes, {name: 4 for name in CMPS}, 2, 0.1e-9, cell["ref_out"])
        sig = self.rises(runs, cell["sig_out"]) - self.rises(runs, cell["sig_in"])
        return (sig[1] - sig[0]) / 4

    def delays_by_pulse(self, runs):
        rises = {}
        nets = {cell[key] for cell in self.cells.values() for key in ("ref_in", "sig_in", "ref_out", "sig_out")}
        for net in nets:
            rises[net] = self.rises(runs, net)
        delays = {}
        for name, cell in self.cells.items():
            ref = rises[cell["ref_out"]] - rises[cell["ref_in"]]
            sig = rises[cell["sig_out"]] - rises[cell["sig_in"]]
            delays[name] = list(zip(ref, sig))
        return delays, rises

    def taps(self, runs):
        """Skew, crossings and latch separation (sb - s) of every comparator in each run."""
        out = {}
        for name, nets in self.comparators.items():
            ref = self.rises(runs, nets["ref"])
            sig = self.rises(runs, nets["sig"])
            out[name] = dict(skew=sig - ref, later=np.maximum(ref, sig), first=np.minimum(ref, sig),
                             separation=[data[f"x{name}.sb"] - data[f"x{name}.s"] for data in runs],
                             time=[data["time"] for data in runs])
        return out

    def leans(self, tap, delay):
        return np.array([inplace.lean_at(time, separation, later, delay) for time, separation, later in
                         zip(tap["time"], tap["separation"], tap["later"])])

    # the tables
    def tables(self):
        count = len(TABLE_SETTINGS)
        try:
            loaded = inplace.alternate_loaded(self.cells)
        except inplace.InPlaceError as error:
            raise BenchError(str(error)) from None
        codes = {name: list(TABLE_SETTINGS) + [inplace.ALTERNATE_ON if loaded[name] else inplace.ALTERNATE_OFF]
                 for name in CELLS}
        # the first pulse seeds the threshold search, the second gives early leans and the fourth
        # the decision time, so only the others may end with the edge
        runs = self.cal_runs("tables", codes, {name: 4 for name in CMPS}, count + 1, 0.1e-9, early=(2, 4, 5, 6))
        delays, rises = self.delays_by_pulse(runs)
        tables = {}
        for name in CELLS:
            try:
                tables[name] = inplace.cell_table(dict(zip(TABLE_SETTINGS, delays[name][:count])),
                                                  delays[name][count], loaded[name])
            except inplace.InPlaceError as error:
                raise BenchError(f"cell {name}: {error}") from None
        spread = max(entry["ref_spread"] for entry in tables.values())
        self.log.write(f"reference paths over the pulses that leave them alone: spread {spread * 1e12:.3f} ps at most\n")

        # the input stage in calibration, and the comparators near their null in the first two pulses
        ref_m = self.rises(runs, "ref_m")[0]
        self.inbuf_cal = (rises[self.monitor.stage["ref"]][0] - ref_m, rises[self.monitor.stage["sig"]][0] - ref_m)
        taps = self.taps(runs)
        self.first_points = {name: (tap["skew"][:2], self.leans(tap, EARLY_LEAN * self.cell)[:2])
                             for name, tap in taps.items()}
        self.null_skews = {name: tap["skew"][0] for name, tap in taps.items()}
        self.first_run = {name: points[:1] for name, points in self.points(runs[:1]).items()}

        # decision time where every comparator is far from its threshold (trim 12, q rising)
        decisions = []
        for name, tap in taps.items():
            # the latch's sides a half supply apart, because q may already hold a one from the
            # operating point
            time_axis = tap["time"][3]
            apart = time_axis[(time_axis > tap["later"][3]) & (np.abs(tap["separation"][3]) > 0.5 * self.vdd)]
            if apart.size:
                decisions.append(apart[0] - tap["later"][3])
        if len(decisions) < len(CMPS) // 2:
            raise BenchError(f"only {len(decisions)} comparators decided within the run at trim 12")
        self.decision = float(np.mean(decisions))
        self.step = tables["c1"]["sig_load"] / 4
        self.fine_step = float(np.mean([tables[name]["sig_load"] for line in FINE for name in line]))
        self.log.write(f"step {self.step * 1e12:.4f} ps (a quarter of c1's difference), fine difference "
                       f"{self.fine_step * 1e12:.4f} ps, decision {self.decision * 1e12:.1f} ps\n")
        self.log.write("cell tables (ps): " + " ".join(TABLE_KEYS) + "\n")
        for name in CELLS:
            entry = tables[name]
            self.log.write(f"  {name:5s} " + " ".join(f"{entry[key] * 1e12:8.3f}" for key in TABLE_KEYS) + "\n")
        self.tables_measured = tables
        return tables

    # thresholds
    def search(self, name, home, comparator_codes, estimates, base_skews, tables, knob_sels):
        """One pass for all 16 comparators at once, each on its own taps: the cells f_j_1 and f_j_3
        of each line move the skews at taps 2 and 4 to points about each estimate. base_skews are
        the tap skews at the home codes. Returns each comparator's points."""
        count = len(SEARCH_OFFSETS)
        codes = {cell: [home[cell]] * count for cell in CELLS}
        for line in range(8):
            first, third = FINE[line][0], FINE[line][2]
            k2, k4 = CMPS[2 * line], CMPS[2 * line + 1]
            first_choices = inplace.knob_choices(tables[first], home[first], knob_sels)
            third_choices = inplace.knob_choices(tables[third], home[third], knob_sels)
            codes[first], codes[third] = [], []
            for offset in SEARCH_OFFSETS:
                setting, shift = inplace.nearest_choice(
                    first_choices, estimates[k2] + offset * self.step - base_skews[k2])
                codes[first].append(setting)
                want = estimates[k4] + offset * self.step - base_skews[k4] - shift
                setting, _ = inplace.nearest_choice(third_choices, want)
                codes[third].append(setting)
        runs = self.cal_runs(name, codes, comparator_codes, count, (LATE_LEAN + 0.3) * self.cell)
        return self.points(runs)

    def points(self, runs):
        taps = self.taps(runs)
        return {name: [dict(time=tap["time"][n], separation=tap["separation"][n], later=tap["later"][n],
                            skew=tap["skew"][n]) for n in range(len(runs))] for name, tap in taps.items()}

    def bracket(self, points):
        """Threshold between the two closest points on either side, from the leans at the latest
        delay where both still lie within half a supply of the middle."""
        skews = np.array([point["skew"] for point in points])
        best = None
        for delay in np.linspace(SHORTEST_LEAN, LATE_LEAN, 10) * self.cell:
            if any(point["later"] + delay > point["time"][-1] for point in points):
                break
            leans = np.array([inplace.lean_at(point["time"], point["separation"], point["later"], delay)
                              for point in points])
            try:
                zero, (low, high) = inplace.lean_zero(skews, leans)
            except inplace.InPlaceError:
                continue
            pair = [leans[np.argmin(np.abs(skews - low))], leans[np.argmin(np.abs(skews - high))]]
            if best is None or max(abs(pair[0]), abs(pair[1])) < 0.5 * self.vdd:
                best = (zero, (low, high))
        if best is None:
            side = np.mean([inplace.lean_at(point["time"], point["separation"], point["later"],
                                            SHORTEST_LEAN * self.cell) for point in points])
            raise inplace.InPlaceError("the points do not bracket the threshold", side)
        return best

    def thresholds_by_search(self, label, home, comparator_codes, estimates, base_skews, tables, knob_sels,
                             seed=None, reach=False):
        """Passes until every comparator is bracketed; one that is not moves past the side its
        points lie on. With reach, a comparator that its knobs cannot bring to its threshold keeps
        the estimate from its leans and is returned as not measured."""
        gathered = {name: list(seed[name]) if seed else [] for name in CMPS}
        results, brackets = {}, {}
        for attempt in range(3):
            points = self.search(f"{label}_{attempt + 1}", home, comparator_codes, estimates, base_skews, tables,
                                 knob_sels)
            missing = []
            for name in CMPS:
                gathered[name] += points[name]
                try:
                    results[name], brackets[name] = self.bracket(gathered[name])
                    if brackets[name][1] - brackets[name][0] > NARROW * self.step:
                        missing.append(name)
                        estimates[name] = results[name]
                except inplace.InPlaceError as error:
                    missing.append(name)
                    skews = [point["skew"] for point in gathered[name]]
                    side = error.args[1] if len(error.args) > 1 else 0.0
                    estimates[name] = (min(skews) - 0.8 * self.step) if side > 0 else (max(skews) + 0.8 * self.step)
            if not missing:
                break
            self.log.write(f"{label}: {', '.join(missing)} not bracketed in pass {attempt + 1}\n")
        else:
            missing = [name for name in missing if name not in results]
            if missing and not reach:
                raise BenchError(f"{label}: comparators {', '.join(missing)} not bracketed on their own taps")
            for name in missing:
                skews = np.array([point["skew"] for point in gathered[name]])
                leans = np.array([inplace.lean_at(point["time"], point["separation"], point["later"],
                                                  EARLY_LEAN * self.cell) for point in gathered[name]])
                results[name] = inplace.early_estimate(skews, leans, EARLY_SLOPE * self.vdd / self.step,
                                                       0.3 * self.step)
                brackets[name] = (results[name], results[name])
                self.log.write(f"{name}: its knobs reach {skews.min() / self.step:+.2f} to {skews.max() / self.step:+.2f}"
                               f" steps, its threshold lies beyond; estimate {results[name] / self.step:+.2f} steps "
                               "from its early leans, not measured in place\n")
            self.unmeasured = self.unmeasured | set(missing)
        for name in CMPS:
            width = (brackets[name][1] - brackets[name][0]) / self.step
            if width > BRACKET_LIMIT:
                raise BenchError(f"{name}: {label} threshold bracketed only within {width:.2f} steps")
        self.log.write(f"{label} thresholds on their own taps (steps), with the bracket: "
                       + ", ".join(f"{name} {results[name] / self.step:+.3f} [{brackets[name][0] / self.step:+.2f}, "
                                   f"{brackets[name][1] / self.step:+.2f}]" for name in CMPS) + "\n")
        return results

    def calibration_thresholds(self, tables, codes=None):
        """Thresholds in the calibration configuration (every cell at difference off, trim 8) at
        each comparator's code (4 unless given)."""
        codes = codes or {name: 4 for name in CMPS}
        home = {name: (0b00, 8) for name in CELLS}
        estimates = {}
        for name in CMPS:
            skew, lean = self.first_points[name]
            skew, lean = skew[:1], lean[:1]
            estimates[name] = (inplace.early_estimate(skew, lean, EARLY_SLOPE * self.vdd / self.step, 0.3 * self.step)
                               + self.code_offset(name, codes[name]))
        seed = self.first_run if all(code == 4 for code in codes.values()) else None
        return self.thresholds_by_search("calibration", home, codes, estimates, self.null_skews, tables,
                                         (0b00, 0b01, 0b10), seed, reach=True)

    def code_offset(self, name, code):
        """The typical table's shift of a threshold from code 4, scaled by the step."""
        typical_step = np.mean([self.typical[f"{cell}_sig_load"] for line in FINE for cell in line])
        shift = self.typical[f"{name}_code{code}"] - self.typical[f"{name}_code4"]
        return shift * self.fine_step / typical_step

    # the model and moncal
    def parameters(self, tables, measured):
        values = {}
        for name in CELLS:
            for key in TABLE_KEYS:
                values[f"{name}_{key}"] = tables[name][key]
        for name in CMPS:
            for code in range(8):
                if (name, code) in measured:
                    values[f"{name}_code{code}"] = measured[(name, code)]
                else:
                    values[f"{name}_code{code}"] = measured[(name, 4)] + self.code_offset(name, code)
            values[f"{name}_delay"] = self.decision
        # the measuring path's values do not enter the calibration, which runs with cal high
        values["inbuf_cal_ref"], values["inbuf_cal_sig"] = self.inbuf_cal
        values["inbuf_ref"], values["inbuf_sig"] = self.inbuf_cal
        return values

    def moncal(self, values, round_number):
        path = self.ctx.folder / f"monitor_params_{round_number}.txt"
        title = (f"monitor tables measured in place by benches/monitor.py, {self.ctx.process} "
                 f"{self.ctx.temp:g} C {self.vdd:g} V")
        montables.write(path, values, title)
        folder = self.ctx.folder / "moncal"
        folder.mkdir(exist_ok=True)
        if not hasattr(self, "moncal_command"):
            self.moncal_command = modelsim.build(ROOT, "monitor_calibration", folder, "icarus", logic=True,
                                                 bench=ROOT / "tests" / "cases" / "monitor_calibration.sv")
        text = modelsim.run(self.moncal_command, {"monitor_params": path}, folder, f"moncal_{round_number}")
        done, fail, element = modelsim.record(text, "result")
        cycles = modelsim.record(text, "cycles")[0]
        if fail != "0" or done != "1":
            number = int(element)
            named = CELLS[number] if number < len(CELLS) else CMPS[number - len(CELLS)]
            raise BenchError(f"moncal flagged a failure on the measured tables at {named} (element {element})")
        sel, trim, off = modelsim.record(text, "codes")
        try:
            cells, comparators = inplace.decode(sel, trim, off)
        except inplace.InPlaceError as error:
            raise BenchError(f"moncal's codes: {error}") from None
        self.log.write(f"moncal round {round_number}: done in {cycles} cycles\n  trims "
                       + " ".join(f"{name}={cells[name][1]}" for name in CELLS) + "\n  codes "
                       + " ".join(f"{name}={comparators[name]}" for name in CMPS) + "\n")
        return cells, comparators

    def calibrate(self):
        tables = self.tables()
        self.unmeasured = set()
        found = self.calibration_thresholds(tables)
        measured = {(name, 4): found[name] for name in CMPS}
        natural = inplace.tap_skews(tables, {name: (0b00, 8) for name in CELLS},
                                    self.inbuf_cal[1] - self.inbuf_cal[0])
        self.log.write("tap skews in calibration with every cell at difference off and trim 8 (steps): "
                       + " ".join(f"{name} {value / self.step:+.2f}" for name, value in zip(CMPS, natural)) + "\n")
        for round_number in range(1, 4):
            cells, comparators = self.moncal(self.parameters(tables, measured), round_number)
            if self.unmeasured:
                raise BenchError("moncal ended, but the thresholds of " + ", ".join(sorted(self.unmeasured))
                                 + " were estimated, not measured in place")
            missing = {name: code for name, code in comparators.items() if (name, code) not in measured}
            if not missing:
                break
            if round_number == 3:
                raise BenchError("moncal loads comparator codes whose thresholds were not measured in place: "
                                 + ", ".join(f"{name} code {code}" for name, code in missing.items()))
            self.log.write("measuring in place the codes that moncal loaded: "
                           + ", ".join(f"{name} code {code}" for name, code in missing.items()) + "\n")
            codes = {name: missing.get(name, 4) for name in CMPS}
            extra = self.calibration_thresholds(tables, codes)
            measured.update({(name, code): extra[name] for name, code in missing.items()})
        self.measured = measured
        return tables, cells, comparators

    # the calibrated monitor on transistors
    def operating_thresholds(self, tables, cells, comparators):
        """Thresholds on each comparator's own taps with the cells that drive them (f_j_2, f_j_4)
        and the comparator in their operating codes, in the calibration configuration, with
        f_j_1 and f_j_3 reversed so that the taps sit near their thresholds."""
        home = {}
        for name in CELLS:
            if name in OFFSET or name.startswith("c"):
                home[name] = (0b00, cells[name][1])
            elif name.endswith(("_2", "_4")):
                home[name] = cells[name]
            else:
                home[name] = (0b10, cells[name][1])
        stage = self.inbuf_cal[1] - self.inbuf_cal[0]
        base = dict(zip(CMPS, inplace.tap_skews(tables, home, stage)))
        estimates = {name: self.measured[(name, comparators[name])] for name in CMPS}
        return self.thresholds_by_search("operating", home, comparators, estimates, base, tables, (0b00, 0b10))

    def operating(self, cells, comparators, targets):
        """One edge pair a run from the reference source and the divider stage at the given
        differences (s at the edge buffers' outputs), with the found codes and cal low."""
        vdd = self.vdd
        self.monitor.set_codes({name: [cells[name]] for name in CELLS}, comparators)
        self.monitor.level("vcal", 0.0)
        clocks = [50e-12]
        fb_edge = clocks[0] + self.fb_delay
        self.monitor.set_source("vclk", pulses(clocks, 2.5e-9, FB_EDGE, vdd))
        latency = max(self.predicted_arrivals(0.0).values()) - self.ref_delay
        cases = []
        for n, target in enumerate(targets):
            ref_start = fb_edge - target - self.ref_delay
            if ref_start < 0:
                raise BenchError("a reference edge would have to start before time 0")
            self.monitor.set_source("vref", pulses([ref_start], 5e-9, REF_EDGE, vdd))
            last = max(fb_edge, ref_start + self.ref_delay)
            opens = last + latency + 0.1e-9
            # the gate is a unit weight, so that done counts comparators at any supply
            self.monitor.set_source("vgate", [(0, 0), (opens, 0), (opens + 10e-12, 1.0), (1, 1.0)])
            data = self.monitor.run(f"operating_{n + 1}", last + latency + EVALUATION,
                                    stop_when=[f"v(done) > {len(CMPS) - 0.5}"])
            ref, fb = self.rises([data], "ref_m")[0], self.rises([data], "fb_m")[0]
            taps = self.taps([data])
            # The run stops where the last comparator has decided, and its q and latch may not have
            # reached the rails in that step, so each bit comes from the side its latch leans to.
            bits = []
            for name in CMPS:
                apart = data[f"x{name}.sb"][-1] - data[f"x{name}.s"][-1]
                if abs(apart) < 0.2 * vdd:
                    raise BenchError(f"pair {n + 1}: {name} has not decided by {data['time'][-1] * 1e9:.2f} ns")
                bits.append(int(apart > 0))
            try:
                settled = vernier.resolved_at(data["time"], [data[f"q{k}"] for k in range(1, 17)], vdd, 0.4)
            except vernier.VernierError as error:
                raise BenchError(f"pair {n + 1}: {error}") from None
            cases.append(dict(difference=fb - ref, bits=bits, settled=settled - max(ref, fb),
                              offsets={name: taps[name]["skew"][0] - (fb - ref) for name in CMPS}))
        self.monitor.level("vgate", 0.0)
        return cases

    def active_power(self):
        """One 100 MHz period at a zero difference, from just before the rising edges: the
        power, and the time from the falling reference edge until the last taps are low."""
        vdd = self.vdd
        clocks = [1.05e-9, 6.05e-9]
        ref_start = clocks[0] + self.fb_delay - self.ref_delay
        self.monitor.set_source("vclk", pulses(clocks, 2.5e-9, FB_EDGE, vdd))
        self.monitor.set_source("vref", pulses([ref_start], 5e-9, REF_EDGE, vdd))
        # the run goes on past the period, so that a reset up to the row's 5 ns after the falling
        # reference edge is still seen
        data = self.monitor.run("power", ref_start + ENERGY_PERIOD + RESET_TAIL, extra=["i(vmon)"],
                                max_step="100p")
        time_axis, current = data["time"], -data["i(vmon)"]
        begin = ref_start - 0.1e-9
        keep = (time_axis >= begin) & (time_axis <= begin + ENERGY_PERIOD)
        power = measure.average_power(time_axis[keep], current[keep], vdd)
        falls = crossings(data, "ref_m", vdd, "fall")
        if falls.size != 1:
            raise BenchError(f"{falls.size} falling reference edges in the power period")
        reset = []
        for net in ("r_f8_4", "s_f8_4"):
            low = crossings(data, net, vdd, "fall", 0.1)
            low = low[low > falls[0]]
            if low.size == 0:
                raise BenchError(f"{net} is not low again within the period")
            reset.append(low[0] - falls[0])
        return power, max(reset)

    def idle_power(self):
        vdd = self.vdd
        self.monitor.level("ven", 0.0)
        self.monitor.set_source("vref", pulses([0.3e-9], 5e-9, REF_EDGE, vdd))
        self.monitor.set_source("vclk", pulses([0.05e-9, 5.05e-9], 2.5e-9, FB_EDGE, vdd))
        data = self.monitor.run("idle", 10.3e-9, extra=["i(vmon)"], max_step="100p")
        self.monitor.level("ven", vdd)
        keep = data["time"] >= 0.3e-9
        return measure.average_power(data["time"][keep], -data["i(vmon)"][keep], vdd)

    def judge(self, tables, cells, comparators, replay_pairs=None, path_cases=PATH_CASES):
        """Thresholds of the calibrated monitor at its inputs: each comparator's threshold on its
        own taps less the skew its path adds in operation, taken from the pair nearest it."""
        own = self.operating_thresholds(tables, cells, comparators)
        codes = {name: cells[name] for name in CELLS}
        predicted_offsets = inplace.tap_skews(tables, codes)
        predicted = np.array([own[name] for name in CMPS]) - predicted_offsets
        targets = [case * self.step for case in path_cases]
        check = None
        if replay_pairs is not None:
            differences = replay_pairs[:, 1] - replay_pairs[:, 0]
            inside = np.abs(differences) < 15.5 * self.step
            distance = np.min(np.abs(differences[:, None] - predicted[None, :]), axis=1)
            candidates = np.nonzero(inside & (distance > 0.15 * self.step))[0]
            if candidates.size:
                check = int(candidates[np.argmin(distance[candidates])])
                targets.append(float(differences[check]))
        cases = self.operating(cells, comparators, targets)
        levels = []
        for k, name in enumerate(CMPS):
            nearest = min(cases, key=lambda case: abs(case["difference"] - (own[name] - case["offsets"][name])))
            levels.append(own[name] - nearest["offsets"][name])
            spread = np.ptp([case["offsets"][name] for case in cases]) / self.step
            self.log.write(f"{name}: skew of its path {nearest['offsets'][name] / self.step:+.3f} steps "
                           f"(spread over the pairs {spread:.3f}), threshold {levels[-1] / self.step:+.3f} steps\n")
        levels = np.array(levels)

        # every pair's bits must agree with the thresholds wherever it is clear of them
        for n, case in enumerate(cases):
            for k, (level, bit) in enumerate(zip(levels, case["bits"])):
                if abs(case["difference"] - level) > 0.1 * self.step and bit != int(case["difference"] > level):
                    raise BenchError(f"pair {n}: k{k + 1} read {bit} at {case['difference'] / self.step:+.2f} "
                                     f"steps against a threshold at {level / self.step:+.2f}")
        return levels, cases, check


def run_bench(args, ctx, log, netlist_text=None):
    figures = {}
    bench = Bench(ctx, log, netlist_text, DRIFT[0] if args.drift else None)
    tables, cells, comparators = bench.calibrate()

    # untrimmed: every comparator and cell in place, the codes at mid-scale
    mid = {name: (0b10 if name in OFFSET else 0b01, 8) for name in CELLS}
    untrimmed = np.array([bench.measured[(name, 4)] for name in CMPS]) - inplace.tap_skews(tables, mid)
    figures["inl_untrimmed_steps"] = vernier.inl(untrimmed / bench.step)

    if args.drift:
        bench.temperature(DRIFT[1])
        calibrated = bench.step
        bench.step = bench.step_here()
        log.write(f"step {calibrated * 1e12:.4f} ps at {DRIFT[0]} C, {bench.step * 1e12:.4f} ps at {DRIFT[1]} C, "
                  "where the readings are judged\n")

    if args.replay:
        pairs = read_edges(args.replay)
        cases = bench.operating(cells, comparators, list(pairs[:, 1] - pairs[:, 0]))
        errors = []
        for n, case in enumerate(cases):
            reading = vernier.reading(case["bits"])
            truth = float(np.clip(case["difference"] / bench.step, -16, 16))
            errors.append(abs(reading - truth))
            print(f"pair {n + 1}: difference {case['difference'] / bench.step:+8.3f} steps, reading {reading:+3d}, "
                  f"error {errors[-1]:.3f} steps")
        figures["step_ps"] = bench.step * 1e12
        figures["replay_whole_error_steps"] = max(errors)
        return figures

    pairs = read_edges(EDGES) if not (args.drift or args.cases) else None
    levels, cases, check = bench.judge(tables, cells, comparators, pairs,
                                                      PATH_CASES if not (args.drift or args.cases) else (0,))
    step = bench.step
    figures["step_ps"] = step * 1e12
    figures["span_error_steps"] = inplace.span_error(levels, step)
    for k, level in enumerate(levels):
        figures[f"threshold_k{k + 1}_steps"] = level / step
    trim_share, offset_share = inplace.code_shares([cells[name][1] for name in CELLS],
                                                   [comparators[name] for name in CMPS])
    figures["code_share_trim"] = trim_share
    figures["code_share_offset"] = offset_share

    if args.cases:
        figures.update(case_figures(levels / step))
    elif not args.drift:
        paths = cases[:len(PATH_CASES)]
        for case, target in zip(paths, PATH_CASES):
            log.write(f"path case {target:+d} steps: difference {case['difference'] / step:+.3f} steps, bits "
                      f"{case['bits']}, reading {vernier.reading(case['bits']):+d}, decided "
                      f"{case['settled'] * 1e9:.2f} ns after the later edge\n")
        figures["path_reading_error_steps"] = vernier.reading_error([case["bits"] for case in paths],
                                                                    [case["difference"] for case in paths], step)
        differences = bench.stage.replay(pairs, bench.ref_delay, bench.fb_delay)
        readings, errors = inplace.reading_errors(levels, differences, step)
        log.write("replay: each recorded pair through the 50 ohm source, the divider stage and both edge "
                  "buffers in one transient of the input stage, read against the thresholds measured above; "
                  "a difference beyond the span counts as its error from the end it must read (+-16)\n")
        for n, (difference, reading, error) in enumerate(zip(differences, readings, errors)):
            log.write(f"  pair {n}: {difference / step:+8.3f} steps, reading {reading:+3d}, error {error:.3f}\n")
        figures["replay_error_steps"] = float(np.max(errors))
        calibrating, running = bench.stage.mode_skew()
        figures["inbuf_mode_skew_steps"] = (running - calibrating) / step
        if check is not None:
            case = cases[-1]
            expected = inplace.reading_errors(levels, [case["difference"]], step)[0][0]
            got = vernier.reading(case["bits"])
            log.write(f"replay check: pair {check} through the whole monitor at {case['difference'] / step:+.3f} "
                      f"steps read {got:+d}, the thresholds give {expected:+d}\n")
            if got != expected:
                raise BenchError(f"replay pair {check} read {got:+d} on the whole monitor, {expected:+d} "
                                 "from the thresholds")
        power, reset = bench.active_power()
        figures["power_active_uw"] = power * 1e6
        figures["power_idle_uw"] = bench.idle_power() * 1e6
        figures["line_reset_ns"] = reset * 1e9
        figures["coarse_to_fine_ratio"] = (np.mean([tables[f"c{j}"]["sig_load"] for j in range(1, 9)])
                                           / bench.fine_step)
        figures["monitor_mosfets"] = mosfet_count(ctx.netlist, bench.monitor.text)
    log.write(f"{bench.monitor.transients} transients of the whole monitor, {bench.monitor.simulated * 1e9:.1f} ns "
              f"simulated, {bench.monitor.reused} more taken from identical earlier ones\n")
    return figures


def case_figures(levels):
    """Deviations of the drawn cases' thresholds from the straight line through all 16."""
    index = np.arange(levels.size)
    slope, intercept = np.polyfit(index, levels, 1)
    deviation = levels - (intercept + slope * index)
    return {
        "loads_span_steps": abs(deviation[3]),
        "loads_half_span_steps": abs(deviation[2]),
        "span_end_steps": abs(deviation[5]),
        "span_half_steps": abs(deviation[4]),
        "coarse_mean_steps": abs(float(np.mean(deviation[8:]))),
        "coarse_worst_steps": float(np.max(np.abs(deviation[6:]))),
    }


def mosfet_count(netlist, level_text):
    """MOSFETs in one monitor, through its hierarchy."""
    text = (Path(netlist).read_text() + "\n" + level_text).replace("\n+", " ")
    bodies, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            bodies[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            master = next((w for w in words[1:] if "=" not in w and w.startswith("sg13_lv_")), None)
            if master is None:
                master = [w for w in words if "=" not in w][-1]
            bodies[current].append(master)

    def count(name):
        if name.startswith("sg13_lv_"):
            return 1
        if name not in bodies:
            raise BenchError(f"no subckt {name} in the netlist")
        return sum(count(child) for child in bodies[name])

    return count("monitor")


def cpu_used(started):
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (f"cpu {time.process_time() - started:.1f} s in this process (the session included), "
            f"{children.ru_utime + children.ru_stime:.1f} s in the batch decks and Icarus\n")


def main():
    parser = sim.corner_arguments(argparse.ArgumentParser())
    parser.add_argument("--drift", action="store_true",
                        help=f"calibrate at {DRIFT[0]} C and judge at {DRIFT[1]} C, at the corner's process and supply")
    parser.add_argument("--cases", action="store_true", help="the drawn deviations of a copy of the monitor")
    parser.add_argument("--replay", help="after calibration, every edge pair of this file through the whole monitor")
    args = parser.parse_args()
    ctx = sim.context_from(args)
    started = time.process_time()
    with open(ctx.folder / "monitor_bench.txt", "w") as log:
        try:
            text = None
            if args.cases:
                from diavern import moncases
                text = moncases.deviated_monitor(ctx.netlist, log)
            figures = run_bench(args, ctx, log, text)
        except (BenchError, sim.SimError, measure.MeasureError, montables.TableError, modelsim.ModelError,
                inplace.InPlaceError, vernier.VernierError) as error:
            log.write(f"error: {error}\n" + cpu_used(started))
            print(f"monitor bench: {error}", file=sys.stderr)
            sys.exit(1)
        log.write(cpu_used(started))
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"monitor bench: {name} is not finite", file=sys.stderr)
            sys.exit(1)
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

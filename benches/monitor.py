#!/usr/bin/env python3
"""Monitor bench: step, untrimmed INL, thresholds, comparator offsets, the reading on the
real input paths, and power."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from diavern import measure, montables, sim, vernier  # noqa: E402
from diavern.montables import (FB_EDGE, FINE, Q_LOAD, REF_EDGE, SOURCE_OHMS, cell_codes,  # noqa: E402
                               dummy_inputs, monitor_ports, normal_codes)

PERIOD = 10e-9
DECISION_MARGIN = 0.25
RISE = 0.3e-9

# tap run: one rising edge, fb aligned with ref at the edge buffers' outputs. Steps of 5 ps
# move the tap skews by at most 0.12 ps against steps of 2 ps (tt).
LINE_STEP = 5e-12

# comparator deck: bisection on the input skew, one short tran a pass, q read 0.9 ns after the
# edges; the last pass ends once every comparator has resolved
CMP_CODES = (0, 4, 7)
CMP_RISE = 0.05e-9
CMP_STOP = 1.0e-9
CMP_SPAN = 16e-12
CMP_PASSES = 8
RESOLVE_STOP = 3.75e-9
RESOLVE_STEPS = 0.01

# cell deck: difference on, and trims at the ends of their range
CELL_CASES = (("fine", 0b01, 8), ("coarse", 0b01, 8), ("fine", 0, 0), ("fine", 0, 15),
              ("coarse", 0, 0), ("coarse", 0, 15))
CELL_STOP = 1.5e-9

# real input paths: fb from a divider stage at 200 MHz, whose clock resistor stands for the
# output of the stage ahead, and each edge buffer loaded like the PLL's other branches
CLOCK_PERIOD = 5e-9
CLOCK_START = 50e-12
CLOCK_OHMS = 4000
PATH_LOAD = "6f"
PATH_CASES = (0, 10, -10)
PATH_TOLERANCE = 0.1

# a case ends once every comparator has decided and its outputs have settled, and fails if
# one has not by this time after the later edge, where the logic's falling-edge capture is near
EVALUATION = 4.5e-9

# Under mismatch the 16 comparators differ from the one measured by about 0.5 step (one
# sigma, from 16 comparators in one sample at tt), so the bits are checked against the
# thresholds only beyond four sigma of that.
MISMATCH_MARGIN = 2.0


class BenchError(RuntimeError):
    pass


def mosfet_count(netlist):
    """MOSFETs in one monitor, through its hierarchy."""
    text = (Path(netlist).read_text() + "\n" + (ROOT / "spice" / "monitor.spice").read_text()).replace("\n+", " ")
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


def subckt_nets(netlist, name):
    """Ports and inner nets of one subckt in a netlist."""
    text = Path(netlist).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt {name} (.*)$((?:.*\n)*?)^\.ends", text, re.M | re.I)
    if not match:
        raise BenchError(f"no subckt {name} in {netlist}")
    ports = match.group(1).split()
    nets = set()
    for line in match.group(2).splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "xX":
            nets.update(words[1:-1])
        elif words[0][0] in "mM":
            nets.update(words[1:5])
        elif words[0][0] in "rRcC":
            nets.update(words[1:3])
    return ports, sorted(nets - set(ports) - {"0"})


def pulse_points(rises, edge, vdd, high):
    """Time and value pairs of a PWL source with rising edges at rises, each falling high later."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + high, vdd), (rise + high + edge, 0.0)]
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def instances(text):
    """Instance name, master and nets of every subcircuit call in the monitor level."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found.append((words[0][1:], words[-1], words[1:-1]))
    return found


def rest_levels(text):
    """Logic levels of the monitor level's own nets at rest, inputs low: every cell output and
    the input stage's outputs low, every comparator holding a zero."""
    levels = {}
    for _, master, nets in instances(text):
        if master in ("moncell_fine", "moncell_coarse"):
            levels.update({nets[2]: 0, nets[3]: 0})
        elif master == "moninbuf":
            levels.update({nets[4]: 0, nets[5]: 0})
        elif master == "moncmp":
            levels.update({nets[2]: 0, nets[3]: 1})
    if not levels:
        raise BenchError("the monitor level holds no cells or comparators")
    return levels


def comparator_outputs(text):
    """Instance, q and qb nets of the comparators, in the order of their q ports q1 to q16."""
    found = {}
    for name, master, nets in instances(text):
        if master == "moncmp":
            match = re.fullmatch(r"q(\d+)", nets[2])
            if not match:
                raise BenchError(f"comparator {name} drives {nets[2]}, not a q port")
            found[int(match.group(1))] = (name, nets[2], nets[3])
    if sorted(found) != list(range(1, 17)):
        raise BenchError(f"the monitor level drives q ports {sorted(found)}, expected q1 to q16")
    return [found[k] for k in range(1, 17)]


class Bench:
    def __init__(self, ctx, log):
        self.ctx = ctx
        self.vdd = ctx.vdd
        self.log = log
        self.ports = monitor_ports()
        self.monitor = ROOT / "spice" / "monitor.spice"

    def head(self, title):
        # KLU, because Sparse 1.3 rejects the pivots of the switched-load nodes at ss, -40 C, where
        # they see femtoamperes, and its reordering fills the matrix: a factorisation of the whole
        # monitor then takes a second, against a millisecond with KLU, for the same solution
        return f"* {title}\n{self.ctx.preamble()}.include {self.monitor}\n.options method=trap klu\n"

    def supplies(self):
        return montables.supplies(self.vdd)

    def pulse(self, element, node, rises, skew, edge, high=None):
        """PWL source of rising edges at rises + skew, each falling high seconds later."""
        return montables.pwl(element, node, [rise + skew for rise in rises], edge, self.vdd, high)

    def inputs(self, rises, skew, high=None):
        return montables.input_stage(rises, skew, self.vdd, high)

    def monitor_line(self, codes):
        try:
            return montables.monitor_instance(self.ports, codes)
        except montables.TableError as error:
            raise BenchError(str(error)) from None

    def crossing(self, data, net, count=1):
        times = measure.crossings(data["time"], data[f"v({net})"], self.vdd / 2, "rise")
        if times.size != count:
            raise BenchError(f"{net}: {times.size} rising edges, expected {count}")
        return times[0] if count == 1 else times

    def run(self, name, deck, nets):
        sim.run(deck, self.ctx.folder, name)
        return sim.read_wrdata(self.ctx.folder / f"{name}.dat", [f"v({net})" for net in nets])

    def wrdata(self, name, nets):
        return montables.wrdata(self.ctx.folder, name, nets)

    # cell differences and trim range, and the skew that the two input edges add
    def cells(self):
        lines = [self.supplies() + self.inputs([RISE], 0.0)]
        lines.append(self.pulse("vc", "inc", [RISE], 0.0, FB_EDGE))
        lines.append(f"rc inc ic {SOURCE_OHMS}")
        nets = ["ref_m", "fb_m"]
        for n, (kind, sel, trim) in enumerate(CELL_CASES):
            codes = cell_codes("x", sel, trim)
            bits = " ".join("hi" if codes[f"x_{b}"] else "lo" for b in
                            ("sel1", "sel0", "trim3", "trim2", "trim1", "trim0"))
            lines += [f"xt{n} ic ic tr{n} ts{n} {bits} vdrv 0 moncell_{kind}",
                      f"xu{n} tr{n} ts{n} ur{n} us{n} lo lo hi lo lo lo vdrv 0 moncell_fine"]
            lines += dummy_inputs([f"tr{n}", f"ts{n}"], "vdrv")
            nets += [f"tr{n}", f"ts{n}"]

        # the input stage with one edge on both inputs, measuring and calibrating
        lines.append("xec ic jc vdrv 0 edgebuf")
        for mode, cal in (("normal", "lo"), ("cal", "hi")):
            lines += [f"xin_{mode} jc jc {cal} hi ir_{mode} is_{mode} vdrv 0 moninbuf",
                      f"xo_{mode} ir_{mode} is_{mode} or_{mode} os_{mode} hi lo hi lo lo lo vdrv 0 moncell_fine"]
            nets += [f"ir_{mode}", f"is_{mode}"]
        deck = (self.head("cell differences and trim range") + "\n".join(lines)
                + f"\n.tran 1p {CELL_STOP} 0 2p\n.control\nrun\n" + self.wrdata("monitor_cells", nets)
                + ".endc\n.end\n")
        data = self.run("monitor_cells", deck, nets)
        edge_skew = self.crossing(data, "fb_m") - self.crossing(data, "ref_m")
        differences = {case: self.crossing(data, f"ts{n}") - self.crossing(data, f"tr{n}")
                       for n, case in enumerate(CELL_CASES)}
        for mode in ("normal", "cal"):
            differences[mode] = self.crossing(data, f"is_{mode}") - self.crossing(data, f"ir_{mode}")
        return edge_skew, differences

    # comparator offsets by bisection on the skew of the edges that drive them
    def comparators(self, nominal_step):
        vdd = self.vdd
        lines = [self.supplies()]
        params = []
        for n, code in enumerate(CMP_CODES):
            params.append(f"sk{n}=0")
            bits = " ".join("hi" if code >> k & 1 else "lo" for k in (2, 1, 0))
            lines += [
                self.pulse(f"va{n}", f"ina{n}", [CMP_RISE], 0.0, FB_EDGE),
                f"vb{n} inb{n} 0 pwl(0 0 {{{CMP_RISE}+sk{n}}} 0 {{{CMP_RISE + FB_EDGE}+sk{n}}} {vdd})",
                f"ra{n} ina{n} ia{n} {SOURCE_OHMS}", f"rb{n} inb{n} ib{n} {SOURCE_OHMS}",
                f"xd{n} ia{n} ib{n} a{n} b{n} lo hi hi lo lo lo vdrv 0 moncell_fine",
                f"xk{n} a{n} b{n} q{n} qb{n} {bits} vmon 0 moncmp",
                f"cq{n} q{n} 0 {Q_LOAD}",
                f"br{n} resolved{n} 0 v=u(v(a{n}) - {vdd / 2:g}) * u(v(b{n}) - {vdd / 2:g}) "
                f"* u(abs(v(xk{n}.s) - v(xk{n}.sb)) - {vdd / 2:g})",
            ]
            lines += dummy_inputs([f"a{n}", f"b{n}"], "vdrv")
        nets = []
        for n in range(len(CMP_CODES)):
            nets += [f"a{n}", f"b{n}", f"xk{n}.s", f"xk{n}.sb"]
        control = []
        for n in range(len(CMP_CODES)):
            control += [f"let lo{n} = {-CMP_SPAN}", f"let hi{n} = {CMP_SPAN}"]
        control += ["let pass = 0", f"while pass < {CMP_PASSES}"]
        for n in range(len(CMP_CODES)):
            control += [f"let mid{n} = (lo{n} + hi{n}) / 2", f"alterparam sk{n}=$&mid{n}"]
        control += ["reset", f"tran 1p {CMP_STOP} 0 2p"]
        for n in range(len(CMP_CODES)):
            control += [f"meas tran qv{n} find v(q{n}) at={CMP_STOP - 0.05e-9}",
                        f"if qv{n} > {vdd / 2}", f"let hi{n} = mid{n}", "else", f"let lo{n} = mid{n}", "end"]
        control += ["let pass = pass + 1", "end"]
        control += [f"print lo{n} hi{n}" for n in range(len(CMP_CODES))]

        # one more pass just past each flip, for the skew the driver adds and the time to resolve
        for n in range(len(CMP_CODES)):
            control += [f"let mid{n} = (lo{n} + hi{n}) / 2 + {RESOLVE_STEPS * nominal_step}",
                        f"alterparam sk{n}=$&mid{n}", f"print mid{n}"]
        control += ["stop" + "".join(f" when v(resolved{n}) > 0.5" for n in range(len(CMP_CODES))),
                    "reset", f"tran 1p {RESOLVE_STOP} 0 2p", self.wrdata("monitor_comparators", nets).strip()]
        deck = (self.head("comparator offsets") + "\n".join(lines) + "\n.param " + " ".join(params)
                + "\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
        text = sim.run(deck, self.ctx.folder, "monitor_comparators")
        values = sim.meas_values(text)
        data = sim.read_wrdata(self.ctx.folder / "monitor_comparators.dat", [f"v({net})" for net in nets])

        # the offset is the input skew at the flip: the source skew there plus what the
        # driving cell adds, measured in the last pass
        offsets, resolve = {}, []
        for n, code in enumerate(CMP_CODES):
            low, high, last = (values.get(f"{key}{n}") for key in ("lo", "hi", "mid"))
            if low is None or high is None or last is None:
                raise BenchError(f"comparator code {code}: bisection left no bracket")
            if min(abs(low), abs(high)) >= CMP_SPAN * 0.999:
                raise BenchError(f"comparator code {code}: no flip within +-{CMP_SPAN * 1e12:.0f} ps")
            t_a, t_b = self.crossing(data, f"a{n}"), self.crossing(data, f"b{n}")
            offsets[code] = (low + high) / 2 + (t_b - t_a) - last
            time = data["time"]
            later = max(t_a, t_b)
            split = np.abs(data[f"v(xk{n}.s)"] - data[f"v(xk{n}.sb)"]) > 0.5 * vdd
            done = time[(time > later) & split]
            if done.size == 0:
                raise BenchError(f"comparator code {code}: not resolved by {RESOLVE_STOP * 1e9:.1f} ns")
            resolve.append(done[0] - later)
        return offsets, max(resolve)

    def rest_lines(self):
        """Nodesets of a monitor at rest. Without them the operating point at ss, -40 C sits in gmin
        stepping, because a line of cells at cold has almost no gain for Newton's first guess."""
        ports = set(self.ports)
        lines = []
        for net, level in rest_levels(self.monitor.read_text()).items():
            name = net if net in ports else f"xmon.{net}"
            lines.append(f"v({name})={level * self.vdd:g}")
        return ".nodeset " + " ".join(lines) + "\n"

    def decided(self):
        """A source whose voltage counts the comparators that have decided, with q and qb
        settled on the side that the latch took: q turns high when s falls below sb."""
        terms = []
        for name, q, qb in comparator_outputs(self.monitor.read_text()):
            s, sb, q, qb = f"v(xmon.x{name}.s)", f"v(xmon.x{name}.sb)", f"v({q})", f"v(xmon.{qb})"
            high, low, apart = 0.9 * self.vdd, 0.1 * self.vdd, 0.5 * self.vdd
            terms.append(f"(({s} < {sb} - {apart:g} && {q} > {high:g} && {qb} < {low:g}) || "
                         f"({sb} < {s} - {apart:g} && {q} < {low:g} && {qb} > {high:g}) ? 1 : 0)")
        return "bdone done 0 v=" + " + ".join(terms) + "\n"

    def path_stage(self, clock):
        """Edge buffers with the PLL's branch load, fed by the reference source and by a divider
        stage clocked from clock."""
        return (f"rref ref_s ref_a {SOURCE_OHMS}\nrclk {clock} clk {CLOCK_OHMS}\n"
                "xebr ref_a ref_m vdrv 0 edgebuf\nxebf fb_a fb_m vdrv 0 edgebuf\n"
                "xdiv clk fb_a fb_b vdrv 0 tspc2\n"
                f"cbr ref_m 0 {PATH_LOAD}\ncbf fb_m 0 {PATH_LOAD}\n")

    def clock(self, start, cycles):
        return self.pulse("vclk", "clk_s", [start + k * CLOCK_PERIOD for k in range(cycles)], 0.0,
                          FB_EDGE, CLOCK_PERIOD / 2) + "\n"

    # the divider stage running at 200 MHz: the delay from each source to its edge buffer's
    # output, and the stage's state just before a rising output edge
    def divider(self, step):
        ports, inner = subckt_nets(self.ctx.netlist, "tspc2")
        if ports[:3] != ["clk", "out", "outb"] or "q" not in inner:
            raise BenchError(f"tspc2 has ports {ports} and nets {inner}; the bench expects clk out outb and q")
        state = {f"xdiv.{net}": f"v(xdiv.{net})" for net in inner}
        state.update({"fb_a": "v(fb_a)", "fb_b": "v(fb_b)"})
        nets = ["clk", "ref_a", "ref_m", "fb_m"] + list(state)

        # q starts high, so the first clock edge takes the output low and the second and fourth raise it
        stop = CLOCK_START + 3 * CLOCK_PERIOD + 1.5e-9
        deck = (self.head("divider stage into its edge buffer") + self.supplies()
                + self.pulse("vref", "ref_s", [RISE], 0.0, REF_EDGE) + "\n"
                + self.clock(CLOCK_START, 4) + self.path_stage("clk_s")
                + "xin ref_m fb_m lo hi ir is vmon 0 moninbuf\nxlr ir vmon 0 monload\nxls is vmon 0 monload\n"
                + f".ic v(xdiv.q)={self.vdd}\n.tran 1p {stop:.6e} 0 {LINE_STEP}\n.control\nrun\n"
                + self.wrdata("monitor_divider", nets) + ".endc\n.end\n")
        data = self.run("monitor_divider", deck, nets)
        time = data["time"]
        rises = measure.crossings(time, data["v(fb_m)"], self.vdd / 2, "rise")
        falls = measure.crossings(time, data["v(fb_m)"], self.vdd / 2, "fall")
        if rises.size != 2 or falls.size != 2:
            raise BenchError(f"the divider stage gave {rises.size} rising and {falls.size} falling "
                             "edges on four clock edges")
        first, last = (rises[k] - (CLOCK_START + (2 * k + 1) * CLOCK_PERIOD) for k in (0, 1))
        if abs(last - first) > PATH_TOLERANCE * step:
            raise BenchError(f"the divider's rising edges differ by {(last - first) * 1e12:.2f} ps "
                             "from one 100 MHz cycle to the next")
        fb_delay = last
        ref_delay = self.crossing(data, "ref_m") - RISE

        # the state one CLOCK_START ahead of the last clock edge, as at time 0 of the path deck
        snapshot = 3 * CLOCK_PERIOD
        values = {net: float(np.interp(snapshot, time, data[vector])) for net, vector in state.items()}
        for name, net in (("clock", "clk"), ("divider output", "fb_a"), ("reference into its buffer", "ref_a")):
            low = measure.crossings(time, data[f"v({net})"], 0.2 * self.vdd, "rise")
            high = measure.crossings(time, data[f"v({net})"], 0.8 * self.vdd, "rise")
            self.log.write(f"{name}: 20-80% rise {(high[-1] - low[-1]) * 1e12:.1f} ps\n")
        self.log.write(f"source to edge buffer output: ref {ref_delay * 1e12:.2f} ps, fb {fb_delay * 1e12:.2f} ps "
                       f"(previous cycle {first * 1e12:.2f} ps)\n")
        return ref_delay, fb_delay, values

    # the whole monitor on the real input paths, at edge differences of 0 and +-10 steps set by
    # the reference source
    def paths(self, step, ref_delay, fb_delay, state):
        """Bits and the edge difference at the monitor's inputs of each case. The divider stage
        starts from the state it had just before a rising output edge in the divider deck, so
        that its one edge in this short transient still carries the history of a stage running
        at 100 MHz."""
        starts = [CLOCK_START + fb_delay - ref_delay - target * step for target in PATH_CASES]
        if min(starts) < 0:
            raise BenchError("the reference edge would have to start before time 0")
        outputs = [f"q{i}" for i in range(1, 17)]
        nets = ["ref_m", "fb_m"] + outputs
        vdd = self.vdd

        # each case ends when every comparator has decided, or at the evaluation limit
        control = [f"stop when v(done) > {len(outputs) - 0.5}"]
        for n, (target, start) in enumerate(zip(PATH_CASES, starts)):
            later = CLOCK_START + fb_delay + max(0.0, -target * step)
            points = " ".join(f"{value:.6e}" for value in (0, 0, start, 0, start + REF_EDGE, vdd))
            if n:
                control.append(f"alter @vref[pwl] = [ {points} ]")
            control += [f"tran 1p {later + EVALUATION:.6e} 0 {LINE_STEP}",
                        self.wrdata(f"monitor_paths_{n}", nets).strip()]
        deck = (self.head("monitor on the real input paths") + self.supplies()
                + self.pulse("vref", "ref_s", [starts[0]], 0.0, REF_EDGE) + "\n"
                + self.clock(CLOCK_START, 1) + self.path_stage("clk_s")
                + f"ven en 0 {vdd}\n" + self.monitor_line(normal_codes()) + self.decided()
                + ".ic " + " ".join(f"v({net})={value:.6g}" for net, value in state.items()) + "\n"
                + self.rest_lines() + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
        sim.run(deck, self.ctx.folder, "monitor_paths")

        cases = []
        for n, target in enumerate(PATH_CASES):
            data = sim.read_wrdata(self.ctx.folder / f"monitor_paths_{n}.dat", [f"v({net})" for net in nets])
            t_ref, t_fb = self.crossing(data, "ref_m"), self.crossing(data, "fb_m")
            if abs(t_fb - CLOCK_START - fb_delay) > PATH_TOLERANCE * step:
                raise BenchError(f"the divider's edge came {(t_fb - CLOCK_START - fb_delay) * 1e12:+.2f} ps "
                                 "away from its running edge")
            try:
                bits = vernier.bits([data[f"v({net})"][-1] for net in outputs], vdd)
                settled = vernier.resolved_at(data["time"], [data[f"v({net})"] for net in outputs], vdd)
            except vernier.VernierError as error:
                raise BenchError(f"path case {target:+d}: {error}") from None
            cases.append(dict(target=target, bits=bits, difference=t_fb - t_ref, stop=data["time"][-1],
                              settled=settled - max(t_ref, t_fb)))
        self.path_log(cases, step)
        return vernier.reading_error([case["bits"] for case in cases], [case["difference"] for case in cases], step)

    def path_log(self, cases, step):
        for case in cases:
            self.log.write(f"path case {case['target']:+d} steps: difference {case['difference'] * 1e12:+.2f} ps "
                           f"({vernier.in_steps(case['difference'], step):+.2f} steps), bits {case['bits']}, "
                           f"reading {vernier.reading(case['bits']):+d}, settled {case['settled'] * 1e9:.2f} ns "
                           f"after the later edge, stopped at {case['stop'] * 1e9:.2f} ns\n")

    # One session: the tap arrival times at one input edge, then power over one 100 MHz period
    # with en low, from rest, and one with en high; the time the line takes to reset after the
    # falling edge, and the bits held from the falling edge, where the logic samples them,
    # through the precharge to the next rising edge.
    def line(self, skew):
        """The idle period comes before the active one because the last reset of an active period
        may take up to the half period that monitor_reset allows, and would then run on into an
        idle period measured after it."""
        vdd = self.vdd
        outputs = [f"q{i}" for i in range(1, 17)]
        taps = ["ref_m", "fb_m"]
        for j, line in enumerate(FINE):
            for name in (f"c{j}", line[1], line[3]):
                taps += [f"xmon.r_{name}", f"xmon.s_{name}"]
        rises = [RISE + 0.2e-9, RISE + 0.2e-9 + PERIOD]
        on = rises[1] - 0.3e-9
        stop = rises[1] + PERIOD + 0.3e-9
        last = ["xmon.r_f8_4", "xmon.s_f8_4"]

        control = [f"stop when v(done) > {len(outputs) - 0.5}",
                   f"tran 1p {RISE + 0.5e-9 + EVALUATION:.6e} 0 {LINE_STEP}",
                   self.wrdata("monitor_taps", taps + outputs).strip(),
                   "delete all",
                   f"alter @vref[pwl] = [ {pulse_points(rises, REF_EDGE, vdd, PERIOD / 2)} ]",
                   f"alter @vfb[pwl] = [ {pulse_points([rise + skew for rise in rises], FB_EDGE, vdd, PERIOD / 2)} ]",
                   f"alter @ven[pwl] = [ 0 0 {on:.6e} 0 {on + 50e-12:.6e} {vdd:g} ]",
                   f"tran 5p {stop:.6e} 0 100p",
                   f"wrdata {self.ctx.folder}/monitor_power.dat i(vmon) v(ref_m) "
                   + " ".join(f"v({net})" for net in last + outputs)]
        deck = (self.head("monitor tap arrival times, then power idle and active") + self.supplies()
                + self.inputs([RISE], skew) + f"ven en 0 pwl(0 {vdd:g} 1 {vdd:g})\n"
                + self.monitor_line(normal_codes()) + self.decided() + self.rest_lines()
                + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
        sim.run(deck, self.ctx.folder, "monitor_line")

        # the taps
        data = sim.read_wrdata(self.ctx.folder / "monitor_taps.dat", [f"v({net})" for net in taps + outputs])
        arrivals = {net: self.crossing(data, net) for net in taps}
        try:
            bits = vernier.bits([data[f"v({net})"][-1] for net in outputs], vdd)
            settled = vernier.resolved_at(data["time"], [data[f"v({net})"] for net in outputs], vdd)
        except vernier.VernierError as error:
            raise BenchError(f"tap run: {error}") from None
        self.log.write(f"bits {bits} settled {(settled - max(arrivals['ref_m'], arrivals['fb_m'])) * 1e9:.2f} ns "
                       f"after the later input edge, stopped at {data['time'][-1] * 1e9:.2f} ns\n")

        # the power
        data = sim.read_wrdata(self.ctx.folder / "monitor_power.dat",
                               ["i(vmon)", "v(ref_m)"] + [f"v({net})" for net in last + outputs])
        time, current = data["time"], -data["i(vmon)"]
        power = []
        for start in (rises[1] - 0.2e-9, rises[0] - 0.3e-9):
            keep = (time >= start) & (time <= start + PERIOD)
            power.append(measure.average_power(time[keep], current[keep], vdd))
        fall = measure.crossings(time, data["v(ref_m)"], vdd / 2, "fall")
        fall = fall[fall > rises[1]]
        if fall.size == 0:
            raise BenchError("no falling reference edge after the active one in the power run")
        reset = []
        for net in last:
            low = measure.crossings(time, data[f"v({net})"], 0.1 * vdd, "fall")
            low = low[low > fall[0]]
            if low.size == 0:
                raise BenchError(f"{net} never falls after the reference edge")
            reset.append(low[0] - fall[0])
        if max(reset) > PERIOD / 2:
            raise BenchError(f"the line takes {max(reset) * 1e9:.2f} ns to reset, over a half period")
        sampled, held = ([int(np.interp(t, time, data[f"v({net})"]) > vdd / 2) for net in outputs]
                         for t in (fall[0], rises[1] + PERIOD - 0.1e-9))
        if sampled != held:
            raise BenchError(f"bits {sampled} at the falling edge became {held} before the next edge")
        self.log.write(f"power run: bits {sampled} at the falling edge, held to the next edge\n")
        return arrivals, bits, power + [max(reset)]


def main():
    parser = sim.corner_arguments(argparse.ArgumentParser())
    args = parser.parse_args()

    ctx = sim.context_from(args)
    log = open(ctx.folder / "monitor_bench.txt", "w")
    bench = Bench(ctx, log)
    figures = {}

    # cells alone, then the comparators, then the whole line from an aligned edge
    edge_skew, cells = bench.cells()
    offsets, resolve = bench.comparators(cells[("fine", 0b01, 8)])
    rises, bits, (active, idle, reset) = bench.line(-edge_skew)
    input_skew = rises["fb_m"] - rises["ref_m"]
    skew = {name: rises[f"xmon.s_{name}"] - rises[f"xmon.r_{name}"] for name in
            [f"c{j}" for j in range(8)] + [line[k] for line in FINE for k in (1, 3)]}
    step = vernier.step([skew[f"c{j}"] for j in range(8)], [skew[line[3]] for line in FINE])
    taps = [skew[line[k]] for line in FINE for k in (1, 3)]
    levels = vernier.thresholds(taps, [offsets[4]] * 16, input_skew) / step

    # the bits must agree with the thresholds wherever the input is clear of them
    applied = input_skew / step
    margin = DECISION_MARGIN + (MISMATCH_MARGIN if ctx.seed else 0.0)
    for k, (level, bit) in enumerate(zip(levels, bits)):
        if abs(applied - level) > margin and bit != int(applied > level):
            raise BenchError(f"comparator k{k + 1} read {bit} at {applied:+.2f} steps against a "
                             f"threshold at {level:+.2f}")
    log.write(f"input {applied:+.3f} steps, reading {vernier.reading(bits):+d}\n")

    figures["step_ps"] = step * 1e12
    figures["inl_untrimmed_steps"] = vernier.inl(levels)
    for k, level in enumerate(levels):
        figures[f"threshold_k{k + 1}_steps"] = level
    # without mismatch the 16 comparators are one circuit, so the one measured stands for all
    figures["cmp_offset_worst_steps"] = offsets[4] / step
    figures["cmp_offset_code0_steps"] = offsets[0] / step
    figures["cmp_offset_code7_steps"] = offsets[7] / step
    figures["cmp_resolve_ns"] = resolve * 1e9
    figures["inbuf_skew_steps"] = cells["normal"] / step
    figures["inbuf_cal_error_steps"] = (cells["normal"] - cells["cal"]) / step
    figures["coarse_to_fine_ratio"] = cells[("coarse", 0b01, 8)] / cells[("fine", 0b01, 8)]
    for kind in ("fine", "coarse"):
        for trim in (0, 15):
            figures[f"trim_{kind}_code{trim}_steps"] = cells[(kind, 0, trim)] / step

    # the same monitor on the real input paths
    ref_delay, fb_delay, state = bench.divider(step)
    figures["path_reading_error_steps"] = bench.paths(step, ref_delay, fb_delay, state)

    figures["line_reset_ns"] = reset * 1e9
    figures["power_active_uw"] = active * 1e6
    figures["power_idle_uw"] = idle * 1e6
    figures["monitor_mosfets"] = mosfet_count(ctx.netlist)

    log.close()
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

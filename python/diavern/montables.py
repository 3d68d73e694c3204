"""Delay and threshold tables of the Vernier monitor, measured on its transistors, and the
parameter file of its real-number model (model/monitor_model.sv).

Times are in seconds. A cell's delay on a path is its output's rising crossing at vdd/2 less
its input's. A comparator's threshold is the skew (signal tap less reference tap) at which
its output turns high."""

import re
from pathlib import Path

import numpy as np

from . import measure, model_fit, sim, vernier

ROOT = Path(__file__).resolve().parents[2]
MONITOR = ROOT / "spice" / "monitor.spice"
STDCELLS = sim.PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# cal and en come from the logic's synthesised outputs, so a deck drives each from the kit's
# weakest buffer and never from a source, because the select passes kick these nets at every edge
LOGIC_DRIVER = "sg13g2_buf_1"

OFFSET = ["o1", "o2", "o3", "o4", "o5"]
COARSE = [f"c{j}" for j in range(1, 9)]
FINE = [[f"f{j}_{k}" for k in range(1, 5)] for j in range(1, 9)]
CMPS = [f"k{i}" for i in range(1, 17)]

# cell index order of the logic's code buses
CELLS = OFFSET + COARSE + [cell for line in FINE for cell in line]
KIND = {name: "fine" if name == "o1" or name.startswith("f") else "coarse" for name in CELLS}
CODES = 8

SOURCE_OHMS = 50
BRANCH_LOAD = "10f"
Q_LOAD = "5f"
REF_EDGE = 150e-12
FB_EDGE = 40e-12

# Mismatch is drawn device by device in netlist order, so every deck that holds the monitor
# places the same cells ahead of it: both edge buffers, then a divider stage, idle where
# fb comes from a source. Each deck then sees the same monitor in one mismatch sample.
IDLE_DIVIDER = "xdiv lo div div_b vdrv 0 tspc2\n"

# Every cell sits at difference off and trim 8 in the in-place deck, and the increments of
# each kind come from short chains: a driving cell, the cell in each setting, and the cell
# after it. The last setting, trim 7, is a check on adding the trim bits.
IN_PLACE = (0b00, 8)
SETTINGS = {
    "off": (0b00, 0),
    "trim0": (0b00, 1),
    "trim1": (0b00, 2),
    "trim2": (0b00, 4),
    "trim3": (0b00, 8),
    "check": (0b00, 7),
    "sig_load": (0b01, 8),
    "ref_load": (0b10, 8),
}

# code pins (sel1 sel0 trim3 to trim0) of a cell at difference off and trim 8
MID_OFF = "lo lo hi lo lo lo"

CELL_RISE = 0.02e-9
CELL_STEP = 5e-12
CELL_LIMIT = 6e-9

# comparator deck: bisection on the input skew within +-3 steps, every code at once
CMP_RISE = 0.02e-9
CMP_STOP = 0.45e-9
CMP_FIRST_STOP = 1.2e-9
CMP_STEP = 4e-12
CMP_SPAN_STEPS = 3.0
CMP_PASSES = 7


class TableError(RuntimeError):
    pass


def cell_codes(name, sel, trim=8):
    bits = {f"{name}_sel1": sel >> 1 & 1, f"{name}_sel0": sel & 1}
    bits.update({f"{name}_trim{k}": trim >> k & 1 for k in range(4)})
    return bits


def comparator_codes(name, code):
    return {f"{name}_off{k}": code >> k & 1 for k in range(3)}


def normal_codes():
    """Codes of the measuring monitor: the offset cells reversed, every other cell with its
    difference on, every trim and offset at mid-scale."""
    codes = {}
    for name in CELLS:
        codes.update(cell_codes(name, 0b10 if name in OFFSET else 0b01))
    for name in CMPS:
        codes.update(comparator_codes(name, 4))
    return codes


def monitor_ports(text=None):
    text = MONITOR.read_text() if text is None else text
    match = re.search(r"^\.subckt monitor((?:.*\n\+)*.*)$", text, re.M)
    if not match:
        raise TableError("spice/monitor.spice has no .subckt monitor")
    return match.group(1).replace("\n+", " ").split()


def topology(text=None):
    """Cells and comparators of the monitor level: for each cell its reference and signal
    input and output nets, for each comparator its two input nets, and the input stage's
    outputs."""
    text = (MONITOR.read_text() if text is None else text).replace("\n+", " ")
    cells, comparators, stage = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        name, master = words[0][1:], words[-1]
        if master.startswith(("moncell_fine", "moncell_coarse")):
            cells[name] = dict(kind=master.split("_")[1], ref_in=words[1], sig_in=words[2], ref_out=words[3],
                               sig_out=words[4])
        elif master == "moncmp":
            comparators[name] = dict(ref=words[1], sig=words[2])
        elif master == "moninbuf":
            stage = dict(ref=words[5], sig=words[6])
    if sorted(cells) != sorted(CELLS) or sorted(comparators) != sorted(CMPS) or stage is None:
        raise TableError("the monitor level does not hold the cells o1-o5, c1-c8, f1_1-f8_4, "
                         "the comparators k1-k16 and one input stage")
    for name, cell in cells.items():
        if cell["kind"] != KIND[name]:
            raise TableError(f"cell {name} is {cell['kind']}, expected {KIND[name]}")
    return cells, comparators, stage


def pwl(element, node, rises, edge, vdd, high=None):
    """PWL source of rising edges at the given times, each falling high seconds later."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd)]
        if high is not None:
            points += [(rise + high, vdd), (rise + high + edge, 0.0)]
    return f"{element} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def supplies(vdd):
    return f"vdrv vdrv 0 {vdd}\nvmon vmon 0 {vdd}\nvhi hi 0 {vdd}\nvlo lo 0 0\n"


def logic_drivers(pins):
    """A logic output cell on each pin, from the logic's supply: pins maps the driven net to the
    net at the cell's input. Decks place these after the monitor, so that the monitor's devices
    draw the same mismatch in every deck."""
    return "".join(f"xlogic_{net} {net} {source} vdrv 0 {LOGIC_DRIVER}\n" for net, source in pins.items())


def input_stage(rises, skew, vdd, high=None):
    """ref from a 50 ohm source with a slow edge, fb with a CMOS edge, both regenerated by
    edge buffers whose other branches are an equal capacitance."""
    return (pwl("vref", "ref_s", rises, REF_EDGE, vdd, high) + f"\nrref ref_s ref_a {SOURCE_OHMS}\n"
            + pwl("vfb", "fb_s", [rise + skew for rise in rises], FB_EDGE, vdd, high)
            + f"\nrfb fb_s fb_a {SOURCE_OHMS}\n"
            "xebr ref_a ref_m vdrv 0 edgebuf\nxebf fb_a fb_m vdrv 0 edgebuf\n" + IDLE_DIVIDER
            + f"cbr ref_m 0 {BRANCH_LOAD}\ncbf fb_m 0 {BRANCH_LOAD}\n")


def monitor_instance(ports, codes):
    nets = []
    for port in ports:
        if port in ("ref", "fb"):
            nets.append(f"{port}_m")
        elif port in ("cal", "en"):
            nets.append(port)
        elif port in codes:
            nets.append("hi" if codes[port] else "lo")
        elif re.fullmatch(r"q\d+", port):
            nets.append(port)
        elif port == "vdd":
            nets.append("vmon")
        elif port == "vss":
            nets.append("0")
        else:
            raise TableError(f"monitor port {port} has no connection in the deck")
    lines = ["xmon " + " ".join(nets) + " monitor"]
    lines += [f"cq{i} q{i} 0 {Q_LOAD}" for i in range(1, 17)]
    return "\n".join(lines) + "\n"


def dummy_inputs(nets, supply):
    """The input of one cell on each net, as the line's dummies."""
    lines = []
    for net in nets:
        lines += [f"xdp_{net} dd_{net} {net} {supply} {supply} sg13_lv_pmos w=3u l=0.13u ng=1 m=1",
                  f"xdn_{net} dd_{net} {net} 0 0 sg13_lv_nmos w=2u l=0.13u ng=2 m=1"]
    return lines


def wrdata(folder, name, nets):
    vectors = " ".join(f"v({net})" for net in nets)
    return f"set wr_singlescale\nset wr_vecnames\nwrdata {folder}/{name}.dat {vectors}\n"


def rising(time, wave, vdd, name):
    edges = measure.crossings(time, wave, vdd / 2, "rise")
    if edges.size != 1:
        raise TableError(f"{name}: {edges.size} rising edges, expected 1")
    return float(edges[0])


# arithmetic on the arrival times

def cell_delays(arrivals, cells):
    """Reference and signal path delay of every cell from the arrival times of its nets."""
    delays = {}
    for name, cell in cells.items():
        try:
            times = [arrivals[cell[key]] for key in ("ref_in", "sig_in", "ref_out", "sig_out")]
        except KeyError as missing:
            raise TableError(f"cell {name}: no arrival time for net {missing}") from None
        times = np.asarray(times, dtype=float)
        if not np.all(np.isfinite(times)):
            raise TableError(f"cell {name}: an arrival time is missing or not finite")
        ref, sig = times[2] - times[0], times[3] - times[1]
        if ref <= 0 or sig <= 0:
            raise TableError(f"cell {name}: delay {ref:.3g} s on ref, {sig:.3g} s on sig, not positive")
        delays[name] = (ref, sig)
    return delays


def increments(chains):
    """Increments of each kind against the setting 'off', from the delay of two cells (the
    one set and the one after it, which its edge also slows) on each path: the loads on
    each path and each trim bit on the signal path."""
    table = {}
    for kind in ("fine", "coarse"):
        try:
            ref = {setting: chains[(kind, setting)][0] for setting in SETTINGS}
            sig = {setting: chains[(kind, setting)][1] for setting in SETTINGS}
        except KeyError as missing:
            raise TableError(f"no chain for {missing}") from None
        values = np.asarray(list(ref.values()) + list(sig.values()), dtype=float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise TableError(f"{kind}: a chain delay is missing, not finite or not positive")

        # the reference path is the same in every setting but ref_load
        entry = {"ref_load": ref["ref_load"] - ref["sig_load"], "sig_load": sig["sig_load"] - sig["ref_load"]}
        for bit in range(4):
            entry[f"trim{bit}"] = sig[f"trim{bit}"] - sig["off"]
        entry["check"] = sig["check"] - sig["off"] - sum(entry[f"trim{bit}"] for bit in range(3))
        entry["ref_spread"] = max(ref[setting] for setting in SETTINGS if setting != "ref_load") - min(
            ref[setting] for setting in SETTINGS if setting != "ref_load")
        table[kind] = entry
    return table


def element_bases(delays, table):
    """Each cell's own delays with its difference off and trim 0: what was measured on it in
    place, less the increments of its kind for the in-place setting."""
    sel, trim = IN_PLACE
    bases = {}
    for name in CELLS:
        try:
            ref, sig = delays[name]
        except KeyError:
            raise TableError(f"no delays for cell {name}") from None
        entry = table[KIND[name]]
        if sel & 0b10:
            ref -= entry["ref_load"]
        if sel & 0b01:
            sig -= entry["sig_load"]
        sig -= sum(entry[f"trim{bit}"] for bit in range(4) if trim >> bit & 1)
        bases[name] = (ref, sig)
    return bases


def bisection_threshold(low, high, source_skew, tap_skew, span):
    """Skew at the comparator's inputs where it flips: the middle of the bracket left on the
    source skew, plus the skew that the driving cell adds (tap skew less source skew in the
    last pass)."""
    values = np.asarray([low, high, source_skew, tap_skew, span], dtype=float)
    if not np.all(np.isfinite(values)):
        raise TableError("bisection left a missing or non-finite value")
    if not low < high:
        raise TableError(f"bisection bracket {low:.3g} to {high:.3g} is empty")
    # an end of the bracket that never moved means the flip lies beyond it
    if high >= span * (1 - 1e-6) or low <= -span * (1 - 1e-6):
        raise TableError(f"no flip within +-{span * 1e12:.1f} ps")
    return (low + high) / 2 + (tap_skew - source_skew)


def parameters(bases, table, thresholds, decision, inbuf):
    """Values of the model's parameter file, by name."""
    values = {}
    for name in CELLS:
        entry = table[KIND[name]]
        values[f"{name}_ref"], values[f"{name}_sig"] = bases[name]
        values[f"{name}_ref_load"] = entry["ref_load"]
        values[f"{name}_sig_load"] = entry["sig_load"]
        # the chains charge a load with what it does to the cell after it, so no after terms
        values[f"{name}_ref_after"] = 0.0
        values[f"{name}_sig_after"] = 0.0
        for bit in range(4):
            values[f"{name}_trim{bit}"] = entry[f"trim{bit}"]
    thresholds = np.asarray(thresholds, dtype=float)
    if thresholds.shape != (CODES,) or not np.all(np.isfinite(thresholds)):
        raise TableError(f"need {CODES} finite comparator thresholds, got {thresholds!r}")
    if not decision > 0:
        raise TableError(f"comparator decision time {decision!r} is not positive")
    for name in CMPS:
        for code in range(CODES):
            values[f"{name}_code{code}"] = float(thresholds[code])
        values[f"{name}_delay"] = float(decision)
    for key in ("inbuf_ref", "inbuf_sig", "inbuf_cal_ref", "inbuf_cal_sig"):
        values[key] = float(inbuf[key])
    for key, value in values.items():
        if not np.isfinite(value):
            raise TableError(f"{key} is not finite")
    return values


def write(path, values, title):
    lines = [f"# {title}"] + [f"{name} {value:.6e}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """A parameter file back as a dict; a missing file or a garbled or repeated line fails."""
    try:
        return model_fit.read_params(path)
    except model_fit.FitError as problem:
        raise TableError(str(problem)) from None


# the decks

class Tables:
    def __init__(self, ctx, log=None):
        self.ctx = ctx
        self.vdd = ctx.vdd
        self.log = log
        self.ports = monitor_ports()
        self.cells, self.comparator_nets, self.stage = topology()

    def note(self, text):
        if self.log is not None:
            self.log.write(text + "\n")

    def head(self, title):
        return f"* {title}\n{self.ctx.preamble()}.include {STDCELLS}\n.include {MONITOR}\n.options method=trap\n"

    def run(self, name, deck, nets):
        sim.run(deck, self.ctx.folder, name)
        return sim.read_wrdata(self.ctx.folder / f"{name}.dat", [f"v({net})" for net in nets])

    def in_place(self):
        """One transient of the whole monitor, and a second input stage in calibration beside
        it. Returns every cell's delays and the input stage's."""
        codes = {}
        for name in CELLS:
            codes.update(cell_codes(name, *IN_PLACE))
        for name in CMPS:
            codes.update(comparator_codes(name, 4))

        # the same edges into a stage in calibration, loaded by a cell as o1 is
        calibrating = (f"rrc ref_s ref_ac {SOURCE_OHMS}\nrfc fb_s fb_ac {SOURCE_OHMS}\n"
                       "xerc ref_ac ref_c vdrv 0 edgebuf\nxefc fb_ac fb_c vdrv 0 edgebuf\n"
                       f"cbrc ref_c 0 {BRANCH_LOAD}\ncbfc fb_c 0 {BRANCH_LOAD}\n"
                       "xinc ref_c fb_c cal_c en_c irc isc vmon 0 moninbuf\n"
                       "xoc irc isc orc osc lo lo lo lo lo lo vmon 0 moncell_fine\n"
                       "xlrc orc vmon 0 monload\nxlrc2 orc vmon 0 monload\n"
                       "xlsc osc vmon 0 monload\nxlsc2 osc vmon 0 monload\n")

        nets = {"ref_m", "fb_m", "ref_c", "irc", "isc"}
        for cell in self.cells.values():
            nets.update(cell[key] for key in ("ref_in", "sig_in", "ref_out", "sig_out"))
        probes = sorted(net if net in ("ref_m", "fb_m", "ref_c", "irc", "isc") else f"xmon.{net}" for net in nets)

        # stop once the last edge has passed the line's ends, the outputs that drive no cell
        inputs = {cell[key] for cell in self.cells.values() for key in ("ref_in", "sig_in")}
        ends = sorted({cell[key] for cell in self.cells.values() for key in ("ref_out", "sig_out")} - inputs)
        done = f"v(xmon.{ends[0]})"
        for net in ends[1:]:
            done = f"min({done}, v(xmon.{net}))"
        deck = (self.head("monitor cells in place") + supplies(self.vdd) + input_stage([CELL_RISE], 0.0, self.vdd)
                + calibrating + monitor_instance(self.ports, codes)
                + logic_drivers({"cal": "lo", "en": "hi", "cal_c": "hi", "en_c": "hi"})
                + f"bdone done 0 v={done}\n.tran 1p {CELL_LIMIT:.4e} 0 {CELL_STEP}\n.control\n"
                + f"stop when v(done) > {0.6 * self.vdd:.4g}\nrun\n"
                + wrdata(self.ctx.folder, "montables_cells", probes) + ".endc\n.end\n")
        data = self.run("montables_cells", deck, probes)
        arrivals = {}
        for probe in probes:
            net = probe[5:] if probe.startswith("xmon.") else probe
            arrivals[net] = rising(data["time"], data[f"v({probe})"], self.vdd, probe)
        delays = cell_delays(arrivals, self.cells)
        inbuf = {"inbuf_ref": arrivals[self.stage["ref"]] - arrivals["ref_m"],
                 "inbuf_sig": arrivals[self.stage["sig"]] - arrivals["fb_m"],
                 "inbuf_cal_ref": arrivals["irc"] - arrivals["ref_c"],
                 "inbuf_cal_sig": arrivals["isc"] - arrivals["ref_c"]}
        self.note(f"last cell output at {max(arrivals.values()) * 1e9:.3f} ns, stop at {data['time'][-1] * 1e9:.3f} ns")
        return delays, inbuf

    def chains(self):
        """Delay of each kind of cell in every setting, with the cell after it: a driving cell
        feeds two cells under test as a tap does, and each drives the next cell and one more
        input."""
        vdd = self.vdd
        lines = [supplies(vdd)]
        probes, ends, nets = [], [], {}
        for kind in ("fine", "coarse"):
            settings = list(SETTINGS)
            for pair in range(len(settings) // 2):
                # siblings on one driver: sig_load beside ref_load, so that each load's own
                # drag on its input edge is met by an equal one on the other path
                driver = f"{kind}{pair}"
                lines += [pwl(f"v{driver}", f"s{driver}", [CMP_RISE], FB_EDGE, vdd),
                          f"r{driver} s{driver} i{driver} {SOURCE_OHMS}",
                          f"xd{driver} i{driver} i{driver} dr{driver} ds{driver} {MID_OFF} vdrv 0 moncell_{kind}"]
                for setting in settings[2 * pair:2 * pair + 2]:
                    name = f"{kind}_{setting}"
                    sel, trim = SETTINGS[setting]
                    codes = cell_codes("x", sel, trim)
                    bits = " ".join("hi" if codes[f"x_{b}"] else "lo" for b in
                                    ("sel1", "sel0", "trim3", "trim2", "trim1", "trim0"))
                    lines += [f"xt_{name} dr{driver} ds{driver} tr_{name} ts_{name} {bits} vdrv 0 moncell_{kind}",
                              f"xn_{name} tr_{name} ts_{name} nr_{name} ns_{name} {MID_OFF} vdrv 0 moncell_{kind}",
                              f"xlr_{name} tr_{name} vdrv 0 monload", f"xls_{name} ts_{name} vdrv 0 monload"]
                    for net in (f"nr_{name}", f"ns_{name}"):
                        lines += [f"xl1_{net} {net} vdrv 0 monload", f"xl2_{net} {net} vdrv 0 monload"]
                    nets[(kind, setting)] = (f"dr{driver}", f"ds{driver}", f"nr_{name}", f"ns_{name}")
                    ends += [f"nr_{name}", f"ns_{name}"]
                probes += [f"dr{driver}", f"ds{driver}"]
        probes += ends
        done = f"v({ends[0]})"
        for net in ends[1:]:
            done = f"min({done}, v({net}))"
        deck = (self.head("monitor cell increments") + "\n".join(lines) + f"\nbdone done 0 v={done}\n"
                + f".tran 1p {CELL_LIMIT:.4e} 0 {CELL_STEP}\n.control\n"
                + f"stop when v(done) > {0.6 * vdd:.4g}\nrun\n"
                + wrdata(self.ctx.folder, "montables_chains", probes) + ".endc\n.end\n")
        data = self.run("montables_chains", deck, probes)
        arrivals = {net: rising(data["time"], data[f"v({net})"], vdd, net) for net in probes}
        return {key: (arrivals[ref_out] - arrivals[ref_in], arrivals[sig_out] - arrivals[sig_in])
                for key, (ref_in, sig_in, ref_out, sig_out) in nets.items()}

    def comparators(self, step):
        """Threshold against code by bisection on comparators driven and loaded as in the
        line, one for each code in the same passes, and the time that code 0 takes to decide
        in the first pass, about two steps from its threshold. The first pass runs longer, so
        that q settles in it at every corner."""
        vdd = self.vdd
        span = CMP_SPAN_STEPS * step
        lines = [supplies(vdd)]
        for code in range(CODES):
            bits = " ".join("hi" if code >> k & 1 else "lo" for k in (2, 1, 0))
            lines += [
                pwl(f"va{code}", f"ina{code}", [CMP_RISE], FB_EDGE, vdd),
                f"vb{code} inb{code} 0 pwl(0 0 {{{CMP_RISE}+sk{code}}} 0 {{{CMP_RISE + FB_EDGE}+sk{code}}} {vdd})",
                f"ra{code} ina{code} ia{code} {SOURCE_OHMS}", f"rb{code} inb{code} ib{code} {SOURCE_OHMS}",
                f"xd{code} ia{code} ib{code} a{code} b{code} lo hi hi lo lo lo vdrv 0 moncell_fine",
                f"xk{code} a{code} b{code} q{code} qb{code} {bits} vmon 0 moncmp",
                f"cq{code} q{code} 0 {Q_LOAD}",
            ]
            lines += dummy_inputs([f"a{code}", f"b{code}"], "vdrv")
        params = " ".join(f"sk{code}=0" for code in range(CODES))
        nets = [f"{side}{code}" for code in range(CODES) for side in ("a", "b")]

        # The latch's leaning at the stop decides, not q, which the SR stage may not have
        # taken yet for a skew near the threshold: q goes high when s falls below sb.
        control = [f"let lo{code} = {-span:.6e}" for code in range(CODES)]
        control += [f"let hi{code} = {span:.6e}" for code in range(CODES)]
        control += ["let pass = 0", f"while pass < {CMP_PASSES}"]
        for code in range(CODES):
            control += [f"let mid{code} = (lo{code} + hi{code}) / 2", f"alterparam sk{code}=$&mid{code}"]
        control += ["reset", "if pass eq 0", f"tran 1p {CMP_FIRST_STOP} 0 {CMP_STEP}", "else",
                    f"tran 1p {CMP_STOP} 0 {CMP_STEP}", "end"]
        for code in range(CODES):
            control += [f"meas tran s{code} find v(xk{code}.s) at={CMP_STOP - 5e-12:.4e}",
                        f"meas tran sb{code} find v(xk{code}.sb) at={CMP_STOP - 5e-12:.4e}",
                        f"if sb{code} > s{code}", f"let hi{code} = mid{code}", "else", f"let lo{code} = mid{code}",
                        "end"]
        control += ["if pass eq 0", wrdata(self.ctx.folder, "montables_decision", ["a0", "b0", "q0"]).strip(), "end"]
        control += ["let pass = pass + 1", "end"]
        control += [f"print lo{code} hi{code} mid{code}" for code in range(CODES)]
        control.append(wrdata(self.ctx.folder, "montables_comparators", nets).strip())
        deck = (self.head("comparator thresholds against code") + "\n".join(lines) + f"\n.param {params}\n"
                + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
        text = sim.run(deck, self.ctx.folder, "montables_comparators")
        values = sim.meas_values(text)
        data = sim.read_wrdata(self.ctx.folder / "montables_comparators.dat", [f"v({net})" for net in nets])

        thresholds = []
        for code in range(CODES):
            low, high, last = (values.get(f"{key}{code}") for key in ("lo", "hi", "mid"))
            if low is None or high is None or last is None:
                raise TableError(f"comparator code {code}: bisection left no bracket")
            t_a = rising(data["time"], data[f"v(a{code})"], vdd, f"a{code}")
            t_b = rising(data["time"], data[f"v(b{code})"], vdd, f"b{code}")
            try:
                thresholds.append(bisection_threshold(low, high, last, t_b - t_a, span))
            except TableError as error:
                raise TableError(f"comparator code {code}: {error}") from None

        first = sim.read_wrdata(self.ctx.folder / "montables_decision.dat", ["v(a0)", "v(b0)", "v(q0)"])
        time = first["time"]
        later = max(rising(time, first["v(a0)"], vdd, "a0"), rising(time, first["v(b0)"], vdd, "b0"))
        try:
            settled = vernier.resolved_at(time, [first["v(q0)"]], vdd)
        except vernier.VernierError as error:
            raise TableError(f"comparator code 0 in the first pass: {error}") from None
        return thresholds, settled - later

    def measure(self):
        delays, inbuf = self.in_place()
        table = increments(self.chains())
        bases = element_bases(delays, table)
        thresholds, decision = self.comparators(table["fine"]["sig_load"])
        for kind, entry in table.items():
            self.note(f"{kind}: " + ", ".join(f"{key} {value * 1e12:.3f} ps" for key, value in entry.items()))
        self.note("thresholds by code: " + ", ".join(f"{value * 1e12:.3f}" for value in thresholds) + " ps")
        self.note(f"comparator decision {decision * 1e12:.1f} ps after the later input")
        self.note(", ".join(f"{key} {value * 1e12:.2f} ps" for key, value in inbuf.items()))
        return parameters(bases, table, thresholds, decision, inbuf)


def write_params(ctx, path):
    """Measure the tables at the context's corner and write the model's parameter file."""
    with open(Path(ctx.folder) / "montables.txt", "w") as log:
        values = Tables(ctx, log).measure()
    title = (f"monitor tables from python/diavern/montables.py, {ctx.process} {ctx.temp:g} C "
             f"{ctx.vdd:g} V")
    write(path, values, title)
    return values

#!/usr/bin/env python3
"""moncal co-simulated with the transistor monitor through ngspice's d_cosim and Icarus."""

import argparse
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))

from diavern import moncodes, montables, sim  # noqa: E402
from diavern.montables import CELLS, CMPS, Q_LOAD  # noqa: E402

WRAPPER = ROOT / "benches" / "cosim" / "moncal_cosim.sv"
SEQUENCER = ROOT / "rtl" / "moncal.sv"
MONITOR = ROOT / "spice" / "monitor.spice"

PERIOD = 10e-9
FIRST_RISE = 1e-9
RESET_CYCLES = 4
LIMIT = 1500

# The sequencer's outputs change 0.3 ns after the clock edge that the bridge passes on, as a
# flip-flop and a short bus would, and reach the code pins with 100 ps edges.
LOGIC_DELAY = 0.3e-9
PIN_EDGE = 100e-12

# the longest step of the monitor bench's decks, which measure the tables
MAX_STEP = 5e-12

# fb's source edge is centred on ref's, so that both edge buffers switch together as they do
# in lock; cal takes both monitor paths from ref, and fb matters only outside calibration
FB_SKEW = (montables.REF_EDGE - montables.FB_EDGE) / 2

LOG = "moncal_cosim.log"
CODES = "moncal_codes.txt"


class CosimError(RuntimeError):
    pass


def code_pins(ports):
    """The monitor's cal and code ports, which must run in the order that the wrapper's pins
    take: cal, then sel1 sel0 trim3 to trim0 of each cell and off2 to off0 of each comparator,
    in the order of the code buses."""
    expected = ["cal"]
    for name in CELLS:
        expected += [f"{name}_sel1", f"{name}_sel0"] + [f"{name}_trim{bit}" for bit in (3, 2, 1, 0)]
    for name in CMPS:
        expected += [f"{name}_off{bit}" for bit in (2, 1, 0)]
    found = [port for port in ports if port == "cal" or re.fullmatch(r"\w+_(sel|trim|off)\d", port)]
    if found != expected:
        raise CosimError("the monitor's code ports do not run in the order of the code buses")
    return found


def rest_nodesets(text):
    """Nodesets of the monitor at rest with its inputs low: cell and input stage outputs low,
    every comparator holding a zero."""
    levels = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        master, nets = words[-1], words[1:-1]
        if master in ("moncell_fine", "moncell_coarse"):
            levels.update({nets[2]: 0, nets[3]: 0})
        elif master == "moninbuf":
            levels.update({nets[4]: 0, nets[5]: 0})
        elif master == "moncmp":
            levels.update({nets[2]: 0, nets[3]: 1})
    if not levels:
        raise CosimError("the monitor level holds no cells or comparators")
    return levels


def monitor_line(ports):
    nets = {"ref": "ref_m", "fb": "fb_m", "vdd": "vmon", "vss": "0"}
    return "xmon " + " ".join(nets.get(port, port) for port in ports) + " monitor\n"


def deck(ctx, limit, step=MAX_STEP, vvp="moncal_cosim.vvp"):
    vdd = ctx.vdd
    text = MONITOR.read_text()
    ports = montables.monitor_ports(text)
    pins = code_pins(ports)
    outputs = [f"q{k}" for k in range(16, 0, -1)]
    ports_set = set(ports)
    nodesets = " ".join(f"v({net if net in ports_set else 'xmon.' + net})={level * vdd:g}"
                        for net, level in rest_nodesets(text).items())

    edges = RESET_CYCLES + limit + 4
    rises = [FIRST_RISE + n * PERIOD for n in range(edges)]
    stop = FIRST_RISE + edges * PERIOD

    # logic inputs and outputs, digital nodes named after their analog ones
    digital = lambda nets: " ".join(f"d_{net}" for net in nets)  # noqa: E731
    lines = [
        "* moncal co-simulated with the transistor monitor",
        ctx.preamble().strip(),
        f".include {montables.STDCELLS}",
        f".include {MONITOR}",
        ".options method=trap klu",
        montables.supplies(vdd).strip(),
        montables.input_stage(rises, FB_SKEW, vdd, PERIOD / 2).strip(),
        f"ven en_d 0 {vdd}",
        monitor_line(ports).strip(),
    ]
    lines += [f"cq{k} q{k} 0 {Q_LOAD}" for k in range(1, 17)]
    lines.append(montables.logic_drivers({"cal": "cal_d", "en": "en_d"}).strip())
    lines += [
        "aclock [ref_m] [d_clk] sense",
        f"abits [{' '.join(outputs)}] [{digital(outputs)}] sense",
        f"alogic [d_clk {digital(outputs)}] [{digital(pins)} d_finished] sequencer",
    ]

    # A dac_bridge of 200 ports or more breaks ngspice 45, so every element gets a bridge of
    # its own.
    groups = {"cal": ["cal"], "finished": ["finished"]}
    groups.update({name: [pin for pin in pins if pin.rsplit("_", 1)[0] == name] for name in CELLS + CMPS})
    # cal reaches the monitor through a logic output cell, as in the IP
    analog = {"cal": ["cal_d"]}
    lines += [f"a{name} [{digital(nets)}] [{' '.join(analog.get(name, nets))}] drive"
              for name, nets in groups.items()]
    lines += [
        f".model sense adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12",
        f".model drive dac_bridge out_low=0 out_high={vdd:g} out_undef=0 t_rise={PIN_EDGE:g} t_fall={PIN_EDGE:g}",
        f'.model sequencer d_cosim simulation="ivlng" sim_args=["{vvp}" "+limit{limit}"] delay={LOGIC_DELAY:g}',
        f".nodeset {nodesets}",
        ".control",
        # only the stop node is kept, because every node over a whole calibration would fill the memory
        "save finished",
        f"stop when v(finished) > {vdd / 2:g}",
        f"tran 1p {stop:.6e} 0 {step:g}",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def compile_logic(folder, vvp="moncal_cosim.vvp"):
    if shutil.which("iverilog") is None:
        raise CosimError("iverilog not found")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(Path(folder) / vvp), "-s", "moncal_cosim",
                             str(SEQUENCER), str(WRAPPER)], capture_output=True, text=True)
    if result.returncode != 0:
        raise CosimError("iverilog failed: " + result.stderr.strip())


def outcome(text):
    """Cycle count, result and codes from the end of the wrapper's log."""
    match = re.search(r"^end cycle (\d+) result (done|fail|limit)(?: fail_elem (\d+))?$", text, re.M)
    if not match:
        raise CosimError(f"{LOG} has no end line: the run stopped before done, fail or its limit")
    block = text[match.end():]
    words = {}
    for line in block.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] in ("sel", "trim", "off"):
            words[parts[0]] = parts[1]
    try:
        codes, _ = moncodes.parse("".join(f"{key} {value}\n" for key, value in words.items()))
    except moncodes.CodeError as error:
        raise CosimError(f"{LOG}: {error}") from None
    fail_elem = int(match.group(3)) if match.group(3) else None
    return int(match.group(1)), match.group(2), fail_elem, codes


def rusage_value(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    return float(match.group(1)) if match else float("nan")


def main():
    parser = sim.corner_arguments(argparse.ArgumentParser(description=__doc__))
    parser.add_argument("--cycles", type=int, default=LIMIT,
                        help=f"calibration cycles after which the run ends unfinished, default {LIMIT}")
    parser.add_argument("--step", type=float, default=MAX_STEP, help="longest time step in s")
    args = parser.parse_args()
    if args.cycles < 1:
        parser.error("--cycles must be at least 1")

    ctx = sim.context_from(args)
    folder = ctx.folder
    (folder / LOG).unlink(missing_ok=True)
    compile_logic(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # A simulator that fails after the wrapper has logged its end still leaves valid codes,
    # so they are written before the failure is reported.
    problem = None
    try:
        text = sim.run(deck(ctx, args.cycles, args.step), folder, "monitor_cosim")
    except sim.SimError as error:
        problem = str(error)
        text = (folder / "monitor_cosim.log").read_text(errors="replace")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    log = (folder / LOG).read_text() if (folder / LOG).exists() else ""
    try:
        cycles, result, fail_elem, codes = outcome(log)
    except CosimError as error:
        raise CosimError(f"{problem}; {error}" if problem else str(error)) from None
    notes = [f"# moncal co-simulated with the transistor monitor, {ctx.process} {ctx.temp:g} C {ctx.vdd:g} V",
             f"result {result}", f"cycles {cycles}"]
    if fail_elem is not None:
        notes.append(f"fail_elem {fail_elem}")
    (folder / CODES).write_text(moncodes.elements_text(codes, notes))

    edges = RESET_CYCLES + 1 + cycles
    transient = rusage_value(text, "Transient analysis time")
    iterations = rusage_value(text, "Transient iterations")
    print(f"result = {result}")
    if fail_elem is not None:
        print(f"fail_elem = {fail_elem}")
    print(f"cycles = {cycles}")
    print(f"passed = {int(result == 'done')}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"transient_s = {transient:.1f}")
    print(f"transient_s_per_cycle = {transient / edges:.2f}")
    print(f"iterations_per_cycle = {iterations / edges:.0f}")
    print(f"codes = {folder / CODES}")
    if problem:
        raise CosimError(problem)
    return 0 if result == "done" else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CosimError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)

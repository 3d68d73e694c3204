"""ngspice runs for the benches, under signoff or by hand."""

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
OSDI = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"

# the corners of the limits file, for runs made outside signoff
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ"),
    "ss": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs"),
    "ff": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs"),
}


PASSIVES = ("typ", "bcs", "wcs")


class SimError(RuntimeError):
    pass


def corner_arguments(parser):
    """The options that place a bench run outside signoff: corner, crossing and folder."""
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float, help="die temperature in C, default the corner's")
    parser.add_argument("--vdd", type=float, help="supply in V, default the corner's")
    parser.add_argument("--res", choices=PASSIVES, help="resistor corner, default the corner's")
    parser.add_argument("--cap", choices=PASSIVES, help="capacitor corner, default the corner's")
    parser.add_argument("--dir", help="run folder, default build/dev/CORNER")
    return parser


def context_from(args):
    return Context(args.corner, folder=args.dir, temp=args.temp, vdd=args.vdd, res=args.res, cap=args.cap)


class Context:
    """Where a bench runs: header, cell netlist, folder and corner values."""

    def __init__(self, corner="tt", folder=None, temp=None, vdd=None, res=None, cap=None):
        env = os.environ
        if env.get("SIGNOFF_HEADER"):
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.folder = Path(env["SIGNOFF_DIR"])
            self.corner = env.get("SIGNOFF_CORNER", "tt")
            self.process = env.get("SIGNOFF_PROCESS", "tt")
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.seed = env.get("SIGNOFF_SEED", "")
        else:
            if corner not in CORNERS:
                raise SimError(f"unknown corner {corner}")
            values = dict(CORNERS[corner])
            overrides = dict(temp=temp, vdd=vdd, res=res, cap=cap)
            values.update({key: value for key, value in overrides.items() if value is not None})
            if values["res"] not in PASSIVES or values["cap"] not in PASSIVES:
                raise SimError(f"passive corners must be one of {', '.join(PASSIVES)}")
            self.corner = corner
            self.process = values["process"]
            self.vdd = float(values["vdd"])
            self.temp = float(values["temp"])
            self.seed = ""
            self.folder = Path(folder or ROOT / "build" / "dev" / corner).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(dev_header(values))
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text(dev_netlist())
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)

    def preamble(self):
        """Lines that every deck of the bench starts with, after its title."""
        return f".include {self.header}\n.include {self.netlist}\n"


def dev_header(values):
    process, res, cap = values["process"], values["res"], values["cap"]
    lines = [
        f"* {process} temp={values['temp']} vdd={values['vdd']}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{res}",
        f".lib {MODELS}/cornerCAP.lib cap_{cap}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def extracted_cells(config=None):
    """Cells that the sign-off simulates from their extraction, with the netlist of each."""
    config = Path(config or ROOT / "signoff" / "diavern.toml")
    cells = tomllib.loads(config.read_text()).get("cell", [])
    found = {cell["name"]: ROOT / cell["extracted"] for cell in cells if cell.get("extracted")}
    missing = [str(path) for path in found.values() if not path.is_file()]
    if missing:
        raise SimError(f"no extracted netlist {', '.join(missing)}; run make bank-extracted")
    return found


def dev_netlist(config=None):
    """The leaves as the sign-off gives them: every extracted cell in place of its schematic, then
    the netlists built from cells/ and the hand-written leaves in spice/leaves."""
    extracted = extracted_cells(config)
    parts = [path.read_text() for path in extracted.values()]
    for folder in (ROOT / "build" / "netlist", ROOT / "spice" / "leaves"):
        parts += [path.read_text() for path in sorted(folder.glob("*.spice")) if path.stem not in extracted]
    return "\n".join(parts)


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        lines.append(f"osdi {OSDI}/{name}.osdi")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name, timeout=None):
    """Run one ngspice batch deck in folder and return its log text.

    Any ngspice error, or a missing 'simulation done' marker, raises SimError."""
    if shutil.which("ngspice") is None:
        raise SimError("ngspice not found")
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal)", line) or "failed!" in line
           or "simulation(s) aborted" in line or "Timestep too small" in line]
    if proc.returncode != 0 or bad:
        raise SimError(f"{path}: ngspice returned {proc.returncode}: " + "; ".join(bad[:5]))
    return text


def nodesets(path, leave=()):
    """.nodeset lines from the node voltages that 'print all' wrote after an op.

    Branch currents, the resistors' thermal nodes and the nodes in leave (those an .ic sets)
    are left out."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path}: missing")
    leave = {name.lower() for name in leave}
    values = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        node = match.group(1)
        if "#" in node or node.endswith(".dt") or node.lower() in leave:
            continue
        try:
            values.append(f"v({node})={float(match.group(2)):.6g}")
        except ValueError:
            raise SimError(f"{path}: garbled value for {node}")
    if len(values) < 20:
        raise SimError(f"{path}: only {len(values)} node voltages")
    return "\n".join(".nodeset " + " ".join(values[k:k + 8]) for k in range(0, len(values), 8))


def read_wrdata(path, names):
    """Read a file that 'wrdata' wrote with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by the names asked for, plus 'time'."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path}: missing")
    with open(path) as handle:
        head = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not head or data.size == 0 or data.shape[1] != len(head):
        raise SimError(f"{path}: garbled or empty")
    columns = {key: data[:, i] for i, key in enumerate(head)}
    out = {"time": data[:, 0]}
    for key in names:
        if key not in columns:
            raise SimError(f"{path}: no column {key}")
        out[key] = columns[key]
    return out


def meas_values(text):
    """The 'name = value' lines that .meas, print and echo leave in a log."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s|$)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values
